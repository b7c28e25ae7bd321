import gdstk
import klayout.db as db
import pytest

import coqline
from coqline import prim, sim
from coqline.prim import caps
from conftest import ROOT


@pytest.fixture(scope="module")
def sg13g2():
    return coqline.kit("ihp-sg13g2")


def unit_nets(gds, k):
    """(top net, bottom net, centre) of every MIM unit, traced through the drawn metal to the labelled pins."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*k.layer(name)), name)
              for name in ("metal4", "via4", "metal5", "topvia1", "topmetal1", "vmim", "mim")}
    labels = l2n.make_text_layer(layout.layer(*k.labels["metal5"]), "labels")
    for name in ("metal4", "metal5", "topmetal1", "mim"):
        l2n.connect(layers[name])
    for low, via, high in (("metal4", "via4", "metal5"), ("metal5", "topvia1", "topmetal1"), ("mim", "vmim", "topmetal1")):
        l2n.connect(layers[low], layers[via])
        l2n.connect(layers[via], layers[high])
    l2n.connect(layers["metal5"], labels)
    l2n.extract_netlist()
    dbu = layout.dbu
    found = []
    for shape in top.begin_shapes_rec(layout.layer(*k.layer("mim"))).each():
        box = shape.shape().bbox().transformed(shape.trans())
        centre = box.center()
        top_net = l2n.probe_net(layers["mim"], centre)
        # the bottom plate is probed on its rim, outside the MIM
        bottom_net = l2n.probe_net(layers["metal5"], db.Point(box.left - round(0.3 / dbu), centre.y))
        found.append((top_net.expanded_name(), bottom_net.expanded_name(), (centre.x * dbu, centre.y * dbu)))
    return found


def polygons(gds, k, name):
    library = gdstk.read_gds(str(gds))
    (top,) = library.top_level()
    flat = top.copy(top.name + "_flat").flatten()
    number, datatype = k.layer(name)
    return [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def area(shapes):
    return sum(polygon.area() for polygon in gdstk.boolean(shapes, [], "or"))


@pytest.mark.parametrize("unit_ff", [2.2, 70, 250, 1000, 8449])
def test_unit_side_from_the_kit_formula(sg13g2, unit_ff):
    device = sg13g2.device("cap_cmim")

    def femtofarads(side):
        return device["area_ff_um2"] * side ** 2 + device["perimeter_ff_um"] * 2 * (side + side)

    side = caps.cmim_side(sg13g2, unit_ff)
    assert sg13g2.snap(side) == side
    error = abs(femtofarads(side) - unit_ff)
    assert error <= abs(femtofarads(side + sg13g2.grid) - unit_ff)
    assert error <= abs(femtofarads(side - sg13g2.grid) - unit_ff)
    assert caps.cmim_farads(sg13g2, side) * 1e15 == pytest.approx(femtofarads(side))


def test_locked_unit_and_record(sg13g2):
    cell = prim.cap_array(sg13g2, unit_ff=250, groups=(1, 30))
    assert cell.record["kind"] == "cap_cmim" and cell.record["side"] == 12.855
    assert cell.record["unit_fF"] == pytest.approx(249.933, abs=1e-3)
    assert cell.record["group_fF"] == [pytest.approx(249.933, abs=1e-3), pytest.approx(30 * 249.933, abs=0.03)]
    models = {(device.name, device.model, device.nets, device.w, device.l, device.m) for device in cell.devices}
    assert models == {("C1", "cap_cmim", ("TOP1", "BOT1"), 12.855, 12.855, 1),
                      ("C2", "cap_cmim", ("TOP2", "BOT2"), 12.855, 12.855, 30),
                      ("CDUM", "cap_cmim", ("VSS", "VSS"), 12.855, 12.855, 32)}
    assert "XC1 TOP1 BOT1 cap_cmim W=12.855u L=12.855u m=1" in cell.spice()


@pytest.mark.parametrize("unit_ff, groups", [(250, (1, 30)), (250, (30, 1)), (400, (4, 8, 3)), (200, (1, 2, 2, 2)),
                                             (70, (7,))])
def test_every_group_shares_the_array_centroid(sg13g2, tmp_path, unit_ff, groups):
    cell = prim.cap_array(sg13g2, unit_ff=unit_ff, groups=groups)
    gds, _ = cell.write(tmp_path / cell.name)
    units = unit_nets(gds, sg13g2)
    xs = [x for _, _, (x, _) in units]
    ys = [y for _, _, (_, y) in units]
    middle = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    for index, count in enumerate(groups):
        mine = [centre for top, bottom, centre in units if (top, bottom) == (f"TOP{index + 1}", f"BOT{index + 1}")]
        assert len(mine) == count
        centroid = (sum(x for x, _ in mine) / count, sum(y for _, y in mine) / count)
        assert centroid == pytest.approx(middle, abs=1e-3)
    dummies = [unit for unit in units if unit[:2] == ("VSS", "VSS")]
    assert len(units) == sum(groups) + len(dummies) == sum(groups) + cell.record["dummies"]
    rows = cell.record["placement"]
    assert all(value == "D" for value in rows[0] + rows[-1] + [line[0] for line in rows] + [line[-1] for line in rows])


@pytest.mark.parametrize("unit_ff, groups", [(170, (1, 30)), (250, (1, 30)), (400, (4, 8, 3)), (70, (1,)),
                                             (2000, (1, 2, 2, 2)), (8449, (1,))])
def test_metal_densities_and_wires_kept_apart(sg13g2, tmp_path, unit_ff, groups):
    gds, _ = prim.cap_array(sg13g2, unit_ff=unit_ff, groups=groups).write(tmp_path)
    (x0, y0), (x1, y1) = gdstk.read_gds(str(gds)).top_level()[0].bounding_box()
    extent = (x1 - x0) * (y1 - y0)

    # M5.j and M5.k bound metal5 to 35 to 60 % and TM1.d tops topmetal1 at 70 %
    assert 0.35 <= area(polygons(gds, sg13g2, "metal5")) / extent <= 0.6
    assert area(polygons(gds, sg13g2, "topmetal1")) / extent <= 0.7

    # no top wire over a bottom wire, and no topvia1 on a MIM, where LVS would take it for a vmim
    top = polygons(gds, sg13g2, "topmetal1")
    assert not gdstk.boolean(top, polygons(gds, sg13g2, "metal4"), "and")
    assert not gdstk.boolean(polygons(gds, sg13g2, "topvia1"), polygons(gds, sg13g2, "mim"), "and")
    cuts = polygons(gds, sg13g2, "vmim")
    assert area(gdstk.boolean(cuts, polygons(gds, sg13g2, "mim"), "and")) == pytest.approx(area(cuts))
    assert area(gdstk.boolean(cuts, top, "and")) == pytest.approx(area(cuts))


@pytest.mark.parametrize("unit_ff, groups, message", [
    (2, (1, 30), "under MIM.a"), (2.132, (1,), "under MIM.f"), (8500, (1, 30), "over MIM.g"),
    (150, (1, 30), "too small for the tracks of 3 nets"), (300, (4, 8, 3), "too small for the tracks of 4 nets"),
    (250, (1, 3), "more than one odd count"), (250, (2, 4, 6, 8, 1, 3), "more than one odd count")])
def test_refusals_say_why_and_write_nothing(sg13g2, tmp_path, monkeypatch, unit_ff, groups, message):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(prim.RequestError, match=message):
        prim.cap_array(sg13g2, unit_ff=unit_ff, groups=groups)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("groups", [(), (1, -30), (0, 30), (1.5, 30), "130", None, (True, 30)])
def test_garbled_groups_fail(sg13g2, groups):
    with pytest.raises(prim.RequestError, match="groups must be whole numbers"):
        prim.cap_array(sg13g2, groups=groups)


@pytest.mark.parametrize("unit_ff", [0, -250, float("nan"), "250", True])
def test_garbled_unit_fails(sg13g2, unit_ff):
    with pytest.raises(prim.RequestError, match="unit_ff must be a positive number"):
        prim.cap_array(sg13g2, unit_ff=unit_ff)


def ratio_run(k, tmp_path, groups):
    _, spice = prim.cap_array(k, groups=groups, name="cap_array").write(tmp_path / "cell")
    return sim.run(k, ROOT / "benches/prim/caps.sp", [spice], tmp_path / "run", wanted=["c1_ff", "c30_ff", "ratio_error_pct"])


def test_ratio_bench_against_the_model(sg13g2, tmp_path):
    figures = ratio_run(sg13g2, tmp_path, (1, 30))
    unit = caps.cmim_farads(sg13g2, caps.cmim_side(sg13g2, 250)) * 1e15
    assert figures["c1_ff"] == pytest.approx(unit, rel=1e-3)
    assert figures["c30_ff"] == pytest.approx(30 * unit, rel=1e-3)
    assert figures["ratio_error_pct"] <= 1


@pytest.mark.parametrize("groups, error", [((30, 1), 100 * (30 - 1 / 30) / 30), ((2, 30), 50.0), ((1, 32), 200 / 30)])
def test_ratio_bench_sees_a_wrong_array(sg13g2, tmp_path, groups, error):
    assert ratio_run(sg13g2, tmp_path, groups)["ratio_error_pct"] == pytest.approx(error, rel=1e-3)

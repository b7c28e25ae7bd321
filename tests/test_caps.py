import klayout.db as db
import pytest

from coqline import prim, sim
from coqline.prim import caps
from coqline.sizing import passives
from conftest import ROOT


def unit_nets(gds, k):
    """(top net, bottom net, centre) of every MIM unit, traced through the drawn metal to the labelled pins."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in ("met2", "via2", "met3", "via3", "met4", "capm"):
        layers[name] = l2n.make_layer(layout.layer(*k.layer(name)), name)
    labels = l2n.make_text_layer(layout.layer(*k.labels["met3"]), "labels")
    # a via3 on the capm joins the top plate to met4, any other joins met3 to met4
    layers["via3_top"] = layers["via3"] & layers["capm"]
    layers["via3_plain"] = layers["via3"] - layers["capm"]
    l2n.register(layers["via3_top"], "via3_top")
    l2n.register(layers["via3_plain"], "via3_plain")
    for name in ("met2", "met3", "met4", "capm"):
        l2n.connect(layers[name])
    for low, via, high in (("met2", "via2", "met3"), ("met3", "via3_plain", "met4"), ("capm", "via3_top", "met4")):
        l2n.connect(layers[low], layers[via])
        l2n.connect(layers[via], layers[high])
    l2n.connect(layers["met3"], labels)
    l2n.extract_netlist()
    dbu = layout.dbu
    found = []
    for shape in top.begin_shapes_rec(layout.layer(*k.layer("capm"))).each():
        box = shape.shape().bbox().transformed(shape.trans())
        centre = box.center()
        top_net = l2n.probe_net(layers["capm"], centre)
        # the bottom plate is probed in the unit's left margin, outside the capm
        bottom_net = l2n.probe_net(layers["met3"], db.Point(box.left - round(0.2 / dbu), centre.y))
        found.append((top_net.expanded_name(), bottom_net.expanded_name(), (centre.x * dbu, centre.y * dbu)))
    return found


@pytest.mark.parametrize("groups", [(1, 30), (30, 1), (4, 8, 3)])
def test_every_group_shares_the_array_centroid(k, tmp_path, groups):
    cell = prim.cap_array(k, groups=groups, unit_ff=250 if len(groups) == 2 else 100)
    gds, _ = cell.write(tmp_path / cell.name)
    units = unit_nets(gds, k)
    xs = [x for _, _, (x, _) in units]
    ys = [y for _, _, (_, y) in units]
    middle = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    for index, count in enumerate(groups):
        mine = [centre for top, bottom, centre in units if (top, bottom) == (f"TOP{index + 1}", f"BOT{index + 1}")]
        assert len(mine) == count
        centroid = (sum(x for x, _ in mine) / count, sum(y for _, y in mine) / count)
        assert centroid == pytest.approx(middle, abs=1e-3)
    dummies = [unit for unit in units if unit[:2] == ("VSS", "VSS")]
    assert len(units) == sum(groups) + len(dummies)
    rows = cell.record["placement"]
    assert all(value == "D" for value in rows[0] + rows[-1] + [line[0] for line in rows] + [line[-1] for line in rows])


def test_unit_size_from_the_model_with_its_edge_term(k):
    area, edge = passives.read(k, "tt").mim()
    side = caps.unit_side(k, 250)
    assert area == pytest.approx(2e-15) and edge == pytest.approx(0.15)
    assert area * (side + edge) ** 2 == pytest.approx(250e-15, rel=0.002)
    assert area * side ** 2 < 0.98 * 250e-15


@pytest.mark.parametrize("groups", [(), (1, -30), (0, 30), (1.5, 30), "130", None, (1, 3), (True, 30)])
def test_bad_groups_fail_and_write_nothing(k, tmp_path, monkeypatch, groups):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(prim.RequestError):
        prim.cap_array(k, groups=groups)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("unit_ff", [0, -250, float("nan"), "250", 0.5])
def test_bad_unit_fails(k, unit_ff):
    with pytest.raises(prim.RequestError):
        prim.cap_array(k, unit_ff=unit_ff)


def test_units_too_small_for_their_tracks_fail(k):
    with pytest.raises(prim.RequestError, match="too small"):
        prim.cap_array(k, unit_ff=5, groups=(2, 4, 6, 8, 1))


def ratio_run(k, tmp_path, groups):
    _, spice = prim.cap_array(k, groups=groups, name="cap_array").write(tmp_path / "cell")
    return sim.run(k, ROOT / "benches/prim/caps.sp", [spice], tmp_path / "run", wanted=["c1_ff", "c30_ff", "ratio_error_pct"])


def test_ratio_bench_against_the_model(k, tmp_path):
    figures = ratio_run(k, tmp_path, (1, 30))
    area, edge = passives.read(k, "tt").mim()
    unit = area * (caps.unit_side(k, 250) + edge) ** 2 * 1e15
    assert figures["c1_ff"] == pytest.approx(unit, rel=1e-3)
    assert figures["c30_ff"] == pytest.approx(30 * unit, rel=1e-3)
    assert figures["ratio_error_pct"] < 0.01


@pytest.mark.parametrize("groups, error", [((30, 1), 100 * (30 - 1 / 30) / 30), ((2, 30), 50.0), ((1, 32), 200 / 30)])
def test_ratio_bench_sees_a_wrong_array(k, tmp_path, groups, error):
    assert ratio_run(k, tmp_path, groups)["ratio_error_pct"] == pytest.approx(error, rel=1e-3)


def unit_for_side(k, side):
    """The unit (fF) whose square side is side um at the typical corner."""
    return passives.read(k, "tt").capacitance(side, side) * 1e15


def test_unit_just_inside_the_largest_side_is_drawn(k):
    unit = unit_for_side(k, caps.MOST_SIDE - 0.05)
    cell = prim.cap_array(k, unit_ff=unit, groups=(1,))
    assert cell.devices


def test_unit_just_past_the_largest_side_is_refused(k):
    unit = unit_for_side(k, caps.MOST_SIDE + 0.05)
    with pytest.raises(prim.RequestError, match=r"over the 30 um"):
        prim.cap_array(k, unit_ff=unit, groups=(1,))


def test_huge_unit_is_refused_before_drawing(k):
    with pytest.raises(prim.RequestError, match="1e\\+09 fF"):
        prim.cap_array(k, unit_ff=1e9)


def test_array_area_bound_just_inside_and_just_past(k):
    """The largest odd count of 1 pF units that is drawn, found by bisection, and the next odd count refused on the
    area bound; the drawn array's outline covers more than half the bound, so the bound is not far off."""
    def drawn(count):
        try:
            return prim.cap_array(k, unit_ff=1000, groups=(count,))
        except prim.RequestError as error:
            assert "um2" in str(error)
            return None

    low, high = 1, 201
    assert drawn(low) is not None and drawn(high) is None
    while high - low > 2:
        middle = (low + high) // 2 | 1
        if drawn(middle) is None:
            high = middle
        else:
            low = middle
    cell = drawn(low)
    assert cell is not None and drawn(low + 2) is None
    box = cell.gds.bounding_box()
    assert (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]) > 0.5 * caps.MOST_AREA


def test_huge_group_count_is_refused_before_placement(k):
    with pytest.raises(prim.RequestError, match="um2"):
        prim.cap_array(k, unit_ff=250, groups=(1, 10 ** 8))

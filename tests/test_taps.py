import math

import gdstk
import klayout.db as db
import pytest

from coqline import prim
from coqline.layout import Cell
from coqline.prim import row
from drawn import farthest_from_taps, shapes

def reach(kit):
    """The latch-up distance from any device diffusion to a tap (LU.2 on sky130A, LU.b on ihp-sg13g2)."""
    return kit.rule("latchup_tap_distance")


def fingers_for(kit, l, length):
    """The most fingers whose row of diffusion stays under length um."""
    strip = row.pitch(kit, l) - l
    return int((length - strip) // (l + strip))


def row_length(kit, l, fingers):
    strip = row.pitch(kit, l) - l
    return fingers * l + (fingers + 1) * strip


def hand_case(tmp_path, kit, length, taps, body="p", well=False):
    """A diffusion of the given length and 1 um width with a gate across its middle, and tap contacts of the body
    type at the given x centres: p taps under psdm, n taps in n-well and under nsdm where the kit has it. well puts
    p taps in n-well too. The gate tells the diffusion from the taps where both are drawn on one layer."""
    half = kit.rule("licon_size") / 2
    cell = gdstk.Cell("case")
    cell.add(gdstk.rectangle((0, 0), (length, 1.0), *kit.layer("diff")))
    cell.add(gdstk.rectangle((length / 2 - 0.25, -0.2), (length / 2 + 0.25, 1.2), *kit.layer("poly")))
    for x in taps:
        cell.add(gdstk.rectangle((x - 0.3, 0), (x + 0.3, 1.0), *kit.layer("tap")))
        if body == "p" or kit.has("nsdm"):
            cell.add(gdstk.rectangle((x - 0.4, -0.2), (x + 0.4, 1.2), *kit.layer("psdm" if body == "p" else "nsdm")))
        if body == "n" or well:
            cell.add(gdstk.rectangle((x - 0.5, -0.3), (x + 0.5, 1.3), *kit.layer("nwell")))
        cell.add(gdstk.rectangle((x - half, 0.5 - half), (x + half, 0.5 + half), *kit.layer("licon")))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(tmp_path / "case.gds")
    return tmp_path / "case.gds"


@pytest.mark.parametrize("body", ["p", "n"])
@pytest.mark.parametrize("side", [-0.2, 0.2], ids=["under", "over"])
def test_tap_distance_reader_against_hand_values(kit, tmp_path, side, body):
    # end taps only: the middle of the diffusion is length / 2 from each tap centre, less half a contact
    length = 2 * reach(kit) + side
    gds = hand_case(tmp_path, kit, length, [-0.6, length + 0.6], body)
    expected = length / 2 + 0.6 - kit.rule("licon_size") / 2
    assert farthest_from_taps(gds, kit, body) == pytest.approx(expected, abs=0.03)


@pytest.mark.parametrize("body", ["p", "n"])
def test_tap_distance_reader_fails_without_taps(kit, tmp_path, body):
    with pytest.raises(AssertionError, match="no contact"):
        farthest_from_taps(hand_case(tmp_path, kit, 10.0, [], body), kit, body)


@pytest.mark.parametrize("drawn, well, read", [("p", False, "n"), ("n", False, "p"), ("p", True, "n")],
                         ids=["p_as_n", "n_as_p", "p_in_well_as_n"])
def test_tap_distance_reader_tells_p_taps_from_n_taps(kit, tmp_path, drawn, well, read):
    with pytest.raises(AssertionError, match="no contact"):
        farthest_from_taps(hand_case(tmp_path, kit, 10.0, [-0.6, 10.6], drawn, well), kit, read)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("side", ["under", "over"])
def test_rows_either_side_of_twice_the_reach_keep_every_point_near_a_tap(kit, tmp_path, kind, side):
    l = 0.5
    fingers = fingers_for(kit, l, 2 * reach(kit)) + (1 if side == "over" else 0)
    length = row_length(kit, l, fingers)
    assert (length < 2 * reach(kit)) == (side == "under")
    cell = prim.mos(kit, 1.0, l, fingers, kind)
    gds, _ = cell.write(tmp_path / cell.name)
    assert farthest_from_taps(gds, kit, "p" if kind == "nfet" else "n") < reach(kit)


def test_wide_fingers_get_a_second_strip_and_keep_every_point_near_a_tap(k, tmp_path):
    cell = prim.mos(k, k.snap(row._bottom_reach(k) + 0.5), 0.5, 2, "nfet")
    assert len(cell.geometry.taps) == 4
    gds, _ = cell.write(tmp_path / cell.name)
    assert farthest_from_taps(gds, k, "p") < reach(k)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_widest_finger_keeps_every_point_near_a_tap(kit, tmp_path, kind):
    # with li the widest finger needs a strip above the row too; without li there is never one
    device = kit.device(kind)
    cell = prim.mos(kit, min(device.get("w_max", math.inf), row.widest(kit)), 0.5, 2, kind)
    assert len(cell.geometry.taps) == (4 if kit.has("li") else 3)
    gds, _ = cell.write(tmp_path / cell.name)
    assert farthest_from_taps(gds, kit, device["body"]) < reach(kit)


def test_finger_just_past_the_widest_is_refused(k, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(prim.RequestError, match="LU.2"):
        prim.mos(k, row.widest(k) + k.grid, 0.5, 2)
    assert not list(tmp_path.iterdir())


def test_long_mirror_keeps_its_centroid_and_its_taps(kit, tmp_path):
    from test_prim import gate_centroids
    cell = prim.mirror(kit, ratio=(3, 5), w=1.5, l=0.8)
    centroids, counts, diff = gate_centroids(kit, cell, tmp_path)
    middle = (diff[0] + diff[2]) / 2
    assert diff[2] - diff[0] > 2 * reach(kit)
    assert all(abs(x - middle) <= kit.grid for x in centroids.values())
    taps = [box for box in cell.geometry.taps]
    assert abs((taps[0][0] + taps[1][2]) / 2 - middle) <= kit.grid
    assert farthest_from_taps(tmp_path / cell.name / f"{cell.name}.gds", kit, "p") < reach(kit)


def nwell_region(gds, kit):
    found, _ = shapes(gds)
    region = db.Region()
    for x0, y0, x1, y1 in found.get(kit.layer("nwell"), []):
        region.insert(db.Box(*(round(value * 1000) for value in (x0, y0, x1, y1))))
    return region.merged()


def mixed_cell(kit):
    cell = Cell(kit, "mixed", ports=["IN", "OUT", "VSS"])
    inner = prim.mirror(kit, ratio=(1, 2), w=1.0, l=0.5)
    cell.place(inner)
    cell.place(prim.mirror(kit, ratio=(1, 2), w=1.0, l=0.5, kind="pfet"), 0, 6)
    cell.pins += inner.pins
    cell.devices += inner.devices
    return cell


@pytest.mark.parametrize("around, shared", [("pmos", True), ("nmos", False), ("mixed", False), ("pmos_ringed", False)])
def test_n_ring_shares_the_well_or_keeps_the_well_spacing(kit, tmp_path, around, shared):
    inner = {"pmos": lambda: prim.mirror(kit, ratio=(1, 8), w=1.0, l=0.5, kind="pfet"),
             "nmos": lambda: prim.mirror(kit, ratio=(1, 8), w=1.0, l=0.5),
             "mixed": lambda: mixed_cell(kit),
             "pmos_ringed": lambda: prim.guard_ring(kit, prim.mirror(kit, ratio=(1, 2), w=1.0, l=0.5, kind="pfet"), "p")}[around]()
    cell = prim.guard_ring(kit, around=inner, tap="n", space=0.5, net="VDD" if around != "pmos_ringed" else "VNW")
    assert cell.rings[-1]["shared_well"] is shared
    gds, _ = cell.write(tmp_path / cell.name)
    wells = nwell_region(gds, kit)
    space = round(kit.rule("nwell_space") * 1000)
    assert wells.space_check(space).is_empty()
    assert wells.count() == (1 if shared else 1 + (around != "nmos"))


def test_n_ring_around_a_pmos_mirror_is_on_its_rail_and_strapped(kit):
    cell = prim.guard_ring(kit, around=prim.mirror(kit, ratio=(1, 8), w=1.0, l=0.5, kind="pfet"), tap="n")
    ring = cell.rings[-1]
    assert ring["net"] == "VDD" and len(ring["strapped"]) == 2 and cell.ports == ["IN", "OUT", "VDD"]


@pytest.mark.parametrize("tap, kind", [("p", "pfet"), ("n", "nfet")])
def test_ring_of_the_other_tap_type_gets_its_own_net(kit, tap, kind):
    cell = prim.guard_ring(kit, around=prim.mos(kit, 1.0, 0.15, 2, kind), tap=tap)
    ring = cell.rings[-1]
    assert ring["net"] == {"p": "VSS", "n": "VDD"}[tap] and not ring["strapped"] and ring["net"] in cell.ports
    with pytest.raises(prim.RequestError, match="net of its own"):
        prim.guard_ring(kit, around=prim.mos(kit, 1.0, 0.15, 2, kind), tap=tap, net="B")


@pytest.mark.parametrize("around", ["pair", None, 3, gdstk.Cell("pair")])
def test_ring_around_something_that_is_not_a_cell_fails(kit, tmp_path, monkeypatch, around):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(prim.RequestError, match="drawn cell"):
        prim.guard_ring(kit, around=around)
    assert not list(tmp_path.iterdir())

import gdstk
import klayout.db as db
import pytest

from coqline import prim
from coqline.layout import Cell
from coqline.prim import row
from drawn import farthest_from_taps, shapes

LU2 = 15.0


def fingers_for(k, l, length):
    """The most fingers whose row of diffusion stays under length um."""
    strip = row.pitch(k, l) - l
    return int((length - strip) // (l + strip))


def row_length(k, l, fingers):
    strip = row.pitch(k, l) - l
    return fingers * l + (fingers + 1) * strip


def hand_case(tmp_path, k, length, taps):
    """A bare diffusion of the given length and 1 um width, with p-tap contacts at the given x centres."""
    cell = gdstk.Cell("case")
    cell.add(gdstk.rectangle((0, 0), (length, 1.0), *k.layer("diff")))
    for x in taps:
        cell.add(gdstk.rectangle((x - 0.3, 0), (x + 0.3, 1.0), *k.layer("tap")))
        cell.add(gdstk.rectangle((x - 0.4, -0.2), (x + 0.4, 1.2), *k.layer("psdm")))
        cell.add(gdstk.rectangle((x - 0.085, 0.415), (x + 0.085, 0.585), *k.layer("licon")))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(tmp_path / "case.gds")
    return tmp_path / "case.gds"


@pytest.mark.parametrize("length", [29.8, 30.2])
def test_tap_distance_reader_against_hand_values(k, tmp_path, length):
    # end taps only: the middle of the diffusion is length / 2 from each tap centre, less half a contact
    gds = hand_case(tmp_path, k, length, [-0.6, length + 0.6])
    assert farthest_from_taps(gds, k, "p") == pytest.approx(length / 2 + 0.6 - 0.085, abs=0.03)


def test_tap_distance_reader_fails_without_taps(k, tmp_path):
    with pytest.raises(AssertionError, match="no contact"):
        farthest_from_taps(hand_case(tmp_path, k, 10.0, []), k, "n")


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("side", ["under", "over"])
def test_rows_either_side_of_twice_lu2_keep_every_point_near_a_tap(k, tmp_path, kind, side):
    l = 0.5
    fingers = fingers_for(k, l, 2 * LU2) + (1 if side == "over" else 0)
    length = row_length(k, l, fingers)
    assert (length < 2 * LU2) == (side == "under")
    cell = prim.mos(k, 1.0, l, fingers, kind)
    gds, _ = cell.write(tmp_path / cell.name)
    assert farthest_from_taps(gds, k, "p" if kind == "nfet" else "n") < LU2


@pytest.mark.parametrize("w", ["strip", "widest"])
def test_wide_fingers_get_a_second_strip_and_keep_every_point_near_a_tap(k, tmp_path, w):
    width = k.snap(row._bottom_reach(k) + 0.5) if w == "strip" else row.widest(k)
    cell = prim.mos(k, width, 0.5, 2, "nfet")
    assert len(cell.geometry.taps) == 4
    gds, _ = cell.write(tmp_path / cell.name)
    assert farthest_from_taps(gds, k, "p") < LU2


def test_finger_just_past_the_widest_is_refused(k, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(prim.RequestError, match="LU.2"):
        prim.mos(k, row.widest(k) + k.grid, 0.5, 2)
    assert not list(tmp_path.iterdir())


def test_long_mirror_keeps_its_centroid_and_its_taps(k, tmp_path):
    from test_prim import gate_centroids
    cell = prim.mirror(k, ratio=(3, 5), w=1.5, l=0.8)
    centroids, counts, diff = gate_centroids(k, cell, tmp_path)
    middle = (diff[0] + diff[2]) / 2
    assert diff[2] - diff[0] > 2 * LU2
    assert all(abs(x - middle) <= k.grid for x in centroids.values())
    taps = [box for box in cell.geometry.taps]
    assert abs((taps[0][0] + taps[1][2]) / 2 - middle) <= k.grid
    assert farthest_from_taps(tmp_path / cell.name / f"{cell.name}.gds", k, "p") < LU2


def nwell_region(gds, k):
    found, _ = shapes(gds)
    region = db.Region()
    for x0, y0, x1, y1 in found.get(k.layer("nwell"), []):
        region.insert(db.Box(*(round(value * 1000) for value in (x0, y0, x1, y1))))
    return region.merged()


def mixed_cell(k):
    cell = Cell(k, "mixed", ports=["IN", "OUT", "VSS"])
    inner = prim.mirror(k, ratio=(1, 2), w=1.0, l=0.5)
    cell.place(inner)
    cell.place(prim.mirror(k, ratio=(1, 2), w=1.0, l=0.5, kind="pfet"), 0, 6)
    cell.pins += inner.pins
    cell.devices += inner.devices
    return cell


@pytest.mark.parametrize("around, shared", [("pmos", True), ("nmos", False), ("mixed", False), ("pmos_ringed", False)])
def test_n_ring_shares_the_well_or_keeps_the_well_spacing(k, tmp_path, around, shared):
    inner = {"pmos": lambda: prim.mirror(k, ratio=(1, 8), w=1.0, l=0.5, kind="pfet"),
             "nmos": lambda: prim.mirror(k, ratio=(1, 8), w=1.0, l=0.5),
             "mixed": lambda: mixed_cell(k),
             "pmos_ringed": lambda: prim.guard_ring(k, prim.mirror(k, ratio=(1, 2), w=1.0, l=0.5, kind="pfet"), "p")}[around]()
    cell = prim.guard_ring(k, around=inner, tap="n", space=0.5, net="VDD" if around != "pmos_ringed" else "VNW")
    assert cell.rings[-1]["shared_well"] is shared
    gds, _ = cell.write(tmp_path / cell.name)
    wells = nwell_region(gds, k)
    space = round(k.rule("nwell_space") * 1000)
    assert wells.space_check(space).is_empty()
    assert wells.count() == (1 if shared else 1 + (around != "nmos"))


def test_n_ring_around_a_pmos_mirror_is_on_its_rail_and_strapped(k):
    cell = prim.guard_ring(k, around=prim.mirror(k, ratio=(1, 8), w=1.0, l=0.5, kind="pfet"), tap="n")
    ring = cell.rings[-1]
    assert ring["net"] == "VDD" and len(ring["strapped"]) == 2 and cell.ports == ["IN", "OUT", "VDD"]


@pytest.mark.parametrize("tap, kind", [("p", "pfet"), ("n", "nfet")])
def test_ring_of_the_other_tap_type_gets_its_own_net(k, tap, kind):
    cell = prim.guard_ring(k, around=prim.mos(k, 1.0, 0.15, 2, kind), tap=tap)
    ring = cell.rings[-1]
    assert ring["net"] == {"p": "VSS", "n": "VDD"}[tap] and not ring["strapped"] and ring["net"] in cell.ports
    with pytest.raises(prim.RequestError, match="net of its own"):
        prim.guard_ring(k, around=prim.mos(k, 1.0, 0.15, 2, kind), tap=tap, net="B")


@pytest.mark.parametrize("around", ["pair", None, 3, gdstk.Cell("pair")])
def test_ring_around_something_that_is_not_a_cell_fails(k, tmp_path, monkeypatch, around):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(prim.RequestError, match="drawn cell"):
        prim.guard_ring(k, around=around)
    assert not list(tmp_path.iterdir())

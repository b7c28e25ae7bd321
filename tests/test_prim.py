import json

import gdstk
import pytest

from coqline import prim
from coqline.check import rings
from drawn import finger_nets


def order(k, cell, tmp_path):
    gds, _ = cell.write(tmp_path / cell.name)
    fingers, gates, diff = finger_nets(gds, k)
    letters = []
    for left, right in fingers:
        drains = {left, right} - {"S"}
        letters.append("D" if not drains else {"DA": "A", "DB": "B"}[drains.pop()])
    return "".join(letters)


def test_pair_abba_order_and_dummies_read_back(k, tmp_path):
    cell = prim.pair(k, 2.0, 0.5, fingers=8, place="ABBA", dummies=2)
    assert order(k, cell, tmp_path) == "D" + "AABBBBAA" * 2 + "D"


def test_pair_other_order_and_dummy_count(k, tmp_path):
    cell = prim.pair(k, 1.0, 0.3, fingers=4, place="ABAB", dummies=4, name="pair_abab")
    assert order(k, cell, tmp_path) == "DD" + "AABBAABB" + "DD"


@pytest.mark.parametrize("widths", [(2.0, 1.0), (1.0, 2.0)])
def test_pair_refuses_unequal_widths(k, widths):
    with pytest.raises(prim.RequestError, match="one width"):
        prim.pair(k, widths, 0.5)


@pytest.mark.parametrize("arguments", [dict(fingers=7), dict(dummies=3), dict(place="AABX"), dict(place="AAB"),
                                       dict(fingers=6, place="ABBA"), dict(dummies=-2)])
def test_pair_refuses_bad_requests(k, arguments):
    with pytest.raises(prim.RequestError):
        prim.pair(k, 2.0, 0.5, **arguments)


@pytest.mark.parametrize("w, l", [(0.3, 0.5), (1.0, 0.1), (-1.0, 0.5), (1.0, 0.0), (1.0, float("nan")), (1.0001, 0.5),
                                  (0.415, 0.5), (1.0, 0.145), (1.0, 100.005)])
def test_mos_refuses_sizes_outside_the_kit(k, w, l, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(prim.RequestError):
        prim.mos(k, w, l, 2)
    assert not list(tmp_path.iterdir())


def gate_centroids(k, cell, tmp_path):
    gds, _ = cell.write(tmp_path / cell.name)
    fingers, gates, diff = finger_nets(gds, k)
    rail = cell.ports[-1]
    found = {}
    for (left, right), gate in zip(fingers, gates):
        drains = {left, right} - {rail}
        if drains:
            found.setdefault(drains.pop(), []).append((gate[0] + gate[2]) / 2)
    return {net: sum(xs) / len(xs) for net, xs in found.items()}, {net: len(xs) for net, xs in found.items()}, diff


@pytest.mark.parametrize("ratio", [(1, 4), (4, 1), (1, 3), (2, 5)])
def test_mirror_common_centroid(k, ratio, tmp_path):
    cell = prim.mirror(k, ratio=ratio, w=2.0, l=1.0)
    centroids, counts, diff = gate_centroids(k, cell, tmp_path)
    middle = (diff[0] + diff[2]) / 2
    for net, x in centroids.items():
        assert abs(x - middle) <= k.grid, f"{net} centroid {x} against the array's {middle}"
    assert counts["OUT"] * ratio[0] == counts["IN"] * ratio[1]


def test_mirror_netlist_follows_the_ratio(k):
    one_four = {device.name: device.m for device in prim.mirror(k, ratio=(1, 4)).devices}
    four_one = {device.name: device.m for device in prim.mirror(k, ratio=(4, 1)).devices}
    assert one_four["MIN"] * 4 == one_four["MOUT"] and four_one["MIN"] == 4 * four_one["MOUT"]


@pytest.mark.parametrize("ratio", [(0, 4), (1, 0), (-1, 4), (1, -4), (1.5, 4), (1,), "14", None])
def test_mirror_refuses_bad_ratio(k, ratio):
    with pytest.raises(prim.RequestError):
        prim.mirror(k, ratio=ratio)


def test_pfet_mirror_uses_vdd(k):
    cell = prim.mirror(k, ratio=(1, 2), kind="pfet", name="mirror_p")
    assert cell.ports == ["IN", "OUT", "VDD"] and all(device.nets[3] == "VDD" for device in cell.devices)


def ringed(k, tmp_path, tap="p"):
    cell = prim.guard_ring(k, around=prim.pair(k, 2.0, 0.5), tap=tap, name=f"pair_ring_{tap}")
    gds, _ = cell.write(tmp_path / cell.name)
    return gds, json.loads(gds.with_suffix(".json").read_text())


@pytest.mark.parametrize("tap", ["p", "n"])
def test_guard_ring_is_closed_around_the_devices(k, tmp_path, tap):
    gds, record = ringed(k, tmp_path, tap)
    assert rings.check(gds, record) == []


def test_guard_ring_encloses_the_pair_diffusion(k, tmp_path):
    gds, record = ringed(k, tmp_path)
    (ring,) = record["rings"]
    diff = record["record"]["groups"][0]["box"]
    assert ring["inner"][0] < diff[0] and ring["inner"][2] > diff[2]
    assert ring["inner"][1] < diff[1] and ring["inner"][3] > diff[3]


def cut(gds, record, k, layers):
    """A copy of the layout with a gap cut through the left side of the ring on the given layers."""
    library = gdstk.read_gds(str(gds))
    (top,) = library.top_level()
    flat = top.copy(top.name).flatten()
    (ring,) = record["rings"]
    middle = (ring["outer"][1] + ring["outer"][3]) / 2
    gap = gdstk.rectangle((ring["outer"][0] - 1, middle - 0.5), (ring["inner"][0] + 0.01, middle + 0.5))
    for name in layers:
        number, datatype = k.layer(name)
        kept = [p for p in flat.polygons if (p.layer, p.datatype) != (number, datatype)]
        mine = [p for p in flat.polygons if (p.layer, p.datatype) == (number, datatype)]
        flat.remove(*flat.polygons)
        flat.add(*kept, *gdstk.boolean(mine, gap, "not", layer=number, datatype=datatype))
    out = gds.parent / "cut.gds"
    new = gdstk.Library()
    new.add(flat)
    new.write_gds(out)
    return out


@pytest.mark.parametrize("layers", [("tap",), ("met1",), ("tap", "li", "met1")])
def test_cut_ring_fails(k, tmp_path, layers):
    gds, record = ringed(k, tmp_path)
    problems = rings.check(cut(gds, record, k, layers), record)
    assert problems and all("closed loop" in problem for problem in problems)


def test_ring_check_fails_on_missing_or_garbled_gds(k, tmp_path):
    gds, record = ringed(k, tmp_path)
    with pytest.raises(rings.CheckError):
        rings.check(tmp_path / "absent.gds", record)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is not a GDS stream" * 8)
    with pytest.raises(rings.CheckError):
        rings.check(garbled, record)


def test_ring_check_fails_on_record_without_ring(k, tmp_path):
    gds, record = ringed(k, tmp_path)
    with pytest.raises(rings.CheckError):
        rings.check(gds, dict(record, rings=[]))
    with pytest.raises(rings.CheckError):
        rings.check(gds, dict(record, rings=[{"tap": "p"}]))


def test_ring_command_exit_codes(k, tmp_path, capsys):
    gds, record = ringed(k, tmp_path)
    assert rings.main([str(gds)]) == 0
    assert rings.main([str(cut(gds, record, k, ["tap"]).with_suffix(".gds"))]) == 1
    assert rings.main([str(tmp_path / "absent.gds")]) == 1


def test_pins_are_labelled_on_metal_in_the_top_cell(k, tmp_path):
    cell = prim.guard_ring(k, around=prim.pair(k, 2.0, 0.5), name="pair_ring")
    gds, _ = cell.write(tmp_path / cell.name)
    library = gdstk.read_gds(str(gds))
    (top,) = library.top_level()
    assert {label.text for label in top.labels} == set(cell.ports)

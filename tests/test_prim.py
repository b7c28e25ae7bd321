import json
import math
import re

import gdstk
import pytest

from coqline import prim
from coqline.check import rings
from coqline.prim import row
from drawn import finger_nets


def order(kit, cell, tmp_path):
    gds, _ = cell.write(tmp_path / cell.name)
    fingers, gates, diff = finger_nets(gds, kit)
    letters = []
    for left, right in fingers:
        drains = {left, right} - {"S"}
        letters.append("D" if not drains else {"DA": "A", "DB": "B"}[drains.pop()])
    return "".join(letters)


def test_pair_abba_order_and_dummies_read_back(kit, tmp_path):
    cell = prim.pair(kit, 2.0, 0.5, fingers=8, place="ABBA", dummies=2)
    assert order(kit, cell, tmp_path) == "D" + "AABBBBAA" * 2 + "D"


def test_pair_other_order_and_dummy_count(kit, tmp_path):
    cell = prim.pair(kit, 1.0, 0.3, fingers=4, place="ABAB", dummies=4, name="pair_abab")
    assert order(kit, cell, tmp_path) == "DD" + "AABBAABB" + "DD"


@pytest.mark.parametrize("widths", [(2.0, 1.0), (1.0, 2.0)])
def test_pair_refuses_unequal_widths(kit, widths):
    with pytest.raises(prim.RequestError, match="one width"):
        prim.pair(kit, widths, 0.5)


@pytest.mark.parametrize("arguments", [dict(fingers=7), dict(dummies=3), dict(place="AABX"), dict(place="AAB"),
                                       dict(fingers=6, place="ABBA"), dict(dummies=-2)])
def test_pair_refuses_bad_requests(kit, arguments):
    with pytest.raises(prim.RequestError):
        prim.pair(kit, 2.0, 0.5, **arguments)


@pytest.mark.parametrize("w, l", [(-1.0, 0.5), (1.0, 0.0), (1.0, float("nan")), (1.0001, 0.5)])
def test_mos_refuses_sizes_that_are_not_sizes(kit, w, l, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(prim.RequestError):
        prim.mos(kit, w, l, 2)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("w, l", [(0.3, 0.5), (1.0, 0.1), (0.415, 0.5), (1.0, 0.145), (1.0, 100.005)])
def test_mos_refuses_sizes_outside_sky130(k, w, l, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(prim.RequestError):
        prim.mos(k, w, l, 2)
    assert not list(tmp_path.iterdir())


def one_step_past(kit, limit):
    """A size one grid step past a limit of the kit's nfet; the widest w is the model's or the taps' reach."""
    device = kit.device("nfet")
    widest = min(device.get("w_max", math.inf), row.widest(kit))
    w, l = {"w_min": (device["w_min"] - kit.grid, 0.5), "w_max": (widest + kit.grid, 0.5),
            "l_min": (1.0, device["l_min"] - kit.grid), "l_max": (1.0, device["l_max"] + kit.grid)}[limit]
    return round(w, 6), round(l, 6)


@pytest.mark.parametrize("limit", ["w_min", "w_max", "l_min", "l_max"])
def test_mos_refuses_sizes_one_step_past_the_kit(kit, limit, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    w, l = one_step_past(kit, limit)
    with pytest.raises(prim.RequestError, match=re.escape(f"w = {w}") + "|" + re.escape(f"w={w} l={l}")):
        prim.mos(kit, w, l, 2)
    assert not list(tmp_path.iterdir())


def test_mos_draws_the_narrowest_contacted_finger_and_refuses_one_step_less(kit, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    narrowest = round(max(kit.device("nfet")["w_min"], kit.rule("licon_size") + 2 * kit.rule("diff_enclose_licon")), 6)
    assert prim.mos(kit, narrowest, 0.5, 2).record["w"] == narrowest
    if narrowest > kit.device("nfet")["w_min"]:
        with pytest.raises(prim.RequestError, match="can't hold a contact"):
            prim.mos(kit, round(narrowest - kit.grid, 6), 0.5, 2)
    assert not list(tmp_path.iterdir())


def gate_centroids(kit, cell, tmp_path):
    gds, _ = cell.write(tmp_path / cell.name)
    fingers, gates, diff = finger_nets(gds, kit)
    rail = cell.ports[-1]
    found = {}
    for (left, right), gate in zip(fingers, gates):
        drains = {left, right} - {rail}
        if drains:
            found.setdefault(drains.pop(), []).append((gate[0] + gate[2]) / 2)
    return {net: sum(xs) / len(xs) for net, xs in found.items()}, {net: len(xs) for net, xs in found.items()}, diff


@pytest.mark.parametrize("ratio", [(1, 4), (4, 1), (1, 3), (2, 5)])
def test_mirror_common_centroid(kit, ratio, tmp_path):
    cell = prim.mirror(kit, ratio=ratio, w=2.0, l=1.0)
    centroids, counts, diff = gate_centroids(kit, cell, tmp_path)
    middle = (diff[0] + diff[2]) / 2
    for net, x in centroids.items():
        assert abs(x - middle) <= kit.grid, f"{net} centroid {x} against the array's {middle}"
    assert counts["OUT"] * ratio[0] == counts["IN"] * ratio[1]


def test_mirror_netlist_follows_the_ratio(kit):
    one_four = {device.name: device.m for device in prim.mirror(kit, ratio=(1, 4)).devices}
    four_one = {device.name: device.m for device in prim.mirror(kit, ratio=(4, 1)).devices}
    assert one_four["MIN"] * 4 == one_four["MOUT"] and four_one["MIN"] == 4 * four_one["MOUT"]


@pytest.mark.parametrize("ratio", [(0, 4), (1, 0), (-1, 4), (1, -4), (1.5, 4), (1,), "14", None])
def test_mirror_refuses_bad_ratio(kit, ratio):
    with pytest.raises(prim.RequestError):
        prim.mirror(kit, ratio=ratio)


def test_pfet_mirror_uses_vdd(kit):
    cell = prim.mirror(kit, ratio=(1, 2), kind="pfet", name="mirror_p")
    assert cell.ports == ["IN", "OUT", "VDD"] and all(device.nets[3] == "VDD" for device in cell.devices)


def ringed(kit, tmp_path, tap="p"):
    cell = prim.guard_ring(kit, around=prim.pair(kit, 2.0, 0.5), tap=tap, name=f"pair_ring_{tap}")
    gds, _ = cell.write(tmp_path / cell.name)
    return gds, json.loads(gds.with_suffix(".json").read_text())


@pytest.mark.parametrize("tap", ["p", "n"])
def test_guard_ring_is_closed_around_the_devices(kit, tmp_path, tap):
    gds, record = ringed(kit, tmp_path, tap)
    assert rings.check(gds, record) == []


def test_guard_ring_encloses_the_pair_diffusion(kit, tmp_path):
    gds, record = ringed(kit, tmp_path)
    (ring,) = record["rings"]
    diff = record["record"]["groups"][0]["box"]
    assert ring["inner"][0] < diff[0] and ring["inner"][2] > diff[2]
    assert ring["inner"][1] < diff[1] and ring["inner"][3] > diff[3]


def cut(gds, record, kit, layers):
    """A copy of the layout with a gap cut through the left side of the ring on the given layers."""
    library = gdstk.read_gds(str(gds))
    (top,) = library.top_level()
    flat = top.copy(top.name).flatten()
    (ring,) = record["rings"]
    middle = (ring["outer"][1] + ring["outer"][3]) / 2
    gap = gdstk.rectangle((ring["outer"][0] - 1, middle - 0.5), (ring["inner"][0] + 0.01, middle + 0.5))
    for name in layers:
        if not kit.has(name):
            continue
        number, datatype = kit.layer(name)
        kept = [p for p in flat.polygons if (p.layer, p.datatype) != (number, datatype)]
        mine = [p for p in flat.polygons if (p.layer, p.datatype) == (number, datatype)]
        flat.remove(*flat.polygons)
        flat.add(*kept, *gdstk.boolean(mine, gap, "not", layer=number, datatype=datatype))
    out = gds.parent / "cut.gds"
    new = gdstk.Library()
    new.add(flat)
    new.write_gds(out)
    return out


@pytest.mark.parametrize("layers", [("tap",), ("met1",), ("tap", "li", "met1")], ids=["tap", "met1", "stack"])
def test_cut_ring_fails(kit, tmp_path, layers):
    gds, record = ringed(kit, tmp_path)
    problems = rings.check(cut(gds, record, kit, layers), record)
    assert problems and all("closed loop" in problem for problem in problems)


def test_ring_check_fails_on_missing_or_garbled_gds(kit, tmp_path):
    gds, record = ringed(kit, tmp_path)
    with pytest.raises(rings.CheckError):
        rings.check(tmp_path / "absent.gds", record)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is not a GDS stream" * 8)
    with pytest.raises(rings.CheckError):
        rings.check(garbled, record)


def test_ring_check_fails_on_record_without_ring(kit, tmp_path):
    gds, record = ringed(kit, tmp_path)
    with pytest.raises(rings.CheckError):
        rings.check(gds, dict(record, rings=[]))
    with pytest.raises(rings.CheckError):
        rings.check(gds, dict(record, rings=[{"tap": "p"}]))


def test_ring_command_exit_codes(kit, tmp_path, capsys):
    gds, record = ringed(kit, tmp_path)
    assert rings.main([str(gds)]) == 0
    assert rings.main([str(cut(gds, record, kit, ["tap"]).with_suffix(".gds"))]) == 1
    assert rings.main([str(tmp_path / "absent.gds")]) == 1


def test_pins_are_labelled_on_metal_in_the_top_cell(kit, tmp_path):
    cell = prim.guard_ring(kit, around=prim.pair(kit, 2.0, 0.5), name="pair_ring")
    gds, _ = cell.write(tmp_path / cell.name)
    library = gdstk.read_gds(str(gds))
    (top,) = library.top_level()
    assert {label.text for label in top.labels} == set(cell.ports)

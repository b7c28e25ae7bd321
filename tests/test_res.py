import json

import pytest

import coqline
from coqline import prim, sim
from coqline.check import rings
from coqline.prim.res import plan, res_serp, segment_ohms, shortest
from conftest import ROOT
from drawn import shapes

BENCH = ROOT / "benches/prim/res.sp"


def device(k):
    return k.device("res_xhigh_po")


def least(k, w):
    return segment_ohms(k, w, shortest(k, w))


def measured(k, cell, folder, corner="tt"):
    _, spice = cell.write(folder / "cell")
    return sim.run(k, BENCH, [spice], folder / "run", corner=corner, wanted=["ohms", "error_pct"])


# values and widths of each kit's resistor, from one square to 20 MOhm
DC_CASES = {"sky130A": [(1e6, 0.35), (50e3, 0.35), (5e6, 0.69), (20e3, 5.73)],
            "ihp-sg13g2": [(1e6, 0.5), (50e3, 0.5), (3.5e3, 0.5), (330e3, 0.62), (5e6, 1.0), (20e3, 5.0), (1.5e3, 2.0)]}


@pytest.mark.parametrize("kit_name, ohms, w", [(name, ohms, w) for name, cases in DC_CASES.items() for ohms, w in cases])
def test_predicted_value_matches_a_dc_run(kit_name, tmp_path, ohms, w):
    kit = coqline.kit(kit_name)
    cell = res_serp(kit, ohms, w, name="res_serp")
    figures = measured(kit, cell, tmp_path)
    assert figures["ohms"] == pytest.approx(cell.record["ohms"], rel=0.01)
    assert figures["ohms"] == pytest.approx(ohms, rel=0.01)


def test_bench_reads_the_requested_value(kit, tmp_path):
    figures = measured(kit, res_serp(kit, name="res_serp"), tmp_path)
    assert figures["error_pct"] < 1


@pytest.mark.parametrize("ohms", [1.1e6, 0.9e6])
def test_bench_error_against_a_hand_calculation(k, tmp_path, ohms):
    cell = res_serp(k, ohms, name="res_serp")
    figures = measured(k, cell, tmp_path)
    hand = 100 * abs(cell.record["ohms"] - 1e6) / 1e6
    assert figures["error_pct"] == pytest.approx(hand, abs=0.05)
    assert figures["error_pct"] == pytest.approx(10, abs=0.2)


@pytest.mark.parametrize("w", [0.35, 0.69, 1.41, 2.85, 5.73])
@pytest.mark.parametrize("ohms", [2.5e3, 4e3, 1e4, 5e4, 1e6, 5e6, 2e7])
def test_plans_come_within_a_percent(k, ohms, w):
    if ohms < least(k, w):
        with pytest.raises(prim.RequestError, match="one square"):
            plan(k, ohms, w)
        return
    count, l = plan(k, ohms, w)
    assert abs(k.snap(l) - l) < 1e-9 and l >= max(w, device(k)["l_min"], 0.51)
    assert count * segment_ohms(k, w, l) == pytest.approx(ohms, rel=0.01)


@pytest.mark.parametrize("w", [0.35, 0.69, 5.73])
def test_one_square_is_the_least_value(k, w):
    floor = least(k, w)
    assert plan(k, floor * 1.0001, w)[0] == 1
    with pytest.raises(prim.RequestError, match="one square"):
        plan(k, floor * 0.999, w)


@pytest.mark.parametrize("ohms", [0, 0.0, -1e3, -1e6, float("nan"), float("inf"), "1e6", None, True, 1e3, 3000.0])
def test_bad_values_are_refused_and_nothing_is_written(k, tmp_path, monkeypatch, ohms):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(prim.RequestError):
        res_serp(k, ohms)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("w", [0.3, 0.0, -0.35, 0.5, 0.7, float("nan"), "0.35"])
def test_bad_widths_are_refused_and_nothing_is_written(k, tmp_path, monkeypatch, w):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(prim.RequestError):
        res_serp(k, 1e6, w)
    assert not list(tmp_path.iterdir())


def test_no_width_draws_the_kits_narrowest(kit):
    assert res_serp(kit, 1e6).record["w"] == kit.device("rhigh" if "rhigh" in kit.devices else "res_xhigh_po")["w_min"]


def test_width_below_the_kit_names_its_minimum(k):
    with pytest.raises(prim.RequestError, match="minimum of 0.35"):
        res_serp(k, 1e6, 0.3)


def test_too_large_a_value_is_refused(k):
    with pytest.raises(prim.RequestError, match="across"):
        res_serp(k, 1e11)


@pytest.mark.parametrize("ohms, w", [(1e6, 0.35), (5e4, 0.69), (2.4e3, 0.69), (2e4, 5.73)])
def test_netlist_is_a_string_of_the_drawn_segments(k, tmp_path, ohms, w):
    cell = res_serp(k, ohms, w)
    count, l = cell.record["segments"], cell.record["l"]
    assert len(cell.devices) == count and cell.ports == ["P", "N", "VSS"]
    assert cell.devices[0].nets[0] == "P" and cell.devices[-1].nets[1] == "N"
    for first, second in zip(cell.devices, cell.devices[1:]):
        assert first.nets[1] == second.nets[0]
    assert all(part.nets[2] == "VSS" and part.w == w and part.l == l and part.m == 1 for part in cell.devices)

    # each body's marker is as long as its netted segment, between slot contacts
    gds, _ = cell.write(tmp_path / cell.name)
    found, labels = shapes(gds)
    bodies = found[k.layer("polyres")]
    contacts = found[k.layer("licon")]
    assert len(bodies) == count
    for x0, y0, x1, y1 in bodies:
        assert x1 - x0 == pytest.approx(w) and y1 - y0 == pytest.approx(l)
        for edge in (y0, y1):
            assert any(abs(box[1] - edge) < 1e-6 or abs(box[3] - edge) < 1e-6 for box in contacts if x0 < box[0] < x1)
    assert {text for text, *_ in labels} == {"P", "N", "VSS"}


def test_ring_is_closed_around_the_resistor(kit, tmp_path):
    gds, _ = res_serp(kit, name="res_serp").write(tmp_path / "res_serp")
    assert rings.check(gds, json.loads(gds.with_suffix(".json").read_text())) == []


def test_record_and_name_follow_the_request(k):
    cell = res_serp(k, 1.1e6)
    assert cell.name == "res_serp_1p1M_w0p35"
    record = cell.record
    assert record["requested"] == 1.1e6 and abs(record["error_pct"]) < 1
    assert record["ohms"] == pytest.approx(record["segments"] * segment_ohms(k, 0.35, record["l"]), abs=1e-3)

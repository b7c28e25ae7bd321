import dataclasses
import math

import numpy
import pytest
from scipy.optimize import brentq

from coqline import prim, sim
from coqline.blocks import tia, trim
from coqline.sizing import ctia as sizing
from coqline.sizing import passives
from conftest import CASES, ROOT

ROOTED = {"$ROOT": str(ROOT)}
SEARCH_FIGURES = ["trim_code", "trim_end", "temp_after", "vdd_after", "code_after", "level_after"]

# targets 0.3 % either side of a step's midpoint, far beyond the six digits that ngspice's variables carry
NEAR = 1.003


@pytest.fixture(scope="module")
def netlist(k, tmp_path_factory):
    path = tmp_path_factory.mktemp("rh_trim") / "rh_trim.spice"
    path.write_text(trim.rh_trim(k).spice())
    return path


def sweep(k, netlist, folder, corner="tt"):
    figures = sim.run(k, CASES / "trim_sweep.sp", [netlist], folder, corner=corner, replace=ROOTED,
                      wanted=[f"f3db_{code}" for code in range(trim.CODES)])
    return [figures[f"f3db_{code}"] for code in range(trim.CODES)]


def search(k, netlist, folder, target=None, corner="tt"):
    replace = dict(ROOTED)
    if target is not None:
        replace["trim_search\n"] = f"trim_search {target:.6e}\n"
    return sim.run(k, CASES / "trim_search.sp", [netlist], folder, corner=corner, replace=replace,
                   wanted=SEARCH_FIGURES)


def midpoint(frequencies, code):
    return math.sqrt(frequencies[code] * frequencies[code + 1])


def nearest(frequencies, target):
    return min(range(len(frequencies)), key=lambda code: abs(math.log(frequencies[code] / target)))


@pytest.fixture(scope="module")
def frequencies(k, netlist, tmp_path_factory):
    return sweep(k, netlist, tmp_path_factory.mktemp("sweep"))


def test_measurement_reads_against_the_largest_gain_below(k, tmp_path):
    figures = sim.run(k, CASES / "trim_measure.sp", [], tmp_path, replace=ROOTED, wanted=["f3db_hz", "at_1mhz", "top"])

    # the deck's R_F C_F, tau_H and output pole
    def gain(f):
        s = 2j * math.pi * f
        return abs(1e6 / (1 + s * 1e6 * 250e-15) * s * 1e-9 / (1 + s * 1e-9) / (1 + s * 1e3 * 936.2e-15))

    grid = numpy.logspace(6, 10, 4001)
    peak = grid[numpy.argmax([gain(f) for f in grid])]
    exact = brentq(lambda f: gain(f) - gain(peak) / math.sqrt(2), peak, 1e10)
    from_1mhz = brentq(lambda f: gain(f) - gain(1e6) / math.sqrt(2), peak, 1e10)
    assert 20 * math.log10(figures["top"] / figures["at_1mhz"]) == pytest.approx(1.4, abs=0.1)
    assert figures["f3db_hz"] == pytest.approx(exact, rel=0.002)
    assert from_1mhz > 1.2 * exact


def test_band_edge_rises_with_every_code(frequencies):
    steps = [high / low for low, high in zip(frequencies, frequencies[1:])]
    assert all(1.01 < step < 1.07 for step in steps), steps


@pytest.mark.parametrize("code", [0, 6, 7, 14])
@pytest.mark.parametrize("side", ["below", "above"])
def test_search_picks_the_nearer_code(k, netlist, frequencies, tmp_path, code, side):
    target = midpoint(frequencies, code) * (NEAR if side == "above" else 1 / NEAR)
    figures = search(k, netlist, tmp_path, target)
    chosen = code + 1 if side == "above" else code
    assert figures["trim_code"] == chosen
    assert figures["trim_end"] == (chosen in (0, trim.CODES - 1))
    assert figures["code_after"] == chosen


@pytest.mark.parametrize("end, scale", [(0, 1 / 1.1), (trim.CODES - 1, 1.1)])
def test_target_beyond_either_end_gives_the_end_code(k, netlist, frequencies, tmp_path, end, scale):
    figures = search(k, netlist, tmp_path, frequencies[end] * scale)
    assert figures["trim_code"] == end
    assert figures["trim_end"] == 1


def test_default_target_comes_from_the_kit_include(k, netlist, frequencies, tmp_path):
    target = float((ROOT / "benches/ctia/trim_sky130.spice").read_text().split("trim_target =")[1].split()[0])
    figures = search(k, netlist, tmp_path)
    assert figures["trim_code"] == nearest(frequencies, target)


@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
def test_search_at_a_corner_trims_at_27_c_and_restores_the_corner(k, netlist, tmp_path, corner):
    found = sim.corner(k, corner)
    production = sweep(k, netlist, tmp_path / "production",
                       sim.Corner(found.process, found.res, found.cap, 27, k.vdd))
    figures = search(k, netlist, tmp_path / "search", midpoint(production, 6) * NEAR, corner)
    assert figures["trim_code"] == 7
    assert figures["trim_end"] == 0
    assert figures["temp_after"] == pytest.approx(found.temp)
    assert figures["vdd_after"] == pytest.approx(found.vdd)
    assert figures["code_after"] == 7
    assert figures["level_after"] == pytest.approx(found.vdd)
    log = (tmp_path / "search" / "run.log").read_text()
    assert log.count("Doing analysis at TEMP = 27.000000") == 4
    assert log.count(f"Doing analysis at TEMP = {found.temp:f}") == 3


def test_a_later_reset_keeps_the_code_and_the_corner(k, netlist, frequencies, tmp_path):
    replace = dict(ROOTED, **{"trim_search\n": f"trim_search {midpoint(frequencies, 9) * NEAR:.6e}\nreset\n"})
    figures = sim.run(k, CASES / "trim_search.sp", [netlist], tmp_path, corner="ss_hot", replace=replace,
                      wanted=SEARCH_FIGURES)
    assert figures["code_after"] == figures["trim_code"]
    assert figures["temp_after"] == 85
    assert figures["level_after"] == pytest.approx(1.62)


def test_pins_that_ignore_the_code_void_the_run(k, netlist, frequencies, tmp_path):
    fixed = "".join(f"vtrim{bit} trim{bit} 0 0\n" for bit in range(trim.BITS)) + "btrim trim_temper 0 v=temper\n"
    # the pins' include goes first, before $ROOT is replaced in it
    replace = {".include $ROOT/benches/ctia/trim_pins.spice\n": fixed, **ROOTED,
               "trim_search\n": f"trim_search {midpoint(frequencies, 6) * NEAR:.6e}\n"}
    with pytest.raises(sim.SimulationError, match="failed"):
        sim.run(k, CASES / "trim_search.sp", [netlist], tmp_path, replace=replace)
    assert "TRIM3 to TRIM0 read code 0, not 15" in (tmp_path / "run.log").read_text()


def test_rh_of_every_code_at_tt_against_the_plan(k, netlist, tmp_path):
    plan = trim.plan(k)
    figures = sim.run(k, CASES / "trim_dc.sp", [netlist], tmp_path, replace=ROOTED,
                      wanted=[f"rh_{code}" for code in range(trim.CODES)])
    for code, ohms in enumerate(plan.codes):
        assert figures[f"rh_{code}"] == pytest.approx(ohms, rel=0.01), code


def test_switches_stay_within_their_share_at_ss_cold_and_low_supply(k, netlist, tmp_path):
    plan = trim.plan(k)
    corner = trim.crossing(k)
    assert (corner.process, corner.temp, corner.vdd) == ("ss", -40, 1.62)
    figures = sim.run(k, CASES / "trim_dc.sp", [netlist], tmp_path, corner=corner, replace=ROOTED,
                      wanted=[f"share_{bit}" for bit in range(trim.BITS)])
    for bit, switch in enumerate(plan.switches):
        assert figures[f"share_{bit}"] <= trim.LIMIT, bit
        assert figures[f"share_{bit}"] == pytest.approx(switch.share, rel=0.03), bit


def test_plan_reaches_the_kits_spread_with_a_code_to_spare(k):
    plan = trim.plan(k)
    typical, high, low = (passives.read(k, which) for which in ("tt", sim.Corner("tt", "high", "high", 27, k.vdd),
                                                                  sim.Corner("tt", "low", "low", 27, k.vdd)))
    unit = typical.length(5.73, 2000.0)
    side = typical.side(2e-12)

    def tau(models):
        return models.resistance(5.73, unit, 27) * models.capacitance(side, side)

    nominal = plan.codes[plan.nominal]
    assert plan.nominal in (7, 8)
    assert all(a > b for a, b in zip(plan.codes, plan.codes[1:]))
    assert plan.codes[1] / nominal > tau(typical) / tau(low)
    assert plan.codes[trim.CODES - 2] / nominal < tau(typical) / tau(high)
    assert plan.worst_step < 1.06
    assert plan.worst_quantisation < 0.03


def test_rendered_cell_holds_the_plan(k):
    cell = trim.rh_trim(k)
    text = cell.spice()
    assert ".subckt rh_trim SH VB2 TRIM3 TRIM2 TRIM1 TRIM0 VSS" in text
    assert "XRF SH VB2 VSS sky130_fd_pr__res_xhigh_po" in text
    for bit in range(trim.BITS):
        assert f"XS{bit} N{bit} TRIM{bit} VB2 VSS sky130_fd_pr__nfet_01v8" in text
    assert cell.record["codes"] == trim.plan(k).codes


@pytest.mark.parametrize("ohms", [0, -500, float("nan"), "500", True, 1e6])
def test_bad_requests_fail_clearly(k, ohms):
    with pytest.raises(prim.RequestError):
        trim.plan(k, ohms)


@pytest.mark.parametrize("vb2, words", [(1.8, "below the supply"), (-0.1, "below the supply"),
                                        (0.9, "too high for NMOS switches")])
def test_vb2_out_of_the_switches_reach_fails_clearly(k, vb2, words):
    with pytest.raises(prim.RequestError, match=words):
        trim.plan(k, vb2=vb2)


def test_kit_without_trim_data_fails_clearly(k):
    with pytest.raises(prim.RequestError, match="families with data"):
        trim.plan(dataclasses.replace(k, family="ihp"))
    with pytest.raises(prim.RequestError, match="coqline.kit"):
        trim.rh_trim("sky130A")


def test_code_out_of_range_voids_the_run(k, netlist, tmp_path):
    replace = dict(ROOTED, **{"trim_search\n": "trim_apply 16\n"})
    with pytest.raises(sim.SimulationError, match="failed"):
        sim.run(k, CASES / "trim_search.sp", [netlist], tmp_path, replace=replace)


@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
def test_held_code_skips_the_search_and_keeps_the_corner(k, netlist, tmp_path, corner):
    replace = dict(ROOTED)
    replace["trim_hold_none.spice"] = "trim_hold_mid.spice"
    figures = sim.run(k, CASES / "trim_search.sp", [netlist], tmp_path / "held", corner=corner, replace=replace,
                      wanted=SEARCH_FIGURES)
    found = sim.corner(k, corner)
    assert figures["trim_code"] == 7 and figures["code_after"] == 7 and figures["trim_end"] == 0
    assert figures["temp_after"] == pytest.approx(found.temp)
    assert figures["vdd_after"] == pytest.approx(found.vdd)
    assert "Doing analysis at TEMP = 27.000000" not in (tmp_path / "held" / "run.log").read_text()


# the ctia's network: its R_H and C_H, VB2 on VSS, and the NMOS in series with the fixed section

@pytest.fixture(scope="module")
def shared(k, tmp_path_factory):
    block = tia.ctia(k)
    record = block.trim.record
    plan = trim.plan(k, block.rh_ohm, block.ch_pf * 1e-12, record["vb2"], record["share"])
    path = tmp_path_factory.mktemp("rh_shared") / "rh_trim.spice"
    path.write_text(block.trim.spice())
    return plan, path


def shared_run(k, path, folder, corner="tt"):
    return sim.run(k, CASES / "ctia_rh.sp", [path], folder, corner=corner, replace=ROOTED,
                   wanted=[*(f"rh_{code}" for code in range(trim.CODES)), "series_ohms"])


def test_shared_network_of_every_code_at_tt_against_the_plan(k, shared, tmp_path):
    plan, path = shared
    assert plan.share == tia.RH_SHARE and plan.series is not None
    assert ".subckt rh_trim SH VB2 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS" in path.read_text()
    figures = shared_run(k, path, tmp_path)
    for code, ohms in enumerate(plan.codes):
        assert figures[f"rh_{code}"] == pytest.approx(ohms, rel=0.01), code
    part = plan.series.across(plan.series.ohms_typical)
    assert figures["series_ohms"] == pytest.approx(part, rel=0.02)
    assert part / (plan.fixed.ohms + part) == pytest.approx(plan.share, rel=0.05)
    assert plan.series.bleed.ohms == pytest.approx(trim.BLEED * plan.series.ohms_typical, rel=0.02)
    assert plan.nominal in (7, 8)


@pytest.mark.xfail(strict=True, reason="listed miss (design review C22): the series NMOS's process spread widens "
                                       "the reach to x 0.74 to x 1.36, so the worst step is 6.3 % and the worst "
                                       "quantisation 3.1 %")
def test_shared_network_steps_as_fine_as_the_plain_networks(shared):
    plan, _ = shared
    assert plan.worst_step < 1.06
    assert plan.worst_quantisation < 0.03


@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
def test_shared_network_at_the_ci_corners_against_the_sizing_model(k, shared, tmp_path, corner):
    """ngspice leaves out the resistor body's tempco, so the model is read without it here, with the series NMOS at
    the corner from its own probe: a second simulation of the figure that the model builds tau_H from."""
    plan, path = shared
    figures = shared_run(k, path, tmp_path, corner)
    found = sim.corner(k, corner)
    models = passives.read(k, found)
    series = sizing.series_at(k, plan, found)
    bleed = plan.series.bleed
    bleed_ohms = sizing._ohms(models, tia.Res(1, bleed.w, bleed.l, bleed.units), found.temp, False)
    assert figures["series_ohms"] == pytest.approx(plan.series.across(series, bleed_ohms), rel=0.02)
    for code in (1, plan.nominal, trim.CODES - 2):
        model = sizing.shaper(models, plan, code, found.temp, False, series)[0]
        assert figures[f"rh_{code}"] == pytest.approx(model, rel=0.01), code


def body_factor(temp):
    """res_xhigh_po's body against 27 C by hand from the combined library's card: tc1 = -1.47e-3 - 5e-7 x the sheet's
    2000 Ohm at typical, tc2 = 2.7e-6, both about 25 C (design review P1)."""
    def value(t):
        return 1 + (-1.47e-3 - 5e-7 * 2000) * (t - 25) + 2.7e-6 * (t - 25) ** 2
    return value(temp) / value(27)


@pytest.mark.parametrize("temp", [-40, 85])
def test_series_nmos_holds_rh_against_the_bodys_tempco(k, shared, temp):
    """R_H at the nominal code in the part view, against a hand sum of its branches with the body factor on every
    resistor and the NMOS at its probed value: within 1.5 %, and at most half the body's own excursion from 27 C."""
    plan, _ = shared
    corner = sim.Corner("tt", "typ", "typ", temp, k.vdd)
    models = passives.read(k, corner)
    series = sizing.series_at(k, plan, corner)
    model = sizing.shaper(models, plan, plan.nominal, temp, True, series)[0]
    typical = sizing.shaper(models, plan, plan.nominal, 27, True, plan.series.ohms_typical)[0]
    factor = body_factor(temp)
    conductance = 1 / (plan.fixed.ohms * factor + plan.series.across(series, plan.series.bleed.ohms * factor))
    for bit, (section, switch) in enumerate(zip(plan.resistors, plan.switches)):
        if plan.nominal >> bit & 1:
            conductance += 1 / (section.ohms * factor + switch.ohms_typical)
    assert model == pytest.approx(1 / conductance, rel=0.015)
    assert abs(model / typical - 1) < abs(factor - 1) / 2, (temp, model / typical, factor)
    # the NMOS's on-resistance rises with temperature, the body's falls
    assert (series / plan.series.ohms_typical - 1) * (factor - 1) < 0


@pytest.mark.parametrize("share", [-0.1, trim.MOST_SHARE + 0.01, True, "0.3", float("nan")])
def test_share_out_of_range_fails_clearly(k, share):
    with pytest.raises(prim.RequestError, match="share"):
        trim.plan(k, 600, 2e-12, 0, share)


def test_largest_share_is_drawn(k):
    plan = trim.plan(k, 600, 2e-12, 0, trim.MOST_SHARE)
    part = plan.series.across(plan.series.ohms_typical)
    assert part / (plan.fixed.ohms + part) == pytest.approx(trim.MOST_SHARE, rel=0.05)

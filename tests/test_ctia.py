from concurrent.futures import ThreadPoolExecutor

import numpy
import pytest

from coqline import sim
from coqline.blocks import tia, trim
from coqline.sizing import passives
from conftest import CASES, ROOT

ROOTED = {"$ROOT": str(ROOT)}
HEADER = ".subckt ctia " + " ".join(tia.PORTS) + "\n"

# gmin stepping never converges on the ctia, so the benches' copies go straight to source stepping, which finds the
# same operating point in a third of the time
SOLVER = "optran 0 0 1 10n 100u 0\n"

# the CI corners with their own R and C, and the two crossings of supply and temperature with nominal R and C
CORNERS = {"tt": "tt", "ss_hot": "ss_hot", "ff_cold": "ff_cold",
           "ss_cold": sim.Corner("ss", "typ", "typ", -40, 1.62), "ff_hot": sim.Corner("ff", "typ", "typ", 85, 1.98)}
MARGINS = ("mn1_margin", "mnc_margin", "mp1_margin")

# OUT's response to SH and VB2T together against its response to SH alone, so that an impedance on VB2 as large as
# R_H itself moves the transimpedance by at most 5 %
COMMON_DB = -26.0
PHASE_MARGIN = 45.0


@pytest.fixture(scope="module")
def block(k):
    return tia.ctia(k)


@pytest.fixture(scope="module")
def netlist(block, tmp_path_factory):
    path = tmp_path_factory.mktemp("ctia") / "ctia.spice"
    path.write_text(block.spice())
    return path


def parallel(function, items):
    with ThreadPoolExecutor(max_workers=3) as pool:
        return list(pool.map(function, items))


def held(folder, code):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"code_{code}.spice"
    path.write_text(f".param trim_code = {code}\n")
    return path


def probed(netlist, folder, changes):
    """A copy of the rendered netlist with the test's probe points wired in, each change matching exactly once."""
    text = netlist.read_text()
    for old, new in changes.items():
        assert text.count(old) == 1, f"{old!r} is not in the ctia netlist exactly once"
        text = text.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ctia_probed.spice"
    path.write_text(text)
    return path


def farads(models, cap):
    return cap.m * models.capacitance(cap.side, cap.side)


@pytest.fixture(scope="module")
def operating_points(k, block, netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("op")
    nominal = held(folder, block.trim.record["nominal"])

    def run(name):
        return sim.run(k, CASES / "ctia_op.sp", [netlist, nominal], folder / name, corner=CORNERS[name],
                       replace=ROOTED, wanted=[*MARGINS, "pair_ma", "x_v", "pg_mv"])

    return dict(zip(CORNERS, parallel(run, CORNERS)))


@pytest.mark.parametrize("name", CORNERS)
def test_input_pair_stays_saturated_and_its_current_held(k, operating_points, name):
    figures = operating_points[name]
    typical = operating_points["tt"]["pair_ma"]
    report = (f"{sim.corner(k, CORNERS[name])}: "
              + ", ".join(f"{margin[:3].upper()} {1000 * figures[margin]:.0f} mV" for margin in MARGINS)
              + f" above saturation, pair {figures['pair_ma']:.3f} mA against {typical:.3f} mA at tt")
    assert abs(figures["pg_mv"]) < 1, f"{name}: no settled operating point, PG - VB1 = {figures['pg_mv']:.1f} mV"
    assert all(figures[margin] > 0 for margin in MARGINS), report
    assert figures["pair_ma"] == pytest.approx(typical, rel=0.10), report


def test_start_up_from_zero_reaches_the_operating_point(k, block, netlist, operating_points, tmp_path):
    figures = sim.run(k, CASES / "ctia_start.sp", [netlist, held(tmp_path, block.trim.record["nominal"])],
                      tmp_path / "run", corner=CORNERS["ss_cold"], replace=ROOTED,
                      wanted=["pair_end_ma", "x_end_v", "pair_peak_ma", "supply_peak_ma", "pair_on_s", "settled_s"])
    target = operating_points["ss_cold"]
    report = (f"after 20 us the pair carries {figures['pair_end_ma']:.3f} mA against {target['pair_ma']:.3f} mA, "
              f"X sits at {figures['x_end_v']:.4f} V against {target['x_v']:.4f} V. The pair reaches 1 mA at "
              f"{1e6 * figures['pair_on_s']:.2f} us and stays within 3 % of its end value from "
              f"{1e6 * figures['settled_s']:.2f} us, peaks at {figures['pair_peak_ma']:.2f} mA, supply "
              f"{figures['supply_peak_ma']:.2f} mA")
    assert figures["pair_end_ma"] == pytest.approx(target["pair_ma"], rel=0.03), report
    assert figures["x_end_v"] == pytest.approx(target["x_v"], rel=0.03), report


# a listed miss (design review C21): A2's short tail on the constant-gm loop lets VB2 through at 200 MHz, -22 dB
@pytest.mark.xfail(strict=True, reason="VB2's common mode reaches OUT at -22 dB at 200 MHz against -26 dB")
def test_vb2_reaches_out_only_as_common_mode(k, netlist, block, tmp_path):
    # VB2 is VSS on this kit, so the copy returns R_H and MA2's gate to a new port VB2T that the deck drives
    copied = probed(netlist, tmp_path, {HEADER: HEADER[:-1] + " VB2T\n", "\nXRH SH VSS ": "\nXRH SH VB2T ",
                                        "\nXMA2 N1 VSS ": "\nXMA2 N1 VB2T "})
    figures = sim.run(k, CASES / "ctia_common.sp", [copied, held(tmp_path, block.trim.record["nominal"])],
                      tmp_path / "run", replace=ROOTED,
                      wanted=["common_worst_db", "common_200m_db", "sh_gain_db", "vb2t_200m_db"])
    assert figures["common_worst_db"] <= COMMON_DB, (
        f"OUT's response to SH and VB2T together reaches {figures['common_worst_db']:.1f} dB of its response to SH "
        f"alone between 1 and 200 MHz ({figures['common_200m_db']:.1f} dB at 200 MHz), against {COMMON_DB} dB. "
        f"SH to OUT {figures['sh_gain_db']:.1f} dB at 1 MHz, VB2T alone to OUT {figures['vb2t_200m_db']:.1f} dB "
        "at 200 MHz")


@pytest.fixture(scope="module")
def loops(k, netlist, tmp_path_factory):
    # the loop is broken in a copy of the netlist, between the output stage's drains (PREX) and PRE
    folder = tmp_path_factory.mktemp("loop")
    copied = probed(netlist, folder, {HEADER: HEADER[:-1] + " PREX PRE\n", "\nXMP3 PRE ": "\nXMP3 PREX ",
                                      "\nXMN3 PRE ": "\nXMN3 PREX "})

    def run(code):
        return sim.run(k, CASES / "ctia_loop.sp", [copied, held(folder / str(code), code)], folder / str(code),
                       replace=ROOTED, wanted=["high_cross_hz", "high_deg", "low_cross_hz", "low_deg"])

    codes = (0, trim.CODES - 1)
    return dict(zip(codes, parallel(run, codes)))


# a listed miss (design review C20): with the junctions that the template now writes, the low-gain loop keeps 37 and
# 39 degrees at codes 0 and 15, and the compensation has not been redone for them
LOW_GAIN_MISS = pytest.mark.xfail(strict=True, reason="the low-gain loop keeps 37 to 39 degrees with the junctions")


@pytest.mark.parametrize("gain", ["high", pytest.param("low", marks=LOW_GAIN_MISS)])
@pytest.mark.parametrize("code", [0, trim.CODES - 1])
def test_loop_phase_margin(loops, code, gain):
    figures = loops[code]

    # the phase is continuous from the sweep's first point, so it is known to a whole turn only
    margin = figures[f"{gain}_deg"] % 360 - 180
    report = (f"{gain} gain, code {code}: phase margin {margin:.1f} degrees at a crossover of "
              f"{figures[f'{gain}_cross_hz'] / 1e6:.0f} MHz, against {PHASE_MARGIN:g} degrees")
    print(report)
    assert margin >= PHASE_MARGIN, report


def test_transimpedance_against_hand_figure(k, block, netlist, tmp_path):
    code = block.trim.record["nominal"]

    # A2 and the pole pair's flat gain, read at 1 MHz
    sh_gain = "ac lin 1 1meg 1meg\nlet sh_gain = mag(v(out) / v(xdut.sh))\nprint sh_gain\n"
    figures = sim.run(k, ROOT / "benches/ctia/noise.sp", [netlist, held(tmp_path, code)], tmp_path / "run",
                      replace={**ROOTED, "trim_search\n": SOLVER, "print in_rms_na\n": "print in_rms_na\n" + sh_gain},
                      wanted=["zt_kohm", "sh_gain"])
    models = passives.read(k, "tt")
    tau = block.trim.record["codes"][code] * farads(models, block.sizes["shaper_cap"])
    hand = tau / farads(models, block.sizes["feedback_unit"]) * figures["sh_gain"] / 1e3
    assert figures["zt_kohm"] == pytest.approx(hand, rel=0.15), (
        f"code {code}: zt {figures['zt_kohm']:.2f} kOhm against tau_H / C_F x {figures['sh_gain']:.3f} = "
        f"{hand:.2f} kOhm (tau_H {1e9 * tau:.3f} ns)")


def test_band_edge_rises_with_every_code(k, netlist, tmp_path):
    def edge(code):
        folder = tmp_path / str(code)
        return sim.run(k, ROOT / "benches/ctia/ac.sp", [netlist, held(folder, code)], folder,
                       replace={**ROOTED, "trim_search\n": SOLVER}, wanted=["bw_mhz"])["bw_mhz"]

    edges = parallel(edge, range(trim.CODES))
    assert all(high > low for low, high in zip(edges, edges[1:])), (
        "band edge of codes 0 to 15: " + ", ".join(f"{edge:.2f}" for edge in edges) + " MHz")


def test_trim_switches_within_their_share_in_the_ctias_network(k, block, tmp_path):
    netlist = tmp_path / "rh_trim.spice"
    netlist.write_text(block.trim.spice())
    corner = trim.crossing(k)
    figures = sim.run(k, CASES / "ctia_switches.sp", [netlist], tmp_path / "run", corner=corner, replace=ROOTED,
                      wanted=[f"share_{bit}" for bit in range(trim.BITS)])
    shares = [figures[f"share_{bit}"] for bit in range(trim.BITS)]
    assert all(share <= trim.LIMIT for share in shares), (
        f"{corner}: switch shares " + ", ".join(f"{100 * share:.2f} %" for share in shares))


# gm x RO of A2 relative to 27 C as designed: the constant-gm loop holds it against RO, and the pair's moderate
# inversion leaves it 12.5 % low at -40 C and 7 % high at 85 C (tt devices, nominal supply)
DESIGNED_GM_RO = {-40: 0.875, 27: 1.0, 85: 1.07}
GM_RO_TOLERANCE = 0.04


def gm_ro_within_design(readings):
    """readings is {temperature: gm x RO}; each must sit within the tolerance of its designed share of 27 C's."""
    if set(readings) != set(DESIGNED_GM_RO) or any(not value > 0 for value in readings.values()):
        raise ValueError(f"gm x RO needs a positive reading at each of {sorted(DESIGNED_GM_RO)} C, not {readings!r}")
    return all(abs(readings[temp] / readings[27] - share) <= GM_RO_TOLERANCE for temp, share in DESIGNED_GM_RO.items())


@pytest.fixture(scope="module")
def a2_bias(k, block, netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("a2_bias")
    nominal = held(folder, block.trim.record["nominal"])
    models = passives.read(k, "tt")

    def run(temp):
        figures = sim.run(k, CASES / "ctia_a2_bias.sp", [netlist, nominal], folder / str(temp),
                          corner=sim.Corner("tt", "typ", "typ", temp, k.vdd), replace=ROOTED,
                          wanted=["a2_gm_ms", "a2_tail_ua", "loop_ua"])
        resistor = block.sizes["buffer_feedback"]
        figures["gm_ro"] = figures["a2_gm_ms"] * 1e-3 * resistor.segments * models.resistance(
            resistor.w, resistor.l, temp) / resistor.m
        return figures

    temps = sorted(DESIGNED_GM_RO)
    return dict(zip(temps, parallel(run, temps)))


def test_a2_gm_against_ro_holds_over_temperature(a2_bias):
    readings = {temp: figures["gm_ro"] for temp, figures in a2_bias.items()}
    report = ", ".join(f"{temp} C: gm x RO {figures['gm_ro']:.2f} ({figures['a2_tail_ua']:.0f} uA in the tail, "
                       f"{figures['loop_ua']:.2f} uA in the loop)" for temp, figures in a2_bias.items())
    assert gm_ro_within_design(readings), report


def test_a2_gm_against_ro_with_the_temperatures_swapped_fails(a2_bias):
    readings = {temp: figures["gm_ro"] for temp, figures in a2_bias.items()}
    readings[-40], readings[85] = readings[85], readings[-40]
    assert not gm_ro_within_design(readings)


@pytest.mark.parametrize("readings", [{27: 5.0, 85: 5.3}, {-40: 4.4, 27: 0.0, 85: 5.3}, {-40: "x", 27: 5.0, 85: 5.3}])
def test_a2_gm_against_ro_refuses_a_missing_or_garbled_reading(readings):
    with pytest.raises((ValueError, TypeError)):
        gm_ro_within_design(readings)


def test_a2_gm_against_ro_just_past_the_tolerance_fails():
    low = DESIGNED_GM_RO[-40] - GM_RO_TOLERANCE - 0.001
    assert not gm_ro_within_design({-40: low, 27: 1.0, 85: DESIGNED_GM_RO[85]})
    assert gm_ro_within_design({-40: low + 0.002, 27: 1.0, 85: DESIGNED_GM_RO[85]})


SEARCHED = [ROOT / "benches/ctia/trim_sky130.spice", ROOT / "benches/ctia/trim_hold_none.spice"]


@pytest.fixture(scope="module")
def searched(k, netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("searched")

    def run(corner):
        return sim.run(k, ROOT / "benches/ctia/ac.sp", [netlist, *SEARCHED], folder / corner, corner=corner,
                       replace=ROOTED, wanted=["trim_code", "trim_end", "bw_mhz"])

    corners = ("tt", "ss_hot", "ff_cold")
    return dict(zip(corners, parallel(run, corners)))


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_trim_search_ends_inside_the_range(searched, corner):
    figures = searched[corner]
    assert figures["trim_end"] == 0, f"{corner}: the search ended on code {figures['trim_code']:.0f}"


def test_trim_search_for_a_target_beyond_the_range_ends_on_it(k, netlist, tmp_path):
    figures = sim.run(k, ROOT / "benches/ctia/ac.sp", [netlist, *SEARCHED], tmp_path, replace={
        **ROOTED, "trim_search\n": "trim_search 400e6\n"}, wanted=["trim_code", "trim_end"])
    assert (figures["trim_code"], figures["trim_end"]) == (15, 1)


# a listed miss (design review C11, third study): at ff_cold the pair's weak inversion at -40 C and the highest
# transimpedance leave 10 uA about 6 % under the line
@pytest.mark.xfail(strict=True, reason="10 uA reads about 6 % under the line through 100 nA at ff_cold")
def test_push_pull_stage_carries_10_ua_at_ff_cold(k, netlist, tmp_path):
    figures = sim.run(k, CASES / "ctia_push_pull.sp", [netlist, *SEARCHED], tmp_path, corner="ff_cold",
                      replace=ROOTED, wanted=["error_pct", "swing_v", "trim_code"])
    assert abs(figures["error_pct"]) <= 5, (
        f"10 uA reads {figures['error_pct']:+.2f} % from the line through 100 nA, {figures['swing_v']:.3f} V at OUT, "
        f"code {figures['trim_code']:.0f}")


HELD_MID = [ROOT / "benches/ctia/trim_sky130.spice", ROOT / "benches/ctia/trim_hold_mid.spice"]
LOW_GROUP_FARADS = 31 * 0.25e-12


def hg_steps(folder):
    """For each HG edge of ctia_hg_step.sp: PRE's step 20 ns after it (V), and the times (s) after which PRE and OUT
    stay within 5 % of their baselines, read 10 ns before the edge."""
    data = numpy.loadtxt(folder / "hg_step.txt")
    times, pre, out = data[:, 0], data[:, 1], data[:, 3]
    found = {}
    for name, edge in (("to_low", 1e-6), ("to_high", 21e-6)):
        inside = (times > edge) & (times < edge + 19e-6)
        steps = {}
        for label, wave in (("pre", pre), ("out", out)):
            base = numpy.interp(edge - 10e-9, times, wave)
            outside = numpy.flatnonzero(numpy.abs(wave[inside] - base) > 0.05 * base)
            steps[label] = times[inside][outside[-1]] - edge if len(outside) else 0.0
        step = numpy.interp(edge + 20e-9, times, pre) - numpy.interp(edge - 10e-9, times, pre)
        found[name] = (step, steps["pre"], steps["out"])
    return found


def test_hg_edges_put_the_switch_channel_charge_into_in(k, netlist, tmp_path):
    """The charge into IN, read from PRE's step on the feedback capacitance of the new mode, against a hand
    estimate from MSW's gate capacitance while it conducts, times its gate swing above IN (0.77 V at tt): turning
    on, the whole channel charge comes from IN (the group joins IN through the switch); turning off, half of it
    returns there. Both within 40 %, and each edge settles: OUT within 5 % of its baseline in 50 ns, PRE in 1 us."""
    figures = sim.run(k, CASES / "ctia_hg_step.sp", [netlist, *HELD_MID], tmp_path, replace=ROOTED,
                      wanted=["msw_cgg"])
    steps = hg_steps(tmp_path)
    gate = figures["msw_cgg"] * (1.8 - 0.77)
    into_low = -LOW_GROUP_FARADS * steps["to_low"][0]
    into_high = -0.25e-12 * steps["to_high"][0]
    assert into_low == pytest.approx(gate, rel=0.4), steps
    assert into_high == pytest.approx(-gate / 2, rel=0.4), steps
    for name in steps:
        assert steps[name][2] < 50e-9 and steps[name][1] < 1e-6, steps

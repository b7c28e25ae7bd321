import math
import re

import numpy
import pytest

from coqline import blocks, sim
from coqline.sizing import ctia
from conftest import CASES, ROOT

# how far the model may sit from the schematic: each is tight enough to catch a factor of 2, and the passive-only
# tau_H and the replicated measurements far tighter
NOISE = 0.15
TRANSIMPEDANCE = 0.10
BANDWIDTH = 0.10
TAU_H = 0.02
RISE = 0.20
TERM = 0.25
BRANCH = 0.10
SUPPLY = 0.03
SAME = 0.001

# model terms against the schematic's devices, top-level resistors by their segments' heads
GROUPS = {
    "input pair": ("xmn1", "xmp1"),
    "a2 pair": ("xma1", "xma2"),
    "a2 loads": ("xmal1", "xmal2"),
    "second stage": ("xmn2", "xmp2", "xrz"),
    "third stage": ("xmp3", "xmn3"),
    "a2 tail": ("xmat",),
    "pole pair": ("xmo1", "xmo2", "xro"),
}


def point(k, name):
    return next(found for found in ctia.points(k) if found.name == name)


def shares(log):
    """Integrated output noise (V^2) of each device of the ctia, and of each top-level resistor's heads."""
    found = {}
    for name, value in re.findall(r"^onoise_total\.m\.xdut\.(x\w+)\.[^.\s]+ = (\S+)$", log, re.M):
        found[name] = found.get(name, 0.0) + float(value) ** 2
    for name, value in re.findall(r"^onoise_total_r\.xdut\.(x[a-z0-9]+)(?:_\d+)?\.rend[12] = (\S+)$", log, re.M):
        found[name] = found.get(name, 0.0) + float(value) ** 2
    return found


@pytest.fixture(scope="module")
def netlist(k, tmp_path_factory):
    path = tmp_path_factory.mktemp("ctia") / "ctia.spice"
    path.write_text(blocks.ctia(k).spice())
    return path


@pytest.fixture(scope="module")
def plan(k):
    return ctia.shaper_plan(k, blocks.ctia(k))


@pytest.fixture(scope="module")
def operating(k, tmp_path_factory):
    return ctia.operating_point(k, point(k, "tt"), tmp_path_factory.mktemp("operating_point"))


@pytest.fixture(scope="module")
def model(k, plan, operating):
    """The model at tt as ngspice sees the resistors, at the trim's nominal code."""
    return ctia.evaluate(k, point(k, "tt"), operating, ctia.NGSPICE, code=plan.nominal, plan=plan)


def replacements(plan, operating):
    return {"trim_code = 7": f"trim_code = {plan.nominal}", "* nodesets": ctia.nodeset(operating)}


@pytest.fixture(scope="module")
def bench(k, netlist, plan, operating, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    figures = sim.run(k, CASES / "sizing_noise.sp", [netlist], folder,
                      replace={"$ROOT": str(ROOT), **replacements(plan, operating)},
                      wanted=["zt_kohm", "in_rms_na", "bw_mhz", "tau_h_ns", "onoise_total"])
    figures["folder"] = folder
    figures["shares"] = shares((folder / "run.log").read_text())
    return figures


@pytest.fixture(scope="module")
def rise(k, netlist, plan, operating, tmp_path_factory):
    return sim.run(k, CASES / "sizing_rise.sp", [netlist], tmp_path_factory.mktemp("rise"),
                   replace=replacements(plan, operating), wanted=["rise_ns", "peak_mv"])


def test_crossings_are_slow_hot_with_low_passives_and_fast_cold_with_high(k):
    names = [found.name for found in ctia.points(k)]
    assert names[:3] == ["tt", "ss_hot", "ff_cold"]
    assert point(k, "ss_hot_low_rc").corner == sim.Corner("ss", "low", "low", 85, 1.62)
    assert point(k, "ff_cold_high_rc").corner == sim.Corner("ff", "high", "high", -40, 1.98)


def test_pulse_through_a_flat_response_is_the_pulse():
    frequencies = numpy.fft.rfftfreq(ctia.SAMPLES, ctia.STEP)
    delay, edge, top = ctia.PULSE
    shape = ctia.waveform(frequencies, numpy.ones(len(frequencies)), ctia.PULSE)
    at = lambda time: shape[int(round(time / ctia.STEP))]
    assert at(delay - 1e-9) == pytest.approx(0, abs=0.01)
    assert at(delay + edge / 2) == pytest.approx(0.5, abs=0.02)
    assert at(delay + edge + top / 2) == pytest.approx(1, abs=0.01)
    assert at(delay + 2 * edge + top + 1e-9) == pytest.approx(0, abs=0.01)


def test_noise_is_integrated_as_the_bench_integrates_it(bench):
    spectrum = numpy.loadtxt(bench["folder"] / "spectrum.txt")
    assert len(spectrum) == len(ctia.NOISE_GRID)
    assert spectrum[:, 0] == pytest.approx(ctia.NOISE_GRID, rel=1e-6)
    total = math.sqrt(ctia.integrate(spectrum[:, 0], spectrum[:, 1] ** 2))
    assert total == pytest.approx(bench["onoise_total"], rel=SAME)


def test_band_edge_is_read_as_the_bench_reads_it(bench):
    gain = numpy.loadtxt(bench["folder"] / "gain.txt")
    assert ctia.upper_3db(gain[:, 0], gain[:, 1]) / 1e6 == pytest.approx(bench["bw_mhz"], rel=SAME)


def test_noise_against_the_bench(model, bench):
    assert model.noise / (model.peak * 1e-9) == pytest.approx(bench["in_rms_na"], rel=NOISE)


def test_transimpedance_against_the_bench(model, bench):
    assert model.peak / 1e3 == pytest.approx(bench["zt_kohm"], rel=TRANSIMPEDANCE)


def test_bandwidth_against_ac(model, bench):
    assert model.bandwidth / 1e6 == pytest.approx(bench["bw_mhz"], rel=BANDWIDTH)


def test_tau_h_against_ac(model, bench):
    assert model.trim.tau * 1e9 == pytest.approx(bench["tau_h_ns"], rel=TAU_H)


# a listed miss (design review C5): eq. (2) assumes a first-order loop, and this one integrates onto C_H below the
# C_H-R_H corner, so the formula reads about 27 % above the transient
@pytest.mark.xfail(strict=True, reason="eq. (2) reads about 27 % above the transient's rise")
def test_rise_time_of_eq_2_against_the_transient(model, rise):
    """eq. (2) gives a time constant, so the transient's 10 to 90 % rise is taken over ln 9."""
    assert model.tau_r * 1e9 == pytest.approx(rise["rise_ns"] / math.log(9), rel=RISE)


def test_rise_time_of_the_chain_against_the_transient(model, rise):
    assert model.rise * 1e9 == pytest.approx(rise["rise_ns"], rel=RISE)


@pytest.mark.parametrize("term", list(GROUPS))
def test_noise_term_against_its_devices(model, bench, term):
    if term == "input pair":
        predicted = math.hypot(model.terms["input pair, thermal"], model.terms["input pair, flicker"])
    else:
        predicted = model.terms[term]
    measured = math.sqrt(sum(bench["shares"][device] for device in GROUPS[term]))
    assert predicted == pytest.approx(measured, rel=TERM)


@pytest.fixture(scope="module")
def branches_at_ff_cold(k, netlist, tmp_path_factory):
    return sim.run(k, CASES / "sizing_op.sp", [netlist], tmp_path_factory.mktemp("op"), corner="ff_cold",
                   wanted=["idd"] + [label.replace(" ", "_") for label, _ in ctia.BRANCHES])


@pytest.fixture(scope="module")
def predicted_at_ff_cold(k, operating):
    """The model's branches at ff_cold, its gm loop carried there from tt by the loop's T/R law."""
    block = blocks.ctia(k)
    loop = ctia.loop_current(k, block, "ff_cold", abs(operating["mga_id"]))
    return ctia.branches(block.sizes, loop, k, "ff_cold")


# a listed miss (design review C6): the servo's tail runs in triode at 0.07 to 0.1 V, so its current is not the
# mirror's ratio
SERVO_MISS = pytest.mark.xfail(strict=True, reason="the servo tail is in triode and carries about 47 % less")


# a listed miss: the loop's unit runs in moderate inversion, where its current at ff_cold lies about 10 % above the
# weak-inversion T/R law that the model carries it by from tt
LOOP_MISS = pytest.mark.xfail(strict=True, reason="the loop's unit reads about 10 % above its T/R law at ff_cold")
MISSES = {"servo": SERVO_MISS, "a2 bias": LOOP_MISS}


@pytest.mark.parametrize("label", [pytest.param(label, marks=MISSES[label]) if label in MISSES else label
                                   for label, _ in ctia.BRANCHES])
def test_supply_branch_against_the_operating_point_at_ff_cold(predicted_at_ff_cold, branches_at_ff_cold, label):
    assert predicted_at_ff_cold[label] == pytest.approx(branches_at_ff_cold[label.replace(" ", "_")], rel=BRANCH)


def test_supply_against_the_operating_point_at_ff_cold(predicted_at_ff_cold, branches_at_ff_cold):
    assert sum(predicted_at_ff_cold.values()) == pytest.approx(branches_at_ff_cold["idd"], rel=SUPPLY)


def test_loop_law_orders_the_corners(k, operating):
    """The loop's current goes as T/R: more at 85 C with low R than at tt, less at -40 C with high R."""
    block = blocks.ctia(k)
    reference = abs(operating["mga_id"])
    hot = ctia.loop_current(k, block, sim.Corner("ss", "low", "low", 85, 1.62), reference)
    cold = ctia.loop_current(k, block, sim.Corner("ff", "high", "high", -40, 1.98), reference)
    assert cold < reference < hot


# the crossing where the op bench once read 6.55 mA (design review C17)
FAST_COLD_HIGH = sim.Corner("ff", "high", "high", -40, 1.98)


@pytest.mark.parametrize("corner", [FAST_COLD_HIGH, "tt"])
def test_supply_reading_against_the_currents_drawn_from_vdd(k, netlist, tmp_path, corner):
    figures = sim.run(k, CASES / "ctia_supply.sp", [netlist], tmp_path, corner=corner, wanted=["drawn", "idd"])
    assert figures["idd"] == pytest.approx(figures["drawn"], rel=0.02), figures
    assert figures["idd"] < 4e-3

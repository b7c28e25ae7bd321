import pytest

import coqline

from coqline import prim, sim
from conftest import ROOT

GDS_PROBE = "print error_pct\nlet gds_out = @m.xdut.xmout.msky130_fd_pr__nfet_01v8[gds]\nprint gds_out"


def mirror_netlist(k, tmp_path, ratio=(1, 4)):
    _, spice = prim.mirror(k, ratio=ratio, w=2.0, l=1.0, name="mirror").write(tmp_path / "cell")
    return spice


def test_mirror_error_against_output_conductance(k, tmp_path):
    netlist = mirror_netlist(k, tmp_path)
    deck = ROOT / "benches/prim/mirror.sp"
    level = sim.run(k, deck, [netlist], tmp_path / "level", replace={"print error_pct": GDS_PROBE},
                    wanted=["error_pct", "ratio", "gds_out"])
    assert level["error_pct"] < 0.05
    step = 0.05
    raised = sim.run(k, deck, [netlist], tmp_path / "raised", replace={"dvout=0": f"dvout={step}"},
                     wanted=["error_pct", "ratio"])
    hand = 100 * level["gds_out"] * step / (4 * 20e-6)
    assert raised["ratio"] > 4
    assert raised["error_pct"] == pytest.approx(hand, rel=0.15)


def test_mirror_bench_sees_a_swapped_mirror(k, tmp_path):
    figures = sim.run(k, ROOT / "benches/prim/mirror.sp", [mirror_netlist(k, tmp_path, (4, 1))], tmp_path / "run",
                      wanted=["error_pct"])
    assert figures["error_pct"] == pytest.approx(93.75, abs=0.5)


def test_pair_bench_prints_a_small_offset_without_mismatch(k, tmp_path):
    _, spice = prim.pair(k, 2.0, 0.5, name="pair").write(tmp_path / "cell")
    figures = sim.run(k, ROOT / "benches/prim/pair.sp", [spice], tmp_path / "run", wanted=["vos_mv"])
    assert abs(figures["vos_mv"]) < 0.01


@pytest.mark.parametrize("text", ["error_pct = banana\n", "error_pct = nan\n", "ratio = 1.0e+\n"])
def test_garbled_figure_fails(text):
    with pytest.raises(sim.SimulationError):
        sim.values(text)


def test_figures_are_read(k):
    assert sim.values("noise\nratio = 4.001e+00\n  error_pct = 2.5e-02\n") == {"ratio": 4.001, "error_pct": 0.025}


def test_missing_figure_or_failed_run_fails(k, tmp_path):
    netlist = mirror_netlist(k, tmp_path)
    with pytest.raises(sim.SimulationError, match="printed no"):
        sim.run(k, ROOT / "benches/prim/mirror.sp", [netlist], tmp_path / "a", wanted=["absent"])
    with pytest.raises(sim.SimulationError, match="failed"):
        sim.run(k, ROOT / "benches/prim/mirror.sp", [netlist], tmp_path / "b", replace={"xdut in out 0 mirror": "xdut in out 0 nomirror"})
    with pytest.raises(sim.SimulationError, match="not in the deck"):
        sim.run(k, ROOT / "benches/prim/mirror.sp", [netlist], tmp_path / "c", replace={"absent text": ""})


def test_run_without_pdk_root_fails_and_writes_nothing(k, tmp_path, monkeypatch):
    netlist = mirror_netlist(k, tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(coqline.KitError, match="PDK_ROOT"):
        sim.run(k, ROOT / "benches/prim/mirror.sp", [netlist], tmp_path / "run", wanted=["error_pct"])
    assert not (tmp_path / "run").exists()


SS_HOT = """\
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {0}/continuous/parameters_fet_ss.spice
.include {0}/continuous/parameters_res_high.spice
.include {0}/continuous/parameters_cap_high.spice
.include {0}/continuous/models_global.spice
.include {0}/continuous/models_fet.spice
.include {0}/continuous/models_bjt.spice
.include {0}/continuous/models_diodes.spice
.include {0}/continuous/models_resistors.spice
.include {0}/continuous/models_capacitors.spice
.include {0}/corners/ss.spice
.include {0}/corners/ss/specialized_cells.spice
.include {0}/rescap/res_high__cap_high.spice
.include {0}/rescap/res_high__cap_high__lin.spice
.temp 85
.param vdd=1.62
"""
HOT_CROSSING = sim.Corner("ss", "low", "low", 85, 1.62)


def test_ss_hot_header_is_the_one_signoff_writes(k):
    assert sim.header(k, "ss_hot") == SS_HOT.format(k.model_library().parent)


@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold", HOT_CROSSING])
def test_mirror_bench_runs_at_corners_and_crossings(k, tmp_path, corner):
    figures = sim.run(k, ROOT / "benches/prim/mirror.sp", [mirror_netlist(k, tmp_path)], tmp_path / "run", corner=corner,
                      wanted=["error_pct", "ratio"])
    assert figures["error_pct"] < 1
    assert sim.header(k, corner) in (tmp_path / "run/run.sp").read_text()


def test_crossing_swaps_the_passives_alone(k):
    lines = sim.header(k, HOT_CROSSING).splitlines()
    assert [line.rsplit("/", 1)[-1] for line in lines if "parameters_" in line or "rescap" in line] == [
        "parameters_fet_ss.spice", "parameters_res_low.spice", "parameters_cap_low.spice",
        "res_low__cap_low.spice", "res_low__cap_low__lin.spice"]
    assert lines[-2:] == [".temp 85", ".param vdd=1.62"]


@pytest.mark.parametrize("corner", [
    "nocorner", "SS_HOT", "", sim.Corner("xx", "high", "high", 85, 1.62), sim.Corner("ss", "hi", "high", 85, 1.62),
    sim.Corner("ss", "high", "nom", 85, 1.62), sim.Corner("ss", "typ", "high", 85, 1.62),
    sim.Corner("ss", "high", "high", "85", 1.62), sim.Corner("ss", "high", "high", 85, float("nan"))])
def test_runner_refuses_unknown_corners_and_writes_nothing(k, tmp_path, corner):
    with pytest.raises(sim.SimulationError):
        sim.run(k, ROOT / "benches/prim/mirror.sp", [], tmp_path / "run", corner=corner)
    assert not (tmp_path / "run").exists()


def test_missing_corner_file_is_refused_before_anything_is_written(k, tmp_path, monkeypatch):
    combined = k.model_library().parent
    copy = tmp_path / "pdk" / k.name / combined.relative_to(k.root())
    (copy / "rescap").mkdir(parents=True)
    for path in combined.iterdir():
        if path.name != "rescap":
            (copy / path.name).symlink_to(path)
    for path in (combined / "rescap").iterdir():
        if path.name != "res_low__cap_low__lin.spice":
            (copy / "rescap" / path.name).symlink_to(path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert "res_high__cap_high__lin.spice" in sim.header(k, "ss_hot")
    with pytest.raises(sim.SimulationError, match="res_low__cap_low__lin.spice"):
        sim.run(k, ROOT / "benches/prim/mirror.sp", [], tmp_path / "run", corner="ff_cold")
    assert not (tmp_path / "run").exists()

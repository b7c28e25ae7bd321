import re

import pytest

from coqline import prim, sim
from coqline.blocks import tia
from coqline.prim import row
from conftest import CASES
from drawn import finger_nets

JUNCTION = re.compile(r"\b(ad|as|pd|ps)=(\S+)")

# nfet_01v8 at tt in F/m2 or F/m, grading and V, read from libs.tech/combined/continuous. cjs is sw_nsd_pw_cj in
# parameters_fet_tt.spice, and cjsws, cjswgs, mjs, mjsws, mjswgs, pbs, pbsws and pbswgs are the same in every bin
# of models_fet.spice
AREA = (1.35e-3, 0.44, 0.729)
SIDEWALL = (3.67354204e-11, 9e-4, 0.2)
GATE_EDGE = (2.38232788e-10, 0.8, 0.95578)


def rendered(k, w, l, m):
    """The template's line for XMN2, sized to the request."""
    text = tia.ctia(k, sizes={"second_n": tia.Mos(k.device("nfet")["model"], w, l, m)}).spice()
    (line,) = [line for line in text.splitlines() if line.startswith("XMN2 ")]
    return line


def written(line):
    return {name: float(value) for name, value in JUNCTION.findall(line)}


def read_back(k, w, l, fingers, folder):
    """Per-finger area (um2) and perimeter (um) of the drain and source strips of the drawn row, read from its GDS."""
    gds, _ = prim.mos(k, w, l, fingers).write(folder)
    pairs, gates, diff = finger_nets(gds, k)
    nets = [left for left, _ in pairs] + [pairs[-1][1]]
    edges = [diff[0]] + [x for gate in gates for x in (gate[0], gate[2])] + [diff[2]]
    height = diff[3] - diff[1]
    found = dict.fromkeys(("ad", "as", "pd", "ps"), 0.0)
    for index, net in enumerate(nets):
        width = edges[2 * index + 1] - edges[2 * index]
        found["ad" if net == "D" else "as"] += width * height / fingers
        found["pd" if net == "D" else "ps"] += 2 * (width + height) / fingers
    return found


def close(values, wanted, tolerance=0.10):
    return all(values[name] == pytest.approx(wanted[name], rel=tolerance) for name in wanted)


@pytest.mark.parametrize("w, l, fingers", [(5, 0.15, 8), (5, 0.15, 1), (2, 0.5, 3)])
def test_template_junctions_match_the_drawn_row(k, tmp_path, w, l, fingers):
    line = rendered(k, w, l, fingers)
    geometry = read_back(k, w, l, fingers, tmp_path)
    assert close(written(line), geometry), f"{line}\ndrawn: {geometry}"


def test_swapped_drain_and_source_are_caught(k, tmp_path):
    values = written(rendered(k, 5, 0.15, 4))
    swapped = {"ad": values["as"], "as": values["ad"], "pd": values["ps"], "ps": values["pd"]}
    geometry = read_back(k, 5, 0.15, 4, tmp_path)
    assert close(values, geometry)
    assert not any(close({name: swapped[name]}, {name: geometry[name]}) for name in geometry), swapped


def test_junctions_on_either_kit_match_the_drawn_row(kit, tmp_path):
    l = kit.device("nfet")["l_min"]
    for fingers in (1, 2, 5):
        junction = row.junctions(kit, 2, l, fingers)
        values = {"ad": junction.ad, "as": junction.as_, "pd": junction.pd, "ps": junction.ps}
        assert close(values, read_back(kit, 2, l, fingers, tmp_path / str(fingers)), tolerance=1e-6)


@pytest.mark.parametrize("w, l, fingers", [(5, 0.15, 0), (5, 0.15, -2), (5, 0.15, 2.5), (5, 0.15, True),
                                           ("5", 0.15, 2), (None, 0.15, 2), (float("nan"), 0.15, 2), (5, -0.15, 2)])
def test_garbled_sizes_are_refused(k, w, l, fingers):
    with pytest.raises(ValueError):
        row.junctions(k, w, l, fingers)
    with pytest.raises(ValueError):
        tia.Mos(k.device("nfet")["model"], w, l, fingers).junctions(k)


def junction(parameters, volts, size):
    capacitance, grading, built_in = parameters
    return capacitance * size / (1 + volts / built_in) ** grading


def test_written_junctions_add_the_models_drain_capacitance(k, tmp_path):
    line = rendered(k, 5, 0.15, 8)
    device = " ".join(line.split()[5:])
    bare = JUNCTION.sub("", device).strip()
    figures = sim.run(k, CASES / "junction_cap.sp", [], tmp_path, replace={"$WITH": device, "$BARE": bare},
                      wanted=["capbd_with", "capbd_bare", "drain_with", "drain_bare"])

    # one finger reverse biased at vdd, where pd less the gate edge is the isolation sidewall (permod = 1)
    values, volts, width = written(line), sim.corner(k).vdd, 5e-6
    edge = junction(GATE_EDGE, volts, width)
    added = junction(AREA, volts, values["ad"] * 1e-12) + junction(SIDEWALL, volts, values["pd"] * 1e-6 - width)
    report = f"capbd {figures['capbd_with']:.4g} F against {figures['capbd_bare']:.4g} F, by hand {1 + added / edge:.3f}x"
    assert figures["drain_with"] > figures["drain_bare"]
    assert figures["capbd_with"] / figures["capbd_bare"] == pytest.approx(1 + added / edge, rel=0.25), report
    assert figures["drain_with"] - figures["drain_bare"] == pytest.approx(8 * added, rel=0.25), report

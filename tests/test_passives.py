import dataclasses

import pytest

import coqline
from coqline import sim
from coqline.sizing import passives
from conftest import CASES

UNITS = 4
UNIT_W = 5.73


def draw(k, folder):
    """R_H of 500 Ohm as parallel res_xhigh_po units and C_H of 2 pF as one square cap_mim_m3_1, sized at tt."""
    typical = passives.read(k, "tt")
    length = k.snap(typical.length(UNIT_W, 500 * UNITS))
    side = k.snap(typical.side(2e-12))
    units = "".join(f"xunit{n} top bottom sub sky130_fd_pr__res_xhigh_po w={UNIT_W} l={length}\n" for n in range(UNITS))
    (folder / "rh.spice").write_text(f".subckt rh top bottom sub\n{units}.ends rh\n")
    (folder / "ch.spice").write_text(f".subckt ch top bottom\nxcap top bottom sky130_fd_pr__cap_mim_m3_1 w={side} l={side}\n.ends ch\n")
    return length, side


def tau(k, folder, corner, length, side):
    """tau_H from the reader and from ngspice."""
    models = passives.read(k, corner)
    resistor = sim.run(k, CASES / "passives_res.sp", [folder / "rh.spice"], folder / f"res_{corner}", corner=corner, wanted=["r_h"])
    capacitor = sim.run(k, CASES / "passives_cap.sp", [folder / "ch.spice"], folder / f"cap_{corner}", corner=corner, wanted=["c_h"])
    return models.resistance(UNIT_W, length) / UNITS * models.capacitance(side, side), resistor["r_h"] * capacitor["c_h"]


def test_drawn_tau_h_is_one_nanosecond_at_tt(k, tmp_path):
    length, side = draw(k, tmp_path)
    read, simulated = tau(k, tmp_path, "tt", length, side)
    assert simulated == pytest.approx(1e-9, rel=0.005)
    assert read == pytest.approx(simulated, rel=0.005)


@pytest.mark.parametrize("corner, low, high", [("ss_hot", 1.2, 1.35), ("ff_cold", 0.7, 0.8)])
def test_tau_h_factor_against_ngspice(k, tmp_path, corner, low, high):
    length, side = draw(k, tmp_path)
    read_tt, simulated_tt = tau(k, tmp_path, "tt", length, side)
    read, simulated = tau(k, tmp_path, corner, length, side)
    assert low < simulated / simulated_tt < high
    assert read / read_tt == pytest.approx(simulated / simulated_tt, rel=0.005)


def test_body_tempco_is_the_combined_librarys(k):
    typical = passives.read(k, "tt")
    assert typical.tempco("resbody") == pytest.approx((-2.47e-3, 2.7e-6, 25))
    assert typical.tempco("reshead") == pytest.approx((-4.3e-4, -1.3e-5, 25))
    cold = typical.resistance(UNIT_W, 5.0, -40, body_tempco=True) / typical.resistance(UNIT_W, 5.0, 27, body_tempco=True)
    assert cold > 1.15


def test_garbled_parameter_file_is_caught(k):
    models = passives.read(k, "ss_hot")
    garbled = CASES / "passives_res_high_garbled.spice"
    files = tuple(garbled if path.name == "parameters_res_high.spice" else path for path in models.files)
    assert garbled in files
    with pytest.raises(coqline.KitError, match="sw_sky130_fd_pr__res_xhigh_po_rs"):
        dataclasses.replace(models, files=files).resistance(UNIT_W, 5.0)

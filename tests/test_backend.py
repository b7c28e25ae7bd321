import math

import pytest

import coqline
from coqline.sizing import backend, ctia, gmid

TERM = 0.25


@pytest.fixture(scope="module")
def ihp():
    return coqline.kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def nominal(ihp):
    return backend.model(ihp)


def noise(model):
    return {corner: result.noise for corner, result in model[2].items()}


def test_pair_term_by_hand(nominal):
    """Each pair device's 4kT gamma gm, referred to SH by its own gm and shaped as the signal from SH to OUT."""
    _, found, results, _, _ = nominal
    result, part = results["tt"], found["MA1"]
    kT = ctia.BOLTZMANN * (27 + 273.15)
    gm = part.gm_id * part.amps

    # the kit's PMOS reads gamma near 1.4 at 100 MHz, not 2/3, so gamma comes from the raw table row
    drains = sorted({row["vds_v"] for row in gmid.table("ihp-sg13g2", "pfet", "tt")})
    drain = min(drains, key=lambda value: abs(value - result.drains["MA1"]))
    row = gmid.lookup("ihp-sg13g2", "pfet", "tt", part.l, part.gm_id, drain)
    gamma = (row["vn_100meg_nv"] * 1e-9) ** 2 / part.w * gm / (4 * kT)

    shaped = ctia.integrate(ctia.NOISE_GRID, result.shaping ** 2)
    hand = math.sqrt(2 * 4 * kT * gamma / gm * shaped) / result.peak
    assert hand == pytest.approx(result.terms["a2 pair"], rel=TERM)


def test_a2_current_orders_the_noise(ihp, nominal):
    a2 = backend.currents()["a2"]
    more = noise(backend.model(ihp, overrides={"a2": 2 * a2}))
    less = noise(backend.model(ihp, overrides={"a2": a2 / 2}))
    for corner, value in noise(nominal).items():
        assert more[corner] < value < less[corner], corner


def test_other_kit_refused():
    with pytest.raises(backend.BackendError, match="not sky130A"):
        backend.model(coqline.kit("sky130A"))


def test_missing_table_refused(ihp, monkeypatch, tmp_path):
    original = gmid.path
    monkeypatch.setattr(gmid, "path", lambda kit_name, device, corner, folder=gmid.TABLES:
                        original(kit_name, device, corner, tmp_path))
    with pytest.raises(backend.BackendError, match="can't be read"):
        backend.model(ihp)


def test_sizing_model_prints_the_table(capsys):
    ctia.main(["--kit", "sky130A", "--other-kit", "ihp-sg13g2"])
    printed = capsys.readouterr().out
    assert "core and back end (nA)" in printed and "core and back end (mA)" in printed
    assert "The form" in printed

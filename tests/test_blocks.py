import pytest

from coqline import blocks, prim


def test_netlist_holds_the_ports_and_the_trim(k):
    text = blocks.ctia(k).spice()
    assert ".subckt ctia IN OUT HG TRIM3 TRIM2 TRIM1 TRIM0 IBIAS VDD VSS" in text
    assert ".subckt rh_trim SH VB2 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS" in text
    assert "XRH SH VSS TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS rh_trim" in text
    assert "XSF NF VDD VB2 VSS sky130_fd_pr__nfet_01v8" in text


def test_netlist_without_the_series_nmos(k):
    text = blocks.ctia(k, rh_share=0).spice()
    assert ".subckt rh_trim SH VB2 TRIM3 TRIM2 TRIM1 TRIM0 VSS" in text
    assert "XRH SH VSS TRIM3 TRIM2 TRIM1 TRIM0 VSS rh_trim" in text
    assert "XSF" not in text


def test_feedback_units_follow_the_request(k):
    sizes = blocks.ctia(k, cf_ff=200, ratio=20).sizes
    assert sizes["feedback_group"].m == 20 and sizes["feedback_group"].side == sizes["feedback_unit"].side
    assert sizes["feedback_unit"].farads == pytest.approx(200e-15, rel=0.005)


@pytest.mark.parametrize("arguments", [dict(cp_pf=0), dict(cf_ff=-250), dict(ch_pf=float("nan")), dict(rh_ohm=0),
                                       dict(ratio=0), dict(ratio=30.5), dict(ratio=True), dict(cf_ff=0.5),
                                       dict(cf_ff="250")])
def test_bad_requests_fail_and_write_nothing(k, tmp_path, monkeypatch, arguments):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(prim.RequestError):
        blocks.ctia(k, **arguments).write(tmp_path / "ctia")
    assert not list(tmp_path.iterdir())

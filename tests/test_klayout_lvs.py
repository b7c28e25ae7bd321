import shutil

import pytest

from coqline.check import klayout_lvs
from coqline.check.klayout_lvs import NetlistError, netlist, verdict
from conftest import CASES

CELL = "mos_nfet"


def run(folder, log=None, lvsdb=None, output=None, code="0"):
    """A run folder as make klayout-lvs leaves it, from the recorded excerpts."""
    folder.mkdir(parents=True, exist_ok=True)
    if log:
        shutil.copy(CASES / f"klayout_lvs_{log}_log.txt", folder / f"{CELL}.log")
    if lvsdb:
        shutil.copy(CASES / f"klayout_lvs_{lvsdb}.lvsdb", folder / f"{CELL}.lvsdb")
    if output:
        shutil.copy(CASES / f"klayout_lvs_{output}_out.txt", folder / "run_lvs.out")
    if code is not None:
        (folder / "run_lvs.rc").write_text(f"{code}\n")
    return folder


def test_a_match_passes(tmp_path):
    passed, words = verdict(run(tmp_path, "match", "match", "match"), CELL)
    assert passed
    assert words == "INFO : Congratulations! Netlists match. (6.7 s)"


def test_a_mismatch_fails_with_what_differs(tmp_path):
    passed, words = verdict(run(tmp_path, "mismatch", "mismatch"), CELL)
    assert not passed
    assert words.startswith("ERROR : Netlists don't match")
    assert "Net S is not matching any net from reference netlist" in words
    assert "sg13_lv_nmos L=0.15 W=6 only in the netlist" in words
    assert "sg13_lv_nmos L=0.15 W=4 only in the layout" in words


def test_a_mismatch_without_its_report_still_fails(tmp_path):
    passed, words = verdict(run(tmp_path, "mismatch"), CELL)
    assert not passed
    assert "no report" in words


def test_a_crash_fails_though_the_summary_says_pass(tmp_path):
    passed, words = verdict(run(tmp_path, "crash", output="crash", code="1"), CELL)
    assert not passed
    assert words.startswith("run_lvs.py exited 1: ERROR: In ")
    assert "Expected a word or quoted string" in words


def test_a_log_cut_short_fails_even_on_a_clean_exit(tmp_path):
    passed, words = verdict(run(tmp_path, "crash", "match"), CELL)
    assert not passed
    assert "did not finish" in words and "deep  mode is enabled." in words


@pytest.mark.parametrize("missing, expected", [
    ("code", "did not run"),
    ("log", "wrote no log"),
    ("lvsdb", "wrote no report"),
])
def test_a_missing_file_fails(tmp_path, missing, expected):
    folder = run(tmp_path, None if missing == "log" else "match", None if missing == "lvsdb" else "match", "match",
                 None if missing == "code" else "0")
    passed, words = verdict(folder, CELL)
    assert not passed
    assert expected in words


@pytest.mark.parametrize("name, text, expected", [
    ("run_lvs.rc", "passed\n", "garbled exit code"),
    (f"{CELL}.log", "", "did not finish"),
    (f"{CELL}.log", "\x00\x7f garbage\nNetlists match\n", "did not finish"),
    (f"{CELL}.lvsdb", "Z(\n X(mos_nfet MOS_NFET 1\n )\n)\n", "not a KLayout LVS report"),
])
def test_a_garbled_file_fails(tmp_path, name, text, expected):
    folder = run(tmp_path, "match", "match", "match")
    (folder / name).write_text(text)
    passed, words = verdict(folder, CELL)
    assert not passed
    assert expected in words


def test_every_drawn_cell_needs_a_passing_run(tmp_path, capsys):
    prim, runs = tmp_path / "prim", tmp_path / "runs"
    for cell in ("mos_nfet", "pair"):
        (prim / cell).mkdir(parents=True)
        (prim / cell / f"{cell}.gds").write_bytes(b"")
    run(runs / "mos_nfet", "match", "match", "match")
    assert klayout_lvs.main(["verdict", str(prim), str(runs)]) == 1
    printed = capsys.readouterr().out
    assert "PASS mos_nfet" in printed
    assert "FAIL pair: run_lvs.py did not run" in printed
    assert klayout_lvs.main(["verdict", str(tmp_path / "none"), str(runs)]) == 1


def test_devices_become_the_deck_elements():
    text = """* note
.subckt cell D G S VSS TOP BOT A
XM1 D G S VSS sg13_lv_nmos W=1u L=0.13u m=4
XC1 TOP BOT cap_cmim W=7u L=7u m=2
XR1 A S VSS rhigh W=0.5u L=2u m=1
.ends cell
"""
    lines = netlist(text).splitlines()
    assert lines[:2] == ["* note", ".subckt cell D G S VSS TOP BOT A"]
    assert lines[2:5] == ["M1 D G S VSS sg13_lv_nmos W=1u L=0.13u m=4", "C1 TOP BOT cap_cmim W=7u L=7u m=2",
                          "R1 A S VSS rhigh W=0.5u L=2u m=1"]


def test_a_shorted_dummy_is_left_out():
    text = ".subckt mirror IN VSS\nXMIN IN IN VSS VSS sg13_lv_nmos W=2u L=1u m=2\n" \
           "XMDUM VSS VSS VSS VSS sg13_lv_nmos W=2u L=1u m=2\n.ends mirror\n"
    converted = netlist(text)
    assert "MIN IN IN VSS VSS" in converted
    assert "MDUM VSS" not in converted


def test_calls_of_defined_subcircuits_stay():
    text = ".subckt unit A B\nXM1 A A B B sg13_lv_pmos W=1u L=1u m=1\n.ends unit\n" \
           ".subckt top A B\nX1 A B unit\n.ends top\n"
    assert "X1 A B unit" in netlist(text)


@pytest.mark.parametrize("text, expected", [
    (".subckt c A B\nXM1 A B A B nfet_01v8 W=1 L=0.15 m=1\n.ends c\n", "no device 'nfet_01v8'"),
    (".subckt c A B\n.ends c\n", "no device to compare"),
])
def test_a_netlist_the_deck_cannot_compare_is_refused(text, expected):
    with pytest.raises(NetlistError, match=expected):
        netlist(text)

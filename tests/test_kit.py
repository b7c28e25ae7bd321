import pytest

import coqline
from conftest import CASES


def test_sky130A_loads(k):
    assert k.name == "sky130A" and k.family == "sky130" and k.vdd == 1.8
    assert k.layer("diff") == (65, 20) and k.layer("met1") == (68, 20) and k.layer("tap") == (65, 44)
    assert k.device("nfet")["model"] == "sky130_fd_pr__nfet_01v8"
    assert k.device("pfet")["model"] == "sky130_fd_pr__pfet_01v8"
    assert k.rule("mcon_space") == 0.19 and k.rules["mcon_space"]["rule"] == "ct.2"
    assert all(entry["rule"] for entry in k.rules.values())


def test_rules_cite_names_the_decks_print(k):
    tech = k.root() / "libs.tech"
    text = (tech / "magic/sky130A.tech").read_text() + (tech / "klayout/drc/sky130A_mr.drc").read_text()
    missing = [entry["rule"] for entry in k.rules.values() if entry["rule"] not in text and not entry.get("source")]
    assert not missing, f"rule names found in neither deck: {missing}"


@pytest.mark.parametrize("name", ["nokit", "", "SKY130A"])
def test_unknown_kit_names_the_known_ones(name, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(coqline.KitError) as error:
        coqline.kit(name)
    assert "sky130A" in str(error.value) and "ihp-sg13g2" in str(error.value)
    assert not list(tmp_path.iterdir())


def test_second_kit_loads_by_name():
    assert coqline.kit("ihp-sg13g2").name == "ihp-sg13g2"


@pytest.mark.parametrize("case", ["garbled_kit.toml", "broken_syntax_kit.toml", "no_such_kit.toml"])
def test_garbled_kit_file_fails(case, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(coqline.KitError) as error:
        coqline.load(CASES / case)
    assert "sky130A" in str(error.value) and "ihp-sg13g2" in str(error.value)
    assert not list(tmp_path.iterdir())


def test_kit_file_of_another_kit_is_refused():
    with pytest.raises(coqline.KitError, match="not 'ihp-sg13g2'"):
        coqline.load(coqline.KIT_FOLDER / "sky130A.toml", "ihp-sg13g2")


@pytest.mark.parametrize("value", [None, "", "nofolder"])
def test_missing_pdk_root_names_it(k, tmp_path, monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / value) if value else "")
    with pytest.raises(coqline.KitError, match="PDK_ROOT"):
        k.model_library()

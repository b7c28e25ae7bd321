import re
import xml.etree.ElementTree as ElementTree

import pytest

import coqline

KIT_FILE = coqline.KIT_FOLDER / "ihp-sg13g2.toml"
OUTPUT = re.compile(r"""\.output\(\s*(["'])(.+?)\1""")


@pytest.fixture(scope="module")
def sg13g2():
    return coqline.load(KIT_FILE, "ihp-sg13g2")


def layer_table(root):
    """{'activ.drawing': (1, 0), ...} from the kit's KLayout layer properties."""
    table = {}
    for entry in ElementTree.parse(root / "libs.tech/klayout/tech/sg13g2.lyp").getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            layer, datatype = source.split("@")[0].split("/")
            table[name.lower()] = (int(layer), int(datatype))
    return table


def printed_rule_names(root):
    """The names the DRC decks output, and patterns for names built in a loop (M#{met_no}.a)."""
    names, patterns = set(), []
    for deck in sorted((root / "libs.tech/klayout/tech/drc").rglob("*.drc")):
        for match in OUTPUT.finditer(deck.read_text()):
            name = match[2]
            if "#{" in name:
                parts = re.split(r"#\{[^}]*\}", name)
                patterns.append(re.compile(r"\d".join(re.escape(part) for part in parts)))
            else:
                names.add(name)
    return names, patterns


def test_sg13g2_loads(sg13g2):
    assert sg13g2.name == "ihp-sg13g2" and sg13g2.family == "sg13g2"
    assert sg13g2.vdd == 1.2 and sg13g2.grid == 0.005
    assert sg13g2.model_library().is_file()
    assert sg13g2.device("nfet")["model"] == "sg13_lv_nmos" and sg13g2.device("pfet")["model"] == "sg13_lv_pmos"
    assert {"cap_cmim", "rhigh"} <= set(sg13g2.devices)
    for kind in ("cap_cmim", "rhigh"):
        assert (sg13g2.root() / sg13g2.device(kind)["library"]).is_file()


@pytest.mark.parametrize("layer", ["activ", "gatpoly", "metal1"])
def test_layer_numbers_match_the_kit(sg13g2, layer):
    assert sg13g2.layer(layer) == layer_table(sg13g2.root())[f"{layer}.drawing"]


def test_rules_cite_names_the_deck_prints(sg13g2):
    names, patterns = printed_rule_names(sg13g2.root())
    assert names and patterns
    missing = [entry["rule"] for entry in sg13g2.rules.values()
               if entry["rule"] not in names and not any(pattern.fullmatch(entry["rule"]) for pattern in patterns)]
    assert not missing, f"rule names no DRC deck prints: {missing}"

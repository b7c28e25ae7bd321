import json
import re
import subprocess
import tomllib

import pytest

from conftest import ROOT
from coqline.layout import Cell
from coqline.prim import RequestError
from coqline.prim.shield import shield
from drawn import shapes

CONFIG = """kind = "analog"
kit = "{kit}"
[library]
cells = [{cells}]
layout = "build/{{cell}}/{{cell}}.gds"
schematic = "build/{{cell}}/{{cell}}.spice"
"""


def signoff_kit(kit):
    """The kit as signoff names it, from the project's own configuration of the primitives."""
    return tomllib.loads((ROOT / "signoff" / f"prim_{kit.family}.limits.toml").read_text())["kit"]


def extract(kit, folder, cells):
    """Magic's netlist of each cell, from signoff extract run in folder on a config of its own."""
    names = [cell.name for cell in cells]
    for cell in cells:
        cell.write(folder / "build" / cell.name)
    (folder / "signoff").mkdir()
    listed = ", ".join(f'"{name}"' for name in names)
    (folder / "signoff" / "extract.toml").write_text(CONFIG.format(kit=signoff_kit(kit), cells=listed))
    run = subprocess.run(["signoff", "extract", "signoff/extract.toml", *names], cwd=folder, capture_output=True,
                         text=True)
    assert run.returncode == 0, f"signoff extract failed:\n{run.stdout}\n{run.stderr}"
    return {name: (folder / "build" / "extracted" / f"{name}.spice").read_text() for name in names}


def total(netlist, net):
    """The whole capacitance (fF) on a net of an extracted netlist."""
    found = 0.0
    for line in netlist.splitlines():
        parts = line.split()
        if parts and parts[0][0] in "Cc" and net in parts[1:3]:
            found += float(parts[3])
    return found * 1e15


def bare(kit, cell):
    """The route of a shield cell alone, with nothing around it."""
    record = cell.record
    alone = Cell(kit, f"{cell.name}_bare", ports=[record["net"]])
    box = alone.rect(record["layer"], *record["shields"][0]["boxes"]["route"])
    alone.pin(record["net"], record["layer"], box)
    return alone


def size(kit, value):
    """A size in um, or the value of the kit's rule of that name."""
    return kit.rule(value) if isinstance(value, str) else value


def step_under(kit, rule):
    return round(kit.rule(rule) - kit.grid, 6)


@pytest.mark.parametrize("layer, length, width, space", [("met2", 100.0, 0.3, 0.3), ("met2", 300.0, 0.3, 2.0),
                                                         ("met1", 20.0, "met1_width", 0.5), ("met3", 100.0, 0.5, 1.0)])
def test_added_capacitance_against_magic(kit, tmp_path, layer, length, width, space):
    cell = shield(kit, length=length, width=size(kit, width), space=space, layer=layer)
    netlists = extract(kit, tmp_path, [cell, bare(kit, cell)])
    extracted = total(netlists[cell.name], "IN") - total(netlists[f"{cell.name}_bare"], "IN")
    assert extracted > 0
    assert cell.record["added_fF"] == pytest.approx(extracted, rel=0.2)


def test_shield_alone_extracts_to_its_two_nets(kit, tmp_path):
    """signoff's LVS has nothing to compare in a cell without devices, so the shield alone is traced here: every
    piece of metal lies on IN or VSS, and the two stay apart."""
    netlist = extract(kit, tmp_path, [shield(kit, name="shield_alone")])["shield_alone"]
    assert re.search(r"^\.subckt shield_alone (.*)$", netlist, re.M).group(1).split() == ["IN", "VSS"]
    elements = [line.split() for line in netlist.splitlines() if line[:1] in "CR"]
    nets = {node for parts in elements for node in parts[1:3]}
    assert nets - {"0", "untied_substrate"} == {"IN", "VSS"}
    assert any(set(parts[1:3]) == {"IN", "VSS"} for parts in elements if parts[0].startswith("C"))


@pytest.mark.parametrize("arguments, message", [
    (dict(length=0), "positive"), (dict(length=-20.0), "positive"), (dict(length=float("nan")), "positive"),
    (dict(length=float("inf")), "positive"), (dict(width=float("inf")), "positive"), (dict(space=0), "positive"),
    (dict(space=-0.5), "positive"), (dict(length=True), "positive"), (dict(width="0.3"), "positive"),
    (dict(space=0.3001), "grid"), (dict(layer="li"), "not 'li'"), (dict(layer="metal2"), "not 'metal2'"),
    (dict(net="VSS"), "VSS"), (dict(net="vss"), "VSS"), (dict(net="IN+"), "plain"), (dict(net="1N"), "plain"),
    (dict(net=""), "plain"), (dict(net=None), "plain")])
def test_bad_requests_fail_and_write_nothing(kit, tmp_path, monkeypatch, arguments, message):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(RequestError, match=message):
        shield(kit, **arguments).write("shield")
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("arguments, message", [
    (dict(width=0.1), "m2.1"), (dict(space=0.1), "m2.2"), (dict(layer="met3", width=0.2), "m3.1"),
    (dict(layer="met3", space=0.25), "m3.2"), (dict(width=4.0, space=0.2), "m2.3ab"), (dict(length=0.3), "m2.6"),
    (dict(layer="met4"), "no metal above")])
def test_requests_outside_sky130_fail_and_write_nothing(k, tmp_path, monkeypatch, arguments, message):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(RequestError, match=message):
        shield(k, **arguments).write("shield")
    assert not list(tmp_path.iterdir())


PAST = {
    "met2_width": lambda kit: dict(width=step_under(kit, "met2_width")),
    "met2_space": lambda kit: dict(space=step_under(kit, "met2_space")),
    "met3_width": lambda kit: dict(layer="met3", width=step_under(kit, "met3_width")),
    "met3_space": lambda kit: dict(layer="met3", space=step_under(kit, "met3_space")),
    "met2_space_wide": lambda kit: dict(width=round(kit.rule("met2_wide") + kit.grid, 6),
                                        space=step_under(kit, "met2_space_wide")),
    # the area rule sets the shortest route of the least width on both kits
    "met2_area": lambda kit: dict(width=kit.rule("met2_width"),
                                  length=round(kit.ceil(kit.rule("met2_area") / kit.rule("met2_width")) - kit.grid, 6)),
}


@pytest.mark.parametrize("rule", list(PAST))
def test_requests_one_step_past_a_rule_fail_and_write_nothing(kit, tmp_path, monkeypatch, rule):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(RequestError, match=re.escape(kit.cite(rule))):
        shield(kit, **PAST[rule](kit)).write("shield")
    assert not list(tmp_path.iterdir())


def metals(kit):
    return [f"met{number}" for number in range(1, 10) if kit.has(f"met{number}")]


def test_top_metal_has_nothing_above_to_shield_it(kit, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(RequestError, match="no metal above"):
        shield(kit, layer=metals(kit)[-1]).write("shield")
    assert not list(tmp_path.iterdir())


def test_every_metal_under_another_is_shielded(kit):
    for layer in metals(kit)[:-1]:
        cell = shield(kit, layer=layer)
        assert cell.record["above"] == f"met{int(layer[3:]) + 1}" and cell.record["added_fF"] > 0


@pytest.mark.parametrize("layer, width, space", [("met2", 0.3, 0.5), ("met1", "met1_width", "met1_space"),
                                                 ("met3", 2.0, 1.505), ("met2", 4.0, "met2_space_wide")])
def test_shields_read_back_from_the_gds(kit, tmp_path, layer, width, space):
    width, space = size(kit, width), size(kit, space)
    cell = shield(kit, length=40.0, width=width, space=space, layer=layer)
    gds, _ = cell.write(tmp_path)
    found, labels = shapes(gds)
    above, via = cell.record["above"], f"via{layer[3:]}"
    ((x, y),) = [(x, y) for text, x, y, number in labels if text == "IN" and number == kit.label_layer(layer)[0]]
    metal = found[kit.layer(layer)]
    (route,) = [box for box in metal if box[0] <= x <= box[2] and box[1] <= y <= box[3]]
    below = [box for box in metal if box[3] <= route[1]]
    over = [box for box in metal if box[1] >= route[3]]
    assert len(below) == len(over) == 1 and len(metal) == 3
    (below,), (over,) = below, over
    assert round(route[1] - below[3], 6) == space and round(over[1] - route[3], 6) == space
    for side in (below, over):
        assert side[0] <= route[0] and side[2] >= route[2]
    (top,) = found[kit.layer(above)]
    assert top[0] <= route[0] and top[2] >= route[2] and top[1] <= below[1] and top[3] >= over[3]
    for side in (below, over):
        cuts = [box for box in found[kit.layer(via)] if side[0] <= box[0] and box[2] <= side[2] and side[1] <= box[1]
                and box[3] <= side[3]]
        assert cuts
    vias = found[kit.layer(via)]
    assert len(vias) == sum(1 for box in vias if top[1] <= box[1] and box[3] <= top[3])

    record = json.loads(gds.with_suffix(".json").read_text())["record"]
    (drawn,) = record["shields"]
    assert drawn["net"] == "IN" and drawn["layers"] == [layer, above] and drawn["space"] == space
    assert drawn["boxes"]["route"] == pytest.approx(route, abs=1e-6)
    assert drawn["boxes"]["top"] == pytest.approx(top, abs=1e-6)
    assert sorted(drawn["boxes"]["sides"]) == [pytest.approx(below, abs=1e-6), pytest.approx(over, abs=1e-6)]

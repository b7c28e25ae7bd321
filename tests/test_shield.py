import json
import re
import subprocess

import pytest

from coqline.layout import Cell
from coqline.prim import RequestError
from coqline.prim.shield import shield
from drawn import shapes

CONFIG = """kind = "analog"
kit = "sky130"
[library]
cells = [{cells}]
layout = "build/{{cell}}/{{cell}}.gds"
schematic = "build/{{cell}}/{{cell}}.spice"
"""


def extract(folder, cells):
    """Magic's netlist of each cell, from signoff extract run in folder on a config of its own."""
    names = [cell.name for cell in cells]
    for cell in cells:
        cell.write(folder / "build" / cell.name)
    (folder / "signoff").mkdir()
    (folder / "signoff" / "extract.toml").write_text(CONFIG.format(cells=", ".join(f'"{name}"' for name in names)))
    run = subprocess.run(["signoff", "extract", "signoff/extract.toml", *names], cwd=folder, capture_output=True,
                         text=True, timeout=600)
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


def bare(k, cell):
    """The route of a shield cell alone, with nothing around it."""
    record = cell.record
    alone = Cell(k, f"{cell.name}_bare", ports=[record["net"]])
    box = alone.rect(record["layer"], *record["shields"][0]["boxes"]["route"])
    alone.pin(record["net"], record["layer"], box)
    return alone


@pytest.mark.parametrize("layer, length, width, space", [("met2", 100.0, 0.3, 0.3), ("met2", 300.0, 0.3, 2.0),
                                                         ("met1", 20.0, 0.14, 0.5), ("met3", 100.0, 0.5, 1.0)])
def test_added_capacitance_against_magic(k, tmp_path, layer, length, width, space):
    cell = shield(k, length=length, width=width, space=space, layer=layer)
    netlists = extract(tmp_path, [cell, bare(k, cell)])
    extracted = total(netlists[cell.name], "IN") - total(netlists[f"{cell.name}_bare"], "IN")
    assert extracted > 0
    assert cell.record["added_fF"] == pytest.approx(extracted, rel=0.2)


def test_shield_alone_extracts_to_its_two_nets(k, tmp_path):
    """signoff's LVS has nothing to compare in a cell without devices, so the shield alone is traced here: every
    piece of metal lies on IN or VSS, and the two stay apart."""
    netlist = extract(tmp_path, [shield(k, name="shield_alone")])["shield_alone"]
    assert re.search(r"^\.subckt shield_alone (.*)$", netlist, re.M).group(1).split() == ["IN", "VSS"]
    elements = [line.split() for line in netlist.splitlines() if line[:1] in "CR"]
    nets = {node for parts in elements for node in parts[1:3]}
    assert nets - {"0", "untied_substrate"} == {"IN", "VSS"}
    assert any(set(parts[1:3]) == {"IN", "VSS"} for parts in elements if parts[0].startswith("C"))


@pytest.mark.parametrize("arguments, message", [
    (dict(length=0), "positive"), (dict(length=-20.0), "positive"), (dict(length=float("nan")), "positive"),
    (dict(length=float("inf")), "positive"), (dict(width=float("inf")), "positive"), (dict(space=0), "positive"),
    (dict(space=-0.5), "positive"), (dict(length=True), "positive"), (dict(width="0.3"), "positive"),
    (dict(width=0.1), "m2.1"), (dict(space=0.1), "m2.2"), (dict(layer="met3", width=0.2), "m3.1"),
    (dict(layer="met3", space=0.25), "m3.2"), (dict(width=4.0, space=0.2), "m2.3ab"),
    (dict(space=0.3001), "grid"), (dict(length=0.3), "m2.6"), (dict(layer="met4"), "no metal above"),
    (dict(layer="li"), "not 'li'"), (dict(layer="metal2"), "not 'metal2'"), (dict(net="VSS"), "VSS"),
    (dict(net="vss"), "VSS"), (dict(net="IN+"), "plain"), (dict(net="1N"), "plain"), (dict(net=""), "plain"),
    (dict(net=None), "plain")])
def test_bad_requests_fail_and_write_nothing(k, tmp_path, monkeypatch, arguments, message):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(RequestError, match=message):
        shield(k, **arguments).write("shield")
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("layer, width, space", [("met2", 0.3, 0.5), ("met1", 0.14, 0.14), ("met3", 2.0, 1.505),
                                                 ("met2", 4.0, 0.28)])
def test_shields_read_back_from_the_gds(k, tmp_path, layer, width, space):
    cell = shield(k, length=40.0, width=width, space=space, layer=layer)
    gds, _ = cell.write(tmp_path)
    found, labels = shapes(gds)
    above, via = cell.record["above"], f"via{layer[3:]}"
    ((x, y),) = [(x, y) for text, x, y, number in labels if text == "IN" and number == k.labels[layer][0]]
    metal = found[k.layer(layer)]
    (route,) = [box for box in metal if box[0] <= x <= box[2] and box[1] <= y <= box[3]]
    below = [box for box in metal if box[3] <= route[1]]
    over = [box for box in metal if box[1] >= route[3]]
    assert len(below) == len(over) == 1 and len(metal) == 3
    (below,), (over,) = below, over
    assert round(route[1] - below[3], 6) == space and round(over[1] - route[3], 6) == space
    for side in (below, over):
        assert side[0] <= route[0] and side[2] >= route[2]
    (top,) = found[k.layer(above)]
    assert top[0] <= route[0] and top[2] >= route[2] and top[1] <= below[1] and top[3] >= over[3]
    for side in (below, over):
        cuts = [box for box in found[k.layer(via)] if side[0] <= box[0] and box[2] <= side[2] and side[1] <= box[1]
                and box[3] <= side[3]]
        assert cuts
    assert len(found[k.layer(via)]) == sum(1 for box in found[k.layer(via)] if top[1] <= box[1] and box[3] <= top[3])

    record = json.loads(gds.with_suffix(".json").read_text())["record"]
    (drawn,) = record["shields"]
    assert drawn["net"] == "IN" and drawn["layers"] == [layer, above] and drawn["space"] == space
    assert drawn["boxes"]["route"] == pytest.approx(route, abs=1e-6)
    assert drawn["boxes"]["top"] == pytest.approx(top, abs=1e-6)
    assert sorted(drawn["boxes"]["sides"]) == [pytest.approx(below, abs=1e-6), pytest.approx(over, abs=1e-6)]

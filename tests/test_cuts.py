import gdstk
import pytest

from coqline import prim
from drawn import shapes

# odd numbers of 5 nm grid steps, so that every centred cut starts on a half step
WIDTHS = [0.425, 0.755, 1.085, 1.415, 1.745, 2.075, 2.405, 2.735, 3.065, 3.405]
LENGTHS = [0.155, 0.325, 0.495, 0.665, 0.835, 1.005]
CUTS = {"licon": "licon_size", "mcon": "mcon_size", "via1": "via1_size"}


def wrong_cuts(kit, gds):
    found, _ = shapes(gds)
    wrong = []
    for layer, rule in CUTS.items():
        if not kit.has(layer):
            continue
        size = kit.rule(rule)
        for box in found.get(kit.layer(layer), []):
            on_grid = all(abs(kit.snap(value) - value) < 1e-6 for value in box)
            if not on_grid or abs(box[2] - box[0] - size) > 1e-6 or abs(box[3] - box[1] - size) > 1e-6:
                wrong.append((layer, tuple(round(value, 4) for value in box)))
    return wrong


def cells(kit, w, l):
    return [prim.mos(kit, w, l, 3, "nfet"), prim.pair(kit, w, l, fingers=4, place="ABAB", kind="pfet"),
            prim.mirror(kit, ratio=(3, 4), w=w, l=l),
            prim.guard_ring(kit, prim.mirror(kit, ratio=(1, 2), w=w, l=l, kind="pfet"), tap="n", space=0.505)]


@pytest.mark.parametrize("w", WIDTHS)
def test_every_cut_has_its_rule_size(kit, tmp_path, w):
    for l in LENGTHS:
        for cell in cells(kit, w, l):
            gds, _ = cell.write(tmp_path / cell.name)
            assert wrong_cuts(kit, gds) == [], f"{cell.name}"


def test_every_cut_has_its_rule_size_one_step_over_the_smallest_device(kit, tmp_path):
    # the smallest drawn width and l_min are even numbers of steps, so one step more is odd; a finger must also
    # hold a contact, which on ihp-sg13g2 is wider than the kit's w_min
    device = kit.device("nfet")
    smallest = max(device["w_min"], kit.rule("licon_size") + 2 * kit.rule("diff_enclose_licon"))
    w, l = round(smallest + kit.grid, 6), round(device["l_min"] + kit.grid, 6)
    for cell in cells(kit, w, l):
        gds, _ = cell.write(tmp_path / cell.name)
        assert wrong_cuts(kit, gds) == [], f"{cell.name}"


def test_cut_reader_sees_a_half_step_cut(kit, tmp_path):
    layer = "mcon" if kit.has("mcon") else "licon"
    size = kit.rule(CUTS[layer])
    cell = prim.mos(kit, 1.0, 0.15, 1)
    cell.gds.add(gdstk.rectangle((5.0, 5.0), (5.0 + size - 0.005, 5.0 + size), *kit.layer(layer)))
    gds, _ = cell.write(tmp_path / "odd")
    assert wrong_cuts(kit, gds) == [(layer, (5.0, 5.0, round(5.0 + size - 0.005, 4), round(5.0 + size, 4)))]

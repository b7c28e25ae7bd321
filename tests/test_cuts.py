import gdstk
import pytest

from coqline import prim
from drawn import shapes

# odd numbers of 5 nm grid steps, so that every centred cut starts on a half step
WIDTHS = [0.425, 0.755, 1.085, 1.415, 1.745, 2.075, 2.405, 2.735, 3.065, 3.405]
LENGTHS = [0.155, 0.325, 0.495, 0.665, 0.835, 1.005]
CUTS = {"licon": "licon_size", "mcon": "mcon_size", "via1": "via1_size"}


def wrong_cuts(k, gds):
    found, _ = shapes(gds)
    wrong = []
    for layer, rule in CUTS.items():
        size = k.rule(rule)
        for box in found.get(k.layer(layer), []):
            on_grid = all(abs(k.snap(value) - value) < 1e-6 for value in box)
            if not on_grid or abs(box[2] - box[0] - size) > 1e-6 or abs(box[3] - box[1] - size) > 1e-6:
                wrong.append((layer, tuple(round(value, 4) for value in box)))
    return wrong


@pytest.mark.parametrize("w", WIDTHS)
def test_every_cut_has_its_rule_size(k, tmp_path, w):
    for l in LENGTHS:
        cells = [prim.mos(k, w, l, 3, "nfet"), prim.pair(k, w, l, fingers=4, place="ABAB", kind="pfet"),
                 prim.mirror(k, ratio=(3, 4), w=w, l=l),
                 prim.guard_ring(k, prim.mirror(k, ratio=(1, 2), w=w, l=l, kind="pfet"), tap="n", space=0.505)]
        for cell in cells:
            gds, _ = cell.write(tmp_path / cell.name)
            assert wrong_cuts(k, gds) == [], f"{cell.name}"


def test_cut_reader_sees_a_half_step_cut(k, tmp_path):
    cell = prim.mos(k, 1.0, 0.15, 1)
    cell.gds.add(gdstk.rectangle((5.0, 5.0), (5.165, 5.17), *k.layer("mcon")))
    gds, _ = cell.write(tmp_path / "odd")
    assert wrong_cuts(k, gds) == [("mcon", (5.0, 5.0, 5.165, 5.17))]

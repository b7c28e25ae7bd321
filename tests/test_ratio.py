import pytest

from coqline import blocks, sim
from coqline.sizing import passives
from conftest import ROOT

ROOTED = {"$ROOT": str(ROOT)}
BENCH = ROOT / "benches/ctia/ratio.sp"
HELD = [ROOT / "benches/ctia/trim_sky130.spice", ROOT / "benches/ctia/trim_hold_mid.spice"]


@pytest.fixture(scope="module")
def netlist(k, tmp_path_factory):
    path = tmp_path_factory.mktemp("ctia") / "ctia.spice"
    path.write_text(blocks.ctia(k).spice())
    return path


def ratio(k, netlist, folder, swapped=False):
    replace = dict(ROOTED)
    if swapped:
        replace.update({"vhg hg 0 {vdd}": "vhg hg 0 0", "alter vhg dc = 0": f"alter vhg dc = {k.vdd}"})
    return sim.run(k, BENCH, [netlist, *HELD], folder, replace=replace, wanted=["gain_ratio"])["gain_ratio"]


def test_swapped_modes_give_the_reciprocal(k, netlist, tmp_path):
    straight = ratio(k, netlist, tmp_path / "straight")
    swapped = ratio(k, netlist, tmp_path / "swapped", swapped=True)
    assert straight * swapped == pytest.approx(1, rel=0.005)
    assert 27 < straight < 33


# design review C10: the first back end read 3.7 % under the capacitor sums; this one reads 30.6 at tt, 1.3 % under,
# about 1 % of it R_F's droop in high gain during the pulse
def test_ratio_against_the_capacitor_sums(k, netlist, tmp_path):
    block = blocks.ctia(k)
    models = passives.read(k, "tt")
    unit = block.sizes["feedback_unit"]
    group = block.sizes["feedback_group"]
    high = models.capacitance(unit.side, unit.side)
    low = high + group.m * models.capacitance(group.side, group.side)
    assert ratio(k, netlist, tmp_path) == pytest.approx(low / high, rel=0.03)

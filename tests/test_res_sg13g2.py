import tomllib

import pytest

import coqline
from coqline import prim, sim
from coqline.prim.res import plan, res_serp, segment_ohms, shortest
from conftest import ROOT
from drawn import shapes
from test_res import least, measured

BENCH = ROOT / "benches/prim/res.sp"
LIMITS = ROOT / "signoff/prim_sg13g2.limits.toml"

# the kit's narrowest rhigh, which res_serp takes when no width is given
WIDTH = 0.5


@pytest.fixture(scope="module")
def sg13g2():
    return coqline.kit("ihp-sg13g2")


def test_wcs_sheet_reads_through_the_runner(sg13g2, tmp_path):
    # heads are 160 ohm of the 1 MOhm, so the value moves almost as the sheet does
    cell = res_serp(sg13g2, 1e6, WIDTH, name="res_serp")
    typical = measured(sg13g2, cell, tmp_path / "typ")
    worst = measured(sg13g2, cell, tmp_path / "wcs", corner=sim.Corner("tt", "wcs", "typ", 27, 1.2))
    assert worst["ohms"] / typical["ohms"] == pytest.approx(1700 / 1360, rel=0.002)


@pytest.mark.parametrize("w", [0.5, 0.62, 1.0, 2.0, 5.0, 37.5])
@pytest.mark.parametrize("ohms", [1.5e3, 4e3, 1e4, 5e4, 1e6, 5e6, 2e7])
def test_plans_come_within_a_percent(sg13g2, ohms, w):
    if ohms < least(sg13g2, w):
        with pytest.raises(prim.RequestError, match="one square"):
            plan(sg13g2, ohms, w)
        return
    try:
        count, l = plan(sg13g2, ohms, w)
    except prim.RequestError as error:
        # refused only where the squarest serpentine would be about 1000 um on a side
        per_um = segment_ohms(sg13g2, w, 2.0) - segment_ohms(sg13g2, w, 1.0)
        assert "across" in str(error) and (ohms / per_um * (w + 0.18)) ** 0.5 > 900
        return
    assert abs(sg13g2.snap(l) - l) < 1e-9 and l >= max(w, 0.96)
    assert count * segment_ohms(sg13g2, w, l) == pytest.approx(ohms, rel=0.01)


def test_segment_follows_the_kit_formula(sg13g2):
    assert segment_ohms(sg13g2, 0.5, 10.0) == pytest.approx(2 * 80 / 0.5 + 1360 * 10 / 0.42)


@pytest.mark.parametrize("w", [0.5, 1.0, 5.0])
def test_one_square_is_the_least_value(sg13g2, w):
    floor = least(sg13g2, w)
    assert plan(sg13g2, floor * 1.0001, w)[0] == 1
    with pytest.raises(prim.RequestError, match="one square"):
        plan(sg13g2, floor * 0.999, w)


def test_width_below_the_kit_names_its_minimum(sg13g2):
    with pytest.raises(prim.RequestError, match="minimum of 0.5 um for rhigh"):
        res_serp(sg13g2, 1e6, 0.45)


@pytest.mark.parametrize("w", [0.502, 0.7501, 1.0 + 1e-4])
def test_width_off_the_grid_is_refused(sg13g2, w):
    with pytest.raises(prim.RequestError, match="off the 0.005 um grid"):
        res_serp(sg13g2, 1e6, w)


def test_too_large_a_value_is_refused(sg13g2):
    with pytest.raises(prim.RequestError, match="across"):
        res_serp(sg13g2, 1e11, WIDTH)


@pytest.mark.parametrize("ohms", [0, 0.0, -1e3, float("nan"), float("inf"), "1e6", None, True, 1e3, 3000.0])
def test_bad_values_are_refused_and_nothing_is_written(sg13g2, tmp_path, monkeypatch, ohms):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(prim.RequestError):
        res_serp(sg13g2, ohms, WIDTH)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("w", [0.35, 0.0, -0.5, 0.501, float("nan"), float("inf"), "0.5", True, [0.5]])
def test_bad_widths_are_refused_and_nothing_is_written(sg13g2, tmp_path, monkeypatch, w):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(prim.RequestError):
        res_serp(sg13g2, 1e6, w)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("ohms, w", [(1e6, WIDTH), (5e4, 0.75), (3.5e3, 0.5), (1e4, 0.505), (2e4, 5.0)])
def test_netlist_is_a_string_of_the_drawn_segments(sg13g2, tmp_path, ohms, w):
    k = sg13g2
    cell = res_serp(k, ohms, w)
    count, l = cell.record["segments"], cell.record["l"]
    assert len(cell.devices) == count and cell.ports == ["P", "N", "VSS"]
    assert cell.devices[0].nets[0] == "P" and cell.devices[-1].nets[1] == "N"
    for first, second in zip(cell.devices, cell.devices[1:]):
        assert first.nets[1] == second.nets[0]
    assert all(part.model == "rhigh" and part.nets[2] == "VSS" and part.w == w and part.l == l and part.m == 1
               for part in cell.devices)
    gds, spice = cell.write(tmp_path / cell.name)
    assert f"XR1 P {'S1' if count > 1 else 'N'} VSS rhigh W={w:g}u L={l:g}u m=1" in spice.read_text()

    # each body's marker is exactly its netted segment, and the contacts at both ends sit Rhi.d from the salblock
    found, labels = shapes(gds)
    bodies = sorted(found[k.layer("polyres")])
    (salblock,) = found[k.layer("salblock")]
    contacts = found[k.layer("cont")]
    gap = k.rule("salblock_space_cont")
    assert len(bodies) == count
    for x0, y0, x1, y1 in bodies:
        assert x1 - x0 == pytest.approx(w) and y1 - y0 == pytest.approx(l)
        assert (salblock[1], salblock[3]) == pytest.approx((y0, y1))
        inside = [box for box in contacts if x0 <= box[0] and box[2] <= x1]
        assert any(box[3] == pytest.approx(y0 - gap) for box in inside)
        assert any(box[1] == pytest.approx(y1 + gap) for box in inside)
    assert {text for text, *_ in labels} == {"P", "N", "VSS"}


def test_implants_and_blocks_cover_the_poly(sg13g2, tmp_path):
    k = sg13g2
    gds, _ = res_serp(k, 1e6, WIDTH).write(tmp_path / "cell")
    found, _ = shapes(gds)
    poly = found[k.layer("gatpoly")]
    enclose = k.rule("implant_enclose_rhigh")
    wanted = (min(box[0] for box in poly) - enclose, min(box[1] for box in poly) - enclose,
              max(box[2] for box in poly) + enclose, max(box[3] for box in poly) + enclose)
    for layer in ("nsd", "extblock"):
        assert found[k.layer(layer)] == [pytest.approx(wanted)]
    assert pytest.approx(wanted) in found[k.layer("psd")]


def test_record_and_name_follow_the_request(sg13g2):
    cell = res_serp(sg13g2, 1.1e6, WIDTH)
    assert cell.name == "res_serp_1p1M_w0p5"
    record = cell.record
    assert record["requested"] == 1.1e6 and abs(record["error_pct"]) < 1
    assert record["ohms"] == pytest.approx(record["segments"] * segment_ohms(sg13g2, WIDTH, record["l"]), abs=1e-3)


def test_corners_are_the_locked_limits(sg13g2):
    limits = tomllib.loads(LIMITS.read_text())["corner"]
    assert [entry["name"] for entry in limits] == list(sim.CORNERS["sg13g2"])
    for entry in limits:
        found = sim.corner(sg13g2, entry["name"])
        assert (found.process, found.vdd, found.temp) == (entry["process"], entry["vdd"], entry["temp"])
        assert (found.res, found.cap) == (entry.get("res", "typ"), entry.get("cap", "typ"))


def test_header_reads_each_library_at_its_corner(sg13g2):
    lines = sim.header(sg13g2, "ss_hot").splitlines()
    models = sg13g2.root() / "libs.tech/ngspice/models"
    assert [line for line in lines if line.startswith(".include")] == [
        f".include {models / name}" for name in ("sg13g2_moslv_mod.lib", "resistors_mod.lib", "capacitors_mod.lib")]
    assert ".param rsh_rhigh = 1700" in lines and ".param cap_carea = 1.1*1.5E-15" in lines
    assert lines[-2:] == [".temp 85", ".param vdd=1.08"]
    cold = sim.header(sg13g2, "ff_cold")
    assert ".param rsh_rhigh = 1020" in cold and ".param cap_carea = 0.9*1.5E-15" in cold


def test_sky130_names_read_as_the_kits_own(sg13g2):
    found = sim.corner(sg13g2, sim.Corner("ss", "high", "low", 85, 1.08))
    assert (found.res, found.cap) == ("wcs", "bcs")


@pytest.mark.parametrize("corner", [sim.Corner("ss", "nom", "typ", 85, 1.08), sim.Corner("xx", "typ", "typ", 27, 1.2),
                                    sim.Corner("tt", "typ", "wcs", float("nan"), 1.2), "nocorner"])
def test_runner_refuses_unknown_corners_and_writes_nothing(sg13g2, tmp_path, corner):
    with pytest.raises(sim.SimulationError):
        sim.run(sg13g2, BENCH, [], tmp_path / "run", corner=corner)
    assert not (tmp_path / "run").exists()


def test_run_folder_loads_the_osdi_models_from_pdk_root(sg13g2, tmp_path):
    measured(sg13g2, res_serp(sg13g2, 50e3, WIDTH, name="res_serp"), tmp_path)
    init = (tmp_path / "run/.spiceinit").read_text()
    osdi = sg13g2.root() / "libs.tech/ngspice/osdi"
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        assert f"osdi '{osdi / name}'" in init
    assert "$PDK" not in init and "set num_threads=1" in init
    assert f"setcs sourcepath = ( $sourcepath {sg13g2.root() / 'libs.tech/ngspice/models'} )" in init

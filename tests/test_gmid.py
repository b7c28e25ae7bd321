import subprocess

import pytest

from coqline import sim
from coqline.sizing import gmid

GM = 1e-3


def operating_point(kit_name, kind, corner, l, vgs, vds, w, folder):
    """gm (S) and drain current (A) of one device of total width w on ideal sources, from a fresh ngspice op."""
    setup = gmid.SETUPS[kit_name]
    vdd = setup.corners[corner][2]
    fingers = max(2, 2 * round(w / (2 * gmid.FINGER)))
    if kind == "nfet":
        sources = [f"vg g 0 {vgs:.6g}", f"vd d 0 {vds:g}"]
        device = setup.instance("1", kind, "d", "g", "0", l, w, fingers)
    else:
        sources = [f"vs s 0 {vdd:g}", f"vg g 0 {vdd - vgs:.6g}", f"vd d 0 {vdd - vds:g}"]
        device = setup.instance("1", kind, "d", "g", "s", l, w, fingers)
    lines = [f"gm/Id check of {kit_name} {kind}", setup.header(corner).rstrip(), *sources, device,
             ".control", "op", f"let gm = {setup.vector('1', kind, 'gm')}", "let id = abs(i(vd))",
             "print gm id", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(setup.spiceinit())
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    found = sim.values(done.stdout)
    assert done.returncode == 0 and {"gm", "id"} <= set(found), done.stdout + done.stderr
    return found["gm"], found["id"]


@pytest.mark.parametrize("kit_name, kind, l, vds, gm_id", [
    ("sky130A", "nfet", 0.15, 0.9, 10), ("sky130A", "nfet", 0.15, 0.9, 15),
    ("sky130A", "pfet", 0.5, 0.9, 10), ("sky130A", "pfet", 0.5, 0.9, 15),
    ("ihp-sg13g2", "nfet", 0.13, 0.6, 12)])
def test_width_from_lookup_gives_the_wanted_gm(tmp_path, kit_name, kind, l, vds, gm_id):
    point = gmid.lookup(kit_name, kind, "tt", l, gm_id, vds)
    rows = [row for row in gmid.table(kit_name, kind, "tt") if row["l_um"] == l and row["vds_v"] == vds]
    assert not any(row["gm_id"] == gm_id for row in rows)
    w = gmid.width(kit_name, kind, "tt", l, gm_id, vds, GM)
    gm, current = operating_point(kit_name, kind, "tt", l, point["vgs_v"], vds, w, tmp_path)
    assert gm == pytest.approx(GM, rel=0.05)
    assert current == pytest.approx(GM / gm_id, rel=0.05)


@pytest.mark.parametrize("kit_name", list(gmid.SETUPS))
@pytest.mark.parametrize("corner", gmid.CORNERS)
@pytest.mark.parametrize("kind", gmid.KINDS)
def test_every_table_is_stamped_and_gm_id_falls_with_vgs(kit_name, kind, corner):
    path = gmid.path(kit_name, kind, corner)
    assert path.read_text().split("\n", 1)[0] == gmid.STAMP.format(kit=kit_name)
    rows = gmid.table(kit_name, kind, corner)
    blocks = {}
    for row in rows:
        blocks.setdefault((row["l_um"], row["vds_v"]), []).append(row)
    assert {l for l, _ in blocks} == set(gmid.SETUPS[kit_name].lengths)
    assert {vds for _, vds in blocks} == set(gmid.SETUPS[kit_name].drains)
    for block in blocks.values():
        for low, high in zip(block, block[1:]):
            assert high["vgs_v"] > low["vgs_v"]
            assert high["gm_id"] < low["gm_id"]
            assert high["id_ua_um"] > low["id_ua_um"]


def test_lookup_outside_the_table_raises():
    rows = [row for row in gmid.table("sky130A", "nfet", "tt") if row["l_um"] == 0.5 and row["vds_v"] == 0.9]
    top, bottom = rows[0]["gm_id"], rows[-1]["gm_id"]
    gmid.lookup("sky130A", "nfet", "tt", 0.5, top * 0.999, 0.9)
    with pytest.raises(gmid.TableError, match="outside"):
        gmid.lookup("sky130A", "nfet", "tt", 0.5, top * 1.001, 0.9)
    with pytest.raises(gmid.TableError, match="outside"):
        gmid.lookup("sky130A", "nfet", "tt", 0.5, bottom * 0.999, 0.9)
    with pytest.raises(gmid.TableError, match="l 0.149 um is not in"):
        gmid.lookup("sky130A", "nfet", "tt", 0.149, 10, 0.9)
    with pytest.raises(gmid.TableError, match="vds 0.95 V is not in"):
        gmid.lookup("sky130A", "nfet", "tt", 0.5, 10, 0.95)
    with pytest.raises(gmid.TableError, match="l 2.01 um is not in"):
        gmid.width("sky130A", "pfet", "tt", 2.01, 10, 0.9, GM)


def test_garbled_table_raises_when_read(tmp_path):
    source = gmid.path("sky130A", "nfet", "tt")
    lines = source.read_text().splitlines()
    row = next(index for index, line in enumerate(lines) if line[0].isdigit())
    lines[row + 5] = lines[row + 5].rsplit(",", 1)[0] + ",4.2.1"
    (tmp_path / source.name).write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.TableError, match=f"{source.name}:{row + 6}"):
        gmid.table("sky130A", "nfet", "tt", folder=tmp_path)

    lines[row + 5] = ",".join(lines[row + 5].split(",")[:-1])
    (tmp_path / source.name).write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.TableError, match="fields"):
        gmid.read(tmp_path / source.name)


import pytest

from coqline import cli, layout, prim
from coqline.blocks import tia


def snapshot(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))


def test_cell_write_into_a_file_is_refused_before_writing(k, tmp_path):
    blocker = tmp_path / "taken"
    blocker.write_text("a file\n")
    cell = prim.mos(k, 1.0, 0.15, 2)
    before = snapshot(tmp_path)
    with pytest.raises(layout.LayoutError, match="is a file"):
        cell.write(blocker / "cell")
    with pytest.raises(layout.LayoutError, match="is a file"):
        cell.write(blocker)
    assert snapshot(tmp_path) == before


def test_cell_write_over_a_folder_of_an_output_name_is_refused(k, tmp_path):
    cell = prim.cap_array(k, groups=(1,))
    (tmp_path / "cell" / f"{cell.name}.gds").mkdir(parents=True)
    with pytest.raises(layout.LayoutError, match="is a folder"):
        cell.write(tmp_path / "cell")
    assert snapshot(tmp_path) == ["cell", f"cell/{cell.name}.gds"]


def test_ctia_write_into_a_file_is_refused(k, tmp_path):
    blocker = tmp_path / "taken"
    blocker.write_text("a file\n")
    with pytest.raises(layout.LayoutError, match="is a file"):
        tia.ctia(k).write(blocker / "ctia")
    assert snapshot(tmp_path) == ["taken"]


def test_write_into_a_new_folder_still_works(k, tmp_path):
    gds, spice = prim.cap_array(k, groups=(1,)).write(tmp_path / "a" / "b")
    assert gds.is_file() and spice.is_file()


def test_cli_prim_with_a_file_where_a_cell_folder_goes_writes_nothing(tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()
    (out / "pair").write_text("a file\n")
    assert cli.main(["prim", "--kit", "sky130A", "--out", str(out)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("coqline: ") and "is a file" in lines[0]
    assert snapshot(out) == ["pair"]


def test_cli_ctia_into_a_file_exits_2_with_one_line(tmp_path, capsys):
    blocker = tmp_path / "taken"
    blocker.write_text("a file\n")
    assert cli.main(["ctia", "--kit", "sky130A", "--out", str(blocker)]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and len(captured.err.strip().splitlines()) == 1
    assert snapshot(tmp_path) == ["taken"]

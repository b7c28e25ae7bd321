import gdstk
import pytest

from coqline import prim
from coqline.layout import Cell, LayoutError
from drawn import boxes, diffusion


def diffusion_width(cell, kit):
    (box,) = diffusion(boxes(cell.polygons), kit)
    return round(box[3] - box[1], 6)


def test_two_different_pairs_read_back_as_two_cells(kit, tmp_path):
    top = Cell(kit, "two_pairs")
    top.place(prim.pair(kit, 2.0, 0.5))
    top.place(prim.pair(kit, 1.0, 0.5), 0, 40)
    gds, _ = top.write(tmp_path / "two_pairs")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(gds)).cells}
    pairs = sorted(name for name in cells if name.startswith("pair"))
    assert len(pairs) == 2
    assert sorted(diffusion_width(cells[name], kit) for name in pairs) == [1.0, 2.0]


@pytest.mark.parametrize("widths", [(2.0, 1.0), (1.0, 2.0)])
def test_two_different_cells_under_one_name_fail(kit, tmp_path, widths):
    top = Cell(kit, "clash")
    for index, w in enumerate(widths):
        top.place(prim.pair(kit, w, 0.5, name="pair"), 0, 40 * index)
    with pytest.raises(LayoutError, match="'pair'") as error:
        top.write(tmp_path / "clash")
    assert "w=2.0" in str(error.value) and "w=1.0" in str(error.value)
    assert not (tmp_path / "clash").exists()


def test_ring_named_like_its_cell_fails(kit, tmp_path):
    ring = prim.guard_ring(kit, around=prim.pair(kit, 2.0, 0.5, name="pair"), name="pair")
    with pytest.raises(LayoutError, match="'pair'"):
        ring.write(tmp_path / "ring")
    assert not (tmp_path / "ring").exists()


def test_one_request_placed_twice_is_written_once(kit, tmp_path):
    top = Cell(kit, "same_twice")
    top.place(prim.pair(kit, 2.0, 0.5))
    top.place(prim.pair(kit, 2.0, 0.5), 0, 40)
    gds, _ = top.write(tmp_path / "same")
    names = [cell.name for cell in gdstk.read_gds(str(gds)).cells]
    assert len(names) == len(set(names)) == 2


@pytest.mark.parametrize("make", [
    lambda kit: prim.pair(kit, 2.0, 0.5),
    lambda kit: prim.pair(kit, 2.0, 0.5, fingers=4, place="ABAB"),
    lambda kit: prim.pair(kit, 2.0, 0.5, kind="pfet"),
    lambda kit: prim.mirror(kit, ratio=(1, 4)),
    lambda kit: prim.mirror(kit, ratio=(4, 1)),
    lambda kit: prim.mirror(kit, ratio=(1, 4), dummies=4),
    lambda kit: prim.guard_ring(kit, prim.pair(kit, 2.0, 0.5)),
    lambda kit: prim.guard_ring(kit, prim.pair(kit, 2.0, 0.5), space=2.0),
    lambda kit: prim.guard_ring(kit, prim.pair(kit, 2.0, 0.5), tap="n"),
])
def test_default_names_follow_the_request(kit, make):
    assert make(kit).name == make(kit).name


def test_default_names_differ_between_requests(kit):
    names = [prim.pair(kit, 2.0, 0.5).name, prim.pair(kit, 2.0, 0.5, fingers=4, place="ABAB").name,
             prim.pair(kit, 2.0, 0.5, kind="pfet").name, prim.pair(kit, 1.0, 0.5).name,
             prim.mirror(kit, ratio=(1, 4)).name, prim.mirror(kit, ratio=(4, 1)).name,
             prim.mirror(kit, ratio=(1, 4), dummies=4).name, prim.guard_ring(kit, prim.pair(kit, 2.0, 0.5)).name,
             prim.guard_ring(kit, prim.pair(kit, 2.0, 0.5), space=2.0).name,
             prim.guard_ring(kit, prim.pair(kit, 2.0, 0.5), tap="n").name]
    assert len(set(names)) == len(names)
    assert all(name.isidentifier() for name in names)


def test_placing_something_that_is_not_a_cell_fails(kit):
    with pytest.raises(LayoutError, match="drawn cell"):
        Cell(kit, "top").place("pair")

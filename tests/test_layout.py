import gdstk
import pytest

from birch_lattice.layout import SEPARATOR, Cell, part_name, write_gds
from birch_lattice.netlist import NAME, Subckt
from birch_lattice.primitives import capacitor_array, matched


def side_by_side(*cells):
    top = gdstk.Cell("block")
    for index, cell in enumerate(cells):
        top.add(gdstk.Reference(cell.layout, (index * 500.0, 0.0)))
    return top


def read(path):
    library = gdstk.read_gds(str(path))
    return {cell.name: cell for cell in library.cells}


def placed(cell):
    return sorted(reference.cell.name for reference in cell.references)


# names

def test_a_part_name_is_no_spice_name():
    name = part_name("cap", "unit")
    assert name == f"cap{SEPARATOR}unit"
    assert NAME.match("cap_unit") and not NAME.match(name)


def test_an_array_named_as_another_arrays_unit_keeps_its_own_cells(tmp_path):
    cap = capacitor_array.capacitor_array("cap", 10.0, [("A", "B")], 4)
    other = capacitor_array.capacitor_array("cap_unit", 10.0, [("A", "B")], 4)
    write_gds(tmp_path / "block.gds", side_by_side(cap, other))

    cells = read(tmp_path / "block.gds")
    assert sorted(cells) == ["block", "cap", "cap$unit", "cap_unit", "cap_unit$unit"]
    assert set(placed(cells["cap"])) == {"cap$unit"}
    assert set(placed(cells["cap_unit"])) == {"cap_unit$unit"}
    assert len(placed(cells["cap"])) == 6 * 4


def test_two_different_cells_of_one_name_fail_at_write_time(tmp_path):
    small = capacitor_array.capacitor_array("cap", 10.0, [("A", "B")], 4)
    large = capacitor_array.capacitor_array("cap", 12.0, [("A", "B")], 4)
    with pytest.raises(ValueError, match=r"two different cells are named cap\b"):
        write_gds(tmp_path / "block.gds", side_by_side(small, large))
    assert not (tmp_path / "block.gds").exists()


def test_a_deeper_clash_is_named_too(tmp_path):
    first = capacitor_array.capacitor_array("cap", 10.0, [("A", "B")], 4)
    second = capacitor_array.capacitor_array("cap", 10.0, [("A", "B")], 4)
    second.layout.references[0].cell.add(gdstk.rectangle((0, 0), (1, 1), layer=1))
    with pytest.raises(ValueError, match=r"cap\$unit"):
        write_gds(tmp_path / "block.gds", side_by_side(first, second))


def test_two_cells_drawn_alike_share_one_name(tmp_path):
    first = matched.common_centroid_pair("pair", "nmos", 1.0, 0.13, 8)
    second = matched.common_centroid_pair("pair", "nmos", 1.0, 0.13, 8)
    write_gds(tmp_path / "block.gds", side_by_side(first, second))
    assert sorted(read(tmp_path / "block.gds")) == ["block", "pair"]


@pytest.mark.parametrize("example", ["pair_input_ringed", "array_tall"])
def test_every_subcell_of_an_example_is_a_part_name(example):
    module = capacitor_array if example.startswith("array") else matched
    cell = module.example(example)
    below = [dependency.name for dependency in cell.layout.dependencies(True)]
    assert below
    assert all(name.startswith(example + SEPARATOR) and not NAME.match(name) for name in below)


# writing out

def test_a_primitive_writes_both_views(tmp_path):
    array = capacitor_array.capacitor_array("array", 10.0, [("CA", "CB")], 4)
    array.write(tmp_path / "array.gds", tmp_path / "array.spice")

    cells = read(tmp_path / "array.gds")
    assert sorted(cells) == ["array", "array$unit"]
    text = (tmp_path / "array.spice").read_text()
    assert text.splitlines()[0].startswith("* array")
    assert str(array.netlist) in text
    assert str(array.netlist).startswith(".subckt array CA CB VSS\n")
    assert str(array.netlist).rstrip().endswith(".ends array")


def test_one_view_alone(tmp_path):
    pair = matched.common_centroid_pair("pair", "pmos", 4.0, 0.13, 8)
    pair.write(spice=tmp_path / "pair.spice")
    assert not (tmp_path / "pair.gds").exists()
    assert (tmp_path / "pair.spice").read_text().count(".subckt pair ") == 1


def test_writing_nothing_is_refused():
    cell = Cell(layout=gdstk.Cell("empty"), netlist=Subckt("empty", ["A"]))
    with pytest.raises(ValueError, match="GDS path"):
        cell.write()

import klayout.db as kdb
import pytest
from gds_reading import read_back, region
from grid_points import off_grid_points

from birch_lattice import tech
from birch_lattice.devices import cmim
from birch_lattice.npath import cells, hand
from birch_lattice.primitives import capacitor_array

UNIT = tech.snap(hand.arrays.size_array(hand.arrays.drawn_c_b()).unit_side * 1e6)
R_B_LENGTH = tech.snap(hand.arrays.size_r_b() * 1e6)


def read_cell(tmp_path, cell):
    return read_back(tmp_path / f"{cell.layout.name}.gds", cell.layout)


def labels(layout, top):
    found = {}
    for name in tech.METALS:
        index = layout.find_layer(*tech.layer(name).text)
        if index is None:
            continue
        for text in kdb.Texts(top.begin_shapes_rec(index)).each():
            found.setdefault(text.string, []).append(name)
    return found


def mirrored(box):
    return (round(-box[2], 6), box[1], round(-box[0], 6), box[3])


# arrangement

@pytest.mark.parametrize("phases", [1, 2, 4])
def test_every_capacitor_shares_the_array_centre(phases):
    arrangement = cells.cb_arrangement(phases)
    size = 2 * phases
    assert sorted(arrangement) == [(column, row) for column in range(size) for row in range(size)]
    centre = (size - 1) / 2
    for path in (1, 2):
        for phase in range(1, phases + 1):
            units = [place for place, owner in arrangement.items() if owner == (path, phase)]
            assert len(units) == size
            assert sum(column for column, _ in units) / size == centre
            assert sum(row for _, row in units) / size == centre


def test_left_half_is_the_mirror_of_the_right_with_the_paths_exchanged():
    arrangement = cells.cb_arrangement(4)
    for (column, row), (path, phase) in arrangement.items():
        assert arrangement[(7 - column, row)] == (3 - path, phase)


def test_paths_alternate_along_every_row():
    arrangement = cells.cb_arrangement(4)
    for row in range(8):
        paths = [arrangement[(column, row)][0] for column in range(8)]
        assert all(first != second for first, second in zip(paths, paths[1:]))


# capacitor array

@pytest.fixture(scope="module")
def capacitors():
    return cells.cb_array(UNIT)


def test_unit_range_and_phases_are_checked():
    smallest, largest = cells.cb_array_unit_range()
    # 100 units of 29.56 um hold 87,379 um2 of MIM, under half the 174,800 um2 of a chip
    assert (smallest, largest) == (7.4, 29.56)
    for side in (smallest - 0.005, largest + 0.005):
        with pytest.raises(ValueError, match="outside"):
            cells.cb_array(side)
    for phases in (0, 2.0, "4"):
        with pytest.raises(ValueError, match="phases"):
            cells.cb_array(UNIT, phases)


def test_line_offset_by_hand():
    # a quarter of an 18.08 um plate, floored to the grid
    assert capacitor_array.line_offset(18.08, 19.72) == pytest.approx(4.52)
    # lines 2 um wide and 2 um apart need an 8 um pitch, and a TopVia2 0.5 um inside a 5.9 um plate
    assert capacitor_array.line_offset(6.36, 8.0) == pytest.approx(2.0)
    assert capacitor_array.line_offset(5.9, 8.0) == pytest.approx(2.0)
    with pytest.raises(ValueError, match="does not hold two"):
        capacitor_array.line_offset(5.895, 8.0)
    with pytest.raises(ValueError, match="does not hold two"):
        capacitor_array.line_offset(6.36, 7.99)


@pytest.mark.parametrize("side", [7.4, 13.005, UNIT, 29.56])
def test_array_on_grid_with_every_unit_in_place(tmp_path, side):
    layout, top = read_cell(tmp_path, cells.cb_array(side, name="cb_case"))
    points, off = off_grid_points(layout, top)
    assert points > 0 and not off

    pitch = tech.snap(side + cmim.tile_gap(side))
    corners = sorted((round(polygon.bbox().left * layout.dbu, 6), round(polygon.bbox().bottom * layout.dbu, 6))
                     for polygon in region(layout, top, "MIM").merged().each())
    assert corners == sorted((round(column * pitch, 6), round(row * pitch, 6)) for column in range(10) for row in range(10))


def test_pins_of_the_two_paths_are_mirror_images(capacitors):
    (x0, _), (x1, _) = capacitors.layout.bounding_box()
    middle = (x0 + x1) / 2
    for phase in range(1, 5):
        metal, left = capacitors.ports[f"P1_C{phase}"]
        _, right = capacitors.ports[f"P2_C{phase}"]
        assert metal == "TopMetal1"
        shifted = tuple(round(value - middle * (index % 2 == 0), 6) for index, value in enumerate(left))
        assert mirrored(shifted) == tuple(round(value - middle * (index % 2 == 0), 6) for index, value in enumerate(right))
    assert capacitors.ports["VSS"][0] == "Metal5"


def test_every_port_is_labelled_once(tmp_path, capacitors):
    layout, top = read_cell(tmp_path, capacitors)
    found = labels(layout, top)
    assert sorted(found) == sorted(capacitors.netlist.ports)
    for net, metals in found.items():
        assert metals == [capacitors.ports[net][0]], net


def test_array_outline_is_the_hand_estimate(capacitors):
    array = hand.arrays.size_array(hand.arrays.drawn_c_b())
    (x0, y0), (x1, y1) = capacitors.layout.bounding_box()
    assert x1 - x0 == pytest.approx(array.width * 1e6, abs=1e-6)
    assert y1 - y0 == pytest.approx(array.height * 1e6, abs=1e-6)


# resistor array

@pytest.fixture(scope="module")
def resistors():
    return cells.rb_array(4.0, R_B_LENGTH)


def test_twelve_rppd_bodies_of_the_drawn_size(tmp_path, resistors):
    layout, top = read_cell(tmp_path, resistors)
    bodies = (region(layout, top, "GatPoly") & region(layout, top, "SalBlock")).merged()
    assert bodies.count() == 12
    for polygon in bodies.each():
        box = polygon.bbox()
        assert (round(box.width() * layout.dbu, 6), round(box.height() * layout.dbu, 6)) == (R_B_LENGTH, 4.0)
    points, off = off_grid_points(layout, top)
    assert points > 0 and not off


def test_resistor_pins_mirror_about_the_centre_line(tmp_path, resistors):
    for phase, source in enumerate(cells.PHASES, start=1):
        _, left = resistors.ports[f"P1_C{phase}"]
        _, right = resistors.ports[f"P2_C{phase}"]
        assert mirrored(left) == right
        _, bridge = resistors.ports[source]
        assert bridge[0] == -bridge[2]
    layout, top = read_cell(tmp_path, resistors)
    assert sorted(labels(layout, top)) == sorted(resistors.netlist.ports)


def test_resistor_outline_is_the_hand_estimate(resistors):
    width, height = hand.arrays.rb_array_size(4e-6, R_B_LENGTH * 1e-6)
    (x0, y0), (x1, y1) = resistors.layout.bounding_box()
    assert x1 - x0 == pytest.approx(width * 1e6, abs=1e-6)
    assert y1 - y0 == pytest.approx(height * 1e6, abs=1e-6)

import math

import numpy as np
import pytest

from birch_lattice.checks import centroid
from birch_lattice.devices import cmim
from birch_lattice.layout import contents, write_gds
from birch_lattice.npath import cells
from birch_lattice.primitives import capacitor_array
from birch_lattice.primitives.capacitor_array import (arrangement, array_netlist, couples_per_pair, grid_units,
                                                      unit_side_range)

PAIR = [("A", "B")]
QUAD = [("A1", "B1"), ("A2", "B2")]
SHAPES = [(PAIR, 2), (PAIR, 4), (QUAD, 4), ([("A1", "B1"), ("A2", "B2"), ("A3", "B3")], 2),
          (cells.cb_pairs(4), 8), (QUAD, 10), (PAIR, 6), (PAIR, 8), (PAIR, 12), (QUAD, 16),
          ([("A1", "B1"), ("A2", "B2"), ("A3", "B3")], 36)]


def draw(unit_side=7.4, pairs=QUAD, units=4, bottom="VSS", name="array_case"):
    return capacitor_array.capacitor_array(name, unit_side, pairs, units, bottom)


def instances(subckt):
    return [line.split()[:3] for line in subckt.lines]


def many(count):
    return [(f"A{pair}", f"B{pair}") for pair in range(1, count + 1)]


def grid_shape(pairs, units):
    """Columns and rows of the whole grid with its ring."""
    couples = couples_per_pair(len(pairs), units)
    return units // couples + 2, 2 * len(pairs) * couples + 2


def gds_rows(tmp_path, cell):
    """Each row of units from the bottom up as top nets read back from the GDS, D for a dummy."""
    path = tmp_path / f"{cell.layout.name}.gds"
    write_gds(path, cell.layout)
    lines = {}
    for device in centroid.devices(path):
        owner = "D" if device.group == centroid.DUMMY else device.nets[0]
        lines.setdefault(round(device.y, 3), []).append((device.x, owner))
    return [[owner for _, owner in sorted(lines[y])] for y in sorted(lines)]


def gds_centroids(tmp_path, cell):
    """Mean unit position of every top net and of the dummies, in um, read back from the GDS."""
    path = tmp_path / f"{cell.layout.name}.gds"
    write_gds(path, cell.layout)
    places = {}
    for device in centroid.devices(path):
        owner = "D" if device.group == centroid.DUMMY else device.nets[0]
        places.setdefault(owner, []).append((device.x, device.y))
    return {owner: (round(sum(x for x, _ in found) / len(found), 6), round(sum(y for _, y in found) / len(found), 6))
            for owner, found in places.items()}


# unit side range

def test_range_of_a_small_array_ends_at_one_device():
    # 24 units of 75 um hold 135,000 um2, so MIM.g binds before MIM.gR
    assert unit_side_range(1, 4) == (7.4, 75.0)


def test_range_of_the_cb_array_ends_at_the_chip_area():
    # 100 units of 41.805 um hold 174,765 um2, under the 174,800 um2 of a chip
    assert unit_side_range(4, 8) == (7.4, 41.805)


def test_smallest_side_follows_the_plate_where_the_plate_binds(monkeypatch):
    # two lines need a 7.4 um unit at their pitch; a 0.9 um inset asks 5.9 + 1.8 um of plate and MIM
    monkeypatch.setattr(cmim, "PLATE_INSET", 0.9)
    assert unit_side_range(1, 4)[0] == 7.7


# count bounds

def test_most_units_of_one_pair():
    # 1,480 units in 40 rows of 74, and 42 rows of 76 with the ring: 3,192 units of 7.4 um hold 174,794 um2
    assert grid_units(1, 1480) == 76 * 42 == 3192
    assert unit_side_range(1, 1480) == (7.4, 7.4)
    assert len(draw(7.4, PAIR, 1480).netlist.lines) == 3192

    # 1,482 units take 38 rows of 78, the squarest that 741 allows
    assert grid_units(1, 1482) == 3200
    message = (r"units = 1482 with 1 pair makes 3,200 units with the ring, more than the 3,192 units that the "
               r"174,800 um2 of MIM of a chip holds at the smallest side of 7.4 um \(MIM.gR, SG13G2 Layout Rules, "
               r"section 6.11\); the most units that fit with 1 pair is 1480, and every even count up to 800 fits")
    with pytest.raises(ValueError, match=message):
        draw(7.4, PAIR, 1482)
    with pytest.raises(ValueError, match=message):
        unit_side_range(1, 1482)


def test_every_count_up_to_800_fits_one_pair():
    # 802 units are 2 x 401 and have no squarer core than 2 rows of 802
    assert all(grid_units(1, units) <= 3192 for units in range(2, 802, 2))
    assert unit_side_range(1, 800) == (7.4, 9.95)
    assert couples_per_pair(1, 802) == 1 and grid_units(1, 802) == 804 * 4
    with pytest.raises(ValueError, match="units = 802 with 1 pair makes 3,216 units with the ring, more than"):
        arrangement(PAIR, 802)
    with pytest.raises(ValueError, match="the most units that fit with 1 pair is 1480"):
        array_netlist("array_case", 7.4, PAIR, 802)


def test_most_units_of_two_pairs():
    assert unit_side_range(2, 740) == (7.4, 7.4)
    assert len(array_netlist("array_case", 7.4, QUAD, 740).lines) == 3192
    with pytest.raises(ValueError, match="units = 742 with 2 pairs makes 3,240 units with the ring, more than the "
                                         "3,192 units .* the most units that fit with 2 pairs is 740, and every "
                                         "even count up to 536 fits"):
        draw(7.4, QUAD, 742)


def test_a_core_past_the_chip_is_refused_before_its_arrangement():
    with pytest.raises(ValueError, match="units = 1000000000000 with 1 pair makes 2,000,000,000,000 units in the "
                                         "core, more than the 3,192 units"):
        draw(7.4, PAIR, 10 ** 12)


def test_most_pairs():
    # 398 pairs of 2 units in a grid of 4 x 798
    assert unit_side_range(398, 2) == (7.4, 7.4)
    assert len(draw(7.4, many(398), 2).netlist.lines) == 3192
    message = (r"pairs holds 399 pairs, more than the 398 pairs of 2 units that the 174,800 um2 of MIM of a chip "
               r"holds at the smallest side of 7.4 um \(MIM.gR, SG13G2 Layout Rules, section 6.11\)")
    with pytest.raises(ValueError, match=message):
        draw(7.4, many(399), 2)
    with pytest.raises(ValueError, match=message):
        arrangement(many(399), 2)
    with pytest.raises(ValueError, match=r"pair_count = 399 is more than the 398 pairs of 2 units .* \(MIM.gR"):
        unit_side_range(399, 2)


def test_more_units_leave_room_for_fewer_pairs():
    with pytest.raises(ValueError, match="units = 4 with 398 pairs makes 4,788 units with the ring, .* the most "
                                         "units that fit with 398 pairs is 2$"):
        draw(7.4, many(398), 4)


# refusals

@pytest.mark.parametrize("side, message", [
    (True, "unit_side = True is not a finite number"),
    (None, "unit_side = None is not a finite number"),
    ("7.4", "unit_side = '7.4' is not a finite number"),
    (math.nan, "unit_side = nan is not a finite number"),
    (math.inf, "unit_side = inf is not a finite number"),
    (0, "unit_side = 0 um is not positive"),
    (-7.4, r"unit_side = -7.4 um is not positive"),
    (7.402, r"unit_side = 7.402 um is off the 0.005 um grid"),
    (7.395, r"unit_side = 7.395 um is outside 7.4 to 75 um, below the 7.4 um of the smallest unit that holds two "
            r"TopMetal2 lines a row with their TopVia2 \(TM2.a, TM2.b, TV2.a, TV2.c and MIM.b"),
    (75.005, r"unit_side = 75.005 um is outside 7.4 to 75 um, above the 75 um of one cap_cmim of at most 5,625 um2 "
             r"\(MIM.g, SG13G2 Layout Rules, section 6.11\)"),
])
def test_bad_unit_sides_are_refused(side, message):
    with pytest.raises(ValueError, match=message):
        draw(side, PAIR, 4)
    with pytest.raises(ValueError, match=message):
        array_netlist("array_case", side, PAIR, 4)


@pytest.mark.parametrize("pairs, units, largest", [(PAIR, 4, 75.0), (cells.cb_pairs(4), 8, 41.805)])
def test_unit_side_ends_are_accepted(pairs, units, largest):
    assert draw(7.4, pairs, units).netlist.text() == array_netlist("array_case", 7.4, pairs, units).text()
    assert draw(largest, pairs, units).netlist.text() == array_netlist("array_case", largest, pairs, units).text()


def test_unit_side_past_the_chip_area_is_refused():
    message = (r"unit_side = 41.81 um is outside 7.4 to 41.805 um, above the 41.805 um at which the 100 units with "
               r"the ring stay within the 174,800 um2 of MIM of a chip \(MIM.gR, SG13G2 Layout Rules, section 6.11\)")
    with pytest.raises(ValueError, match=message):
        draw(41.81, cells.cb_pairs(4), 8)
    with pytest.raises(ValueError, match="outside"):
        cells.cb_array(41.81)


@pytest.mark.parametrize("units, message", [
    (3, "units = 3 is an odd unit count where the arrangement needs pairs"),
    (1, "units = 1 is an odd unit count"),
    (0, "units = 0 is not a whole positive number"),
    (-2, "units = -2 is not a whole positive number"),
    (4.0, "units = 4.0 is not a whole positive number"),
    (True, "units = True is not a whole positive number"),
    ("4", "units = '4' is not a whole positive number"),
    (None, "units = None is not a whole positive number"),
])
def test_bad_unit_counts_are_refused(units, message):
    with pytest.raises(ValueError, match=message):
        draw(units=units)
    with pytest.raises(ValueError, match=message):
        arrangement(QUAD, units)


@pytest.mark.parametrize("pairs, message", [
    ([], r"pairs = \[\] is not a non-empty sequence"),
    ("AB", "pairs = 'AB' is not a non-empty sequence"),
    (None, "pairs = None is not a non-empty sequence"),
    ((pair for pair in PAIR), "is not a non-empty sequence"),
    ([("A",)], r"holds \('A',\), which is not a \(left net, right net\) pair"),
    ([("A", "B", "C")], r"holds \('A', 'B', 'C'\), which is not"),
    (["AB"], "holds 'AB', which is not"),
    ([("A", 1)], "holds the net 1, which is not a SPICE name"),
    ([("A", "B C")], "holds the net 'B C', which is not a SPICE name"),
    ([("A", "1B")], "holds the net '1B', which is not a SPICE name"),
    ([("A", "B"), ("C", "A")], "repeats the net A"),
    ([("A", "a")], "repeats the net a"),
    ([("A", "A")], "repeats the net A"),
    ([("A", "VSS")], "holds the net VSS, which is bottom = 'VSS'"),
    ([("vss", "B")], "holds the net vss, which is bottom = 'VSS'"),
    ([("Dummy", "B")], "holds the net Dummy, whose units would be named as the dummies"),
])
def test_bad_pairs_are_refused(pairs, message):
    with pytest.raises(ValueError, match=message):
        draw(pairs=pairs)
    with pytest.raises(ValueError, match=message):
        array_netlist("array_case", 7.4, pairs, 4)


@pytest.mark.parametrize("bottom", ["", "1V", None, "V SS"])
def test_bad_bottom_net_is_refused(bottom):
    with pytest.raises(ValueError, match=f"bottom = {bottom!r} is not a SPICE name"):
        draw(bottom=bottom)


@pytest.mark.parametrize("name", ["", "2array", "array case", None])
def test_bad_name_is_refused(name):
    with pytest.raises(ValueError, match=f"name = {name!r} is not a SPICE name"):
        draw(name=name)


@pytest.mark.parametrize("count", [0, -1, 1.0, True, "2"])
def test_bad_pair_count_of_the_range_is_refused(count):
    with pytest.raises(ValueError, match=f"pair_count = {count!r} is not a whole positive number"):
        unit_side_range(count, 4)


# netlist

def test_netlist_lists_left_nets_then_right_nets_then_bottom():
    subckt = array_netlist("array_case", 7.4, [("L1", "R1"), ("L2", "R2"), ("L3", "R3")], 2, bottom="GND")
    assert subckt.ports == ["L1", "L2", "L3", "R1", "R2", "R3", "GND"]
    names = [line[0] for line in instances(subckt)]
    expected = [f"X{net}_{unit}" for net in ("L1", "L2", "L3", "R1", "R2", "R3") for unit in (1, 2)]
    # a 4 x 8 grid has 20 dummy units round its 12 capacitor units
    assert names == expected + [f"XDUMMY_{dummy}" for dummy in range(1, 21)]


@pytest.mark.parametrize("pairs, units", SHAPES)
def test_every_capacitor_has_the_units_asked(pairs, units):
    subckt = array_netlist("array_case", 10.0, pairs, units)
    nets = [net for pair in pairs for net in pair]
    for net in nets:
        assert sum(line[1:] == [net, "VSS"] for line in instances(subckt)) == units
    dummies = [line for line in instances(subckt) if line[0].startswith("XDUMMY_")]
    columns, rows = grid_shape(pairs, units)
    assert len(dummies) == columns * rows - len(nets) * units
    assert all(line[1:] == ["VSS", "VSS"] for line in dummies)
    assert all(line.endswith("cap_cmim w=10u l=10u") for line in subckt.lines)


def test_cb_array_is_the_capacitor_array_of_its_pairs():
    assert cells.cb_pairs(4) == [("P1_C1", "P2_C1"), ("P1_C2", "P2_C2"), ("P1_C3", "P2_C3"), ("P1_C4", "P2_C4")]
    drawn = cells.cb_array(13.005)
    assert drawn.netlist.ports == [*(f"P1_C{phase}" for phase in range(1, 5)),
                                   *(f"P2_C{phase}" for phase in range(1, 5)), "VSS"]
    assert drawn.netlist.text() == array_netlist("cb_array", 13.005, cells.cb_pairs(4), 8).text()


# squarest core

@pytest.mark.parametrize("pairs, units, couples", [
    (PAIR, 4, 1),    # 2 x 4 ties with 4 x 2
    (QUAD, 4, 1),    # 4 x 4
    (PAIR, 8, 2),    # 4 x 4, not 2 x 8
    (PAIR, 12, 2),   # 4 x 6 ties with 6 x 4
    (PAIR, 32, 4),   # 8 x 8, between 4 x 16 and 16 x 4
    (QUAD, 8, 1),    # 4 x 8 ties with 8 x 4
    (QUAD, 16, 2),   # 8 x 8
    (cells.cb_pairs(4), 8, 1),
    (cells.cb_pairs(4), 32, 2),   # 16 x 16
])
def test_core_is_the_squarest_whose_rows_keep_the_centroid(pairs, units, couples):
    assert couples_per_pair(len(pairs), units) == couples


@pytest.mark.parametrize("pairs, units, couples", [
    (PAIR, 6, 1),    # 4 x 3 is squarer than 2 x 6, but a row of 3 splits a pair unevenly
    (PAIR, 18, 3),   # 6 x 6, where 4 x 9 is skipped
    ([("A1", "B1"), ("A2", "B2"), ("A3", "B3")], 2, 1),
])
def test_a_core_whose_rows_hold_an_odd_count_is_skipped(pairs, units, couples):
    assert couples_per_pair(len(pairs), units) == couples
    assert (grid_shape(pairs, units)[0] - 2) % 2 == 0


def test_one_pair_of_eight_is_a_square_core(tmp_path):
    grid = arrangement(PAIR, 8)
    assert grid_shape(PAIR, 8) == (6, 6)
    core = [["A", "B", "A", "B"], ["A", "B", "A", "B"], ["B", "A", "B", "A"], ["B", "A", "B", "A"]]
    assert [[grid[(column, row)] for column in range(1, 5)] for row in range(1, 5)] == core
    ringed = [["D"] * 6] + [["D", *row, "D"] for row in core] + [["D"] * 6]
    drawn = draw(7.4, PAIR, 8, name="square_pair")
    assert gds_rows(tmp_path, drawn) == ringed

    # each capacitor and the ring about the middle of the grid of 6 x 6 units
    pitch = 7.4 + cmim.tile_gap(7.4)
    middle = round(2.5 * pitch + 7.4 / 2, 6)
    assert gds_centroids(tmp_path, drawn) == {"A": (middle, middle), "B": (middle, middle), "D": (middle, middle)}


def test_one_pair_of_four_stays_two_rows(tmp_path):
    assert grid_shape(PAIR, 4) == (6, 4)
    drawn = draw(7.4, PAIR, 4, name="flat_pair")
    assert gds_rows(tmp_path, drawn) == [["D"] * 6, ["D", "A", "B", "A", "B", "D"], ["D", "B", "A", "B", "A", "D"],
                                         ["D"] * 6]


def test_two_pairs_of_sixteen_nest_their_couples(tmp_path):
    assert capacitor_array.pair_rows(2, 2) == {1: [(0, 7), (1, 6)], 2: [(2, 5), (3, 4)]}
    lower = [["A1", "B1"] * 4] * 2 + [["A2", "B2"] * 4] * 2
    upper = [["B2", "A2"] * 4] * 2 + [["B1", "A1"] * 4] * 2
    ringed = [["D"] * 10] + [["D", *row, "D"] for row in lower + upper] + [["D"] * 10]
    drawn = draw(7.4, QUAD, 16, name="square_quad")
    assert gds_rows(tmp_path, drawn) == ringed
    assert len(set(gds_centroids(tmp_path, drawn).values())) == 1

    # the outer pair's verticals span the inner pair's
    outer, inner = drawn.ports["A1"][1], drawn.ports["A2"][1]
    assert outer[2] < inner[0] and outer[1] < inner[1] and inner[3] < outer[3]


# arrangement

@pytest.mark.parametrize("pairs, units", SHAPES)
def test_ring_is_all_dummies(pairs, units):
    grid = arrangement(pairs, units)
    columns, rows = grid_shape(pairs, units)
    assert sorted(grid) == [(column, row) for column in range(columns) for row in range(rows)]
    ring = [place for place in grid if place[0] in (0, columns - 1) or place[1] in (0, rows - 1)]
    assert len(ring) == 2 * (columns + rows) - 4
    assert {grid[place] for place in ring} == {"VSS"}


@pytest.mark.parametrize("pairs, units", SHAPES)
def test_rows_alternate_and_the_point_image_row_starts_with_the_other(pairs, units):
    grid = arrangement(pairs, units)
    columns, rows = grid_shape(pairs, units)
    couples = couples_per_pair(len(pairs), units)
    for pair, (left, right) in enumerate(pairs, start=1):
        for lowest in range((pair - 1) * couples + 1, pair * couples + 1):
            lower = [grid[(column, lowest)] for column in range(1, columns - 1)]
            upper = [grid[(column, rows - 1 - lowest)] for column in range(1, columns - 1)]
            assert lower == [left, right] * ((columns - 2) // 2)
            assert upper == [right, left] * ((columns - 2) // 2)


@pytest.mark.parametrize("pairs, units", SHAPES)
def test_every_capacitor_shares_the_array_centre(pairs, units):
    grid = arrangement(pairs, units)
    columns, rows = grid_shape(pairs, units)
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    for net in (net for pair in pairs for net in pair):
        places = [place for place, owner in grid.items() if owner == net]
        assert len(places) == units
        assert (sum(column for column, _ in places) / units, sum(row for _, row in places) / units) == centre


def test_middle_rows_belong_to_the_last_pair():
    assert capacitor_array.pair_rows(3) == {1: [(0, 5)], 2: [(1, 4)], 3: [(2, 3)]}


# drawing

@pytest.mark.parametrize("pairs, units, side", [(PAIR, 4, 7.4), (PAIR, 2, 75.0), (QUAD, 6, 13.005), (PAIR, 8, 9.0),
                                               (QUAD, 16, 7.4)])
def test_ports_are_the_netlist_ports_on_their_sides(pairs, units, side):
    drawn = draw(side, pairs, units)
    assert sorted(drawn.ports) == sorted(drawn.netlist.ports)
    assert drawn.ports["VSS"][0] == "Metal5"
    gap = cmim.tile_gap(side)
    width = grid_shape(pairs, units)[0] * (side + gap) - gap
    inner = []
    for left, right in pairs:
        left_metal, left_box = drawn.ports[left]
        right_metal, right_box = drawn.ports[right]
        assert left_metal == right_metal == "TopMetal1"
        assert left_box[2] < 0 and right_box[0] > width
        inner.append(left_box[2])
    # the middle rows' pair has the innermost vertical
    assert all(outer < next_inner for outer, next_inner in zip(inner, inner[1:]))


def test_every_unit_of_the_grid_is_placed():
    drawn = draw(9.0, [("A1", "B1"), ("A2", "B2"), ("A3", "B3")], 2)
    pitch = 9.0 + cmim.tile_gap(9.0)
    origins = sorted((round(reference.origin[0], 6), round(reference.origin[1], 6))
                     for reference in drawn.layout.references)
    assert origins == sorted((round(column * pitch, 6), round(row * pitch, 6))
                             for column in range(4) for row in range(8))


def test_examples_are_small_in_mim():
    area = 0.0
    for name, options in capacitor_array.EXAMPLES.items():
        drawn = capacitor_array.example(name)
        assert drawn.layout.name == name
        area += grid_units(len(options["pairs"]), options["units"]) * options["unit_side"] ** 2
    assert area < 0.1 * 174800


# numpy numbers

@pytest.mark.parametrize("integer", [np.int64, np.int32])
@pytest.mark.parametrize("real", [np.float64, np.float32, np.int64, np.int32])
def test_numpy_scalars_draw_as_python_numbers(integer, real):
    side = 10 if real in (np.int64, np.int32) else 7.4
    drawn = draw(real(side), QUAD, integer(8))
    plain = draw(side, QUAD, 8)
    assert drawn.netlist.text() == plain.netlist.text()
    assert "np." not in drawn.netlist.text() and "numpy" not in drawn.netlist.text()
    assert contents(drawn.layout) == contents(plain.layout)
    assert unit_side_range(integer(2), integer(8)) == unit_side_range(2, 8)
    assert all(type(value) is float for value in unit_side_range(integer(2), integer(8)))
    assert arrangement(QUAD, integer(8)) == arrangement(QUAD, 8)


@pytest.mark.parametrize("side, message", [
    (np.float64(7.402), r"unit_side = 7.402 um is off the 0.005 um grid"),
    (np.float32(7.395), r"unit_side = 7.395 um is outside 7.4 to 75 um, below"),
    (np.float32(75.005), r"unit_side = 75.005 um is outside 7.4 to 75 um, above"),
    (np.int64(76), r"unit_side = 76 um is outside 7.4 to 75 um, above"),
    (np.int32(-7), r"unit_side = -7 um is not positive"),
    (np.float64(math.nan), r"unit_side = nan is not a finite number"),
    (np.float32(math.inf), r"unit_side = inf is not a finite number"),
])
def test_numpy_unit_sides_are_refused_as_passed(side, message):
    with pytest.raises(ValueError, match=message) as refusal:
        draw(side, PAIR, 4)
    assert "np." not in str(refusal.value)


@pytest.mark.parametrize("units, message", [
    (np.int64(3), "units = 3 is an odd unit count"),
    (np.int32(0), "units = 0 is not a whole positive number"),
    (np.float64(4.0), "units = 4.0 is not a whole positive number"),
    (np.int64(1482), "units = 1482 with 1 pair makes 3,200 units"),
])
def test_numpy_unit_counts_are_refused_as_passed(units, message):
    with pytest.raises(ValueError, match=message) as refusal:
        draw(7.4, PAIR, units)
    assert "np." not in str(refusal.value)


@pytest.mark.parametrize("count, message", [
    (np.int64(0), "pair_count = 0 is not a whole positive number"),
    (np.int32(399), "pair_count = 399 is more than the 398 pairs"),
    (np.float32(2.0), "pair_count = 2.0 is not a whole positive number"),
])
def test_numpy_pair_counts_are_refused_as_passed(count, message):
    with pytest.raises(ValueError, match=message) as refusal:
        unit_side_range(count, 4)
    assert "np." not in str(refusal.value)


def line_places(cell):
    """For each net, its TopMetal2 lines as (length, distance to the nearer edge of the lines' span), in um."""
    metal = capacitor_array.tech.layer("TopMetal2")
    lines = [polygon.bounding_box() for polygon in cell.layout.polygons
             if (polygon.layer, polygon.datatype) == metal.drawing]
    low, high = min(box[0][1] for box in lines), max(box[1][1] for box in lines)
    places = {}
    for (x0, y0), (x1, y1) in lines:
        owners = [net for net, (layer, box) in cell.ports.items() if layer == "TopMetal1"
                  and box[0] <= x1 and x0 <= box[2] and box[1] <= y0 and y1 <= box[3]]
        assert len(owners) == 1
        places.setdefault(owners[0], []).append((round(x1 - x0, 3), round(min(y0 - low, high - y1), 3)))
    return {net: sorted(found) for net, found in places.items()}


# A pair's two nets must lie alike in the wiring, or the extraction shifts their ratio: array_pair reads C_B/C_A
# 0.861 % high without mismatch (make characterise), because B's lines run along both edges of the core.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss:array_wiring of signoff/pending, the routing is not balanced yet")
@pytest.mark.parametrize("name", sorted(capacitor_array.EXAMPLES))
def test_both_nets_of_a_pair_lie_alike_in_the_wiring(name):
    places = line_places(capacitor_array.example(name))
    for left, right in capacitor_array.EXAMPLES[name]["pairs"]:
        assert places[left] == places[right]


def test_line_places_read_an_unbalanced_array():
    places = line_places(capacitor_array.example("array_pair"))
    assert [distance for _, distance in places["B"]] == [0.0, 0.0]
    assert all(distance > 0 for _, distance in places["A"])

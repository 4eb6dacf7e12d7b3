import math

import pytest

from birch_lattice.devices import cmim
from birch_lattice.npath import cells
from birch_lattice.primitives import capacitor_array
from birch_lattice.primitives.capacitor_array import arrangement, array_netlist, unit_side_range

PAIR = [("A", "B")]
QUAD = [("A1", "B1"), ("A2", "B2")]
SHAPES = [(PAIR, 2), (PAIR, 4), (QUAD, 4), ([("A1", "B1"), ("A2", "B2"), ("A3", "B3")], 2),
          (cells.cb_pairs(4), 8), (QUAD, 10)]


def draw(unit_side=7.4, pairs=QUAD, units=4, bottom="VSS", name="array_case"):
    return capacitor_array.capacitor_array(name, unit_side, pairs, units, bottom)


def instances(subckt):
    return [line.split()[:3] for line in subckt.lines]


# unit side range

def test_range_of_a_small_array_ends_at_one_device():
    # 24 units of 75 um hold 135,000 um2, so MIM.g binds before MIM.gR
    assert unit_side_range(1, 4) == (7.4, 75.0)


def test_range_of_the_cb_array_ends_at_the_chip_area():
    # 100 units of 41.805 um hold 174,765 um2, under the 174,800 um2 of a chip
    assert unit_side_range(4, 8) == (7.4, 41.805)
    assert cells.cb_array_unit_range() == (7.4, 41.805)


def test_smallest_side_follows_the_plate_where_the_plate_binds(monkeypatch):
    # two lines need a 7.4 um unit at their pitch; a 0.9 um inset asks 5.9 + 1.8 um of plate and MIM
    monkeypatch.setattr(cmim, "PLATE_INSET", 0.9)
    assert unit_side_range(1, 4)[0] == 7.7


def test_last_unit_count_that_the_chip_area_allows():
    # one pair of 796 units and the ring: 3,192 units of 7.4 um hold 174,794 um2
    assert unit_side_range(1, 796) == (7.4, 7.4)
    with pytest.raises(ValueError, match="units = 798 with pair_count = 1 makes 3200 units"):
        unit_side_range(1, 798)
    with pytest.raises(ValueError, match="units = 798"):
        draw(pairs=PAIR, units=798)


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
    (7.395, r"unit_side = 7.395 um is outside 7.4 to 75.0 um"),
    (75.005, r"unit_side = 75.005 um is outside 7.4 to 75.0 um"),
])
def test_bad_unit_sides_are_refused(side, message):
    with pytest.raises(ValueError, match=message):
        draw(side, PAIR, 4)
    with pytest.raises(ValueError, match=message):
        array_netlist("array_case", side, PAIR, 4)


def test_unit_side_past_the_chip_area_is_refused():
    with pytest.raises(ValueError, match=r"unit_side = 41.81 um is outside 7.4 to 41.805 um"):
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
    assert len(dummies) == (units + 2) * (2 * len(pairs) + 2) - len(nets) * units
    assert all(line[1:] == ["VSS", "VSS"] for line in dummies)
    assert all(line.endswith("cap_cmim w=10u l=10u") for line in subckt.lines)


def test_cb_array_is_the_capacitor_array_of_its_pairs():
    assert cells.cb_pairs(4) == [("P1_C1", "P2_C1"), ("P1_C2", "P2_C2"), ("P1_C3", "P2_C3"), ("P1_C4", "P2_C4")]
    drawn = cells.cb_array(13.005)
    assert drawn.netlist.ports == [*(f"P1_C{phase}" for phase in range(1, 5)),
                                   *(f"P2_C{phase}" for phase in range(1, 5)), "VSS"]
    assert drawn.netlist.text() == array_netlist("cb_array", 13.005, cells.cb_pairs(4), 8).text()


# arrangement

@pytest.mark.parametrize("pairs, units", SHAPES)
def test_ring_is_all_dummies(pairs, units):
    grid = arrangement(pairs, units)
    rows = 2 * len(pairs) + 2
    assert sorted(grid) == [(column, row) for column in range(units + 2) for row in range(rows)]
    ring = [place for place in grid if place[0] in (0, units + 1) or place[1] in (0, rows - 1)]
    assert len(ring) == 2 * (units + rows)
    assert {grid[place] for place in ring} == {"VSS"}


@pytest.mark.parametrize("pairs, units", SHAPES)
def test_rows_alternate_and_the_point_image_row_starts_with_the_other(pairs, units):
    grid = arrangement(pairs, units)
    last = 2 * len(pairs)
    for pair, (left, right) in enumerate(pairs, start=1):
        lower = [grid[(column, pair)] for column in range(1, units + 1)]
        upper = [grid[(column, last + 1 - pair)] for column in range(1, units + 1)]
        assert lower == [left, right] * (units // 2)
        assert upper == [right, left] * (units // 2)


@pytest.mark.parametrize("pairs, units", SHAPES)
def test_every_capacitor_shares_the_array_centre(pairs, units):
    grid = arrangement(pairs, units)
    centre = ((units + 1) / 2, (2 * len(pairs) + 1) / 2)
    for net in (net for pair in pairs for net in pair):
        places = [place for place, owner in grid.items() if owner == net]
        assert len(places) == units
        assert (sum(column for column, _ in places) / units, sum(row for _, row in places) / units) == centre


def test_middle_rows_belong_to_the_last_pair():
    assert capacitor_array.pair_rows(3) == {1: (0, 5), 2: (1, 4), 3: (2, 3)}


# drawing

@pytest.mark.parametrize("pairs, units, side", [(PAIR, 4, 7.4), (PAIR, 2, 75.0), (QUAD, 6, 13.005)])
def test_ports_are_the_netlist_ports_on_their_sides(pairs, units, side):
    drawn = draw(side, pairs, units)
    assert sorted(drawn.ports) == sorted(drawn.netlist.ports)
    assert drawn.ports["VSS"][0] == "Metal5"
    gap = cmim.tile_gap(side)
    width = (units + 2) * (side + gap) - gap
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
        count = (options["units"] + 2) * (2 * len(options["pairs"]) + 2)
        area += count * options["unit_side"] ** 2
    assert area < 0.1 * 174800

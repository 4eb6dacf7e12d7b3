import math
import numbers
from collections.abc import Sequence
from fractions import Fraction

import gdstk

from birch_lattice import tech
from birch_lattice.devices import cmim
from birch_lattice.devices.tap import contact_row
from birch_lattice.layout import Cell, centred, decimal, part_name, pin, rect, renamed, shown
from birch_lattice.netlist import NAME, Subckt

# TopVia1 of the dummy ring stand this far outside the MIM, and the ring and the Metal5 sheet end beyond them
RING_VIA_GAP = 1.2
RING_VIA_PITCH = 5.0
RING_EDGE = round(RING_VIA_GAP + tech.TV1_SIZE + tech.TM1_ENCLOSE_TV1, 6)
SHEET_EDGE = round(RING_EDGE + tech.MN_ENCLOSE_VIA, 6)
VERTICAL_WIDTH = round(tech.TV2_SIZE + 2 * tech.TM1_ENCLOSE_TV2, 6)

# the dummies are instances XDUMMY_k, which a capacitor of this name would also write
DUMMY = "DUMMY"

# sources of the size bounds, in "SG13G2 Layout Rules"
DEVICE_RULE = "MIM.g, SG13G2 Layout Rules, section 6.11"
CHIP_RULE = "MIM.gR, SG13G2 Layout Rules, section 6.11"
LINE_RULES = "TM2.a, TM2.b, TV2.a, TV2.c and MIM.b, SG13G2 Layout Rules, sections 5.24, 5.25 and 6.11"

# small arrays for sign-off: the smallest unit, one of an odd number of grid steps, and one taller than wide
EXAMPLES = {
    "array_pair": dict(unit_side=7.4, pairs=[("A", "B")], units=4),
    "array_quad": dict(unit_side=13.005, pairs=[("A1", "B1"), ("A2", "B2")], units=4),
    "array_tall": dict(unit_side=9.0, pairs=[("A1", "B1"), ("A2", "B2"), ("A3", "B3")], units=2),
}


# arguments

def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def check_name(name):
    if not isinstance(name, str) or not NAME.match(name):
        raise ValueError(f"name = {name!r} is not a SPICE name")
    return name


def check_count(argument, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise ValueError(f"{argument} = {shown(value)} is not a whole positive number")
    return int(value)


def check_units(units):
    units = check_count("units", units)
    if units % 2:
        raise ValueError(f"units = {units} is an odd unit count where the arrangement needs pairs, since every "
                         f"unit has its point image in the other row of its couple")
    return units


def check_pairs(pairs, bottom):
    if not isinstance(bottom, str) or not NAME.match(bottom):
        raise ValueError(f"bottom = {bottom!r} is not a SPICE name")
    if isinstance(pairs, (str, bytes)) or not isinstance(pairs, Sequence) or not pairs:
        raise ValueError(f"pairs = {pairs!r} is not a non-empty sequence of (left net, right net)")
    check_pair_count(len(pairs), f"pairs holds {len(pairs)} pairs,")
    seen = set()
    for pair in pairs:
        if isinstance(pair, (str, bytes)) or not isinstance(pair, Sequence) or len(pair) != 2:
            raise ValueError(f"pairs = {pairs!r} holds {pair!r}, which is not a (left net, right net) pair")
        for net in pair:
            if not isinstance(net, str) or not NAME.match(net):
                raise ValueError(f"pairs = {pairs!r} holds the net {net!r}, which is not a SPICE name")
            if net.upper() == bottom.upper():
                raise ValueError(f"pairs = {pairs!r} holds the net {net}, which is bottom = {bottom!r}")
            if net.upper() == DUMMY:
                raise ValueError(f"pairs = {pairs!r} holds the net {net}, whose units would be named as the dummies")
            if net.upper() in seen:
                raise ValueError(f"pairs = {pairs!r} repeats the net {net}")
            seen.add(net.upper())
    return [tuple(pair) for pair in pairs]


# sizes

def smallest_unit_side():
    """Least unit side, in um, whose rows hold two TopMetal2 lines with their TopVia2 on the plate."""
    least = tech.TM2_WIDTH / 2 + tech.TM2_SPACE / 2
    plate = 2 * (least + tech.TV2_SIZE / 2 + tech.TM1_ENCLOSE_TV2)
    pitch = 2 * least + tech.TM2_WIDTH + tech.TM2_SPACE
    return tech.snap(max(plate + 2 * cmim.PLATE_INSET, pitch - tech.MIM_SPACE))


def chip_units():
    """Most units of the smallest side that the MIM of one chip holds."""
    return math.floor(tech.MIM_AREA_CHIP / smallest_unit_side() ** 2 + 1e-9)


def chip_mim():
    return (f"the {tech.MIM_AREA_CHIP:,g} um2 of MIM of a chip holds at the smallest side of {smallest_unit_side()} "
            f"um ({CHIP_RULE})")


def most_pairs():
    # two units a capacitor, the fewest, draw a grid of 4 columns and 2 pairs + 2 rows
    return (chip_units() // 4 - 2) // 2


def check_pair_count(count, given):
    most = most_pairs()
    if count > most:
        raise ValueError(f"{given} more than the {most} pairs of 2 units that {chip_mim()}")


def couples_per_pair(pair_count, units):
    """Couples of point-image core rows that each pair takes, for the squarest core, the fewer on a tie.

    A pair with k couples spreads each capacitor over 2k rows of units/k
    columns. Both capacitors keep their centroid at the centre only where
    units/k is even, so that every row holds as many units of one as of the
    other.
    """
    shapes = []
    for couples in range(1, units // 2 + 1):
        if units // 2 % couples == 0:
            rows, columns = 2 * pair_count * couples, units // couples
            shapes.append((Fraction(max(rows, columns), min(rows, columns)), couples))
    return min(shapes)[1]


def grid_units(pair_count, units):
    """Units of the whole grid, the dummy ring included."""
    couples = couples_per_pair(pair_count, units)
    return (units // couples + 2) * (2 * pair_count * couples + 2)


def check_fit(pair_count, units):
    """Refuse counts whose grid at the smallest unit side holds more MIM than a chip may."""
    most = chip_units()
    core = 2 * pair_count * units
    if core <= most and grid_units(pair_count, units) <= most:
        return
    made = f"{grid_units(pair_count, units):,} units with the ring" if core <= most else f"{core:,} units in the core"

    # the count does not grow steadily with units, because a squarer core needs fewer dummies
    largest = max(even for even in range(2, most // pair_count + 1, 2) if grid_units(pair_count, even) <= most)
    steady = next(even for even in range(2, most + 2, 2) if grid_units(pair_count, even) > most) - 2
    with_pairs = plural(pair_count, "pair")
    gaps = f", and every even count up to {steady} fits" if steady < largest else ""
    raise ValueError(f"units = {units} with {with_pairs} makes {made}, more than the {most:,} units that "
                     f"{chip_mim()}; the most units that fit with {with_pairs} is {largest}{gaps}")


def check_counts(pairs, units, bottom):
    """The pairs, the units and the couples of each pair, once every count is known to fit a chip."""
    pairs = check_pairs(pairs, bottom)
    units = check_units(units)
    check_fit(len(pairs), units)
    return pairs, units, couples_per_pair(len(pairs), units)


def unit_side_range(pair_count, units):
    """Smallest and largest unit side, in um, that an array of `pair_count` pairs of `units` units draws."""
    pair_count = check_count("pair_count", pair_count)
    check_pair_count(pair_count, f"pair_count = {pair_count} is")
    units = check_units(units)
    check_fit(pair_count, units)
    smallest = smallest_unit_side()

    # the units and their dummy ring may hold all the MIM area of a chip, and no more
    largest = min(math.sqrt(tech.MIM_AREA_MAX), math.sqrt(tech.MIM_AREA_CHIP / grid_units(pair_count, units)))
    largest = tech.snap(math.floor(largest / tech.GRID + 1e-6) * tech.GRID)
    return smallest, largest


def check_unit_side(unit_side, pair_count, units):
    passed = shown(unit_side)
    if isinstance(unit_side, bool) or not isinstance(unit_side, numbers.Real) or not math.isfinite(unit_side):
        raise ValueError(f"unit_side = {passed} is not a finite number")

    unit_side = decimal(unit_side)
    if unit_side <= 0:
        raise ValueError(f"unit_side = {passed} um is not positive")
    if not tech.on_grid(unit_side):
        raise ValueError(f"unit_side = {passed} um is off the {tech.GRID} um grid")

    smallest, largest = unit_side_range(pair_count, units)
    if unit_side < smallest - 1e-9:
        raise ValueError(f"unit_side = {passed} um is outside {smallest:g} to {largest:g} um, below the {smallest:g} "
                         f"um of the smallest unit that holds two TopMetal2 lines a row with their TopVia2 "
                         f"({LINE_RULES})")
    if unit_side > largest + 1e-9:
        if largest == tech.snap(math.sqrt(tech.MIM_AREA_MAX)):
            bound = f"of one cap_cmim of at most {tech.MIM_AREA_MAX:,g} um2 ({DEVICE_RULE})"
        else:
            count = grid_units(pair_count, units)
            bound = (f"at which the {count:,} units with the ring stay within the {tech.MIM_AREA_CHIP:,g} um2 of MIM "
                     f"of a chip ({CHIP_RULE})")
        raise ValueError(f"unit_side = {passed} um is outside {smallest:g} to {largest:g} um, above the {largest:g} um "
                         f"{bound}")
    return tech.snap(unit_side)


# arrangement

def pair_rows(pair_count, couples=1):
    """Each pair's couples of core rows that are point images, counted from 0 at the core's lowest row.

    Pair 1 takes the outermost couples and the last pair the middle ones.
    """
    rows = 2 * pair_count * couples
    return {pair: [(low, rows - 1 - low) for low in range((pair - 1) * couples, pair * couples)]
            for pair in range(1, pair_count + 1)}


def arrangement(pairs, units, bottom="VSS"):
    """Top plate net of every unit by (column, row) of the whole grid, the dummy ring on its outer rows and columns.

    Each pair takes the couples of point-image rows that couples_per_pair
    gives, pair 1 the outermost. The two capacitors of a pair alternate along
    each of its rows, the left net first in the lower row of a couple and the
    right net first in the upper row, so that every capacitor has its centroid
    at the middle of the array.
    """
    pairs, units, couples = check_counts(pairs, units, bottom)
    columns = units // couples
    grid = {(column, row): bottom for column in range(columns + 2) for row in range(2 * len(pairs) * couples + 2)}
    for (left, right), pair_couples in zip(pairs, pair_rows(len(pairs), couples).values()):
        for low, high in pair_couples:
            for column in range(columns):
                first, other = (left, right) if column % 2 == 0 else (right, left)
                grid[(column + 1, low + 1)] = first
                grid[(column + 1, high + 1)] = other
    return grid


def line_offset(plate, pitch):
    """Distance of the two TopMetal2 lines of a row from the row's centre, near a quarter of the plate."""
    least = tech.TM2_WIDTH / 2 + tech.TM2_SPACE / 2
    most = min(plate / 2 - tech.TV2_SIZE / 2 - tech.TM1_ENCLOSE_TV2, (pitch - tech.TM2_WIDTH - tech.TM2_SPACE) / 2)
    if most < least - 1e-9:
        raise ValueError(f"a plate {plate:g} um high at a {pitch:g} um pitch does not hold two TopMetal2 lines "
                         f"with their TopVia2")
    quarter = math.floor(plate / 4 / tech.GRID + 1e-6) * tech.GRID
    return tech.snap(min(max(quarter, least), math.floor(most / tech.GRID + 1e-6) * tech.GRID))


def contact_row_pitch(low, high, pitch):
    """Centres at `pitch` or a little closer, from low to high, the first and last half a pitch in."""
    count = max(1, int(math.floor((high - low) / pitch + 1e-9)))
    step = (high - low) / count
    return [low + step * (index + 0.5) for index in range(count)]


# netlist and layout

def array_netlist(name, unit_side, pairs, units, bottom="VSS"):
    """The capacitors with their bottom plates on `bottom`, left nets first, and the dummies after them."""
    name = check_name(name)
    pairs, units, _ = check_counts(pairs, units, bottom)
    unit_side = check_unit_side(unit_side, len(pairs), units)
    grid = arrangement(pairs, units, bottom)
    nets = [left for left, _ in pairs] + [right for _, right in pairs]
    subckt = Subckt(name, [*nets, bottom])
    for net in nets:
        for unit in range(1, sum(owner == net for owner in grid.values()) + 1):
            subckt.add(cmim.instance_line(f"X{net}_{unit}", net, bottom, unit_side, unit_side))
    for dummy in range(1, sum(owner == bottom for owner in grid.values()) + 1):
        subckt.add(cmim.instance_line(f"X{DUMMY}_{dummy}", bottom, bottom, unit_side, unit_side))
    return subckt


def capacitor_array(name, unit_side, pairs, units, bottom="VSS"):
    """Pairs of capacitors of cap_cmim units in one common-centroid grid, in a ring of dummy units on `bottom`.

    The bottom plates share one Metal5 sheet. Each core row holds two TopMetal2
    lines, one for each capacitor of its pair, and the left net's lines leave on
    the left and the right net's on the right, to a TopMetal1 vertical that
    joins the rows of a capacitor and carries its pin.
    """
    name = check_name(name)
    pairs, units, couples = check_counts(pairs, units, bottom)
    unit_side = check_unit_side(unit_side, len(pairs), units)
    grid = arrangement(pairs, units, bottom)

    unit = cmim.cmim("unit", unit_side, unit_side)
    renamed(unit.cell, part_name(name, "unit"))
    gap = cmim.tile_gap(unit_side)
    pitch = tech.snap(unit_side + gap)
    columns = units // couples + 2
    rows = 2 * len(pairs) * couples + 2
    width = tech.snap(columns * pitch - gap)
    height = tech.snap(rows * pitch - gap)
    plate_low, plate_high = cmim.plate_span(unit_side)

    top = gdstk.Cell(name)
    for column in range(columns):
        for row in range(rows):
            top.add(gdstk.Reference(unit.cell, (column * pitch, row * pitch)))

    # bottom net: the Metal5 sheet, and the dummy ring on TopMetal1 with TopVia1 down to the sheet
    sheet = rect(top, "Metal5", -SHEET_EDGE, -SHEET_EDGE, width + SHEET_EDGE, height + SHEET_EDGE)
    inner_low = plate_high
    inner_right = tech.snap((columns - 1) * pitch + plate_low)
    inner_top = tech.snap((rows - 1) * pitch + plate_low)
    outer_low = -RING_EDGE
    outer_right, outer_top = tech.snap(width + RING_EDGE), tech.snap(height + RING_EDGE)
    rect(top, "TopMetal1", outer_low, outer_low, outer_right, inner_low)
    rect(top, "TopMetal1", outer_low, inner_top, outer_right, outer_top)
    rect(top, "TopMetal1", outer_low, inner_low, inner_low, inner_top)
    rect(top, "TopMetal1", inner_right, inner_low, outer_right, inner_top)
    via_low = -(RING_VIA_GAP + tech.TV1_SIZE)
    via_right, via_top = tech.snap(width + RING_VIA_GAP), tech.snap(height + RING_VIA_GAP)
    along_x = contact_row_pitch(0, width, RING_VIA_PITCH)
    along_y = contact_row_pitch(0, height, RING_VIA_PITCH)

    # the four sides' vias interleave as on a square array, so that a square array keeps its shape order
    for index in range(max(len(along_x), len(along_y))):
        for across_y, across_x in ((via_low, via_low), (via_top, via_right)):
            if index < len(along_x):
                along0, along1 = centred(along_x[index], tech.TV1_SIZE)
                rect(top, "TopVia1", along0, across_y, along1, tech.snap(across_y + tech.TV1_SIZE))
            if index < len(along_y):
                along0, along1 = centred(along_y[index], tech.TV1_SIZE)
                rect(top, "TopVia1", across_x, along0, tech.snap(across_x + tech.TV1_SIZE), along1)

    # TopMetal1 verticals in a channel on each side, the middle rows' pair innermost
    first = tech.snap(RING_EDGE + tech.TM1_SPACE)
    slot = tech.snap(VERTICAL_WIDTH + tech.TM1_SPACE)
    verticals = {}
    for pair, (left, right) in enumerate(pairs, start=1):
        inner = tech.snap(first + (len(pairs) - pair) * slot)
        verticals[left] = (-inner - VERTICAL_WIDTH, -inner)
        verticals[right] = (tech.snap(width + inner), tech.snap(width + inner + VERTICAL_WIDTH))

    # two lines a row, the left net's on top in the lower row of a couple and below in the upper row
    offset = line_offset(plate_high - plate_low, pitch)
    ports = {}
    for (left, right), pair_couples in zip(pairs, pair_rows(len(pairs), couples).values()):
        ends = []
        for row, sign in ((core + 1, sign) for couple in pair_couples for core, sign in zip(couple, (1, -1))):
            middle = row * pitch + unit_side / 2
            for net, side in ((left, sign), (right, -sign)):
                line_y0, line_y1 = centred(middle + side * offset, tech.TM2_WIDTH)
                owned = [column for column in range(1, columns - 1) if grid[(column, row)] == net]
                for column in owned:
                    x = column * pitch
                    for centre in contact_row(x + plate_low, x + plate_high, tech.TV2_SIZE, tech.TV2_SPACE,
                                              tech.TM1_ENCLOSE_TV2):
                        via_x0, via_x1 = centred(centre, tech.TV2_SIZE)
                        via_y0, via_y1 = centred(middle + side * offset, tech.TV2_SIZE)
                        rect(top, "TopVia2", via_x0, via_y0, via_x1, via_y1)
                vertical = verticals[net]
                if net == left:
                    rect(top, "TopMetal2", vertical[0], line_y0, tech.snap(max(owned) * pitch + plate_high), line_y1)
                else:
                    rect(top, "TopMetal2", tech.snap(min(owned) * pitch + plate_low), line_y0, vertical[1], line_y1)
                via_x0, via_x1 = centred((vertical[0] + vertical[1]) / 2, tech.TV2_SIZE)
                via_y0, via_y1 = centred((line_y0 + line_y1) / 2, tech.TV2_SIZE)
                rect(top, "TopVia2", via_x0, via_y0, via_x1, via_y1)
                ends.append((line_y0, line_y1))

        # both verticals of a pair span all of its lines, so that they are mirror images
        low = min(end[0] for end in ends)
        high = max(end[1] for end in ends)
        for net in (left, right):
            x0, x1 = verticals[net]
            ports[net] = ("TopMetal1", rect(top, "TopMetal1", x0, low, x1, high))

    ports[bottom] = ("Metal5", (sheet[0], sheet[1], sheet[2], tech.snap(sheet[1] + SHEET_EDGE - tech.M5_ENCLOSE_MIM)))
    for net, (metal, box) in ports.items():
        pin(top, net, metal, box)
    return Cell(layout=top, netlist=array_netlist(name, unit_side, pairs, units, bottom), ports=ports)


# examples

def example(name):
    return capacitor_array(name, **EXAMPLES[name])


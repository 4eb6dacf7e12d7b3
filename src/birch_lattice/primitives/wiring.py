import math

import gdstk

from birch_lattice import tech
from birch_lattice.layout import centred, rect

STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

# square pads that meet the area rules of Metal1 to Metal4 (M1.d, Mn.d) and enclose a 0.19 um cut
PAD = 0.40
WIRE = 0.40


def cut_size(lower):
    return tech.TV1_SIZE if lower == "Metal5" else tech.VIA_SIZE


def pad_size(metal, cuts):
    """Side of the square pad of `metal` around the cuts to the layers beside it in a stack."""
    side = PAD
    if "TopVia1" in cuts:
        side = max(side, tech.TV1_SIZE + 2 * (tech.TM1_ENCLOSE_TV1 if metal == "TopMetal1" else tech.M5_ENCLOSE_TV1))
    if metal == "TopMetal1":
        side = max(side, tech.TM1_WIDTH)
    return tech.snap(math.ceil(side / tech.GRID - 1e-6) * tech.GRID)


def check_point(x, y):
    for value in (x, y):
        if not tech.on_grid(value):
            raise ValueError(f"a via at ({x}, {y}) lies off the {tech.GRID} um grid")


def via_stack(cell, x, y, low, high, base=True):
    """Cuts and pads from metal `low` up to metal `high` centred on (x, y); returns the pad of each metal.

    With base False the lowest cut lands on a line already drawn, without a pad that would leave notches
    beside it.
    """
    check_point(x, y)
    first, last = STACK.index(low), STACK.index(high)
    if first >= last:
        raise ValueError(f"a via stack runs from a lower metal to a higher one, not {low} to {high}")
    pads = {}
    for index in range(first, last + 1):
        metal = STACK[index]
        cuts = []
        if index > first:
            cuts.append(CUTS[STACK[index - 1]])
        if index < last:
            cuts.append(CUTS[metal])
        if index > first or base:
            side = pad_size(metal, cuts)
            x0, x1 = centred(x, side)
            y0, y1 = centred(y, side)
            pads[metal] = rect(cell, metal, x0, y0, x1, y1)
        if index < last:
            size = cut_size(metal)
            cx0, cx1 = centred(x, size)
            cy0, cy1 = centred(y, size)
            rect(cell, CUTS[metal], cx0, cy0, cx1, cy1)
    return pads


def wire(cell, metal, start, end, width=WIRE):
    """A straight line between two points on one axis, reaching half its width past each end."""
    (x0, y0), (x1, y1) = start, end
    check_point(x0, y0)
    check_point(x1, y1)
    if x0 != x1 and y0 != y1:
        raise ValueError(f"a wire from {start} to {end} is neither horizontal nor vertical")
    half_low, half_high = centred(0.0, width)
    return rect(cell, metal, min(x0, x1) + half_low, min(y0, y1) + half_low,
                max(x0, x1) + half_high, max(y0, y1) + half_high)


def stripped(cell, name):
    """A copy of a cell without its labels and pin shapes, for use inside a larger one."""
    copy = gdstk.Cell(name)
    for polygon in cell.polygons:
        if polygon.datatype != tech.PIN:
            copy.add(polygon.copy())
    for reference in cell.references:
        copy.add(gdstk.Reference(reference.cell, reference.origin, reference.rotation, reference.magnification,
                                 reference.x_reflection))
    return copy

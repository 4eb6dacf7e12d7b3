import math
import numbers

import gdstk

from birch_lattice import tech
from birch_lattice.devices.mos import check_size, contact_row, decimal, shown
from birch_lattice.layout import Cell, centred, pin, rect
from birch_lattice.netlist import NAME, Subckt

KINDS = ("substrate", "nwell")
NETS = {"substrate": "VSS", "nwell": "VDD"}


def least_width(kind):
    """The narrowest Activ of a ring of `kind` that holds one contact row."""
    check_kind(kind)
    widths = [tech.CONT_SIZE + 2 * tech.ACTIV_ENCLOSE_CONT, tech.CONT_SIZE + 2 * tech.M1_ENDCAP_CONT, tech.ACTIV_WIDTH]
    if kind == "substrate":
        widths.append(tech.PSD_WIDTH - 2 * tech.PSD_ENCLOSE_PACTIV_PWELL)
    else:
        widths.append(tech.NW_WIDTH - 2 * tech.NW_ENCLOSE_NTAP)
    return tech.snap(max(widths))


def check_kind(kind):
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {KINDS}, got {kind!r}")


def shown_box(values):
    return "(" + ", ".join(shown(value) for value in values) + ")"


def check_inner(inner, kind):
    try:
        values = tuple(inner)
    except TypeError:
        raise ValueError(f"inner must be a box (x0, y0, x1, y1), got {inner!r}") from None
    if len(values) != 4:
        raise ValueError(f"inner must be a box (x0, y0, x1, y1), got {inner!r}")
    edges = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(decimal(value)):
            raise ValueError(f"inner = {shown_box(values)} has an edge that is not a finite number: {shown(value)}")
        if not tech.on_grid(decimal(value)):
            raise ValueError(f"inner = {shown_box(values)} has an edge at {shown(value)} µm, off the {tech.GRID} µm grid")
        edges.append(tech.snap(decimal(value)))
    x0, y0, x1, y1 = edges
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"inner = {shown_box(values)} is an empty box")
    if max(x1 - x0, y1 - y0) > tech.RING_MAX_SIDE + 1e-9:
        raise ValueError(f"inner = {shown_box(values)} is {x1 - x0:g} × {y1 - y0:g} µm, over the "
                         f"{tech.RING_MAX_SIDE:g} µm side that the guard ring draws (the generator's own bound)")

    # the hole of the ring is a space of its own implant or well, which the deck checks when nothing fills it
    hole = tech.PSD_SPACE if kind == "substrate" else tech.NW_SPACE
    if min(x1 - x0, y1 - y0) < hole - 1e-9:
        raise ValueError(f"inner = {shown_box(values)} is narrower than the {hole} µm space across the ring's hole")
    return x0, y0, x1, y1


def margin(kind):
    """Space from the Activ ring to each edge of its pSD or NWell ring."""
    return tech.PSD_ENCLOSE_PACTIV_PWELL if kind == "substrate" else tech.NW_ENCLOSE_NTAP


def grown(box, amount):
    return tuple(tech.snap(value) for value in (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount))


def checked(inner, kind, width):
    check_kind(kind)
    box = check_inner(inner, kind)
    least = least_width(kind)
    if width is None:
        width = least
    size = check_size("width", width, least)
    if size > tech.RING_MAX_WIDTH + 1e-9:
        raise ValueError(f"width = {shown(width)} µm is over the {tech.RING_MAX_WIDTH:g} µm Activ band that the "
                         f"guard ring draws (the generator's own bound)")
    return box, size


def ring_outer(inner, kind, width=None):
    """Outer box of the ring that guard_ring would draw about `inner`, for floorplanning."""
    box, width = checked(inner, kind, width)
    return grown(box, 2 * margin(kind) + width)


def band(cell, name, inside, outside):
    """A closed ring of four rectangles between two boxes; the bottom one is returned."""
    bottom = rect(cell, name, outside[0], outside[1], outside[2], inside[1])
    rect(cell, name, outside[0], inside[3], outside[2], outside[3])
    rect(cell, name, outside[0], inside[1], inside[0], inside[3])
    rect(cell, name, inside[2], inside[1], outside[2], inside[3])
    return bottom


def guard_ring(name, inner, kind, net=None, width=None):
    """A closed ptap ("substrate") or ntap ("nwell") ring about the box `inner`, with a Metal1 pin of `net`.

    `width` is the Activ width, the least that holds one contact row by default.
    """
    box, width = checked(inner, kind, width)
    if net is None:
        net = NETS[kind]
    for argument, value in (("name", name), ("net", net)):
        if not isinstance(value, str) or not NAME.match(value):
            raise ValueError(f"{argument} must be a SPICE name, got {value!r}")

    cell = gdstk.Cell(name)
    activ_inside = grown(box, margin(kind))
    activ_outside = grown(activ_inside, width)
    outer = grown(activ_outside, margin(kind))

    # implant or well
    if kind == "substrate":
        band(cell, "pSD", box, outer)
    else:
        band(cell, "NWell", box, outer)

    band(cell, "Activ", activ_inside, activ_outside)

    # one contact row along the middle of the band, half a step nearer the outer edge where the grid forces it
    cont_outside, _ = centred(width / 2, tech.CONT_SIZE)
    cont_box = grown(activ_outside, -cont_outside)
    size = tech.CONT_SIZE
    x0, y0, x1, y1 = cont_box
    for x in contact_row(x0, x1, size, tech.CONT_SPACE, 0):
        for y in (y0, y1 - size):
            rect(cell, "Cont", x - size / 2, y, x + size / 2, y + size)

    # the bottom and top rows own the corners, so the side rows keep clear of them by Cnt.b
    side_low = y0 + size + tech.CONT_SPACE
    side_high = y1 - size - tech.CONT_SPACE
    for y in contact_row(side_low, side_high, size, tech.CONT_SPACE, 0):
        for x in (x0, x1 - size):
            rect(cell, "Cont", x, y - size / 2, x + size, y + size / 2)

    # Metal1 overlaps every contact by the M1.c1 endcap on all four sides, since the deck refuses a contact
    # whose two adjacent sides fall short of it, as a flush ring would leave at its corners
    metal_outside = grown(cont_box, tech.M1_ENDCAP_CONT)
    metal_inside = grown(cont_box, -(size + tech.M1_ENDCAP_CONT))
    bottom = band(cell, "Metal1", metal_inside, metal_outside)
    pin(cell, net, "Metal1", bottom)

    return Cell(layout=cell, netlist=Subckt(name, [net]), ports={net: ("Metal1", bottom)})

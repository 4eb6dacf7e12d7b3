import math
import numbers

import gdstk

from birch_lattice import tech
from birch_lattice.devices import mos, tap
from birch_lattice.layout import Cell, centred, check_size, decimal, part_name, pin, rect, shown
from birch_lattice.netlist import Subckt
from birch_lattice.primitives.wiring import stripped

KINDS = ("substrate", "nwell")
NETS = {"substrate": "VSS", "nwell": "VDD"}
TAPS = {"substrate": "ptap", "nwell": "ntap"}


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


def cell_box(cell):
    """Bounding box of a drawn cell, out to the grid."""
    layout = cell.layout if isinstance(cell, Cell) else cell
    bounds = layout.bounding_box()
    if bounds is None:
        raise ValueError(f"cell {layout.name} is empty, so no ring can be drawn about it")
    (x0, y0), (x1, y1) = bounds
    step = tech.GRID
    return (tech.snap(math.floor(x0 / step + 1e-6) * step), tech.snap(math.floor(y0 / step + 1e-6) * step),
            tech.snap(math.ceil(x1 / step - 1e-6) * step), tech.snap(math.ceil(y1 / step - 1e-6) * step))


def least_clearance(kind):
    """Space from a cell's bounding box to a ring drawn about it that keeps every rule whatever the cell holds.

    The ring's own pSD or NWell starts at the hole, so its space to the same layer in the cell governs.
    """
    check_kind(kind)
    return tech.PSD_SPACE if kind == "substrate" else tech.NW_SPACE


def check_inner(inner, kind, clearance=None):
    least = 0.0
    if isinstance(inner, (Cell, gdstk.Cell)):
        inner = cell_box(inner)
        least = least_clearance(kind)
    if clearance is None:
        clearance = least
    if isinstance(clearance, bool) or not isinstance(clearance, numbers.Real) or not math.isfinite(clearance) \
            or not tech.on_grid(decimal(clearance)):
        raise ValueError(f"clearance must be a number of µm on the {tech.GRID} µm grid, got {shown(clearance)}")
    if decimal(clearance) < 0:
        raise ValueError(f"clearance must not be negative, got {shown(clearance)}")
    if decimal(clearance) < least - 1e-9:
        raise ValueError(f"clearance = {shown(clearance)} µm is below the {least} µm that a {kind} ring keeps "
                         f"from a cell's bounding box")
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
    x0, y0, x1, y1 = grown(edges, decimal(clearance))
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"inner = {shown_box(values)} is an empty box")
    if max(x1 - x0, y1 - y0) > tech.RING_MAX_SIDE + 1e-9:
        raise ValueError(f"inner = {shown_box(values)} is {x1 - x0:g} × {y1 - y0:g} µm, over the "
                         f"{tech.RING_MAX_SIDE:g} µm side that the guard ring draws (the generator's own bound)")

    # the hole of the ring is a space of its own implant or well, which the deck checks when nothing fills it,
    # and a hole in pSD and Activ has a least area of its own
    hole = tech.PSD_SPACE if kind == "substrate" else tech.NW_SPACE
    if min(x1 - x0, y1 - y0) < hole - 1e-9:
        raise ValueError(f"inner = {shown_box(values)} is narrower than the {hole} µm space across the ring's hole")
    if kind == "substrate" and (x1 - x0) * (y1 - y0) < tech.PSD_HOLE_AREA - 1e-9:
        raise ValueError(f"inner = {shown_box(values)} holds {(x1 - x0) * (y1 - y0):.6g} µm², under the "
                         f"{tech.PSD_HOLE_AREA} µm² that pSD.l asks of the hole in a substrate ring's pSD")
    return x0, y0, x1, y1


def margin(kind):
    """Space from the Activ ring to each edge of its pSD or NWell ring."""
    return tech.PSD_ENCLOSE_PACTIV_PWELL if kind == "substrate" else tech.NW_ENCLOSE_NTAP


def grown(box, amount):
    return tuple(tech.snap(value) for value in (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount))


def checked(inner, kind, width, clearance=None):
    check_kind(kind)
    box = check_inner(inner, kind, clearance)
    least = least_width(kind)
    if width is None:
        width = least
    size = check_size("width", width, least)
    if size > tech.RING_MAX_WIDTH + 1e-9:
        raise ValueError(f"width = {shown(width)} µm is over the {tech.RING_MAX_WIDTH:g} µm Activ band that the "
                         f"guard ring draws (the generator's own bound)")
    return box, size


def ring_outer(inner, kind, width=None, clearance=None):
    """Outer box of the ring that guard_ring would draw about `inner`, for floorplanning."""
    box, width = checked(inner, kind, width, clearance)
    return grown(box, 2 * margin(kind) + width)


def band(cell, name, inside, outside):
    """A closed ring of four rectangles between two boxes; the bottom one is returned."""
    bottom = rect(cell, name, outside[0], outside[1], outside[2], inside[1])
    rect(cell, name, outside[0], inside[3], outside[2], outside[3])
    rect(cell, name, outside[0], inside[1], inside[0], inside[3])
    rect(cell, name, inside[2], inside[1], outside[2], inside[3])
    return bottom


def guard_ring(name, inner, kind, net=None, width=None, clearance=None):
    """A closed ptap ("substrate") or ntap ("nwell") ring about `inner`, with a Metal1 pin of `net`.

    `inner` is a box (x0, y0, x1, y1) or a cell, whose bounding box is taken, and the ring's hole is that box
    grown by `clearance` µm: by default none about a box, whose contents are the caller's to keep clear, and
    least_clearance about a cell. `width` is the Activ width, the least that holds one contact row by default.
    """
    box, width = checked(inner, kind, width, clearance)
    if net is None:
        net = NETS[kind]
    tap.check_names(name=name, net=net)

    cell = gdstk.Cell(name)
    activ_inside = grown(box, margin(kind))
    activ_outside = grown(activ_inside, width)
    outer = grown(activ_outside, margin(kind))

    # implant or well
    if kind == "substrate":
        band(cell, "pSD", box, outer)
    else:
        band(cell, "NWell", box, outer)

    # four tap rows, the bottom and top ones across the corners, so that the Activ and Metal1 bands close
    cont_outside, _ = centred(width / 2, tech.CONT_SIZE)
    x0, y0, x1, y1 = grown(activ_outside, -cont_outside)
    size = tech.CONT_SIZE
    side_low, side_high = y0 + size + tech.CONT_SPACE, y1 - size - tech.CONT_SPACE
    ai, ao = activ_inside, activ_outside

    # Metal1 overlaps every contact by the M1.c1 endcap on all four sides, since the deck refuses a contact
    # whose two adjacent sides fall short of it, as a flush ring would leave at its corners
    mo = grown((x0, y0, x1, y1), tech.M1_ENDCAP_CONT)
    mi = grown((x0, y0, x1, y1), -(size + tech.M1_ENDCAP_CONT))
    rows = [((ao[0], ao[1], ao[2], ai[1]), (x0, y0, x1, y0 + size), (mo[0], mo[1], mo[2], mi[1])),
            ((ao[0], ai[3], ao[2], ao[3]), (x0, y1 - size, x1, y1), (mo[0], mi[3], mo[2], mo[3])),
            ((ao[0], ai[1], ai[0], ai[3]), (x0, side_low, x0 + size, side_high), (mo[0], mi[1], mi[0], mi[3])),
            ((ai[2], ai[1], ao[2], ai[3]), (x1 - size, side_low, x1, side_high), (mi[2], mi[1], mo[2], mi[3]))]
    bottom = None
    for activ, cuts, metal in rows:
        _, bar = tap.tap(cell, TAPS[kind], activ, cuts, metal)
        bottom = bottom or bar
    pin(cell, net, "Metal1", bottom)

    return Cell(layout=cell, netlist=Subckt(name, [net]), ports={net: ("Metal1", bottom)})


# examples

PORTS = ["D", "G", "S", "B"]
DEVICES = {"substrate": "nmos", "nwell": "pmos"}
BRIDGE = 0.3

# a ring of each kind about a small MOS device and about a larger one with a wider band further out
EXAMPLES = {
    "ring_substrate_small": dict(kind="substrate", width=None, clearance=None, finger_width=1.0, length=0.13,
                                 fingers=2),
    "ring_substrate_large": dict(kind="substrate", width=1.0, clearance=2.0, finger_width=4.0, length=0.5,
                                 fingers=6),
    "ring_nwell_small": dict(kind="nwell", width=None, clearance=None, finger_width=1.0, length=0.13, fingers=2),
    "ring_nwell_large": dict(kind="nwell", width=1.2, clearance=1.5, finger_width=5.0, length=0.3, fingers=4),
}


def ringed_device(name, kind, width, clearance, finger_width, length, fingers):
    """A MOS device inside a guard ring of `kind`, the ring tied to the device's body tie by a Metal1 bridge."""
    device_kind = DEVICES[kind]
    device = mos.mos(part_name(name, "core"), device_kind, finger_width, length, fingers, gate="top")
    ring = guard_ring(f"{name}_guard", device.cell, kind, net="B", width=width, clearance=clearance)

    top = gdstk.Cell(name)
    top.add(gdstk.Reference(device.cell))
    top.add(gdstk.Reference(stripped(ring.layout, part_name(name, "guard"))))
    _, tie = device.ports["B"]
    _, band = ring.ports["B"]
    x0, x1 = centred(tech.snap((tie[0] + tie[2]) / 2), BRIDGE)
    rect(top, "Metal1", x0, band[1], x1, tie[3])
    for net, (metal, box) in device.ports.items():
        pin(top, net, metal, box)

    subckt = Subckt(name, PORTS)
    subckt.add(mos.instance_line("XM1", device_kind, "D", "G", "S", "B", finger_width, length, fingers))
    return Cell(layout=top, netlist=subckt, ports=dict(device.ports))


def example(name):
    return ringed_device(name, **EXAMPLES[name])

import gdstk

from birch_lattice import tech
from birch_lattice.devices.mos import Device
from birch_lattice.devices.tap import contact_row
from birch_lattice.layout import centred, check_size, rect
from birch_lattice.netlist import NAME

MODEL = "cap_cmim"

# the plate sits this far inside the MIM, so that two units at the MIM space keep the TopMetal1 space
PLATE_INSET = round((tech.TM1_SPACE - tech.MIM_SPACE) / 2, 6)


def check_dimensions(width, length):
    check_size("width", width, tech.MIM_WIDTH)
    check_size("length", length, tech.MIM_WIDTH)
    area = width * length
    if area < tech.MIM_AREA_MIN - 1e-6:
        raise ValueError(f"{width} x {length} um is {area:g} um2, below the {tech.MIM_AREA_MIN:g} um2 of one cap_cmim")
    if area > tech.MIM_AREA_MAX + 1e-6:
        raise ValueError(f"{width} x {length} um is {area:g} um2, above the {tech.MIM_AREA_MAX:g} um2 of one cap_cmim")


def plate_span(size):
    """Low and high edge of the TopMetal1 plate along a MIM side of `size`, which starts at 0."""
    return centred(size / 2, max(tech.snap(size - 2 * PLATE_INSET), tech.TM1_WIDTH))


def plate_overhang(size):
    """How far the plate reaches past each MIM edge on average; below zero where it lies inside."""
    low, high = plate_span(size)
    return (high - low - size) / 2


def tile_gap(size):
    """Least MIM space between two units of one size side by side, with their plates."""
    overhang = plate_overhang(size)
    return tech.snap(max(tech.MIM_SPACE, tech.TM1_SPACE + 2 * overhang, tech.TM1_SPACE_MIM + overhang))


def via_margin(size):
    """Least space from the MIM edge to a Vmim, so that the plate also encloses it as it would a TopVia1."""
    return max(tech.MIM_ENCLOSE_TV1, tech.TM1_ENCLOSE_TV1 - plate_overhang(size))


def cmim(name, width, length):
    """One cap_cmim with its MIM at the origin, `width` along x and `length` along y.

    The TopMetal1 plate lies inside the MIM, and is widened to the TopMetal1
    minimum on a side too short for that. Vmim fills the plate on the TopVia1
    pitch.
    """
    if not isinstance(name, str) or not NAME.match(name):
        raise ValueError(f"bad cell name {name!r}")
    check_dimensions(width, length)

    cell = gdstk.Cell(name)
    rect(cell, "MIM", 0, 0, width, length)
    enclose = tech.M5_ENCLOSE_MIM
    bottom = rect(cell, "Metal5", -enclose, -enclose, width + enclose, length + enclose)
    x0, x1 = plate_span(width)
    y0, y1 = plate_span(length)
    top = rect(cell, "TopMetal1", x0, y0, x1, y1)

    columns = contact_row(0, width, tech.TV1_SIZE, tech.TV1_SPACE, via_margin(width))
    rows = contact_row(0, length, tech.TV1_SIZE, tech.TV1_SPACE, via_margin(length))
    half = tech.TV1_SIZE / 2
    for x in columns:
        for y in rows:
            rect(cell, "Vmim", tech.snap(x - half), tech.snap(y - half), tech.snap(x + half), tech.snap(y + half))

    ports = {"TOP": ("TopMetal1", top), "BOTTOM": ("Metal5", bottom)}
    return Device(cell=cell, ports=ports, width=width, length=length, fingers=1, kind=MODEL)


def instance_line(name, top, bottom, width, length):
    """SPICE line of one cap_cmim, the TopMetal1 plate first, written from the parameters alone."""
    if not isinstance(name, str) or not NAME.match(name) or not name.upper().startswith("X"):
        raise ValueError(f"bad instance name {name!r}: it must start with X, as the kit's cap_cmim is a subcircuit")
    for net in (top, bottom):
        if not isinstance(net, str) or not NAME.match(net):
            raise ValueError(f"bad net name {net!r} on {name}")
    check_dimensions(width, length)
    return f"{name} {top} {bottom} {MODEL} w={width:g}u l={length:g}u"

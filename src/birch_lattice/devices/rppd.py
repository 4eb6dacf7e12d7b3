import gdstk

from birch_lattice import tech
from birch_lattice.devices.mos import Device
from birch_lattice.devices.tap import contact_row
from birch_lattice.layout import check_size, rect
from birch_lattice.netlist import NAME

MODEL = "rppd"
MAXIMUM = 100.0


def check_dimensions(width, length):
    check_size("width", width, tech.RPPD_WIDTH)
    check_size("length", length, tech.RPPD_LENGTH)
    for label, value in (("width", width), ("length", length)):
        if value > MAXIMUM + 1e-9:
            raise ValueError(f"{label} = {value} um is above the maximum of {MAXIMUM} um")


def head_length():
    """GatPoly from the outer end of a head to the SalBlock edge."""
    return round(tech.POLY_ENCLOSE_CONT + tech.CONT_SIZE + tech.RPPD_SALBLOCK_CONT, 6)


def tie_clearance():
    """Least space from the GatPoly edge of an rppd to the Activ of a substrate tie beside it."""
    marker = max(tech.PSD_ENCLOSE_RPPD, tech.EXTBLOCK_ENCLOSE_RPPD)
    return round(max(tech.SALBLOCK_EXTENSION + tech.SALBLOCK_SPACE_UNRELATED,
                     marker + tech.EXTBLOCK_SPACE_PSD + tech.PSD_ENCLOSE_PACTIV_PWELL), 6)


def rppd(name, width, length):
    """One straight rppd along x, head A at the left end and head B at the right.

    The GatPoly strip starts at the origin. The body is the stretch under
    SalBlock, `length` long and `width` wide.
    """
    if not isinstance(name, str) or not NAME.match(name):
        raise ValueError(f"bad cell name {name!r}")
    check_dimensions(width, length)

    cell = gdstk.Cell(name)
    head = head_length()
    body_x0 = head
    body_x1 = head + length
    poly_x1 = body_x1 + head
    rect(cell, "GatPoly", 0, 0, poly_x1, width)

    # body markers
    rect(cell, "SalBlock", body_x0, -tech.SALBLOCK_EXTENSION, body_x1, width + tech.SALBLOCK_EXTENSION)
    rect(cell, "PolyRes", body_x0, 0, body_x1, width)
    # pSD and EXTBlock share one rectangle, and EXTB.c does not flag their common edges
    enclose = max(tech.PSD_ENCLOSE_RPPD, tech.EXTBLOCK_ENCLOSE_RPPD)
    for marker in ("pSD", "EXTBlock"):
        rect(cell, marker, -enclose, -enclose, poly_x1 + enclose, width + enclose)

    # Rppd.c is an exact space, so each head takes a single column of contacts
    centres = contact_row(0, width, tech.CONT_SIZE, tech.CONT_SPACE, tech.POLY_ENCLOSE_CONT)
    ports = {}
    for port, cont_x0 in (("A", tech.POLY_ENCLOSE_CONT), ("B", body_x1 + tech.RPPD_SALBLOCK_CONT)):
        cont_x1 = cont_x0 + tech.CONT_SIZE
        for centre in centres:
            rect(cell, "Cont", cont_x0, centre - tech.CONT_SIZE / 2, cont_x1, centre + tech.CONT_SIZE / 2)
        bar = rect(cell, "Metal1", cont_x0 - tech.M1_ENDCAP_CONT, 0, cont_x1 + tech.M1_ENDCAP_CONT, width)
        ports[port] = ("Metal1", bar)

    return Device(cell=cell, ports=ports, width=width, length=length, fingers=1, kind=MODEL)


def instance_line(name, plus, minus, body, width, length):
    """SPICE line of one straight rppd, written from the parameters alone."""
    if not isinstance(name, str) or not NAME.match(name) or not name.upper().startswith("X"):
        raise ValueError(f"bad instance name {name!r}: it must start with X, as the kit's rppd is a subcircuit")
    for net in (plus, minus, body):
        if not isinstance(net, str) or not NAME.match(net):
            raise ValueError(f"bad net name {net!r} on {name}")
    check_dimensions(width, length)
    return f"{name} {plus} {minus} {body} {MODEL} w={width:g}u l={length:g}u b=0"

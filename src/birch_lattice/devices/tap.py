import math

import gdstk

from birch_lattice import tech
from birch_lattice.layout import Cell, centred, check_size, pin, rect, shown
from birch_lattice.netlist import NAME, Subckt

KINDS = ("ptap", "ntap")
NETS = {"ptap": "VSS", "ntap": "VDD"}
BODY = {"nmos": "ptap", "pmos": "ntap"}
HEIGHT = tech.snap(tech.CONT_SIZE + 2 * tech.ACTIV_ENCLOSE_CONT)
LONGEST = 2000.0


def contact_row(low, high, size, space, enclosure):
    """Centres of the most cuts of one size that fit between low and high."""
    span = high - low - 2 * enclosure
    count = int(math.floor((span + space) / (size + space) + 1e-9))
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start, _ = centred((low + high) / 2, used)
    return [round(start + size / 2 + index * (size + space), 6) for index in range(count)]


def check_kind(kind):
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {KINDS}, got {kind!r}")


def cut_centres(cuts):
    """Centres of the contacts in the box `cuts`, one row along its longer side; True where it runs along x."""
    x0, y0, x1, y1 = cuts
    along_x = x1 - x0 >= y1 - y0
    if min(x1 - x0, y1 - y0) < tech.CONT_SIZE - 1e-9:
        return [], along_x
    low, high = (x0, x1) if along_x else (y0, y1)
    return contact_row(low, high, tech.CONT_SIZE, tech.CONT_SPACE, 0), along_x


def tap(cell, kind, activ, cuts, metal=None):
    """A ptap or ntap: Activ over the box `activ`, the most contacts that fit in one row in the box `cuts`, and a
    Metal1 bar over them; returns the Activ and the Metal1 box.

    The bar runs from the first to the last contact with the M1.c1 endcap and flush across the row, unless a
    `metal` box is given; with one, a row too short for a contact is drawn without. The implant or well about it is left to the caller, since a ring or a device row shares
    it.
    """
    check_kind(kind)
    centres, along_x = cut_centres(cuts)
    if not centres and metal is None:
        raise ValueError(f"a {kind} row of {cuts[2] - cuts[0]:g} × {cuts[3] - cuts[1]:g} µm holds no contact")
    half = tech.CONT_SIZE / 2
    for centre in centres:
        if along_x:
            rect(cell, "Cont", centre - half, cuts[1], centre + half, cuts[1] + tech.CONT_SIZE)
        else:
            rect(cell, "Cont", cuts[0], centre - half, cuts[0] + tech.CONT_SIZE, centre + half)
    if metal is None:
        first, last = centres[0] - half - tech.M1_ENDCAP_CONT, centres[-1] + half + tech.M1_ENDCAP_CONT
        if along_x:
            metal = (first, cuts[1], last, cuts[1] + tech.CONT_SIZE)
        else:
            metal = (cuts[0], first, cuts[0] + tech.CONT_SIZE, last)
    return rect(cell, "Activ", *activ), rect(cell, "Metal1", *metal)


def row(cell, kind, x0, x1, top):
    """A body tie row from x0 to x1 with its top Activ edge at `top`, and its Metal1 bar.

    A ptap gets its own pSD; an ntap is n+ without it and lies in the device's NWell.
    """
    activ = (x0, top - HEIGHT, x1, top)
    enclose = tech.ACTIV_ENCLOSE_CONT
    cuts = (x0 + enclose, activ[1] + enclose, x1 - enclose, activ[1] + enclose + tech.CONT_SIZE)
    tie, bar = tap(cell, kind, activ, cuts)
    if kind == "ptap":
        grow = tech.PSD_ENCLOSE_PACTIV_PWELL
        rect(cell, "pSD", tie[0] - grow, tie[1] - grow, tie[2] + grow, tie[3] + grow)
    return tie, bar


def check_names(**names):
    for argument, value in names.items():
        if not isinstance(value, str) or not NAME.match(value):
            raise ValueError(f"{argument} must be a SPICE name, got {value!r}")


def grid_up(value):
    return tech.snap(math.ceil(value / tech.GRID - 1e-6) * tech.GRID)


def least_length(kind):
    """The shortest row of `kind` that holds one contact and meets the width and area of its Activ and implant."""
    check_kind(kind)
    enclose = tech.ACTIV_ENCLOSE_CONT
    lengths = [tech.CONT_SIZE + 2 * enclose, tech.ACTIV_AREA / HEIGHT]
    if kind == "ptap":
        grow = tech.PSD_ENCLOSE_PACTIV_PWELL
        lengths += [tech.PSD_WIDTH - 2 * grow, tech.PSD_AREA / (HEIGHT + 2 * grow) - 2 * grow]
    else:
        lengths.append(tech.NW_WIDTH - 2 * tech.NW_ENCLOSE_NTAP)
    return grid_up(max(lengths))


def tap_row(name, kind, length, net=None):
    """A ptap row in its pSD or an ntap row in its NWell, `length` µm of Activ long, with a Metal1 pin of `net`."""
    check_kind(kind)
    size = check_size("length", length, least_length(kind))
    if size > LONGEST + 1e-9:
        raise ValueError(f"length = {shown(length)} µm is over the {LONGEST:g} µm that a tap row draws "
                         f"(the generator's own bound)")
    if net is None:
        net = NETS[kind]
    check_names(name=name, net=net)

    cell = gdstk.Cell(name)
    tie, bar = row(cell, kind, 0.0, size, HEIGHT)

    # an ntap stands in a well of its own, at least NW.a wide
    if kind == "ntap":
        grow = tech.NW_ENCLOSE_NTAP
        rect(cell, "NWell", tie[0] - grow, tie[1] - grow, tie[2] + grow, tie[3] + grow)

    # a short bar grows to M1.d, centred on its contacts
    width, height = bar[2] - bar[0], bar[3] - bar[1]
    shortest = grid_up(tech.M1_AREA / height)
    if width < shortest - 1e-9:
        grow = grid_up((shortest - width) / 2)
        bar = rect(cell, "Metal1", tech.snap(bar[0] - grow), bar[1], tech.snap(bar[2] + grow), bar[3])

    pin(cell, net, "Metal1", bar)
    return Cell(layout=cell, netlist=Subckt(name, [net]), ports={net: ("Metal1", bar)})

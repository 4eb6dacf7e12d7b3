import math
import numbers
from dataclasses import dataclass, replace
from fractions import Fraction

import gdstk

from birch_lattice import tech
from birch_lattice.devices.mos import (BUS, MODELS, check_count, check_gate, contact_row, diffusion_lengths,
                                       instance_line, is_number, nearest_words, row_bound, shown,
                                       strip_geometry)
from birch_lattice.devices import tap
from birch_lattice.layout import Cell, centred, part_name, pin, rect
from birch_lattice.netlist import NAME, Subckt
from birch_lattice.primitives.guard_ring import guard_ring, margin, least_width
from birch_lattice.primitives.wiring import stripped

BODY = {"nmos": "VSS", "pmos": "VDD"}
PAIR_PORTS = ("DA", "DB", "GA", "GB", "S")
MIRROR_PORTS = ("DA", "DB", "G", "S")

# Metal3 buses of the pair's upper row from the row outwards; the lower row has them with A and B exchanged
PAIR_LEVELS = ("GA", "GB", "DA", "DB")
MIRROR_LEVELS = ("G", "DA", "DB")

STRAP_HALF = round(tech.CONT_SIZE / 2 + tech.POLY_ENCLOSE_CONT, 6)
BAR_HALF = round(tech.VIA_SIZE / 2 + tech.M1_ENDCAP_VIA1, 6)
PAD_HALF = round(tech.VIA_SIZE / 2 + tech.M1_ENCLOSE_VIA1, 6)
STUB_HALF = round(tech.MN_WIDTH / 2, 6)
STUB_END = round(tech.VIA_SIZE / 2 + tech.MN_ENDCAP_VIA, 6)
TIE_HEIGHT = round(tech.CONT_SIZE + 2 * tech.ACTIV_ENCLOSE_CONT, 6)

# each row holds half of each device's fingers, in units of an even count
PAIR_FINGERS = range(4, tech.ROW_MAX_FINGERS + 1, 4)

# a mirror unit is two fingers, and the row holds at least one unit of each device
MIRROR_UNITS = range(1, tech.ROW_MAX_FINGERS // 2)

# a B unit count this close to a whole number is taken as whole, so that a float ratio of 1/3 draws at units = 6
WHOLE = 1e-9


# arguments

def check_name(name):
    if not isinstance(name, str) or not NAME.match(name):
        raise ValueError(f"name must be a SPICE name, got {name!r}")


def check_kind(kind):
    if kind not in MODELS:
        raise ValueError(f"kind must be one of {sorted(MODELS)}, got {kind!r}")


def check_fingers(fingers):
    count = check_count("fingers", fingers, PAIR_FINGERS)
    if count > tech.ROW_MAX_FINGERS:
        raise row_bound("fingers", fingers, count, PAIR_FINGERS)
    if count % 4:
        reason = ""
        if count == 2:
            reason = " (a device of one unit cannot share the other's centroid over two rows)"
        raise ValueError(f"fingers = {shown(fingers)} per device cannot be split into two-finger units that share "
                         f"a centroid over two rows{reason}; {nearest_words(count, PAIR_FINGERS)}")
    return count


def check_pair(name, kind, finger_width, length, fingers):
    """Finger width, gate length and fingers a device as float, float and int."""
    check_name(name)
    check_kind(kind)
    finger_width, length = check_gate(kind, "finger_width", finger_width, length)
    return finger_width, length, check_fingers(fingers)


def check_mirror(name, kind, finger_width, length, units, ratio):
    """Finger width, gate length and the unit counts of A and B."""
    check_name(name)
    check_kind(kind)
    finger_width, length = check_gate(kind, "finger_width", finger_width, length)
    return finger_width, length, *mirror_counts(units, ratio)


# arrangements

def pair_arrangement(fingers):
    """The devices' units along the upper and the lower row of the pair, and the fingers of one unit."""
    fingers = check_fingers(fingers)
    if fingers % 8:
        return ("AB", "BA"), fingers // 2
    return ("ABBA", "BAAB"), fingers // 4


def mirror_draws(count_a, count_b):
    """Whether one palindromic row of two-finger units holds A and B."""
    if count_a < 1 or count_b < 1 or count_a % 2 and count_b % 2:
        return False
    return 2 * (count_a + count_b) <= tech.ROW_MAX_FINGERS


def whole(value):
    if isinstance(value, numbers.Integral):
        return int(value)
    try:
        if math.isfinite(value) and abs(value - round(value)) <= WHOLE:
            return int(round(value))
    except OverflowError:
        pass
    return None


def good_units(units):
    return isinstance(units, numbers.Integral) and not isinstance(units, bool) and units >= 1


def good_ratio(ratio):
    return is_number(ratio) and ratio > 0


def mirror_hint(units, ratio):
    """The nearest unit counts that draw at `ratio` and the nearest ratios at `units`, where these can be told."""
    hints = []
    if good_ratio(ratio) and is_number(units):
        counts = [count for count in MIRROR_UNITS if mirror_draws(count, whole(count * ratio) or 0)]
        hints.append(nearest_words(units, counts, "unit count", f" at ratio = {shown(ratio)}"))
    if good_units(units) and is_number(ratio):
        ratios = [Fraction(count, int(units)) for count in MIRROR_UNITS if mirror_draws(int(units), count)]
        hints.append(nearest_words(ratio, ratios, "ratio", f" at units = {shown(units)}"))
    return "; " + ", and ".join(hints) if hints else ""


def mirror_counts(units, ratio):
    """The unit counts of A and B, refused unless one palindromic row holds them."""
    if not good_units(units):
        raise ValueError(f"units must be a whole positive number, got {shown(units)}{mirror_hint(units, ratio)}")
    if not good_ratio(ratio):
        raise ValueError(f"ratio must be a positive number, got {shown(ratio)}{mirror_hint(units, ratio)}")
    count_a = int(units)
    product = count_a * ratio
    given = f"units = {shown(units)} and ratio = {shown(ratio)}"

    real_fingers = 2 * (count_a + product)
    if real_fingers > tech.ROW_MAX_FINGERS:
        shown_fingers = whole(real_fingers) or shown(real_fingers)
        raise ValueError(f"{given} put {shown_fingers} real fingers in one row, above the "
                         f"{tech.ROW_MAX_FINGERS} that a row holds (the generators' own bound)"
                         f"{mirror_hint(units, ratio)}")

    count_b = whole(product)
    if count_b is None or count_b < 1:
        raise ValueError(f"{given} give {float(product):g} units of B, not a whole positive number"
                         f"{mirror_hint(units, ratio)}")
    if count_a % 2 and count_b % 2:
        raise ValueError(f"{given} give {count_a} and {count_b} units, both odd, which no palindromic row can "
                         f"hold{mirror_hint(units, ratio)}")
    return count_a, count_b


def mirror_arrangement(units, ratio=1):
    """The devices' units along the mirror's row: a palindrome with the scarcer device spread as evenly as it goes."""
    counts = dict(zip("AB", mirror_counts(units, ratio)))
    odd = [letter for letter, count in counts.items() if count % 2]

    # the scarcer letter of the half row goes at the middles of equal stretches, B on a tie
    half = {letter: count // 2 for letter, count in counts.items()}
    size = half["A"] + half["B"]
    scarce = "A" if half["A"] < half["B"] else "B"
    common = "B" if scarce == "A" else "A"
    places = {math.floor((index + 0.5) * size / half[scarce]) for index in range(half[scarce])}
    left = "".join(scarce if position in places else common for position in range(size))
    return left + "".join(odd) + left[::-1]


# netlists

def pair_netlist(name, kind, finger_width, length, fingers):
    """The pair's subcircuit, with finger_width and length in µm and `fingers` fingers a device."""
    finger_width, length, fingers = check_pair(name, kind, finger_width, length, fingers)
    (upper, _), unit_fingers = pair_arrangement(fingers)
    body = BODY[kind]
    subckt = Subckt(name, [*PAIR_PORTS, body])
    for device in "AB":
        for index in range(1, len(upper) + 1):
            subckt.add(instance_line(f"X{device}{index}", kind, f"D{device}", f"G{device}", "S", body,
                                     finger_width, length, unit_fingers))
    for index in range(1, 5):
        subckt.add(instance_line(f"XDUMMY{index}", kind, "S", body, "S", body, finger_width, length))
    return subckt


def mirror_netlist(name, kind, finger_width, length, units, ratio=1):
    """The mirror's subcircuit, with finger_width and length in µm."""
    finger_width, length, count_a, count_b = check_mirror(name, kind, finger_width, length, units, ratio)
    body = BODY[kind]
    subckt = Subckt(name, [*MIRROR_PORTS, body])
    for device, count in (("A", count_a), ("B", count_b)):
        for index in range(1, count + 1):
            subckt.add(instance_line(f"X{device}{index}", kind, f"D{device}", "G", "S", body, finger_width, length,
                                     2))
    for index in (1, 2):
        subckt.add(instance_line(f"XDUMMY{index}", kind, "S", body, "S", body, finger_width, length))
    return subckt


# row geometry

@dataclass
class Row:
    """Placement of one row of fingers, in a frame whose Activ runs from (0, 0) to (activ_length, width)."""
    width: float
    length: float
    sequence: str
    unit_fingers: int
    activ_length: float
    gate_x: list
    diffusion_x: list
    strip: float
    strip_low: float
    strip_high: float
    cont_centres: list
    via_centres: list
    gate_y: float
    first_bus: float
    head_low: float
    head_high: float
    tie_top: float

    @property
    def axis(self):
        return tech.snap(self.tie_top - TIE_HEIGHT / 2)

    def boundary(self, unit):
        """Index of the S diffusion left of a unit."""
        return unit * self.unit_fingers + 1

    def drains(self, unit):
        first = self.boundary(unit)
        return list(range(first + 1, first + self.unit_fingers, 2))

    def strap(self, first, last):
        """Span of the gate strap over the real fingers of units `first` to `last`."""
        return self.gate_x[self.boundary(first)], tech.snap(self.gate_x[self.boundary(last + 1) - 1] + self.length)

    def mirrored(self, span):
        return tech.snap(self.activ_length - span[1]), tech.snap(self.activ_length - span[0])

    def bus(self, level):
        low = tech.snap(self.first_bus + level * (BUS + tech.MN_SPACE))
        return low, tech.snap(low + BUS)


def up(value):
    return tech.snap(math.ceil(value / tech.GRID - 1e-6) * tech.GRID)


def down(value):
    return tech.snap(math.floor(value / tech.GRID + 1e-6) * tech.GRID)


def plan_row(kind, width, length, sequence, unit_fingers):
    end, inner = diffusion_lengths()
    pitch = length + inner
    total = len(sequence) * unit_fingers + 2
    activ_length = tech.snap(2 * end + total * length + (total - 1) * inner)
    gate_x = [tech.snap(end + index * pitch) for index in range(total)]
    edge = tech.ACTIV_ENCLOSE_CONT + tech.CONT_SIZE / 2
    diffusion_x = [tech.snap(value) for value in
                   [edge] + [x + length + inner / 2 for x in gate_x[:-1]] + [activ_length - edge]]
    strip, strip_low, strip_high, cont_centres, via_centres = strip_geometry(width)

    # the gate bars and their Via1 pads keep clear of the strips on Metal1 and of the S stubs' ends on Metal2
    via_low = via_centres[0] - tech.VIA_SIZE / 2
    via_high = via_centres[-1] + tech.VIA_SIZE / 2
    gate_y = up(max(strip_high + tech.M1_SPACE + BAR_HALF,
                    via_high + tech.MN_ENDCAP_VIA + tech.MN_SPACE + STUB_END,
                    width + tech.POLY_ENDCAP + STRAP_HALF,
                    width + tech.POLY_CONT_SPACE_ACTIV + tech.CONT_SIZE / 2))
    first_bus = tech.snap(gate_y + STUB_END + tech.MN_SPACE)

    head_high = min(-tech.POLY_ENDCAP, strip_low - tech.M1_SPACE + tech.POLY_ENCLOSE_CONT)
    head_low = head_high - 2 * STRAP_HALF

    tie_top = min(-tech.ACTIV_SPACE, head_low - tech.POLY_SPACE_ACTIV,
                  strip_low - tech.M1_SPACE + tech.ACTIV_ENCLOSE_CONT,
                  head_low + tech.POLY_ENCLOSE_CONT - tech.M1_SPACE - tech.ACTIV_ENCLOSE_CONT,
                  via_low - tech.MN_ENDCAP_VIA - tech.MN_SPACE)
    if kind == "nmos":
        tie_top = min(tie_top, -tech.PSD_SPACE_NGATE - tech.PSD_ENCLOSE_PACTIV_PWELL)
    else:
        tie_top = min(tie_top, -tech.PSD_ENCLOSE_PGATE - tech.PSD_SPACE_NACTIV_NWELL)

    return Row(width=width, length=length, sequence=sequence, unit_fingers=unit_fingers,
               activ_length=activ_length, gate_x=gate_x, diffusion_x=diffusion_x, strip=strip,
               strip_low=strip_low, strip_high=strip_high, cont_centres=cont_centres, via_centres=via_centres,
               gate_y=gate_y, first_bus=first_bus, head_low=tech.snap(head_low), head_high=tech.snap(head_high),
               tie_top=down(tie_top))


class Frame:
    """Draws a row's shapes with its tie row's centre line at y = 0, the row above it or, flipped, below."""

    def __init__(self, cell, row, flip):
        self.cell = cell
        self.row = row
        self.flip = flip

    def y(self, value):
        value = tech.snap(value - self.row.axis)
        return -value if self.flip else value

    def rect(self, name, x0, y0, x1, y1):
        low, high = sorted((self.y(y0), self.y(y1)))
        return rect(self.cell, name, x0, low, x1, high)


def square(frame, name, x, y, size):
    x0, x1 = centred(x, size)
    y0, y1 = centred(y, size)
    return frame.rect(name, x0, y0, x1, y1)


def gate_bar(strap, pad, others):
    """Metal1 bar over a strap's contacts out to its Via1 pad, clear of the other units' pads."""
    reach = PAD_HALF + tech.M1_SPACE + tech.M1_ENDCAP_CONT
    low = strap[0] + tech.POLY_ENCLOSE_CONT
    high = strap[1] - tech.POLY_ENCLOSE_CONT
    for other in others:
        if other < strap[0]:
            low = max(low, other + reach)
        elif other > strap[1]:
            high = min(high, other - reach)
    centres = contact_row(low, high, tech.CONT_SIZE, tech.CONT_SPACE, 0)
    if not centres:
        raise ValueError(f"a gate strap from {strap[0]} to {strap[1]} um holds no contact")
    reach_cont = tech.CONT_SIZE / 2 + tech.M1_ENDCAP_CONT
    x0 = tech.snap(min(pad - PAD_HALF, centres[0] - reach_cont))
    x1 = tech.snap(max(pad + PAD_HALF, centres[-1] + reach_cont))
    return centres, (x0, x1)


def draw_gate(frame, row, strap, centres, bar, pads):
    gate_y = row.gate_y
    frame.rect("GatPoly", strap[0], gate_y - STRAP_HALF, strap[1], gate_y + STRAP_HALF)
    for centre in centres:
        square(frame, "Cont", centre, gate_y, tech.CONT_SIZE)
    frame.rect("Metal1", bar[0], gate_y - BAR_HALF, bar[1], gate_y + BAR_HALF)
    for pad in pads:
        square(frame, "Via1", pad, gate_y, tech.VIA_SIZE)


def stub(frame, row, x, bottom, level):
    """Metal2 from `bottom` up to a bus, with its Via2."""
    low, high = row.bus(level)
    middle = tech.snap((low + high) / 2)
    frame.rect("Metal2", x - STUB_HALF, bottom, x + STUB_HALF, middle + STUB_END)
    square(frame, "Via2", x, middle, tech.VIA_SIZE)


def draw_row(cell, kind, row, levels, nets, flip, straps):
    """One row of fingers with its dummies, gates, strips and stubs; the Metal3 buses are the caller's.

    `nets` gives each device letter its drain net and gate net, and `straps` lists each gate strap as
    (unit, strap span, contact centres, bar span, pad centres), where the unit names the gate's device.
    """
    frame = Frame(cell, row, flip)
    width, length = row.width, row.length
    frame.rect("Activ", 0, 0, row.activ_length, width)

    # fingers
    gate_top = row.gate_y + STRAP_HALF
    for x in row.gate_x[1:-1]:
        frame.rect("GatPoly", x, -tech.POLY_ENDCAP, x + length, gate_top)
    for x in (row.gate_x[0], row.gate_x[-1]):
        frame.rect("GatPoly", x, row.head_low, x + length, width + tech.POLY_ENDCAP)

    # gate straps, bars and stubs
    for unit, strap, centres, bar, pads in straps:
        draw_gate(frame, row, strap, centres, bar, pads)
        gate_net = nets[row.sequence[unit]][1]
        for pad in pads:
            stub(frame, row, pad, row.gate_y - STUB_END, levels.index(gate_net))

    # dummy heads, the right one the mirror image of the left
    head = centred(row.gate_x[0] + length / 2, 2 * STRAP_HALF)
    cont_x0 = tech.snap(head[0] + tech.POLY_ENCLOSE_CONT)
    contact = (cont_x0, tech.snap(cont_x0 + tech.CONT_SIZE))
    link = (tech.snap(contact[0] - tech.M1_ENDCAP_CONT), tech.snap(contact[1] + tech.M1_ENDCAP_CONT))
    tie_bar_low = row.tie_top - tech.ACTIV_ENCLOSE_CONT - tech.CONT_SIZE
    cont_low = row.head_low + tech.POLY_ENCLOSE_CONT
    cont_high = cont_low + tech.CONT_SIZE
    for spans in ((head, contact, link), [row.mirrored(span) for span in (head, contact, link)]):
        frame.rect("GatPoly", spans[0][0], row.head_low, spans[0][1], row.head_high)
        frame.rect("Cont", spans[1][0], cont_low, spans[1][1], cont_high)
        frame.rect("Metal1", spans[2][0], tie_bar_low, spans[2][1], cont_high)

    # source and drain strips
    drain_nets = {}
    for unit, device in enumerate(row.sequence):
        for index in row.drains(unit):
            drain_nets[index] = nets[device][0]
    via_low = row.via_centres[0] - tech.VIA_SIZE / 2
    via_high = row.via_centres[-1] + tech.VIA_SIZE / 2
    half = row.strip / 2
    for index, centre in enumerate(row.diffusion_x):
        frame.rect("Metal1", centre - half, row.strip_low, centre + half, row.strip_high)
        for y in row.cont_centres:
            square(frame, "Cont", centre, y, tech.CONT_SIZE)
        for y in row.via_centres:
            square(frame, "Via1", centre, y, tech.VIA_SIZE)
        if index in drain_nets:
            stub(frame, row, centre, via_low - tech.MN_ENDCAP_VIA, levels.index(drain_nets[index]))
        else:
            frame.rect("Metal2", centre - STUB_HALF, row.axis, centre + STUB_HALF, via_high + tech.MN_ENDCAP_VIA)

    # implant
    if kind == "pmos":
        frame.rect("pSD", -tech.PSD_ENCLOSE_PACTIV_NWELL, -tech.PSD_ENCLOSE_PGATE,
                   row.activ_length + tech.PSD_ENCLOSE_PACTIV_NWELL, width + tech.PSD_ENCLOSE_PGATE)


def pair_straps(row):
    """Each unit's own strap; the left half's pads sit on their units' left S, the right half's on the right S."""
    count = len(row.sequence)
    pads = []
    for unit in range(count):
        side = unit if unit < count // 2 else unit + 1
        pads.append(row.diffusion_x[row.boundary(side)])
    straps = []
    for unit in range(count // 2):
        strap = row.strap(unit, unit)
        centres, bar = gate_bar(strap, pads[unit], pads[:unit] + pads[unit + 1:])
        straps.append((unit, strap, centres, bar, [pads[unit]]))

    # the right half is the mirror image of the left, since contact rows centred half a step off the grid
    # would otherwise shift the same way on both sides
    for unit in range(count // 2, count):
        _, strap, centres, bar, (pad,) = straps[count - 1 - unit]
        centres = [tech.snap(row.activ_length - centre) for centre in reversed(centres)]
        straps.append((unit, row.mirrored(strap), centres, row.mirrored(bar), [tech.snap(row.activ_length - pad)]))
    return straps


def mirror_straps(row):
    """One strap over every real finger, with a pad on the S at each end."""
    count = len(row.sequence)
    strap = row.strap(0, count - 1)
    pads = [row.diffusion_x[row.boundary(0)], row.diffusion_x[row.boundary(count)]]
    centres = contact_row(strap[0], strap[1], tech.CONT_SIZE, tech.CONT_SPACE, tech.POLY_ENCLOSE_CONT)
    bar = (tech.snap(pads[0] - PAD_HALF), tech.snap(pads[1] + PAD_HALF))
    return [(0, strap, centres, bar, pads)]


# wells and ties

def well(cell, kind, row, low, high):
    if kind == "pmos":
        rect(cell, "NWell", -tech.NW_ENCLOSE_PACTIV, low, row.activ_length + tech.NW_ENCLOSE_PACTIV, high)


# the two calls

def common_centroid_pair(name, kind, finger_width, length, fingers):
    """Devices A and B of `fingers` fingers each, of finger_width by length µm, as two rows with end dummies.

    A multiple of 8 fingers draws ABBA over BAAB in units of fingers/4, and any other multiple of 4 draws AB over
    BA in units of fingers/2. The lower row is the upper one mirrored about the shared source bus and tie row with A
    and B exchanged, and each net's Metal3 buses of the two rows are joined by Metal4 verticals beyond both row
    ends.
    """
    finger_width, length, fingers = check_pair(name, kind, finger_width, length, fingers)
    subckt = pair_netlist(name, kind, finger_width, length, fingers)
    body = BODY[kind]
    (upper, lower), unit_fingers = pair_arrangement(fingers)
    row = plan_row(kind, finger_width, length, upper, unit_fingers)
    straps = pair_straps(row)
    cell = gdstk.Cell(name)

    swapped = {"A": "B", "B": "A"}
    nets = {device: (f"D{device}", f"G{device}") for device in "AB"}
    lower_levels = tuple(net[0] + swapped[net[1]] for net in PAIR_LEVELS)
    draw_row(cell, kind, row, PAIR_LEVELS, nets, False, straps)
    draw_row(cell, kind, replace(row, sequence=lower), lower_levels, nets, True, straps)

    # Metal4 verticals beyond both ends, the same distance out on each side
    pitch = tech.MN_WIDTH + tech.MN_SPACE
    offsets = {net: tech.snap(tech.MN_SPACE + STUB_HALF + index * pitch) for index, net in enumerate(PAIR_PORTS[:4])}
    reach = tech.snap(max(offsets.values()) + STUB_END)
    ports = {}
    for net in PAIR_PORTS[:4]:
        centres = []
        for level_list, flip in ((PAIR_LEVELS, False), (lower_levels, True)):
            low, high = row.bus(level_list.index(net))
            frame = Frame(cell, row, flip)
            box = frame.rect("Metal3", -reach, low, row.activ_length + reach, high)
            middle = tech.snap((box[1] + box[3]) / 2)
            centres.append(middle)
            if not flip:
                ports[net] = ("Metal3", box)
        for x in (-offsets[net], tech.snap(row.activ_length + offsets[net])):
            for middle in centres:
                x0, x1 = centred(x, tech.VIA_SIZE)
                y0, y1 = centred(middle, tech.VIA_SIZE)
                rect(cell, "Via3", x0, y0, x1, y1)
            rect(cell, "Metal4", x - STUB_HALF, min(centres) - STUB_END, x + STUB_HALF, max(centres) + STUB_END)

    # shared source bus and tie row
    _, tie_bar = tap.row(cell, tap.BODY[kind], 0, row.activ_length, TIE_HEIGHT / 2)
    source = rect(cell, "Metal2", 0, -TIE_HEIGHT / 2, row.activ_length, TIE_HEIGHT / 2)
    ports["S"] = ("Metal2", source)
    ports[body] = ("Metal1", tie_bar)

    top = tech.snap(finger_width - row.axis + tech.NW_ENCLOSE_PACTIV)
    well(cell, kind, row, -top, top)

    for net, (metal, box) in ports.items():
        pin(cell, net, metal, box)
    return Cell(layout=cell, netlist=subckt, ports={net: ports[net] for net in subckt.ports})


def interdigitated_mirror(name, kind, finger_width, length, units, ratio=1):
    """Devices A and B of `units` and ratio·units units, of finger_width by length µm, in one palindromic row.

    A and B share gate G and source S. Each unit is two fingers about its own drain, units share their S
    diffusions, and a dummy finger sits at each row end. G is not joined to a drain. A ratio below 1 makes B
    the smaller device, so a 4:1 mirror is units = 4 and ratio = 1/4.
    """
    finger_width, length, _, _ = check_mirror(name, kind, finger_width, length, units, ratio)
    subckt = mirror_netlist(name, kind, finger_width, length, units, ratio)
    body = BODY[kind]
    row = plan_row(kind, finger_width, length, mirror_arrangement(units, ratio), 2)
    cell = gdstk.Cell(name)
    nets = {device: (f"D{device}", "G") for device in "AB"}
    draw_row(cell, kind, row, MIRROR_LEVELS, nets, False, mirror_straps(row))

    ports = {}
    frame = Frame(cell, row, False)
    for level, net in enumerate(MIRROR_LEVELS):
        low, high = row.bus(level)
        ports[net] = ("Metal3", frame.rect("Metal3", 0, low, row.activ_length, high))

    tie, tie_bar = tap.row(cell, tap.BODY[kind], 0, row.activ_length, TIE_HEIGHT / 2)
    ports["S"] = ("Metal2", rect(cell, "Metal2", 0, -TIE_HEIGHT / 2, row.activ_length, TIE_HEIGHT / 2))
    ports[body] = ("Metal1", tie_bar)
    well(cell, kind, row, tech.snap(tie[1] - tech.NW_ENCLOSE_NTAP),
         tech.snap(finger_width - row.axis + tech.NW_ENCLOSE_PACTIV))

    for net, (metal, box) in ports.items():
        pin(cell, net, metal, box)
    return Cell(layout=cell, netlist=subckt, ports={net: ports[net] for net in subckt.ports})


# examples

EXAMPLES = {
    "pair_small": dict(call="pair", kind="nmos", finger_width=1.0, length=0.13, fingers=8),
    "pair_input": dict(call="pair", kind="pmos", finger_width=4.0, length=0.13, fingers=24),
    "pair_input_ringed": dict(call="ringed", kind="pmos", finger_width=4.0, length=0.13, fingers=24),
    "mirror_equal": dict(call="mirror", kind="nmos", finger_width=2.0, length=0.5, units=4, ratio=1),
    "mirror_ratio": dict(call="mirror", kind="pmos", finger_width=5.0, length=0.5, units=2, ratio=2),
}


def ringed_pair(name, kind, finger_width, length, fingers):
    """A pmos pair of finger_width by length µm inside an n-well guard ring joined to its tie bar at both ends."""
    if kind != "pmos":
        raise ValueError(f"an n-well guard ring holds a pmos pair, got kind {kind!r}")
    finger_width, length, fingers = check_pair(name, kind, finger_width, length, fingers)
    pair = common_centroid_pair(f"{name}_pair", kind, finger_width, length, fingers)
    (x0, y0), (x1, y1) = pair.layout.bounding_box()
    inner = tuple(tech.snap(value) for value in (x0, y0, x1, y1))
    ring = guard_ring(f"{name}_ring", inner, "nwell")

    top = gdstk.Cell(name)
    top.add(gdstk.Reference(stripped(pair.layout, part_name(name, "core"))))
    top.add(gdstk.Reference(stripped(ring.layout, part_name(name, "guard"))))
    band = tech.snap(margin("nwell") + least_width("nwell") / 2)
    _, bar = pair.ports["VDD"]
    rect(top, "Metal1", inner[0] - band, bar[1], bar[0], bar[3])
    rect(top, "Metal1", bar[2], bar[1], inner[2] + band, bar[3])

    subckt = pair_netlist(name, kind, finger_width, length, fingers)
    for net, (metal, box) in pair.ports.items():
        pin(top, net, metal, box)
    return Cell(layout=top, netlist=subckt, ports=dict(pair.ports))


def example(name):
    options = dict(EXAMPLES[name])
    call = options.pop("call")
    if call == "pair":
        return common_centroid_pair(name, **options)
    if call == "ringed":
        return ringed_pair(name, **options)
    return interdigitated_mirror(name, **options)


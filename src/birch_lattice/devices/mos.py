import math
import numbers
from dataclasses import dataclass, field

import gdstk

from birch_lattice import tech
from birch_lattice.devices.tap import BODY, contact_row, row
from birch_lattice.layout import centred, check_size, decimal, rect, shown

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
GATE_SIDES = ("top", "both")
BUS = 0.30
LEAST_WIDTH = round(tech.CONT_SIZE + 2 * tech.ACTIV_ENCLOSE_CONT, 6)
KIT_LIMITS = "technology parameters of the SG13_dev PCell library"


@dataclass
class Device:
    cell: gdstk.Cell
    ports: dict = field(default_factory=dict)
    width: float = 0.0
    length: float = 0.0
    fingers: int = 1
    kind: str = "nmos"
    tie: tuple = None

    def bbox(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x0, y0, x1, y1


def check_gate(kind, width_name, width, length):
    """Finger width and gate length as floats, each within the kit's range for the device."""
    model = MODELS[kind]
    sizes = []
    for argument, value, least, most, what in ((width_name, width, LEAST_WIDTH, tech.MOS_MAX_WIDTH, "gate width"),
                                               ("length", length, tech.POLY_WIDTH, tech.MOS_MAX_LENGTH,
                                                "gate length")):
        size = check_size(argument, value, least)
        if size > most + 1e-9:
            raise ValueError(f"{argument} = {shown(value)} µm is above the kit's largest {model} {what} "
                             f"({most:g} µm, {KIT_LIMITS})")
        sizes.append(size)
    return sizes


def nearest(value, counts):
    """The counts that draw nearest to `value`: itself, or the next below and the next above."""
    counts = sorted(counts)
    equal = [count for count in counts if count == value]
    if equal:
        return equal
    below = [count for count in counts if count < value]
    above = [count for count in counts if count > value]
    return below[-1:] + above[:1]


def nearest_words(value, counts, noun="count", where=""):
    found = [shown(count) for count in nearest(value, counts)]
    if not found:
        return f"no {noun} draws{where}"
    if len(found) == 1:
        return f"the nearest {noun} that draws{where} is {found[0]}"
    return f"the nearest {noun}s that draw{where} are {found[0]} and {found[1]}"


def is_number(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        return False
    try:
        return math.isfinite(value)
    except OverflowError:
        return True


def check_count(argument, value, counts):
    """`value` as an int, refused unless it is a whole positive number, with the nearest of `counts` named."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        hint = f"; {nearest_words(value, counts)}" if is_number(value) else ""
        raise ValueError(f"{argument} must be a whole positive number, got {shown(value)}{hint}")
    return int(value)


def row_bound(argument, value, real_fingers, counts):
    """Refusal of a row of more real fingers than the generators draw."""
    return ValueError(f"{argument} = {shown(value)} puts {real_fingers} real fingers in one row, above the "
                      f"{tech.ROW_MAX_FINGERS} that a row holds (the generators' own bound); "
                      f"{nearest_words(value, counts)}")


def diffusion_lengths():
    end = tech.ACTIV_ENCLOSE_CONT + tech.CONT_SIZE + tech.ACTIV_CONT_SPACE_POLY
    inner = tech.CONT_SIZE + 2 * tech.ACTIV_CONT_SPACE_POLY
    return round(end, 6), round(inner, 6)


def strip_geometry(width):
    """Metal1 strip over one diffusion: its width, extent and cut centres."""
    strip = round(tech.VIA_SIZE + 2 * tech.M1_ENCLOSE_VIA1, 6)
    cont_centres = contact_row(0, width, tech.CONT_SIZE, tech.CONT_SPACE, tech.ACTIV_ENCLOSE_CONT)
    via_centres = contact_row(0, width, tech.VIA_SIZE, tech.VIA_SPACE, tech.M1_ENDCAP_VIA1 - tech.M1_ENCLOSE_VIA1)
    if not via_centres:
        via_centres = [tech.snap(width / 2)]
    low = min(cont_centres[0] - tech.CONT_SIZE / 2 - tech.M1_ENDCAP_CONT,
              via_centres[0] - tech.VIA_SIZE / 2 - tech.M1_ENDCAP_VIA1)
    high = max(cont_centres[-1] + tech.CONT_SIZE / 2 + tech.M1_ENDCAP_CONT,
               via_centres[-1] + tech.VIA_SIZE / 2 + tech.M1_ENDCAP_VIA1)

    # short strips are stretched about their middle to meet the Metal1 area rule
    shortest = math.ceil(tech.M1_AREA / strip / tech.GRID - 1e-6) * tech.GRID
    if high - low < shortest:
        grow = math.ceil((shortest - (high - low)) / 2 / tech.GRID - 1e-6) * tech.GRID
        low, high = low - grow, high + grow
    return strip, tech.snap(low), tech.snap(high), cont_centres, via_centres


def mos(name, kind, width, length, fingers=1, gate="top", dummies=False, body=True):
    """One MOS device of `fingers` fingers of `width` each on shared diffusion.

    Diffusions alternate S D S ..., both routed on Metal2 (D to a bus above
    the gate, S to a bus below). Dummy fingers, where asked for, sit at both
    ends with their gates on the body tie and their diffusions on the net of
    the real diffusion beside them.
    """
    if kind not in MODELS:
        raise ValueError(f"kind must be one of {sorted(MODELS)}, got {kind!r}")
    if gate not in GATE_SIDES:
        raise ValueError(f"gate must be one of {GATE_SIDES}, got {gate!r}")
    counts = range(1, tech.ROW_MAX_FINGERS + 1)
    count = check_count("fingers", fingers, counts)
    if count > tech.ROW_MAX_FINGERS:
        raise row_bound("fingers", fingers, count, counts)
    fingers = count
    if dummies and gate == "both":
        raise ValueError("dummy fingers need the bottom side free, so gate must be 'top'")
    if dummies and not body:
        raise ValueError("dummy fingers are tied to the body, so body must be True")
    width, length = check_gate(kind, "width", width, length)

    cell = gdstk.Cell(name)
    end, inner = diffusion_lengths()
    pitch = length + inner
    extra = 1 if dummies else 0
    total_fingers = fingers + 2 * extra
    activ_length = 2 * end + total_fingers * length + (total_fingers - 1) * inner
    rect(cell, "Activ", 0, 0, activ_length, width)

    # gate fingers
    gate_x = [end + index * pitch for index in range(total_fingers)]
    real_x = gate_x[extra:extra + fingers]
    dummy_x = [gate_x[0], gate_x[-1]] if dummies else []
    strip, strip_low, strip_high, cont_centres, via_centres = strip_geometry(width)
    strap_low = max(width + tech.POLY_ENDCAP, strip_high + tech.M1_SPACE - tech.POLY_ENCLOSE_CONT)
    strap_high = strap_low + tech.CONT_SIZE + 2 * tech.POLY_ENCLOSE_CONT
    bottom_high = min(-tech.POLY_ENDCAP, strip_low - tech.M1_SPACE + tech.POLY_ENCLOSE_CONT)
    bottom_low = bottom_high - (tech.CONT_SIZE + 2 * tech.POLY_ENCLOSE_CONT)
    for x in real_x:
        rect(cell, "GatPoly", x, bottom_low if gate == "both" else -tech.POLY_ENDCAP, x + length, strap_high)
    for x in dummy_x:
        rect(cell, "GatPoly", x, bottom_low, x + length, width + tech.POLY_ENDCAP)

    # gate straps and their contacts
    strap_width = tech.CONT_SIZE + 2 * tech.POLY_ENCLOSE_CONT
    strap_x0 = real_x[0]
    strap_x1 = real_x[-1] + length
    if strap_x1 - strap_x0 < strap_width:
        strap_x0, strap_x1 = centred((strap_x0 + strap_x1) / 2, strap_width)
    ports = {}
    straps = [(strap_low, strap_high, "G")]
    if gate == "both":
        straps.append((bottom_low, bottom_high, "G"))
    gate_bars = []
    for low, high, _ in straps:
        rect(cell, "GatPoly", strap_x0, low, strap_x1, high)
        centres = contact_row(strap_x0, strap_x1, tech.CONT_SIZE, tech.CONT_SPACE, tech.POLY_ENCLOSE_CONT)
        cont_low = low + tech.POLY_ENCLOSE_CONT
        for centre in centres:
            rect(cell, "Cont", centre - tech.CONT_SIZE / 2, cont_low, centre + tech.CONT_SIZE / 2, cont_low + tech.CONT_SIZE)
        bar_x0 = centres[0] - tech.CONT_SIZE / 2 - tech.M1_ENDCAP_CONT
        bar_x1 = centres[-1] + tech.CONT_SIZE / 2 + tech.M1_ENDCAP_CONT
        shortest = math.ceil(tech.M1_AREA / tech.CONT_SIZE / tech.GRID - 1e-6) * tech.GRID
        if bar_x1 - bar_x0 < shortest:
            grow = math.ceil((shortest - (bar_x1 - bar_x0)) / 2 / tech.GRID - 1e-6) * tech.GRID
            bar_x0, bar_x1 = bar_x0 - grow, bar_x1 + grow
        gate_bars.append(rect(cell, "Metal1", bar_x0, cont_low, bar_x1, cont_low + tech.CONT_SIZE))
    ports["G"] = ("Metal1", gate_bars[0])

    # dummy gate heads
    dummy_heads = []
    for x in dummy_x:
        head_x0, head_x1 = centred(x + length / 2, strap_width)
        rect(cell, "GatPoly", head_x0, bottom_low, head_x1, bottom_high)
        cont_x0 = head_x0 + tech.POLY_ENCLOSE_CONT
        cont_low = bottom_low + tech.POLY_ENCLOSE_CONT
        rect(cell, "Cont", cont_x0, cont_low, cont_x0 + tech.CONT_SIZE, cont_low + tech.CONT_SIZE)
        dummy_heads.append((cont_x0, cont_low))

    # source and drain strips
    edge = tech.ACTIV_ENCLOSE_CONT + tech.CONT_SIZE / 2
    diffusion_x = [edge] + [x + length + inner / 2 for x in gate_x[:-1]] + [activ_length - edge]
    via_low = via_centres[0] - tech.VIA_SIZE / 2
    via_high = via_centres[-1] + tech.VIA_SIZE / 2

    drain_bus_low = max(gate_bars[0][3], strap_high) + tech.MN_SPACE
    drain_bus = (0, drain_bus_low, activ_length, drain_bus_low + BUS)
    if gate == "both" or dummies:
        lowest = bottom_low
    else:
        lowest = min(-tech.POLY_ENDCAP, strip_low)
    source_bus_high = lowest - tech.MN_SPACE
    source_bus = (0, source_bus_high - BUS, activ_length, source_bus_high)

    for index, centre in enumerate(diffusion_x):
        # an outer dummy diffusion takes the net of the real diffusion beside it
        real = min(max(index - extra, 0), fingers)
        role = "S" if real % 2 == 0 else "D"
        rect(cell, "Metal1", centre - strip / 2, strip_low, centre + strip / 2, strip_high)
        for y in cont_centres:
            rect(cell, "Cont", centre - tech.CONT_SIZE / 2, y - tech.CONT_SIZE / 2, centre + tech.CONT_SIZE / 2, y + tech.CONT_SIZE / 2)
        for y in via_centres:
            rect(cell, "Via1", centre - tech.VIA_SIZE / 2, y - tech.VIA_SIZE / 2, centre + tech.VIA_SIZE / 2, y + tech.VIA_SIZE / 2)
        metal2 = tech.MN_WIDTH
        if role == "D":
            rect(cell, "Metal2", centre - metal2 / 2, via_low - tech.MN_ENDCAP_VIA, centre + metal2 / 2, drain_bus[1])
        else:
            rect(cell, "Metal2", centre - metal2 / 2, source_bus[3], centre + metal2 / 2, via_high + tech.MN_ENDCAP_VIA)
    ports["D"] = ("Metal2", rect(cell, "Metal2", *drain_bus))
    ports["S"] = ("Metal2", rect(cell, "Metal2", *source_bus))

    # implants and well
    if kind == "pmos":
        rect(cell, "pSD", -tech.PSD_ENCLOSE_PACTIV_NWELL, -tech.PSD_ENCLOSE_PGATE,
             activ_length + tech.PSD_ENCLOSE_PACTIV_NWELL, width + tech.PSD_ENCLOSE_PGATE)

    # body tie row
    if body:
        tie_top = min(-tech.ACTIV_SPACE, lowest - tech.POLY_SPACE_ACTIV,
                      strip_low - tech.M1_SPACE + tech.ACTIV_ENCLOSE_CONT)
        if kind == "nmos":
            tie_top = min(tie_top, -tech.PSD_SPACE_NGATE - tech.PSD_ENCLOSE_PACTIV_PWELL)
        else:
            tie_top = min(tie_top, -tech.PSD_ENCLOSE_PGATE - tech.PSD_SPACE_NACTIV_NWELL)
        if dummy_heads or gate == "both":
            bar_bottom = bottom_low + tech.POLY_ENCLOSE_CONT
            tie_top = min(tie_top, bar_bottom - tech.M1_SPACE - tech.ACTIV_ENCLOSE_CONT)
        tie_top = math.floor(tie_top / tech.GRID + 1e-6) * tech.GRID
        tie, tie_bar = row(cell, BODY[kind], 0, activ_length, tie_top)
        # the endcaps of the head contact lie along the channel, so the top edge can stay flush
        for cont_x0, head_low in dummy_heads:
            rect(cell, "Metal1", cont_x0 - tech.M1_ENDCAP_CONT, tie_bar[1],
                 cont_x0 + tech.CONT_SIZE + tech.M1_ENDCAP_CONT, head_low + tech.CONT_SIZE)
        ports["B"] = ("Metal1", tie_bar)

    if kind == "pmos":
        low = (tie[1] - tech.NW_ENCLOSE_NTAP) if body else -tech.NW_ENCLOSE_PACTIV
        rect(cell, "NWell", -tech.NW_ENCLOSE_PACTIV, low, activ_length + tech.NW_ENCLOSE_PACTIV,
             width + tech.NW_ENCLOSE_PACTIV)

    return Device(cell=cell, ports=ports, width=width, length=length, fingers=fingers, kind=kind,
                  tie=tie if body else None)


def instance_line(name, kind, drain, gate, source, body, width, length, fingers=1):
    """SPICE line of one device, written from the parameters alone."""
    if kind not in MODELS:
        raise ValueError(f"kind must be one of {sorted(MODELS)}, got {kind!r}")
    if isinstance(fingers, bool) or not isinstance(fingers, numbers.Integral) or fingers < 1:
        raise ValueError(f"fingers must be a whole number of at least 1, got {shown(fingers)}")
    fingers = int(fingers)
    sizes = []
    for label, value in (("width", width), ("length", length)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not value > 0:
            raise ValueError(f"{label} must be positive, got {shown(value)}")
        sizes.append(decimal(value))
    width, length = sizes
    if not name.upper().startswith("X"):
        raise ValueError(f"device instance {name} must start with X, the kit's devices are subcircuits")
    total = round(width * fingers, 6)
    return f"{name} {drain} {gate} {source} {body} {MODELS[kind]} w={total:g}u l={length:g}u ng={fingers}"


def dummy_lines(name, kind, drain, source, body, width, length, fingers):
    """The end dummies of a device drawn with dummies=True.

    Each dummy's gate is on the body and both its diffusions on the net of the
    real diffusion beside it, which is the drain at the right end of an odd
    finger count.
    """
    if fingers % 2 == 0:
        return [instance_line(name, kind, source, body, source, body, width, length, fingers=2)]
    return [instance_line(name + "S", kind, source, body, source, body, width, length),
            instance_line(name + "D", kind, drain, body, drain, body, width, length)]

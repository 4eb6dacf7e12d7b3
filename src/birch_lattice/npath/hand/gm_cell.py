from dataclasses import dataclass

import numpy as np

from birch_lattice import tech
from birch_lattice.devices import rppd
from birch_lattice.npath import process
from birch_lattice.npath.hand.common import GRID, Row, engineering, positive

G_M = 2.5e-3
DESIGN_R_B = 710.0
HEADROOM_MIN = 0.05
WINDOW_MIN = 0.04
DRIFT_MAX = 0.015
CURRENT_BUDGET = 3e-3
GM_CELLS = 4

# the response bench's tones: 2 mV each on a 10 MHz grid out to 300 MHz, Schroeder phases
TONE_AMPLITUDE = 2e-3
TONE_GRID = 10e6
TONE_SPAN = 400e6

# degeneration resistor, in metres, ohms and the kit's rppd model terms
RPPD_WIDTH = 2e-6
RPPD_WIDTH_OFFSET = 0.006e-6
RPPD_CONTACT = 35e-6
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
RPPD_TC1_CONTACT = -950e-6
RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
CORNER_RES = {"tt": "typ", "ff": "bcs", "ss": "wcs", "ss_cold": "wcs"}
NOMINAL_TEMPERATURE = 27.0
SHORTEST_RPPD = tech.RPPD_LENGTH * 1e-6
LONGEST_RPPD = rppd.MAXIMUM * 1e-6


@dataclass(frozen=True)
class GmCell:
    g_m: float
    rppd_width: float
    rppd_length: float
    r_s: float


def rppd_resistance(width, length, corner="tt"):
    """Resistance of a straight rppd as the kit models it: body plus one contact term at each head."""
    width = positive("rppd width", width)
    length = positive("rppd length", length)
    setting = process.corner(corner)
    delta = setting.temperature - NOMINAL_TEMPERATURE
    body = RPPD_SHEET[CORNER_RES[corner]] * length / (width + RPPD_WIDTH_OFFSET)
    contact = RPPD_CONTACT / width
    return body * (1 + RPPD_TC1 * delta + RPPD_TC2 * delta ** 2) + 2 * contact * (1 + RPPD_TC1_CONTACT * delta)


def source_conductance(points, r_s):
    """Total conductance at one source node of the differential half circuit."""
    input_device, tail = points["input"], points["tail"]
    return input_device.gm + input_device.gmb + input_device.gds + 2 / r_s + tail.gds


def cell_gm(r_s, corner="tt"):
    """G_m of the degenerated pair: the current into one output per volt on one input in antiphase."""
    points = process.gm_cell(corner)
    return points["input"].gm * (2 / r_s + points["tail"].gds) / source_conductance(points, r_s)


def degeneration(g_m=G_M, corner="tt"):
    """R_S between the two sources that gives g_m."""
    g_m = positive("g_m", g_m)
    points = process.gm_cell(corner)
    device, tail = points["input"], points["tail"]
    if g_m >= device.gm:
        raise ValueError(f"G_m = {g_m * 1e3:.3g} mS needs more than the input pair's own "
                         f"{device.gm * 1e3:.3g} mS at {corner}")
    conductance = (g_m * (device.gm + device.gmb + device.gds + tail.gds) - device.gm * tail.gds) / (device.gm - g_m)
    return 2 / conductance


def rppd_span(width):
    """Resistance at tt of the shortest and the longest rppd of this width that the generator draws."""
    return rppd_resistance(width, SHORTEST_RPPD), rppd_resistance(width, LONGEST_RPPD)


def rppd_length(resistance, width, name):
    """Length on the grid of an rppd of the given width that has `resistance` at tt."""
    body = (resistance - 2 * RPPD_CONTACT / width) * (width + RPPD_WIDTH_OFFSET) / RPPD_SHEET["typ"]
    low, high = rppd_span(width)

    # the ends of the span, turned into G_m and back, come out a few ulp past the lengths they came from
    if abs(body - SHORTEST_RPPD) <= 1e-9 * SHORTEST_RPPD:
        body = SHORTEST_RPPD
    if abs(body - LONGEST_RPPD) <= 1e-9 * LONGEST_RPPD:
        body = LONGEST_RPPD
    if body < SHORTEST_RPPD:
        raise ValueError(f"{name} = {resistance:.0f} ohm is below the shortest {width * 1e6:g} um wide rppd "
                         f"({low:.1f} ohm)")
    if body > LONGEST_RPPD:
        raise ValueError(f"{name} = {resistance:.0f} ohm is above the longest {width * 1e6:g} um wide rppd "
                         f"({high:.0f} ohm)")
    return round(body / GRID) * GRID


def g_m_span():
    """G_m at tt of the cell with the longest and with the shortest degeneration rppd."""
    shortest, longest = rppd_span(RPPD_WIDTH)
    return cell_gm(longest), cell_gm(shortest)


def size_gm_cell(g_m=G_M):
    r_s = degeneration(g_m)
    width = RPPD_WIDTH
    length = rppd_length(r_s, width, f"R_S for G_m = {g_m * 1e3:.3g} mS")
    return GmCell(g_m=g_m, rppd_width=width, rppd_length=length, r_s=rppd_resistance(width, length))


def multitone_peak(amplitude=TONE_AMPLITUDE, grid=TONE_GRID, span=TONE_SPAN, points=20000):
    """Peak of the tones on one baseband input, all on one grid with Schroeder phases."""
    count = int(round(span / grid))
    time = np.arange(points) / (points * grid)
    total = np.zeros(points)
    for index in range(1, count + 1):
        total += amplitude * np.cos(2 * np.pi * index * grid * time - np.pi * index * (index - 1) / count)
    return float(np.max(np.abs(total)))


def cascode_source(points):
    """Drain of the copy of IBIAS: the two stacked diodes less the cascode's own V_GS."""
    return points["mirror"].vgs + points["stack"].vgs - points["cascode"].vgs


def headrooms(corner, v_cm=process.V_CM):
    """V_DS - V_DSsat of every device of the cell and the bias, common mode v_cm on the cell's pins."""
    vdd = process.corner(corner).vdd
    points = process.gm_cell(corner)
    copy_drain = cascode_source(points)
    reference_gate = vdd - points["reference"].vgs
    return {
        "sink": v_cm - points["sink"].vdsat,
        "tail": vdd - v_cm - points["input"].vgs - points["tail"].vdsat,
        "input": points["input"].vgs - points["input"].vdsat,
        "mirror": points["mirror"].vgs - points["mirror"].vdsat,
        "stack": points["stack"].vgs - points["stack"].vdsat,
        "mirror copy": copy_drain - points["mirror"].vdsat,
        "cascode": reference_gate - copy_drain - points["cascode"].vdsat,
        "reference": points["reference"].vgs - points["reference"].vdsat,
    }


def currents(corner):
    """Tail and sink current of one half, at the mirror's gate voltage instead of their own.

    Each device needs its own V_GS for I_T at its own V_DS (the table), and the
    mirror gives it the V_GS of the diode instead, so the current moves by
    g_m times the difference. The copy of IBIAS moves by g_ds times the offset
    of its drain from the diode's.
    """
    points = process.gm_cell(corner)
    mirror_drain = points["mirror"].vgs
    copy = 1 + points["mirror"].gds * (cascode_source(points) - mirror_drain) / process.BIAS_CURRENT
    sink = process.TAIL_CURRENT + points["sink"].gm * (points["mirror"].vgs - points["sink"].vgs)
    tail = (process.TAIL_CURRENT + points["tail"].gm * (points["reference"].vgs - points["tail"].vgs)) * copy
    return tail, sink, process.BIAS_CURRENT * copy


def drift(corner, r_b=DESIGN_R_B):
    tail, sink, _ = currents(corner)
    return (tail - sink) * r_b


def window(corner, r_b=DESIGN_R_B):
    """Common-mode range with every device saturated, less twice the drift and the multitone peak."""
    vdd = process.corner(corner).vdd
    points = process.gm_cell(corner)
    low = points["sink"].vdsat
    high = vdd - points["input"].vgs - points["tail"].vdsat
    return high - low - 2 * (abs(drift(corner, r_b)) + multitone_peak())


def supply_current(corner):
    """Current of four cells and the bias from VDD, with IBIAS."""
    tail, _, copy = currents(corner)
    return GM_CELLS * 2 * tail + copy + process.BIAS_CURRENT


def gate_capacitance(r_s, corner="tt"):
    """Capacitance of one input of a cell, less the part that its source follows."""
    points = process.gm_cell(corner)
    device = points["input"]
    follow = device.gm / source_conductance(points, r_s)
    return device.cgg + device.cgsol + device.cgdol - (device.cgs + device.cgsol) * follow


def output_capacitance(corner="tt"):
    """Capacitance of one output of a cell: the drains of the input device and the sink."""
    points = process.gm_cell(corner)
    return sum(point.cdd + point.cjd + point.cgdol for point in (points["input"], points["sink"]))


def node_capacitance(r_s, corner="tt"):
    """Fixed capacitance that one cell adds to one baseband node: one input gate and one output."""
    return gate_capacitance(r_s, corner) + output_capacitance(corner)


def output_conductance(corner, r_s):
    """Conductance at one output: the degenerated input device's drain and the sink."""
    points = process.gm_cell(corner)
    device = points["input"]
    source = 2 / r_s + points["tail"].gds
    return device.gds * source / source_conductance(points, r_s) + points["sink"].gds


def corner_r_s(corner, g_m=G_M):
    """The drawn degeneration resistor at a corner."""
    cell = size_gm_cell(g_m)
    return rppd_resistance(cell.rppd_width, cell.rppd_length, corner)


def cell_output(g_m=G_M, corner="tt"):
    return output_conductance(corner, corner_r_s(corner, g_m))


def gm_rows(cell):
    def geometry(role):
        return f"{role.fingers} fingers of {role.finger_width * 1e6:g} µm at {role.length * 1e6:g} µm"

    roles = process.ROLES
    rows = [
        Row("input pair", roles["input"].finger_width * roles["input"].fingers, "m",
            f"{geometry(roles['input'])}, PMOS", "V_SG leaves the tail its V_DSsat at ss_cold"),
        Row("half tails", roles["tail"].finger_width * roles["tail"].fingers, "m", geometry(roles["tail"]),
            f"mirror ratio {process.MIRROR_RATIO} from one {roles['reference'].fingers}-finger unit"),
        Row("sinks", roles["sink"].finger_width * roles["sink"].fingers, "m", geometry(roles["sink"]),
            f"mirror ratio {process.MIRROR_RATIO} from one {roles['mirror'].fingers}-finger unit"),
        Row("tail current I_T", process.TAIL_CURRENT, "A", "IBIAS · mirror ratio",
            f"IBIAS = {engineering(process.BIAS_CURRENT, 'A')}"),
        Row("degeneration R_S", cell.r_s, "Ω", "2/R_S from G_m = g_m(2/R_S + g_dt)/(g_m + g_mb + g_ds + 2/R_S + g_dt)",
            f"rppd {cell.rppd_width * 1e6:g} × {cell.rppd_length * 1e6:g} µm"),
        Row("multitone peak", multitone_peak(), "V",
            f"{int(round(TONE_SPAN / TONE_GRID))} tones of {TONE_AMPLITUDE * 1e3:g} mV, Schroeder phases"),
    ]
    for corner in process.CORNERS:
        r_s = rppd_resistance(cell.rppd_width, cell.rppd_length, corner)
        g_m = cell_gm(r_s, corner)
        rows.append(Row(f"G_m, {corner}", g_m, "S", "g_m(2/R_S + g_dt)/(g_m + g_mb + g_ds + 2/R_S + g_dt)",
                        f"{100 * (g_m / cell.g_m - 1):+.1f} % from {cell.g_m * 1e3:g} mS, R_S = {r_s:.0f} Ω"))
    for corner in process.CORNERS:
        margins = headrooms(corner)
        device = min(margins, key=margins.get)
        rows.append(Row(f"headroom, {corner}", margins[device], "V", "least V_DS − V_DSsat at V_CM",
                        f"{device}; {1e3 * (margins[device] - HEADROOM_MIN):+.0f} mV over {HEADROOM_MIN * 1e3:g} mV"))
    for corner in process.CORNERS:
        value = window(corner)
        rows.append(Row(f"common-mode window, {corner}", value, "V",
                        "V_DD − V_SG − V_DSsat,tail − V_DSsat,sink − 2(|drift| + peak)",
                        f"{1e3 * (value - WINDOW_MIN):+.0f} mV over {WINDOW_MIN * 1e3:g} mV"))
    for corner in process.CORNERS:
        value = drift(corner)
        rows.append(Row(f"common-mode drift, {corner}", value, "V", "(I_tail − I_sink)·R_B, each off its mirror by g_m·ΔV_GS",
                        f"{1e3 * (DRIFT_MAX - abs(value)):.1f} mV inside ±{DRIFT_MAX * 1e3:g} mV"))
    for corner in process.CORNERS:
        value = supply_current(corner)
        rows.append(Row(f"supply current, {corner}", value, "A", "4 cells · 2 I_tail + 2 IBIAS",
                        f"{1e6 * (CURRENT_BUDGET - value):.0f} µA under {CURRENT_BUDGET * 1e3:g} mA"))
    return rows

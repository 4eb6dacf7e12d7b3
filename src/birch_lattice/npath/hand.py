import math
from dataclasses import dataclass

import numpy as np

from birch_lattice import tech
from birch_lattice.devices import mos
from birch_lattice.npath import process

F_LO = 1e9
C_RF = 45e-15
RF_LOAD = 20e-15
TAU_MAX = 25e-12
DESIGN_CORNER = "ss_cold"
SWITCHES = 4

# The switch is sized for 75 % of the R_on·C_RF limit. The rest covers the hand
# model's error away from its 2 µm reference finger, contact and wiring
# resistance in the extracted netlist, and RF wiring beyond the 45 fF estimate.
TAU_HEADROOM = 0.25

# switch layout, in metres
GRID = tech.GRID * 1e-6
MIN_FINGER_WIDTH = (tech.CONT_SIZE + 2 * tech.ACTIV_ENCLOSE_CONT) * 1e-6
FINGER_STEP = 0.1e-6
INNER_DIFFUSION = mos.diffusion_lengths()[1] * 1e-6
SWITCH_FINGERS = 2


@dataclass(frozen=True)
class Row:
    quantity: str
    value: float
    unit: str
    equation: str
    margin: str = ""


@dataclass(frozen=True)
class Switch:
    finger_width: float
    length: float
    fingers: int
    r_on: float
    tau: float
    bank_cap: float

    @property
    def width(self):
        return self.finger_width * self.fingers


# input checks

def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return float(value)


def _on_grid(name, value):
    if not tech.on_grid(value * 1e6):
        raise ValueError(f"{name} = {value * 1e6:.6g} um is off the {GRID * 1e9:g} nm grid")
    return value


def _length(length):
    length = _positive("length", length)
    if abs(length - process.LENGTH) > 1e-12:
        raise ValueError(f"length = {length * 1e6:.6g} um, but the constants in process.py "
                         f"hold only for L = {process.LENGTH * 1e6:g} um")
    return length


def _fingers(fingers):
    if isinstance(fingers, bool) or not isinstance(fingers, int):
        raise ValueError(f"fingers must be a whole number, got {fingers!r}")
    if fingers < 1:
        raise ValueError(f"a switch needs at least one finger, got {fingers}")
    if fingers % 2:
        raise ValueError(f"the switch is drawn S D S ... S, so fingers must be even, got {fingers}")
    return fingers


def _finger_width(finger_width):
    finger_width = _on_grid("finger width", _positive("finger width", finger_width))
    if finger_width < MIN_FINGER_WIDTH - GRID / 2:
        raise ValueError(f"finger width = {finger_width * 1e6:.6g} um is below the "
                         f"{MIN_FINGER_WIDTH * 1e6:g} um minimum")
    return finger_width


# switch

def switch_ron(width, length, corner):
    """On resistance of one switch in ohms, gate at vdd, source and drain at V_CM."""
    width = _on_grid("width", _positive("width", width))
    length = _length(length)
    setting = process.corner(corner)
    device = process.nmos(corner)

    overdrive = setting.vdd - process.V_CM - device.vth
    if overdrive <= 0:
        raise ValueError(f"the switch does not turn on at {corner}: overdrive {overdrive:.3f} V")
    return length / (device.mu_cox * width * overdrive)


def drain_geometry(finger_width, fingers):
    """Area and perimeter of the RF drain: fingers/2 inner diffusions, perimeter counted as the kit's pd."""
    finger_width = _finger_width(finger_width)
    fingers = _fingers(fingers)
    drains = fingers // 2
    return drains * finger_width * INNER_DIFFUSION, drains * 2 * (finger_width + INNER_DIFFUSION)


def switch_rf_cap(finger_width, fingers, corner):
    """Capacitance of one off switch at its drain, gate at 0 V, in farads."""
    area, perimeter = drain_geometry(finger_width, fingers)
    device = process.nmos(corner)
    width = finger_width * fingers

    junction = device.cj_area * area + device.cj_perimeter * perimeter + device.cj_gate_edge * width
    gate = device.c_overlap * width + device.c_fringe * finger_width
    return junction + gate


def switch_bank_rf_cap(finger_width, fingers, corner):
    """Capacitance that the four switches add to RF with every switch off, in farads."""
    return SWITCHES * switch_rf_cap(finger_width, fingers, corner)


def size_switch(c_rf=C_RF, tau_max=TAU_MAX, corner=DESIGN_CORNER, headroom=TAU_HEADROOM,
                fingers=SWITCH_FINGERS):
    """Smallest switch, in finger steps of 0.1 µm, with R_on·c_rf within (1 - headroom)·tau_max.

    Raises ValueError when the bank needed for that would not fit in c_rf beside the RF load.
    """
    c_rf = _positive("c_rf", c_rf)
    tau_max = _positive("tau_max", tau_max)
    fingers = _fingers(fingers)
    if not 0 <= headroom < 1:
        raise ValueError(f"headroom must lie in [0, 1), got {headroom!r}")
    if c_rf <= RF_LOAD:
        raise ValueError(f"c_rf = {c_rf * 1e15:.3g} fF leaves nothing beside the "
                         f"{RF_LOAD * 1e15:g} fF RF load")

    setting = process.corner(corner)
    device = process.nmos(corner)
    target = (1 - headroom) * tau_max
    overdrive = setting.vdd - process.V_CM - device.vth
    width = process.LENGTH * c_rf / (device.mu_cox * overdrive * target)
    steps = math.ceil(width / fingers / FINGER_STEP - 1e-9)
    finger_width = max(round(steps * FINGER_STEP / GRID) * GRID, MIN_FINGER_WIDTH)

    r_on = switch_ron(finger_width * fingers, process.LENGTH, corner)
    bank_cap = switch_bank_rf_cap(finger_width, fingers, corner)
    if bank_cap > c_rf - RF_LOAD:
        raise ValueError(
            f"R_on·C_RF <= {target * 1e12:.3g} ps needs {fingers} x {finger_width * 1e6:.3g} um "
            f"switches, whose bank of {bank_cap * 1e15:.3g} fF does not fit in c_rf = "
            f"{c_rf * 1e15:.3g} fF beside the {RF_LOAD * 1e15:g} fF load")
    return Switch(finger_width=finger_width, length=process.LENGTH, fingers=fingers,
                  r_on=r_on, tau=r_on * c_rf, bank_cap=bank_cap)


def switch_rows(switch, c_rf=C_RF, tau_max=TAU_MAX):
    target = (1 - TAU_HEADROOM) * tau_max
    rows = [
        Row("switch finger width", switch.finger_width, "m",
            f"smallest {FINGER_STEP * 1e6:g} µm step with R_on·C_RF <= {target * 1e12:g} ps at {DESIGN_CORNER}",
            f"W = {switch.width * 1e6:.3g} µm"),
        Row("switch fingers", switch.fingers, "",
            "S D S, one inner drain diffusion on RF", "least drain perimeter and fringe"),
        Row("switch length", switch.length, "m", "kit minimum"),
        Row("RF node capacitance C_RF", c_rf, "F", "load + switch bank + wiring",
            f"load {RF_LOAD * 1e15:g} fF"),
    ]

    for corner in process.CORNERS:
        r_on = switch_ron(switch.width, switch.length, corner)
        tau = r_on * c_rf
        rows.append(Row(f"switch R_on, {corner}", r_on, "Ω",
                        "L / (µn·Cox·W·(vdd − V_CM − V_T))",
                        f"R_on·C_RF = {tau * 1e12:.1f} ps, {100 * (1 - tau / tau_max):.0f} % under "
                        f"{tau_max * 1e12:g} ps, {0.25 / (F_LO * tau):.1f} τ in a quarter period"))

    for corner in process.CORNERS:
        bank = switch_bank_rf_cap(switch.finger_width, switch.fingers, corner)
        rows.append(Row(f"switch bank on RF, {corner}", bank, "F",
                        "4·(Cj·A_D + Cjsw·P_D + Cjg·W + Cov·W + Cfr·w_f)",
                        f"{(c_rf - RF_LOAD - bank) * 1e15:.1f} fF of C_RF left for wiring"))
    return rows


# gm cell

G_M = 2.5e-3
DESIGN_R_B = 520.0
HEADROOM_MIN = 0.05
WINDOW_MIN = 0.04
DRIFT_MAX = 0.015
CURRENT_BUDGET = 3e-3
GM_CELLS = 4

# the response bench's tones: 2 mV each on a 10 MHz grid out to 300 MHz, Schroeder phases
TONE_AMPLITUDE = 2e-3
TONE_GRID = 10e6
TONE_SPAN = 300e6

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


@dataclass(frozen=True)
class GmCell:
    g_m: float
    rppd_width: float
    rppd_length: float
    r_s: float


def rppd_resistance(width, length, corner="tt"):
    """Resistance of a straight rppd as the kit models it: body plus one contact term at each head."""
    width = _positive("rppd width", width)
    length = _positive("rppd length", length)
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
    g_m = _positive("g_m", g_m)
    points = process.gm_cell(corner)
    device, tail = points["input"], points["tail"]
    if g_m >= device.gm:
        raise ValueError(f"G_m = {g_m * 1e3:.3g} mS needs more than the input pair's own "
                         f"{device.gm * 1e3:.3g} mS at {corner}")
    conductance = (g_m * (device.gm + device.gmb + device.gds + tail.gds) - device.gm * tail.gds) / (device.gm - g_m)
    return 2 / conductance


def size_gm_cell(g_m=G_M):
    r_s = degeneration(g_m)
    width = RPPD_WIDTH
    body = (r_s - 2 * RPPD_CONTACT / width) * (width + RPPD_WIDTH_OFFSET) / RPPD_SHEET["typ"]
    length = round(body / GRID) * GRID
    if length < tech.RPPD_LENGTH * 1e-6:
        raise ValueError(f"G_m = {g_m * 1e3:.3g} mS needs R_S = {r_s:.0f} ohm, below the shortest "
                         f"{width * 1e6:g} um wide rppd")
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


def node_capacitance(r_s, corner="tt"):
    """Fixed capacitance that one cell adds to one baseband node: one input gate and one output."""
    points = process.gm_cell(corner)
    device, sink = points["input"], points["sink"]
    follow = device.gm / source_conductance(points, r_s)
    gate = device.cgg + device.cgsol + device.cgdol - (device.cgs + device.cgsol) * follow
    output = sum(point.cdd + point.cjd + point.cgdol for point in (device, sink))
    return gate + output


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
    rows.append(Row("fixed capacitance of a node, tt", node_capacitance(cell.r_s), "F",
                    "C_gate − (C_gs + C_gsov)·v_s/v_g + C_out of input and sink"))
    return rows


# table

def design_table():
    return switch_rows(size_switch()) + gm_rows(size_gm_cell())


PREFIXES = [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "µ"), (1e-3, "m"), (1.0, ""), (1e3, "k"), (1e6, "M")]


def engineering(value, unit):
    if not unit or value == 0:
        return f"{value:g} {unit}".strip()
    scale, prefix = PREFIXES[0]
    for candidate, symbol in PREFIXES:
        if abs(value) >= candidate * 0.9995:
            scale, prefix = candidate, symbol
    return f"{value / scale:.3g} {prefix}{unit}"


def format_table(rows):
    header = ("quantity", "value", "equation", "margin")
    cells = [header] + [(row.quantity, engineering(row.value, row.unit), row.equation, row.margin) for row in rows]
    widths = [max(len(line[column]) for line in cells) for column in range(len(header))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in cells)


def main():
    print(format_table(design_table()))


if __name__ == "__main__":
    main()

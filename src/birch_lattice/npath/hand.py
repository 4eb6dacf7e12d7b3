import functools
import math
from dataclasses import dataclass

import numpy as np

from birch_lattice import tech
from birch_lattice.devices import mos
from birch_lattice.npath import cells, lptv, process, response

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
DESIGN_R_B = 710.0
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


def rppd_length(resistance, width, name):
    """Length on the grid of an rppd of the given width that has `resistance` at tt."""
    body = (resistance - 2 * RPPD_CONTACT / width) * (width + RPPD_WIDTH_OFFSET) / RPPD_SHEET["typ"]
    length = round(body / GRID) * GRID
    if length < tech.RPPD_LENGTH * 1e-6:
        raise ValueError(f"{name} = {resistance:.0f} ohm is below the shortest {width * 1e6:g} um wide rppd")
    return length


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
    return rows


# filter

# published point, "A Multiband 4th-Order RF Transmitter ...", Section III.A
PUBLISHED_G_M = 2.6e-3
PUBLISHED_R_B = 500.0
PUBLISHED_C_B = 5e-12
PUBLISHED_BANDWIDTH = 230e6
PUBLISHED_REJECTION = 13.8
PUBLISHED_TUNING = ((1.6e-3, 135e6), (3.1e-3, 280e6))

DESIGN_D = 1.3
DESIGN_C_B = 4.8e-12
C_B_STEP = 0.1e-12
R_B_STEP = 10.0
SYSTEMATIC_ASYMMETRY_MAX = 0.02
ASYMMETRY_LIMIT = 0.05
OFFSET_ERROR_LIMIT = 20.0
REJECTION_MIN = 8.0
REJECTION_GAIN_MIN = 4.0
RIPPLE_MAX = 3.0
AREA_LIMIT = 80000e-12

# benches and the model's grid
LO_EDGE = 20e-12
SETTLING_TIME_CONSTANTS = 8
MODEL_STEP = 5e6
MODEL_SPAN = 500e6

# R_B rppd and its parasitic terms in the kit's model (cax, cpx, lhead)
R_B_WIDTH = 4e-6
RPPD_AREA_CAP = 90e-6
RPPD_PERIMETER_CAP = 25e-12
RPPD_HEAD = 0.86e-6

# cap_cmim in the kit's model; only the area term follows the cap corner
CMIM_AREA_CAP = 1.5e-3
CMIM_PERIMETER_CAP = 40e-12
CAP_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
CORNER_CAP = {"tt": "typ", "ff": "bcs", "ss": "wcs", "ss_cold": "wcs"}

# capacitor array: eight C_B of UNITS units each in a square grid, one ring of dummy units
CAPACITORS = 8
UNITS = 8
ARRAY_SIDE = 8
DUMMY_RINGS = 1

# floorplan allowances, in metres: node wiring, routing beside each path, rings
NODE_WIRING = 20e-15
PATH_CHANNEL = 12e-6
NWELL_RING = 3e-6
SUBSTRATE_RING = 5e-6
LO_ENTRY = 10e-6


@dataclass(frozen=True)
class Design:
    g_m: float
    r_b: float
    c_b: float

    @property
    def d(self):
        return self.g_m * self.r_b

    @property
    def shift(self):
        return self.g_m / (2 * math.pi * self.c_b)

    @property
    def path_bandwidth(self):
        return 1 / (math.pi * self.r_b * self.c_b)


@dataclass(frozen=True)
class Array:
    unit_side: float
    gap: float
    columns: int
    rows: int

    @property
    def width(self):
        return self.columns * self.unit_side + (self.columns - 1) * self.gap + 2 * tech.M5_ENCLOSE_MIM * 1e-6

    @property
    def height(self):
        return self.rows * self.unit_side + (self.rows - 1) * self.gap + 2 * tech.M5_ENCLOSE_MIM * 1e-6

    @property
    def dummies(self):
        return self.columns * self.rows - CAPACITORS * UNITS


PUBLISHED = Design(PUBLISHED_G_M, PUBLISHED_R_B, PUBLISHED_C_B)
DESIGN = Design(G_M, DESIGN_R_B, DESIGN_C_B)


def model_offsets(step=MODEL_STEP, span=MODEL_SPAN):
    count = int(round(span / step))
    return np.arange(-count, count + 1) * step


def ideal_paths(design, offsets):
    """Closed-form H1, H2 and the reference path, x = 2π·δ·R_B·C_B, d = G_m·R_B."""
    x = 2 * np.pi * np.asarray(offsets, dtype=float) * design.r_b * design.c_b
    return 1 / (1 + 1j * (x - design.d)), 1 / (1 + 1j * (x + design.d)), 1 / (1 + 1j * x)


def node_design(design, corner="tt"):
    """The same design with R_B replaced by the node's resistance, R_B in parallel with the gm cell's output."""
    return Design(design.g_m, effective_resistance(design.r_b, corner, design.g_m), design.c_b)


def ideal_figures(design):
    span = 3 * (design.shift + design.path_bandwidth)
    offsets = model_offsets(span / 2000, span)
    return response.filter_figures(offsets, *ideal_paths(design, offsets))


def normalized_width(d):
    """Full −3 dB width of H_s in units of 1/(2π·R_B·C_B)."""
    unit = Design(g_m=d, r_b=1.0, c_b=1 / (2 * math.pi))
    return ideal_figures(unit)["bandwidth_hz"]


def choose_g_m(c_rf=C_RF, f_lo=F_LO):
    """Least G_m that keeps the systematic asymmetry f_LO·C_RF/G_m within its share."""
    return f_lo * c_rf / SYSTEMATIC_ASYMMETRY_MAX


def corner_r_s(corner, g_m=G_M):
    """The drawn degeneration resistor at a corner."""
    cell = size_gm_cell(g_m)
    return rppd_resistance(cell.rppd_width, cell.rppd_length, corner)


def cell_output(g_m=G_M, corner="tt"):
    return output_conductance(corner, corner_r_s(corner, g_m))


def effective_resistance(r_b, corner="tt", g_m=G_M):
    return 1 / (1 / _positive("r_b", r_b) + cell_output(g_m, corner))


def choose_r_b(g_m=G_M, d=DESIGN_D):
    """R_B that leaves the node at d/G_m beside the gm cell's output conductance."""
    conductance = g_m / d - cell_output(g_m)
    if conductance <= 0:
        raise ValueError(f"the gm cell's output alone, {cell_output(g_m) * 1e3:.3g} mS, is above "
                         f"G_m/d = {g_m / d * 1e3:.3g} mS")
    return 1 / conductance


def choose_c_b(g_m=G_M, r_b=DESIGN_R_B, bandwidth=PUBLISHED_BANDWIDTH):
    node = node_design(Design(g_m, r_b, 1.0))
    return normalized_width(node.d) / (2 * math.pi * node.r_b * bandwidth)


# fixed capacitance of a baseband node

def switch_node_cap(finger_width, fingers, corner):
    """Capacitance of one off switch at its capacitor side: the end and inner source diffusions."""
    finger_width = _finger_width(finger_width)
    fingers = _fingers(fingers)
    end, inner = (length * 1e-6 for length in mos.diffusion_lengths())
    inners = fingers // 2 - 1
    area = 2 * finger_width * end + inners * finger_width * inner
    perimeter = 2 * 2 * (finger_width + end) + inners * 2 * (finger_width + inner)
    device = process.nmos(corner)
    width = finger_width * fingers
    junction = device.cj_area * area + device.cj_perimeter * perimeter + device.cj_gate_edge * width
    return junction + device.c_overlap * width + device.c_fringe * finger_width


def size_r_b(r_b=DESIGN_R_B, width=R_B_WIDTH):
    return rppd_length(_positive("r_b", r_b), width, "R_B")


def r_b_node_cap(width, length):
    """Capacitance of one head of the rppd to the substrate, as the kit's model places it."""
    return (RPPD_AREA_CAP * 0.5 * (length + RPPD_HEAD) * width
            + RPPD_PERIMETER_CAP * (length + RPPD_HEAD + width))


def fixed_node_parts(corner, g_m=G_M, r_b=DESIGN_R_B):
    switch = size_switch()
    return {
        "gm cells": node_capacitance(corner_r_s(corner, g_m), corner),
        "off switch": switch_node_cap(switch.finger_width, switch.fingers, corner),
        "R_B": r_b_node_cap(R_B_WIDTH, size_r_b(r_b)),
        "wiring": NODE_WIRING,
    }


def fixed_node_capacitance(corner, g_m=G_M, r_b=DESIGN_R_B):
    return sum(fixed_node_parts(corner, g_m, r_b).values())


def cmim_capacitance(width, length, corner="tt"):
    width = _positive("cap_cmim width", width)
    length = _positive("cap_cmim length", length)
    process.corner(corner)
    scale = CAP_SCALE[CORNER_CAP[corner]]
    return CMIM_AREA_CAP * scale * width * length + CMIM_PERIMETER_CAP * 2 * (width + length)


def size_array(drawn):
    """Square cap_cmim unit, on the grid, whose UNITS copies hold the drawn C_B at tt."""
    drawn = _positive("drawn C_B", drawn)
    unit = drawn / UNITS
    side = (-4 * CMIM_PERIMETER_CAP + math.sqrt((4 * CMIM_PERIMETER_CAP) ** 2 + 4 * CMIM_AREA_CAP * unit)) / (2 * CMIM_AREA_CAP)
    side = round(side / GRID) * GRID
    if side < tech.MIM_WIDTH * 1e-6 or (side * 1e6) ** 2 > tech.MIM_AREA_MAX:
        raise ValueError(f"a unit of {unit * 1e15:.4g} fF needs a {side * 1e6:.4g} um square MIM, "
                         f"outside {tech.MIM_WIDTH} um wide and {tech.MIM_AREA_MAX:g} um2")

    # each top plate on TopMetal1 covers its MIM, so units keep the TopMetal1 space
    gap = max(tech.MIM_SPACE, tech.TM1_SPACE) * 1e-6
    count = ARRAY_SIDE + 2 * DUMMY_RINGS
    return Array(unit_side=side, gap=gap, columns=count, rows=count)


def drawn_c_b(design=DESIGN):
    return design.c_b - fixed_node_capacitance("tt", design.g_m, design.r_b)


def corner_c_b(array, corner):
    return UNITS * cmim_capacitance(array.unit_side, array.unit_side, corner)


def floorplan(array):
    """Width and height of the block: the array between two path columns, bias and LO entry below.

    Each path column holds its two gm cells turned on end, its switch bank and
    its R_B inside an n-well ring, with a routing channel on its array side.
    """
    resistor = size_gm_cell()
    gm = cells.gm_cell(tech.snap(resistor.rppd_width * 1e6), tech.snap(resistor.rppd_length * 1e6))
    (x0, y0), (x1, y1) = gm.layout.bounding_box()
    (bx0, by0), (bx1, by1) = cells.bias().layout.bounding_box()
    gm_long, gm_short = (x1 - x0) * 1e-6, (y1 - y0) * 1e-6
    column_width = gm_short + 2 * NWELL_RING + PATH_CHANNEL
    column_height = 2 * gm_long + 2 * NWELL_RING
    width = array.width + 2 * column_width + 2 * SUBSTRATE_RING
    height = max(array.height, column_height) + (by1 - by0) * 1e-6 + LO_ENTRY + 2 * SUBSTRATE_RING
    return width, height


def settling_time(design=DESIGN, f_lo=F_LO):
    """SETTLING_TIME_CONSTANTS of the node's R·C_B, rounded up to whole LO periods."""
    node = node_design(design)
    periods = math.ceil(SETTLING_TIME_CONSTANTS * node.r_b * node.c_b * f_lo - 1e-9)
    return periods / f_lo


def lo_duty(corner, f_lo=F_LO, edge=LO_EDGE):
    """Part of the period that a switch conducts: its gate above V_CM + V_T on the ramps."""
    setting = process.corner(corner)
    top = 1 / (SWITCHES * f_lo) - 2 * edge
    level = (process.V_CM + process.nmos(corner).vth) / setting.vdd
    return (top + 2 * edge * (1 - level)) * f_lo


def output_conductance(corner, r_s):
    """Conductance at one output: the degenerated input device's drain and the sink."""
    points = process.gm_cell(corner)
    device = points["input"]
    source = 2 / r_s + points["tail"].gds
    return device.gds * source / source_conductance(points, r_s) + points["sink"].gds


def corner_path(corner, sign, design=DESIGN, halved_phase=None, cells_on=True):
    """The LPTV model's path at a corner: kit-scaled R_B and C_B, the hand G_m, R_on and parasitics."""
    r_s = corner_r_s(corner, design.g_m)
    switch = size_switch()
    array = size_array(drawn_c_b(design))
    c_b = np.full(SWITCHES, corner_c_b(array, corner))
    if halved_phase is not None:
        c_b[halved_phase] /= 2
    wiring = C_RF - RF_LOAD - switch_bank_rf_cap(switch.finger_width, switch.fingers, "tt")
    return lptv.Path(
        r_b=rppd_resistance(R_B_WIDTH, size_r_b(design.r_b), corner),
        c_b=tuple(c_b),
        g_m=cell_gm(r_s, corner) if cells_on else 0.0,
        sign=sign,
        r_switch=switch_ron(switch.width, switch.length, corner),
        c_rf=switch_bank_rf_cap(switch.finger_width, switch.fingers, corner) + wiring,
        c_load=RF_LOAD,
        c_node=fixed_node_capacitance(corner, design.g_m, design.r_b),
        g_out=output_conductance(corner, r_s) if cells_on else 0.0,
        f_lo=F_LO,
        duty=lo_duty(corner),
    )


def filter_rows(design=DESIGN):
    rows = []
    published = ideal_figures(PUBLISHED)
    rows += [
        Row("published d", PUBLISHED.d, "", "G_m·R_B at 2.6 mS, 500 Ω, 5 pF"),
        Row("published shift", PUBLISHED.shift, "Hz", "G_m/(2π·C_B)"),
        Row("published bandwidth", published["bandwidth_hz"], "Hz", "full −3 dB width of 2jd/((1 + jx)² + d²)",
            f"paper {PUBLISHED_BANDWIDTH / 1e6:g} MHz, {100 * (published['bandwidth_hz'] / PUBLISHED_BANDWIDTH - 1):+.1f} %"),
        Row("published rejection", published["rejection_db"], "dB", "peak over |H_s(f_c ± BW)|, worse side",
            f"paper {PUBLISHED_REJECTION:g} dB, {published['rejection_db'] - PUBLISHED_REJECTION:+.2f} dB"),
        Row("published ripple", published["ripple_db"], "dB", "peak less the dip between the maxima"),
        Row("published rejection gain", published["rejection_gain_db"], "dB",
            "against 1/(1 + jx), each at its own bandwidth",
            "the paper's 8.6 dB is not reproduced by either definition"),
        Row("published same-offset gain", published["rejection_gain_same_offset_db"], "dB",
            "against 1/(1 + jx) at f_c ± BW of H_s"),
    ]
    for g_m, bandwidth in PUBLISHED_TUNING:
        value = ideal_figures(Design(g_m, PUBLISHED_R_B, PUBLISHED_C_B))["bandwidth_hz"]
        rows.append(Row(f"published bandwidth at {g_m * 1e3:g} mS", value, "Hz", "full −3 dB width of H_s",
                        f"paper {bandwidth / 1e6:g} MHz, {100 * (value / bandwidth - 1):+.1f} %"))

    least = choose_g_m()
    node = node_design(design)
    ideal = ideal_figures(node)
    unloaded = node_design(Design(design.g_m, DESIGN_D / design.g_m, design.c_b))
    rows += [
        Row("G_m", design.g_m, "S", f"f_LO·C_RF/G_m <= {100 * SYSTEMATIC_ASYMMETRY_MAX:g} % gives G_m >= {least * 1e3:.3g} mS",
            f"{100 * (design.g_m / least - 1):+.0f} % over the least"),
        Row("gm cell output g_out", cell_output(design.g_m), "S", "g_ds,in·G_S/(g_m + g_mb + g_ds + G_S) + g_ds,sink",
            f"G_S = 2/R_S + g_dt, {100 * cell_output(design.g_m) * design.r_b:.0f} % of 1/R_B"),
        Row("R_B", design.r_b, "Ω", f"1/(G_m/d − g_out), d = {DESIGN_D:g}",
            f"{choose_r_b(design.g_m):.1f} Ω rounded to {R_B_STEP:g} Ω"),
        Row("node resistance", node.r_b, "Ω", "R_B ∥ 1/g_out", f"d = G_m·R = {node.d:.3g}"),
        Row("d with R_B = d/G_m", unloaded.d, "", "G_m·(d/G_m ∥ 1/g_out), the output left out of R_B",
            f"rejection {ideal_figures(unloaded)['rejection_db']:.1f} dB against {ideal['rejection_db']:.1f} dB"),
        Row("C_B", design.c_b, "F", f"k(d)/(2π·R·{PUBLISHED_BANDWIDTH / 1e6:g} MHz), k = {normalized_width(node.d):.4g}",
            f"{choose_c_b(design.g_m, design.r_b) * 1e12:.4g} pF rounded to {C_B_STEP * 1e12:g} pF"),
        Row("shift Δf", design.shift, "Hz", "G_m/(2π·C_B)"),
        Row("path bandwidth", node.path_bandwidth, "Hz", "1/(π·R·C_B)"),
        Row("bandwidth of H_s", ideal["bandwidth_hz"], "Hz", "full −3 dB width of 2jd/((1 + jx)² + d²)"),
        Row("rejection", ideal["rejection_db"], "dB", "peak over |H_s(f_c ± BW)|, worse side",
            f"{ideal['rejection_db'] - REJECTION_MIN:+.1f} dB over {REJECTION_MIN:g} dB"),
        Row("rejection gain", ideal["rejection_gain_db"], "dB", "against 1/(1 + jx), each at its own bandwidth",
            f"{ideal['rejection_gain_db'] - REJECTION_GAIN_MIN:+.1f} dB over {REJECTION_GAIN_MIN:g} dB"),
        Row("same-offset rejection gain", ideal["rejection_gain_same_offset_db"], "dB", "against 1/(1 + jx) at f_c ± BW of H_s"),
        Row("ripple", ideal["ripple_db"], "dB", "peak less the dip between the maxima",
            f"{RIPPLE_MAX - ideal['ripple_db']:.1f} dB under {RIPPLE_MAX:g} dB"),
    ]
    systematic = F_LO * C_RF / design.g_m
    rows.append(Row("systematic asymmetry", 100 * systematic, "%", "f_LO·C_RF/G_m",
                    f"{100 * (ASYMMETRY_LIMIT - systematic):.1f} % of the ±{100 * ASYMMETRY_LIMIT:g} % left for 3σ of mismatch"))

    parts = fixed_node_parts("tt", design.g_m, design.r_b)
    for name, value in parts.items():
        rows.append(Row(f"node capacitance, {name}", value, "F", NODE_PART_EQUATIONS[name]))
    drawn = drawn_c_b(design)
    rows.append(Row("fixed capacitance of a node, tt", sum(parts.values()), "F", "sum of the parts above",
                    f"{100 * sum(parts.values()) / design.c_b:.1f} % of C_B"))
    rows.append(Row("drawn C_B", drawn, "F", "C_B − fixed capacitance at tt"))
    r_b_length = size_r_b(design.r_b)
    rows.append(Row("R_B rppd length", r_b_length, "m", "(R_B − 2·R_head)·(W + 6 nm)/R_sheet",
                    f"{R_B_WIDTH * 1e6:g} µm wide, {rppd_resistance(R_B_WIDTH, r_b_length):.1f} Ω at tt"))

    array = size_array(drawn)
    unit = cmim_capacitance(array.unit_side, array.unit_side)
    rows += [
        Row("cap_cmim unit side", array.unit_side, "m", f"drawn C_B / {UNITS} units, 1.5 fF/µm² and 40 aF/µm",
            f"unit {engineering(unit, 'F')}, C_B {engineering(UNITS * unit, 'F')}"),
        Row("capacitor array", array.width * array.height * 1e12, "µm²",
            f"{array.columns} × {array.rows} units of which {array.dummies} dummies, {array.gap * 1e6:g} µm apart",
            f"{array.width * 1e6:.0f} × {array.height * 1e6:.0f} µm"),
    ]
    width, height = floorplan(array)
    rows.append(Row("block area", width * height * 1e12, "µm²", "array between two path columns, bias and LO below, rings",
                    f"{width * 1e6:.0f} × {height * 1e6:.0f} µm, {100 * (1 - width * height / AREA_LIMIT):.0f} % under "
                    f"{AREA_LIMIT * 1e12:,.0f} µm²"))

    tau = node.r_b * design.c_b
    settling = settling_time(design)
    rows.append(Row("settling of the benches", settling, "s",
                    f"{SETTLING_TIME_CONSTANTS}·R·C_B, up to whole LO periods",
                    f"{settling / tau:.2f} τ, τ = {engineering(tau, 's')}"))

    return rows


NODE_PART_EQUATIONS = {
    "gm cells": "C_gate − (C_gs + C_gsov)·v_s/v_g + C_out of input and sink",
    "off switch": "Cj·A_S + Cjsw·P_S + Cjg·W + Cov·W + Cfr·w_f of the outer sources",
    "R_B": "one head of the rppd, the kit's cax and cpx",
    "wiring": "estimate for the route from the array to the switch and gm cells",
}


@functools.lru_cache(maxsize=None)
def _predicted(corner, design, halved_phase):
    offsets = model_offsets()
    path_1 = corner_path(corner, 1, design)
    path_2 = corner_path(corner, -1, design, halved_phase)
    reference = corner_path(corner, 1, design, cells_on=False)
    h1, h2, _ = lptv.filter_response(path_1, path_2, offsets)
    figures = response.filter_figures(offsets, h1, h2, lptv.response(reference, offsets))
    expected = path_1.per_phase["g_m"].mean() / (2 * math.pi * design.c_b)
    figures["offset_error_path1_pct"], figures["offset_error_path2_pct"] = response.offset_errors(
        figures["df1_hz"], figures["df2_hz"], expected)
    return figures


def predicted_figures(corner, design=DESIGN, halved_phase=None):
    """The response bench's figures at a corner from the LPTV model; halved_phase halves that C_B of path 2."""
    process.corner(corner)
    return dict(_predicted(corner, design, halved_phase))


def worst_corner(values, low=None, high=None):
    """The corner with the least margin to either limit."""
    if not values:
        raise ValueError("no corner values to compare")
    if low is None and high is None:
        raise ValueError("a worst corner needs at least one limit")

    def margin(corner):
        value = values[corner]
        if not math.isfinite(value):
            raise ValueError(f"value at {corner} is not finite: {value!r}")
        return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)
    return min(values, key=margin)


# name, figure, unit, equation, low limit, high limit
PREDICTED_ROWS = [
    ("centre offset, path 1", "offset_error_path1_pct", "%", "100·(df1/Δf_exp − 1)", -OFFSET_ERROR_LIMIT, OFFSET_ERROR_LIMIT),
    ("centre offset, path 2", "offset_error_path2_pct", "%", "100·(−df2/Δf_exp − 1)", -OFFSET_ERROR_LIMIT, OFFSET_ERROR_LIMIT),
    ("rejection", "rejection_db", "dB", "peak over |H_s(f_c ± BW)|, worse side", REJECTION_MIN, None),
    ("rejection gain", "rejection_gain_db", "dB", "against the path with the cells off", REJECTION_GAIN_MIN, None),
    ("ripple", "ripple_db", "dB", "peak less the dip between the maxima", None, RIPPLE_MAX),
    ("systematic asymmetry", "asymmetry_pct", "%", "100·(df1 + df2)/(df1 − df2)", -100 * ASYMMETRY_LIMIT, 100 * ASYMMETRY_LIMIT),
]


def predicted_rows(design=DESIGN):
    figures = {corner: predicted_figures(corner, design) for corner in process.CORNERS}
    rows = []
    for corner in process.CORNERS:
        rows.append(Row(f"model bandwidth of H_s, {corner}", figures[corner]["bandwidth_hz"], "Hz",
                        "LPTV model at the corner's R_B, C_B, G_m, g_out, R_on and parasitics",
                        f"df1 {figures[corner]['df1_hz'] / 1e6:+.1f} MHz, df2 {figures[corner]['df2_hz'] / 1e6:+.1f} MHz"))
    for name, key, unit, equation, low, high in PREDICTED_ROWS:
        values = {corner: figures[corner][key] for corner in process.CORNERS}
        corner = worst_corner(values, low, high)
        spread = ", ".join(f"{each} {value:.3g}" for each, value in values.items())
        rows.append(Row(f"model {name}, worst", values[corner], unit, equation, f"{corner}; {spread}"))

    for corner in process.CORNERS:
        value = predicted_figures(corner, design, halved_phase=0)["offset_error_path2_pct"]
        verdict = "fails the row" if abs(value) > OFFSET_ERROR_LIMIT else "inside the row, not caught"
        rows.append(Row(f"half_cb_phase, path 2 offset, {corner}", value, "%",
                        "LPTV model, phase 1 of path 2 from half its units",
                        f"clean {figures[corner]['offset_error_path2_pct']:+.1f} %, {verdict}"))
    return rows


# table

def design_table():
    return switch_rows(size_switch()) + gm_rows(size_gm_cell()) + filter_rows() + predicted_rows()


PREFIXES = [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "µ"), (1e-3, "m"), (1.0, ""), (1e3, "k"), (1e6, "M")]


UNPREFIXED = ("", "dB", "%")


def engineering(value, unit):
    if unit == "µm²":
        return f"{value:,.0f} {unit}"
    if unit in UNPREFIXED or value == 0:
        return f"{value:.3g} {unit}".strip()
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

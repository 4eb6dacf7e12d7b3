import math
from dataclasses import dataclass

from birch_lattice import tech
from birch_lattice.devices import mos
from birch_lattice.npath import process
from birch_lattice.npath.hand.common import GRID, Row, positive

F_LO = 1e9
C_RF = 45e-15
RF_LOAD = 20e-15
DESIGN_CORNER = "ss_cold"
SWITCHES = 4

# R_on·C_RF limit, as a part of the quarter period
TAU_FRACTION = 0.1

# The switch is sized for 75 % of the R_on·C_RF limit. The rest covers the hand
# model's error away from its 2 µm reference finger, contact and wiring
# resistance in the extracted netlist, and RF wiring beyond the 45 fF estimate.
TAU_HEADROOM = 0.25

# switch layout, in metres
MIN_FINGER_WIDTH = (tech.CONT_SIZE + 2 * tech.ACTIV_ENCLOSE_CONT) * 1e-6
FINGER_STEP = 0.1e-6
INNER_DIFFUSION = mos.diffusion_lengths()[1] * 1e-6
SWITCH_FINGERS = 2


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

def on_grid(name, value):
    if not tech.on_grid(value * 1e6):
        raise ValueError(f"{name} = {value * 1e6:.6g} um is off the {GRID * 1e9:g} nm grid")
    return value


def check_length(length):
    length = positive("length", length)
    if abs(length - process.LENGTH) > 1e-12:
        raise ValueError(f"length = {length * 1e6:.6g} um, but the constants in process.py "
                         f"hold only for L = {process.LENGTH * 1e6:g} um")
    return length


def check_fingers(fingers):
    if isinstance(fingers, bool) or not isinstance(fingers, int):
        raise ValueError(f"fingers must be a whole number, got {fingers!r}")
    if fingers < 1:
        raise ValueError(f"a switch needs at least one finger, got {fingers}")
    if fingers % 2:
        raise ValueError(f"the switch is drawn S D S ... S, so fingers must be even, got {fingers}")
    return fingers


def check_finger_width(finger_width):
    finger_width = on_grid("finger width", positive("finger width", finger_width))
    if finger_width < MIN_FINGER_WIDTH - GRID / 2:
        raise ValueError(f"finger width = {finger_width * 1e6:.6g} um is below the "
                         f"{MIN_FINGER_WIDTH * 1e6:g} um minimum")
    return finger_width


# switch

def switch_ron(width, length, corner):
    """On resistance of one switch in ohms, gate at vdd, source and drain at V_CM."""
    width = on_grid("width", positive("width", width))
    length = check_length(length)
    setting = process.corner(corner)
    device = process.nmos(corner)

    overdrive = setting.vdd - process.V_CM - device.vth
    if overdrive <= 0:
        raise ValueError(f"the switch does not turn on at {corner}: overdrive {overdrive:.3f} V")
    return length / (device.mu_cox * width * overdrive)


def drain_geometry(finger_width, fingers):
    """Area and perimeter of the RF drain: fingers/2 inner diffusions, perimeter counted as the kit's pd."""
    finger_width = check_finger_width(finger_width)
    fingers = check_fingers(fingers)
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


def tau_limit(f_lo=F_LO):
    """R_on·C_RF limit at f_lo: TAU_FRACTION of the quarter period."""
    return TAU_FRACTION / (SWITCHES * positive("f_lo", f_lo))


def size_switch(f_lo=F_LO, c_rf=C_RF, tau_max=None, corner=DESIGN_CORNER, headroom=TAU_HEADROOM,
                fingers=SWITCH_FINGERS):
    """Smallest switch, in finger steps of 0.1 µm, with R_on·c_rf within (1 - headroom)·tau_max.

    tau_max defaults to the limit at f_lo. Raises ValueError when the bank
    needed for that would not fit in c_rf beside the RF load.
    """
    c_rf = positive("c_rf", c_rf)
    tau_max = tau_limit(f_lo) if tau_max is None else positive("tau_max", tau_max)
    fingers = check_fingers(fingers)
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


def switch_node_cap(finger_width, fingers, corner):
    """Capacitance of one off switch at its capacitor side: the end and inner source diffusions."""
    finger_width = check_finger_width(finger_width)
    fingers = check_fingers(fingers)
    end, inner = (length * 1e-6 for length in mos.diffusion_lengths())
    inners = fingers // 2 - 1
    area = 2 * finger_width * end + inners * finger_width * inner
    perimeter = 2 * 2 * (finger_width + end) + inners * 2 * (finger_width + inner)
    device = process.nmos(corner)
    width = finger_width * fingers
    junction = device.cj_area * area + device.cj_perimeter * perimeter + device.cj_gate_edge * width
    return junction + device.c_overlap * width + device.c_fringe * finger_width


def widest_finger(c_rf=C_RF, corner=DESIGN_CORNER, fingers=SWITCH_FINGERS):
    """Widest finger, in steps of FINGER_STEP, whose bank still fits in c_rf beside the RF load."""
    budget = positive("c_rf", c_rf) - RF_LOAD
    steps = math.ceil(MIN_FINGER_WIDTH / FINGER_STEP - 1e-9)
    if switch_bank_rf_cap(steps * FINGER_STEP, fingers, corner) > budget:
        raise ValueError(f"not even the narrowest switch fits in c_rf = {c_rf * 1e15:.3g} fF")
    while switch_bank_rf_cap((steps + 1) * FINGER_STEP, fingers, corner) <= budget:
        steps += 1
    return round(steps * FINGER_STEP / GRID) * GRID


def highest_f_lo(c_rf=C_RF, corner=DESIGN_CORNER, headroom=TAU_HEADROOM, fingers=SWITCH_FINGERS):
    """Highest f_lo at which the widest switch that fits still meets (1 - headroom) of the R_on·C_RF limit."""
    widest = widest_finger(c_rf, corner, fingers)
    tau = switch_ron(widest * fingers, process.LENGTH, corner) * c_rf
    return (1 - headroom) * TAU_FRACTION / (SWITCHES * tau)


def switch_rows(switch, f_lo=F_LO, c_rf=C_RF):
    tau_max = tau_limit(f_lo)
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
                        f"{tau_max * 1e12:g} ps, {0.25 / (f_lo * tau):.1f} τ in a quarter period"))

    for corner in process.CORNERS:
        bank = switch_bank_rf_cap(switch.finger_width, switch.fingers, corner)
        rows.append(Row(f"switch bank on RF, {corner}", bank, "F",
                        "4·(Cj·A_D + Cjsw·P_D + Cjg·W + Cov·W + Cfr·w_f)",
                        f"{(c_rf - RF_LOAD - bank) * 1e15:.1f} fF of C_RF left for wiring"))
    return rows


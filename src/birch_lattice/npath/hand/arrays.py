import math
from dataclasses import dataclass

from birch_lattice import tech
from birch_lattice.devices import cmim, rppd
from birch_lattice.npath import cells, process
from birch_lattice.npath.hand.common import GRID, Row, engineering, positive
from birch_lattice.npath.hand.filter import DESIGN
from birch_lattice.npath.hand.gm_cell import (DESIGN_R_B, G_M, corner_r_s, node_capacitance, rppd_length,
                                              rppd_resistance, rppd_span, size_gm_cell)
from birch_lattice.npath.hand.switch import F_LO, size_switch, switch_node_cap
from birch_lattice.primitives import capacitor_array

AREA_LIMIT = 80000e-12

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

# routes of a node outside the capacitor array: the response bench's fixed node capacitance on the extracted
# block at tt, less the other parts below, 55.7 to 61.0 fF over the four phases
NODE_WIRING = 58e-15

# floorplan allowances, in metres: the gm cells to the R_B array and to each other, contents to the n-well
# ring, each ring's width, the switch bank on end with the LO lines beside the array, the LO trunks and pins
# below the n-well ring, and the space inside the substrate ring
CENTRE_GAP = 8e-6
STACK_GAP = 5e-6
RING_SPACE = 2e-6
NWELL_RING = 0.78e-6
SUBSTRATE_RING = 0.36e-6
ARRAY_GAP = 2e-6
BANK_SIDE = 12.5e-6
LO_BAND = 7e-6
EDGE = 1.5e-6


# wiring capacitance in the kit's Magic extraction rules, aF/um2 for an area and aF/um for an edge
TM1_SUBSTRATE = (5.649, 37.383)
TM1_SIDEWALL = (162.172, 0.343)
TM2_TM1 = (12.965, 44.735)
TM2_M5 = (6.425, 37.206)
TM2_SUBSTRATE = (3.233, 31.175)
TM2_SIDEWALL = (227.323, 1.893)


@dataclass(frozen=True)
class Array:
    unit_side: float
    gap: float
    columns: int
    rows: int

    @property
    def pitch(self):
        return self.unit_side + self.gap

    @property
    def core(self):
        return (self.columns - 1) * self.pitch + self.unit_side

    @property
    def channel(self):
        """Width of the channel of TopMetal1 verticals on each side, ring included."""
        phases = CAPACITORS // 2
        return (capacitor_array.RING_EDGE + phases * (capacitor_array.VERTICAL_WIDTH + tech.TM1_SPACE)) * 1e-6

    @property
    def width(self):
        return self.core + 2 * self.channel

    @property
    def height(self):
        return self.core + 2 * capacitor_array.SHEET_EDGE * 1e-6

    @property
    def dummies(self):
        return self.columns * self.rows - CAPACITORS * UNITS


NODE_PART_EQUATIONS = {
    "gm cells": "C_gate − (C_gs + C_gsov)·v_s/v_g + C_out of input and sink",
    "capacitor array": "plates, lines and vertical by Magic's wiring rules, phase mean",
    "off switch": "Cj·A_S + Cjsw·P_S + Cjg·W + Cov·W + Cfr·w_f of the outer sources",
    "R_B": "one head of the rppd, the kit's cax and cpx",
    "wiring": "routes from the array to the switch, gm cells and R_B, from the extracted block",
}


def size_r_b(r_b=DESIGN_R_B, width=R_B_WIDTH):
    return rppd_length(positive("r_b", r_b), width, "R_B")


def r_b_node_cap(width, length):
    """Capacitance of one head of the rppd to the substrate, as the kit's model places it."""
    return (RPPD_AREA_CAP * 0.5 * (length + RPPD_HEAD) * width
            + RPPD_PERIMETER_CAP * (length + RPPD_HEAD + width))


def device_node_parts(corner, g_m=G_M, r_b=DESIGN_R_B, f_lo=F_LO):
    switch = size_switch(f_lo)
    return {
        "gm cells": node_capacitance(corner_r_s(corner, g_m), corner),
        "off switch": switch_node_cap(switch.finger_width, switch.fingers, corner),
        "R_B": r_b_node_cap(R_B_WIDTH, size_r_b(r_b)),
        "wiring": NODE_WIRING,
    }


def mean_array_wiring(array):
    phases = CAPACITORS // 2
    return sum(array_wiring(array, phase) for phase in range(1, phases + 1)) / phases


def square_array(side):
    count = ARRAY_SIDE + 2 * DUMMY_RINGS
    return Array(unit_side=side, gap=cmim.tile_gap(tech.snap(side * 1e6)) * 1e-6, columns=count, rows=count)


def fixed_node_parts(corner, g_m=G_M, r_b=DESIGN_R_B, f_lo=F_LO, c_b=DESIGN.c_b):
    """The node's capacitance besides its C_B; the array's share comes from an array sized without it.

    That array's unit is held to the range that the array draws, because near the
    top of the range of C_B the unit sized without the wiring would be too large.
    """
    devices = device_node_parts(corner, g_m, r_b, f_lo)
    smallest, largest = unit_side_range()
    array = square_array(min(max(unit_side(c_b - sum(devices.values())), smallest), largest))
    return {"gm cells": devices.pop("gm cells"), "capacitor array": mean_array_wiring(array), **devices}


def fixed_node_capacitance(corner, g_m=G_M, r_b=DESIGN_R_B, f_lo=F_LO, c_b=DESIGN.c_b):
    return sum(fixed_node_parts(corner, g_m, r_b, f_lo, c_b).values())


def cmim_capacitance(width, length, corner="tt"):
    width = positive("cap_cmim width", width)
    length = positive("cap_cmim length", length)
    process.corner(corner)
    scale = CAP_SCALE[CORNER_CAP[corner]]
    return CMIM_AREA_CAP * scale * width * length + CMIM_PERIMETER_CAP * 2 * (width + length)


def unit_side_range():
    return tuple(side * 1e-6 for side in cells.cb_array_unit_range())


def unit_side(drawn):
    """Side on the grid of the square cap_cmim unit whose UNITS copies hold the drawn C_B at tt."""
    unit = positive("drawn C_B", drawn) / UNITS
    side = (-4 * CMIM_PERIMETER_CAP + math.sqrt((4 * CMIM_PERIMETER_CAP) ** 2 + 4 * CMIM_AREA_CAP * unit)) / (2 * CMIM_AREA_CAP)
    return round(side / GRID) * GRID


def size_array(drawn):
    """The array whose units hold the drawn C_B at tt, refused where its unit is not one that the array draws."""
    side = unit_side(drawn)
    unit = drawn / UNITS
    smallest, largest = unit_side_range()
    if not smallest - GRID / 2 <= side <= largest + GRID / 2:
        raise ValueError(f"a unit of {unit * 1e15:.4g} fF needs a {side * 1e6:.4g} um square MIM, outside the "
                         f"{smallest * 1e6:.4g} to {largest * 1e6:.4g} um that the array draws")
    return square_array(side)


def line_terms(length, coefficients, width=tech.TM2_WIDTH):
    area, edge = coefficients
    return length * (width * area + 2 * edge)


def plate_wiring(array):
    """A unit's TopMetal1 plate as a wire over the substrate."""
    plate = array.unit_side * 1e6 - 2 * cmim.PLATE_INSET
    area, edge = TM1_SUBSTRATE
    return (plate * plate * area + 4 * plate * edge) * 1e-18


def array_wiring(array, phase):
    """Wiring capacitance of one capacitor node in the array, with every other node grounded.

    The node's TopMetal1 vertical sees the substrate and its neighbours in the
    channel. Its two TopMetal2 lines see the other path's plates and the dummy
    ring (TopMetal1), the Metal5 sheet between units, the substrate over the
    channel, and the line beside each of them. The other path's lines cross the
    node's own plates as often as its lines cross theirs.
    """
    phases = CAPACITORS // 2
    side, gap, pitch = (value * 1e6 for value in (array.unit_side, array.gap, array.pitch))
    plate = side - 2 * cmim.PLATE_INSET
    offset = capacitor_array.line_offset(tech.snap(plate), tech.snap(pitch))
    slot = capacitor_array.VERTICAL_WIDTH + tech.TM1_SPACE

    def vertical_length(index):
        return (2 * phases + 1 - 2 * index) * pitch + 2 * offset + tech.TM2_WIDTH

    length = vertical_length(phase)
    vertical = line_terms(length, TM1_SUBSTRATE, capacitor_array.VERTICAL_WIDTH)
    inner = vertical_length(phase + 1) if phase < phases else length
    outer = length if phase > 1 else 0.0
    vertical += (inner + outer) * TM1_SIDEWALL[0] / (tech.TM1_SPACE + TM1_SIDEWALL[1])

    # the line of row a crosses phases - 1 plates of the other path, that of row b phases
    channel = capacitor_array.RING_EDGE + tech.TM1_SPACE + (phases - phase) * slot
    lines = 0.0
    for crossed in (phases - 1, phases):
        lines += line_terms(channel - capacitor_array.RING_EDGE, TM2_SUBSTRATE)
        lines += line_terms(capacitor_array.RING_EDGE + side - cmim.PLATE_INSET + 2 * crossed * plate, TM2_TM1)
        lines += line_terms((2 * crossed + 1) * (gap + 2 * cmim.PLATE_INSET), TM2_M5)
        beside = (2 * crossed + 1) * pitch
        lines += beside * TM2_SIDEWALL[0] / (2 * offset - tech.TM2_WIDTH + TM2_SIDEWALL[1])
        lines += beside * TM2_SIDEWALL[0] / (pitch - 2 * offset - tech.TM2_WIDTH + TM2_SIDEWALL[1])
    return UNITS * plate_wiring(array) + (vertical + lines) * 1e-18


def array_node_capacitance(array, phase, corner="tt"):
    return UNITS * cmim_capacitance(array.unit_side, array.unit_side, corner) + array_wiring(array, phase)


def rb_array_size(width=R_B_WIDTH, length=None):
    """Width and height of the resistor array: two rppd end to end a row, six rows, the tie row below."""
    length = size_r_b() if length is None else length
    width_um, length_um = tech.snap(width * 1e6), tech.snap(length * 1e6)
    marker = max(tech.PSD_ENCLOSE_RPPD, tech.EXTBLOCK_ENCLOSE_RPPD)
    # the tie row's implant reaches past the resistors' markers at both ends
    row = 2 * (2 * rppd.head_length() + length_um) + cells.RB_GAP + 2 * (marker + tech.PSD_ENCLOSE_PACTIV_PWELL)
    tie = rppd.tie_clearance() + tech.CONT_SIZE + 2 * tech.ACTIV_ENCLOSE_CONT + tech.PSD_ENCLOSE_PACTIV_PWELL
    rows = len(cells.PHASES) + 2
    height = rows * width_um + (rows - 1) * cells.RB_ROW_GAP + max(marker, tech.SALBLOCK_EXTENSION) + tie
    return row * 1e-6, height * 1e-6


def c_b_span(g_m=G_M, r_b=DESIGN_R_B, f_lo=F_LO):
    """C_B of a node drawn with the smallest and with the largest unit that the array draws."""
    devices = sum(device_node_parts("tt", g_m, r_b, f_lo).values())
    span = []
    for side in unit_side_range():
        span.append(devices + mean_array_wiring(square_array(side)) + UNITS * cmim_capacitance(side, side))
    return tuple(span)


def r_b_span():
    return rppd_span(R_B_WIDTH)


def drawn_c_b(design=DESIGN, f_lo=F_LO):
    return design.c_b - fixed_node_capacitance("tt", design.g_m, design.r_b, f_lo, design.c_b)


def corner_c_b(array, corner):
    return UNITS * cmim_capacitance(array.unit_side, array.unit_side, corner)


def floorplan(array, resistors=None):
    """Width and height of the block: the capacitor array above a band of the gm cells, R_B array and bias.

    Each path's two gm cells lie one above the other on either side of the R_B
    array, with the bias above it, all inside the n-well ring. The switch banks
    stand on end beside the array with their LO lines outside them, and the LO
    trunks run under the n-well ring.
    """
    resistors = resistors or rb_array_size()
    resistor = size_gm_cell()
    gm = cells.gm_cell(tech.snap(resistor.rppd_width * 1e6), tech.snap(resistor.rppd_length * 1e6))
    (x0, y0), (x1, y1) = gm.layout.bounding_box()
    (bx0, by0), (bx1, by1) = cells.bias().layout.bounding_box()
    gm_long, gm_short = (x1 - x0) * 1e-6, (y1 - y0) * 1e-6
    band_width = 2 * (gm_long + CENTRE_GAP) + resistors[0] + 2 * (RING_SPACE + NWELL_RING)
    band_height = max(2 * gm_short + STACK_GAP, resistors[1] + (by1 - by0) * 1e-6 + RING_SPACE)
    width = max(array.width, band_width) + 2 * (BANK_SIDE + EDGE + SUBSTRATE_RING)
    height = (array.height + ARRAY_GAP + band_height + 2 * (RING_SPACE + NWELL_RING) + LO_BAND
              + 2 * (EDGE + SUBSTRATE_RING))
    return width, height


def array_rows(design=DESIGN):
    rows = []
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
            f"{array.columns} × {array.rows} units of which {array.dummies} dummies, {array.gap * 1e6:g} µm apart, "
            f"verticals beside", f"{array.width * 1e6:.1f} × {array.height * 1e6:.1f} µm"),
        Row("capacitor node in the array, tt", array_node_capacitance(array, 1), "F",
            f"{UNITS}·(1.5 fF/µm²·A + 40 aF/µm·P) + wiring, phase 1",
            f"phase 4 {engineering(array_node_capacitance(array, CAPACITORS // 2), 'F')}"),
    ]
    resistors = rb_array_size(R_B_WIDTH, r_b_length)
    rows.append(Row("R_B array", resistors[0] * resistors[1] * 1e12, "µm²",
                    f"{len(cells.PHASES) + 2} rows of two rppd end to end, the outer two dummies, a tie row",
                    f"{resistors[0] * 1e6:.1f} × {resistors[1] * 1e6:.1f} µm"))
    width, height = floorplan(array, resistors)
    rows.append(Row("block area", width * height * 1e12, "µm²",
                    "array over the gm cells, R_B array and bias, banks and LO beside, rings",
                    f"{width * 1e6:.0f} × {height * 1e6:.0f} µm, {100 * (1 - width * height / AREA_LIMIT):.0f} % under "
                    f"{AREA_LIMIT * 1e12:,.0f} µm²"))
    return rows

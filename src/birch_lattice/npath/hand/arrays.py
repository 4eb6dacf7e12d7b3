import math
from dataclasses import dataclass

from birch_lattice import tech
from birch_lattice.npath import cells, process
from birch_lattice.npath.hand.common import GRID, Row, engineering, positive
from birch_lattice.npath.hand.filter import DESIGN
from birch_lattice.npath.hand.gm_cell import (DESIGN_R_B, G_M, corner_r_s, node_capacitance, rppd_length,
                                              rppd_resistance, rppd_span, size_gm_cell)
from birch_lattice.npath.hand.switch import F_LO, size_switch, switch_node_cap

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

# floorplan allowances, in metres: node wiring, routing beside each path, rings
NODE_WIRING = 20e-15
PATH_CHANNEL = 12e-6
NWELL_RING = 3e-6
SUBSTRATE_RING = 5e-6
LO_ENTRY = 10e-6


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


NODE_PART_EQUATIONS = {
    "gm cells": "C_gate − (C_gs + C_gsov)·v_s/v_g + C_out of input and sink",
    "off switch": "Cj·A_S + Cjsw·P_S + Cjg·W + Cov·W + Cfr·w_f of the outer sources",
    "R_B": "one head of the rppd, the kit's cax and cpx",
    "wiring": "estimate for the route from the array to the switch and gm cells",
}


def size_r_b(r_b=DESIGN_R_B, width=R_B_WIDTH):
    return rppd_length(positive("r_b", r_b), width, "R_B")


def r_b_node_cap(width, length):
    """Capacitance of one head of the rppd to the substrate, as the kit's model places it."""
    return (RPPD_AREA_CAP * 0.5 * (length + RPPD_HEAD) * width
            + RPPD_PERIMETER_CAP * (length + RPPD_HEAD + width))


def fixed_node_parts(corner, g_m=G_M, r_b=DESIGN_R_B, f_lo=F_LO):
    switch = size_switch(f_lo)
    return {
        "gm cells": node_capacitance(corner_r_s(corner, g_m), corner),
        "off switch": switch_node_cap(switch.finger_width, switch.fingers, corner),
        "R_B": r_b_node_cap(R_B_WIDTH, size_r_b(r_b)),
        "wiring": NODE_WIRING,
    }


def fixed_node_capacitance(corner, g_m=G_M, r_b=DESIGN_R_B, f_lo=F_LO):
    return sum(fixed_node_parts(corner, g_m, r_b, f_lo).values())


def cmim_capacitance(width, length, corner="tt"):
    width = positive("cap_cmim width", width)
    length = positive("cap_cmim length", length)
    process.corner(corner)
    scale = CAP_SCALE[CORNER_CAP[corner]]
    return CMIM_AREA_CAP * scale * width * length + CMIM_PERIMETER_CAP * 2 * (width + length)


def size_array(drawn):
    """Square cap_cmim unit, on the grid, whose UNITS copies hold the drawn C_B at tt."""
    drawn = positive("drawn C_B", drawn)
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


def c_b_span(g_m=G_M, r_b=DESIGN_R_B, f_lo=F_LO):
    """C_B of a node drawn with the smallest and with the largest cap_cmim unit."""
    fixed = fixed_node_capacitance("tt", g_m, r_b, f_lo)
    smallest = tech.MIM_WIDTH * 1e-6
    largest = math.sqrt(tech.MIM_AREA_MAX) * 1e-6
    return tuple(fixed + UNITS * cmim_capacitance(side, side) for side in (smallest, largest))


def r_b_span():
    return rppd_span(R_B_WIDTH)


def drawn_c_b(design=DESIGN, f_lo=F_LO):
    return design.c_b - fixed_node_capacitance("tt", design.g_m, design.r_b, f_lo)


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
            f"{array.columns} × {array.rows} units of which {array.dummies} dummies, {array.gap * 1e6:g} µm apart",
            f"{array.width * 1e6:.0f} × {array.height * 1e6:.0f} µm"),
    ]
    width, height = floorplan(array)
    rows.append(Row("block area", width * height * 1e12, "µm²", "array between two path columns, bias and LO below, rings",
                    f"{width * 1e6:.0f} × {height * 1e6:.0f} µm, {100 * (1 - width * height / AREA_LIMIT):.0f} % under "
                    f"{AREA_LIMIT * 1e12:,.0f} µm²"))
    return rows

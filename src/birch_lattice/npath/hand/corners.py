import functools
import math

import numpy as np

from birch_lattice.npath import cells, lptv, process, response
from birch_lattice.npath.hand.arrays import R_B_WIDTH, corner_c_b, drawn_c_b, fixed_node_capacitance, size_array, size_r_b
from birch_lattice.npath.hand.common import Row, engineering
from birch_lattice.npath.hand.filter import (ASYMMETRY_LIMIT, DESIGN, MODEL_SPAN, MODEL_STEP, OFFSET_ERROR_LIMIT,
                                             REJECTION_GAIN_MIN, REJECTION_MIN, RIPPLE_MAX, model_offsets, response_reach)
from birch_lattice.npath.hand.gm_cell import (TONE_GRID, cell_gm, corner_r_s, gate_capacitance, output_capacitance,
                                              output_conductance, rppd_resistance)
from birch_lattice.npath.hand.switch import C_RF, F_LO, RF_LOAD, SWITCHES, size_switch, switch_bank_rf_cap, switch_ron

LO_EDGE = 20e-12

# the tones reach this far past f_c ± BW of H_s, in bandwidths
TONE_SPARE = 0.2

# asymmetry bench: a 50 ns window at tt, its tones past each path's own band
ASYMMETRY_GRID = 20e6
ASYMMETRY_CORNER = "tt"

# the wide_gm_cell fault draws every device of XGI in path 1 this many times wider
WIDE_CELL = 4
WIDE_INSTANCE = "XGI"


def lo_duty(corner, f_lo=F_LO, edge=LO_EDGE):
    """Part of the period that a switch conducts: its gate above V_CM + V_T on the ramps."""
    setting = process.corner(corner)
    top = 1 / (SWITCHES * f_lo) - 2 * edge
    level = (process.V_CM + process.nmos(corner).vth) / setting.vdd
    return (top + 2 * edge * (1 - level)) * f_lo


def widened(corner, sign, r_s, g_m, g_out, c_node, scale=WIDE_CELL, instance=WIDE_INSTANCE):
    """(g_m, g_out, c_node) of a path whose one gm cell acts as `scale` cells in parallel."""
    g_m = [g_m, g_m]
    g_m[0 if instance == "XGI" else 1] *= scale
    g_out = np.full(SWITCHES, g_out)
    c_node = np.array(c_node, dtype=float)
    for node in cells.GM_INPUTS[instance]:
        c_node[int(node[1:]) - 1] += (scale - 1) * gate_capacitance(r_s, corner)
    for node in cells.GM_OUTPUTS[sign][instance]:
        index = int(node[1:]) - 1
        g_out[index] *= scale
        c_node[index] += (scale - 1) * output_capacitance(corner)
    return tuple(g_m), tuple(g_out), tuple(c_node)


def corner_path(corner, sign, design=DESIGN, halved_phase=None, cells_on=True, wide_cell=False):
    """The LPTV model's path at a corner: kit-scaled R_B and C_B, the hand G_m, R_on and parasitics.

    halved_phase halves that phase's C_B; wide_cell draws gm cell XGI WIDE_CELL times wider.
    """
    r_s = corner_r_s(corner, design.g_m)
    switch = size_switch()
    array = size_array(drawn_c_b(design))
    c_b = np.full(SWITCHES, corner_c_b(array, corner))
    if halved_phase is not None:
        c_b[halved_phase] /= 2
    g_m = cell_gm(r_s, corner) if cells_on else 0.0
    g_out = output_conductance(corner, r_s) if cells_on else 0.0
    c_node = fixed_node_capacitance(corner, design.g_m, design.r_b, F_LO, design.c_b)
    if wide_cell:
        c_node = np.full(SWITCHES, c_node)
        g_m, g_out, c_node = widened(corner, sign, r_s, g_m, g_out, c_node)
    wiring = C_RF - RF_LOAD - switch_bank_rf_cap(switch.finger_width, switch.fingers, "tt")
    return lptv.Path(
        r_b=rppd_resistance(R_B_WIDTH, size_r_b(design.r_b), corner),
        c_b=tuple(c_b),
        g_m=g_m,
        sign=sign,
        r_switch=switch_ron(switch.width, switch.length, corner),
        c_rf=switch_bank_rf_cap(switch.finger_width, switch.fingers, corner) + wiring,
        c_load=RF_LOAD,
        c_node=c_node,
        g_out=g_out,
        f_lo=F_LO,
        duty=lo_duty(corner),
    )


@functools.lru_cache(maxsize=None)
def _predicted(corner, design, halved_phase, wide_cell):
    offsets = model_offsets(MODEL_STEP, max(MODEL_SPAN, response_reach(design)))
    path_1 = corner_path(corner, 1, design, wide_cell=wide_cell)
    path_2 = corner_path(corner, -1, design, halved_phase)
    reference = corner_path(corner, 1, design, cells_on=False)
    h1, h2, _ = lptv.filter_response(path_1, path_2, offsets)
    figures = response.filter_figures(offsets, h1, h2, lptv.response(reference, offsets))
    expected = path_1.per_phase["g_m"].mean() / (2 * math.pi * design.c_b)
    figures["offset_error_path1_pct"], figures["offset_error_path2_pct"] = response.offset_errors(
        figures["df1_hz"], figures["df2_hz"], expected)
    return figures


def predicted_figures(corner, design=DESIGN, halved_phase=None, wide_cell=False):
    """The response bench's figures at a corner from the LPTV model.

    halved_phase halves that C_B of path 2, and wide_cell widens gm cell XGI of path 1.
    """
    process.corner(corner)
    return dict(_predicted(corner, design, halved_phase, wide_cell))


@functools.lru_cache(maxsize=None)
def tone_reach(design=DESIGN):
    """Lowest and highest offsets that the tones must reach: f_c ∓ (1 + TONE_SPARE)·BW of H_s.

    Both hold at every corner, clean and with the half_cb_phase fault, whose
    path 2 moves out furthest.
    """
    low = high = 0.0
    for corner in process.CORNERS:
        for halved_phase in (None, 0):
            figures = predicted_figures(corner, design, halved_phase)
            reach = (1 + TONE_SPARE) * figures["bandwidth_hz"]
            low = min(low, figures["centre_hz"] - reach)
            high = max(high, figures["centre_hz"] + reach)
    return low, high


def grid_count(low, high, grid):
    """Tones on multiples 1 to N of the grid, the odd ones above f_LO and the even ones below, that reach low and high."""
    upper = math.ceil(high / grid - 1e-9)
    lower = math.ceil(-low / grid - 1e-9)
    return max(upper + (upper % 2 == 0), lower + (lower % 2 == 1))


def tone_count(design=DESIGN, grid=TONE_GRID):
    """Tones of the response bench that reach tone_reach."""
    return grid_count(*tone_reach(design), grid)


@functools.lru_cache(maxsize=None)
def asymmetry_reach(design=DESIGN):
    """Lowest and highest offsets that the asymmetry bench's tones must reach.

    Each path's own band, with TONE_SPARE of its width beyond either edge, at
    ASYMMETRY_CORNER, clean and with the wide_gm_cell fault, which moves path 1 out.
    """
    offsets = model_offsets(MODEL_STEP, max(MODEL_SPAN, response_reach(design)))
    low = high = 0.0
    for wide_cell in (False, True):
        for sign in (1, -1):
            path = corner_path(ASYMMETRY_CORNER, sign, design, wide_cell=wide_cell and sign == 1)
            lower, upper = response.passband(offsets, lptv.response(path, offsets))
            spare = TONE_SPARE * (upper - lower)
            low = min(low, lower - spare)
            high = max(high, upper + spare)
    return low, high


def asymmetry_tone_count(design=DESIGN, grid=ASYMMETRY_GRID):
    return grid_count(*asymmetry_reach(design), grid)


def lowest_tone_f_lo(design=DESIGN, grid=TONE_GRID, asymmetry_grid=ASYMMETRY_GRID):
    """Least f_LO whose lowest response bin stays above the highest baseband tone of either bench."""
    return 2 * max(tone_count(design, grid) * grid, asymmetry_tone_count(design, asymmetry_grid) * asymmetry_grid)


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

    low, high = tone_reach(design)
    count = tone_count(design)
    rows.append(Row("tones of the response bench", count, "",
                    f"past f_c ± {1 + TONE_SPARE:g}·BW, every corner and half_cb_phase",
                    f"{engineering(low, 'Hz')} to {engineering(high, 'Hz')} needed, odd multiples of "
                    f"{engineering(TONE_GRID, 'Hz')} above f_LO, even below"))

    low, high = asymmetry_reach(design)
    rows.append(Row("tones of the asymmetry bench", asymmetry_tone_count(design), "",
                    f"each path's band and {TONE_SPARE:g} of its width beyond, {ASYMMETRY_CORNER}, clean and wide_gm_cell",
                    f"{engineering(low, 'Hz')} to {engineering(high, 'Hz')} needed, odd multiples of "
                    f"{engineering(ASYMMETRY_GRID, 'Hz')} above f_LO, even below"))
    wide = predicted_figures(ASYMMETRY_CORNER, design, wide_cell=True)
    verdict = "fails the row" if abs(wide["asymmetry_pct"]) > 100 * ASYMMETRY_LIMIT else "inside the row, not caught"
    rows.append(Row(f"wide_gm_cell, asymmetry, {ASYMMETRY_CORNER}", wide["asymmetry_pct"], "%",
                    f"LPTV model, XGI of path 1 as {WIDE_CELL} cells",
                    f"df1 {wide['df1_hz'] / 1e6:+.1f} MHz, clean {figures[ASYMMETRY_CORNER]['asymmetry_pct']:+.2f} %, "
                    f"{verdict}"))

    for corner in process.CORNERS:
        value = predicted_figures(corner, design, halved_phase=0)["offset_error_path2_pct"]
        verdict = "fails the row" if abs(value) > OFFSET_ERROR_LIMIT else "inside the row, not caught"
        rows.append(Row(f"half_cb_phase, path 2 offset, {corner}", value, "%",
                        "LPTV model, phase 1 of path 2 from half its units",
                        f"clean {figures[corner]['offset_error_path2_pct']:+.1f} %, {verdict}"))
    return rows

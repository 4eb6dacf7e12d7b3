import functools
import math

import numpy as np

from birch_lattice.npath import lptv, process, response
from birch_lattice.npath.hand.arrays import R_B_WIDTH, corner_c_b, drawn_c_b, fixed_node_capacitance, size_array, size_r_b
from birch_lattice.npath.hand.common import Row, engineering
from birch_lattice.npath.hand.filter import (ASYMMETRY_LIMIT, DESIGN, MODEL_SPAN, MODEL_STEP, OFFSET_ERROR_LIMIT,
                                             REJECTION_GAIN_MIN, REJECTION_MIN, RIPPLE_MAX, model_offsets, response_reach)
from birch_lattice.npath.hand.gm_cell import (TONE_GRID, cell_gm, corner_r_s, output_conductance,
                                              rppd_resistance)
from birch_lattice.npath.hand.switch import C_RF, F_LO, RF_LOAD, SWITCHES, size_switch, switch_bank_rf_cap, switch_ron

LO_EDGE = 20e-12

# the tones reach this far past f_c ± BW of H_s, in bandwidths
TONE_SPARE = 0.2


def lo_duty(corner, f_lo=F_LO, edge=LO_EDGE):
    """Part of the period that a switch conducts: its gate above V_CM + V_T on the ramps."""
    setting = process.corner(corner)
    top = 1 / (SWITCHES * f_lo) - 2 * edge
    level = (process.V_CM + process.nmos(corner).vth) / setting.vdd
    return (top + 2 * edge * (1 - level)) * f_lo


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
        c_node=fixed_node_capacitance(corner, design.g_m, design.r_b, F_LO, design.c_b),
        g_out=output_conductance(corner, r_s) if cells_on else 0.0,
        f_lo=F_LO,
        duty=lo_duty(corner),
    )


@functools.lru_cache(maxsize=None)
def _predicted(corner, design, halved_phase):
    offsets = model_offsets(MODEL_STEP, max(MODEL_SPAN, response_reach(design)))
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


def tone_count(design=DESIGN, grid=TONE_GRID):
    """Tones on multiples 1 to N of the grid, the odd ones above f_LO and the even ones below, that reach tone_reach."""
    low, high = tone_reach(design)
    upper = math.ceil(high / grid - 1e-9)
    lower = math.ceil(-low / grid - 1e-9)
    return max(upper + (upper % 2 == 0), lower + (lower % 2 == 1))


def lowest_tone_f_lo(design=DESIGN, grid=TONE_GRID):
    """Least f_LO whose lowest response bin stays above the highest baseband tone."""
    return 2 * tone_count(design, grid) * grid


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

    for corner in process.CORNERS:
        value = predicted_figures(corner, design, halved_phase=0)["offset_error_path2_pct"]
        verdict = "fails the row" if abs(value) > OFFSET_ERROR_LIMIT else "inside the row, not caught"
        rows.append(Row(f"half_cb_phase, path 2 offset, {corner}", value, "%",
                        "LPTV model, phase 1 of path 2 from half its units",
                        f"clean {figures[corner]['offset_error_path2_pct']:+.1f} %, {verdict}"))
    return rows

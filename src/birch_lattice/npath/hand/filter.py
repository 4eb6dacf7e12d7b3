import math
from dataclasses import dataclass

import numpy as np

from birch_lattice.npath import response
from birch_lattice.npath.hand.common import Row, engineering, positive
from birch_lattice.npath.hand.gm_cell import DESIGN_R_B, G_M, cell_output
from birch_lattice.npath.hand.switch import C_RF, F_LO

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

# benches and the model's grid
SETTLING_TIME_CONSTANTS = 8
RESPONSE_REACH = 3
MODEL_STEP = 5e6
MODEL_SPAN = 500e6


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


def response_reach(design):
    """Offset from f_LO, either side, over which the hand analysis evaluates the response."""
    return RESPONSE_REACH * (design.shift + design.path_bandwidth)


def lowest_f_lo(design):
    """Least f_LO whose lower side keeps the whole evaluated response above 0 Hz."""
    return response_reach(node_design(design))


def ideal_figures(design):
    span = response_reach(design)
    offsets = model_offsets(span / 2000, span)
    return response.filter_figures(offsets, *ideal_paths(design, offsets))


def normalized_width(d):
    """Full −3 dB width of H_s in units of 1/(2π·R_B·C_B)."""
    unit = Design(g_m=d, r_b=1.0, c_b=1 / (2 * math.pi))
    return ideal_figures(unit)["bandwidth_hz"]


def choose_g_m(c_rf=C_RF, f_lo=F_LO):
    """Least G_m that keeps the systematic asymmetry f_LO·C_RF/G_m within its share."""
    return f_lo * c_rf / SYSTEMATIC_ASYMMETRY_MAX


def effective_resistance(r_b, corner="tt", g_m=G_M):
    return 1 / (1 / positive("r_b", r_b) + cell_output(g_m, corner))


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


def settling_time(design=DESIGN, f_lo=F_LO):
    """SETTLING_TIME_CONSTANTS of the node's R·C_B, rounded up to whole LO periods."""
    node = node_design(design)
    periods = math.ceil(SETTLING_TIME_CONSTANTS * node.r_b * node.c_b * f_lo - 1e-9)
    return periods / f_lo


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
    return rows


def settling_rows(design=DESIGN):
    node = node_design(design)
    tau = node.r_b * design.c_b
    settling = settling_time(design)
    return [Row("settling of the benches", settling, "s", f"{SETTLING_TIME_CONSTANTS}·R·C_B, up to whole LO periods",
                f"{settling / tau:.2f} τ, τ = {engineering(tau, 's')}")]

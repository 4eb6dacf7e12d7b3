import json
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from birch_lattice.npath import benches, block, hand, lptv, process, response
from birch_lattice.npath.figures import parse_log

R_B = 710.0
UNIT = 565e-15
UNITS = 8
C_NODE = 280e-15
G_OUT = 0.5e-3
G_M = 2.5e-3
R_ON = 220.0
C_RF = 25e-15
C_LOAD = 2e-14
LO_EDGE = 2e-11
IBIAS_DROP = 10e3
BLOCK_CURRENT = 2.5e-3
DIVIDERS = 1.2 / 20e3 + 1.2 / 30e3
FIGURES = ("offset_error_path1_pct", "offset_error_path2_pct", "rejection_db", "rejection_gain_db", "gm_current_ma",
           "df1_mhz", "df2_mhz", "bw_mhz", "reference_bw_mhz", "peak_gain_db", "gm_ms", "sideband_suppression_db",
           "c_rf1_ff", "c_rf2_ff", "model_gain_error_db", "model_frequency_error_pct")


def stand_in_path(name, sign, bias_on):
    """One path of ideal parts. Node k takes -sign·G_m·v(k-1) while IBIAS flows."""
    threshold = process.V_CM + process.nmos("tt").vth
    lines = [f".subckt {name} BB1 BB2 BB3 BB4 C1 C2 C3 C4 LO1 LO2 LO3 LO4 RF IBIAS VSS",
             f".model {name}_switch sw vt={threshold:.6g} vh=0 ron={R_ON:g} roff=1e12",
             f"CRF RF VSS {C_RF:g}"]
    for phase in range(1, 5):
        previous, after = (phase - 2) % 4 + 1, phase % 4 + 1
        lines += [f"RB{phase} BB{phase} C{phase} {R_B:g}",
                  f"CB{phase} C{phase} VSS {UNITS * UNIT + C_NODE:g}",
                  f"RG{phase} C{phase} VSS {1 / G_OUT:g}",
                  f"S{phase} RF C{phase} LO{phase} VSS {name}_switch",
                  f"BG{phase} VSS C{phase} I = {-sign * G_M / 2:g} * (v(C{previous}) - v(C{after})) * v(IBIAS) / {bias_on:g}"]
    lines.append(f".ends {name}")
    return lines


def stand_in_cells():
    bias_on = process.BIAS_CURRENT * IBIAS_DROP
    lines = stand_in_path("path_up", 1, bias_on) + stand_in_path("path_down", -1, bias_on)
    lines += [
        ".subckt npath_filter VDD VSS IBIAS BB_IP BB_QP BB_IN BB_QN LO1 LO2 LO3 LO4 RF1 RF2",
        f"RIB IBIAS VSS {IBIAS_DROP:g}",
        "RVBP1 VDD VBP 10k", "RVBP2 VBP VSS 10k", "RVBN1 VDD VBN 20k", "RVBN2 VBN VSS 10k",
        f"RSUPPLY VDD VSS {1.2 / BLOCK_CURRENT:g}",
        "XP1 BB_IP BB_QP BB_IN BB_QN P1_C1 P1_C2 P1_C3 P1_C4 LO1 LO2 LO3 LO4 RF1 IBIAS VSS path_up",
        "XP2 BB_IP BB_QP BB_IN BB_QN P2_C1 P2_C2 P2_C3 P2_C4 LO1 LO2 LO3 LO4 RF2 IBIAS VSS path_down",
        ".ends npath_filter",
        ".subckt gm_cell INP INN OUTP OUTN VBP VBN VDD VSS",
        f"GP VSS OUTP INP INN {G_M / 2:g}",
        f"GN VSS OUTN INN INP {G_M / 2:g}",
        "RSUPPLY VDD VSS 1k",
        ".ends gm_cell",
        ".subckt rppd n1 n2 n3 w=1 l=1 b=0",
        f"R1 n1 n2 {R_B:g}",
        ".ends rppd",
        ".subckt cap_cmim n1 n2 w=1 l=1",
        f"C1 n1 n2 {UNIT:g}",
        ".ends cap_cmim",
        ".subckt sg13_lv_nmos d g s b w=1 l=1 ng=1",
        f"R1 d s {R_ON:g}",
        ".ends sg13_lv_nmos",
    ]
    return "\n".join(lines) + "\n"


def model_figures(offsets):
    common = dict(r_b=R_B, c_b=UNITS * UNIT, r_switch=R_ON, c_rf=C_RF, c_load=C_LOAD, c_node=C_NODE, f_lo=1e9,
                  duty=hand.corners.lo_duty("tt", 1e9, LO_EDGE))
    up = lptv.Path(g_m=G_M, sign=1, g_out=G_OUT, **common)
    down = lptv.Path(g_m=G_M, sign=-1, g_out=G_OUT, **common)
    reference = lptv.Path(g_m=0.0, sign=1, g_out=G_OUT, **common)
    h1, h2, _ = lptv.filter_response(up, down, offsets)
    return response.filter_figures(offsets, h1, h2, lptv.response(reference, offsets))


@pytest.fixture(scope="module")
def plan():
    return block.response_plan(hand.filter.DESIGN, 1e9)


@pytest.fixture(scope="module")
def stand_in_run(tmp_path_factory, plan):
    """The response deck and its post script on the ideal stand-in, as signoff runs them."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("response")
    replicas = benches.Replicas(4.0, 10.67, 19.4, 2.4, 0.13, 2)
    title, body = benches.response_deck(plan, replicas).split("\n", 1)
    head = f".param vdd=1.2\n.param f_lo=1e9\n.param c_load={C_LOAD:g}\n.param lo_edge={LO_EDGE:g}\n"
    (folder / "run.sp").write_text(f"{title}\n{head}{stand_in_cells()}{body}")
    (folder / "response.json").write_text(json.dumps(plan))
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    simulated = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    (folder / "run.log").write_text(simulated.stdout)
    post = subprocess.run([sys.executable, "-m", "birch_lattice.npath.spectrum", str(folder / "response.json"),
                           "--folder", str(folder), "--corner", "tt", "--c-load", f"{C_LOAD:g}",
                           "--lo-edge", f"{LO_EDGE:g}"], capture_output=True, text=True, env=environment)
    return simulated, post


def test_stand_in_runs(stand_in_run):
    simulated, post = stand_in_run
    assert simulated.returncode == 0, simulated.stdout[-2000:] + simulated.stderr[-2000:]
    assert post.returncode == 0, post.stderr
    parse_log(post.stdout, FIGURES)


def test_stand_in_agrees_with_the_model(stand_in_run, plan):
    figures = parse_log(stand_in_run[1].stdout, FIGURES)
    offsets = np.array(sorted(tone["offset"] for tone in plan["tones"]))
    model = model_figures(offsets)
    for name, key in (("df1_mhz", "df1_hz"), ("df2_mhz", "df2_hz"), ("bw_mhz", "bandwidth_hz"),
                      ("reference_bw_mhz", "reference_bandwidth_hz")):
        assert figures[name] * 1e6 == pytest.approx(model[key], rel=0.02), name
    for name in ("peak_gain_db", "rejection_db", "rejection_gain_db"):
        assert figures[name] == pytest.approx(model[name], abs=0.5), name


def test_stand_in_shifts_path_1_up_and_path_2_down(stand_in_run):
    figures = parse_log(stand_in_run[1].stdout, FIGURES)
    expected = G_M / (2 * math.pi * hand.filter.DESIGN.c_b) / 1e6
    assert figures["df1_mhz"] > 0.5 * expected and figures["df2_mhz"] < -0.5 * expected
    assert figures["sideband_suppression_db"] > 30


def test_stand_in_replicas_read_their_values(stand_in_run):
    figures = parse_log(stand_in_run[1].stdout, FIGURES)
    assert figures["gm_ms"] == pytest.approx(G_M * 1e3, rel=1e-3)
    assert figures["c_rf1_ff"] == pytest.approx(C_RF * 1e15, rel=1e-3)
    assert figures["c_rf2_ff"] == pytest.approx(C_RF * 1e15, rel=1e-3)
    assert figures["model_frequency_error_pct"] < 2
    assert figures["model_gain_error_db"] < 0.5


def test_gm_current_reads_only_the_block(stand_in_run):
    # the replica gm cell and the reference block draw from supplies of their own
    figures = parse_log(stand_in_run[1].stdout, FIGURES)
    expected = BLOCK_CURRENT + DIVIDERS + process.BIAS_CURRENT
    assert figures["gm_current_ma"] == pytest.approx(expected * 1e3, rel=1e-3)

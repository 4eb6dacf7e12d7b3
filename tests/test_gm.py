import os
import shutil
import subprocess
from pathlib import Path

import pytest

from birch_lattice.npath import benches, cells, hand, process
from birch_lattice.npath.figures import parse_log

FIGURES = ("gm_ms", "tail_ua", "cm_drift_mv", "headroom_mv", "c_in_ff", "c_out_ff", "c_node_ff", "g_out_ms")
R_B = hand.gm_cell.DESIGN_R_B


def corner_header(name):
    setting = process.CORNERS[name]
    return "\n".join([f".lib cornerMOSlv.lib mos_{setting.process}",
                      f".lib cornerRES.lib res_{hand.gm_cell.CORNER_RES[name]}",
                      f".temp {setting.temperature:g}", f".param vdd={setting.vdd:g}",
                      ".param f_lo=1e9", ".param c_load=2e-14", ""])


def run_bench(tmp_path, cell_text, corner="tt", deck=None):
    """The gm deck with the corner's models and parameters at its head, as signoff runs it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    pdk_root = Path(os.environ.get("PDK_ROOT", process.DEFAULT_PDK_ROOT))
    init = pdk_root / process.PDK / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        pytest.fail(f"SG13G2 kit not found: {init}")
    shutil.copy(init, tmp_path / ".spiceinit")
    deck = deck or benches.gm_deck(1e9, R_B, process.ROLES, process.BIAS_CURRENT)
    title, body = deck.split("\n", 1)
    (tmp_path / "gm.sp").write_text(f"{title}\n{corner_header(corner)}{cell_text}{body}")
    env = {**os.environ, "PDK_ROOT": str(pdk_root), "PDK": process.PDK, "OMP_NUM_THREADS": "1"}
    return subprocess.run(["ngspice", "-b", "gm.sp"], cwd=tmp_path, capture_output=True, text=True, env=env)


def schematic():
    design = hand.gm_cell.size_gm_cell()
    gm = cells.gm_cell(round(design.rppd_width * 1e6, 3), round(design.rppd_length * 1e6, 3))
    return gm.netlist.text() + cells.bias().netlist.text()


def stand_in(vbn=0.35, vbp=0.7, drain_current=0.6e-3, common_current=10e-6, source_drop=1e3):
    """An ideal transconductor of 2 mS with fixed capacitances and 0.5 mS at each output, and a bias of resistive dividers."""
    return f"""
.subckt gm_cell INP INN OUTP OUTN VBP VBN VDD VSS
GP VSS OUTP INP INN 1m
GN VSS OUTN INN INP 1m
IP VSS OUTP {common_current:g}
IN VSS OUTN {common_current:g}
CIP INP VSS 100f
CIN INN VSS 100f
COP OUTP VSS 150f
CON OUTN VSS 150f
RO OUTP OUTN 4k
RSUPPLY VDD VSS {1.2 / drain_current:g}
RSP VDD SP {source_drop:g}
RSP2 SP VSS 1k
RSN VDD SN {source_drop:g}
RSN2 SN VSS 1k
.ends gm_cell
.subckt bias IBIAS VBP VBN VDD VSS
RI IBIAS VSS 10k
EVBP VBP VSS VDD VSS {vbp / 1.2:g}
EVBN VBN VSS VDD VSS {vbn / 1.2:g}
RC VDD CASCODE 1k
RC2 CASCODE VSS 1k
.ends bias
"""


# bench definitions on ideal parts

def test_ideal_transconductor_reads_2_ms(tmp_path):
    figures = parse_log(run_bench(tmp_path, stand_in()).stdout, FIGURES)
    assert figures["gm_ms"] == pytest.approx(2.0, rel=1e-3)
    assert figures["c_in_ff"] == pytest.approx(100, rel=1e-3)
    assert figures["c_out_ff"] == pytest.approx(150, rel=1e-3)
    assert figures["c_node_ff"] == pytest.approx(250, rel=1e-3)
    assert figures["g_out_ms"] == pytest.approx(0.5, rel=1e-3)
    # the two 2 kohm dividers draw 0.6 mA each beside the 0.6 mA load, and the figure is half the sum
    assert figures["tail_ua"] == pytest.approx(900, rel=1e-3)


@pytest.mark.parametrize("current", [10e-6, -10e-6])
def test_drift_is_the_common_current_into_the_outputs_times_r_b(tmp_path, current):
    figures = parse_log(run_bench(tmp_path, stand_in(common_current=current)).stdout, FIGURES)
    assert figures["cm_drift_mv"] == pytest.approx(current * R_B * 1e3, rel=1e-3)


# a sink in triode, then a tail with its drain pulled up to the supply
@pytest.mark.parametrize("vbn, source_drop, least", [(0.9, 1e3, "sink"), (0.35, 10, "tail")])
def test_headroom_is_the_least_margin(tmp_path, vbn, source_drop, least):
    result = run_bench(tmp_path, stand_in(vbn=vbn, source_drop=source_drop))
    names = [f"headroom_{device}{index}_mv" for device, (_, *instances) in benches.HEADROOM_DEVICES.items()
             for index in range(1, len(instances) + 1)]
    figures = parse_log(result.stdout, FIGURES + tuple(names))
    margins = {name: figures[name] for name in names}
    assert figures["headroom_mv"] == pytest.approx(min(margins.values()), abs=1e-6)
    assert min(margins, key=margins.get).startswith(f"headroom_{least}")


def test_missing_bias_gives_no_figures(tmp_path):
    text = stand_in()
    result = run_bench(tmp_path, text[:text.index(".subckt bias")])
    with pytest.raises(ValueError):
        parse_log(result.stdout, FIGURES)


def test_corner_with_another_f_lo_stops_the_run(tmp_path):
    deck = benches.gm_deck(2e9, R_B, process.ROLES, process.BIAS_CURRENT)
    result = run_bench(tmp_path, stand_in(), deck=deck)
    assert result.returncode != 0
    assert "error: the corner sets f_lo" in result.stdout


# hand analysis against one operating point of the schematic

def test_hand_gm_and_headroom_match_ngspice(tmp_path):
    figures = parse_log(run_bench(tmp_path, schematic()).stdout, FIGURES)
    design = hand.gm_cell.size_gm_cell()
    assert design.g_m == pytest.approx(figures["gm_ms"] * 1e-3, rel=0.05)
    assert min(hand.gm_cell.headrooms("tt").values()) == pytest.approx(figures["headroom_mv"] * 1e-3, rel=0.1)
    assert hand.gm_cell.drift("tt") == pytest.approx(figures["cm_drift_mv"] * 1e-3, abs=2e-3)
    assert hand.gm_cell.node_capacitance(design.r_s) == pytest.approx(figures["c_node_ff"] * 1e-15, rel=0.1)
    assert hand.gm_cell.output_conductance("tt", design.r_s) == pytest.approx(figures["g_out_ms"] * 1e-3, rel=0.15)


def test_hand_headroom_at_ss_cold(tmp_path):
    figures = parse_log(run_bench(tmp_path, schematic(), corner="ss_cold").stdout, FIGURES)
    assert min(hand.gm_cell.headrooms("ss_cold").values()) == pytest.approx(figures["headroom_mv"] * 1e-3, rel=0.1)


def test_rppd_resistance_matches_the_model(tmp_path):
    design = hand.gm_cell.size_gm_cell()
    for corner in ("tt", "ss"):
        deck = (f"rppd resistance\n{corner_header(corner)}"
                f"vr a 0 0.1\nxr a 0 0 rppd w={design.rppd_width:g} l={design.rppd_length:g} b=0\n"
                + process.control(["op", "let r = 0.1 / (-i(vr))"], ["r"]))
        simulated = process.run_ngspice(deck, tmp_path / corner, ["r"])["r"]
        assert hand.gm_cell.rppd_resistance(design.rppd_width, design.rppd_length, corner) == pytest.approx(simulated, rel=0.02)


# hand analysis on its own

def test_degeneration_gives_back_the_gm():
    for g_m in (2.0e-3, 2.5e-3, 3.0e-3):
        assert hand.gm_cell.cell_gm(hand.gm_cell.degeneration(g_m)) == pytest.approx(g_m, rel=1e-9)


@pytest.mark.parametrize("g_m", [0, -1e-3, float("nan"), True, "2.5m", 1.0])
def test_degeneration_rejects_bad_gm(g_m):
    with pytest.raises(ValueError):
        hand.gm_cell.degeneration(g_m)


def test_multitone_peak_lies_between_one_tone_and_all_in_phase():
    peak = hand.gm_cell.multitone_peak()
    count = round(hand.gm_cell.TONE_SPAN / hand.gm_cell.TONE_GRID)
    assert hand.gm_cell.TONE_AMPLITUDE * count ** 0.5 < peak < hand.gm_cell.TONE_AMPLITUDE * count / 2


def test_budgets_close_at_every_corner():
    for corner in process.CORNERS:
        assert min(hand.gm_cell.headrooms(corner).values()) >= hand.gm_cell.HEADROOM_MIN
        assert hand.gm_cell.window(corner) >= hand.gm_cell.WINDOW_MIN
        assert abs(hand.gm_cell.drift(corner)) <= hand.gm_cell.DRIFT_MAX
        assert hand.gm_cell.supply_current(corner) <= hand.gm_cell.CURRENT_BUDGET


# LVS does not compare the third terminal of rppd, so the body net is held here
def test_degeneration_body_is_the_substrate():
    lines = [line.split() for line in schematic().splitlines() if " rppd " in line]
    assert lines and all(words[3] == "VSS" for words in lines)


def test_bias_refuses_unequal_stack_and_cascode():
    roles = dict(process.ROLES)
    roles["cascode"] = process.Role("nmos", 4.0e-6, 0.13e-6, 2, process.BIAS_CURRENT)
    with pytest.raises(ValueError, match="equally wide"):
        cells.bias(roles)


def test_gm_cell_refuses_a_resistor_wider_than_its_room():
    with pytest.raises(ValueError, match="does not fit"):
        cells.gm_cell(4.5, 2.43)


@pytest.mark.parametrize("g_m, fits", [(3.9e-3, True), (4.0e-3, False)])
def test_size_gm_cell_refuses_a_resistor_below_the_shortest_rppd(g_m, fits):
    if fits:
        assert hand.gm_cell.size_gm_cell(g_m).rppd_length >= 0.5e-6
    else:
        with pytest.raises(ValueError, match="shortest"):
            hand.gm_cell.size_gm_cell(g_m)

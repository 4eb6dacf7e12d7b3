import math

import numpy as np
import pytest

from birch_lattice import tech
from birch_lattice.npath import hand, process

CORNERS = tuple(process.CORNERS)


def corner_header(title, name):
    setting = process.CORNERS[name]
    return "\n".join([title, f".lib cornerMOSlv.lib mos_{setting.process}",
                      f".lib cornerRES.lib res_{hand.gm_cell.CORNER_RES[name]}",
                      f".lib cornerCAP.lib cap_{hand.arrays.CORNER_CAP[name]}",
                      f".temp {setting.temperature:g}", ""])


# the published point, "A Multiband 4th-Order RF Transmitter ...", Section III.A

def test_published_point_is_reproduced():
    figures = hand.filter.ideal_figures(hand.filter.PUBLISHED)
    assert hand.filter.PUBLISHED.d == pytest.approx(1.3)
    assert hand.filter.PUBLISHED.shift == pytest.approx(82.76e6, rel=1e-3)
    assert figures["bandwidth_hz"] == pytest.approx(hand.filter.PUBLISHED_BANDWIDTH, rel=0.01)
    assert figures["rejection_db"] == pytest.approx(hand.filter.PUBLISHED_REJECTION, abs=0.05)
    assert figures["ripple_db"] == pytest.approx(20 * math.log10((1 + 1.3 ** 2) / 2.6), abs=0.01)


@pytest.mark.parametrize("g_m, published", hand.filter.PUBLISHED_TUNING)
def test_published_tuning_range_within_ten_percent(g_m, published):
    figures = hand.filter.ideal_figures(hand.filter.Design(g_m, hand.filter.PUBLISHED_R_B, hand.filter.PUBLISHED_C_B))
    assert figures["bandwidth_hz"] == pytest.approx(published, rel=0.10)


def test_same_offset_gain_stays_under_3_db_only_from_d_near_one():
    # the ideal fourth-order response beats the second-order one at the same offset by
    # 2.3 dB at d = 1.3, but by more than 3 dB below d of about 0.85
    def gain(d):
        return hand.filter.ideal_figures(hand.filter.Design(d / 500.0, 500.0, 5e-12))["rejection_gain_same_offset_db"]
    assert gain(1.3) == pytest.approx(2.29, abs=0.02)
    assert gain(0.9) < 3.0 < gain(0.75)


# the resized design point

def test_chosen_values_round_to_the_design_constants():
    assert hand.filter.choose_g_m() <= hand.gm_cell.G_M
    assert hand.switch.F_LO * hand.switch.C_RF / hand.gm_cell.G_M <= hand.filter.SYSTEMATIC_ASYMMETRY_MAX
    assert abs(hand.filter.choose_r_b() - hand.gm_cell.DESIGN_R_B) <= hand.filter.R_B_STEP / 2
    assert abs(hand.filter.choose_c_b() - hand.filter.DESIGN_C_B) <= hand.filter.C_B_STEP / 2
    assert hand.filter.node_design(hand.filter.DESIGN).d == pytest.approx(hand.filter.DESIGN_D, rel=0.01)


def test_node_resistance_is_r_b_beside_the_cell_output():
    g_out = hand.gm_cell.cell_output()
    assert 1 / hand.filter.effective_resistance(710.0) == pytest.approx(1 / 710.0 + g_out, rel=1e-12)


def test_r_b_refused_when_the_cell_output_alone_is_too_much():
    g_out = hand.gm_cell.cell_output()
    d = hand.gm_cell.G_M / g_out
    hand.filter.choose_r_b(d=d * 0.99)
    with pytest.raises(ValueError, match="output alone"):
        hand.filter.choose_r_b(d=d * 1.01)


def test_design_budgets_close_at_every_corner():
    for corner in CORNERS:
        figures = hand.corners.predicted_figures(corner)
        assert abs(figures["offset_error_path1_pct"]) <= hand.filter.OFFSET_ERROR_LIMIT
        assert abs(figures["offset_error_path2_pct"]) <= hand.filter.OFFSET_ERROR_LIMIT
        assert figures["rejection_db"] >= hand.filter.REJECTION_MIN
        assert figures["rejection_gain_db"] >= hand.filter.REJECTION_GAIN_MIN
        assert figures["ripple_db"] <= hand.filter.RIPPLE_MAX
        assert abs(figures["asymmetry_pct"]) <= 100 * hand.filter.SYSTEMATIC_ASYMMETRY_MAX * 1.25
    width, height = hand.arrays.floorplan(hand.arrays.size_array(hand.arrays.drawn_c_b()))
    assert width * height <= hand.arrays.AREA_LIMIT


def test_model_asymmetry_at_tt_is_the_hand_formula():
    figures = hand.corners.predicted_figures("tt")
    assert -figures["asymmetry_pct"] == pytest.approx(100 * hand.switch.F_LO * hand.switch.C_RF / hand.gm_cell.G_M, rel=0.15)


def test_settling_covers_eight_time_constants_in_whole_periods():
    node = hand.filter.node_design(hand.filter.DESIGN)
    settling = hand.filter.settling_time()
    assert settling >= hand.filter.SETTLING_TIME_CONSTANTS * node.r_b * node.c_b
    assert settling - hand.filter.SETTLING_TIME_CONSTANTS * node.r_b * node.c_b < 1 / hand.switch.F_LO
    assert settling * hand.switch.F_LO == pytest.approx(round(settling * hand.switch.F_LO), abs=1e-9)
    assert settling == pytest.approx(21e-9)


# the half_cb_phase fault

def test_half_cb_phase_moves_path_2_outwards_and_fails_at_ff():
    for corner in CORNERS:
        clean = hand.corners.predicted_figures(corner)["offset_error_path2_pct"]
        faulty = hand.corners.predicted_figures(corner, halved_phase=0)["offset_error_path2_pct"]
        assert faulty - clean == pytest.approx(16, abs=4)
    assert hand.corners.predicted_figures("ff", halved_phase=0)["offset_error_path2_pct"] > hand.filter.OFFSET_ERROR_LIMIT


def test_predicted_figures_are_copies():
    figures = hand.corners.predicted_figures("tt")
    figures["rejection_db"] = 0.0
    assert hand.corners.predicted_figures("tt")["rejection_db"] > 0


# capacitor array

def test_array_units_hold_the_drawn_capacitance():
    drawn = hand.arrays.drawn_c_b()
    array = hand.arrays.size_array(drawn)
    assert hand.arrays.corner_c_b(array, "tt") == pytest.approx(drawn, rel=2e-3)
    assert array.dummies == (hand.arrays.ARRAY_SIDE + 2) ** 2 - hand.arrays.CAPACITORS * hand.arrays.UNITS
    assert tech.on_grid(array.unit_side * 1e6)


def test_array_unit_limits():
    largest = hand.arrays.UNITS * hand.arrays.cmim_capacitance(29.56e-6, 29.56e-6)
    hand.arrays.size_array(largest * 0.999)
    with pytest.raises(ValueError, match="outside"):
        hand.arrays.size_array(largest * 1.002)
    smallest = hand.arrays.UNITS * hand.arrays.cmim_capacitance(7.4e-6, 7.4e-6)
    hand.arrays.size_array(smallest * 1.01)
    with pytest.raises(ValueError, match="outside"):
        hand.arrays.size_array(smallest * 0.95)


@pytest.mark.parametrize("corner, scale", [("tt", 1.0), ("ff", 0.9), ("ss", 1.1), ("ss_cold", 1.1)])
def test_cap_corner_scales_the_area_term_only(corner, scale):
    side = 20e-6
    perimeter = hand.arrays.CMIM_PERIMETER_CAP * 4 * side
    assert hand.arrays.cmim_capacitance(side, side, corner) - perimeter == pytest.approx(
        scale * (hand.arrays.cmim_capacitance(side, side) - perimeter), rel=1e-12)


# against ngspice and the kit's models

def test_cmim_rppd_and_switch_capacitances_match_ngspice(tmp_path):
    array = hand.arrays.size_array(hand.arrays.drawn_c_b())
    side = array.unit_side
    switch = hand.switch.size_switch()
    length = hand.arrays.size_r_b()
    omega = 2 * math.pi * 1e6
    results = {}
    for corner in ("tt", "ff"):
        deck = (corner_header("capacitances of one cap_cmim unit, one rppd head and one off switch", corner)
                + f"vc top 0 dc 0 ac 1\nxc top 0 cap_cmim w={side:g} l={side:g}\n"
                + f"vr head 0 dc 0.24 ac 1\nvrb tail 0 0.24\nxr head tail 0 rppd w={hand.arrays.R_B_WIDTH:g} l={length:g}\n"
                + f"vs source 0 dc 0.24 ac 1\nvd drain 0 0.24\n"
                + f"xs drain 0 source 0 sg13_lv_nmos w={switch.width:g} l={switch.length:g} ng={switch.fingers}\n"
                + process.control(["ac lin 1 1e6 1e6",
                                   f"let cunit = -imag(i(vc)) / {omega:.10g}",
                                   f"let chead = -imag(i(vr)) / {omega:.10g}",
                                   f"let cside = -imag(i(vs)) / {omega:.10g}"], ["cunit", "chead", "cside"]))
        results[corner] = process.run_ngspice(deck, tmp_path / corner, ["cunit", "chead", "cside"])

    for corner, values in results.items():
        assert hand.arrays.cmim_capacitance(side, side, corner) == pytest.approx(values["cunit"], rel=0.01)
    assert hand.arrays.r_b_node_cap(hand.arrays.R_B_WIDTH, length) == pytest.approx(results["tt"]["chead"], rel=0.05)
    assert hand.switch.switch_node_cap(switch.finger_width, switch.fingers, "tt") == pytest.approx(
        results["tt"]["cside"], rel=0.10)


def test_r_b_length_gives_r_b_in_the_kit_model(tmp_path):
    length = hand.arrays.size_r_b()
    deck = (corner_header("R_B resistance", "tt")
            + f"va a 0 1\nxr a 0 0 rppd w={hand.arrays.R_B_WIDTH:g} l={length:g}\n"
            + process.control(["op", "let r = 1 / -i(va)"], ["r"]))
    simulated = process.run_ngspice(deck, tmp_path, ["r"])["r"]
    assert simulated == pytest.approx(hand.gm_cell.DESIGN_R_B, rel=0.01)


def test_lo_duty_against_the_sampled_pulse():
    vdd = process.CORNERS["tt"].vdd
    period = 1 / hand.switch.F_LO
    time = np.linspace(0, period, 400001)
    edge = hand.corners.LO_EDGE
    top = period / 4 - 2 * edge
    gate = np.interp(time, [0, edge, edge + top, 2 * edge + top, period], [0, vdd, vdd, 0, 0])
    level = process.V_CM + process.nmos("tt").vth
    assert hand.corners.lo_duty("tt") == pytest.approx(np.mean(gate > level), rel=1e-3)


# worst corner

@pytest.mark.parametrize("values, low, high, worst", [
    ({"tt": 10.0, "ff": 9.0}, 8.0, None, "ff"),
    ({"tt": 9.0, "ff": 10.0}, 8.0, None, "tt"),
    ({"tt": 0.2, "ff": 0.4}, None, 3.0, "ff"),
    ({"tt": 0.4, "ff": 0.2}, None, 3.0, "tt"),
    ({"tt": -11.0, "ff": 12.0}, -20.0, 20.0, "ff"),
    ({"tt": 12.0, "ff": -11.0}, -20.0, 20.0, "tt"),
    ({"tt": -12.0, "ff": 11.0}, -20.0, 20.0, "tt"),
    ({"tt": 7.9, "ff": 8.1}, 8.0, None, "tt"),
])
def test_worst_corner_picks_the_least_margin(values, low, high, worst):
    assert hand.corners.worst_corner(values, low, high) == worst


@pytest.mark.parametrize("values, low, high", [
    ({}, 8.0, None), ({"tt": 1.0}, None, None), ({"tt": float("nan"), "ff": 9.0}, 8.0, None),
])
def test_worst_corner_refuses_bad_input(values, low, high):
    with pytest.raises(ValueError):
        hand.corners.worst_corner(values, low, high)


# the printed table

def test_table_names_the_half_cb_phase_figure_at_every_corner():
    rows = {row.quantity: row for row in hand.table.design_table()}
    for corner in CORNERS:
        assert f"half_cb_phase, path 2 offset, {corner}" in rows
    assert rows["half_cb_phase, path 2 offset, ff"].margin.endswith("fails the row")
    for row in rows.values():
        assert math.isfinite(row.value)


def test_model_takes_the_array_wiring_of_its_own_c_b():
    # a smaller C_B has smaller units and shorter lines, so less of the array's wiring on each node
    small = hand.filter.Design(hand.filter.DESIGN.g_m, hand.filter.DESIGN.r_b, 3.0e-12)
    path = hand.corners.corner_path("tt", 1, small)
    assert path.c_node == pytest.approx(hand.arrays.fixed_node_capacitance("tt", c_b=3.0e-12))
    assert path.c_node < hand.arrays.fixed_node_capacitance("tt") - 5e-15

import math
import re

import numpy as np
import pytest

from birch_lattice.npath import benches, block, cells, hand, lptv

DESIGN = hand.filter.DESIGN
F_LO = hand.switch.F_LO


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("filter")
    block.build(F_LO, DESIGN.g_m, DESIGN.c_b, DESIGN.r_b, out=out)
    return out


def subckts(text):
    found = {}
    for match in re.finditer(r"(?ms)^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends \1$", text):
        found[match[1]] = (match[2].split(), [line.split() for line in match[3].splitlines()])
    return found


def coupling_from_netlist(path_lines, g_m=1.0):
    """Current into each capacitor node per volt on each, from the gm_cell lines of one path."""
    index = {f"C{phase}": phase - 1 for phase in range(1, 5)}
    matrix = np.zeros((5, 5))
    for words in path_lines:
        if words[-1] != "gm_cell":
            continue
        inp, inn, outp, outn = words[1:5]
        for out, sense in ((outp, 1), (outn, -1)):
            matrix[index[out], index[inp]] += sense * g_m / 2
            matrix[index[out], index[inn]] -= sense * g_m / 2
    return matrix


# wiring of the shift

@pytest.mark.parametrize("sign, name", [(1, "npath_path1"), (-1, "npath_path2")])
def test_gm_wiring_matches_the_model(built, sign, name):
    _, lines = subckts((built / "netlists" / "npath_filter.spice").read_text())[name]
    expected = lptv.coupling(lptv.Path(r_b=1.0, c_b=1.0, g_m=1.0, sign=sign))
    assert np.allclose(coupling_from_netlist(lines), expected)


def test_path_1_node_2_takes_minus_node_1():
    lines = [line.split() for line in cells.npath_path_netlist(1).text().splitlines()]
    matrix = coupling_from_netlist(lines)
    # antiphase inputs: v3 = -v1
    assert matrix[1, 0] - matrix[1, 2] == pytest.approx(-1.0)
    assert matrix[3, 0] - matrix[3, 2] == pytest.approx(1.0)


def test_swapped_outputs_read_as_the_other_path():
    lines = [line.split() for line in cells.npath_path_netlist(-1).text().splitlines()]
    up = lptv.coupling(lptv.Path(r_b=1.0, c_b=1.0, g_m=1.0, sign=1))
    assert not np.allclose(coupling_from_netlist(lines), up)


def test_bad_sign_is_refused():
    with pytest.raises(ValueError, match="sign must be"):
        cells.npath_path_netlist(0)


# contents

def test_filter_holds_only_kit_devices_and_own_cells(built):
    found = subckts((built / "netlists" / "npath_filter.spice").read_text())
    kit = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
    for name, (_, lines) in found.items():
        for words in lines:
            assert words[0][0].upper() == "X", f"{name}: {' '.join(words)} is not a subcircuit instance"
            model = next(word for word in words[1:] if "=" not in word and word in kit | set(found)) if any(
                "=" in word for word in words) else words[-1]
            assert model in kit | set(found), f"{name}: {' '.join(words)}"


def test_filter_pins_follow_the_table(built):
    ports, _ = subckts((built / "netlists" / "npath_filter.spice").read_text())["npath_filter"]
    assert ports == ["VDD", "VSS", "IBIAS", "BB_IP", "BB_QP", "BB_IN", "BB_QN", "LO1", "LO2", "LO3", "LO4", "RF1", "RF2"]


def test_capacitor_nodes_are_named_in_the_top_cell(built):
    _, lines = subckts((built / "netlists" / "npath_filter.spice").read_text())["npath_filter"]
    nets = {net for words in lines for net in words[1:-1]}
    for path in (1, 2):
        for phase in range(1, 5):
            assert f"P{path}_C{phase}" in nets
    assert {"VBP", "VBN"} <= nets


def test_each_c_b_is_drawn_as_the_design_value_less_its_fixed_part(built):
    ports, lines = subckts((built / "netlists" / "npath_filter.spice").read_text())["cb_array"]
    assert ports == [f"P{path}_C{phase}" for path in (1, 2) for phase in range(1, 5)] + ["VSS"]
    units = {}
    for words in lines:
        assert words[-3] == "cap_cmim" and words[2] == "VSS"
        side = float(words[-2].removeprefix("w=").removesuffix("u"))
        assert words[-1] == f"l={side:g}u"
        units.setdefault(words[1], []).append(side)
    assert sorted(units) == sorted(ports)
    assert len(units.pop("VSS")) == 36
    drawn = hand.arrays.drawn_c_b(DESIGN)
    for sides in units.values():
        assert len(sides) == hand.arrays.UNITS
        # hand: 1.5 fF/um2 and 40 aF/um of perimeter
        total = sum(1.5e-15 * side ** 2 + 40e-18 * 4 * side for side in sides)
        assert total == pytest.approx(drawn, rel=0.01)
        assert total == pytest.approx(DESIGN.c_b - 389e-15, rel=0.01)


def test_r_b_follows_the_hand_analysis(built):
    ports, lines = subckts((built / "netlists" / "npath_filter.spice").read_text())["rb_array"]
    assert ports == ["BB_IP", "BB_QP", "BB_IN", "BB_QN"] + [f"P{path}_C{phase}" for path in (1, 2)
                                                            for phase in range(1, 5)] + ["VSS"]
    resistors = [words for words in lines if words[4] == "rppd"]
    assert [words[1:4] for words in resistors[:8]] == [
        [f"P{path}_C{phase}", source, "VSS"] for phase, source in enumerate(["BB_IP", "BB_QP", "BB_IN", "BB_QN"], 1)
        for path in (1, 2)]
    assert [words[1:4] for words in resistors[8:]] == [["VSS", "VSS", "VSS"]] * 4
    length = float(resistors[0][6].removeprefix("l=").removesuffix("u"))
    assert {words[5] for words in resistors} == {"w=4u"}
    assert {words[6] for words in resistors} == {resistors[0][6]}
    assert hand.gm_cell.rppd_resistance(4e-6, length * 1e-6) == pytest.approx(DESIGN.r_b, abs=1.0)


def test_filter_joins_the_arrays_to_both_paths(built):
    _, lines = subckts((built / "netlists" / "npath_filter.spice").read_text())["npath_filter"]
    nets = {words[0]: words[1:-1] for words in lines}
    nodes = [f"P{path}_C{phase}" for path in (1, 2) for phase in range(1, 5)]
    assert nets["XCB"] == nodes + ["VSS"]
    assert nets["XRB"] == ["BB_IP", "BB_QP", "BB_IN", "BB_QN"] + nodes + ["VSS"]
    assert nets["XP1"][:4] == nodes[:4] and nets["XP2"][:4] == nodes[4:]


# response plan

def test_plan_window_holds_whole_periods_and_the_tone_grid():
    plan = block.response_plan(DESIGN, F_LO)
    assert plan["f_lo"] * plan["window"] == pytest.approx(100)
    assert plan["window"] / plan["sample_step"] == pytest.approx(round(plan["window"] / plan["sample_step"]))
    assert plan["settling"] == pytest.approx(21e-9)
    for tone in plan["tones"]:
        bins = abs(tone["offset"]) * plan["window"]
        assert bins == pytest.approx(round(bins))
        assert (tone["offset"] > 0) == (round(bins) % 2 == 1)


def test_plan_tones_reach_past_the_band_at_every_corner():
    plan = block.response_plan(DESIGN, F_LO)
    offsets = [tone["offset"] for tone in plan["tones"]]
    low, high = hand.corners.tone_reach(DESIGN)
    assert min(offsets) <= low and max(offsets) >= high
    assert len(offsets) <= round(hand.gm_cell.TONE_SPAN / hand.gm_cell.TONE_GRID)


@pytest.mark.parametrize("f_lo", [0.8e9, 1.234e9, 1.8e9])
def test_plan_at_other_f_lo_keeps_bins_whole(f_lo):
    plan = block.response_plan(DESIGN, f_lo)
    assert plan["f_lo"] * plan["window"] == pytest.approx(round(plan["f_lo"] * plan["window"]))
    assert plan["window"] / plan["sample_step"] == pytest.approx(round(plan["window"] / plan["sample_step"]))
    assert plan["sample_step"] <= benches.SAMPLE_STEP


@pytest.mark.parametrize("low, high, count", [
    (-85e6, 85e6, 10),
    (-95e6, 95e6, 11),
    (-79e6, 101e6, 11),
    (-101e6, 95e6, 12),
    (-100e6, 100e6, 11),
])
def test_tone_count_takes_the_odd_and_even_side_each(monkeypatch, low, high, count):
    monkeypatch.setattr(hand.corners, "tone_reach", lambda design: (low, high))
    assert hand.corners.tone_count(DESIGN, 10e6) == count


def test_baseband_phases_lead_on_the_upper_side():
    tones = [{"offset": 10e6, "amplitude": 1e-3, "phase": 0.0}, {"offset": -20e6, "amplitude": 1e-3, "phase": 0.0}]
    line = " ".join(benches.baseband_source("bq", "bb_qp", 1, tones, 0.24))
    phases = [float(value) for value in re.findall(r"\*time([+-][0-9.e+-]+)\)", line)]
    assert phases == pytest.approx([math.pi / 2, -math.pi / 2])

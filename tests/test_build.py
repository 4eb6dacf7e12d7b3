import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from birch_lattice.npath import block, hand

DESIGN = hand.filter.DESIGN
POINT = {"f_lo": hand.switch.F_LO, "gm": DESIGN.g_m, "c_b": DESIGN.c_b, "r_b": DESIGN.r_b}
JUST = 1e-6


def call(**changes):
    values = dict(POINT, **changes)
    return values["f_lo"], values["gm"], values["c_b"], values["r_b"]


def refused(tmp_path, message, **changes):
    out = tmp_path / "views"
    with pytest.raises(ValueError, match=message):
        block.build(*call(**changes), out=out)
    assert not out.exists()


# the calls that were taken before

@pytest.mark.parametrize("changes, message", [
    ({"f_lo": math.nan}, "f_lo must be a finite number"),
    ({"c_b": math.nan}, "c_b must be a finite number"),
    ({"r_b": math.inf}, "r_b must be a finite number"),
    ({"f_lo": True}, "f_lo must be a real number, got bool"),
    ({"c_b": 1.0}, "c_b = 1 F is outside 1.03 pF to 21.6 pF"),
    ({"f_lo": 5e9}, "f_lo = 5 GHz is above 1.9 GHz"),
])
def test_reported_calls_are_refused(tmp_path, changes, message):
    refused(tmp_path, message, **changes)


@pytest.mark.parametrize("name", ["f_lo", "gm", "c_b", "r_b"])
@pytest.mark.parametrize("value, message", [
    (True, "real number, got bool"),
    (False, "real number, got bool"),
    ("1", "real number, got str"),
    (None, "real number, got NoneType"),
    (math.nan, "finite number"),
    (math.inf, "finite number"),
    (-math.inf, "finite number"),
    (0, "must be positive"),
    (0.0, "must be positive"),
    (-1.0, "must be positive"),
])
def test_not_a_number_is_refused(tmp_path, name, value, message):
    refused(tmp_path, f"{name} {'=' if 'positive' in message else 'must'}|{name} must be", **{name: value})
    with pytest.raises(ValueError, match=message):
        block.check_arguments(*call(**{name: value}))


# just past each end of each range

def spans():
    return {
        "r_b": hand.arrays.r_b_span(),
        "gm": hand.gm_cell.g_m_span(),
        "c_b": hand.arrays.c_b_span(DESIGN.g_m, DESIGN.r_b, hand.switch.F_LO),
        "f_lo": (hand.filter.lowest_f_lo(DESIGN), hand.switch.highest_f_lo()),
    }


@pytest.mark.parametrize("name", ["r_b", "gm", "c_b", "f_lo"])
@pytest.mark.parametrize("end", [0, 1])
def test_range_ends(name, end):
    limit = spans()[name][end]
    outside = limit * (1 - JUST if end == 0 else 1 + JUST)
    inside = limit * (1 + JUST if end == 0 else 1 - JUST)
    block.check_ranges(*call(**{name: inside}))
    with pytest.raises(ValueError, match=f"{name} = .* is (outside|below|above)"):
        block.check_arguments(*call(**{name: outside}))


def test_reach_refuses_a_response_that_folds_over_zero():
    lowest = hand.filter.lowest_f_lo(DESIGN)
    with pytest.raises(ValueError, match="f_lo = .* is below 630 MHz"):
        block.check_arguments(*call(f_lo=lowest * (1 - JUST)))
    with pytest.raises(ValueError, match="f_lo = .* is not above 760 MHz, twice the highest tone"):
        block.check_reach(*call(f_lo=lowest * (1 + JUST)))

    # a smaller C_B widens the path and the shift, so the same f_lo is too low
    with pytest.raises(ValueError, match="f_lo = 1 GHz is below 2.88 GHz"):
        block.check_arguments(*call(c_b=1.05e-12))


def test_tones_keep_clear_of_baseband():
    # 38 tones on 10 MHz: the lowest response bin, f_lo - 380 MHz, must stay above the 380 MHz tone
    lowest = hand.corners.lowest_tone_f_lo(DESIGN)
    assert lowest == pytest.approx(760e6)
    block.check_reach(*call(f_lo=lowest * (1 + JUST)))
    with pytest.raises(ValueError, match="is not above 760 MHz"):
        block.check_reach(*call(f_lo=lowest))


def test_ranges_hold_the_design_point():
    for name, (low, high) in spans().items():
        assert low < POINT[name] < high, name


def test_range_values_by_hand():
    # rppd 4 um wide: 2·35 Ω·um/4 um of heads, 260 Ω/sq over W + 6 nm, 0.5 and 100 um long
    low, high = hand.arrays.r_b_span()
    assert low == pytest.approx(2 * 35 / 4 + 260 * 0.5 / 4.006)
    assert high == pytest.approx(2 * 35 / 4 + 260 * 100 / 4.006)

    # 8 units of 1.5 fF/um² and 40 aF/um, 7.4 and 41.805 um square, over the devices' part of the node and
    # the array's wiring at that unit
    low, high = hand.arrays.c_b_span()
    devices = sum(hand.arrays.device_node_parts("tt").values())
    for span, side in ((low, 7.4), (high, 41.805)):
        wiring = hand.arrays.mean_array_wiring(hand.arrays.square_array(side * 1e-6))
        assert span - devices - wiring == pytest.approx(8 * (1.5e-15 * side ** 2 + 40e-18 * 4 * side))

    node = hand.filter.node_design(DESIGN)
    assert hand.filter.lowest_f_lo(DESIGN) == pytest.approx(3 * (2.5e-3 / (2 * math.pi * 4.8e-12)
                                                                  + 1 / (math.pi * node.r_b * 4.8e-12)))


def test_each_end_of_g_m_draws_a_cell():
    low, high = hand.gm_cell.g_m_span()
    shortest = hand.gm_cell.size_gm_cell(high * (1 - JUST))
    longest = hand.gm_cell.size_gm_cell(low * (1 + JUST))
    assert shortest.rppd_length == pytest.approx(0.5e-6)
    assert longest.rppd_length == pytest.approx(100e-6)

    # the ends themselves, which a draw of build() found refused by round-off
    assert hand.gm_cell.size_gm_cell(high).rppd_length == pytest.approx(0.5e-6)
    assert hand.gm_cell.size_gm_cell(low).rppd_length == pytest.approx(100e-6)
    with pytest.raises(ValueError, match="above the longest"):
        hand.gm_cell.size_gm_cell(low * (1 - JUST))


@pytest.mark.parametrize("end", [0, 1])
def test_top_of_c_b_draws_the_largest_unit(end):
    # a draw of build() found the top 1 % of C_B refused, because the array that sets the wiring was sized
    # without it and needed a unit past the largest
    g_m = hand.gm_cell.g_m_span()[end]
    _, top = hand.arrays.c_b_span(g_m, DESIGN.r_b)
    block.check_arguments(hand.switch.F_LO, g_m, top, DESIGN.r_b)
    design = hand.filter.Design(g_m, DESIGN.r_b, top)
    side = hand.arrays.size_array(hand.arrays.drawn_c_b(design)).unit_side
    assert side == pytest.approx(hand.arrays.unit_side_range()[1], abs=hand.common.GRID)
    with pytest.raises(ValueError, match=r"c_b = 21.6 pF is outside 1.0\d pF to 21.6 pF"):
        block.check_arguments(hand.switch.F_LO, g_m, top * (1 + JUST), DESIGN.r_b)


# switch sizing follows f_lo

def test_switch_widens_with_f_lo():
    widths = [hand.switch.size_switch(f_lo).finger_width for f_lo in (0.8e9, 1e9, 1.4e9, 1.8e9)]
    assert widths == sorted(widths) and widths[0] < widths[-1]
    assert hand.switch.size_switch(1e9).finger_width == pytest.approx(2.4e-6)


def test_switch_at_highest_f_lo():
    highest = hand.switch.highest_f_lo()
    switch = hand.switch.size_switch(highest * (1 - JUST))
    assert switch.finger_width == pytest.approx(hand.switch.widest_finger())
    with pytest.raises(ValueError, match="does not fit"):
        hand.switch.size_switch(highest * (1 + JUST))


def test_two_gigahertz_is_past_the_switch_rule():
    # the bank for 9.4 ps at 2 GHz is 26 fF, more than the 25 fF that C_RF leaves beside the load
    with pytest.raises(ValueError, match="does not fit"):
        hand.switch.size_switch(2e9)
    with pytest.raises(ValueError, match="f_lo = 2 GHz is above 1.9 GHz"):
        block.check_arguments(*call(f_lo=2e9))


def test_build_draws_the_switch_for_its_f_lo(tmp_path):
    drawn = {}
    for f_lo in (1e9, 1.8e9):
        out = tmp_path / f"{f_lo:g}"
        block.build(*call(f_lo=f_lo), out=out)
        line = next(text for text in (out / "netlists" / "switch_bank.spice").read_text().splitlines()
                    if text.startswith("XM1 "))
        drawn[f_lo] = float(line.split("w=")[1].split("u")[0])
        assert f"ac lin 1 {f_lo:.12g} {f_lo:.12g}" in (out / "npath_filter" / "benches" / "switch.sp").read_text()
    assert drawn[1e9] == pytest.approx(2 * 2.4)
    assert drawn[1.8e9] == pytest.approx(2 * hand.switch.size_switch(1.8e9).finger_width * 1e6)
    assert drawn[1.8e9] > drawn[1e9]


def test_command_line_refuses_with_the_reason(tmp_path):
    environment = {**os.environ, "PYTHONPATH": str(Path(__file__).parents[1] / "src")}
    run = subprocess.run([sys.executable, "-m", "birch_lattice.npath.block", "--out", str(tmp_path / "views"),
                          "--f-lo", "nan"], capture_output=True, text=True, env=environment)
    assert run.returncode == 2
    assert "f_lo must be a finite number" in run.stderr
    assert not (tmp_path / "views").exists()

import math
import os
import re
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from birch_lattice import tech
from birch_lattice.npath import block, cells, hand
from birch_lattice.npath.hand.common import apart, inward

DESIGN = hand.filter.DESIGN
POINT = {"f_lo": hand.switch.F_LO, "gm": DESIGN.g_m, "c_b": DESIGN.c_b, "r_b": DESIGN.r_b}
JUST = 1e-6
ROOT = Path(__file__).parents[1]
UNITS = {"f_lo": "Hz", "gm": "S", "c_b": "F", "r_b": "Ω"}
POWERS = {"f": -15, "p": -12, "n": -9, "µ": -6, "m": -3, "": 0, "k": 3, "M": 6, "G": 9}
QUANTITY = r"(\d+(?:\.\d+)?) ([fpnµmkMG]?)(?:Hz|S|F|Ω)"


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
    ({"c_b": 1.0}, "c_b = 1 F is outside 1.04 pF to 11.0 pF"),
    ({"f_lo": 5e9}, "f_lo = 5 GHz is above 1.90 GHz"),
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
    with pytest.raises(ValueError, match=r"f_lo = 630\.\d+ MHz is below 630\.\d+ MHz"):
        block.check_arguments(*call(f_lo=lowest * (1 - JUST)))
    with pytest.raises(ValueError, match="f_lo = .* is not above 760 MHz, twice the highest baseband tone"):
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

    # 8 units of 1.5 fF/um² and 40 aF/um, 7.4 and 29.56 um square, over the devices' part of the node and
    # the array's wiring at that unit
    low, high = hand.arrays.c_b_span()
    devices = sum(hand.arrays.device_node_parts("tt").values())
    for span, side in ((low, 7.4), (high, 29.56)):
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
    with pytest.raises(ValueError, match=r"c_b = 1[01]\.\d+ pF is outside 1\.0\d pF to 1[01]\.\d+ pF"):
        block.check_arguments(hand.switch.F_LO, g_m, top * (1 + JUST), DESIGN.r_b)


# printed ends

def quantity(text):
    """A printed value as a Decimal, and one step in its last digit."""
    number, prefix = re.fullmatch(QUANTITY, text).groups()
    places = Decimal(number).as_tuple().exponent
    return Decimal(number).scaleb(POWERS[prefix]), Decimal(1).scaleb(places + POWERS[prefix])


def taken(name, value):
    try:
        block.check_arguments(*call(**{name: float(value)}))
    except ValueError:
        return False
    return True


def refusal(name, value):
    with pytest.raises(ValueError) as error:
        block.check_arguments(*call(**{name: float(value)}))
    return str(error.value)


def assert_apart(message):
    """The value and the end that it passed read differently, and on the side that the message gives."""
    patterns = {
        "outside": rf"\S+ = ({QUANTITY}) is outside ({QUANTITY}) to ({QUANTITY}),",
        "above": rf"\S+ = ({QUANTITY}) is above ({QUANTITY}),",
        "below": rf"\S+ = ({QUANTITY}) is below ({QUANTITY}),",
        "not above": rf"\S+ = ({QUANTITY}) is not above ({QUANTITY}),",
    }
    for kind, pattern in patterns.items():
        found = re.match(pattern, message)
        if found:
            break
    else:
        pytest.fail(f"no value and end in: {message}")
    value, *ends = (quantity(found.group(index))[0] for index in range(1, len(found.groups()) + 1, 3))
    if kind == "outside":
        assert value < ends[0] or value > ends[1], message
    elif kind == "above":
        assert value > ends[0], message
    elif kind == "below":
        assert value < ends[0], message
    else:
        assert value <= ends[0], message


def readme_ranges():
    section = (ROOT / "README.md").read_text().split("## Building the filter\n", 1)[1].split("\n## ", 1)[0]
    ranges = {}
    for line in section.splitlines():
        columns = [column.strip() for column in line.strip().strip("|").split("|")]
        if len(columns) == 3 and columns[0] in UNITS:
            low, high = columns[1].split(" to ")
            ranges[columns[0]] = (quantity(low), quantity(high))
    return ranges


@pytest.mark.parametrize("changes", [{"f_lo": 1.9e9}, {"f_lo": 760e6}, {"gm": 3.95e-3}, {"gm": 178e-6},
                                     {"c_b": 1.03e-12}, {"c_b": 21.6e-12}, {"r_b": 6.51e3}])
def test_reported_ends_print_the_value_apart_from_the_end(changes):
    # each of these printed the value and its end alike, as "f_lo = 1.9 GHz is above 1.9 GHz"
    (name, value), = changes.items()
    assert_apart(refusal(name, value))


def test_value_and_end_are_told_apart_in_both_orders():
    assert apart(1.9e9, 1899649230.7692318, "Hz") == ("1.9 GHz", "1.8996 GHz")
    assert apart(1899649230.7692318, 1.9e9, "Hz") == ("1.8996 GHz", "1.9000 GHz")
    assert apart(5e9, 1.9e9, "Hz") == ("5 GHz", "1.90 GHz")
    assert apart(760e6, 760e6, "Hz") == ("760 MHz", "760 MHz")
    assert apart(1.0000000000000002, 1.0, "F") == ("1.0000000000000002 F", "1.0000000000000000 F")
    assert inward(1.7803996771705464e-4, 3.945051372397825e-3, "S") == ("179 µS", "3.94 mS")
    assert inward(178e-6, 3.94e-3, "S") == ("178 µS", "3.94 mS")
    assert inward(999.91e6, 1.0009e9, "Hz") == ("1.00 GHz", "1.00 GHz")


def test_readme_ranges_are_taken_at_their_printed_ends():
    ranges = readme_ranges()
    assert sorted(ranges) == sorted(UNITS)
    for name, ((low, low_step), (high, high_step)) in ranges.items():
        assert taken(name, low) and taken(name, high), name
        for outside in (low - low_step, high + high_step):
            assert_apart(refusal(name, outside))


def test_readme_ranges_are_the_computed_ranges():
    printed = {name: (float(low), float(high)) for name, ((low, _), (high, _)) in readme_ranges().items()}
    assert printed == block.accepted_ranges()


def test_range_end_lands_on_the_digit_grid(monkeypatch):
    monkeypatch.setattr(block, "accepts", lambda r_b: 123.45 <= r_b <= 987.65)
    assert block.range_end("r_b", 40.0, 3) == 124.0
    assert block.range_end("r_b", 5000.0, 3) == 987.0
    assert block.range_end("r_b", 40.0, 4) == 123.5
    assert block.range_end("r_b", 5000.0, 4) == 987.6

    # an end on the grid itself, taken or not, and one across a decade
    monkeypatch.setattr(block, "accepts", lambda r_b: 125.0 < r_b <= 990.0)
    assert block.range_end("r_b", 40.0, 3) == 126.0
    assert block.range_end("r_b", 5000.0, 3) == 990.0
    monkeypatch.setattr(block, "accepts", lambda r_b: 99.95 <= r_b <= 1000.5)
    assert block.range_end("r_b", 40.0, 3) == 100.0
    assert block.range_end("r_b", 5000.0, 3) == 1000.0

    # a bracket whose outer value is taken, or whose design value is not
    with pytest.raises(ValueError, match="r_b is not taken"):
        block.range_end("r_b", 990.0, 3)
    monkeypatch.setattr(block, "accepts", lambda r_b: r_b > 800.0)
    with pytest.raises(ValueError, match="r_b is not taken"):
        block.range_end("r_b", 5000.0, 3)


# limits that several arguments move

@pytest.mark.parametrize("changes, mover", [
    ({"r_b": 50.0}, "a larger r_b"),
    ({"c_b": 2e-12}, "a larger r_b or c_b"),
    ({"gm": 3.9e-3}, "A smaller gm"),
])
def test_joint_limit_names_the_argument_that_moves_it(changes, mover):
    # r_b = 50 Ω was refused as f_lo = 1 GHz below 4.33 GHz, with no word of r_b's part in it
    (name, value), = changes.items()
    message = refusal(name, value)
    assert message.startswith("f_lo = 1 GHz is ")
    assert f"{name} = " in message and mover in message and message.endswith("lowers this limit.")


def test_c_b_span_names_what_moves_it():
    assert refusal("c_b", 12e-12).endswith("with the node's fixed capacitance, which a larger gm, r_b or f_lo raises")


def test_limits_move_the_way_the_messages_say():
    Design = hand.filter.Design
    reach = hand.filter.lowest_f_lo
    assert reach(Design(1.2 * DESIGN.g_m, DESIGN.r_b, DESIGN.c_b)) > reach(DESIGN)
    assert reach(Design(DESIGN.g_m, 1.2 * DESIGN.r_b, DESIGN.c_b)) < reach(DESIGN)
    assert reach(Design(DESIGN.g_m, DESIGN.r_b, 1.2 * DESIGN.c_b)) < reach(DESIGN)

    # the tone limit moves in steps of 20 MHz, so each step is wide enough to cross one
    tone = hand.corners.lowest_tone_f_lo
    assert tone(Design(1.2 * DESIGN.g_m, DESIGN.r_b, DESIGN.c_b)) > tone(DESIGN)
    assert tone(Design(DESIGN.g_m, 0.6 * DESIGN.r_b, DESIGN.c_b)) > tone(DESIGN)
    assert tone(Design(DESIGN.g_m, DESIGN.r_b, 1.25 * DESIGN.c_b)) < tone(DESIGN)

    low, high = hand.arrays.c_b_span(DESIGN.g_m, DESIGN.r_b, hand.switch.F_LO)
    for moved in (hand.arrays.c_b_span(1.2 * DESIGN.g_m, DESIGN.r_b, hand.switch.F_LO),
                  hand.arrays.c_b_span(DESIGN.g_m, 1.2 * DESIGN.r_b, hand.switch.F_LO),
                  hand.arrays.c_b_span(DESIGN.g_m, DESIGN.r_b, 1.5 * hand.switch.F_LO)):
        assert moved[0] > low and moved[1] > high


# C_B's array under half of a chip's MIM

def test_largest_c_b_draws_half_a_chip_of_mim(tmp_path):
    # 100 units of 29.56 um hold 87,379 um2, and the next grid step, 29.565 um, 87,409 um2
    top = hand.arrays.c_b_span()[1]
    block.build(*call(c_b=top), out=tmp_path)
    sides = [float(line.split("w=")[1].split("u")[0])
             for line in (tmp_path / "netlists" / "cb_array.spice").read_text().splitlines() if "cap_cmim" in line]
    assert len(sides) == 100 and set(sides) == {29.56}
    assert sum(side ** 2 for side in sides) <= 87400

    beyond = tech.snap(29.56 + tech.GRID)
    assert 100 * beyond ** 2 > 87400
    with pytest.raises(ValueError, match=r"unit_side = 29.565 um is outside 7.4 to 29.56 um"):
        cells.cb_array(beyond)
    assert cells.cb_array_unit_range() == (7.4, 29.56)

    # the C_B whose unit would take that next step
    unit = hand.arrays.cmim_capacitance(beyond * 1e-6, beyond * 1e-6) - hand.arrays.cmim_capacitance(29.56e-6, 29.56e-6)
    with pytest.raises(ValueError, match="c_b = .* is outside"):
        block.check_arguments(*call(c_b=top + hand.arrays.UNITS * unit))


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
    with pytest.raises(ValueError, match="f_lo = 2 GHz is above 1.90 GHz"):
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

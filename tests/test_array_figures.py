from pathlib import Path

import pytest

from birch_lattice.npath import figures, hand

BENCH = Path(__file__).resolve().parents[1] / "doc" / "figures" / "arrays_bench.csv"


@pytest.fixture(scope="module")
def bench():
    table = figures.read_csv(BENCH)
    assert sorted(table) == sorted(figures.CORNERS)
    return table


@pytest.fixture(scope="module")
def array():
    return hand.arrays.size_array(hand.arrays.drawn_c_b())


@pytest.mark.parametrize("corner", figures.CORNERS)
def test_each_node_within_3_percent_of_the_hand_prediction(bench, array, corner):
    for path in (1, 2):
        for phase in range(1, 5):
            predicted = hand.arrays.array_node_capacitance(array, phase, corner) * 1e15
            assert bench[corner][f"c_p{path}_c{phase}_ff"] == pytest.approx(predicted, rel=0.03)


@pytest.mark.parametrize("corner", figures.CORNERS)
def test_each_r_b_within_3_percent_of_the_hand_value(bench, corner):
    predicted = hand.gm_cell.rppd_resistance(hand.arrays.R_B_WIDTH, hand.arrays.size_r_b(), corner)
    for path in (1, 2):
        for phase in range(1, 5):
            assert bench[corner][f"r_p{path}_c{phase}_ohm"] == pytest.approx(predicted, rel=0.03)


def test_one_unit_against_a_hand_calculation(bench, array):
    # 19.04 um square: 1.5 fF/um2 · 362.52 um2 + 40 aF/um · 76.16 um = 546.8 fF, and the node holds eight
    side = array.unit_side * 1e6
    assert side == pytest.approx(19.04)
    unit = 1.5 * side ** 2 + 0.040 * 4 * side
    wiring = hand.arrays.array_wiring(array, 1) * 1e15
    measured = (bench["tt"]["c_p1_c1_ff"] - wiring) / hand.arrays.UNITS
    assert measured == pytest.approx(unit, rel=0.01)


def test_two_capacitors_of_a_phase_within_half_a_percent(bench):
    for corner, row in bench.items():
        assert row["c_pair_spread_pct"] < 0.5, corner
        for phase in range(1, 5):
            first, second = row[f"c_p1_c{phase}_ff"], row[f"c_p2_c{phase}_ff"]
            # the table holds six digits, 0.005 fF of a 4.5 pF node
            assert 200 * abs(first - second) / (first + second) <= row["c_pair_spread_pct"] + 5e-4


def test_extraction_keeps_eight_r_b_of_the_drawn_size(bench):
    for corner, row in bench.items():
        assert row["r_b_devices"] == 8, corner

from pathlib import Path

import pytest

from birch_lattice.npath import figures, hand

BENCH = Path(__file__).resolve().parents[1] / "doc" / "figures" / "switch_bench.csv"


@pytest.fixture(scope="module")
def bench():
    table = figures.read_csv(BENCH)
    assert sorted(table) == sorted(figures.CORNERS)
    return table


def test_hand_ron_against_extracted_bench(bench):
    switch = hand.switch.size_switch()
    predicted = hand.switch.switch_ron(switch.width, switch.length, "ss_cold")
    assert predicted == pytest.approx(bench["ss_cold"]["ron_ohm"], rel=0.20)


def test_rf_capacitance_within_budget(bench):
    switch = hand.switch.size_switch()
    for corner, row in bench.items():
        devices = hand.switch.switch_bank_rf_cap(switch.finger_width, switch.fingers, corner) * 1e15
        assert devices <= row["c_rf_ff"] <= 2 * devices
        assert row["c_rf_ff"] + hand.switch.RF_LOAD * 1e15 <= hand.switch.C_RF * 1e15
        assert row["ron_ohm"] * hand.switch.C_RF <= hand.switch.tau_limit(hand.switch.F_LO)

import json
import os

import pytest

from birch_lattice.npath import array_bench, benches

NODES = [f"P{path}_C{phase}" for path in (1, 2) for phase in range(1, 5)]
INPUTS = ["BB_IP", "BB_QP", "BB_IN", "BB_QN"]


def stand_in_cells(capacitances, resistances, coupling=0.0):
    """Ideal stand-ins for the extracted arrays: one capacitor and one resistor for each node."""
    lines = [f".subckt cb_array {' '.join(NODES)} VSS"]
    lines += [f"c{index} {node} VSS {value}f" for index, (node, value) in enumerate(zip(NODES, capacitances))]
    if coupling:
        lines.append(f"ccouple P1_C1 P2_C1 {coupling}f")
    lines += [".ends cb_array", f".subckt rb_array {' '.join(INPUTS)} {' '.join(NODES)} VSS"]
    for index, (node, value) in enumerate(zip(NODES, resistances)):
        lines.append(f"r{index} {node} {INPUTS[index % 4]} {value}")
    lines.append(".ends rb_array")
    return "\n".join(lines) + "\n"


def run_bench(tmp_path, cells_text, f_lo=1e9):
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "header.spice").write_text(f"* stand-in corner\n.param f_lo={f_lo}\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text(cells_text)
    plan = benches.write_arrays_bench(tmp_path / "benches", 1e9, 4.0, 10.67, 19.12)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    return array_bench.run(plan, environment)


# measurement

def test_each_node_and_resistor_is_read_alone(tmp_path):
    capacitances = [4500, 4510, 4520, 4530, 4501, 4511, 4521, 4531]
    resistances = [700, 701, 702, 703, 704, 705, 706, 707]
    figures = run_bench(tmp_path, stand_in_cells(capacitances, resistances, coupling=40))
    for node, value, resistance in zip(NODES, capacitances, resistances):
        # the coupling capacitor counts on both nodes, as the other node is AC ground
        extra = 40 if node in ("P1_C1", "P2_C1") else 0
        assert figures[f"c_{node.lower()}_ff"] == pytest.approx(value + extra, rel=1e-5)
        assert figures[f"r_{node.lower()}_ohm"] == pytest.approx(resistance, rel=1e-5)
    assert figures["r_b_devices"] == 0


@pytest.mark.parametrize("phase, larger", [(1, 1), (1, 2), (4, 1), (4, 2)])
def test_pair_spread_is_the_largest_phase_in_either_order(tmp_path, phase, larger):
    capacitances = [4500.0] * 8
    resistances = [700.0] * 8
    # every pair 0.1 % apart, and the chosen phase 1 % apart with the chosen path larger
    for index in range(4):
        capacitances[index] += 4.5
    index = (larger - 1) * 4 + phase - 1
    capacitances[index] = 4500 + 45.0 if larger == 1 else 4545.0
    if larger == 2:
        capacitances[phase - 1] = 4500.0
    figures = run_bench(tmp_path, stand_in_cells(capacitances, resistances))
    first, second = capacitances[phase - 1], capacitances[phase + 3]
    assert figures["c_pair_spread_pct"] == pytest.approx(200 * abs(first - second) / (first + second), rel=1e-4)
    assert figures["c_spread_pct"] == pytest.approx(
        100 * (max(capacitances) - min(capacitances)) / (sum(capacitances) / 8), rel=1e-4)
    assert figures["r_pair_spread_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("resistances, pair", [
    ([700, 700, 700, 700, 707, 700, 700, 700], (700, 707)),
    ([700, 700, 700, 693, 700, 700, 700, 700], (693, 700)),
])
def test_resistor_spread_in_both_orders(tmp_path, resistances, pair):
    figures = run_bench(tmp_path, stand_in_cells([4500.0] * 8, resistances))
    assert figures["r_pair_spread_pct"] == pytest.approx(200 * 7 / sum(pair), rel=1e-4)
    assert figures["r_spread_pct"] == pytest.approx(100 * 7 / (sum(resistances) / 8), rel=1e-4)


# inputs that must fail

def test_missing_signoff_environment_fails(tmp_path):
    plan = benches.write_arrays_bench(tmp_path, 1e9, 4.0, 10.67, 19.12)
    with pytest.raises(RuntimeError, match="SIGNOFF_NETLIST is not set"):
        array_bench.run(plan, {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "h.spice")})


def test_missing_cell_fails(tmp_path):
    text = stand_in_cells([4500.0] * 8, [700.0] * 8)
    with pytest.raises(RuntimeError, match="ngspice"):
        run_bench(tmp_path, text.replace("rb_array", "other_array"))


def test_corner_with_another_f_lo_fails(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice"):
        run_bench(tmp_path, stand_in_cells([4500.0] * 8, [700.0] * 8), f_lo=1.2e9)


# resistors in the extracted netlist

EXTRACTED = """.subckt rb_array BB_IP BB_QP BB_IN BB_QN P1_C1 P1_C2 P1_C3 P1_C4 P2_C1 P2_C2 P2_C3 P2_C4 VSS
X0 VSS VSS VSS rppd l=10.67u w=4u
X1 BB_QN P2_C4 VSS rppd l=10.67u w=4u
X2 P1_C1 BB_IP VSS rppd l=10.67u w=4u
X3 P1_C2 BB_QP VSS rppd l=21.34u w=4u
Cw0 BB_IN VSS 1f
.ends rb_array
"""


def test_resistor_count_takes_the_drawn_size_and_skips_shorted_dummies():
    assert array_bench.resistor_count(EXTRACTED, 4.0, 10.67) == 2
    assert array_bench.resistor_count(EXTRACTED, 4.0, 21.34) == 1
    assert array_bench.resistor_count(EXTRACTED, 2.0, 10.67) == 0


def test_resistor_count_refuses_garbled_netlists():
    with pytest.raises(ValueError, match="no subcircuit rb_array"):
        array_bench.resistor_count(EXTRACTED.replace("rb_array", "rc_array"), 4.0, 10.67)
    with pytest.raises(ValueError, match="without w or l"):
        array_bench.resistor_count(EXTRACTED.replace("l=21.34u ", ""), 4.0, 10.67)


def test_plan_names_the_deck_and_the_drawn_sizes(tmp_path):
    plan = json.loads(benches.write_arrays_bench(tmp_path, 1e9, 4.0, 10.67, 19.12).read_text())
    assert plan == {"deck": "arrays.sp", "f_lo": 1e9, "r_b_width": 4.0, "r_b_length": 10.67, "unit_side": 19.12}
    assert (tmp_path / "arrays.sp").read_text().startswith("arrays bench:")

import os
import re
import shutil
import subprocess

import pytest

from birch_lattice.npath import benches
from birch_lattice.npath.figures import parse_log

FIGURES = ("ron1_ohm", "ron2_ohm", "ron3_ohm", "ron4_ohm", "ron_ohm", "c_rf_ff")


def stand_in(resistances, capacitance):
    """A switch_bank of ideal parts: each switch a resistor when its gate is high."""
    lines = [".subckt switch_bank C1 C2 C3 C4 LO1 LO2 LO3 LO4 RF VSS"]
    for index, value in enumerate(resistances, start=1):
        lines.append(f"S{index} RF C{index} LO{index} VSS sw{index}")
        lines.append(f".model sw{index} sw vt=0.5 vh=0 ron={value} roff=1e15")
    lines.append(f"CRF RF VSS {capacitance}")
    lines.append(".ends switch_bank")
    return "\n".join(lines) + "\n"


def run_deck(tmp_path, deck, cell_text, f_lo=1e9):
    """Run a bench deck as signoff would, with the corner's parameters at its head."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, body = deck.split("\n", 1)
    path = tmp_path / "bench.sp"
    path.write_text(f"{title}\n.param vdd=1.2\n.param f_lo={f_lo:g}\n.param c_load=2e-14\n{cell_text}{body}")
    return subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})


def run_bench(tmp_path, cell_text):
    return run_deck(tmp_path, benches.switch_deck(1e9), cell_text)


@pytest.mark.parametrize("resistances", [(300, 400, 350, 500), (500, 350, 400, 300)])
def test_worst_switch_in_both_orders(tmp_path, resistances):
    result = run_bench(tmp_path, stand_in(resistances, "30f"))
    figures = parse_log(result.stdout, FIGURES)
    for index, value in enumerate(resistances, start=1):
        assert figures[f"ron{index}_ohm"] == pytest.approx(value, rel=1e-3)
    assert figures["ron_ohm"] == pytest.approx(500, rel=1e-3)
    assert figures["c_rf_ff"] == pytest.approx(30, rel=1e-3)


def test_missing_cell_gives_no_figures(tmp_path):
    result = run_bench(tmp_path, "")
    with pytest.raises(ValueError):
        parse_log(result.stdout, FIGURES)


def test_capacitance_read_at_the_built_f_lo(tmp_path):
    result = run_deck(tmp_path, benches.switch_deck(2e9), stand_in((300, 300, 300, 300), "30f"), f_lo=2e9)
    assert parse_log(result.stdout, FIGURES)["c_rf_ff"] == pytest.approx(30, rel=1e-3)


@pytest.mark.parametrize("built, corner", [(1e9, 2e9), (2e9, 1e9), (1e9, 1.001e9)])
def test_corner_with_another_f_lo_stops_the_run(tmp_path, built, corner):
    result = run_deck(tmp_path, benches.switch_deck(built), stand_in((300, 300, 300, 300), "30f"), f_lo=corner)
    assert result.returncode != 0
    assert "error: the corner sets f_lo" in result.stdout
    with pytest.raises(ValueError):
        parse_log(result.stdout, FIGURES)


def test_deck_keeps_the_common_mode():
    deck = benches.switch_deck(1e9)
    levels = {float(value) for value in re.findall(r"^v(?:rf|c)\d\S* \S+ 0 dc (\S+)", deck, re.M)}
    assert levels == {0.235, 0.245}
    assert "{vdd}" in deck


NOISE = ("switch_noise_aV2_per_Hz",)
BOLTZMANN = 1.380649e-23


def noise_stand_in(resistance):
    lines = [".subckt switch_bank C1 C2 C3 C4 LO1 LO2 LO3 LO4 RF VSS", f"RON RF C1 {resistance}"]
    lines += [f"ROFF{index} RF C{index} 1e15" for index in (2, 3, 4)]
    lines.append(".ends switch_bank")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("resistance", [400, 800])
def test_switch_noise_reads_4ktr(tmp_path, resistance):
    result = run_deck(tmp_path, benches.switch_noise_deck(1e9, 4.8e-12), noise_stand_in(resistance))
    figure = parse_log(result.stdout, NOISE)["switch_noise_aV2_per_Hz"]
    assert figure == pytest.approx(4 * BOLTZMANN * 300.15 * resistance * 1e18, rel=0.03)

import copy
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from birch_lattice.npath import lptv, response, spectrum
from birch_lattice.npath.hand import corners

SOURCE = Path(__file__).parents[1] / "src"
CASES = Path(__file__).parent / "cases" / "spectrum"
F_LO = 1e9
C_LOAD = 2e-14
LO_EDGE = 2e-11
CORNER = "tt"
OPTIONS = ["--corner", CORNER, "--c-load", str(C_LOAD), "--lo-edge", str(LO_EDGE)]
VARIABLES = {"folder": "SIGNOFF_DIR", "corner": "SIGNOFF_CORNER", "c_load": "SIGNOFF_C_LOAD",
             "lo_edge": "SIGNOFF_LO_EDGE"}

WAVEFORM_NAMES = ("time", "v(rf1)", "v(rf2)", "v(ref1)", "v(bb_ip)", "i(vdd)")
RF_COLUMNS = ("v(rf1)", "v(rf2)", "v(ref1)")
ADMITTANCE_NAMES = {
    "dut1": ["v(xdut.p1_c1)", "v(xdut.p1_c2)", "v(xdut.p1_c3)", "v(xdut.p1_c4)", "v(rf1)"],
    "dut2": ["v(xdut.p2_c1)", "v(xdut.p2_c2)", "v(xdut.p2_c3)", "v(xdut.p2_c4)", "v(rf2)"],
    "ref": ["v(xref.p1_c1)", "v(xref.p1_c2)", "v(xref.p1_c3)", "v(xref.p1_c4)", "v(ref1)"],
}
SOURCES = ("1", "2", "3", "4", "rf")

# replica figures as the deck prints them, and the same in SI units
REPLICA = {"replica_gm_ms": 2.45, "replica_r_b_ohm": 712.3, "replica_c_unit_ff": 566.1, "replica_r_on_ohm": 227.5}
G_M = 2.45e-3
R_B = 712.3
C_UNIT = 566.1e-15
R_ON = 227.5
UNITS = 8
C_B = UNITS * C_UNIT
BIAS_CURRENT = 4.375e-05

NODES = {
    "dut1": spectrum.PathNodes(c_node=(181e-15, 186e-15, 179e-15, 184e-15),
                               g_out=(0.21e-3, 0.20e-3, 0.22e-3, 0.19e-3), c_rf=28.4e-15),
    "dut2": spectrum.PathNodes(c_node=(183e-15, 178e-15, 185e-15, 180e-15),
                               g_out=(0.20e-3, 0.23e-3, 0.18e-3, 0.21e-3), c_rf=29.6e-15),
    "ref": spectrum.PathNodes(c_node=(150e-15, 152e-15, 149e-15, 151e-15),
                              g_out=(2e-6, 3e-6, 1e-6, 2e-6), c_rf=27.9e-15),
}


def plan_data(tones, f_lo=F_LO, window=20e-9, settling=2e-9, sample_step=2.5e-12, phases=None):
    phases = phases if phases is not None else [0.7 * index * index for index in range(len(tones))]
    return {
        "f_lo": f_lo, "settling": settling, "window": window, "sample_step": sample_step, "max_step": 5e-12,
        "common_mode": 0.24,
        "tones": [{"offset": offset, "amplitude": 0.002, "phase": phase} for offset, phase in zip(tones, phases)],
        "design": {"g_m": 0.0025, "c_b": 4.8e-12, "r_b": 710.0},
        "units": UNITS, "bias_current": BIAS_CURRENT,
    }


# short plans on a 50 MHz grid, a coarser one on 20 MHz and the design plan on its 10 MHz grid
UPPER = plan_data([50e6, 100e6, 150e6, 200e6])
LOWER = plan_data([-50e6, -100e6, -150e6, -200e6])
MIXED = plan_data([50e6, -100e6, 150e6, -200e6, 250e6, -300e6])
DESIGN_OFFSETS = [10e6 * (2 * index + 1) for index in range(15)] + [-20e6 * (index + 1) for index in range(15)]
DESIGN = plan_data(DESIGN_OFFSETS, window=1e-7, settling=2.1e-8,
                   phases=[-math.pi * index * (index - 1) / 30 for index in range(30)])
COARSE = plan_data([20e6 * (2 * index + 1) for index in range(8)] + [-40e6 * (index + 1) for index in range(7)],
                   window=50e-9)


# synthetic runs

def time_grid(plan, seed=1):
    end = plan["settling"] + plan["window"]
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 2.5e-12, int(end / 1e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < end - 0.5e-12], end)


def synthesize(plan, paths, supply=-2.5e-3, seed=1, input_scale=None):
    """Columns whose RF holds, for each tone in plan order, the given response and image of that tone."""
    time = time_grid(plan, seed)
    f_lo = plan["f_lo"]
    data = {"time": time, "v(bb_ip)": np.full(len(time), plan["common_mode"]), "i(vdd)": np.full(len(time), supply)}
    for name in RF_COLUMNS:
        data[name] = np.full(len(time), plan["common_mode"])
    for index, tone in enumerate(plan["tones"]):
        amplitude = tone["amplitude"] * np.exp(1j * tone["phase"])
        scale = 1.0 if input_scale is None else input_scale[index]
        data["v(bb_ip)"] += scale * np.real(amplitude * np.exp(2j * np.pi * tone["offset"] * time))
        upper = np.exp(2j * np.pi * (f_lo + tone["offset"]) * time)
        lower = np.exp(2j * np.pi * (f_lo - tone["offset"]) * time)
        for name, (wanted, image) in paths.items():
            data[name] += np.real(amplitude * (wanted[index] * upper + image[index] * lower))
    return data


def write_waveform(path, data, names=WAVEFORM_NAMES):
    header = " " + "".join(f"{name:<16}" for name in names)
    np.savetxt(path, np.column_stack([data[name] for name in names]), fmt="% .15e", header=header, comments="")


def admittance(nodes, c_b=C_B, r_b=R_B, c_load=C_LOAD, f_lo=F_LO):
    """A path's Y with the given diagonal and gm and switch coupling off it."""
    omega = 2 * math.pi * f_lo
    matrix = np.zeros((5, 5), complex)
    for phase in range(4):
        matrix[phase, phase] = 1 / r_b + nodes.g_out[phase] + 1j * omega * (c_b + nodes.c_node[phase])
        matrix[phase, 4] = matrix[4, phase] = -1j * omega * (2e-15 + 0.1e-15 * phase)
    matrix[4, 4] = 1j * omega * (nodes.c_rf + c_load)
    matrix[1, [0, 2]] = [-1.2e-3, 1.2e-3]
    matrix[3, [0, 2]] = [1.25e-3, -1.25e-3]
    matrix[0, [1, 3]] = [1.22e-3, -1.22e-3]
    matrix[2, [1, 3]] = [-1.21e-3, 1.21e-3]
    return matrix


def admittance_text(block, column, frequency=F_LO, names=None):
    names = names if names is not None else ADMITTANCE_NAMES[block]
    header = " " + " ".join(f"{name:<16}" for name in ["frequency"] + [name for name in names for _ in range(2)])
    values = [frequency] + [part for value in column for part in (value.real, value.imag)]
    return header + "\n" + "".join(f" {value: .15e}" for value in values) + "\n"


def write_admittances(folder, nodes=NODES, c_b=C_B):
    for block in ADMITTANCE_NAMES:
        impedance = np.linalg.inv(admittance(nodes[block], c_b=c_b))
        for index, source in enumerate(SOURCES):
            (folder / f"admittance_{block}_{source}.txt").write_text(admittance_text(block, impedance[:, index]))


def log_text(replica=REPLICA, leave_out=()):
    lines = ["Circuit: response bench", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "No. of Data Rows : 61234"]
    lines += [f"{name} = {value:g}" for name, value in replica.items() if name not in leave_out]
    return "\n".join(lines) + "\n"


def write_run(folder, plan, paths, supply=-2.5e-3, nodes=NODES, c_b=C_B, replica=REPLICA, input_scale=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "response.json").write_text(json.dumps(plan))
    write_waveform(folder / "response.txt", synthesize(plan, paths, supply, input_scale=input_scale))
    write_admittances(folder, nodes, c_b)
    (folder / "run.log").write_text(log_text(replica))
    return folder


def planted(plan, seed=2, suppression=(30, 40)):
    """Random responses and images 30 to 40 dB below them, one of each for every tone and column."""
    rng = np.random.default_rng(seed)
    count = len(plan["tones"])
    paths = {}
    for name in RF_COLUMNS:
        wanted = rng.uniform(0.3, 1.0, count) * np.exp(1j * rng.uniform(-np.pi, np.pi, count))
        down = rng.uniform(*suppression, count)
        image = wanted * 10 ** (-down / 20) * np.exp(1j * rng.uniform(-np.pi, np.pi, count))
        paths[name] = (wanted, image)
    return paths


def in_offset_order(plan, values):
    order = np.argsort([tone["offset"] for tone in plan["tones"]])
    return np.asarray(values)[order]


def run_main(capsys, folder, *extra):
    status = spectrum.main([str(folder / "response.json"), "--folder", str(folder), *OPTIONS, *extra])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def printed(out):
    values = {}
    for line in out.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            assert match.group(1) not in values
            values[match.group(1)] = float(match.group(2))
    return values


def level_db(value):
    return 20 * np.log10(np.abs(value))


def phase_degrees(ratio):
    return np.degrees(np.angle(ratio))


# the response of each tone

@pytest.mark.parametrize("plan", [UPPER, LOWER, MIXED], ids=["upper", "lower", "both"])
def test_responses_and_images_are_recovered(tmp_path, plan):
    paths = planted(plan)
    folder = write_run(tmp_path, plan, paths)
    parsed = spectrum.read_plan(folder / "response.json")
    offsets, responses = spectrum.tone_responses(parsed, spectrum.read_waveform(folder / "response.txt", parsed))
    assert np.all(np.diff(offsets) > 0)
    assert np.allclose(offsets, sorted(tone["offset"] for tone in plan["tones"]))
    for name in RF_COLUMNS:
        for recovered, expected in zip(responses[name], paths[name]):
            expected = in_offset_order(plan, expected)
            assert np.max(np.abs(level_db(recovered / expected))) < 0.01
            assert np.max(np.abs(phase_degrees(recovered / expected))) < 0.1

    least = min(np.min(level_db(wanted / image)) for wanted, image in paths.values())
    assert spectrum.sideband_suppression(responses) == pytest.approx(least, abs=0.01)


def test_swapped_sideband_fails_the_suppression(tmp_path, capsys):
    paths = {name: (image, wanted) for name, (wanted, image) in planted(MIXED).items()}
    folder = write_run(tmp_path, MIXED, paths)
    status, out, _ = run_main(capsys, folder)
    assert status == 0
    assert printed(out)["sideband_suppression_db"] < -30


def test_double_rf_moves_the_gain_by_6_02_db(tmp_path):
    paths = planted(MIXED)
    gains = []
    for scale in (1, 2):
        folder = write_run(tmp_path / str(scale), MIXED,
                           {name: (scale * wanted, scale * image) for name, (wanted, image) in paths.items()})
        plan = spectrum.read_plan(folder / "response.json")
        _, responses = spectrum.tone_responses(plan, spectrum.read_waveform(folder / "response.txt", plan))
        gains.append(level_db(responses["v(rf1)"][0]))
    assert gains[1] - gains[0] == pytest.approx(np.full(len(gains[0]), 20 * math.log10(2)), abs=1e-3)


@pytest.mark.parametrize("scale, passes", [(0.91, True), (0.89, False), (1.09, True), (1.11, False), (0.0, False)])
def test_input_tone_must_match_the_plan(tmp_path, scale, passes):
    input_scale = [1.0, 1.0, scale, 1.0, 1.0, 1.0]
    folder = write_run(tmp_path, MIXED, planted(MIXED), input_scale=input_scale)
    plan = spectrum.read_plan(folder / "response.json")
    waveform = spectrum.read_waveform(folder / "response.txt", plan)
    if passes:
        spectrum.tone_responses(plan, waveform)
    else:
        with pytest.raises(ValueError, match="150 MHz"):
            spectrum.tone_responses(plan, waveform)


# least and largest

@pytest.mark.parametrize("column", RF_COLUMNS)
@pytest.mark.parametrize("tone", [0, 3])
def test_suppression_is_the_least_of_all(column, tone):
    responses = {name: (np.ones(4, complex), np.full(4, 0.01 + 0j)) for name in RF_COLUMNS}
    responses[column][1][tone] = 10 ** (-31.5 / 20)
    responses[column][1][3 - tone] = 10 ** (-35 / 20)
    assert spectrum.sideband_suppression(responses) == pytest.approx(31.5)


GAIN_MODEL = {"peak_gain": -1.0, "rejection": 14.0, "reference_rejection": 7.0, "rejection_gain": 7.0}
FREQUENCY_MODEL = {"df1": 80e6, "df2": -80e6, "bandwidth": 230e6, "reference_bandwidth": 120e6}


@pytest.mark.parametrize("name", sorted(GAIN_MODEL))
@pytest.mark.parametrize("sign", [1, -1])
def test_gain_error_takes_the_largest(name, sign):
    measured = {key: value + 0.1 * sign for key, value in GAIN_MODEL.items()}
    measured[name] = GAIN_MODEL[name] - 0.7 * sign
    assert spectrum.gain_error(measured, GAIN_MODEL) == pytest.approx(0.7)


@pytest.mark.parametrize("name", sorted(FREQUENCY_MODEL))
@pytest.mark.parametrize("sign", [1, -1])
def test_frequency_error_takes_the_largest(name, sign):
    measured = {key: value * 1.01 for key, value in FREQUENCY_MODEL.items()}
    measured[name] = FREQUENCY_MODEL[name] * (1 + 0.04 * sign)
    assert spectrum.frequency_error(measured, FREQUENCY_MODEL) == pytest.approx(4.0)


def test_frequency_error_is_taken_against_the_model():
    measured = dict(FREQUENCY_MODEL, bandwidth=FREQUENCY_MODEL["bandwidth"] * 1.1)
    assert spectrum.frequency_error(measured, FREQUENCY_MODEL) == pytest.approx(10.0)
    assert spectrum.frequency_error(FREQUENCY_MODEL, measured) == pytest.approx(100 / 11)


@pytest.mark.parametrize("df1, df2", [(85e6, -80e6), (80e6, -85e6)])
def test_offset_error_of_each_path(df1, df2):
    expected = 82.8e6
    pair = response.offset_errors(df1, df2, expected)
    assert spectrum.offset_error(df1, expected, 1) == pytest.approx(pair[0])
    assert spectrum.offset_error(df2, expected, -1) == pytest.approx(pair[1])


# supply current

def test_gm_current_adds_the_bias(tmp_path, capsys):
    folder = write_run(tmp_path, MIXED, planted(MIXED), supply=-2.5e-3)
    status, out, _ = run_main(capsys, folder)
    assert status == 0
    assert printed(out)["gm_current_ma"] == pytest.approx(2.54375, rel=1e-5)


def test_gm_current_is_the_mean_over_the_window():
    plan = spectrum.parse_plan(MIXED)
    time = time_grid(MIXED)
    ripple = 0.4e-3 * np.sin(2 * np.pi * F_LO * time)
    start = np.where(time < plan.settling - 10e-12, -9e-3, -2.5e-3)
    current = spectrum.supply_current(plan, {"time": time, "i(vdd)": start + ripple})
    assert current == pytest.approx(2.5e-3, rel=1e-4)


# admittance

def test_admittance_gives_the_node_values(tmp_path):
    write_admittances(tmp_path)
    for block, nodes in NODES.items():
        recovered = spectrum.path_nodes(spectrum.read_admittance(tmp_path, block, F_LO), F_LO, C_B, R_B, C_LOAD)
        assert recovered.c_node == pytest.approx(nodes.c_node, rel=1e-9)
        assert recovered.g_out == pytest.approx(nodes.g_out, rel=1e-9)
        assert recovered.c_rf == pytest.approx(nodes.c_rf, rel=1e-9)


# written by ngspice-45 from admittance_dut1.sp, whose nodes carry 2 fF of switch to RF each
def test_admittance_files_written_by_ngspice():
    nodes = spectrum.path_nodes(spectrum.read_admittance(CASES, "dut1", F_LO), F_LO, C_B, R_B, C_LOAD)
    assert nodes.c_node == pytest.approx((183e-15, 188e-15, 181e-15, 186e-15), abs=1e-19)
    assert nodes.g_out == pytest.approx((0.21e-3, 0.20e-3, 0.22e-3, 0.19e-3), rel=1e-4)
    assert nodes.c_rf == pytest.approx(28.4e-15, abs=1e-19)


def test_admittance_of_the_right_block(tmp_path):
    write_admittances(tmp_path)
    good = spectrum.read_admittance(tmp_path, "dut1", F_LO)
    assert np.allclose(good, admittance(NODES["dut1"]), rtol=1e-9, atol=1e-15)
    assert not np.allclose(spectrum.read_admittance(tmp_path, "dut2", F_LO), good, rtol=1e-3, atol=1e-15)


def one_column():
    return np.linalg.inv(admittance(NODES["dut1"]))[:, 1]


ADMITTANCE_FAULTS = {
    "other_frequency": lambda: admittance_text("dut1", one_column(), frequency=F_LO * (1 + 2e-9)),
    "nine_columns": lambda: "\n".join(line.rsplit(None, 2)[0] for line in
                                      admittance_text("dut1", one_column()).splitlines()) + "\n",
    "unpaired_names": lambda: admittance_text("dut1", one_column()).replace("v(rf1)", "v(rf2)", 1),
    "other_block": lambda: admittance_text("dut1", one_column(), names=ADMITTANCE_NAMES["dut2"]),
    "two_rows": lambda: admittance_text("dut1", one_column()) + admittance_text("dut1", one_column()).splitlines()[1],
    "header_only": lambda: admittance_text("dut1", one_column()).splitlines()[0] + "\n",
    "empty": lambda: "",
    "garbled": lambda: admittance_text("dut1", one_column()).replace("e-0", "x-0", 1),
    "not_finite": lambda: re.sub(r"(\n\s*\S+\s+)\S+", r"\1nan", admittance_text("dut1", one_column())),
    "short_row": lambda: admittance_text("dut1", one_column()).rstrip().rsplit(None, 1)[0] + "\n",
    "same_source_twice": lambda: admittance_text("dut1", np.linalg.inv(admittance(NODES["dut1"]))[:, 0]),
}


@pytest.mark.parametrize("fault", sorted(ADMITTANCE_FAULTS))
def test_admittance_faults(tmp_path, fault):
    write_admittances(tmp_path)
    (tmp_path / "admittance_dut1_2.txt").write_text(ADMITTANCE_FAULTS[fault]())
    with pytest.raises(ValueError):
        spectrum.read_admittance(tmp_path, "dut1", F_LO)


def test_admittance_frequency_just_inside(tmp_path):
    write_admittances(tmp_path)
    (tmp_path / "admittance_dut1_2.txt").write_text(admittance_text("dut1", one_column(), frequency=F_LO * (1 + 5e-10)))
    spectrum.read_admittance(tmp_path, "dut1", F_LO)


@pytest.mark.parametrize("condition, passes", [(5e8, True), (2e9, False)])
def test_nearly_singular_impedance(tmp_path, condition, passes):
    rng = np.random.default_rng(4)
    left, _ = np.linalg.qr(rng.normal(size=(5, 5)) + 1j * rng.normal(size=(5, 5)))
    right, _ = np.linalg.qr(rng.normal(size=(5, 5)) + 1j * rng.normal(size=(5, 5)))
    impedance = left @ np.diag(np.geomspace(100.0, 100.0 / condition, 5)) @ right
    for index, source in enumerate(SOURCES):
        (tmp_path / f"admittance_dut1_{source}.txt").write_text(admittance_text("dut1", impedance[:, index]))
    if passes:
        spectrum.read_admittance(tmp_path, "dut1", F_LO)
    else:
        with pytest.raises(ValueError, match="singular"):
            spectrum.read_admittance(tmp_path, "dut1", F_LO)


def test_missing_admittance_file(tmp_path):
    write_admittances(tmp_path)
    (tmp_path / "admittance_ref_rf.txt").unlink()
    with pytest.raises(FileNotFoundError, match="admittance_ref_rf"):
        spectrum.read_admittance(tmp_path, "ref", F_LO)


# broken runs

@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("good"), MIXED, planted(MIXED))


def broken(tmp_path, good_run):
    folder = tmp_path / "run"
    shutil.copytree(good_run, folder)
    return folder


def test_good_run_passes(good_run, capsys):
    status, out, err = run_main(capsys, good_run)
    assert status == 0, err
    assert "gm_current_ma" in printed(out)


def truncated(lines, fraction):
    last = lines[-1].split()
    last[0] = f"{float(last[0]) * (1 - fraction):.15e}"
    return lines[:-1] + [" " + "  ".join(last)]


WAVEFORM_FAULTS = {
    "empty": lambda lines: [],
    "header_only": lambda lines: lines[:1],
    "blank_header": lambda lines: lines[1:],
    "garbled": lambda lines: lines[:500] + [lines[500].replace("e", "x", 1)] + lines[501:],
    "short_row": lambda lines: lines[:500] + [lines[500].rsplit(None, 1)[0]] + lines[501:],
    "long_row": lambda lines: lines[:500] + [lines[500] + "  1.0"] + lines[501:],
    "not_finite": lambda lines: lines[:500] + [re.sub(r"^(\s*\S+\s+)\S+", r"\1nan", lines[500])] + lines[501:],
    "infinite": lambda lines: lines[:500] + [re.sub(r"^(\s*\S+\s+)\S+", r"\1inf", lines[500])] + lines[501:],
    "repeated_time": lambda lines: lines[:501] + [lines[500]] + lines[502:],
    "falling_time": lambda lines: lines[:500] + [lines[501], lines[500]] + lines[502:],
    "truncated": lambda lines: lines[:-3000],
    "just_short": lambda lines: truncated(lines, 2e-8),
    "late_start": lambda lines: lines[:1] + lines[1500:],
    "missing_column": lambda lines: [lines[0].replace("i(vdd)", "i(vss)")] + lines[1:],
    "renamed_column": lambda lines: [lines[0].replace("v(rf2)", "v(rf1)")] + lines[1:],
    "repeated_column": lambda lines: [lines[0] + " v(rf1)"] + [line + "  0.0" for line in lines[1:]],
}


@pytest.mark.parametrize("fault", sorted(WAVEFORM_FAULTS))
def test_waveform_faults(tmp_path, good_run, capsys, fault):
    folder = broken(tmp_path, good_run)
    lines = (folder / "response.txt").read_text().splitlines()
    (folder / "response.txt").write_text("\n".join(WAVEFORM_FAULTS[fault](lines)) + "\n")
    plan = spectrum.read_plan(folder / "response.json")
    with pytest.raises(ValueError):
        spectrum.read_waveform(folder / "response.txt", plan)
    status, out, err = run_main(capsys, folder)
    assert status != 0
    assert "response.txt" in err
    assert out == ""


def test_waveform_end_just_inside(tmp_path, good_run):
    folder = broken(tmp_path, good_run)
    lines = (folder / "response.txt").read_text().splitlines()
    (folder / "response.txt").write_text("\n".join(truncated(lines, 5e-9)) + "\n")
    plan = spectrum.read_plan(folder / "response.json")
    spectrum.read_waveform(folder / "response.txt", plan)


MISSING_FILES = ["response.txt", "run.log", "admittance_dut2_3.txt", "response.json"]


@pytest.mark.parametrize("name", MISSING_FILES)
def test_missing_file_fails_the_run(tmp_path, good_run, capsys, name):
    folder = broken(tmp_path, good_run)
    (folder / name).unlink()
    status, out, err = run_main(capsys, folder)
    assert status != 0
    assert name in err
    assert out == ""


@pytest.mark.parametrize("text", [
    log_text(leave_out=("replica_gm_ms",)),
    log_text(dict(REPLICA, replica_r_on_ohm=0.0)),
    log_text(dict(REPLICA, replica_c_unit_ff=-566.1)),
    log_text() + "replica_gm_ms = 2.5\n",
    log_text().replace("= 712.3", "= 712.3 ohm"),
    log_text().replace("= 712.3", "= nan"),
    "",
])
def test_replica_faults(tmp_path, good_run, capsys, text):
    folder = broken(tmp_path, good_run)
    (folder / "run.log").write_text(text)
    status, out, err = run_main(capsys, folder)
    assert status != 0
    assert "run.log" in err
    assert out == ""


def test_replica_units(tmp_path):
    (tmp_path / "run.log").write_text(log_text())
    replica = spectrum.read_replica(tmp_path / "run.log")
    assert (replica.g_m, replica.r_b, replica.c_unit, replica.r_on) == pytest.approx((G_M, R_B, C_UNIT, R_ON))


# the plan

def changed(**values):
    data = copy.deepcopy(MIXED)
    data.update(values)
    return data


def without(key):
    data = copy.deepcopy(MIXED)
    del data[key]
    return data


def with_tone(index, **values):
    data = copy.deepcopy(MIXED)
    data["tones"][index].update(values)
    return data


def without_tone_key(key):
    data = copy.deepcopy(MIXED)
    del data["tones"][1][key]
    return data


BAD_PLANS = {
    "no_f_lo": without("f_lo"),
    "no_tones": without("tones"),
    "no_design": without("design"),
    "no_units": without("units"),
    "no_bias_current": without("bias_current"),
    "no_design_c_b": changed(design={"g_m": 0.0025, "r_b": 710.0}),
    "no_tone_phase": without_tone_key("phase"),
    "no_tone_amplitude": without_tone_key("amplitude"),
    "empty_tones": changed(tones=[]),
    "tones_not_a_list": changed(tones={"offset": 50e6}),
    "not_an_object": [MIXED],
    "nan_window": changed(window=math.nan),
    "infinite_f_lo": changed(f_lo=math.inf),
    "zero_settling": changed(settling=0.0),
    "negative_step": changed(sample_step=-2.5e-12),
    "text_f_lo": changed(f_lo="1e9"),
    "bool_window": changed(window=True),
    "zero_amplitude": with_tone(0, amplitude=0.0),
    "nan_phase": with_tone(0, phase=math.nan),
    "zero_offset": with_tone(0, offset=0.0),
    "zero_units": changed(units=0),
    "fractional_units": changed(units=8.5),
    "bool_units": changed(units=True),
    "negative_design_g_m": changed(design={"g_m": -0.0025, "c_b": 4.8e-12, "r_b": 710.0}),
    "step_not_dividing": changed(sample_step=2.4e-12),
    "lo_not_on_bin": changed(f_lo=1.01e9),
    "lo_just_off_bin": changed(f_lo=(20 + 2e-6) / 20e-9),
    "offset_not_on_bin": with_tone(0, offset=55e6),
    "offset_just_off_bin": with_tone(0, offset=(1 + 2e-6) / 20e-9),
    "shared_baseband": with_tone(1, offset=-50e6),
    "same_tone_twice": with_tone(1, offset=50e6),
    "image_on_baseband": with_tone(1, offset=950e6),
    "beyond_f_lo": with_tone(1, offset=-1.05e9),
    "above_half_rate": changed(sample_step=0.5e-9),
    "at_half_rate": changed(sample_step=20e-9 / 52),
}


@pytest.mark.parametrize("case", sorted(BAD_PLANS))
def test_bad_plans(case):
    with pytest.raises(ValueError):
        spectrum.parse_plan(BAD_PLANS[case])


@pytest.mark.parametrize("data", [
    changed(f_lo=(20 + 0.5e-6) / 20e-9),
    with_tone(0, offset=(1 + 0.5e-6) / 20e-9),
    changed(sample_step=1e-11),
    changed(sample_step=20e-9 / 54),
])
def test_plans_just_inside(data):
    spectrum.parse_plan(data)


def test_bad_plan_fails_the_run(tmp_path, good_run, capsys):
    folder = broken(tmp_path, good_run)
    (folder / "response.json").write_text(json.dumps(BAD_PLANS["shared_baseband"]))
    status, out, err = run_main(capsys, folder)
    assert status != 0
    assert "bin" in err and out == ""
    (folder / "response.json").write_text('{"f_lo": 1e9,')
    status, out, err = run_main(capsys, folder)
    assert status != 0
    assert "not JSON" in err and out == ""


# figures that cannot be computed

FIGURE_NAMES = {
    "offset_error_path1_pct", "offset_error_path2_pct", "rejection_db", "rejection_gain_db",
    "rejection_gain_same_offset_db", "ripple_db", "gm_current_ma", "model_gain_error_db", "model_frequency_error_pct",
    "df1_mhz", "df2_mhz", "bw_mhz", "span_margin_pct", "centre_mhz", "reference_bw_mhz", "peak_gain_db", "gm_ms",
    "sideband_suppression_db", "c_rf1_ff", "c_rf2_ff", "model_df1_mhz", "model_df2_mhz", "model_bw_mhz",
    *(f"c_node_p{path}_{phase}_ff" for path in (1, 2) for phase in range(1, 5)),
}
FIGURE_LINE = re.compile(r"^\w+ = \S+$")
REASON_LINE = re.compile(r"^(\w+) not computed: [^=]+$")


def pole(offsets, centre, gain=0.9, half_width=60e6):
    return gain / (1 + 1j * (np.asarray(offsets) - centre) / half_width)


def closed_form_paths(plan, h2_centre, h2_gain=0.2):
    offsets = np.array([tone["offset"] for tone in plan["tones"]])
    shapes = {"v(rf1)": pole(offsets, 85e6), "v(rf2)": pole(offsets, h2_centre, gain=h2_gain),
              "v(ref1)": pole(offsets, 0)}
    return {name: (shape, shape * 0.01 * np.exp(0.3j)) for name, shape in shapes.items()}


def check_lines(out):
    for line in out.splitlines():
        assert FIGURE_LINE.match(line) or REASON_LINE.match(line), line
        assert not re.match(r"^(Error|error:|Fatal)", line), line


@pytest.fixture(scope="module")
def coarse_run(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("coarse"), COARSE, closed_form_paths(COARSE, -75e6, h2_gain=0.9))


def test_one_figure_fails_and_the_rest_print(tmp_path, capsys):
    folder = write_run(tmp_path, COARSE, closed_form_paths(COARSE, -450e6))
    status, out, err = run_main(capsys, folder)
    assert status == 0, err
    check_lines(out)
    values = printed(out)
    failed = {name for name, value in values.items() if math.isnan(value)}
    assert failed == {"offset_error_path2_pct", "df2_mhz", "model_frequency_error_pct"}
    assert all(math.isfinite(value) for name, value in values.items() if name not in failed)
    reasons = dict(REASON_LINE.match(line).group(1, 0) for line in out.splitlines() if REASON_LINE.match(line))
    assert set(reasons) == failed
    assert "lowest offset" in reasons["offset_error_path2_pct"]
    assert "measured df2: " in reasons["model_frequency_error_pct"]
    assert set(values) == FIGURE_NAMES


def test_inside_the_tones_every_figure_prints(coarse_run, capsys):
    paths = closed_form_paths(COARSE, -75e6, h2_gain=0.9)
    status, out, err = run_main(capsys, coarse_run)
    assert status == 0, err
    check_lines(out)
    values = printed(out)
    assert set(values) == FIGURE_NAMES
    assert all(math.isfinite(value) for value in values.values())
    assert values["sideband_suppression_db"] == pytest.approx(40, abs=0.01)
    assert values["gm_ms"] == pytest.approx(2.45)

    offsets = np.sort([tone["offset"] for tone in COARSE["tones"]])
    h1, h2, reference = (in_offset_order(COARSE, paths[name][0]) for name in RF_COLUMNS)
    figures = response.filter_figures(offsets, h1, h2, reference)
    errors = response.offset_errors(figures["df1_hz"], figures["df2_hz"], G_M / (2 * math.pi * 4.8e-12))
    assert figures["df1_hz"] == pytest.approx(85e6, rel=0.01)
    assert figures["df2_hz"] == pytest.approx(-75e6, rel=0.01)
    assert values["offset_error_path1_pct"] == pytest.approx(errors[0], abs=0.01)
    assert values["offset_error_path2_pct"] == pytest.approx(errors[1], abs=0.01)
    for name, key, scale in [("df1_mhz", "df1_hz", 1e-6), ("df2_mhz", "df2_hz", 1e-6), ("bw_mhz", "bandwidth_hz", 1e-6),
                             ("centre_mhz", "centre_hz", 1e-6), ("reference_bw_mhz", "reference_bandwidth_hz", 1e-6),
                             ("peak_gain_db", "peak_gain_db", 1), ("rejection_db", "rejection_db", 1),
                             ("rejection_gain_db", "rejection_gain_db", 1), ("ripple_db", "ripple_db", 1),
                             ("rejection_gain_same_offset_db", "rejection_gain_same_offset_db", 1)]:
        assert values[name] == pytest.approx(figures[key] * scale, abs=0.01), name
    for path, block in ((1, "dut1"), (2, "dut2")):
        assert values[f"c_rf{path}_ff"] == pytest.approx(NODES[block].c_rf * 1e15, rel=1e-6)
        for phase in range(4):
            assert values[f"c_node_p{path}_{phase + 1}_ff"] == pytest.approx(NODES[block].c_node[phase] * 1e15,
                                                                             rel=1e-6)


def test_model_that_cannot_be_built(coarse_run, capsys):
    status, out, err = run_main(capsys, coarse_run, "--lo-edge", "1e-9")
    assert status == 0, err
    check_lines(out)
    values = printed(out)
    model = {"model_gain_error_db", "model_frequency_error_pct", "model_df1_mhz", "model_df2_mhz", "model_bw_mhz"}
    assert {name for name, value in values.items() if math.isnan(value)} == model
    assert "model_df1_mhz not computed: the model cannot be built: duty must not be negative" in out


def test_reference_r_b_a_little_above_the_replica(coarse_run, tmp_path, capsys):
    offset = 1 / (R_B * 1.0005) - 1 / R_B
    nodes = dict(NODES, ref=spectrum.PathNodes(c_node=NODES["ref"].c_node, g_out=(offset,) * 4,
                                               c_rf=NODES["ref"].c_rf))
    folder = broken(tmp_path, coarse_run)
    write_admittances(folder, nodes)
    status, out, err = run_main(capsys, folder)
    assert status == 0, err
    assert all(math.isfinite(value) for value in printed(out).values()), out


def test_reasons_never_read_as_figures():
    reason = spectrum.reason_line(ValueError("f_c - BW = 1.2e+08 Hz lies outside\nthe range, df1 =5 and a <= b"))
    assert "\n" not in reason
    assert not re.search(r"\w\s*=(?!=)", reason.replace("<=", ""))


# the model against its own response

def model_paths(c_b=C_B):
    duty = corners.lo_duty(CORNER, F_LO, LO_EDGE)

    def path(block, sign, g_m):
        nodes = NODES[block]
        return lptv.Path(r_b=R_B, c_b=c_b, g_m=g_m, sign=sign, r_switch=R_ON, c_rf=nodes.c_rf, c_load=C_LOAD,
                         c_node=nodes.c_node, g_out=nodes.g_out, f_lo=F_LO, duty=duty)

    return path("dut1", 1, G_M), path("dut2", -1, G_M), path("ref", 1, 0.0)


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    offsets = [tone["offset"] for tone in DESIGN["tones"]]
    paths = {name: (lptv.response(path, offsets), lptv.response(path, offsets) * 10 ** (-38 / 20) * np.exp(1j))
             for name, path in zip(RF_COLUMNS, model_paths())}
    return write_run(tmp_path_factory.mktemp("model"), DESIGN, paths)


def test_design_plan_is_recovered(model_run):
    plan = spectrum.read_plan(model_run / "response.json")
    assert plan.samples == 40000
    offsets, responses = spectrum.tone_responses(plan, spectrum.read_waveform(model_run / "response.txt", plan))
    for name, path in zip(RF_COLUMNS, model_paths()):
        ratio = responses[name][0] / lptv.response(path, offsets)
        assert np.max(np.abs(level_db(ratio))) < 0.01
        assert np.max(np.abs(phase_degrees(ratio))) < 0.1


def test_model_matches_its_own_response(model_run, capsys):
    status, out, err = run_main(capsys, model_run)
    assert status == 0, err
    check_lines(out)
    values = printed(out)
    assert all(math.isfinite(value) for value in values.values())
    assert values["model_gain_error_db"] < 0.05
    assert values["model_frequency_error_pct"] < 0.5
    assert values["model_df1_mhz"] == pytest.approx(values["df1_mhz"], rel=0.005)
    assert values["model_df2_mhz"] == pytest.approx(values["df2_mhz"], rel=0.005)
    assert values["model_bw_mhz"] == pytest.approx(values["bw_mhz"], rel=0.005)
    assert values["sideband_suppression_db"] == pytest.approx(38, abs=0.01)


def test_model_takes_each_path_its_own_values():
    plan = spectrum.parse_plan(DESIGN)
    replica = spectrum.Replica(g_m=G_M, r_b=R_B, c_unit=C_UNIT, r_on=R_ON)
    built = spectrum.model_paths(plan, replica, NODES, "ff", C_LOAD, LO_EDGE)
    for path, block, sign, g_m in zip(built, ("dut1", "dut2", "ref"), (1, -1, 1), (G_M, G_M, 0.0)):
        assert path.sign == sign
        assert path.per_phase["g_m"] == pytest.approx([g_m, g_m])
        assert path.c_rf == NODES[block].c_rf
        assert path.per_phase["c_node"] == pytest.approx(NODES[block].c_node)
        assert path.per_phase["g_out"] == pytest.approx(NODES[block].g_out)
        assert path.per_phase["c_b"] == pytest.approx([C_B] * 4)
        assert path.per_phase["r_b"] == pytest.approx([R_B] * 4)
        assert path.per_phase["r_switch"] == pytest.approx([R_ON] * 4)
        assert (path.c_load, path.f_lo) == (C_LOAD, F_LO)
        assert path.duty == pytest.approx(corners.lo_duty("ff", F_LO, LO_EDGE))
        assert path.duty != pytest.approx(corners.lo_duty("tt", F_LO, LO_EDGE))


def test_model_with_twice_the_c_b_fails(model_run, tmp_path, capsys):
    folder = broken(tmp_path, model_run)
    write_admittances(folder, c_b=2 * C_B)
    (folder / "run.log").write_text(log_text(dict(REPLICA, replica_c_unit_ff=2 * REPLICA["replica_c_unit_ff"])))
    status, out, err = run_main(capsys, folder)
    assert status == 0, err
    values = printed(out)
    assert values["c_node_p1_1_ff"] == pytest.approx(NODES["dut1"].c_node[0] * 1e15, rel=1e-6)
    assert values["model_df1_mhz"] == pytest.approx(values["df1_mhz"] / 2, rel=0.1)
    assert values["model_frequency_error_pct"] > 40


# command line

def test_environment_gives_the_settings(good_run, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(good_run))
    monkeypatch.setenv("SIGNOFF_CORNER", CORNER)
    monkeypatch.setenv("SIGNOFF_C_LOAD", str(C_LOAD))
    monkeypatch.setenv("SIGNOFF_LO_EDGE", str(LO_EDGE))
    assert spectrum.main([str(good_run / "response.json")]) == 0
    from_environment = capsys.readouterr().out
    status, out, _ = run_main(capsys, good_run)
    assert status == 0
    assert out == from_environment
    assert "gm_current_ma = 2.54375" in out


def test_options_override_the_environment(good_run, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(good_run.parent / "elsewhere"))
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    monkeypatch.setenv("SIGNOFF_C_LOAD", "1e-14")
    monkeypatch.setenv("SIGNOFF_LO_EDGE", "1e-9")
    status, out, _ = run_main(capsys, good_run)
    assert status == 0
    assert printed(out)["c_rf1_ff"] == pytest.approx(NODES["dut1"].c_rf * 1e15, rel=1e-6)
    status = spectrum.main([str(good_run / "response.json"), "--folder", str(good_run), "--corner", CORNER,
                            "--lo-edge", str(LO_EDGE)])
    assert status == 0
    assert printed(capsys.readouterr().out)["c_rf1_ff"] == pytest.approx(NODES["dut1"].c_rf * 1e15 + 10, rel=1e-6)


@pytest.mark.parametrize("left_out", ["folder", "corner", "c_load", "lo_edge"])
def test_missing_setting_is_an_error(good_run, capsys, monkeypatch, left_out):
    for variable in VARIABLES.values():
        monkeypatch.delenv(variable, raising=False)
    settings = {"folder": str(good_run), "corner": CORNER, "c_load": str(C_LOAD), "lo_edge": str(LO_EDGE)}
    del settings[left_out]
    arguments = [str(good_run / "response.json")]
    for key, value in settings.items():
        arguments += [f"--{key.replace('_', '-')}", value]
    with pytest.raises(SystemExit) as stop:
        spectrum.main(arguments)
    assert stop.value.code != 0
    assert VARIABLES[left_out] in capsys.readouterr().err


@pytest.mark.parametrize("extra", [["--corner", "typical"], ["--c-load", "20f"], ["--c-load", "-2e-14"],
                                   ["--lo-edge", "nan"], ["--lo-edge", "0"]])
def test_bad_setting_is_an_error(good_run, capsys, extra):
    with pytest.raises(SystemExit) as stop:
        run_main(capsys, good_run, *extra)
    assert stop.value.code != 0


def run_module(folder, plan):
    environment = {**os.environ, "PYTHONPATH": str(SOURCE), "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": CORNER,
                   "SIGNOFF_C_LOAD": str(C_LOAD), "SIGNOFF_LO_EDGE": str(LO_EDGE)}
    return subprocess.run([sys.executable, "-m", "birch_lattice.npath.spectrum", str(plan)], capture_output=True,
                          text=True, env=environment)


def test_command(good_run, tmp_path):
    result = run_module(good_run, good_run / "response.json")
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["gm_current_ma"] == pytest.approx(2.54375, rel=1e-5)
    result = run_module(tmp_path, good_run / "response.json")
    assert result.returncode != 0
    assert "response.txt" in result.stderr

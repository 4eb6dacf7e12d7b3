import json
import math
import re

import numpy as np
import pytest

from birch_lattice.npath import asymmetry, benches, block, lptv, response, spectrum
from birch_lattice.npath.hand import corners
from birch_lattice.npath.hand.filter import DESIGN
from test_spectrum import pole, printed, synthesize, write_waveform

F_LO = 1e9
NAMES = ("time", "v(rf1)", "v(rf2)", "v(bb_ip)")
PLAN = block.asymmetry_plan(DESIGN, F_LO)
OFFSETS = np.sort([tone["offset"] for tone in PLAN["tones"]])


def write_run(folder, paths, plan=PLAN, input_scale=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "asymmetry.json").write_text(json.dumps(plan))
    write_waveform(folder / "asymmetry.txt", synthesize(plan, paths, input_scale=input_scale), NAMES)
    return folder


def in_plan_order(values, plan=PLAN):
    """Responses given at the rising offsets, put in the order of the plan's tones."""
    order = np.argsort([tone["offset"] for tone in plan["tones"]])
    placed = np.empty(len(order), complex)
    placed[order] = values
    return placed


def shaped(h1, h2, image=0.01):
    return {"v(rf1)": (in_plan_order(h1), in_plan_order(h1) * image), "v(rf2)": (in_plan_order(h2), in_plan_order(h2) * image)}


def run_main(capsys, folder):
    status = asymmetry.main([str(folder / "asymmetry.json"), "--folder", str(folder)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def model_peak(path):
    """Offset of the largest |H| of a model path, by a scan on 0.1 MHz and a parabola through the top three."""
    offsets = np.arange(-400e6, 400e6, 0.1e6)
    levels = np.abs(lptv.response(path, offsets))
    top = int(np.argmax(levels))
    left, middle, right = np.log(levels[top - 1:top + 2])
    return offsets[top] + 0.05e6 * (left - right) / (left - 2 * middle + right)


# centres

def model_run(folder, capsys, path_1, path_2):
    folder = write_run(folder, shaped(lptv.response(path_1, OFFSETS), lptv.response(path_2, OFFSETS)))
    status, out, err = run_main(capsys, folder)
    assert status == 0, err
    return printed(out)


def test_model_centres_within_half_a_percent(tmp_path, capsys):
    path_1 = corners.corner_path("tt", 1)
    path_2 = corners.corner_path("tt", -1)
    values = model_run(tmp_path, capsys, path_1, path_2)
    assert values["df1_mhz"] * 1e6 == pytest.approx(model_peak(path_1), rel=0.005)
    assert values["df2_mhz"] * 1e6 == pytest.approx(model_peak(path_2), rel=0.005)
    assert values["sideband_suppression_db"] == pytest.approx(40, abs=0.01)


def test_wide_gm_cell_centres_are_found(tmp_path, capsys):
    # with one cell four times the other the path is no longer one pole, so its fitted centre and its peak part
    path_1 = corners.corner_path("tt", 1, wide_cell=True)
    path_2 = corners.corner_path("tt", -1)
    values = model_run(tmp_path, capsys, path_1, path_2)
    assert values["df1_mhz"] * 1e6 == pytest.approx(model_peak(path_1), rel=0.03)
    assert values["df2_mhz"] * 1e6 == pytest.approx(model_peak(path_2), rel=0.005)
    assert values["asymmetry_pct"] > 20


def test_same_centres_as_the_response_plan():
    path_1 = corners.corner_path("tt", 1)
    path_2 = corners.corner_path("tt", -1)
    dense = np.sort([tone["offset"] for tone in block.response_plan(DESIGN, F_LO)["tones"]])
    coarse = [response.pole_centre(OFFSETS, lptv.response(path, OFFSETS)) for path in (path_1, path_2)]
    fine = [response.pole_centre(dense, lptv.response(path, dense)) for path in (path_1, path_2)]
    assert coarse == pytest.approx(fine, rel=0.01)
    assert response.asymmetry(*coarse) == pytest.approx(response.asymmetry(*fine), abs=0.5)


def test_path_on_the_other_side_keeps_its_sign(tmp_path, capsys):
    folder = write_run(tmp_path, shaped(pole(OFFSETS, 85e6), pole(OFFSETS, 12e6)))
    status, out, err = run_main(capsys, folder)
    assert status == 0, err
    values = printed(out)
    assert values["df2_mhz"] == pytest.approx(12, rel=0.005)
    assert values["asymmetry_pct"] == pytest.approx(100 * (85 + 12) / (85 - 12), rel=0.01)


@pytest.mark.parametrize("first, second", [(90e6, -80e6), (80e6, -90e6)], ids=["path 1 further", "path 2 further"])
def test_orders_give_opposite_signs(tmp_path, capsys, first, second):
    folder = write_run(tmp_path, shaped(pole(OFFSETS, first), pole(OFFSETS, second)))
    status, out, err = run_main(capsys, folder)
    assert status == 0, err
    value = printed(out)["asymmetry_pct"]
    assert value == pytest.approx(100 * (first + second) / (first - second), rel=0.01)
    assert math.copysign(1, value) == math.copysign(1, first + second)


def test_centre_past_the_tones_fails_its_figures_alone(tmp_path, capsys):
    folder = write_run(tmp_path, shaped(pole(OFFSETS, 85e6), pole(OFFSETS, -500e6)))
    status, out, err = run_main(capsys, folder)
    assert status == 0, err
    values = printed(out)
    assert math.isfinite(values["df1_mhz"])
    assert math.isnan(values["df2_mhz"]) and math.isnan(values["asymmetry_pct"])
    assert "df2_mhz not computed: " in out


# broken runs print no figure

@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("good"), shaped(pole(OFFSETS, 85e6), pole(OFFSETS, -80e6)))


def copied(tmp_path, good_run):
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("asymmetry.json", "asymmetry.txt"):
        (folder / name).write_bytes((good_run / name).read_bytes())
    return folder


def test_good_run_prints_every_figure(good_run, capsys):
    status, out, err = run_main(capsys, good_run)
    assert status == 0, err
    assert set(printed(out)) == {"df1_mhz", "df2_mhz", "asymmetry_pct", "sideband_suppression_db"}


def test_missing_waveform(tmp_path, good_run, capsys):
    folder = copied(tmp_path, good_run)
    (folder / "asymmetry.txt").unlink()
    status, out, err = run_main(capsys, folder)
    assert status == 1
    assert out == ""
    assert "no waveform file" in err


def test_too_few_samples(tmp_path, good_run, capsys):
    folder = copied(tmp_path, good_run)
    lines = (folder / "asymmetry.txt").read_text().splitlines()
    (folder / "asymmetry.txt").write_text("\n".join(lines[:1] + lines[1::4] + lines[-1:]) + "\n")
    status, out, err = run_main(capsys, folder)
    assert status == 1
    assert out == ""
    assert "samples in the window, fewer than" in err


@pytest.mark.parametrize("short, passes", [(0, True), (1, False)], ids=["at the least count", "one short"])
def test_sample_count_limit(tmp_path, short, passes):
    plan = spectrum.parse_plan(PLAN)
    least = math.floor(plan.window / plan.max_step * (1 - spectrum.STEP_TOLERANCE))
    time = np.concatenate([[0.0], np.linspace(plan.settling, plan.settling + plan.window, least - short)])
    zeros = np.zeros(len(time))
    write_waveform(tmp_path / "asymmetry.txt", {"time": time, "v(rf1)": zeros, "v(rf2)": zeros, "v(bb_ip)": zeros},
                   NAMES)
    if passes:
        spectrum.read_waveform(tmp_path / "asymmetry.txt", plan, asymmetry.COLUMNS)
    else:
        with pytest.raises(ValueError, match=f"holds {least - 1} samples in the window, fewer than the {least}"):
            spectrum.read_waveform(tmp_path / "asymmetry.txt", plan, asymmetry.COLUMNS)


def test_steps_just_under_the_largest_pass(tmp_path):
    plan = dict(PLAN, max_step=2.5e-12 * 1.005)
    write_run(tmp_path, shaped(pole(OFFSETS, 85e6), pole(OFFSETS, -80e6)), plan=plan)
    asymmetry.load(tmp_path / "asymmetry.json", tmp_path)


def test_tone_missing_from_the_input(tmp_path, capsys):
    scale = np.ones(len(PLAN["tones"]))
    scale[3] = 0.0
    folder = write_run(tmp_path, shaped(pole(OFFSETS, 85e6), pole(OFFSETS, -80e6)), input_scale=scale)
    status, out, err = run_main(capsys, folder)
    assert status == 1
    assert out == ""
    assert re.search(r"the tone at -80 MHz reads [0-9.e+-]+ mV on v\(bb_ip\) against 2 mV", err)


def test_missing_column(tmp_path, good_run, capsys):
    folder = copied(tmp_path, good_run)
    text = (folder / "asymmetry.txt").read_text().replace("v(rf2)", "v(rf3)", 1)
    (folder / "asymmetry.txt").write_text(text)
    status, out, err = run_main(capsys, folder)
    assert status == 1
    assert out == ""
    assert "no column v(rf2)" in err


def test_no_folder(monkeypatch, good_run):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        asymmetry.main([str(good_run / "asymmetry.json")])


# the deck and its plan

def test_deck_writes_what_the_post_script_reads():
    deck = benches.asymmetry_deck(PLAN)
    written = re.search(r"^wrdata asymmetry\.txt (.*)$", deck, re.M).group(1).split()
    assert ["time", *written] == list(asymmetry.COLUMNS)
    assert re.findall(r"^x\w+ .* (\w+)$", deck, re.M) == ["npath_filter"]
    assert "set num_threads=1" in deck
    assert re.search(r"^ibias vdda ibias dc 4\.375e-05$", deck, re.M)


def test_plan_tones_reach_past_each_band():
    low, high = corners.asymmetry_reach(DESIGN)
    assert OFFSETS[0] <= low and OFFSETS[-1] >= high
    assert PLAN["window"] == pytest.approx(50e-9)
    assert PLAN["max_step"] == benches.MAX_STEP


def test_wide_cell_acts_as_four_cells():
    clean = corners.corner_path("tt", 1)
    wide = corners.corner_path("tt", 1, wide_cell=True)
    assert wide.per_phase["g_m"] == pytest.approx(clean.per_phase["g_m"] * [4, 1])
    # XGI drives C2 and C4 of path 1 and takes its inputs from C1 and C3
    assert wide.per_phase["g_out"] == pytest.approx(clean.per_phase["g_out"] * [1, 4, 1, 4])
    assert np.all(wide.per_phase["c_node"] > clean.per_phase["c_node"])
    figures = corners.predicted_figures("tt", wide_cell=True)
    assert figures["asymmetry_pct"] > 5


# plans over the range of build()

def drawn_points(count=8, seed=21):
    """Argument sets of build(), each value log-uniform in its range, that build() takes."""
    rng = np.random.default_rng(seed)
    spans = {"f_lo": (0.8e9, 1.9e9), "gm": (0.2e-3, 3.9e-3), "c_b": (1.1e-12, 21e-12), "r_b": (55.0, 6.4e3)}
    points = []
    while len(points) < count:
        values = {name: float(np.exp(rng.uniform(*np.log(span)))) for name, span in spans.items()}
        try:
            block.check_arguments(values["f_lo"], values["gm"], values["c_b"], values["r_b"])
        except ValueError:
            continue
        points.append(values)
    return points


@pytest.mark.parametrize("values", drawn_points(), ids=lambda values: f"{values['f_lo'] / 1e9:.3g}GHz")
def test_plans_hold_whole_bins_across_the_range(values):
    design = DESIGN.__class__(values["gm"], values["r_b"], values["c_b"])
    for plan in (block.response_plan(design, values["f_lo"]), block.asymmetry_plan(design, values["f_lo"])):
        parsed = spectrum.parse_plan(plan)
        low, high = min(tone.offset for tone in parsed.tones), max(tone.offset for tone in parsed.tones)
        assert high < values["f_lo"] / 2 and -low < values["f_lo"] / 2
    low, high = corners.asymmetry_reach(design)
    offsets = [tone["offset"] for tone in block.asymmetry_plan(design, values["f_lo"])["tones"]]
    assert min(offsets) <= low and max(offsets) >= high

import argparse
import functools
import json
import math
import numbers
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from birch_lattice.npath import figures, lptv, process, response
from birch_lattice.npath.hand import corners
from birch_lattice.npath.hand.common import positive
from birch_lattice.npath.hand.filter import Design

COLUMNS = ("time", "v(rf1)", "v(rf2)", "v(ref1)", "v(bb_ip)", "i(vdd)")
PATH_COLUMNS = ("v(rf1)", "v(rf2)", "v(ref1)")
INPUT_COLUMN = "v(bb_ip)"
SUPPLY_COLUMN = "i(vdd)"

# baseband node prefix and RF node of each path
BLOCKS = {
    "dut1": ("xdut.p1_c", "rf1"),
    "dut2": ("xdut.p2_c", "rf2"),
    "ref": ("xref.p1_c", "ref1"),
}
SOURCES = ("1", "2", "3", "4", "rf")

REPLICA_FIGURES = ("replica_gm_ms", "replica_r_b_ohm", "replica_c_unit_ff", "replica_r_on_ohm")

BIN_TOLERANCE = 1e-6
FREQUENCY_TOLERANCE = 1e-9
END_TOLERANCE = 1e-8
STEP_TOLERANCE = 0.01
TONE_TOLERANCE = 0.1

# refuse a nearly singular Z too, because a copied admittance file seldom makes it exactly singular
CONDITION_LIMIT = 1e9

GAIN_FIGURES = ("peak_gain", "rejection", "reference_rejection", "rejection_gain")
FREQUENCY_FIGURES = ("df1", "df2", "bandwidth", "reference_bandwidth")

# option, environment variable and description of each setting
SETTINGS = {
    "folder": ("--folder", "SIGNOFF_DIR", "run folder"),
    "corner": ("--corner", "SIGNOFF_CORNER", "corner"),
    "c_load": ("--c-load", "SIGNOFF_C_LOAD", "RF load capacitance in F"),
    "lo_edge": ("--lo-edge", "SIGNOFF_LO_EDGE", "LO rise and fall time in s"),
}


@dataclass(frozen=True)
class Tone:
    offset: float
    amplitude: float
    phase: float


@dataclass(frozen=True)
class Plan:
    f_lo: float
    settling: float
    window: float
    sample_step: float
    max_step: float
    common_mode: float
    tones: tuple
    design: Design
    units: int
    bias_current: float

    @property
    def samples(self):
        return int(round(self.window / self.sample_step))

    def bin(self, frequency):
        return int(round(frequency * self.window))


@dataclass(frozen=True)
class Replica:
    g_m: float
    r_b: float
    c_unit: float
    r_on: float


@dataclass(frozen=True)
class PathNodes:
    c_node: tuple
    g_out: tuple
    c_rf: float


@dataclass(frozen=True)
class Run:
    plan: Plan
    corner: str
    c_load: float
    lo_edge: float
    replica: Replica
    nodes: dict
    offsets: np.ndarray
    responses: dict
    supply_current: float


# plan

def _entry(data, key, where):
    if not isinstance(data, dict):
        raise ValueError(f"{where} must be a JSON object, got {type(data).__name__}")
    if key not in data:
        raise ValueError(f"{where} has no {key}")
    return data[key]


def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a real number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return float(value)


def _whole(name, value):
    count = round(value)
    if abs(value - count) > BIN_TOLERANCE:
        raise ValueError(f"{name} is {value:.12g}, which is not a whole number")
    return int(count)


def _tone(data, index):
    where = f"tone {index}"
    offset = _real(f"offset of {where}", _entry(data, "offset", where))
    if offset == 0:
        raise ValueError(f"{where} has a zero offset")
    return Tone(offset=offset,
                amplitude=positive(f"amplitude of {where}", _entry(data, "amplitude", where)),
                phase=_real(f"phase of {where}", _entry(data, "phase", where)))


def parse_plan(data):
    """The response bench's plan from its JSON object, refused unless every tone lands on a bin of its own."""
    where = "the plan"
    number = {key: positive(key, _entry(data, key, where))
              for key in ("f_lo", "settling", "window", "sample_step", "max_step", "common_mode", "bias_current")}
    design = _entry(data, "design", where)
    design = Design(**{key: positive(f"design {key}", _entry(design, key, "the plan's design"))
                       for key in ("g_m", "r_b", "c_b")})
    units = _entry(data, "units", where)
    if isinstance(units, bool) or not isinstance(units, int) or units <= 0:
        raise ValueError(f"units must be a positive whole number, got {units!r}")
    tones = _entry(data, "tones", where)
    if not isinstance(tones, list) or not tones:
        raise ValueError(f"the plan's tones must be a list of at least one tone, got {tones!r}")
    plan = Plan(tones=tuple(_tone(tone, index) for index, tone in enumerate(tones, start=1)),
                design=design, units=units, **number)
    _check_bins(plan)
    return plan


def _check_bins(plan):
    samples = _whole("window / sample_step", plan.window / plan.sample_step)
    _whole("f_lo·window", plan.f_lo * plan.window)
    used = {}
    for tone in plan.tones:
        label = f"the tone at {tone.offset / 1e6:+.6g} MHz"
        _whole(f"|offset|·window of {label}", abs(tone.offset) * plan.window)
        if abs(tone.offset) >= plan.f_lo:
            raise ValueError(f"{label} lies at or beyond f_lo, so its image falls below 0 Hz")
        if plan.bin(plan.f_lo + abs(tone.offset)) >= samples / 2:
            raise ValueError(f"{label} lands at or above half the sample rate of {1 / plan.sample_step:.6g} Hz")

        # the baseband, response and image bins of all tones must differ
        for kind, frequency in (("baseband", abs(tone.offset)), ("response", plan.f_lo + tone.offset),
                                ("image", plan.f_lo - tone.offset)):
            index = plan.bin(frequency)
            if index in used:
                other_kind, other = used[index]
                raise ValueError(f"the {kind} of {label} falls on bin {index}, which the {other_kind} of "
                                 f"the tone at {other / 1e6:+.6g} MHz already takes")
            used[index] = (kind, tone.offset)


def read_plan(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no plan file {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    try:
        return parse_plan(data)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


# waveform

def _data_lines(path):
    return [(number, line) for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1)
            if line.strip()]


def read_waveform(path, plan, columns=COLUMNS):
    """The bench's columns by name, over a time that rises strictly and covers the settling and the window."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    lines = _data_lines(path)
    if not lines:
        raise ValueError(f"{path} is empty")

    names = lines[0][1].lower().split()
    for name in names:
        if names.count(name) > 1:
            raise ValueError(f"{path}: column {name} appears {names.count(name)} times in the header")
    missing = [name for name in columns if name not in names]
    if missing:
        raise ValueError(f"{path}: the header has no column {', '.join(missing)}")
    if len(lines) < 2:
        raise ValueError(f"{path} has a header but no data")

    rows = [line.split() for _, line in lines[1:]]
    for (number, _), row in zip(lines[1:], rows):
        if len(row) != len(names):
            raise ValueError(f"{path}, line {number}: {len(row)} values where the header names {len(names)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        for (number, line), row in zip(lines[1:], rows):
            try:
                [float(word) for word in row]
            except ValueError:
                raise ValueError(f"{path}, line {number}: not a row of numbers: {line.strip()!r}") from None
        raise
    bad = np.flatnonzero(~np.all(np.isfinite(table), axis=1))
    if len(bad):
        raise ValueError(f"{path}, line {lines[bad[0] + 1][0]}: a value is not finite")

    time = table[:, names.index("time")]
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise ValueError(f"{path}, line {lines[index + 1][0]}: time {time[index]:.9g} s does not rise "
                         f"from {time[index - 1]:.9g} s")
    end = plan.settling + plan.window
    if time[0] > plan.settling:
        raise ValueError(f"{path} starts at {time[0]:.9g} s, after the window opens at {plan.settling:.9g} s")
    if time[-1] < end * (1 - END_TOLERANCE):
        raise ValueError(f"{path} ends at {time[-1]:.9g} s, before the window closes at {end:.9g} s, "
                         f"so the run was cut short")

    # the simulator steps no further than max_step, so fewer points mean a thinned or resampled file
    points = int(np.count_nonzero((time >= plan.settling) & (time <= end)))
    least = math.floor(plan.window / plan.max_step * (1 - STEP_TOLERANCE))
    if points < least:
        raise ValueError(f"{path} holds {points} samples in the window, fewer than the {least} that steps of at "
                         f"most {plan.max_step:.3g} s give")
    return {name: table[:, names.index(name)] for name in columns}


# admittance

def _admittance_column(path, names, f_lo):
    if not path.is_file():
        raise FileNotFoundError(f"no admittance file {path}")
    lines = _data_lines(path)
    if not lines:
        raise ValueError(f"{path} is empty")
    header = lines[0][1].lower().split()
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if len(header) != len(expected):
        raise ValueError(f"{path}: {len(header)} columns where frequency and five complex vectors take "
                         f"{len(expected)}")
    if header != expected:
        raise ValueError(f"{path}: the header reads {' '.join(header)} where {' '.join(expected)} belongs")
    if len(lines) != 2:
        raise ValueError(f"{path} holds {len(lines) - 1} data rows where one belongs")
    row = lines[1][1].split()
    if len(row) != len(expected):
        raise ValueError(f"{path}, line {lines[1][0]}: {len(row)} values where the header names {len(expected)}")
    try:
        values = np.array([float(word) for word in row])
    except ValueError:
        raise ValueError(f"{path}, line {lines[1][0]}: not a row of numbers: {lines[1][1].strip()!r}") from None
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}, line {lines[1][0]}: a value is not finite")
    if abs(values[0] / f_lo - 1) > FREQUENCY_TOLERANCE:
        raise ValueError(f"{path} is taken at {values[0]:.12g} Hz, not at f_lo {f_lo:.12g} Hz")
    return values[1::2] + 1j * values[2::2]


def admittance_names(block):
    prefix, rf = BLOCKS[block]
    return [f"v({prefix}{phase})" for phase in range(1, 5)] + [f"v({rf})"]


def read_admittance(folder, block, f_lo):
    """Y of one path at f_lo, nodes 1 to 4 then RF, from the five columns of its Z."""
    names = admittance_names(block)
    impedance = np.column_stack([_admittance_column(Path(folder) / f"admittance_{block}_{source}.txt", names, f_lo)
                                 for source in SOURCES])
    condition = np.linalg.cond(impedance)
    if not condition < CONDITION_LIMIT:
        raise ValueError(f"the impedance matrix of {block} is singular or nearly so (condition {condition:.3g}), "
                         f"so its files cannot be five different sources")
    return np.linalg.inv(impedance)


def path_nodes(admittance, f_lo, c_b, r_b, c_load):
    """Fixed capacitance and output conductance of each baseband node, and C_RF, from the path's Y."""
    omega = 2 * math.pi * f_lo
    diagonal = np.diag(admittance)
    capacitance = diagonal.imag / omega
    return PathNodes(c_node=tuple(float(value) for value in capacitance[:4] - c_b),
                     g_out=tuple(float(value) for value in diagonal.real[:4] - 1 / r_b),
                     c_rf=float(capacitance[4] - c_load))


# replica figures

def read_replica(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no run log {path}")
    try:
        values = figures.parse_log(path.read_text(errors="replace"), REPLICA_FIGURES)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    for name, value in values.items():
        if value <= 0:
            raise ValueError(f"{path}: {name} must be positive, got {value:g}")
    return Replica(g_m=values["replica_gm_ms"] * 1e-3, r_b=values["replica_r_b_ohm"],
                   c_unit=values["replica_c_unit_ff"] * 1e-15, r_on=values["replica_r_on_ohm"])


# responses

def resample(plan, time, values):
    grid = plan.settling + np.arange(plan.samples) * plan.sample_step
    return np.interp(grid, time, values)


def tone_responses(plan, waveform, paths=PATH_COLUMNS):
    """Offsets in rising order, and for each path column its response and image at every tone over the input."""
    time = waveform["time"]
    spectra = {name: np.fft.rfft(resample(plan, time, waveform[name])) for name in (INPUT_COLUMN, *paths)}

    # refer every phase to t = 0 rather than to the window's start, because the image's phase would otherwise
    # turn with the settling time
    def line(name, frequency):
        index = plan.bin(frequency)
        return spectra[name][index] * np.exp(-2j * np.pi * index / plan.window * plan.settling)

    tones = sorted(plan.tones, key=lambda tone: tone.offset)
    inputs = []
    for tone in tones:
        value = line(INPUT_COLUMN, abs(tone.offset))
        level = 2 * abs(value) / plan.samples
        if not abs(level / tone.amplitude - 1) <= TONE_TOLERANCE:
            raise ValueError(f"the tone at {tone.offset / 1e6:+.6g} MHz reads {level * 1e3:.4g} mV on {INPUT_COLUMN} "
                             f"against {tone.amplitude * 1e3:.4g} mV in the plan, so the waveform does not "
                             f"follow the plan")
        inputs.append(value if tone.offset > 0 else np.conj(value))

    offsets = np.array([tone.offset for tone in tones])
    responses = {}
    for name in paths:
        wanted = np.array([line(name, plan.f_lo + offset) for offset in offsets])
        images = np.array([line(name, plan.f_lo - offset) for offset in offsets])
        responses[name] = (wanted / inputs, images / inputs)
    return offsets, responses


def supply_current(plan, waveform):
    """Mean current that the block's supply delivers over the window, in A."""
    return -float(np.mean(resample(plan, waveform["time"], waveform[SUPPLY_COLUMN])))


def sideband_suppression(responses):
    """Least ratio of response to image over every tone of every column, in dB."""
    with np.errstate(divide="ignore"):
        ratios = np.concatenate([np.abs(wanted) / np.abs(image) for wanted, image in responses.values()])
        return float(np.min(20 * np.log10(ratios)))


# figures of a filter

class Filter:
    """Figures of H1, H2 and the reference at the same offsets, each computed when asked."""

    def __init__(self, label, offsets, h1, h2, reference):
        self.label = label
        self.offsets = offsets
        self.h1 = h1
        self.h2 = h2
        self.output = h1 - h2
        self.reference = reference

    def df1(self):
        return response.pole_centre(self.offsets, self.h1)

    def df2(self):
        return response.pole_centre(self.offsets, self.h2)

    def bandwidth(self):
        return response.bandwidth(self.offsets, self.output)

    def centre(self):
        return response.band_centre(self.offsets, self.output)

    def reference_bandwidth(self):
        return response.bandwidth(self.offsets, self.reference)

    def peak_gain(self):
        peak = float(np.abs(self.output).max())
        if peak == 0:
            raise ValueError("H1 − H2 is zero at every tone")
        return 20 * math.log10(peak)

    def rejection(self):
        return response.rejection(self.offsets, self.output)

    def reference_rejection(self):
        return response.rejection(self.offsets, self.reference)

    def rejection_gain(self):
        return response.rejection_gain(self.offsets, self.output, self.reference)

    def rejection_gain_same_offset(self):
        return response.rejection_gain_same_offset(self.offsets, self.output, self.reference)

    def ripple(self):
        return response.ripple(self.offsets, self.output)

    def values(self, names):
        values = {}
        for name in names:
            try:
                values[name] = getattr(self, name)()
            except (ValueError, ArithmeticError) as error:
                raise ValueError(f"{self.label} {name.replace('_', ' ')}: {error}") from None
        return values


def gain_error(measured, model):
    """Largest |measured − model| over the gain figures, in dB."""
    return max(abs(measured[name] - model[name]) for name in GAIN_FIGURES)


def frequency_error(measured, model):
    """Largest |measured − model| over the frequency figures, in percent of the model."""
    return max(100 * abs(measured[name] - model[name]) / abs(model[name]) for name in FREQUENCY_FIGURES)


def offset_error(df, expected, sign):
    """Error of one path's centre from sign·expected in percent, so that a failed centre leaves the other path's."""
    pair = (df, -df) if sign > 0 else (-df, df)
    return response.offset_errors(*pair, expected)[0 if sign > 0 else 1]


# model

def model_paths(plan, replica, nodes, corner, c_load, lo_edge):
    """The LPTV model's path 1, path 2 and reference path, fed what the run measured at its corner."""
    duty = corners.lo_duty(corner, plan.f_lo, lo_edge)
    c_b = plan.units * replica.c_unit

    def path(block, sign, g_m):
        measured = nodes[block]
        return lptv.Path(r_b=replica.r_b, c_b=c_b, g_m=g_m, sign=sign, r_switch=replica.r_on, c_rf=measured.c_rf,
                         c_load=c_load, c_node=measured.c_node, g_out=measured.g_out, f_lo=plan.f_lo, duty=duty)

    return path("dut1", 1, replica.g_m), path("dut2", -1, replica.g_m), path("ref", 1, 0.0)


def model_filter(run):
    try:
        path_1, path_2, reference = model_paths(run.plan, run.replica, run.nodes, run.corner, run.c_load,
                                                run.lo_edge)
    except ValueError as error:
        raise ValueError(f"the model cannot be built: {error}") from None
    h1, h2, _ = lptv.filter_response(path_1, path_2, run.offsets)
    return Filter("model", run.offsets, h1, h2, lptv.response(reference, run.offsets))


# run

def load(plan_path, folder, corner, c_load, lo_edge):
    """Every input of one run, read and checked. A fault in any of them raises."""
    folder = Path(folder)
    plan = read_plan(plan_path)
    waveform = read_waveform(folder / "response.txt", plan)
    replica = read_replica(folder / "run.log")
    c_b = plan.units * replica.c_unit
    nodes = {block: path_nodes(read_admittance(folder, block, plan.f_lo), plan.f_lo, c_b, replica.r_b, c_load)
             for block in BLOCKS}
    offsets, responses = tone_responses(plan, waveform)
    return Run(plan=plan, corner=corner, c_load=c_load, lo_edge=lo_edge, replica=replica, nodes=nodes,
               offsets=offsets, responses=responses, supply_current=supply_current(plan, waveform))


def figure_rules(run):
    """(name, routine) for every printed figure, in the order printed."""
    measured = Filter("measured", run.offsets, *(run.responses[name][0] for name in PATH_COLUMNS))
    expected = run.replica.g_m / (2 * math.pi * run.plan.design.c_b)

    @functools.cache
    def model():
        return model_filter(run)

    rules = [
        ("offset_error_path1_pct", lambda: offset_error(measured.df1(), expected, 1)),
        ("offset_error_path2_pct", lambda: offset_error(measured.df2(), expected, -1)),
        ("rejection_db", measured.rejection),
        ("rejection_gain_db", measured.rejection_gain),
        ("rejection_gain_same_offset_db", measured.rejection_gain_same_offset),
        ("ripple_db", measured.ripple),
        ("gm_current_ma", lambda: 1e3 * (run.supply_current + run.plan.bias_current)),
        ("model_gain_error_db", lambda: gain_error(measured.values(GAIN_FIGURES), model().values(GAIN_FIGURES))),
        ("model_frequency_error_pct",
         lambda: frequency_error(measured.values(FREQUENCY_FIGURES), model().values(FREQUENCY_FIGURES))),
        ("df1_mhz", lambda: measured.df1() / 1e6),
        ("df2_mhz", lambda: measured.df2() / 1e6),
        ("bw_mhz", lambda: measured.bandwidth() / 1e6),
        ("span_margin_pct", lambda: response.span_margin(measured.offsets, measured.output)),
        ("centre_mhz", lambda: measured.centre() / 1e6),
        ("reference_bw_mhz", lambda: measured.reference_bandwidth() / 1e6),
        ("peak_gain_db", measured.peak_gain),
        ("gm_ms", lambda: run.replica.g_m * 1e3),
        ("sideband_suppression_db", lambda: sideband_suppression(run.responses)),
        ("c_rf1_ff", lambda: run.nodes["dut1"].c_rf * 1e15),
        ("c_rf2_ff", lambda: run.nodes["dut2"].c_rf * 1e15),
    ]
    for path, block in ((1, "dut1"), (2, "dut2")):
        for phase in range(4):
            rules.append((f"c_node_p{path}_{phase + 1}_ff",
                          lambda block=block, phase=phase: run.nodes[block].c_node[phase] * 1e15))
    rules += [
        ("model_df1_mhz", lambda: model().df1() / 1e6),
        ("model_df2_mhz", lambda: model().df2() / 1e6),
        ("model_bw_mhz", lambda: model().bandwidth() / 1e6),
    ]
    return rules


def reason_line(error):
    """An exception as one line that no log reader can take for a figure."""
    text = " ".join(str(error).split()) or type(error).__name__
    return re.sub(r"(\w)\s*=(?!=)\s*", r"\1 of ", text)


def evaluate(rules):
    """(name, value, reason) for every (name, routine). A figure that cannot be computed has nan and the reason."""
    results = []
    for name, routine in rules:
        try:
            value = float(routine())
            if not math.isfinite(value):
                raise ValueError(f"the value came out as {value}")
        except (ValueError, ArithmeticError) as error:
            results.append((name, math.nan, reason_line(error)))
        else:
            results.append((name, value, None))
    return results


def report(results, out=None):
    out = out or sys.stdout
    for name, value, reason in results:
        if reason is None:
            print(f"{name} = {value:.6g}", file=out)
        else:
            print(f"{name} = nan", file=out)
            print(f"{name} not computed: {reason}", file=out)


# command line

def _setting(parser, options, key):
    option, variable, description = SETTINGS[key]
    value = getattr(options, key)
    if value is None:
        value = os.environ.get(variable, "").strip() or None
    if value is None:
        parser.error(f"no {description}: give {option} or set {variable}")
    return value


def _quantity(parser, options, key):
    text = _setting(parser, options, key)
    try:
        return positive(key, float(text))
    except ValueError:
        parser.error(f"the {SETTINGS[key][2]} must be a positive number, got {text!r}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m birch_lattice.npath.spectrum",
                                     description="figures of the response bench from one ngspice run")
    parser.add_argument("plan", help="the bench's plan, build/npath_filter/benches/response.json")
    parser.add_argument("--folder", help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--corner", help="tt, ff, ss or ss_cold, default $SIGNOFF_CORNER")
    parser.add_argument("--c-load", dest="c_load", help="RF load capacitance in F, default $SIGNOFF_C_LOAD")
    parser.add_argument("--lo-edge", dest="lo_edge", help="LO rise and fall time in s, default $SIGNOFF_LO_EDGE")
    options = parser.parse_args(arguments)

    folder = _setting(parser, options, "folder")
    corner = _setting(parser, options, "corner")
    if corner not in process.CORNERS:
        parser.error(f"the corner must be one of {', '.join(process.CORNERS)}, got {corner!r}")
    c_load = _quantity(parser, options, "c_load")
    lo_edge = _quantity(parser, options, "lo_edge")

    try:
        run = load(options.plan, folder, corner, c_load, lo_edge)
    except (OSError, ValueError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    report(evaluate(figure_rules(run)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

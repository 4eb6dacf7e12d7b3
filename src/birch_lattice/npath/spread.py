import argparse
import csv
import dataclasses
import math
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from birch_lattice.npath import figures, lptv, process, response
from birch_lattice.npath.hand import corners
from birch_lattice.npath.hand.arrays import R_B_WIDTH, UNITS, drawn_c_b, size_array, size_r_b
from birch_lattice.npath.hand.filter import DESIGN
from birch_lattice.npath.hand.switch import C_RF, F_LO, size_switch
from birch_lattice.primitives.mismatch import CMIM_AREA, MOS_KIT, RPPD_SHEET

CORNER = "tt"
MIN_SAMPLES = 10
SAMPLE = re.compile(r"^tt_sample_(\d+)$")

# relative step of each part in the model's sensitivities
STEP = 1e-3

GM_FIGURES = ("gm_ms", "tail_ua")
ASYMMETRY_FIGURES = ("df1_mhz", "df2_mhz", "asymmetry_pct")


# samples

def read_samples(folder, names, log_name):
    """{sample: {name: value}} from folder/tt_sample_N/log_name, numbered 1 to N without a gap."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"no sample folder {folder}")
    numbers = sorted(int(match[1]) for match in (SAMPLE.match(path.name) for path in folder.iterdir()) if match)
    if len(numbers) < MIN_SAMPLES:
        raise ValueError(f"{folder} holds {len(numbers)} samples at {CORNER}, fewer than {MIN_SAMPLES}")
    if numbers != list(range(1, len(numbers) + 1)):
        missing = sorted(set(range(1, numbers[-1] + 1)) - set(numbers))
        raise ValueError(f"{folder} has no sample {missing[0]} of 1 to {numbers[-1]}")
    samples = {}
    for number in numbers:
        log = folder / f"tt_sample_{number}" / log_name
        if not log.is_file():
            raise FileNotFoundError(f"no {log_name} in sample {number}: {log}")
        try:
            samples[number] = figures.parse_log(log.read_text(errors="replace"), names)
        except ValueError as error:
            raise ValueError(f"{log}: {error}") from None
    return samples


def column(samples, name):
    return np.array([values[name] for _, values in sorted(samples.items())])


@dataclasses.dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma


def spread(values):
    values = np.asarray(values, dtype=float)
    return Spread(float(values.mean()), float(values.std(ddof=1)))


def check_bounds(values_csv, result, row="asymmetry", tolerance=1e-6):
    """The row's mean ± 3σ in signoff's spec/values.csv equal those of the samples read."""
    path = Path(values_csv)
    if not path.is_file():
        raise FileNotFoundError(f"no values table at {path}")
    lines = list(csv.reader(path.read_text().splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ValueError(f"{path} does not start with the header row,where,value,unit,netlist")
    bounds = []
    for line in lines[1:]:
        if len(line) != 5:
            raise ValueError(f"{path}: unparsed line {line}")
        if line[0] == row:
            try:
                bounds.append(float(line[2]))
            except ValueError:
                raise ValueError(f"{path}: {row} has no number but {line[2]!r}") from None
    bounds.sort()
    if len(bounds) != 2:
        raise ValueError(f"{path} holds {len(bounds)} values of {row} where mean - 3 sigma and mean + 3 sigma belong")
    for bound, own in zip(bounds, (result.low, result.high)):
        if abs(bound - own) > tolerance * max(1.0, abs(own)):
            raise ValueError(f"{path} gives {bound:.6g} for {row} where the samples give {own:.6g}, so the samples "
                             f"are not those of the run")
    return bounds


# gm cell

def tail_sigma(corner=CORNER):
    """Relative σ of one cell's tail current from its own two half tails, by the kit's per-instance terms."""
    role = process.ROLES["tail"]
    kit = MOS_KIT[role.kind]
    area = role.fingers * role.finger_width * role.length * 1e12
    gm_over_i = process.gm_cell(corner)["tail"].gm / role.current
    half = math.hypot(gm_over_i * kit["vt"] / math.sqrt(area), kit["mobility"] / math.sqrt(area),
                      kit["width"] / role.finger_width, kit["length"] / role.length)
    return half / math.sqrt(2)


@dataclasses.dataclass(frozen=True)
class CellSpread:
    total: float
    current_slope: float
    current: float
    residual: float
    own_tail: float

    @property
    def own(self):
        """The part of one cell's G_m spread that the other cells do not share."""
        return math.hypot(self.residual, self.current_slope * self.own_tail)


def cell_spread(gm, tail, own_tail=None):
    """Relative spreads of G_m: the whole, the part that follows the tail current, and the rest.

    The bias is shared by every cell of the block, so the tail current's spread
    is common to them but for the cell's own half tails.
    """
    gm = np.asarray(gm, dtype=float)
    tail = np.asarray(tail, dtype=float)
    if len(gm) != len(tail) or len(gm) < MIN_SAMPLES:
        raise ValueError(f"{len(gm)} G_m and {len(tail)} tail current samples; at least {MIN_SAMPLES} pairs are needed")
    if np.ptp(tail) == 0:
        raise ValueError("the tail current is the same in every sample, so mismatch did not act")
    slope, intercept = np.polyfit(tail, gm, 1)
    residual = gm - (intercept + slope * tail)
    return CellSpread(total=float(gm.std(ddof=1) / gm.mean()),
                      current_slope=float(slope * tail.mean() / gm.mean()),
                      current=float(tail.std(ddof=1) / tail.mean()),
                      residual=float(residual.std(ddof=2) / gm.mean()),
                      own_tail=tail_sigma() if own_tail is None else own_tail)


# other parts

def r_b_sigma(design=DESIGN):
    width, length = R_B_WIDTH * 1e6, size_r_b(design.r_b) * 1e6
    return RPPD_SHEET / math.sqrt(width * length)


def c_b_sigma(design=DESIGN):
    side = size_array(drawn_c_b(design)).unit_side * 1e6
    return CMIM_AREA / side / math.sqrt(UNITS)


def switch_sigma(corner=CORNER):
    """Relative σ of R_on: V_T against the gate drive, mobility, and the drawn length and width."""
    switch = size_switch()
    kit = MOS_KIT["nmos"]
    area = switch.width * switch.length * 1e12
    drive = process.corner(corner).vdd - process.V_CM - process.nmos(corner).vth
    return math.hypot(kit["vt"] / math.sqrt(area) / drive, kit["mobility"] / math.sqrt(area),
                      kit["width"] / switch.finger_width, kit["length"] / switch.length)


# sensitivities

def model_asymmetry(path_1, path_2, offsets):
    h1, h2, _ = lptv.filter_response(path_1, path_2, offsets)
    return response.asymmetry(response.pole_centre(offsets, h1), response.pole_centre(offsets, h2))


def stepped(path, key, index, step):
    values = np.array(path.per_phase[key], dtype=float)
    values[index] *= 1 + step
    return dataclasses.replace(path, **{key: tuple(values)})


def sensitivities(design=DESIGN, step=STEP):
    """d(asymmetry in %)/d(relative change) of each part that the kit varies, from the LPTV model at tt."""
    offsets = np.arange(-300e6, 300e6 + 1, 2e6)
    paths = {1: corners.corner_path(CORNER, 1, design), -1: corners.corner_path(CORNER, -1, design)}
    base = model_asymmetry(paths[1], paths[-1], offsets)
    result = {}
    for part, key, count in (("gm cell", "g_m", 2), ("R_B", "r_b", 4), ("C_B", "c_b", 4), ("switch", "r_switch", 4)):
        values = []
        for sign in (1, -1):
            for index in range(count):
                moved = dict(paths)
                moved[sign] = stepped(paths[sign], key, index, step)
                values.append((model_asymmetry(moved[1], moved[-1], offsets) - base) / step)
        result[part] = np.array(values)
    return base, result


def predicted(cell, design=DESIGN):
    """σ of the asymmetry in points, each part's share, and the model's systematic value."""
    base, slopes = sensitivities(design)
    sigmas = {"gm cell": cell.own, "R_B": r_b_sigma(design), "C_B": c_b_sigma(design), "switch": switch_sigma()}
    shares = {part: float(np.sqrt(np.sum((slopes[part] * sigmas[part]) ** 2))) for part in slopes}
    return float(math.sqrt(sum(share ** 2 for share in shares.values()))), shares, sigmas, base


# histogram

LIMITS = (-5.0, 5.0)
PICTURE_LIMIT = 300_000


def histogram(values, path, result=None, limits=LIMITS):
    """The samples' asymmetry as bars of 0.1 points, with the row's limits and mean ± 3σ."""
    values = np.asarray(values, dtype=float)
    result = result or spread(values)
    figure, axes = pyplot.subplots(figsize=(6.4, 3.2), dpi=100)
    edges = np.arange(math.floor(values.min() * 10) / 10, math.ceil(values.max() * 10) / 10 + 0.1, 0.1)
    axes.hist(values, bins=edges, color="#4a7ab0", edgecolor="white")
    for bound in limits:
        axes.axvline(bound, color="#b03a2e", linewidth=1.5)
    for bound in (result.low, result.high):
        axes.axvline(bound, color="#333333", linestyle="--", linewidth=1)
    axes.axvline(result.mean, color="#333333", linewidth=1)
    axes.set_xlim(limits[0] - 0.5, limits[1] + 0.5)
    axes.set_xlabel("asymmetry 100·(df1 + df2)/(df1 − df2), %")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(values)} mismatch samples at tt: mean {result.mean:.2f} %, σ {result.sigma:.3f} %",
                   fontsize=10)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)
    size = Path(path).stat().st_size
    if size > PICTURE_LIMIT:
        raise ValueError(f"{path} is {size} bytes, over {PICTURE_LIMIT}")
    return path


# report

def report(gm_folder, asymmetry_folder, values_csv, out=None):
    out = out or sys.stdout
    gm_samples = read_samples(gm_folder, GM_FIGURES, "run.log")
    cell = cell_spread(column(gm_samples, "gm_ms"), column(gm_samples, "tail_ua"))
    samples = read_samples(asymmetry_folder, ASYMMETRY_FIGURES, "post.log")
    measured = {name: spread(column(samples, name)) for name in ASYMMETRY_FIGURES}
    check_bounds(values_csv, measured["asymmetry_pct"])
    sigma, shares, sigmas, systematic = predicted(cell)
    hand = -100 * F_LO * C_RF / DESIGN.g_m

    rows = [
        ("G_m of one cell, spread", f"{100 * cell.total:.3g} %", f"{len(gm_samples)} samples of the gm bench"),
        ("  following the tail current", f"{100 * cell.current_slope * cell.current:.3g} %",
         f"slope {cell.current_slope:.3g} on a tail spread of {100 * cell.current:.3g} %, the bias shared"),
        ("  the rest", f"{100 * cell.residual:.3g} %", "input pair and degeneration, the cell's own"),
        ("  the cell's own half tails", f"{100 * cell.current_slope * cell.own_tail:.3g} %",
         f"tail spread {100 * cell.own_tail:.3g} % from the kit's terms"),
        ("G_m of one cell, own", f"{100 * sigmas['gm cell']:.3g} %", "not shared with the other cells"),
        ("R_B", f"{100 * sigmas['R_B']:.3g} %", "sheet term of the kit's rppd"),
        ("C_B", f"{100 * sigmas['C_B']:.3g} %", "area term of the kit's cap_cmim, eight units"),
        ("R_on of a switch", f"{100 * sigmas['switch']:.3g} %", "V_T over the gate drive, mobility, W and L"),
    ]
    rows += [(f"asymmetry σ from {part}", f"{share:.3g} %", "LPTV slopes at tt times the spread above")
             for part, share in shares.items()]
    rows += [
        ("asymmetry σ, predicted", f"{sigma:.3g} %", "root sum of squares"),
        ("asymmetry σ, 40 samples", f"{measured['asymmetry_pct'].sigma:.3g} %",
         f"ratio {measured['asymmetry_pct'].sigma / sigma:.3g}"),
        ("asymmetry mean, hand", f"{hand:.3g} %", "-f_LO·C_RF/G_m, C_RF = 45 fF"),
        ("asymmetry mean, LPTV model", f"{systematic:.3g} %", "hand values at tt"),
        ("asymmetry mean, 40 samples", f"{measured['asymmetry_pct'].mean:.3g} %",
         f"mean ± 3σ {measured['asymmetry_pct'].low:.3g} to {measured['asymmetry_pct'].high:.3g} %"),
        ("df1, 40 samples", f"{measured['df1_mhz'].mean:.4g} MHz", f"σ {measured['df1_mhz'].sigma:.3g} MHz"),
        ("df2, 40 samples", f"{measured['df2_mhz'].mean:.4g} MHz", f"σ {measured['df2_mhz'].sigma:.3g} MHz"),
    ]
    width = max(len(row[0]) for row in rows) + 2
    for name, value, note in rows:
        out.write(f"{name:<{width}}{value:<12}{note}\n")
    return measured, sigma, samples


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m birch_lattice.npath.spread",
                                     description="the asymmetry's spread by hand beside the one of a 40-sample run")
    parser.add_argument("gm", help="sample folders of `signoff sim ... gm --samples 40`, .../spec/gm")
    parser.add_argument("asymmetry", help="a signoff run's folder of the asymmetry bench, .../spec/asymmetry")
    parser.add_argument("values", help="that run's spec/values.csv")
    parser.add_argument("--histogram", help="also draw the samples' asymmetry into this PNG")
    options = parser.parse_args(arguments)
    try:
        measured, _, samples = report(options.gm, options.asymmetry, options.values)
        if options.histogram:
            histogram(column(samples, "asymmetry_pct"), options.histogram, measured["asymmetry_pct"])
    except (OSError, ValueError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

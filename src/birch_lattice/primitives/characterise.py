import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from birch_lattice.checks import offset, spice
from birch_lattice.npath import process
from birch_lattice.primitives import capacitor_array, mismatch

CELLS = mismatch.MIRRORS + mismatch.ARRAYS
SEEDS = offset.SEEDS
WORKERS = offset.WORKERS
FREQUENCY = 1e6
COMMAND = ("make characterise, PYTHONPATH=src python3 -m birch_lattice.primitives.characterise "
           "build/extracted netlists --out build/characterise")

# as signoff writes the header of its tt corner
SECTIONS = (("MOSlv", "mos_tt"), ("MOShv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"), ("HBT", "hbt_typ"),
            ("DIO", "dio_tt"))
MIRROR_PORTS = {"nmos": ("DA", "DB", "G", "S", "VSS"), "pmos": ("DA", "DB", "G", "S", "VDD")}
VALUE = re.compile(rf"^(\w+) = ({offset.NUMBER}|\S+)\s*$", re.MULTILINE)

Undecided = offset.Undecided


@dataclass(frozen=True)
class Run:
    cell: str
    netlist: str
    seed: int


@dataclass(frozen=True)
class Row:
    cell: str
    ratio: str
    schematic: offset.Spread
    extracted: offset.Spread
    shift: float
    hand: float


# decks

def corner_header(root=None):
    folder = Path(root or os.environ.get("PDK_ROOT", process.DEFAULT_PDK_ROOT)) / process.PDK / "libs.tech" / "ngspice"
    folder = folder / "models"
    setting = process.corner("tt")
    lines = [f".lib {folder}/corner{part}.lib {section}" for part, section in SECTIONS]
    lines += [f".include {folder}/sg13g2_bondpad.lib", ".option seed=1", f".temp {setting.temperature:g}",
              f".param vdd={setting.vdd:g}"]
    return "\n".join(lines) + "\n"


def mirror_deck(title, header, netlist, cell):
    """A diode-connected and fed at the design current, DB held at the diode's voltage without mismatch."""
    example = mismatch.mos_example(cell.name, mismatch.MIRRORS)
    if tuple(cell.ports) != MIRROR_PORTS[example.kind]:
        raise Undecided(f"{cell.name}: ports {' '.join(cell.ports)}, expected {' '.join(MIRROR_PORTS[example.kind])}")
    current = mismatch.mirror_current(cell.name)
    vgs = mismatch.POINTS[cell.name].vgs
    if example.kind == "nmos":
        rail, drain, feed, sign = "0", f"{vgs:.6g}", f"iref 0 da {current:.9g}", "-"
    else:
        rail, drain, feed, sign = "{vdd}", f"{{vdd - {vgs:.6g}}}", f"iref da 0 {current:.9g}", ""
    nodes = {"DA": "da", "DB": "db", "G": "da", "S": "s", "VSS": "rail", "VDD": "rail"}
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f"xdut {' '.join(nodes[port] for port in cell.ports)} {cell.name}",
        f"vsource s 0 {rail}",
        f"vbody rail 0 {rail}",
        f"vdb db 0 {drain}",
        feed,
        ".options reltol=1e-7 abstol=1e-15 vntol=1e-10",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "op",
        f"let ratio = {sign}i(vdb) / {current:.9g}",
        "print ratio",
        ".endc",
        ".end",
        "",
    ])


def array_groups(name):
    return [port for pair in capacitor_array.EXAMPLES[name]["pairs"] for port in pair]


def array_deck(title, header, netlist, cell):
    """Every port held at 0 V, and each group driven alone by 1 V of AC, its current read as a capacitance."""
    groups = array_groups(cell.name)
    missing = [group for group in groups if group not in cell.ports]
    if missing:
        raise Undecided(f"{cell.name}: no port {', '.join(missing)}")
    nodes = [port.lower() for port in cell.ports]
    lines = [f"* {title}", f".include {header}", f".include {netlist}", f"xdut {' '.join(nodes)} {cell.name}"]
    lines += [f"v{node} {node} 0 dc 0 ac 0" for node in nodes]
    lines += [".control", "set num_threads=1", "set numdgt=10"]
    previous = None
    for group in (group.lower() for group in groups):
        if previous:
            lines.append(f"alter @v{previous}[acmag] = 0")
        lines += [f"alter @v{group}[acmag] = 1",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let cap_{group} = -imag(i(v{group})) / {2 * math.pi * FREQUENCY:.10g}",
                  f"print cap_{group}"]
        previous = group
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# reading

def read_values(text, names):
    """The numbers that a run printed under `names`; a name missing or not a finite number fails."""
    printed = {match.group(1).lower(): match.group(2) for match in VALUE.finditer(text)}
    values = {}
    for name in names:
        if name not in printed:
            raise Undecided(f"the run printed no {name}")
        try:
            values[name] = float(printed[name])
        except ValueError:
            raise Undecided(f"the run printed {printed[name]!r} for {name}, not a number") from None
        if not math.isfinite(values[name]):
            raise Undecided(f"the run printed {printed[name]} for {name}")
    return values


def ratios(name, values):
    """The cell's matched ratios from one run's values, by name."""
    if name in mismatch.MIRRORS:
        return {"I_B/I_A": values["ratio"]}
    found = {}
    for group_a, group_b in capacitor_array.EXAMPLES[name]["pairs"]:
        low = values[f"cap_{group_a.lower()}"]
        if not low > 0:
            raise Undecided(f"{name}: C_{group_a} = {low:g} F, not positive")
        found[f"C_{group_b}/C_{group_a}"] = values[f"cap_{group_b.lower()}"] / low
    return found


def value_names(name):
    if name in mismatch.MIRRORS:
        return ["ratio"]
    return [f"cap_{group.lower()}" for group in array_groups(name)]


# statistics

def relative_spread(samples, nominal, seeds=SEEDS):
    """Spread of samples / nominal - 1 over exactly `seeds`."""
    if isinstance(nominal, bool) or not isinstance(nominal, (int, float)) or not math.isfinite(nominal) \
            or not nominal > 0:
        raise Undecided(f"the value without mismatch is {nominal!r}, not a positive number")
    offset.check_samples("ratio", samples, seeds)
    return offset.spread(samples[seed] / nominal - 1 for seed in seeds)


def rows_of(name, results, seeds=SEEDS):
    """A row for each matched ratio of the cell from {(netlist, seed): {ratio: value}}, seed 0 without mismatch."""
    rows = []
    for ratio in results[("schematic", 0)]:
        nominal = {netlist: results[(netlist, 0)][ratio] for netlist in ("schematic", "extracted")}
        spreads = {}
        for netlist in ("schematic", "extracted"):
            samples = {seed: values[ratio] for (which, seed), values in results.items() if which == netlist and seed}
            try:
                spreads[netlist] = relative_spread(samples, nominal[netlist], seeds)
            except Undecided as error:
                raise Undecided(f"{name} {netlist} {ratio}: {error}") from None
        rows.append(Row(name, ratio, spreads["schematic"], spreads["extracted"],
                        nominal["extracted"] / nominal["schematic"] - 1, mismatch.hand_sigma(name)))
    return rows


# runs

def netlists(name, extracted_folder, committed_folder, folder):
    """The schematic and the extraction of one cell, and the extracted subcircuit."""
    extracted_path = Path(extracted_folder) / f"{name}.spice"
    committed_path = Path(committed_folder) / f"{name}.spice"
    cells = offset.read_cells(extracted_path)
    if name not in cells:
        raise Undecided(f"{extracted_path}: no .subckt {name}")
    cell = cells[name]
    committed = offset.read_cells(committed_path)
    if name not in committed or committed[name].ports != cell.ports:
        raise Undecided(f"{committed_path}: no .subckt {name} with ports {' '.join(cell.ports)}")
    if name in mismatch.ARRAYS:
        return {"schematic": committed_path.resolve(), "extracted": extracted_path.resolve()}, cell

    fingers = offset.committed_fingers(committed[name], committed_path)
    groups = offset.extracted_groups(cell, extracted_path)
    text, _ = offset.paired_schematic(cell, fingers, groups, name)
    folder.mkdir(parents=True, exist_ok=True)
    paired = folder / "paired.spice"
    paired.write_text(text)
    return {"schematic": paired.resolve(), "extracted": extracted_path.resolve()}, cell


def simulate(run, deck, folder):
    try:
        output = process.run_ngspice_output(deck, folder)
        return ratios(run.cell, read_values(output, value_names(run.cell)))
    except (RuntimeError, Undecided) as error:
        raise Undecided(f"{folder}: {error}") from None


def measure(names, extracted_folder, committed_folder, out, seeds=SEEDS, workers=WORKERS, header_text=None):
    """{cell: {(netlist, seed): {ratio: value}}}, seed 0 without mismatch."""
    out = Path(out)
    headers = out / "headers"
    headers.mkdir(parents=True, exist_ok=True)
    header_text = header_text or corner_header()
    (headers / "seed_0.spice").write_text(header_text)
    for seed in seeds:
        (headers / f"seed_{seed}.spice").write_text(offset.mismatch_header(header_text, seed))

    jobs = {}
    for name in names:
        if name not in CELLS:
            raise Undecided(f"{name!r} is not one of {', '.join(CELLS)}")
        paths, cell = netlists(name, extracted_folder, committed_folder, out / name)
        write = mirror_deck if name in mismatch.MIRRORS else array_deck
        for netlist, path in paths.items():
            for seed in (0, *seeds):
                title = f"{name}, {netlist}, seed {seed or 'none'}"
                deck = write(title, (headers / f"seed_{seed}.spice").resolve(), path, cell)
                jobs[Run(name, netlist, seed)] = (deck, out / name / f"{netlist}_{seed}")

    results = {name: {} for name in names}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(simulate, run, *jobs[run]): run for run in jobs}
        try:
            for future in as_completed(futures):
                run = futures[future]
                results[run.cell][(run.netlist, run.seed)] = future.result()
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


# table

def table(rows, seeds=SEEDS):
    header = ("cell", "ratio", "schematic σ", "extracted σ", "hand σ", "hand / schematic", "extracted shift")
    body = [(row.cell, row.ratio, f"{100 * row.schematic.sigma:.3g} %", f"{100 * row.extracted.sigma:.3g} %",
             f"{100 * row.hand:.3g} %", f"{row.hand / row.schematic.sigma:.3g}", f"{round(100 * row.shift, 3) + 0.0:+.3f} %")
            for row in rows]
    widths = [max(len(line[column]) for line in (header, *body)) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([
        f"generated by: {COMMAND}",
        "",
        f"Each σ is that of the ratio over {len(seeds)} mismatch seeds ({min(seeds)} to {max(seeds)}) at tt, relative "
        "to the same netlist's ratio without mismatch. The shift is the extraction's ratio without mismatch over the "
        "schematic's.",
        "",
        rule, line(header), rule, *map(line, body), rule, "",
    ])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m birch_lattice.primitives.characterise",
                                     description="the mirror and array examples over mismatch seeds, extracted and "
                                                 "schematic side by side")
    parser.add_argument("extracted", help="folder of signoff extract's netlists, EXTRACTED/CELL.spice")
    parser.add_argument("committed", help="folder of the committed netlists, COMMITTED/CELL.spice")
    parser.add_argument("--out", default="build/characterise", help="run folder, where table.rst is written")
    parser.add_argument("--cells", nargs="+", default=list(CELLS), choices=CELLS, metavar="CELL")
    options = parser.parse_args(arguments)

    start = time.monotonic()
    try:
        results = measure(options.cells, options.extracted, options.committed, options.out)
        rows = [row for name in options.cells for row in rows_of(name, results[name])]
    except (Undecided, spice.Undecided) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    path = Path(options.out) / "table.rst"
    path.write_text(table(rows))
    runs = sum(len(values) for values in results.values())
    print(path.read_text(), end="")
    print(f"characterise: {runs} runs in {time.monotonic() - start:.0f} s, {path}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

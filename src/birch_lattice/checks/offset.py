import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from birch_lattice.checks import spice
from birch_lattice.npath import process

SEEDS = tuple(range(1, 41))
WORKERS = 2

# search
GUESS = 1e-4  # V
STEP = 1e-8  # V, the search stops on a smaller step
ITERATIONS = 30
RESOLUTION = 1e-6  # V, that the pairing must show on every seed
PAIRING_OHMS = 1e-3
HEADROOM_MIN = 0.05  # V
HAND_FACTOR = 1.5

# The kit's model draws its mismatch inside .if branches, and one with as given takes a later part of the seed's
# stream than one without. A paired finger gives as exactly where its extracted device does, at the value that the
# kit would compute itself for one finger (z1 of sg13_lv_nmos and sg13_lv_pmos).
END_DIFFUSION = 0.34e-6  # m
GIVEN = 1e-50

# as signoff loads a sample: these corner sections get their _mismatch twins
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")

FIGURE = "added_offset_pct"
PIECE = re.compile(r"__.*$")
LIB = re.compile(r"^\s*\.lib\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SEED = re.compile(r"^\s*\.option\s+seed\s*=\s*\S+\s*$", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Undecided(Exception):
    pass


@dataclass(frozen=True)
class Bias:
    """Tail current into the joined sources, and the gate and drain voltages."""
    kind: str
    tail: float
    gate: float
    drain: float


# pair_small at 50 uA a side; the input pairs at the gm cell's own point
BIASES = {
    "pair_small": Bias("nmos", 100e-6, 0.6, 0.6),
    "pair_input": Bias("pmos", 2 * process.TAIL_CURRENT, process.V_CM, process.V_CM),
    "pair_input_ringed": Bias("pmos", 2 * process.TAIL_CURRENT, process.V_CM, process.V_CM),
}
PORTS = {"nmos": ["DA", "DB", "GA", "GB", "S", "VSS"], "pmos": ["DA", "DB", "GA", "GB", "S", "VDD"]}
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


@dataclass(frozen=True)
class Finger:
    """One finger of the committed netlist, as an instance of its own."""
    name: str
    nets: tuple
    model: str
    width: float
    length: float

    @property
    def group(self):
        return group_of(self.nets, self.model)

    def line(self, junctions=False):
        text = (f"{self.name} {' '.join(self.nets)} {self.model} "
                f"w={self.width * 1e6:.12g}u l={self.length * 1e6:.12g}u ng=1")
        if not junctions:
            return text
        area = self.width * END_DIFFUSION * 1e12
        perimeter = 2 * (self.width + END_DIFFUSION) * 1e6
        return text + f" as={area:.12g}p ad={area:.12g}p ps={perimeter:.12g}u pd={perimeter:.12g}u"


@dataclass(frozen=True)
class Cell:
    """One subcircuit as read: its ports and its lines between .subckt and .ends."""
    name: str
    ports: tuple
    lines: tuple


@dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float

    @property
    def bound(self):
        return abs(self.mean) + 3 * self.sigma


@dataclass(frozen=True)
class Comparison:
    schematic: Spread
    extracted: Spread
    added: Spread

    @property
    def added_pct(self):
        return 100 * self.added.bound / self.schematic.bound


# netlists

def read_cells(path):
    """Every subcircuit of a netlist file, by name."""
    text = spice.read_text(path)
    cells, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and current is None and len(words) > 1:
            current = (words[1], tuple(words[2:]), [])
        elif keyword == ".ends" and current is not None and words[1:] in ([], [current[0]]):
            if current[0] in cells:
                raise Undecided(f"{path}: .subckt {current[0]} is written twice")
            cells[current[0]] = Cell(current[0], current[1], tuple(current[2]))
            current = None
        elif current is None:
            raise Undecided(f"{path}:{number}: line outside a .subckt: {line.strip()!r}")
        else:
            current[2].append(line)
    if current is not None:
        raise Undecided(f"{path}: .subckt {current[0]} has no .ends")
    if not cells:
        raise Undecided(f"{path}: no .subckt")
    return cells


def group_of(nets, model):
    """Fingers that are interchangeable: same drain and source (either way round), gate, body and model."""
    drain, gate, source, body = (PIECE.sub("", net) for net in nets)
    return frozenset((drain, source)), gate, body, model


def device(words, where):
    try:
        name, nets, model, parameters = spice.instance_words(words)
    except ValueError as error:
        raise Undecided(f"{where}: cannot read {' '.join(words)!r}, {error}") from None
    if len(nets) != 4 or model not in MODELS.values():
        raise Undecided(f"{where}: {name} is not a four-terminal sg13_lv_nmos or sg13_lv_pmos")
    values = dict(word.split("=", 1) for word in parameters)
    return name, tuple(nets), model, values


def committed_fingers(cell, where):
    """Each finger of the committed cell as its own instance, in the netlist's order."""
    fingers = []
    for line in cell.lines:
        name, nets, model, values = device(line.split(), where)
        try:
            width, length = spice.value(values["w"]), spice.value(values["l"])
            count = int(values.get("ng", "1"))
        except (KeyError, ValueError) as error:
            raise Undecided(f"{where}: {name} has no readable w, l and ng ({error})") from None
        if count < 1 or not width > 0 or not length > 0:
            raise Undecided(f"{where}: {name} has w={values['w']}, l={values['l']}, ng={count}")
        fingers += [Finger(f"{name}_{index}", nets, model, width / count, length) for index in range(1, count + 1)]
    return fingers


def extracted_groups(cell, where):
    """The group of each extracted device in the extraction's order, and whether its as is given."""
    groups = []
    for line in cell.lines:
        words = line.split()
        if words[0][0] in "RrCc":
            continue
        name, nets, model, values = device(words, where)
        outside = [net for net in nets if PIECE.sub("", net) not in cell.ports]
        if outside:
            raise Undecided(f"{where}: {name} is on {', '.join(outside)}, which is no piece of a port")
        try:
            given = spice.value(values.get("as", "0")) > GIVEN
        except ValueError as error:
            raise Undecided(f"{where}: {name} has as={values['as']}, {error}") from None
        groups.append((group_of(nets, model), given))
    return groups


def paired_schematic(cell, fingers, groups, where):
    """The committed fingers relisted in the extraction's order of devices, so that a seed draws alike in both.

    The sizes come from the committed netlist alone. Only the order of the groups, and where as is given, come
    from the extraction.
    """
    waiting = {}
    for finger in fingers:
        waiting.setdefault(finger.group, []).append(finger)
    ordered, written = [], []
    for group, given in groups:
        if not waiting.get(group):
            terminals, gate, body, model = group
            raise Undecided(f"{where}: the extraction has more {model} fingers between {' and '.join(sorted(terminals))}"
                            f" with gate {gate} and body {body} than the committed netlist")
        finger = waiting[group].pop(0)
        ordered.append(finger)
        written.append(finger.line(junctions=given))
    left = sum(len(rest) for rest in waiting.values())
    if left:
        raise Undecided(f"{where}: {left} committed fingers have no extracted device")
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}", *written, f".ends {cell.name}"]
    return "\n".join(lines) + "\n", ordered


def short_wires(cell, ohms=PAIRING_OHMS):
    """The extracted cell with every wire resistor set to `ohms`."""
    lines = []
    for line in cell.lines:
        words = line.split()
        if words[0].startswith("Rw"):
            if len(words) != 4:
                raise Undecided(f"{cell.name}: wire resistor line {line.strip()!r} is not R a b value")
            words[3] = f"{ohms:g}"
            line = " ".join(words)
        lines.append(line)
    return "\n".join([f".subckt {cell.name} {' '.join(cell.ports)}", *lines, f".ends {cell.name}"]) + "\n"


# decks

def mismatch_header(text, seed):
    """signoff's header of one corner turned into that of one sample: mismatch sections and the seed."""
    lines, turned = [], set()
    for line in text.splitlines():
        match = LIB.match(line)
        if match and Path(match.group(1)).name in MISMATCH_LIBRARIES:
            library, section = match.groups()
            if not section.endswith("_mismatch"):
                section += "_mismatch"
            turned.add(Path(library).name)
            line = f".lib {library} {section}"
        elif SEED.match(line):
            continue
        lines.append(line)
    if "cornerMOSlv.lib" not in turned:
        raise Undecided("the header loads no cornerMOSlv.lib section")
    lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def deck(title, header, netlist, cell, bias, probes=()):
    """Pair alone: drains held, joined sources fed by the tail, and a secant search for equal drain currents."""
    nodes = [port.lower() for port in cell.ports]
    supply = "vss 0 0" if bias.kind == "nmos" else "vdd 0 {vdd}"
    tail = "s 0" if bias.kind == "nmos" else "vdd s"
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f"xdut {' '.join(nodes)} {cell.name}",
        f"vbody {supply}",
        f"vda da 0 {bias.drain:.6g}",
        f"vdb db 0 {bias.drain:.6g}",
        f"vga ga 0 {bias.gate:.6g}",
        f"vgb gb 0 {bias.gate:.6g}",
        f"itail {tail} {bias.tail:.6g}",
        ".options reltol=1e-7 abstol=1e-15 vntol=1e-10",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "setplot new",
        "set keep = $curplot",
        "let before = 0",
        "let now = " + f"{GUESS:g}",
        "let count = 0",
        "let found = 0",
        # a vector that another plot fills must exist in this one first
        "let atbefore = 0",
        "let atnow = 0",
        "let next = 0",
        "let drain_a = 0",
        "let drain_b = 0",
        *(f"let headroom_{index} = 0" for index in range(1, len(probes) + 1)),
        "op",
        "let {$keep}.atbefore = i(vda) - i(vdb)",
        "setplot $keep",
        f"while count < {ITERATIONS}",
        f"  alter vga dc = {bias.gate:.6g} + now / 2",
        f"  alter vgb dc = {bias.gate:.6g} - now / 2",
        "  op",
        "  let {$keep}.atnow = i(vda) - i(vdb)",
        "  setplot $keep",
        # equal currents at two points a few nV apart are the operating point's own floor
        "  if atnow = atbefore",
        f"    if abs(now - before) < {10 * STEP:g}",
        "      let found = 1",
        "    end",
        "    break",
        "  end",
        "  let next = now - atnow * (now - before) / (atnow - atbefore)",
        "  let before = now",
        "  let atbefore = atnow",
        "  let now = next",
        "  let count = count + 1",
        f"  if abs(now - before) < {STEP:g}",
        "    let found = 1",
        "    break",
        "  end",
        "end",
        "if found = 1",
        f"  alter vga dc = {bias.gate:.6g} + now / 2",
        f"  alter vgb dc = {bias.gate:.6g} - now / 2",
        "  op",
        "  let {$keep}.drain_a = i(vda)",
        "  let {$keep}.drain_b = i(vdb)",
    ]
    for index, (instance, drain) in enumerate(probes, 1):
        lines.append(f"  let {{$keep}}.headroom_{index} = abs(v({drain}) - v(s)) - "
                     f"abs(@n.xdut.{instance.lower()}.n{MODELS[bias.kind]}[vdss])")
    lines += [
        "  setplot $keep",
        "  let offset_v = now",
        "  print offset_v count drain_a drain_b",
    ]
    lines += [f"  print headroom_{index}" for index in range(1, len(probes) + 1)]
    lines += ["end", ".endc", ".end", ""]
    return "\n".join(lines)


def read_run(text, probes=0):
    """Offset, and the headroom of each probed finger, from a run's output."""
    values = {}
    for match in re.finditer(rf"^(\w+) = ({NUMBER}|\S+)\s*$", text, re.MULTILINE):
        values[match.group(1).lower()] = match.group(2)
    if "offset_v" not in values:
        raise Undecided("the search printed no offset; it found no equal currents within "
                        f"{ITERATIONS} steps")
    numbers = {}
    for name in ["offset_v", "drain_a", "drain_b"] + [f"headroom_{index}" for index in range(1, probes + 1)]:
        try:
            numbers[name] = float(values[name])
        except (KeyError, ValueError):
            raise Undecided(f"the run printed no number for {name}") from None
        if not math.isfinite(numbers[name]):
            raise Undecided(f"the run printed {values[name]} for {name}")
    return numbers


def simulate(folder, title, header, netlist, cell, bias, probes=()):
    """One run in its own folder: the offset at equal drain currents, and the headroom of each probed finger."""
    folder = Path(folder)
    text = deck(title, Path(header).resolve(), Path(netlist).resolve(), cell, bias, probes)
    try:
        return read_run(process.run_ngspice_output(text, folder), len(probes))
    except (RuntimeError, Undecided) as error:
        raise Undecided(f"{folder}: {error}") from None


# statistics

def spread(values):
    values = list(values)
    if len(values) < 2 or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise Undecided(f"a spread needs two or more finite numbers, not {values!r}")
    mean = math.fsum(values) / len(values)
    sigma = math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return Spread(mean, sigma)


def check_samples(name, samples, seeds=SEEDS):
    """One finite number for exactly each of `seeds`."""
    if sorted(samples) != sorted(seeds):
        missing = sorted(set(seeds) - set(samples))
        extra = sorted(set(samples) - set(seeds))
        raise Undecided(f"the {name} samples are seeds {sorted(samples)}; missing {missing}, extra {extra}")
    for seed, value in samples.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise Undecided(f"the {name} sample of seed {seed} is {value!r}, not a number")


def compare(schematic, extracted, seeds=SEEDS):
    """Paired differences, extracted minus schematic, over exactly `seeds`."""
    check_samples("schematic", schematic, seeds)
    check_samples("extracted", extracted, seeds)
    differences = [extracted[seed] - schematic[seed] for seed in seeds]
    result = Comparison(spread(schematic[seed] for seed in seeds), spread(extracted[seed] for seed in seeds),
                        spread(differences))
    if not result.schematic.sigma > RESOLUTION:
        raise Undecided(f"the schematic's offsets spread by {result.schematic.sigma * 1e6:.3g} uV, under the "
                        f"resolution, so mismatch did not act")
    return result


# bench

def probes_of(ordered):
    return [(finger.name, finger.nets[0]) for finger in ordered if finger.nets[1] in ("GA", "GB")]


def measure(cell, committed_path, header_text, netlist_path, folder, seeds=SEEDS, workers=WORKERS):
    """Nominal runs, then the paired seeds on the schematic, the extraction and the extraction with short wires."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bias = BIASES.get(cell.name)
    if bias is None:
        raise Undecided(f"{cell.name}: no bias is set for this cell")
    if list(cell.ports) != PORTS[bias.kind]:
        raise Undecided(f"{cell.name}: ports {' '.join(cell.ports)}, expected {' '.join(PORTS[bias.kind])}")

    committed = read_cells(committed_path)
    if cell.name not in committed or committed[cell.name].ports != cell.ports:
        raise Undecided(f"{committed_path}: no .subckt {cell.name} with ports {' '.join(cell.ports)}")
    fingers = committed_fingers(committed[cell.name], committed_path)
    groups = extracted_groups(cell, netlist_path)
    schematic_text, ordered = paired_schematic(cell, fingers, groups, cell.name)
    (folder / "paired.spice").write_text(schematic_text)
    (folder / "short.spice").write_text(short_wires(cell))
    probes = probes_of(ordered)

    (folder / "nominal.spice").write_text(header_text)
    for seed in seeds:
        (folder / f"seed_{seed}.spice").write_text(mismatch_header(header_text, seed))

    extracted = Path(netlist_path).resolve()
    runs = {("schematic", 0): (folder / "paired.spice", folder / "nominal.spice", probes),
            ("extracted", 0): (extracted, folder / "nominal.spice", ())}
    for seed in seeds:
        runs[("schematic", seed)] = (folder / "paired.spice", folder / f"seed_{seed}.spice", ())
        runs[("extracted", seed)] = (extracted, folder / f"seed_{seed}.spice", ())
        runs[("short", seed)] = (folder / "short.spice", folder / f"seed_{seed}.spice", ())

    def one(key):
        netlist, header, probed = runs[key]
        title = f"pair offset of {cell.name}, {key[0]}, seed {key[1] or 'none'}"
        return key, simulate(folder / f"{key[0]}_{key[1]}", title, header, netlist, cell, bias, probed)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(pool.map(one, list(runs)))
    return results, probes


def report(name, results, probes, hand=None):
    """The lines that the bench prints for one cell, and the comparison; `hand` is the hand sigma in V."""
    nominal = results[("schematic", 0)]
    headroom = min(nominal[f"headroom_{index}"] for index in range(1, len(probes) + 1))
    if headroom < HEADROOM_MIN:
        raise Undecided(f"{name}: a finger is {1e3 * headroom:.1f} mV from saturation, under "
                        f"{1e3 * HEADROOM_MIN:.0f} mV")
    samples = {kind: {seed: values["offset_v"] for (which, seed), values in results.items()
                      if which == kind and seed != 0}
               for kind in ("schematic", "extracted", "short")}
    pairing = max(abs(samples["short"][seed] - samples["schematic"][seed]) for seed in samples["schematic"])
    if not pairing <= RESOLUTION:
        raise Undecided(f"{name}: with every wire at {PAIRING_OHMS * 1e3:g} mOhm the extraction differs from the "
                        f"paired schematic by up to {pairing * 1e6:.3g} uV, over the {RESOLUTION * 1e6:g} uV "
                        f"resolution, so the seeds do not draw alike")
    result = compare(samples["schematic"], samples["extracted"])
    systematic = results[("extracted", 0)]["offset_v"] - nominal["offset_v"]

    def uv(value):
        return f"{value * 1e6:.4g} uV"

    lines = [
        f"{name}: {len(SEEDS)} paired seeds, tail {BIASES[name].tail * 1e6:.4g} uA, headroom {headroom * 1e3:.1f} mV",
        f"{name}: schematic mean {uv(result.schematic.mean)}, sigma {uv(result.schematic.sigma)}, "
        f"|mean| + 3 sigma {uv(result.schematic.bound)}",
        f"{name}: extracted mean {uv(result.extracted.mean)}, sigma {uv(result.extracted.sigma)}, "
        f"|mean| + 3 sigma {uv(result.extracted.bound)}",
        f"{name}: added mean {uv(result.added.mean)}, sigma {uv(result.added.sigma)}, "
        f"|mean| + 3 sigma {uv(result.added.bound)}; without mismatch the extraction adds {uv(systematic)}",
        f"{name}: pairing, largest difference with short wires {uv(pairing)}",
    ]
    if hand is not None:
        ratio = result.schematic.sigma / hand
        if not 1 / HAND_FACTOR < ratio < HAND_FACTOR:
            raise Undecided(f"{name}: the schematic's sigma is {ratio:.3g} times the hand figure, outside a factor "
                            f"of {HAND_FACTOR:g}, so the bench or the hand analysis is wrong")
        lines.append(f"{name}: hand sigma {uv(hand)}, schematic over hand {ratio:.3g}")
    lines.append(f"{FIGURE} = {result.added_pct:.6g}")
    return lines, result


def bench(committed_folder, out=None):
    # the hand module reads this one's biases
    from birch_lattice.primitives import mismatch

    netlist = os.environ.get("SIGNOFF_NETLIST")
    header = os.environ.get("SIGNOFF_HEADER")
    work = out or os.environ.get("SIGNOFF_DIR")
    if not netlist or not header or not work:
        print("offset: SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_DIR must all be set", file=sys.stderr)
        return 2
    try:
        header_text = spice.read_text(header)
        cells = read_cells(netlist)
        for name, cell in cells.items():
            results, probes = measure(cell, Path(committed_folder) / f"{name}.spice", header_text, netlist,
                                      Path(work) / "pair_offset" / name)
            hand = mismatch.pair_offset_sigma(name) if name in mismatch.PAIRS else None
            lines, _ = report(name, results, probes, hand)
            print("\n".join(lines), flush=True)
    except (Undecided, spice.Undecided) as error:
        print(f"offset: undecided, {error}", file=sys.stderr)
        return 1
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="offset that extraction adds to each pair of $SIGNOFF_NETLIST, over paired mismatch seeds")
    parser.add_argument("--bench", metavar="FOLDER", required=True,
                        help="folder of the committed netlists, FOLDER/NAME.spice for every .subckt NAME")
    parser.add_argument("--out", metavar="FOLDER", help="run folder, in place of $SIGNOFF_DIR")
    options = parser.parse_args(arguments)
    return bench(options.bench, options.out)


if __name__ == "__main__":
    sys.exit(main())

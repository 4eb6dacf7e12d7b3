import math
import os
import random
from pathlib import Path

import pytest

from birch_lattice.checks import offset
from birch_lattice.primitives import characterise

ROOT = Path(__file__).resolve().parents[1]
CORNER_HEADER = characterise.corner_header()
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# schematic offsets of 40 seeds, mean 0.5 mV and sigma about 1 mV
SCHEMATIC = {seed: 0.5e-3 + 1e-3 * math.sin(2.1 * seed) for seed in offset.SEEDS}


def shifted(values, shift, noise=0.0):
    return {seed: value + shift + noise * math.cos(3.7 * seed) for seed, value in values.items()}


def committed(name="pair_small"):
    return offset.read_cells(ROOT / "netlists" / f"{name}.spice")[name]


# the figure

def test_spread_is_the_sample_sigma():
    result = offset.spread([1.0, 2.0, 3.0, 4.0])
    assert result.mean == 2.5
    assert result.sigma == pytest.approx(math.sqrt(5 / 3), rel=1e-12)
    assert result.bound == pytest.approx(2.5 + 3 * math.sqrt(5 / 3), rel=1e-12)


def test_added_offset_just_past_one_percent_and_just_under():
    bound = offset.spread(SCHEMATIC.values()).bound
    over = offset.compare(SCHEMATIC, shifted(SCHEMATIC, 0.0101 * bound))
    under = offset.compare(SCHEMATIC, shifted(SCHEMATIC, 0.0099 * bound))
    assert over.added_pct == pytest.approx(1.01, rel=1e-6) and over.added_pct > 1
    assert under.added_pct == pytest.approx(0.99, rel=1e-6) and under.added_pct < 1


def test_either_sign_of_added_offset_gives_one_figure():
    mean = offset.spread(SCHEMATIC.values()).mean
    along = offset.compare(SCHEMATIC, shifted(SCHEMATIC, 0.6 * mean))
    against = offset.compare(SCHEMATIC, shifted(SCHEMATIC, -0.6 * mean))
    assert along.added_pct == pytest.approx(against.added_pct, rel=1e-9)
    assert along.added_pct > 1

    # the growth of |mean| + 3 sigma would call the opposite offset an improvement
    assert against.extracted.bound < against.schematic.bound < along.extracted.bound


def test_spread_of_the_differences_counts():
    quiet = offset.compare(SCHEMATIC, shifted(SCHEMATIC, 0.0))
    noisy = offset.compare(SCHEMATIC, shifted(SCHEMATIC, 0.0, noise=20e-6))
    assert quiet.added_pct == pytest.approx(0, abs=1e-9)
    assert noisy.added.sigma == pytest.approx(offset.spread([20e-6 * math.cos(3.7 * seed)
                                                             for seed in offset.SEEDS]).sigma)
    assert noisy.added_pct > 1


@pytest.mark.parametrize("change", ["missing", "extra", "nan", "text", "none", "infinite"])
def test_bad_samples_fail(change):
    extracted = shifted(SCHEMATIC, 1e-6)
    if change == "missing":
        del extracted[17]
    elif change == "extra":
        extracted[41] = 0.0
    elif change == "nan":
        extracted[3] = float("nan")
    elif change == "text":
        extracted[3] = "1e-3"
    elif change == "none":
        extracted[3] = None
    else:
        extracted[3] = float("inf")
    with pytest.raises(offset.Undecided):
        offset.compare(SCHEMATIC, extracted)
    with pytest.raises(offset.Undecided):
        offset.compare(extracted, SCHEMATIC)


@pytest.mark.parametrize("count", [39, 41])
def test_sample_count_other_than_forty_fails(count):
    seeds = range(1, count + 1)
    values = {seed: 1e-3 * math.sin(seed) for seed in seeds}
    with pytest.raises(offset.Undecided):
        offset.compare(values, shifted(values, 1e-6))


def test_schematic_without_spread_fails():
    flat = {seed: 1e-3 for seed in offset.SEEDS}
    with pytest.raises(offset.Undecided):
        offset.compare(flat, flat)


# reading

def test_run_output_read():
    text = "offset_v = 1.25e-04\ncount = 3\ndrain_a = 5e-05\ndrain_b = 5e-05\nheadroom_1 = 0.37\n"
    values = offset.read_run(text, probes=1)
    assert values["offset_v"] == 1.25e-4 and values["headroom_1"] == 0.37


@pytest.mark.parametrize("text", [
    "",
    "count = 30\n",
    "offset_v = nan\ndrain_a = 5e-05\ndrain_b = 5e-05\n",
    "offset_v = 1e-4\ndrain_a = 5e-05\n",
    "offset_v = 1e-4\ndrain_a = 5e-05\ndrain_b = 5e-05\n",
])
def test_bad_run_output_fails(text):
    with pytest.raises(offset.Undecided):
        offset.read_run(text, probes=1)


def test_cells_read_and_garbled_netlists_fail(tmp_path):
    path = tmp_path / "two.spice"
    path.write_text("* two\n.subckt one A B\nR1 A B 1\n.ends one\n.subckt two C\n.ends\n")
    cells = offset.read_cells(path)
    assert list(cells) == ["one", "two"] and cells["one"].ports == ("A", "B")

    for text in ["R1 A B 1\n", ".subckt one A\nR1 A 0 1\n", ".subckt one A\n.ends one\n.subckt one A\n.ends\n", ""]:
        path.write_text(text)
        with pytest.raises((offset.Undecided, offset.spice.Undecided)):
            offset.read_cells(path)
    with pytest.raises(offset.spice.Undecided):
        offset.read_cells(tmp_path / "none.spice")


def test_mismatch_header():
    text = offset.mismatch_header(CORNER_HEADER, 7)
    assert f"{MODELS}/cornerMOSlv.lib mos_tt_mismatch" in text
    assert f"{MODELS}/cornerCAP.lib cap_typ_mismatch" in text
    assert f"{MODELS}/cornerDIO.lib dio_tt\n" in text
    assert text.count(".option seed") == 1 and ".option seed=7" in text
    with pytest.raises(offset.Undecided):
        offset.mismatch_header(CORNER_HEADER.replace("cornerMOSlv.lib", "cornerMOS.lib"), 7)


# pairing

def extraction(cell, fingers, seed=28, ohms=20.0, shuffle=True):
    """A made-up "rc" netlist of the committed fingers: one device a finger in a shuffled order, each terminal
    on a piece of its port behind a wire resistor, and as given on every other device."""
    order = list(fingers)
    if shuffle:
        random.Random(seed).shuffle(order)
    devices, wires = [], []
    for index, finger in enumerate(order):
        pieces = []
        for terminal, net in zip("dgsb", finger.nets):
            piece = f"{net}__t{index}{terminal}"
            wires.append(f"Rw{len(wires)} {net} {piece} {ohms:g}")
            pieces.append(piece)
        junctions = " as=0.19p ad=0.19p ps=1.38u pd=1.38u" if index % 2 else " as=0 ad=0.34p ps=0 pd=2.68u"
        devices.append(f"X{index} {' '.join(pieces)} {finger.model} w={finger.width * 1e6:g}u "
                       f"l={finger.length * 1e6:g}u pre_layout=0{junctions}")
    return offset.Cell(cell.name, cell.ports, tuple(devices + wires))


def test_paired_schematic_follows_the_extraction():
    cell = committed()
    fingers = offset.committed_fingers(cell, "pair_small")
    assert len(fingers) == 20 and {finger.width for finger in fingers} == {1e-6}
    made = extraction(cell, fingers)
    text, ordered = offset.paired_schematic(made, fingers, offset.extracted_groups(made, "made"), "made")
    lines = text.splitlines()[1:-1]
    assert len(lines) == 20
    for line, finger, device in zip(lines, ordered, made.lines):
        assert finger.group == offset.group_of(device.split()[1:5], device.split()[5])
        assert ("as=" in line) == ("as=0.19p" in device)
    assert {line.split()[0].rsplit("_", 1)[0] for line in lines} >= {"XA1", "XB4", "XDUMMY4"}


def test_paired_schematic_counts_must_agree():
    cell = committed()
    fingers = offset.committed_fingers(cell, "pair_small")
    made = extraction(cell, fingers)
    groups = offset.extracted_groups(made, "made")
    with pytest.raises(offset.Undecided):
        offset.paired_schematic(made, fingers[1:], groups, "made")
    with pytest.raises(offset.Undecided):
        offset.paired_schematic(made, fingers, groups[1:], "made")


def test_short_wires():
    cell = extraction(committed(), offset.committed_fingers(committed(), "pair_small"))
    text = offset.short_wires(cell)
    assert all(line.split()[3] == "0.001" for line in text.splitlines() if line.startswith("Rw"))
    broken = offset.Cell(cell.name, cell.ports, cell.lines + ("Rw999 A B",))
    with pytest.raises(offset.Undecided):
        offset.short_wires(broken)


def offsets(folder, cell, netlist_text, seeds, header=None):
    folder.mkdir(exist_ok=True)
    netlist = folder / "netlist.spice"
    netlist.write_text(netlist_text)
    found = {}
    for seed in seeds:
        head = folder / f"seed_{seed}.spice"
        head.write_text(header or offset.mismatch_header(CORNER_HEADER, seed))
        found[seed] = offset.simulate(folder / f"run_{seed}", "pairing", head, netlist, cell,
                                      offset.BIASES["pair_small"])["offset_v"]
    return found


def test_pairing_shown_on_short_wires_and_missed_without_it(tmp_path):
    cell = committed()
    fingers = offset.committed_fingers(cell, "pair_small")
    made = extraction(cell, fingers)
    paired, _ = offset.paired_schematic(made, fingers, offset.extracted_groups(made, "made"), "made")
    seeds = (1, 2, 3)
    extracted = offsets(tmp_path / "short", made, offset.short_wires(made), seeds)
    schematic = offsets(tmp_path / "paired", made, paired, seeds)
    assert max(abs(extracted[seed] - schematic[seed]) for seed in seeds) < offset.RESOLUTION

    # the committed order, and the pairing without the as branches, both draw otherwise
    unpaired = "\n".join([f".subckt pair_small {' '.join(cell.ports)}", *(finger.line() for finger in fingers),
                          ".ends pair_small", ""])
    plain = "\n".join(line.split(" as=")[0] for line in paired.splitlines()) + "\n"
    for name, text in (("unpaired", unpaired), ("plain", plain)):
        other = offsets(tmp_path / name, made, text, seeds)
        assert max(abs(extracted[seed] - other[seed]) for seed in seeds) > 100 * offset.RESOLUTION


# the search

def test_search_finds_a_known_offset(tmp_path):
    """A 2 mV source in A's gate inside the cell, no mismatch: equal currents at V(GA) - V(GB) = 2 mV."""
    cell = committed()
    lines = [line.replace(" GA ", " GA_INNER ") for line in cell.lines]
    text = "\n".join([f".subckt pair_small {' '.join(cell.ports)}", "VKNOWN GA GA_INNER 2m", *lines,
                      ".ends pair_small", ""])
    found = offsets(tmp_path, cell, text, (0,), header=CORNER_HEADER)[0]
    assert found == pytest.approx(2e-3, abs=offset.RESOLUTION / 10)


def test_search_against_source_resistance_by_hand(tmp_path):
    """10 ohm in A's source: the offset is I_D * R * (1 + g_mb/g_m), which delta I / g_m reads low."""
    cell = committed()
    lines = [line.replace(" S VSS", " S_A VSS", 1) if line.startswith("XA") else line for line in cell.lines]
    text = "\n".join([f".subckt pair_small {' '.join(cell.ports)}", "RSOURCE S S_A 10", *lines,
                      ".ends pair_small", ""])
    found = offsets(tmp_path, cell, text, (0,), header=CORNER_HEADER)[0]

    # 50 uA a side; g_mb/g_m of an nmos at V_SB near 0.15 V is 0.15 to 0.25 in this kit
    hand_low, hand_high = 50e-6 * 10 * 1.1, 50e-6 * 10 * 1.3
    assert hand_low < found < hand_high


def test_report_refuses_unpaired_seeds_and_low_headroom():
    probes = [("XA1_1", "DA")]
    results = {("schematic", 0): {"offset_v": 0.0, "headroom_1": 0.3},
               ("extracted", 0): {"offset_v": 1e-6}}
    for seed, value in SCHEMATIC.items():
        results[("schematic", seed)] = {"offset_v": value}
        results[("extracted", seed)] = {"offset_v": value + 2e-6}
        results[("short", seed)] = {"offset_v": value + 0.9 * offset.RESOLUTION}
    lines, result = offset.report("pair_small", results, probes)
    assert lines[-1] == f"added_offset_pct = {result.added_pct:.6g}"

    unpaired = dict(results)
    unpaired[("short", 9)] = {"offset_v": SCHEMATIC[9] + 1.1 * offset.RESOLUTION}
    with pytest.raises(offset.Undecided):
        offset.report("pair_small", unpaired, probes)

    for headroom, fails in ((offset.HEADROOM_MIN * 0.99, True), (offset.HEADROOM_MIN * 1.01, False)):
        changed = dict(results)
        changed[("schematic", 0)] = {"offset_v": 0.0, "headroom_1": headroom}
        if fails:
            with pytest.raises(offset.Undecided):
                offset.report("pair_small", changed, probes)
        else:
            offset.report("pair_small", changed, probes)


def test_headroom_is_the_least_finger():
    probes = [("XA1_1", "DA"), ("XB1_1", "DB")]
    results = {("schematic", 0): {"offset_v": 0.0, "headroom_1": 0.3, "headroom_2": 0.04},
               ("extracted", 0): {"offset_v": 0.0}}
    for seed, value in SCHEMATIC.items():
        for kind in ("schematic", "extracted", "short"):
            results[(kind, seed)] = {"offset_v": value}
    with pytest.raises(offset.Undecided):
        offset.report("pair_small", results, probes)
    results[("schematic", 0)] = {"offset_v": 0.0, "headroom_1": 0.04, "headroom_2": 0.3}
    with pytest.raises(offset.Undecided):
        offset.report("pair_small", results, probes)


def test_an_error_line_fails_the_run(tmp_path):
    """ngspice goes on after a bad expression, prints the rest and exits 0."""
    clean = "* clean\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = 2\nprint x\n.endc\n.end\n"
    assert "x = 2" in offset.process.run_ngspice_output(clean, tmp_path / "clean")
    broken = clean.replace("let x = 2", "let x = 2 / nothing\nlet x = 2")
    with pytest.raises(RuntimeError, match="Error"):
        offset.process.run_ngspice_output(broken, tmp_path / "broken")
    with pytest.raises(RuntimeError):
        offset.process.run_ngspice(broken, tmp_path / "named", ["x"])


def test_report_holds_the_hand_sigma_within_half_again():
    probes = [("XA1_1", "DA")]
    results = {("schematic", 0): {"offset_v": 0.0, "headroom_1": 0.3}, ("extracted", 0): {"offset_v": 0.0}}
    for seed, value in SCHEMATIC.items():
        for kind in ("schematic", "extracted", "short"):
            results[(kind, seed)] = {"offset_v": value}
    sigma = offset.spread(SCHEMATIC.values()).sigma
    for hand, fails in ((sigma / 1.51, True), (sigma / 1.49, False), (sigma * 1.51, True), (sigma * 1.49, False)):
        if fails:
            with pytest.raises(offset.Undecided):
                offset.report("pair_small", results, probes, hand)
        else:
            lines, _ = offset.report("pair_small", results, probes, hand)
            assert "hand sigma" in lines[-2]

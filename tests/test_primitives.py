import re
import tomllib
from pathlib import Path

import pytest

from birch_lattice.checks import centroid
from birch_lattice.devices import examples as device_examples
from birch_lattice.layout import write_gds
from birch_lattice.npath import cells
from birch_lattice.primitives import examples, matched

ROOT = Path(__file__).parents[1]


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("primitives")
    examples.build(out)
    write_gds(out / "gds" / "cb_array.gds", cells.cb_array(29.31).layout)
    return out / "gds"


def letter(device):
    """A, B or D for a dummy, from the nets that the centroid check reads; a capacitor goes by its top net."""
    if device.group == centroid.DUMMY:
        return "D"
    if device.kind == "mim":
        return device.nets[0]
    drains = {"DA": "A", "DB": "B"}
    found = [drains[net] for net in device.nets if net in drains]
    assert len(found) == 1, f"a finger on {device.nets}"
    return found[0]


def rows(path):
    """Each row of devices from the bottom up, left to right, as read from the GDS alone."""
    lines = {}
    for device in centroid.devices(path):
        lines.setdefault(round(device.y, 3), []).append(device)
    return [[letter(device) for device in sorted(lines[y], key=lambda device: device.x)] for y in sorted(lines)]


def units(row, size):
    """A row of fingers as one letter a unit of `size` fingers, and one a dummy finger."""
    text, index = "", 0
    while index < len(row):
        if row[index] == "D":
            text, index = text + "D", index + 1
            continue
        unit = row[index:index + size]
        assert unit == [unit[0]] * size, f"a unit of {size} fingers is split in {''.join(row)}"
        text, index = text + unit[0], index + size
    return text


def alternating(first, second, count):
    return [first if index % 2 == 0 else second for index in range(count)]


def ringed(core):
    """The rows of a capacitor array from the bottom up: its core rows inside a ring of dummies."""
    width = len(core[0]) + 2
    return [["D"] * width] + [["D", *row, "D"] for row in core] + [["D"] * width]


# matched pairs and mirrors

@pytest.mark.parametrize("name, fingers", [("pair_small", 8), ("pair_input", 24), ("pair_input_ringed", 24)])
def test_pair_rows_are_abba_over_baab(gds, name, fingers):
    assert [units(row, fingers // 4) for row in rows(gds / f"{name}.gds")] == ["DBAABD", "DABBAD"]


@pytest.mark.parametrize("name, pattern", [("mirror_equal", "DABABBABAD"), ("mirror_ratio", "DBABBABD")])
def test_mirror_row_is_a_palindrome_with_a_dummy_at_each_end(gds, name, pattern):
    assert [units(row, 2) for row in rows(gds / f"{name}.gds")] == [pattern]


def test_mirror_examples_are_the_sizes_named():
    assert matched.EXAMPLES["mirror_equal"]["units"] == 4 and matched.EXAMPLES["mirror_equal"]["ratio"] == 1
    assert matched.EXAMPLES["mirror_ratio"]["units"] == 2 and matched.EXAMPLES["mirror_ratio"]["ratio"] == 2


# capacitor arrays

def test_array_pair_grid(gds):
    core = [alternating("A", "B", 4), alternating("B", "A", 4)]
    assert rows(gds / "array_pair.gds") == ringed(core)


def test_array_quad_grid(gds):
    core = [alternating("A1", "B1", 4), alternating("A2", "B2", 4), alternating("B2", "A2", 4),
            alternating("B1", "A1", 4)]
    assert rows(gds / "array_quad.gds") == ringed(core)


def test_array_tall_grid(gds):
    core = [["A1", "B1"], ["A2", "B2"], ["A3", "B3"], ["B3", "A3"], ["B2", "A2"], ["B1", "A1"]]
    assert rows(gds / "array_tall.gds") == ringed(core)


def test_cb_array_grid(gds):
    lower = [alternating(f"P1_C{phase}", f"P2_C{phase}", 8) for phase in range(1, 5)]
    upper = [alternating(f"P2_C{phase}", f"P1_C{phase}", 8) for phase in range(4, 0, -1)]
    assert rows(gds / "cb_array.gds") == ringed(lower + upper)


# the lists of examples

def test_every_example_is_built_signed_off_and_checked():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    makefile = (ROOT / "Makefile").read_text()
    def listed(name):
        return re.search(rf"^{name} := (.*)$", makefile, re.MULTILINE).group(1).split()
    everything = listed("MATCHED") + listed("RINGS") + listed("ROUTES")
    assert listed("PRIMITIVES") == ["$(MATCHED)", "$(RINGS)", "$(ROUTES)"]
    assert examples.names() == config["library"]["cells"][:len(everything)] == everything
    bench, = [bench for bench in config["bench"] if bench["name"] == "centroid"]
    assert bench["cell"] == listed("MATCHED")


def test_the_generators_examples_are_signed_off_with_the_primitives():
    primitives = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["library"]["cells"]
    filter_cells = tomllib.loads((ROOT / "signoff" / "npath_filter.toml").read_text())["library"]["cells"]
    generators = [*device_examples.EXAMPLES, *device_examples.RPPD_EXAMPLES, *device_examples.CMIM_EXAMPLES]
    assert generators and primitives[-len(generators):] == generators
    assert not set(generators) & set(filter_cells)

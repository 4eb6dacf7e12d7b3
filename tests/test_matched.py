import math

import klayout.db as kdb
import pytest
from gds_reading import read_back, region

from birch_lattice import tech
from birch_lattice.npath import process
from birch_lattice.primitives import matched
from birch_lattice.primitives.matched import (common_centroid_pair, interdigitated_mirror, mirror_arrangement,
                                              pair_arrangement)

PAIR = dict(kind="nmos", width=1.0, length=0.13, fingers=8)
MIRROR = dict(kind="nmos", width=1.0, length=0.13, units=2, ratio=1)
CALLS = {"pair": (common_centroid_pair, PAIR), "mirror": (interdigitated_mirror, MIRROR)}


def call(which, **changes):
    maker, options = CALLS[which]
    return maker("cell", **{**options, **changes})


# refusals

SIZE_CASES = [
    ("width", 0.295, "minimum"),
    ("width", 1.0025, "grid"),
    ("width", 0, "positive"),
    ("width", -1.0, "positive"),
    ("width", math.nan, "number"),
    ("width", math.inf, "number"),
    ("width", True, "number"),
    ("width", None, "number"),
    ("width", "1.0", "number"),
    ("length", 0.125, "minimum"),
    ("length", 0.1325, "grid"),
    ("length", 0, "positive"),
    ("length", -0.13, "positive"),
    ("length", math.nan, "number"),
    ("length", -math.inf, "number"),
    ("length", False, "number"),
    ("length", "0.13", "number"),
]


@pytest.mark.parametrize("which", CALLS)
@pytest.mark.parametrize("argument, value, reason", SIZE_CASES)
def test_bad_sizes(which, argument, value, reason):
    with pytest.raises(ValueError, match=reason) as refused:
        call(which, **{argument: value})
    assert str(refused.value).startswith(argument)


@pytest.mark.parametrize("which", CALLS)
def test_least_sizes_are_drawn(which):
    cell = call(which, width=0.3, length=0.13)
    assert cell.layout.name == "cell"


@pytest.mark.parametrize("which", CALLS)
@pytest.mark.parametrize("kind", ["nokit", "NMOS", "", None])
def test_bad_kind(which, kind):
    with pytest.raises(ValueError, match=f"kind .*{kind!r}"):
        call(which, kind=kind)


@pytest.mark.parametrize("which", CALLS)
@pytest.mark.parametrize("name", ["1cell", "bad name", "", None, 7])
def test_bad_name(which, name):
    maker, options = CALLS[which]
    with pytest.raises(ValueError, match=f"name .*{name!r}"):
        maker(name, **options)


@pytest.mark.parametrize("fingers", [8, 16, 24])
def test_fingers_in_eights(fingers):
    cell = call("pair", fingers=fingers)
    assert len(cell.netlist.lines) == 12


@pytest.mark.parametrize("fingers, reason", [
    (12, "multiple of 8"),
    (4, "multiple of 8"),
    (9, "multiple of 8"),
    (0, "whole positive"),
    (-8, "whole positive"),
    (8.0, "whole positive"),
    (True, "whole positive"),
    ("8", "whole positive"),
    (None, "whole positive"),
])
def test_bad_fingers(fingers, reason):
    with pytest.raises(ValueError, match=f"fingers .*{reason}|fingers = {fingers!r} .*{reason}"):
        call("pair", fingers=fingers)


@pytest.mark.parametrize("argument, value", [
    ("units", 0), ("units", -2), ("units", 2.0), ("units", True), ("units", "2"), ("units", None),
    ("ratio", 0), ("ratio", -1), ("ratio", 1.0), ("ratio", True), ("ratio", "1"), ("ratio", None),
])
def test_bad_units_and_ratio(argument, value):
    with pytest.raises(ValueError, match=f"{argument} must be a whole positive number, got {value!r}"):
        call("mirror", **{argument: value})


@pytest.mark.parametrize("units, ratio", [(1, 1), (3, 1), (1, 3), (3, 3), (5, 1)])
def test_no_palindrome(units, ratio):
    with pytest.raises(ValueError, match=f"units = {units} and ratio = {ratio} .*both odd"):
        call("mirror", units=units, ratio=ratio)
    with pytest.raises(ValueError, match="both odd"):
        mirror_arrangement(units, ratio)


# arrangements

def test_pair_arrangement():
    assert pair_arrangement() == ("ABBA", "BAAB")


@pytest.mark.parametrize("units, ratio, row", [
    (1, 2, "BAB"),
    (2, 1, "ABBA"),
    (4, 1, "ABABBABA"),
    (2, 2, "BABBAB"),
    (1, 4, "BBABB"),
    (3, 2, "BBABABABB"),
])
def test_mirror_arrangement(units, ratio, row):
    assert mirror_arrangement(units, ratio) == row


@pytest.mark.parametrize("units, ratio", [(units, ratio) for units in range(1, 7) for ratio in range(1, 5)
                                          if units % 2 == 0 or ratio % 2 == 0])
def test_mirror_arrangement_is_a_palindrome(units, ratio):
    row = mirror_arrangement(units, ratio)
    assert row == row[::-1]
    assert row.count("A") == units
    assert row.count("B") == units * ratio


def test_equal_mirror_alternates():
    row = mirror_arrangement(6, 1)
    half = row[:len(row) // 2]
    assert half == "ABABAB"


# netlists

def test_pair_netlist_lines():
    cell = common_centroid_pair("pair", "pmos", 4.0, 0.13, 24)
    assert cell.netlist.ports == ["DA", "DB", "GA", "GB", "S", "VDD"]
    expected = [f"X{device}{index} D{device} G{device} S VDD sg13_lv_pmos w=24u l=0.13u ng=6"
                for device in "AB" for index in range(1, 5)]
    expected += [f"XDUMMY{index} S VDD S VDD sg13_lv_pmos w=4u l=0.13u ng=1" for index in range(1, 5)]
    assert cell.netlist.lines == expected


def test_pair_netlist_nmos_body():
    cell = common_centroid_pair("pair", "nmos", 0.5, 0.2, 16)
    assert cell.netlist.ports == ["DA", "DB", "GA", "GB", "S", "VSS"]
    assert cell.netlist.lines[0] == "XA1 DA GA S VSS sg13_lv_nmos w=2u l=0.2u ng=4"
    assert cell.netlist.lines[-1] == "XDUMMY4 S VSS S VSS sg13_lv_nmos w=0.5u l=0.2u ng=1"
    assert len(cell.netlist.lines) == 12


@pytest.mark.parametrize("kind, body, units, ratio", [
    ("nmos", "VSS", 4, 1),
    ("pmos", "VDD", 2, 2),
    ("nmos", "VSS", 1, 2),
])
def test_mirror_netlist_lines(kind, body, units, ratio):
    cell = interdigitated_mirror("mirror", kind, 2.0, 0.5, units, ratio)
    model = f"sg13_lv_{kind}"
    assert cell.netlist.ports == ["DA", "DB", "G", "S", body]
    expected = [f"XA{index} DA G S {body} {model} w=4u l=0.5u ng=2" for index in range(1, units + 1)]
    expected += [f"XB{index} DB G S {body} {model} w=4u l=0.5u ng=2" for index in range(1, units * ratio + 1)]
    expected += [f"XDUMMY{index} S {body} S {body} {model} w=2u l=0.5u ng=1" for index in (1, 2)]
    assert cell.netlist.lines == expected


def test_netlists_come_from_the_parameters():
    pair = common_centroid_pair("pair", "nmos", 1.5, 0.35, 32)
    assert pair.netlist.text() == matched.pair_netlist("pair", "nmos", 1.5, 0.35, 32).text()
    mirror = interdigitated_mirror("mirror", "pmos", 0.8, 0.165, 3, 2)
    assert mirror.netlist.text() == matched.mirror_netlist("mirror", "pmos", 0.8, 0.165, 3, 2).text()


def test_gm_input_pair_is_drawable():
    role = process.ROLES["input"]
    width, length = round(role.finger_width * 1e6, 6), round(role.length * 1e6, 6)
    cell = common_centroid_pair("input_pair", role.kind, width, length, role.fingers)
    assert cell.netlist.lines[0].endswith("ng=6")


# layout

def read(tmp_path, cell):
    return read_back(tmp_path / f"{cell.layout.name}.gds", cell.layout)


def channels(layout, top):
    """Each gate's channel as a box in database units, left to right and bottom to top."""
    gates = (region(layout, top, "Activ") & region(layout, top, "GatPoly")).merged()
    return sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in gates.each()))


def mirrored_region(layout, top, name, centre):
    shapes = region(layout, top, name)
    return shapes.transformed(kdb.Trans(kdb.Trans.M90, 2 * centre, 0))


LAYERS = ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
SHAPES = [
    ("pair", dict(kind="nmos", width=1.0, length=0.13, fingers=8)),
    ("pair", dict(kind="pmos", width=0.305, length=0.135, fingers=16)),
    ("mirror", dict(kind="nmos", width=2.0, length=0.5, units=4, ratio=1)),
    ("mirror", dict(kind="pmos", width=0.3, length=0.165, units=1, ratio=2)),
]


@pytest.fixture(params=SHAPES, ids=[f"{which}-{options['kind']}-{options['length']}" for which, options in SHAPES])
def drawn(request, tmp_path):
    which, options = request.param
    maker, _ = CALLS[which]
    cell = maker("shape", **options)
    layout, top = read(tmp_path, cell)
    activ = region(layout, top, "Activ").bbox()
    return which, options, layout, top, activ


def test_layout_is_mirror_symmetric(drawn):
    which, _, layout, top, _ = drawn
    names = LAYERS + (["Via3", "Metal4"] if which == "pair" else [])
    activ = region(layout, top, "Activ").bbox()
    centre = (activ.left + activ.right) // 2
    assert activ.left + activ.right == 2 * centre
    for name in names:
        shapes = region(layout, top, name)
        assert (shapes ^ mirrored_region(layout, top, name, centre)).is_empty(), name


@pytest.mark.parametrize("options", [options for which, options in SHAPES if which == "pair"],
                         ids=[options["kind"] for which, options in SHAPES if which == "pair"])
def test_pair_rows_mirror_each_other(options, tmp_path):
    layout, top = read(tmp_path, common_centroid_pair("rows", **options))
    flip = kdb.Trans(kdb.Trans.M0, 0, 0)
    names = ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
    names += ["pSD", "NWell"] if options["kind"] == "pmos" else ["pSD"]
    for name in names:
        shapes = region(layout, top, name)
        assert (shapes ^ shapes.transformed(flip)).is_empty(), name


def test_devices_mirror_onto_themselves(drawn):
    which, options, layout, top, activ = drawn
    gates = channels(layout, top)
    if which == "pair":
        rows = pair_arrangement()
        unit_fingers = options["fingers"] // 4
        centre_y = 0
        lower = [gate for gate in gates if gate[3] < centre_y]
        upper = [gate for gate in gates if gate[1] > centre_y]
        drawn_rows = [upper, lower]
    else:
        rows = [mirror_arrangement(options["units"], options["ratio"])]
        unit_fingers = 2
        drawn_rows = [gates]

    centre = activ.left + activ.right
    for sequence, row_gates in zip(rows, drawn_rows):
        row_gates = sorted(row_gates)
        assert len(row_gates) == len(sequence) * unit_fingers + 2
        dummies = [row_gates[0], row_gates[-1]]
        assert dummies[0][0] + dummies[1][2] == centre
        owners = {"A": [], "B": []}
        for index, gate in enumerate(row_gates[1:-1]):
            owners[sequence[index // unit_fingers]].append(gate)
        for device, boxes in owners.items():
            left_edges = sorted(box[0] for box in boxes)
            mirrored = sorted(centre - box[2] for box in boxes)
            assert left_edges == mirrored, device


def test_ports_are_pinned_in_the_top_cell(tmp_path):
    for name in matched.EXAMPLES:
        cell = matched.example(name)
        assert list(cell.ports) == cell.netlist.ports
        layout, top = read(tmp_path, cell)
        labels = {}
        for index in layout.layer_indexes():
            for shape in top.shapes(index).each(kdb.Shapes.STexts):
                labels[shape.text_string] = layout.get_info(index).layer
        expected = {net: tech.layer(metal).number for net, (metal, _) in cell.ports.items()}
        assert labels == expected, name


def test_examples():
    assert {"pair_small", "pair_input", "mirror_equal", "mirror_ratio", "pair_input_ringed"} <= set(matched.EXAMPLES)
    ringed = matched.example("pair_input_ringed")
    plain = matched.example("pair_input")
    assert ringed.netlist.lines == plain.netlist.lines
    assert ringed.ports == plain.ports


def test_ring_is_nmos_free():
    with pytest.raises(ValueError, match="kind 'nmos'"):
        matched.ringed_pair("ringed", "nmos", 1.0, 0.13, 8)

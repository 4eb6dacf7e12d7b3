import math
from fractions import Fraction

import klayout.db as kdb
import numpy as np
import pytest
from gds_reading import read_back, region

from birch_lattice import tech
from birch_lattice.layout import contents
from birch_lattice.npath import process
from birch_lattice.primitives import matched
from birch_lattice.primitives.matched import (common_centroid_pair, interdigitated_mirror, mirror_arrangement,
                                              pair_arrangement, ringed_pair)

PAIR = dict(kind="nmos", finger_width=1.0, length=0.13, fingers=8)
MIRROR = dict(kind="nmos", finger_width=1.0, length=0.13, units=2, ratio=1)
RINGED = dict(kind="pmos", finger_width=1.0, length=0.13, fingers=8)
CALLS = {"pair": (common_centroid_pair, PAIR), "mirror": (interdigitated_mirror, MIRROR),
         "ringed": (ringed_pair, RINGED)}
KIT = "technology parameters of the SG13_dev PCell library"


def call(which, **changes):
    maker, options = CALLS[which]
    return maker("cell", **{**options, **changes})


# refusals

SIZE_CASES = [
    ("finger_width", 0.295, "minimum"),
    ("finger_width", 1.0025, "grid"),
    ("finger_width", 0, "positive"),
    ("finger_width", -1.0, "positive"),
    ("finger_width", math.nan, "number"),
    ("finger_width", math.inf, "number"),
    ("finger_width", True, "number"),
    ("finger_width", None, "number"),
    ("finger_width", "1.0", "number"),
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
    cell = call(which, finger_width=0.3, length=0.13)
    assert cell.layout.name == "cell"


def test_width_is_named_finger_width():
    with pytest.raises(TypeError, match="width"):
        common_centroid_pair("cell", "nmos", width=1.0, length=0.13, fingers=8)
    with pytest.raises(TypeError, match="width"):
        interdigitated_mirror("cell", "nmos", width=1.0, length=0.13, units=2)
    for name in ("pair_netlist", "mirror_netlist", "ringed_pair", "common_centroid_pair", "interdigitated_mirror"):
        assert getattr(matched, name).__code__.co_varnames[2] == "finger_width", name
        assert "µm" in getattr(matched, name).__doc__.split("\n")[0], name


# upper bounds

@pytest.mark.parametrize("which", CALLS)
@pytest.mark.parametrize("argument, what", [("finger_width", "gate width"), ("length", "gate length")])
def test_largest_sizes_are_drawn(which, argument, what):
    cell = call(which, **{argument: 10.0})
    assert cell.layout.name == "cell"
    kind = CALLS[which][1]["kind"]
    with pytest.raises(ValueError) as refused:
        call(which, **{argument: 10.005})
    assert str(refused.value) == (f"{argument} = 10.005 µm is above the kit's largest sg13_lv_{kind} {what} "
                                  f"(10 µm, {KIT})")


@pytest.mark.parametrize("which", CALLS)
@pytest.mark.parametrize("argument", ["finger_width", "length"])
def test_huge_sizes_are_refused(which, argument):
    with pytest.raises(ValueError, match=f"{argument} = 1000000.0 µm is above"):
        call(which, **{argument: 1e6})


@pytest.mark.parametrize("which", ["pair", "ringed"])
def test_most_pair_fingers(which):
    cell = call(which, fingers=256)
    assert cell.netlist.lines[0].endswith("ng=64")
    for fingers in (257, 260, 1000000):
        with pytest.raises(ValueError, match=f"fingers = {fingers} puts {fingers} real fingers in one row, above "
                                             f"the 256 that a row holds \\(the generators' own bound\\); the "
                                             f"nearest count that draws is 256"):
            call(which, fingers=fingers)


@pytest.mark.parametrize("units, ratio", [(64, 1), (126, Fraction(1, 63)), (2, 63), (32, 3)])
def test_most_mirror_fingers(units, ratio):
    cell = call("mirror", units=units, ratio=ratio)
    assert len(cell.netlist.lines) == units + units * ratio + 2 == 130


@pytest.mark.parametrize("units, ratio, fingers, hint", [
    (65, 1, 260, "the nearest unit count that draws at ratio = 1 is 64, and the nearest ratio that draws at "
                 "units = 65 is 62/65"),
    (2, 64, 260, "the nearest unit count that draws at ratio = 64 is 1, and the nearest ratio that draws at "
                 "units = 2 is 63"),
    (128, 1, 512, "the nearest unit count that draws at ratio = 1 is 64, and no ratio draws at units = 128"),
    (43, 2, 258, "the nearest unit count that draws at ratio = 2 is 42, and the nearest ratio that draws at "
                 "units = 43 is 84/43"),
    (1000000, 1, 4000000, "the nearest unit count that draws at ratio = 1 is 64"),
    (2, 1e6, 4000004, "the nearest ratio that draws at units = 2 is 63"),
])
def test_mirror_row_bound(units, ratio, fingers, hint):
    with pytest.raises(ValueError) as refused:
        call("mirror", units=units, ratio=ratio)
    message = str(refused.value)
    assert message.startswith(f"units = {units} and ratio = {ratio} put {fingers} real fingers in one row, above "
                              f"the 256 that a row holds (the generators' own bound); ")
    assert hint in message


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
    assert cell.netlist.lines[0].endswith(f"ng={fingers // 4}")


@pytest.mark.parametrize("fingers", [4, 12, 20, 252])
def test_fingers_four_past_eights(fingers):
    cell = call("pair", fingers=fingers)
    assert pair_arrangement(fingers) == (("AB", "BA"), fingers // 2)
    expected = [f"X{device}{index} D{device} G{device} S VSS sg13_lv_nmos w={fingers // 2}u l=0.13u "
                f"ng={fingers // 2}" for device in "AB" for index in (1, 2)]
    expected += [f"XDUMMY{index} S VSS S VSS sg13_lv_nmos w=1u l=0.13u ng=1" for index in range(1, 5)]
    assert cell.netlist.lines == expected


@pytest.mark.parametrize("fingers, nearest", [
    (1, "count that draws is 4"),
    (2, "count that draws is 4"),
    (3, "count that draws is 4"),
    (6, "counts that draw are 4 and 8"),
    (9, "counts that draw are 8 and 12"),
    (10, "counts that draw are 8 and 12"),
    (254, "counts that draw are 252 and 256"),
])
def test_fingers_that_no_arrangement_holds(fingers, nearest):
    with pytest.raises(ValueError) as refused:
        call("pair", fingers=fingers)
    message = str(refused.value)
    assert message.startswith(f"fingers = {fingers} per device cannot be split into two-finger units that share a "
                              f"centroid over two rows")
    assert message.endswith(f"; the nearest {nearest}")
    assert ("a device of one unit cannot share the other's centroid over two rows" in message) == (fingers == 2)


@pytest.mark.parametrize("fingers, message", [
    (0, "got 0; the nearest count that draws is 4"),
    (-8, "got -8; the nearest count that draws is 4"),
    (8.0, "got 8.0; the nearest count that draws is 8"),
    (6.5, "got 6.5; the nearest counts that draw are 4 and 8"),
    (True, "got True$"),
    ("8", "got '8'$"),
    (None, "got None$"),
])
def test_bad_fingers(fingers, message):
    with pytest.raises(ValueError, match=f"^fingers must be a whole positive number, {message}"):
        call("pair", fingers=fingers)


@pytest.mark.parametrize("argument, value, message", [
    ("units", 0, "got 0; the nearest unit count that draws at ratio = 1 is 2"),
    ("units", -2, "got -2; the nearest unit count that draws at ratio = 1 is 2"),
    ("units", 2.0, "got 2.0; the nearest unit count that draws at ratio = 1 is 2"),
    ("units", True, "got True$"),
    ("units", "2", "got '2'$"),
    ("units", None, "got None$"),
    ("ratio", 0, "got 0; the nearest ratio that draws at units = 2 is 1/2"),
    ("ratio", -1, "got -1; the nearest ratio that draws at units = 2 is 1/2"),
    ("ratio", math.nan, "got nan$"),
    ("ratio", math.inf, "got inf$"),
    ("ratio", True, "got True$"),
    ("ratio", "1", "got '1'$"),
    ("ratio", None, "got None$"),
])
def test_bad_units_and_ratio(argument, value, message):
    kind = "a whole positive number" if argument == "units" else "a positive number"
    with pytest.raises(ValueError, match=f"^{argument} must be {kind}, {message}"):
        call("mirror", **{argument: value})


@pytest.mark.parametrize("units, ratio, hint", [
    (1, 1, "the nearest unit count that draws at ratio = 1 is 2, and the nearest ratio that draws at units = 1 is 2"),
    (3, 1, "unit counts that draw at ratio = 1 are 2 and 4, and the nearest ratios that draw at units = 3 are 2/3 "
           "and 4/3"),
    (1, 3, "unit count that draws at ratio = 3 is 2, and the nearest ratios that draw at units = 1 are 2 and 4"),
    (3, 3, "unit counts that draw at ratio = 3 are 2 and 4, and the nearest ratios that draw at units = 3 are 8/3 "
           "and 10/3"),
    (5, 1, "unit counts that draw at ratio = 1 are 4 and 6, and the nearest ratios that draw at units = 5 are 4/5 "
           "and 6/5"),
    (3, Fraction(1, 3), "unit count that draws at ratio = 1/3 is 6, and the nearest ratio that draws at "
                        "units = 3 is 2/3"),
])
def test_no_palindrome(units, ratio, hint):
    with pytest.raises(ValueError) as refused:
        call("mirror", units=units, ratio=ratio)
    message = str(refused.value)
    assert message.startswith(f"units = {units} and ratio = {ratio} give ")
    assert "both odd, which no palindromic row can hold" in message
    assert hint in message
    with pytest.raises(ValueError, match="both odd"):
        mirror_arrangement(units, ratio)


@pytest.mark.parametrize("units, ratio, hint", [
    (3, 0.5, "1.5 units of B, not a whole positive number; the nearest unit counts that draw at ratio = 0.5 are 2 "
             "and 4, and the nearest ratio that draws at units = 3 is 2/3"),
    (4, Fraction(1, 3), "1.33333 units of B, not a whole positive number; the nearest unit count that draws at "
                        "ratio = 1/3 is 6, and the nearest ratios that draw at units = 4 are 1/4 and 1/2"),
    (2, 1e-6, "2e-06 units of B, not a whole positive number; no unit count draws at ratio = 1e-06, and the "
              "nearest ratio that draws at units = 2 is 1/2"),
])
def test_ratio_gives_a_part_unit(units, ratio, hint):
    with pytest.raises(ValueError) as refused:
        call("mirror", units=units, ratio=ratio)
    assert str(refused.value) == f"units = {units} and ratio = {ratio} give {hint}"


@pytest.mark.parametrize("ratio", [Fraction(1, 4), 0.25, 1 / 4, np.float64(0.25), np.float32(0.25)])
def test_ratio_either_way_round(ratio):
    cell = call("mirror", units=4, ratio=ratio)
    assert cell.netlist.lines == call("mirror", units=4, ratio=Fraction(1, 4)).netlist.lines
    assert [line.split()[0] for line in cell.netlist.lines] == ["XA1", "XA2", "XA3", "XA4", "XB1", "XDUMMY1",
                                                                 "XDUMMY2"]
    assert mirror_arrangement(4, ratio) == "AABAA"


def test_third_ratio_draws():
    assert mirror_arrangement(6, 1 / 3) == mirror_arrangement(6, Fraction(1, 3)) == "AABAABAA"
    assert mirror_arrangement(2, 1 / 2) == "ABA"
    with pytest.raises(ValueError, match="give 3 and 1 units, both odd"):
        mirror_arrangement(3, 1 / 3)


# arrangements

@pytest.mark.parametrize("fingers, rows", [(8, (("ABBA", "BAAB"), 2)), (24, (("ABBA", "BAAB"), 6)),
                                            (4, (("AB", "BA"), 2)), (12, (("AB", "BA"), 6))])
def test_pair_arrangement(fingers, rows):
    assert pair_arrangement(fingers) == rows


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


@pytest.mark.parametrize("units, ratio", [(units, Fraction(count, units)) for units in range(1, 9)
                                          for count in range(1, 9) if units % 2 == 0 or count % 2 == 0])
def test_mirror_arrangement_is_a_palindrome(units, ratio):
    row = mirror_arrangement(units, ratio)
    assert row == row[::-1]
    assert row.count("A") == units
    assert row.count("B") == units * ratio


@pytest.mark.parametrize("units, ratio, row", [
    (4, Fraction(1, 4), "AABAA"),
    (1, 4, "BBABB"),
    (6, Fraction(1, 3), "AABAABAA"),
    (2, 3, "BBABBABB"),
    (8, Fraction(1, 4), "AABAAAABAA"),
    (2, 4, "BBABBBBABB"),
    (4, 3, "BBABBBABBABBBABB"),
    (12, Fraction(1, 3), "AABAAABAABAAABAA"),
])
def test_scarcer_device_is_spread_evenly(units, ratio, row):
    drawn = mirror_arrangement(units, ratio)
    assert drawn == row
    scarce = "A" if drawn.count("A") < drawn.count("B") else "B"
    places = [index for index, letter in enumerate(drawn) if letter == scarce]
    gaps = [second - first for first, second in zip(places, places[1:])]
    assert not gaps or max(gaps) - min(gaps) <= 1


@pytest.mark.parametrize("units, ratio", [(4, Fraction(1, 4)), (6, Fraction(1, 3)), (8, Fraction(1, 4)),
                                          (4, Fraction(3, 2)), (10, Fraction(2, 5))])
def test_spread_is_the_same_either_way_round(units, ratio):
    swapped = mirror_arrangement(int(units * ratio), 1 / ratio).translate(str.maketrans("AB", "BA"))
    assert mirror_arrangement(units, ratio) == swapped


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


# numpy numbers

NUMPY = [np.int64, np.int32, np.float32, np.float64]

# whole sizes for the integer types, and sizes that float32 holds inexactly for the others
SIZES = {"finger_width": (2, 0.305), "length": (1, 0.135)}


@pytest.mark.parametrize("which", CALLS)
@pytest.mark.parametrize("number", NUMPY, ids=lambda number: number.__name__)
@pytest.mark.parametrize("argument", SIZES)
def test_numpy_sizes(which, number, argument):
    whole, part = SIZES[argument]
    plain = whole if np.issubdtype(number, np.integer) else part
    cell = call(which, **{argument: number(plain)})
    expected = call(which, **{argument: plain})
    assert cell.netlist.text() == expected.netlist.text()
    assert contents(cell.layout) == contents(expected.layout)
    assert "np." not in cell.netlist.text()


@pytest.mark.parametrize("which", CALLS)
@pytest.mark.parametrize("number", [np.float32, np.float64], ids=lambda number: number.__name__)
def test_numpy_sizes_in_messages(which, number):
    with pytest.raises(ValueError, match=r"^finger_width = 10.005 µm is above"):
        call(which, finger_width=number(10.005))
    with pytest.raises(ValueError, match=r"^length = 0.1325 µm is off the 0.005 µm grid"):
        call(which, length=number(0.1325))


@pytest.mark.parametrize("which", ["pair", "ringed"])
@pytest.mark.parametrize("number", NUMPY, ids=lambda number: number.__name__)
def test_numpy_fingers(which, number):
    if number in (np.float32, np.float64):
        with pytest.raises(ValueError, match="^fingers must be a whole positive number, got 8.0; the nearest count "
                                             "that draws is 8$"):
            call(which, fingers=number(8))
        return
    cell = call(which, fingers=number(8))
    assert cell.netlist.text() == call(which, fingers=8).netlist.text()
    with pytest.raises(ValueError, match="^fingers = 6 per device cannot"):
        call(which, fingers=number(6))
    with pytest.raises(ValueError, match="^fingers = 260 puts 260 real fingers"):
        call(which, fingers=number(260))


@pytest.mark.parametrize("number", NUMPY, ids=lambda number: number.__name__)
def test_numpy_units_and_ratio(number):
    if number in (np.float32, np.float64):
        with pytest.raises(ValueError, match="^units must be a whole positive number, got 2.0; the nearest"):
            call("mirror", units=number(2))
        cell = call("mirror", units=4, ratio=number(0.25))
        assert cell.netlist.text() == call("mirror", units=4, ratio=Fraction(1, 4)).netlist.text()
    else:
        cell = call("mirror", units=number(2), ratio=number(2))
        assert cell.netlist.text() == call("mirror", units=2, ratio=2).netlist.text()
        with pytest.raises(ValueError, match="^units = 3 and ratio = 1 give 3 and 3 units, both odd"):
            call("mirror", units=number(3), ratio=number(1))
    assert "np." not in cell.netlist.text()


def test_netlists_come_from_the_parameters():
    pair = common_centroid_pair("pair", "nmos", 1.5, 0.35, 32)
    assert pair.netlist.text() == matched.pair_netlist("pair", "nmos", 1.5, 0.35, 32).text()
    mirror = interdigitated_mirror("mirror", "pmos", 0.8, 0.165, 3, 2)
    assert mirror.netlist.text() == matched.mirror_netlist("mirror", "pmos", 0.8, 0.165, 3, 2).text()


def test_gm_input_pair_is_drawable():
    role = process.ROLES["input"]
    finger_width, length = round(role.finger_width * 1e6, 6), round(role.length * 1e6, 6)
    cell = common_centroid_pair("input_pair", role.kind, finger_width, length, role.fingers)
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
    ("pair", dict(kind="nmos", finger_width=1.0, length=0.13, fingers=8)),
    ("pair", dict(kind="pmos", finger_width=0.305, length=0.135, fingers=16)),
    ("pair", dict(kind="nmos", finger_width=0.5, length=0.2, fingers=4)),
    ("pair", dict(kind="pmos", finger_width=2.0, length=0.145, fingers=12)),
    ("mirror", dict(kind="nmos", finger_width=2.0, length=0.5, units=4, ratio=1)),
    ("mirror", dict(kind="pmos", finger_width=0.3, length=0.165, units=1, ratio=2)),
    ("mirror", dict(kind="nmos", finger_width=0.6, length=0.13, units=4, ratio=Fraction(1, 4))),
    ("mirror", dict(kind="pmos", finger_width=0.6, length=0.13, units=6, ratio=Fraction(1, 3))),
]


def shape_id(which, options):
    count = options.get("fingers") or f"{options['units']}x{options['ratio']}"
    return f"{which}-{options['kind']}-{options['length']}-{count}"


@pytest.fixture(params=SHAPES, ids=[shape_id(which, options) for which, options in SHAPES])
def drawn(request, tmp_path):
    which, options = request.param
    maker, _ = CALLS[which]
    cell = maker("shape", **options)
    layout, top = read(tmp_path, cell)
    activ = region(layout, top, "Activ").bbox()
    return which, options, layout, top, activ


def test_layout_is_mirror_symmetric(drawn):
    which, options, layout, top, _ = drawn
    names = LAYERS + (["Via3", "Metal4"] if which == "pair" else [])

    # AB over BA takes each row's drain and gate stubs of A and B to different buses
    if which == "pair" and options["fingers"] % 8:
        names = [name for name in names if name not in ("Metal2", "Via2")]
    activ = region(layout, top, "Activ").bbox()
    centre = (activ.left + activ.right) // 2
    assert activ.left + activ.right == 2 * centre
    for name in names:
        shapes = region(layout, top, name)
        assert (shapes ^ mirrored_region(layout, top, name, centre)).is_empty(), name


@pytest.mark.parametrize("options", [options for which, options in SHAPES if which == "pair"],
                         ids=[shape_id(which, options) for which, options in SHAPES if which == "pair"])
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
        rows, unit_fingers = pair_arrangement(options["fingers"])
        centre_y = 0
        lower = [gate for gate in gates if gate[3] < centre_y]
        upper = [gate for gate in gates if gate[1] > centre_y]
        drawn_rows = [upper, lower]
    else:
        rows = [mirror_arrangement(options["units"], options["ratio"])]
        unit_fingers = 2
        drawn_rows = [gates]

    centre = activ.left + activ.right
    owners = {"A": [], "B": []}
    for sequence, row_gates in zip(rows, drawn_rows):
        row_gates = sorted(row_gates)
        assert len(row_gates) == len(sequence) * unit_fingers + 2
        dummies = [row_gates[0], row_gates[-1]]
        assert dummies[0][0] + dummies[1][2] == centre
        row_owners = {"A": [], "B": []}
        for index, gate in enumerate(row_gates[1:-1]):
            row_owners[sequence[index // unit_fingers]].append(gate)
        for device, boxes in row_owners.items():
            owners[device] += boxes
            if len(sequence) > 2:
                left_edges = sorted(box[0] for box in boxes)
                mirrored = sorted(centre - box[2] for box in boxes)
                assert left_edges == mirrored, device

    # AB over BA holds each device's centroid through the point image about the middle of the two rows
    if len(rows[0]) == 2:
        for device, boxes in owners.items():
            images = sorted((centre - box[2], -box[3], centre - box[0], -box[1]) for box in boxes)
            assert sorted(boxes) == images, device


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


def test_refusals_come_before_drawing(monkeypatch):
    def drawn(*arguments):
        raise AssertionError("a refused call began to draw")
    monkeypatch.setattr(matched, "plan_row", drawn)
    for which, changes in (("pair", dict(length=1e6)), ("pair", dict(fingers=1000000)),
                           ("mirror", dict(finger_width=1e6)), ("mirror", dict(units=1000000)),
                           ("mirror", dict(ratio=1e6)), ("ringed", dict(length=1e6))):
        with pytest.raises(ValueError):
            call(which, **changes)

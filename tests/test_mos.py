import klayout.db as kdb
import numpy as np
import pytest

from birch_lattice import tech
from birch_lattice.devices import mos
from birch_lattice.layout import contents, write_gds
from birch_lattice.npath import cells

KIT = "technology parameters of the SG13_dev PCell library"
NUMPY = [np.int64, np.int32, np.float32, np.float64]


@pytest.mark.parametrize("width, length, fingers, message", [
    (0, 0.13, 1, "positive"),
    (-1.0, 0.13, 1, "positive"),
    (1.0, 0, 1, "positive"),
    (1.0, -0.13, 1, "positive"),
    (1.0025, 0.13, 1, "grid"),
    (1.0, 0.1325, 1, "grid"),
    (1.0, 0.13, 0, "finger"),
    (1.0, 0.13, 2.0, "finger"),
    (0.2, 0.13, 1, "minimum"),
    (1.0, 0.12, 1, "minimum"),
])
def test_bad_sizes(width, length, fingers, message):
    with pytest.raises(ValueError, match=message):
        mos.mos("bad", "nmos", width, length, fingers)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("argument, what", [("width", "gate width"), ("length", "gate length")])
def test_largest_sizes(kind, argument, what):
    sizes = {"width": 1.0, "length": 0.13}
    device = mos.mos("edge", kind, **{**sizes, argument: 10.0})
    assert getattr(device, argument) == 10.0
    with pytest.raises(ValueError) as refused:
        mos.mos("bad", kind, **{**sizes, argument: 10.005})
    assert str(refused.value) == f"{argument} = 10.005 µm is above the kit's largest sg13_lv_{kind} {what} (10 µm, {KIT})"
    with pytest.raises(ValueError, match=f"^{argument} = 1000000.0 µm is above"):
        mos.mos("bad", kind, **{**sizes, argument: 1e6})


def test_most_fingers():
    assert mos.mos("edge", "nmos", 1.0, 0.13, 256, dummies=True).fingers == 256
    for fingers in (257, 1000000):
        with pytest.raises(ValueError) as refused:
            mos.mos("bad", "nmos", 1.0, 0.13, fingers)
        assert str(refused.value) == (f"fingers = {fingers} puts {fingers} real fingers in one row, above the 256 "
                                      f"that a row holds (the generators' own bound); the nearest count that draws "
                                      f"is 256")


def test_wide_gm_tail_still_draws():
    for kind in ("pmos", "nmos"):
        assert mos.mos("tail", kind, 5.0, 0.5, 160, gate="top").fingers == 160


@pytest.mark.parametrize("fingers, message", [
    (0, "got 0; the nearest count that draws is 1"),
    (-3, "got -3; the nearest count that draws is 1"),
    (2.5, "got 2.5; the nearest counts that draw are 2 and 3"),
    (True, "got True$"),
    ("2", "got '2'$"),
])
def test_bad_fingers(fingers, message):
    with pytest.raises(ValueError, match=f"^fingers must be a whole positive number, {message}"):
        mos.mos("bad", "nmos", 1.0, 0.13, fingers)


@pytest.mark.parametrize("number", NUMPY, ids=lambda number: number.__name__)
@pytest.mark.parametrize("argument", ["width", "length", "fingers"])
def test_numpy_numbers(number, argument):
    plain = {"width": 1.0, "length": 0.135, "fingers": 4}
    if np.issubdtype(number, np.integer):
        plain.update(width=2, length=1)
    if argument == "fingers" and not np.issubdtype(number, np.integer):
        with pytest.raises(ValueError, match="^fingers must be a whole positive number, got 4.0; the nearest count "
                                             "that draws is 4$"):
            mos.mos("d", "nmos", **{**plain, argument: number(plain[argument])})
        return
    device = mos.mos("d", "nmos", **{**plain, argument: number(plain[argument])})
    expected = mos.mos("d", "nmos", **plain)
    assert contents(device.cell) == contents(expected.cell)
    assert type(device.width) is float and type(device.length) is float and type(device.fingers) is int
    line = mos.instance_line("XM1", "nmos", "D", "G", "S", "B", device.width, device.length, device.fingers)
    assert line == mos.instance_line("XM1", "nmos", "D", "G", "S", "B", expected.width, expected.length, 4)


@pytest.mark.parametrize("number", [np.float32, np.float64], ids=lambda number: number.__name__)
def test_numpy_numbers_in_messages(number):
    with pytest.raises(ValueError, match=r"^width = 10.005 µm is above"):
        mos.mos("bad", "nmos", number(10.005), 0.13)
    with pytest.raises(ValueError, match=r"^length = 0.1325 µm is off the 0.005 µm grid$"):
        mos.mos("bad", "nmos", 1.0, number(0.1325))
    with pytest.raises(ValueError, match=r"^width must be a finite number, got nan$"):
        mos.mos("bad", "nmos", number("nan"), 0.13)


def test_numpy_counts_in_messages():
    with pytest.raises(ValueError, match=r"^fingers = 300 puts 300 real fingers"):
        mos.mos("bad", "nmos", 1.0, 0.13, np.int64(300))
    with pytest.raises(ValueError, match=r"^fingers must be a whole positive number, got 0;"):
        mos.mos("bad", "nmos", 1.0, 0.13, np.int32(0))


def test_size_checks_return_plain_floats():
    assert type(mos.check_size("width", np.float32(0.13), 0.13)) is float
    assert mos.check_size("width", np.float32(10.005), 0.13) == 10.005
    assert mos.check_size("width", np.int64(2), 0.13) == 2.0
    for value in (True, "1.0", None):
        with pytest.raises(ValueError, match="width must be a number"):
            mos.check_size("width", value, 0.13)


def test_instance_lines_take_numpy_numbers():
    line = mos.instance_line("XM1", "nmos", "D", "G", "S", "B", np.float32(0.305), np.float64(0.13), np.int64(4))
    assert line == "XM1 D G S B sg13_lv_nmos w=1.22u l=0.13u ng=4"


def test_bad_options():
    with pytest.raises(ValueError, match="kind"):
        mos.mos("bad", "nokit_nmos", 1.0, 0.13)
    with pytest.raises(ValueError, match="gate"):
        mos.mos("bad", "nmos", 1.0, 0.13, gate="left")
    with pytest.raises(ValueError):
        mos.mos("bad", "nmos", 1.0, 0.13, gate="both", dummies=True)


def polygons(cell, name):
    return [polygon for polygon in cell.get_polygons(layer=tech.layer(name).number, datatype=tech.DRAWING)]


def test_fingers_and_dummies():
    for fingers, dummies in ((1, False), (4, False), (3, True)):
        device = mos.mos("d", "nmos", 1.0, 0.13, fingers, dummies=dummies)
        activ = kdb.Region()
        gates = kdb.Region()
        for polygon in polygons(device.cell, "Activ"):
            activ.insert(kdb.DPolygon([kdb.DPoint(*point) for point in polygon.points]).to_itype(0.001))
        for polygon in polygons(device.cell, "GatPoly"):
            gates.insert(kdb.DPolygon([kdb.DPoint(*point) for point in polygon.points]).to_itype(0.001))
        channels = (activ & gates).merged()
        assert channels.count() == fingers + (2 if dummies else 0)


def test_instance_lines():
    line = mos.instance_line("XM1", "nmos", "RF", "LO1", "C1", "VSS", 1.0, 0.13, 4)
    assert line == "XM1 RF LO1 C1 VSS sg13_lv_nmos w=4u l=0.13u ng=4"
    assert mos.dummy_lines("XMD", "pmos", "D", "S", "B", 0.5, 0.5, 2) == ["XMD S B S B sg13_lv_pmos w=1u l=0.5u ng=2"]
    odd = mos.dummy_lines("XMD", "nmos", "D", "S", "B", 0.5, 0.5, 3)
    assert odd == ["XMDS S B S B sg13_lv_nmos w=0.5u l=0.5u ng=1", "XMDD D B D B sg13_lv_nmos w=0.5u l=0.5u ng=1"]
    with pytest.raises(ValueError):
        mos.instance_line("M1", "nmos", "D", "G", "S", "B", 1.0, 0.13)
    with pytest.raises(ValueError):
        mos.instance_line("XM1", "nmos", "D", "G", "S", "B", 1.0, 0.13, 0)


def test_port_labels_read_back(tmp_path):
    bank = cells.switch_bank(1.0, 0.13, 4)
    path = tmp_path / "switch_bank.gds"
    write_gds(path, bank.layout)

    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell("switch_bank")
    assert top is not None
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(kdb.Shapes.STexts):
            labels[shape.text_string] = (info.layer, info.datatype, shape.dtext.x, shape.dtext.y)

    assert sorted(labels) == sorted(cells.SWITCH_BANK_PORTS)
    for net, (metal, box) in bank.ports.items():
        number, purpose, x, y = labels[net]
        assert (number, purpose) == tech.layer(metal).text
        assert box[0] <= x <= box[2] and box[1] <= y <= box[3]
        pins = layout.layer(number, tech.PIN)
        found = [shape.dbox for shape in top.shapes(pins).each() if shape.dbox.contains(kdb.DPoint(x, y))]
        assert found, f"no {metal} pin shape under label {net}"

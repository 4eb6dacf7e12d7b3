import klayout.db as kdb
import pytest

from birch_lattice import tech
from birch_lattice.devices import mos
from birch_lattice.layout import write_gds
from birch_lattice.npath import cells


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

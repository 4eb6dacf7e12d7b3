import pytest

from birch_lattice import netlist
from birch_lattice.netlist import Subckt, spice_number


def test_numbers():
    assert spice_number(0) == "0"
    assert spice_number(4) == "4"
    assert spice_number(4.8e-12) == "4.8p"
    assert spice_number(520.0) == "520"
    assert spice_number(2.5e-3) == "2.5m"
    assert spice_number(1e9) == "1g"
    assert spice_number(-0.13e-6) == "-130n"


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "1u", None, True])
def test_bad_numbers(bad):
    with pytest.raises(ValueError):
        spice_number(bad)


def test_subckt_text(tmp_path):
    inner = Subckt("unit", ["A", "B"])
    inner.instance("R1", ["A", "B"], "rppd", w=0.5e-6, l=2e-6)
    top = Subckt("top", ["IN", "OUT"])
    top.subckt("X1", ["IN", "MID"], inner)
    top.subckt("X2", ["MID", "OUT"], inner)
    path = tmp_path / "top.spice"
    text = netlist.write(path, [inner, top], "two units")
    assert path.read_text() == text
    assert text.splitlines() == [
        "* two units",
        ".subckt unit A B",
        "R1 A B rppd w=500n l=2u",
        ".ends unit",
        ".subckt top IN OUT",
        "X1 IN MID unit",
        "X2 MID OUT unit",
        ".ends top",
    ]


def test_rejects_bad_structure():
    with pytest.raises(ValueError):
        Subckt("cell", ["A", "a"])
    with pytest.raises(ValueError):
        Subckt("bad name", ["A"])
    cell = Subckt("cell", ["A", "B"])
    cell.instance("R1", ["A", "B"], "rppd")
    with pytest.raises(ValueError):
        cell.instance("r1", ["A", "B"], "rppd")
    with pytest.raises(ValueError):
        cell.subckt("Y1", ["A", "B"], cell)
    with pytest.raises(ValueError):
        cell.subckt("X1", ["A"], cell)
    with pytest.raises(ValueError):
        netlist.write("/dev/null", [cell, cell], "twice")


def test_lines_from_generators():
    cell = Subckt("cell", ["D", "G", "S", "B"])
    cell.add("XM1 D G S B sg13_lv_nmos w=1u l=0.13u ng=1")
    with pytest.raises(ValueError):
        cell.add("xm1 D G S B sg13_lv_nmos w=1u l=0.13u ng=1")
    with pytest.raises(ValueError):
        cell.add("   ")

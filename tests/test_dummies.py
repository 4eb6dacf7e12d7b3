import pytest

from birch_lattice import netlist
from birch_lattice.checks import dummies
from birch_lattice.layout import write_gds
from birch_lattice.primitives import capacitor_array, matched


def built(tmp_path, cell, lines=None):
    gds = tmp_path / f"{cell.layout.name}.gds"
    spice = tmp_path / f"{cell.layout.name}.spice"
    write_gds(gds, cell.layout)
    text = netlist.write(spice, [cell.netlist], "case")
    if lines is not None:
        spice.write_text(lines(text))
    return gds, spice


def run(capsys, *files):
    status = dummies.main([str(path) for path in files])
    return status, capsys.readouterr().out


@pytest.fixture
def array():
    return capacitor_array.example("array_pair")


def drop_corner(cell):
    corner = next(reference for reference in cell.layout.references if tuple(reference.origin) == (0, 0))
    cell.layout.remove(corner)
    return cell


def test_example_arrays_pass(tmp_path, capsys):
    files = [path for name in capacitor_array.EXAMPLES
             for path in built(tmp_path, capacitor_array.example(name))]
    status, out = run(capsys, *files)
    assert status == 0
    assert "array_pair: 16 dummy units in the layout, 16 in the netlist: ok" in out
    assert out.splitlines()[-1] == "dummy check passed"


def test_dummy_missing_from_the_layout(tmp_path, capsys, array):
    status, out = run(capsys, *built(tmp_path, drop_corner(array)))
    assert status == 1
    # 7.4 um squares
    assert "array_pair: FAIL 15 dummy units of 54.76 um2 on VSS in the layout and 16 in the netlist" in out


def test_dummy_missing_from_the_netlist(tmp_path, capsys, array):
    gds, spice = built(tmp_path, array, lambda text: text.replace("XDUMMY_16 VSS VSS cap_cmim w=7.4u l=7.4u\n", ""))
    status, out = run(capsys, gds, spice)
    assert status == 1
    assert "array_pair: FAIL 16 dummy units of 54.76 um2 on VSS in the layout and 15 in the netlist" in out


def test_dummy_of_another_size(tmp_path, capsys, array):
    gds, spice = built(tmp_path, array, lambda text: text.replace("XDUMMY_16 VSS VSS cap_cmim w=7.4u l=7.4u",
                                                                  "XDUMMY_16 VSS VSS cap_cmim w=7.4u l=7.405u"))
    status, out = run(capsys, gds, spice)
    assert status == 1
    assert "FAIL 0 dummy units of 54.797 um2 on VSS in the layout and 1 in the netlist" in out


def test_dummy_on_another_net(tmp_path, capsys, array):
    gds, spice = built(tmp_path, array, lambda text: text.replace("XDUMMY_16 VSS VSS", "XDUMMY_16 A A"))
    status, out = run(capsys, gds, spice)
    assert status == 1
    assert "FAIL 0 dummy units of 54.76 um2 on A in the layout and 1 in the netlist" in out


def test_capacitors_are_not_dummies(tmp_path, capsys, array):
    gds, spice = built(tmp_path, array, lambda text: text.replace("XA_1 A VSS", "XA_1 VSS VSS"))
    status, out = run(capsys, gds, spice)
    assert status == 1
    assert "16 dummy units in the layout, 17 in the netlist: FAIL" in out


def test_one_failing_cell_fails_the_run(tmp_path, capsys, array):
    good = built(tmp_path, capacitor_array.example("array_quad"))
    bad = built(tmp_path, drop_corner(array))
    for files in (good + bad, bad + good):
        status, out = run(capsys, *files)
        assert status == 1 and out.splitlines()[-1] == "dummy check FAILED"


def test_cell_without_mim_is_undecided(tmp_path, capsys):
    status, out = run(capsys, *built(tmp_path, matched.example("pair_small")))
    assert status == 1
    assert "pair_small: undecided: no dummy cap_cmim in the layout or the netlist" in out


def test_missing_files(tmp_path, capsys, array):
    gds, spice = built(tmp_path, array)
    for files in ((tmp_path / "none.gds", spice), (gds, tmp_path / "none.spice")):
        status, out = run(capsys, *files)
        assert status == 1 and "no such file" in out


def test_unreadable_gds(tmp_path, capsys, array):
    gds, spice = built(tmp_path, array)
    gds.write_text("not a layout")
    status, out = run(capsys, gds, spice)
    assert status == 1 and "cannot read it as GDS" in out


@pytest.mark.parametrize("line", ["XDUMMY_17 VSS VSS cap_cmim w=7.4u l=", "XDUMMY_17 VSS cap_cmim w=7.4u l=7.4u",
                                  "XDUMMY_17 VSS VSS cap_cmim w=7.4q l=7.4u", "XDUMMY_17 VSS VSS cap_cmim w=7.4u"])
def test_garbled_line(tmp_path, capsys, array, line):
    gds, spice = built(tmp_path, array, lambda text: text.replace(".ends", line + "\n.ends"))
    status, out = run(capsys, gds, spice)
    assert status == 1 and "undecided" in out and "cannot read" in out


def test_netlist_without_subckt(tmp_path, capsys, array):
    gds, spice = built(tmp_path, array, lambda text: text.replace(".ends array_pair\n", ""))
    status, out = run(capsys, gds, spice)
    assert status == 1 and "no .subckt with its .ends" in out


def test_files_come_in_pairs(tmp_path, array):
    gds, _ = built(tmp_path, array)
    with pytest.raises(SystemExit) as stop:
        dummies.main([str(gds)])
    assert stop.value.code == 2


@pytest.mark.parametrize("text, value", [("7.4u", 7.4e-6), ("7.4U", 7.4e-6), ("2e-6", 2e-6), ("1meg", 1e6),
                                         (".5n", 0.5e-9)])
def test_numbers(text, value):
    assert dummies.metres(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "7.4um", "1..2", "x7"])
def test_numbers_refused(text):
    with pytest.raises(ValueError):
        dummies.metres(text)

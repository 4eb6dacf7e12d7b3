import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from birch_lattice import tech
from birch_lattice.checks import rppd_body
from birch_lattice.devices import examples, mos, rppd
from birch_lattice.layout import pin, rect, write_gds

CASES = Path(__file__).parent / "cases" / "rppd_body"
SOURCE = Path(__file__).parents[1] / "src"
REAL_CELLS = ["gm_cell", *examples.RPPD_EXAMPLES]

# the examples' space from the resistor's GatPoly edge to the top of its tie row, and the height of a tie row
TIE_SPACE = 0.52
TIE_HEIGHT = 0.30


def run_module(*arguments):
    environment = {**os.environ, "PYTHONPATH": str(SOURCE)}
    return subprocess.run([sys.executable, "-m", *map(str, arguments)], capture_output=True, text=True,
                          env=environment)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    for module in ("birch_lattice.devices.examples", "birch_lattice.npath.block"):
        result = run_module(module, "--out", out)
        assert result.returncode == 0, result.stderr
    return out


def real(built, name):
    return built / "gds" / f"{name}.gds", built / "netlists" / f"{name}.spice"


def check(capsys, *files):
    status = rppd_body.main([str(path) for path in files])
    return status, capsys.readouterr().out


def written(tmp_path, top):
    path = tmp_path / f"{top.name}.gds"
    write_gds(path, top)
    return path


# drawn cases

def tie_bar(top, left, right, top_edge, substrate, net):
    _, bar = mos.tie_row(top, tech.snap(left), tech.snap(right), tech.snap(top_edge), substrate=substrate)
    pin(top, net, "Metal1", bar)


def well_cell(tie=True):
    """rppd_well: a 1 um by 2 um rppd in an NWell, with an ntap row on WELL below it."""
    device = rppd.rppd("rppd_well_device", 1.0, 2.0)
    top = gdstk.Cell("rppd_well")
    top.add(gdstk.Reference(device.cell))
    for net, (metal, box) in device.ports.items():
        pin(top, net, metal, box)
    x0, _, x1, y1 = (tech.snap(value) for value in device.bbox())
    if tie:
        tie_bar(top, 0, 2 * rppd.head_length() + 2.0, -TIE_SPACE, substrate=False, net="WELL")
    margin = tech.NW_WIDTH
    rect(top, "NWell", x0 - margin, -TIE_SPACE - TIE_HEIGHT - margin, x1 + margin, y1 + margin)
    return top


def minimum_cell():
    top, _ = examples.rppd_example("rppd_minimum", 0.5, 0.5)
    return top


def unlabelled_head():
    top = minimum_cell()
    top.remove(*[label for label in top.labels if label.text == "B"])
    return top


def head_on_two_nets():
    top = minimum_cell()
    label = next(label for label in top.labels if label.text == "A")
    top.add(gdstk.Label("C", label.origin, layer=label.layer, texttype=label.texttype))
    return top


def second_substrate_tie():
    top = minimum_cell()
    tie_bar(top, 0, 2 * rppd.head_length() + 0.5, 0.5 + TIE_SPACE + TIE_HEIGHT, substrate=True, net="GND")
    return top


def partly_in_well():
    top = minimum_cell()
    rect(top, "NWell", -1.0, -0.3, tech.snap(rppd.head_length() + 0.25), 1.5)
    return top


def joined_heads():
    # a GatPoly strip along the body's lower edge joins the two heads beside the body
    top = minimum_cell()
    rect(top, "GatPoly", 0, -0.15, 2 * rppd.head_length() + 0.5, 0.05)
    return top


def pair_cell():
    single = minimum_cell()
    top = gdstk.Cell("rppd_pair")
    top.add(gdstk.Reference(single), gdstk.Reference(single, (5.0, 0)))
    return top


# the real cells

def test_real_cells_pass(built, capsys):
    files = [path for name in REAL_CELLS for path in real(built, name)]
    status, out = check(capsys, *files)
    assert status == 0, out
    lines = out.splitlines()
    assert "gm_cell XR1 SP SN netlist VSS layout VSS ok" in lines
    for name in examples.RPPD_EXAMPLES:
        assert f"{name} XR1 A B netlist VSS layout VSS ok" in lines
    assert lines[-1] == "rppd body check passed"


def test_command_line(built):
    result = run_module("birch_lattice.checks.rppd_body", *real(built, "rppd_odd"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[0] == "rppd_odd XR1 A B netlist VSS layout VSS ok"


def test_cell_without_rppd_passes(built, capsys):
    status, out = check(capsys, *real(built, "bias"))
    assert status == 0
    assert "no rppd" in out


def test_files_come_in_pairs(built):
    with pytest.raises(SystemExit) as stop:
        rppd_body.main([str(real(built, "gm_cell")[0])])
    assert stop.value.code != 0


# planted wrong bodies

def test_body_on_head_a_is_wrong(built, capsys):
    status, out = check(capsys, real(built, "rppd_minimum")[0], CASES / "rppd_minimum_body_a.spice")
    assert status != 0
    assert "rppd_minimum XR1 A B netlist A layout VSS wrong" in out.splitlines()


def test_gm_cell_body_on_vdd_is_wrong(built, tmp_path, capsys):
    gds, spice = real(built, "gm_cell")
    text = spice.read_text()
    assert text.count(" VSS rppd ") == 1
    planted = tmp_path / "gm_cell.spice"
    planted.write_text(text.replace(" VSS rppd ", " VDD rppd "))
    status, out = check(capsys, gds, planted)
    assert status != 0
    assert "gm_cell XR1 SP SN netlist VDD layout VSS wrong" in out.splitlines()


def test_one_wrong_cell_fails_the_run(built, capsys):
    status, out = check(capsys, *real(built, "gm_cell"), real(built, "rppd_minimum")[0],
                        CASES / "rppd_minimum_body_a.spice")
    assert status != 0
    assert "gm_cell XR1 SP SN netlist VSS layout VSS ok" in out.splitlines()
    assert out.splitlines()[-1] == "rppd body check FAILED"


# a resistor in an NWell

def test_well_body_is_the_tie_net(tmp_path, capsys):
    status, out = check(capsys, written(tmp_path, well_cell()), CASES / "rppd_well.spice")
    assert status == 0, out
    assert "rppd_well XR1 A B netlist WELL layout WELL ok" in out.splitlines()


def test_well_body_on_vss_is_wrong(tmp_path, capsys):
    status, out = check(capsys, written(tmp_path, well_cell()), CASES / "rppd_well_body_vss.spice")
    assert status != 0
    assert "rppd_well XR1 A B netlist VSS layout WELL wrong" in out.splitlines()


def test_well_without_tie_is_undecided(tmp_path, capsys):
    status, out = check(capsys, written(tmp_path, well_cell(tie=False)), CASES / "rppd_well.spice")
    assert status != 0
    assert "NWell under the rppd" in out and "no labelled net" in out


# what cannot be decided

def test_missing_files(built, tmp_path, capsys):
    gds, spice = real(built, "rppd_minimum")
    for files in ((tmp_path / "none.gds", spice), (gds, tmp_path / "none.spice")):
        status, out = check(capsys, *files)
        assert status != 0
        assert "no such file" in out


def test_unreadable_gds(built, tmp_path, capsys):
    garbage = tmp_path / "rppd_minimum.gds"
    garbage.write_bytes(b"not a stream file")
    status, out = check(capsys, garbage, real(built, "rppd_minimum")[1])
    assert status != 0
    assert "cannot read it as GDS" in out


def test_cell_not_in_gds(built, capsys):
    status, out = check(capsys, real(built, "rppd_wide")[0], real(built, "rppd_minimum")[1])
    assert status != 0
    assert "no cell rppd_minimum" in out


@pytest.mark.parametrize("case", ["rppd_minimum_garbled.spice", "rppd_minimum_two_terminals.spice"])
def test_garbled_line(built, capsys, case):
    status, out = check(capsys, real(built, "rppd_minimum")[0], CASES / case)
    assert status != 0
    assert f"{case}:3: cannot read" in out


def test_netlist_without_subckt(built, tmp_path, capsys):
    planted = tmp_path / "rppd_minimum.spice"
    planted.write_text("* no subcircuit\nXR1 A B VSS rppd w=0.5u l=0.5u b=0\n")
    status, out = check(capsys, real(built, "rppd_minimum")[0], planted)
    assert status != 0
    assert "outside the one .subckt" in out


def test_missing_netlist_line(built, capsys):
    status, out = check(capsys, real(built, "rppd_minimum")[0], CASES / "rppd_minimum_no_rppd.spice")
    assert status != 0
    assert "has no netlist line" in out


def test_extra_netlist_line(built, capsys):
    status, out = check(capsys, real(built, "rppd_minimum")[0], CASES / "rppd_minimum_extra.spice")
    assert status != 0
    lines = out.splitlines()
    assert "rppd_minimum XR1 A B netlist VSS layout VSS ok" in lines
    assert any(line.startswith("rppd_minimum XR2 B VSS") and "no rppd between B and VSS" in line for line in lines)


@pytest.mark.parametrize("draw, message", [
    (unlabelled_head, "a head of the rppd at (0.68, 0.25) is on no labelled net"),
    (head_on_two_nets, "joins the labelled nets A, C"),
    (second_substrate_tie, "the substrate under the rppd at (0.68, 0.25) joins the labelled nets GND, VSS"),
    (partly_in_well, "lies partly in an NWell"),
    (joined_heads, "touches 1 separate GatPoly heads"),
])
def test_undecided_layout(built, tmp_path, capsys, draw, message):
    status, out = check(capsys, written(tmp_path, draw()), real(built, "rppd_minimum")[1])
    assert status != 0
    assert message in out
    assert " ok" not in out


def test_repeated_pair_on_one_body_net(tmp_path, capsys):
    status, out = check(capsys, written(tmp_path, pair_cell()), CASES / "rppd_pair.spice")
    assert status == 0, out
    assert "rppd_pair XR2 A B netlist VSS layout VSS ok" in out.splitlines()


def test_repeated_pair_on_two_body_nets(tmp_path, capsys):
    status, out = check(capsys, written(tmp_path, pair_cell()), CASES / "rppd_pair_body_a.spice")
    assert status != 0
    assert "cannot be paired" in out

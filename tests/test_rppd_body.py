import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from birch_lattice import tech
from birch_lattice.checks import rppd_body
from birch_lattice.devices import examples, rppd, tap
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
    _, bar = tap.row(top, "ptap" if substrate else "ntap", tech.snap(left), tech.snap(right), tech.snap(top_edge))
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
    (head_on_two_nets, "is on a net that joins the labels A, C"),
    (second_substrate_tie, "the substrate under the rppd at (0.68, 0.25) is on a net that joins the labels GND, VSS"),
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


# the assembled filter

GM_LINES = [f"XP{path}.{cell}.XR1 XP{path}.{cell}.SP XP{path}.{cell}.SN" for path in (1, 2) for cell in ("XGI", "XGQ")]
GM_GROUP = "in npath_path1/gm_cell with w=2u l=2.43u"


def filter_netlist(built, tmp_path, *changes):
    """A copy of the filter's netlist with each text replaced exactly once."""
    text = real(built, "npath_filter")[1].read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "npath_filter.spice"
    path.write_text(text)
    return path


def filter_lines(built, subckt):
    """Instance lines of one .subckt of the filter's netlist."""
    text = real(built, "npath_filter")[1].read_text()
    return re.search(rf"^\.subckt {subckt} .*?\n(.*?)^\.ends {subckt}$", text, re.MULTILINE | re.DOTALL).group(1)


def vdd_well_over_rppd(gds, out):
    """A copy of the filter with an NWell over path 1's first gm cell rppd, run across to the PMOS wells beside it."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell("npath_filter")
    shapes = top.begin_shapes_rec(layout.find_layer(tech.layer("PolyRes").number, tech.DRAWING))
    while not shapes.at_end():
        cells = [layout.cell(element.inst().cell_index).name for element in shapes.path()]
        if cells[-1].endswith("$degeneration") and "npath_filter$npath_path1" in cells:
            break
        shapes.next()
    body = shapes.shape().bbox().transformed(shapes.trans())

    # the strip must stop short of the tail and input diffusion, which would otherwise read as ntap
    nwell = layout.find_layer(tech.layer("NWell").number, tech.DRAWING)
    row = kdb.Region(kdb.Box(body.left - 20000, body.bottom, body.right + 20000, body.top))
    beside = [polygon.bbox() for polygon in kdb.Region(top.begin_shapes_rec(nwell)).merged().interacting(row).each()]
    left = max(box.right for box in beside if box.right <= body.left)
    right = min(box.left for box in beside if box.left >= body.right)
    top.shapes(nwell).insert(kdb.Box(left - 100, body.bottom - 200, right + 100, body.top + 200))
    layout.update()
    layout.write(str(out))
    return f"the rppd at ({body.center().x * layout.dbu:g}, {body.center().y * layout.dbu:g})"


def test_filter_passes(built, capsys):
    status, out = check(capsys, *real(built, "npath_filter"))
    assert status == 0, out
    lines = out.splitlines()
    for line in GM_LINES:
        assert f"npath_filter {line} netlist VSS layout VSS ok" in lines
    assert "npath_filter XRB.XR1_1 P1_C1 BB_IP netlist VSS layout VSS ok" in lines
    assert "npath_filter XRB.XRDUMMY_4 VSS VSS netlist VSS layout VSS ok" in lines
    assert len(lines) == 17 and lines[-1] == "rppd body check passed"


def test_filter_beside_the_cells(built, capsys):
    files = [path for name in ("gm_cell", "npath_filter", "rppd_minimum") for path in real(built, name)]
    status, out = check(capsys, *files)
    assert status == 0, out
    lines = out.splitlines()
    assert lines[0] == "gm_cell XR1 SP SN netlist VSS layout VSS ok"
    assert lines[-2:] == ["rppd_minimum XR1 A B netlist VSS layout VSS ok", "rppd body check passed"]


def test_filter_gm_body_on_vdd_is_wrong(built, tmp_path, capsys):
    planted = filter_netlist(built, tmp_path, (" SP SN VSS rppd ", " SP SN VDD rppd "))
    status, out = check(capsys, real(built, "npath_filter")[0], planted)
    assert status != 0
    lines = out.splitlines()
    for line in GM_LINES:
        assert f"npath_filter {line} netlist VDD layout VSS wrong" in lines
    assert "npath_filter XRB.XR1_1 P1_C1 BB_IP netlist VSS layout VSS ok" in lines
    assert lines[-1] == "rppd body check FAILED"


def test_filter_rb_body_on_local_vdd_is_wrong(built, tmp_path, capsys):
    planted = filter_netlist(built, tmp_path, ("XR1_1 P1_C1 BB_IP VSS ", "XR1_1 P1_C1 BB_IP VDD "))
    status, out = check(capsys, real(built, "npath_filter")[0], planted)
    assert status != 0
    lines = out.splitlines()
    # rb_array has no VDD port, so the netlist puts this body on a net of its own
    assert "npath_filter XRB.XR1_1 P1_C1 BB_IP netlist XRB.VDD layout VSS wrong" in lines
    assert "npath_filter XRB.XR2_1 P2_C1 BB_IP netlist VSS layout VSS ok" in lines


def test_filter_rppd_in_vdd_well_is_wrong(built, tmp_path, capsys):
    gds, spice = real(built, "npath_filter")
    planted = tmp_path / "npath_filter.gds"
    where = vdd_well_over_rppd(gds, planted)
    status, out = check(capsys, planted, spice)
    assert status != 0
    lines = out.splitlines()
    assert (f"npath_filter - ? ? netlist - layout VDD wrong: {where} {GM_GROUP} has its body on VDD, and no netlist "
            f"line of its group does") in lines
    for line in GM_LINES[:2]:
        assert (f"npath_filter {line} netlist VSS layout ? undecided: 2 rppd in the layout and 2 in the netlist "
                f"{GM_GROUP} cannot be paired") in lines
    for line in GM_LINES[2:]:
        assert f"npath_filter {line} netlist VSS layout VSS ok" in lines


def test_filter_body_port_differs_between_gm_cells(built, tmp_path, capsys):
    # the two gm cells of path 1 give their rppd different bodies, which the placement cannot tell apart
    path1 = filter_lines(built, "npath_path1")
    path2 = filter_lines(built, "npath_path2")
    ports = ".subckt gm_cell INP INN OUTP OUTN VBP VBN VDD VSS"
    changes = [(f"{ports}\n", f"{ports} BODY\n"), ("XR1 SP SN VSS rppd", "XR1 SP SN BODY rppd")]
    for lines, bodies in ((path1, {"XGI": "VSS", "XGQ": "VDD"}), (path2, {"XGI": "VSS", "XGQ": "VSS"})):
        changed = "".join(re.sub(r"^(XG[IQ]) (.*) gm_cell$", lambda match: f"{match[1]} {match[2]} "
                                 f"{bodies[match[1]]} gm_cell", line) + "\n" for line in lines.splitlines())
        changes.append((lines, changed))
    planted = filter_netlist(built, tmp_path, *changes)
    status, out = check(capsys, real(built, "npath_filter")[0], planted)
    assert status != 0
    lines = out.splitlines()
    for line, body in zip(GM_LINES[:2], ("VSS", "VDD")):
        assert (f"npath_filter {line} netlist {body} layout ? undecided: 2 rppd in the layout and 2 in the netlist "
                f"{GM_GROUP} cannot be paired") in lines
    for line in GM_LINES[2:]:
        assert f"npath_filter {line} netlist VSS layout VSS ok" in lines


def test_filter_size_one_grid_step_off(built, tmp_path, capsys):
    planted = filter_netlist(built, tmp_path, (" SP SN VSS rppd w=2u ", " SP SN VSS rppd w=2.005u "))
    status, out = check(capsys, real(built, "npath_filter")[0], planted)
    assert status != 0
    assert out.count("has no netlist line") == 4
    assert "undecided: no rppd in npath_path1/gm_cell with w=2.005u l=2.43u in " in out
    assert not any(line.startswith("npath_filter XP") and line.endswith(" ok") for line in out.splitlines())


def test_filter_head_label_missing(built, tmp_path, capsys):
    gds, spice = real(built, "npath_filter")
    library = gdstk.read_gds(gds)
    top = next(cell for cell in library.cells if cell.name == "npath_filter")
    top.remove(*[label for label in top.labels if label.text == "P1_C1"])
    planted = tmp_path / "npath_filter.gds"
    library.write_gds(planted)
    status, out = check(capsys, planted, spice)
    assert status != 0
    lines = out.splitlines()
    assert any(line.startswith("npath_filter XRB.XR1_1 P1_C1 BB_IP netlist VSS layout - undecided: no rppd between "
                               "P1_C1 and BB_IP") for line in lines)
    assert ("npath_filter - ? ? netlist - layout VSS undecided: the rppd at (-6.265, 13.59) in rb_array with "
            "w=4u l=10.67u has no netlist line") in lines


def add_gm_call(built):
    line = next(line for line in filter_lines(built, "npath_path1").splitlines() if line.startswith("XGI "))
    return line, f"{line}\nXGX{line[3:]}"


def drop_gm_call(built):
    line = next(line for line in filter_lines(built, "npath_path1").splitlines() if line.startswith("XGQ "))
    return f"{line}\n", ""


@pytest.mark.parametrize("change, message", [
    (add_gm_call, f"2 rppd in the layout and 3 in the netlist {GM_GROUP} cannot be paired"),
    (drop_gm_call, f"2 rppd in the layout and 1 in the netlist {GM_GROUP} cannot be paired"),
    (lambda built: ("XRDUMMY_4 VSS VSS VSS rppd w=4u l=10.67u b=0\n", ""),
     "4 rppd in the layout and 3 in the netlist between VSS and VSS cannot be paired"),
    (lambda built: ("XRDUMMY_4 VSS VSS VSS rppd w=4u l=10.67u b=0\n", "XRDUMMY_4 VSS VSS VSS rppd w=4u l=10.67u "
                    "b=0\nXRDUMMY_5 VSS VSS VSS rppd w=4u l=10.67u b=0\n"),
     "4 rppd in the layout and 5 in the netlist between VSS and VSS cannot be paired"),
])
def test_filter_unequal_groups(built, tmp_path, capsys, change, message):
    planted = filter_netlist(built, tmp_path, change(built))
    status, out = check(capsys, real(built, "npath_filter")[0], planted)
    assert status != 0
    assert message in out
    assert out.splitlines()[-1] == "rppd body check FAILED"


@pytest.mark.parametrize("changes, message", [
    ([(".subckt gm_cell", ".subckt gm_spare"), (".ends gm_cell", ".ends gm_spare")],
     "XGI calls gm_cell, which is neither a .subckt of the netlist nor a "
                                                "device of the kit"),
    ([("XR1 SP SN VSS rppd", "XLOOP C1 C2 C3 C4 LO1 LO2 LO3 LO4 RF VBP VBN VDD VSS npath_path1\nXR1 SP SN VSS rppd")],
     "the subcircuits call themselves: gm_cell > npath_path1 > gm_cell"),
    ([("XM1 RF LO1 C1 VSS", "XSELF C1 C2 C3 C4 LO1 LO2 LO3 LO4 RF VSS switch_bank\nXM1 RF LO1 C1 VSS")],
     "the subcircuits call themselves: switch_bank > switch_bank"),
    ([("XBIAS IBIAS VBP VBN VDD VSS bias", "XBIAS IBIAS VBP VBN VDD bias")],
     "XBIAS gives 4 nets to bias, which has 5 ports"),
    ([("XBIAS IBIAS VBP VBN VDD VSS bias", "XBIAS IBIAS VBP VBN VDD VSS VSS bias")],
     "XBIAS gives 6 nets to bias, which has 5 ports"),
    ([(".ends npath_filter", ".ends npath_filter\n.subckt spare A\n.ends spare")],
     "2 .subckt are called by no other (npath_filter, spare), so the top is not known"),
    ([(".ends npath_filter", "")], ".subckt npath_filter has no .ends"),
    ([(".ends bias", ".ends bias\n.subckt bias A\n.ends bias")], "a second .subckt bias"),
    ([(".ends bias", "")], "a .subckt inside .subckt bias"),
    ([("XR1 SP SN VSS rppd w=2u l=2.43u b=0", "XR1 SP SN VSS rppd w=2u l= b=0")], "cannot read 'XR1 SP SN VSS"),
    ([("XR1 SP SN VSS rppd w=2u l=2.43u b=0", "XR1 SP SN VSS rppd w=2u b=0")], "an rppd needs w and l"),
    ([("XR1 SP SN VSS rppd", "XR1 SP SN rppd")], "an rppd takes three nets, not 2"),
    ([(".subckt bias IBIAS", "XSTRAY A B C bias\n.subckt bias IBIAS")], "line outside every .subckt"),
])
def test_filter_netlist_undecided(built, tmp_path, capsys, changes, message):
    planted = filter_netlist(built, tmp_path, *changes)
    status, out = check(capsys, real(built, "npath_filter")[0], planted)
    assert status != 0
    assert message in out
    assert " ok" not in out


def test_filter_netlist_against_another_cell(built, capsys):
    status, out = check(capsys, real(built, "gm_cell")[0], real(built, "npath_filter")[1])
    assert status != 0
    assert "no cell npath_filter, the top .subckt of the netlist" in out

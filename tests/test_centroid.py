import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from birch_lattice import tech
from birch_lattice.checks import centroid
from birch_lattice.layout import write_gds
from birch_lattice.primitives.capacitor_array import capacitor_array
from birch_lattice.primitives.matched import common_centroid_pair, interdigitated_mirror

SOURCE = Path(__file__).parents[1] / "src"

# MOS row: fingers on a 1 um pitch across one Activ strip 1 um wide
FINGER_LENGTH = 0.2
FINGER_PITCH = 1.0
ROW_WIDTH = 1.0

# MIM grid: 2 um units on a 3 um pitch over one Metal5 sheet on VSS
UNIT = 2.0
UNIT_PITCH = 3.0

PAIR_GATES = ["VSS", "GA", "GA", "GB", "GB", "GB", "GB", "GA", "GA", "VSS"]
PAIR_DIFFUSIONS = ["S", "S", "DA", "S", "DB", "S", "DB", "S", "DA", "S", "S"]
PAIR_A = [1, 2, 7, 8]
PAIR_DUMMIES = [0, 9]
GROUP_A = "nmos gate GA, drain-source DA S"
GROUP_B = "nmos gate GB, drain-source DB S"


def run_module(*arguments):
    environment = {**os.environ, "PYTHONPATH": str(SOURCE)}
    return subprocess.run([sys.executable, "-m", *map(str, arguments)], capture_output=True, text=True,
                          env=environment)


def check(capsys, *files):
    status = centroid.main([str(path) for path in files])
    return status, capsys.readouterr().out


def written(tmp_path, *cells):
    path = tmp_path / f"{cells[0].name}.gds"
    library = gdstk.Library("centroid_case", unit=1e-6, precision=1e-9)
    library.add(*cells)
    library.write_gds(path)
    return path


def shape(cell, name, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=tech.layer(name).number, datatype=tech.DRAWING))


def text(cell, net, name, x, y):
    cell.add(gdstk.Label(net, (x, y), layer=tech.layer(name).number, texttype=tech.TEXT))


# drawn cases

def mos_row(name, gates, diffusions, shifts=None):
    """A row of fingers with their gate nets, and the diffusion nets between and beside them.

    Each finger may be moved along the row by its shift in nm. Every gate and
    diffusion has its own Cont, Metal1 pad and label.
    """
    assert len(diffusions) == len(gates) + 1
    shifts = shifts or {}
    cell = gdstk.Cell(name)
    left = [index * FINGER_PITCH + shifts.get(index, 0) / 1000 for index in range(len(gates))]
    start, end = left[0] - 0.5, left[-1] + FINGER_LENGTH + 0.5
    shape(cell, "Activ", start, 0, end, ROW_WIDTH)

    for x, gate in zip(left, gates):
        shape(cell, "GatPoly", x, -0.2, x + FINGER_LENGTH, ROW_WIDTH + 0.6)
        shape(cell, "Cont", x + 0.02, ROW_WIDTH + 0.3, x + 0.18, ROW_WIDTH + 0.46)
        shape(cell, "Metal1", x, ROW_WIDTH + 0.25, x + FINGER_LENGTH, ROW_WIDTH + 0.5)
        text(cell, gate, "Metal1", x + FINGER_LENGTH / 2, ROW_WIDTH + 0.375)

    edges = [start] + [x for x in left for x in (x, x + FINGER_LENGTH)] + [end]
    for net, low, high in zip(diffusions, edges[::2], edges[1::2]):
        middle = round((low + high) / 2, 3)
        shape(cell, "Cont", middle - 0.08, 0.42, middle + 0.08, 0.58)
        shape(cell, "Metal1", middle - 0.1, 0.2, middle + 0.1, 0.8)
        text(cell, net, "Metal1", middle, 0.5)
    return cell


def pair_row(name="pair", a_shift=0, dummy_shift=0):
    shifts = {index: a_shift for index in PAIR_A}
    shifts.update({index: dummy_shift for index in PAIR_DUMMIES})
    return mos_row(name, PAIR_GATES, PAIR_DIFFUSIONS, shifts)


def mim_unit(cell, points, top, vmim=True, plate=True, labels=None):
    """One MIM polygon with a Vmim and a TopMetal1 plate about its first point plus (0.5, 0.5)."""
    cell.add(gdstk.Polygon(points, layer=tech.layer("MIM").number, datatype=tech.DRAWING))
    x, y = points[0][0] + 0.5, points[0][1] + 0.5
    if vmim:
        shape(cell, "Vmim", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    if plate:
        shape(cell, "TopMetal1", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    for label in (top,) if labels is None else labels:
        text(cell, label, "TopMetal1", x, y)


def square(x, y, side=UNIT):
    return [(x, y), (x + side, y), (x + side, y + side), (x, y + side)]


def mim_cell(name, tops, shifts=None, **special):
    """A grid of MIM units from rows of top nets, bottom row first, over a VSS Metal5 sheet.

    A unit can be moved by its group's (or "dummy") shift in nm along x, and
    `special` gives mim_unit options for the unit at "column,row".
    """
    shifts = shifts or {}
    cell = gdstk.Cell(name)
    for row, nets in enumerate(tops):
        for column, top in enumerate(nets):
            group = "dummy" if top == "VSS" else top
            x = column * UNIT_PITCH + shifts.get(group, 0) / 1000
            mim_unit(cell, square(x, row * UNIT_PITCH), top, **special.get(f"{column},{row}", {}))
    width = max(len(nets) for nets in tops) * UNIT_PITCH
    shape(cell, "Metal5", -1, -1, width, len(tops) * UNIT_PITCH)
    text(cell, "VSS", "Metal5", -0.5, -0.5)
    return cell


GRID = [["VSS", "VSS", "VSS", "VSS"],
        ["VSS", "A", "B", "VSS"],
        ["VSS", "B", "A", "VSS"],
        ["VSS", "VSS", "VSS", "VSS"]]


def hand_cell():
    """Units of unequal area and an L-shaped dummy, whose centroids are worked out by hand in the test."""
    cell = gdstk.Cell("hand")
    mim_unit(cell, square(0, 0), "A")
    mim_unit(cell, [(4, 0), (6, 0), (6, 1), (4, 1)], "A")
    mim_unit(cell, square(-3, -2), "B")
    mim_unit(cell, square(8, 8, 1), "VSS")
    mim_unit(cell, [(0, 10), (3, 10), (3, 11), (1, 11), (1, 13), (0, 13)], "VSS")
    shape(cell, "Metal5", -4, -3, 10, 14)
    text(cell, "VSS", "Metal5", -3.5, -2.5)
    return cell


def verdict(out, name):
    return [line for line in out.splitlines() if line.startswith(f"{name}: largest distance")]


def fail_lines(out, name):
    return [line for line in out.splitlines() if line.startswith(f"{name}: FAIL")]


# centred cells

def test_centred_pair_row_passes(tmp_path, capsys):
    status, out = check(capsys, written(tmp_path, pair_row()))
    assert status == 0, out
    assert out.splitlines() == [
        f"pair: group {GROUP_A}, 4 devices, area 0.8 um2, centroid (4.6000, 0.5000) um",
        f"pair: group {GROUP_B}, 4 devices, area 0.8 um2, centroid (4.6000, 0.5000) um",
        "pair: dummies, 2 devices, area 0.4 um2, centroid (4.6000, 0.5000) um",
        f"pair: largest distance 0.0 nm between {GROUP_A} and {GROUP_B}, dummies 0.0 nm from the matched devices, "
        "limit 5 nm: ok",
        "centroid check passed",
    ]


def test_centred_mim_grid_passes(tmp_path, capsys):
    status, out = check(capsys, written(tmp_path, mim_cell("grid", GRID)))
    assert status == 0, out
    lines = out.splitlines()
    assert "grid: group top A, 2 devices, area 8 um2, centroid (5.5000, 5.5000) um" in lines
    assert "grid: group top B, 2 devices, area 8 um2, centroid (5.5000, 5.5000) um" in lines
    assert "grid: dummies, 12 devices, area 48 um2, centroid (5.5000, 5.5000) um" in lines
    assert verdict(out, "grid")[0].endswith(": ok")


def test_command_line(tmp_path):
    result = run_module("birch_lattice.checks.centroid", written(tmp_path, pair_row()))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "centroid check passed"


def test_usage_error():
    with pytest.raises(SystemExit) as stop:
        centroid.main([])
    assert stop.value.code == 2


# limits

@pytest.mark.parametrize("shift, passes", [(5, True), (6, False), (10, False)])
def test_group_offset(tmp_path, capsys, shift, passes):
    status, out = check(capsys, written(tmp_path, pair_row(a_shift=shift)))
    assert (status == 0) is passes, out
    line = verdict(out, "pair")[0]
    assert f"largest distance {shift:.1f} nm between {GROUP_A} and {GROUP_B}" in line
    assert f"dummies {shift / 2:.1f} nm from the matched devices" in line
    failed = fail_lines(out, "pair")
    if passes:
        assert line.endswith(": ok") and not failed
    else:
        assert line.endswith(": FAIL")
        assert failed == [f"pair: FAIL largest distance {shift:.1f} nm between {GROUP_A} and {GROUP_B}, "
                          "over the 5 nm limit"]
        assert out.splitlines()[-1] == "centroid check FAILED"


@pytest.mark.parametrize("shift, passes", [(5, True), (6, False), (10, False)])
def test_dummy_offset(tmp_path, capsys, shift, passes):
    status, out = check(capsys, written(tmp_path, pair_row(dummy_shift=shift)))
    assert (status == 0) is passes, out
    line = verdict(out, "pair")[0]
    assert "largest distance 0.0 nm" in line
    assert f"dummies {shift:.1f} nm from the matched devices" in line
    failed = fail_lines(out, "pair")
    if passes:
        assert line.endswith(": ok") and not failed
    else:
        assert failed == [f"pair: FAIL dummies {shift:.1f} nm from the matched devices, over the 5 nm limit"]


@pytest.mark.parametrize("shift, passes", [(5, True), (6, False), (10, False)])
def test_mim_group_offset(tmp_path, capsys, shift, passes):
    status, out = check(capsys, written(tmp_path, mim_cell("grid", GRID, {"A": shift})))
    assert (status == 0) is passes, out
    assert f"largest distance {shift:.1f} nm between top A and top B" in verdict(out, "grid")[0]


@pytest.mark.parametrize("shift, passes", [(5, True), (6, False), (10, False)])
def test_mim_dummy_offset(tmp_path, capsys, shift, passes):
    status, out = check(capsys, written(tmp_path, mim_cell("grid", GRID, {"dummy": shift})))
    assert (status == 0) is passes, out
    assert f"dummies {shift:.1f} nm from the matched devices" in verdict(out, "grid")[0]
    assert bool(fail_lines(out, "grid")) is not passes


def test_off_centre_dummies_fail_with_centred_groups(tmp_path, capsys):
    # the top dummy row left out, the matched core untouched
    tops = [["VSS", "VSS", "VSS", "VSS"], ["VSS", "A", "B", "VSS"], ["VSS", "B", "A", "VSS"]]
    status, out = check(capsys, written(tmp_path, mim_cell("lopsided", tops)))
    assert status != 0
    line = verdict(out, "lopsided")[0]
    assert "largest distance 0.0 nm between top A and top B" in line
    assert fail_lines(out, "lopsided") == [
        "lopsided: FAIL dummies 2250.0 nm from the matched devices, over the 5 nm limit"]


# both orders

def test_a_left_of_b_and_b_left_of_a(tmp_path, capsys):
    gates = ["VSS", "GA", "GA", "GB", "GB", "VSS"]
    diffusions = ["S", "S", "DA", "S", "DB", "S", "S"]
    swapped = {"GA": "GB", "GB": "GA", "DA": "DB", "DB": "DA"}
    left = mos_row("left", gates, diffusions)
    right = mos_row("right", [swapped.get(net, net) for net in gates],
                    [swapped.get(net, net) for net in diffusions])
    status, out = check(capsys, written(tmp_path, left), written(tmp_path, right))
    assert status != 0
    for name in ("left", "right"):
        assert fail_lines(out, name) == [
            f"{name}: FAIL largest distance 2000.0 nm between {GROUP_A} and {GROUP_B}, over the 5 nm limit"]


@pytest.mark.parametrize("shifts, pair, largest", [
    ({"A": 0, "B": 10, "C": 4}, ("top A", "top B"), 10.0),
    ({"A": 4, "B": 0, "C": 10}, ("top B", "top C"), 10.0),
    ({"A": 0, "B": 3, "C": 5}, ("top A", "top C"), 5.0),
    ({"A": 5, "B": 3, "C": 0}, ("top A", "top C"), 5.0),
])
def test_largest_pair_of_three_groups(tmp_path, capsys, shifts, pair, largest):
    tops = [["VSS", "C", "B", "A", "A", "B", "C", "VSS"]]
    status, out = check(capsys, written(tmp_path, mim_cell("three", tops, shifts)))
    assert (status == 0) is (largest <= 5), out
    assert f"largest distance {largest:.1f} nm between {pair[0]} and {pair[1]}," in verdict(out, "three")[0]


# grouping

def test_pair_row_devices(tmp_path):
    found = centroid.devices(written(tmp_path, pair_row()))
    assert [device.group for device in found] == [
        "dummy", GROUP_A, GROUP_A, GROUP_B, GROUP_B, GROUP_B, GROUP_B, GROUP_A, GROUP_A, "dummy"]
    assert [device.nets for device in found[:4]] == [
        ("VSS", "S", "S"), ("GA", "DA", "S"), ("GA", "DA", "S"), ("GB", "DB", "S")]
    assert {device.kind for device in found} == {"nmos"}
    assert [device.x for device in found] == pytest.approx([index + 0.1 for index in range(10)], abs=1e-9)
    assert [device.area for device in found] == pytest.approx([0.2] * 10, abs=1e-9)


def test_rppd_body_does_not_join_its_heads(tmp_path, capsys):
    # an rppd below the row from the DA diffusion at x = 1.6 to the S diffusion at x = 2.6
    cell = pair_row("resistor")
    shape(cell, "GatPoly", 1.5, -1.5, 2.7, -1.2)
    shape(cell, "PolyRes", 1.8, -1.6, 2.4, -1.1)
    for x in (1.6, 2.6):
        shape(cell, "Cont", x - 0.08, -1.43, x + 0.08, -1.27)
        shape(cell, "Metal1", x - 0.1, -1.45, x + 0.1, 0.3)
    status, out = check(capsys, written(tmp_path, cell))
    assert status == 0, out
    assert f"resistor: group {GROUP_A}, 4 devices, area 0.8 um2, centroid (4.6000, 0.5000) um" in out.splitlines()


def test_mirror_row_groups(tmp_path, capsys):
    gates = ["S", "G", "G", "G", "G", "G", "G", "G", "G", "S"]
    diffusions = ["S", "S", "DA", "S", "DB", "S", "DB", "S", "DA", "S", "S"]
    path = written(tmp_path, mos_row("mirror", gates, diffusions))
    first, second = "nmos gate G, drain-source DA S", "nmos gate G, drain-source DB S"
    assert [device.group for device in centroid.devices(path)] == [
        "dummy", first, first, second, second, second, second, first, first, "dummy"]
    status, out = check(capsys, path)
    assert status == 0, out
    assert f"mirror: group {first}, 4 devices, area 0.8 um2, centroid (4.6000, 0.5000) um" in out.splitlines()
    assert f"mirror: group {second}, 4 devices, area 0.8 um2, centroid (4.6000, 0.5000) um" in out.splitlines()


def test_mim_grid_devices(tmp_path):
    found = centroid.devices(written(tmp_path, mim_cell("grid", GRID)))
    rows = [[device.group for device in found[row * 4:row * 4 + 4]] for row in range(4)]
    assert rows == [["dummy"] * 4, ["dummy", "top A", "top B", "dummy"], ["dummy", "top B", "top A", "dummy"],
                    ["dummy"] * 4]
    assert {device.kind for device in found} == {"mim"}
    assert found[5].nets == ("A", "VSS")
    assert (found[5].x, found[5].y, found[5].area) == pytest.approx((4.0, 4.0, 4.0), abs=1e-9)


def test_mim_top_over_two_bottoms_gets_two_names(tmp_path):
    cell = mim_cell("split", [["VSS", "A", "B", "A", "VSS"]])
    shape(cell, "Metal5", 0, 5, 15, 8)
    text(cell, "VREF", "Metal5", 0.5, 7.5)
    for x in (3.0, 9.0):
        mim_unit(cell, square(x, 5.5), "A")
    groups = {device.group for device in centroid.devices(written(tmp_path, cell))}
    assert groups == {"dummy", "top A, bottom VSS", "top A, bottom VREF", "top B"}


def test_devices_of_a_named_cell(tmp_path):
    pair = pair_row()
    holder = gdstk.Cell("holder")
    holder.add(gdstk.Reference(pair, (10, 0)))
    path = written(tmp_path, holder, pair)
    assert [device.x for device in centroid.devices(path, "pair")][:2] == pytest.approx([0.1, 1.1], abs=1e-9)
    assert [device.x for device in centroid.devices(path)][:2] == pytest.approx([10.1, 11.1], abs=1e-9)
    with pytest.raises(centroid.Undecided, match="no cell absent"):
        centroid.devices(path, "absent")


# figures by hand

def test_figures_by_hand(tmp_path, capsys):
    # A: 4 um2 at (1, 1) and 2 um2 at (5, 0.5), so (14/6, 5/6). B: 4 um2 at (-2, -1).
    # dummies: 1 um2 at (8.5, 8.5) and the L of 3 um2 at (1.5, 10.5) and 2 um2 at (0.5, 12), so (14/6, 64/6).
    # matched: 10 um2 at (0.6, 0.1). A to B: hypot(13/3, 11/6) = 4.70520 um.
    # dummies to matched: hypot(26/15, 317/30) = 10.70789 um.
    status, out = check(capsys, written(tmp_path, hand_cell()))
    assert status != 0
    assert out.splitlines() == [
        "hand: group top A, 2 devices, area 6 um2, centroid (2.3333, 0.8333) um",
        "hand: group top B, 1 devices, area 4 um2, centroid (-2.0000, -1.0000) um",
        "hand: dummies, 2 devices, area 6 um2, centroid (2.3333, 10.6667) um",
        "hand: largest distance 4705.2 nm between top A and top B, dummies 10707.9 nm from the matched devices, "
        "limit 5 nm: FAIL",
        "hand: FAIL largest distance 4705.2 nm between top A and top B, over the 5 nm limit",
        "hand: FAIL dummies 10707.9 nm from the matched devices, over the 5 nm limit",
        "centroid check FAILED",
    ]


def test_l_shaped_unit_by_hand(tmp_path):
    found = centroid.devices(written(tmp_path, hand_cell()))
    shaped = next(device for device in found if device.area == pytest.approx(5.0))
    assert (shaped.x, shaped.y) == pytest.approx((1.1, 11.1), abs=1e-9)
    assert shaped.group == "dummy"


def test_frame_with_hole_by_hand(tmp_path):
    # four MIM rectangles merge into a 4 um square with a 1 um hole off its centre: 16 um2 at (2, 2) less
    # 1 um2 at (1.5, 1.5) is 15 um2 at (30.5/15, 30.5/15)
    cell = mim_cell("frame", GRID)
    for x0, y0, x1, y1 in ((20, 0, 24, 1), (20, 2, 24, 4), (20, 1, 21, 2), (22, 1, 24, 2)):
        shape(cell, "MIM", x0, y0, x1, y1)
    shape(cell, "Vmim", 20.3, 0.3, 20.7, 0.7)
    shape(cell, "TopMetal1", 20.1, 0.1, 20.9, 0.9)
    text(cell, "VSS", "TopMetal1", 20.5, 0.5)
    shape(cell, "Metal5", 19, -1, 25, 5)
    text(cell, "VSS", "Metal5", 24.5, 4.5)
    frame = next(device for device in centroid.devices(written(tmp_path, cell)) if device.x > 15)
    assert frame.area == pytest.approx(15.0, abs=1e-9)
    assert (frame.x, frame.y) == pytest.approx((20 + 30.5 / 15, 30.5 / 15), abs=1e-9)


# what cannot be decided

def undecided(out, name):
    return [line for line in out.splitlines() if line.startswith(f"{name}: undecided: ")]


def test_missing_gds(tmp_path, capsys):
    path = tmp_path / "none.gds"
    status, out = check(capsys, path)
    assert status == 1
    assert out.splitlines() == [f"{path}: undecided: no such file", "centroid check FAILED"]


@pytest.mark.parametrize("content", [b"not a stream file", b""])
def test_garbled_gds(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    status, out = check(capsys, path)
    assert status == 1
    assert out.startswith(f"{path}: undecided: cannot read it as GDS")
    assert out.splitlines()[-1] == "centroid check FAILED"


def test_truncated_gds(tmp_path, capsys):
    whole = written(tmp_path, pair_row()).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    status, out = check(capsys, path)
    assert status == 1
    assert "undecided: cannot read it as GDS" in out


def test_two_top_cells(tmp_path, capsys):
    path = written(tmp_path, pair_row(), mim_cell("grid", GRID))
    status, out = check(capsys, path)
    assert status == 1
    assert f"{path}: undecided: 2 top cells, not one" in out.splitlines()


def test_one_bad_cell_fails_the_run(tmp_path, capsys):
    status, out = check(capsys, written(tmp_path, pair_row()), tmp_path / "none.gds")
    assert status == 1
    assert verdict(out, "pair")[0].endswith(": ok")
    assert out.splitlines()[-1] == "centroid check FAILED"


def test_no_labels(tmp_path, capsys):
    cell = mim_cell("bare", GRID)
    cell.remove(*cell.labels)
    status, out = check(capsys, written(tmp_path, cell))
    assert status == 1
    assert undecided(out, "bare") == ["bare: undecided: no labels on any metal, so no net has a name"]


def test_unlabelled_plate(tmp_path, capsys):
    cell = mim_cell("unlabelled", GRID, **{"2,1": dict(labels=())})
    status, out = check(capsys, written(tmp_path, cell))
    assert status == 1
    assert undecided(out, "unlabelled") == [
        "unlabelled: undecided: the top plate of the MIM at (7.0000, 4.0000) um is on no labelled net"]


def test_plate_joining_two_labels(tmp_path, capsys):
    cell = mim_cell("joined", GRID, **{"1,2": dict(labels=("B", "C"))})
    status, out = check(capsys, written(tmp_path, cell))
    assert status == 1
    assert undecided(out, "joined") == [
        "joined: undecided: the top plate of the MIM at (4.0000, 7.0000) um is on a net that joins the labels B, C"]


@pytest.mark.parametrize("options, reason", [
    (dict(vmim=False), "has no Vmim over it"),
    (dict(plate=False), "has no TopMetal1 over its Vmim"),
])
def test_mim_without_top_connection(tmp_path, capsys, options, reason):
    status, out = check(capsys, written(tmp_path, mim_cell("open", GRID, **{"1,1": options})))
    assert status == 1
    assert undecided(out, "open") == [f"open: undecided: the MIM at (4.0000, 4.0000) um {reason}"]


def test_mim_without_metal5(tmp_path, capsys):
    cell = mim_cell("floating", GRID)
    mim_unit(cell, square(20, 0), "A")
    status, out = check(capsys, written(tmp_path, cell))
    assert status == 1
    assert undecided(out, "floating") == ["floating: undecided: the MIM at (21.0000, 1.0000) um has no Metal5 under it"]


def test_mim_over_two_bottom_nets(tmp_path, capsys):
    cell = mim_cell("straddle", GRID)
    mim_unit(cell, square(20, 0), "A")
    shape(cell, "Metal5", 19, -1, 21, 3)
    shape(cell, "Metal5", 21.5, -1, 23, 3)
    text(cell, "VSS", "Metal5", 19.5, 2.5)
    text(cell, "VREF", "Metal5", 22.5, 2.5)
    status, out = check(capsys, written(tmp_path, cell))
    assert status == 1
    assert undecided(out, "straddle") == [
        "straddle: undecided: the Metal5 under the MIM at (21.0000, 1.0000) um touches the nets VREF, VSS"]


def test_unlabelled_gate(tmp_path, capsys):
    cell = pair_row("gateless")
    cell.remove(*[label for label in cell.labels if label.text == "GB"][:1])
    status, out = check(capsys, written(tmp_path, cell))
    assert status == 1
    assert undecided(out, "gateless") == [
        "gateless: undecided: the gate of the MOS finger at (3.1000, 0.5000) um is on no labelled net"]


def test_unlabelled_diffusion(tmp_path, capsys):
    cell = pair_row("open_drain")
    cell.remove(*[label for label in cell.labels if label.text == "DB"][:1])
    status, out = check(capsys, written(tmp_path, cell))
    assert status == 1
    assert undecided(out, "open_drain") == [
        "open_drain: undecided: a diffusion of the MOS finger at (3.1000, 0.5000) um is on no labelled net"]


def test_finger_with_one_diffusion(tmp_path, capsys):
    cell = pair_row("edge")
    shape(cell, "GatPoly", 9.5, -0.2, 10.0, ROW_WIDTH + 0.2)
    status, out = check(capsys, written(tmp_path, cell))
    assert status == 1
    assert undecided(out, "edge") == [
        "edge: undecided: the MOS finger at (9.6000, 0.5000) um has 1 diffusion neighbours, not two"]


def test_one_matched_group(tmp_path, capsys):
    gates = ["VSS", "G", "G", "VSS"]
    diffusions = ["S", "S", "D", "S", "S"]
    status, out = check(capsys, written(tmp_path, mos_row("single", gates, diffusions)))
    assert status == 1
    assert out.splitlines() == [
        "single: group nmos gate G, drain-source D S, 2 devices, area 0.4 um2, centroid (1.6000, 0.5000) um",
        "single: dummies, 2 devices, area 0.4 um2, centroid (1.6000, 0.5000) um",
        "single: undecided: 1 matched groups, a centroid needs two or more",
        "centroid check FAILED",
    ]


def test_no_devices(tmp_path, capsys):
    cell = gdstk.Cell("empty")
    shape(cell, "Metal1", 0, 0, 1, 1)
    text(cell, "VSS", "Metal1", 0.5, 0.5)
    status, out = check(capsys, written(tmp_path, cell))
    assert status == 1
    assert undecided(out, "empty") == ["empty: undecided: 0 matched groups, a centroid needs two or more"]


def test_no_dummies(tmp_path, capsys):
    status, out = check(capsys, written(tmp_path, mim_cell("bare_core", [["A", "B"], ["B", "A"]])))
    assert status == 1
    assert undecided(out, "bare_core") == ["bare_core: undecided: no dummies"]
    assert not verdict(out, "bare_core")


def test_devices_raises_undecided(tmp_path):
    with pytest.raises(centroid.Undecided, match="no such file"):
        centroid.devices(tmp_path / "none.gds")
    cell = mim_cell("unlabelled", GRID, **{"2,1": dict(labels=())})
    with pytest.raises(centroid.Undecided, match=r"^unlabelled: the top plate .* no labelled net"):
        centroid.devices(written(tmp_path, cell))


# device kinds

def test_nmos_and_pmos_on_the_same_nets_are_two_groups(tmp_path, capsys):
    gates = ["VSS", "G", "G", "VSS"]
    diffusions = ["S", "S", "D", "S", "S"]
    upper = mos_row("upper", gates, diffusions)
    cell = mos_row("mixed", gates, diffusions)
    cell.add(gdstk.Reference(upper, (0, 5)))
    shape(cell, "NWell", -1, 4, 5, 7)
    shape(cell, "pSD", -0.8, 4.2, 4.8, 6.8)
    path = written(tmp_path, cell, upper)
    found = centroid.devices(path)
    assert [(device.kind, device.group) for device in found if device.group != "dummy"] == [
        ("nmos", "nmos gate G, drain-source D S"), ("nmos", "nmos gate G, drain-source D S"),
        ("pmos", "pmos gate G, drain-source D S"), ("pmos", "pmos gate G, drain-source D S")]
    status, out = check(capsys, path)
    assert status == 1
    assert fail_lines(out, "mixed") == [
        "mixed: FAIL largest distance 5000.0 nm between nmos gate G, drain-source D S and "
        "pmos gate G, drain-source D S, over the 5 nm limit"]


def test_nmos_finger_under_nwell_reads_as_pmos(tmp_path, capsys):
    # the well decides, so a stray NWell over an NMOS finger splits it from its group
    cell = pair_row("stray_well")
    shape(cell, "NWell", 0.9, -0.1, 1.3, 1.1)
    path = written(tmp_path, cell)
    found = centroid.devices(path)
    assert (found[1].kind, found[1].group) == ("pmos", "pmos gate GA, drain-source DA S")
    assert [device.kind for device in found].count("pmos") == 1
    status, out = check(capsys, path)
    assert status == 1
    assert "stray_well: group pmos gate GA, drain-source DA S, 1 devices, area 0.2 um2, centroid (1.1000, 0.5000) um" \
        in out.splitlines()


def test_psd_without_nwell_stays_nmos(tmp_path):
    cell = pair_row("implant")
    shape(cell, "pSD", -1, -0.5, 11, 1.5)
    assert {device.kind for device in centroid.devices(written(tmp_path, cell))} == {"nmos"}


def test_finger_partly_under_nwell(tmp_path, capsys):
    cell = pair_row("half_well")
    shape(cell, "NWell", 1.1, -0.1, 1.5, 1.1)
    status, out = check(capsys, written(tmp_path, cell))
    assert status == 1
    assert undecided(out, "half_well") == [
        "half_well: undecided: the MOS finger at (1.1000, 0.5000) um is partly under NWell"]


# cells of a block

def primitives():
    return [common_centroid_pair("pair", "nmos", 1.0, 0.13, 8),
            interdigitated_mirror("mirror", "pmos", 2.0, 0.5, 4, 1),
            capacitor_array("array", 7.4, [("A", "B")], 4)]


def block_file(tmp_path, parts, name="block"):
    """The parts side by side in one top cell, the first of them placed twice."""
    top = gdstk.Cell(name)
    x = 0
    for part in parts + parts[:1]:
        (x0, y0), (x1, y1) = part.bounding_box()
        top.add(gdstk.Reference(part, (x - x0, -y0)))
        x += x1 - x0 + 10
    path = tmp_path / f"{name}.gds"
    write_gds(path, top)
    return path


def moved(part, tmp_path, shift):
    """A copy of the part under its own name, with its leftmost matched finger or unit moved along x by `shift` um."""
    path = tmp_path / f"{part.name}_alone.gds"
    write_gds(path, part)
    target = next(device for device in sorted(centroid.devices(path), key=lambda device: device.x)
                  if device.group != centroid.DUMMY)
    copy = part.copy(part.name)
    poly = tech.layer("GatPoly").number
    here = [polygon for polygon in copy.polygons if polygon.layer == poly and polygon.contain(target.x, target.y)]
    if not here:
        here = [reference for reference in copy.references
                if gdstk.inside([(target.x, target.y)], reference.get_polygons())[0]]
    assert len(here) == 1
    if isinstance(here[0], gdstk.Reference):
        here[0].origin = (here[0].origin[0] + shift, here[0].origin[1])
    else:
        here[0].translate(shift, 0)
    return copy


def test_primitives_pass_alone_and_fail_pooled(tmp_path, capsys):
    path = block_file(tmp_path, [part.layout for part in primitives()])
    status, out = check(capsys, path)
    assert status == 1
    assert fail_lines(out, "block")

    status = centroid.main(["--each", str(path)])
    out = capsys.readouterr().out
    assert status == 0, out
    assert [line.split(":")[0] for line in out.splitlines() if ": largest distance" in line] == [
        "array", "mirror", "pair"]
    assert out.splitlines()[-1] == "centroid check passed"

    status = centroid.main(["--cell", "pair", "--cell", "mirror", "--cell", "array", str(path)])
    out = capsys.readouterr().out
    assert status == 0, out
    for name in ("pair", "mirror", "array"):
        assert verdict(out, name)[0].endswith(": ok")


@pytest.mark.parametrize("index, name, shift, groups, dummies", [
    # one of 8 fingers or one of 4 units, 0.05 um to the right
    (0, "pair", 0.05, 6.25, 3.125),
    (1, "mirror", 0.05, 6.25, 3.125),
    (2, "array", 0.05, 12.5, 6.25),
])
def test_moved_unit_fails_its_own_cell(tmp_path, capsys, index, name, shift, groups, dummies):
    parts = [part.layout for part in primitives()]
    parts[index] = moved(parts[index], tmp_path, shift)
    path = block_file(tmp_path, parts)
    for arguments in (["--each"], ["--cell", "pair", "--cell", "mirror", "--cell", "array"]):
        status = centroid.main([*arguments, str(path)])
        out = capsys.readouterr().out
        assert status == 1, out
        line = verdict(out, name)[0]
        assert f"largest distance {groups:.1f} nm" in line and f"dummies {dummies:.1f} nm" in line
        assert line.endswith(": FAIL") and fail_lines(out, name)
        for other in {"pair", "mirror", "array"} - {name}:
            assert verdict(out, other)[0].endswith(": ok") and not fail_lines(out, other)


def test_check_of_a_named_cell(tmp_path):
    path = block_file(tmp_path, [part.layout for part in primitives()])
    report, passed = centroid.check(path, cell="mirror")
    assert passed, report
    assert report[-1].startswith("mirror: largest distance 0.0 nm between pmos gate G, drain-source DA S and ")
    report, passed = centroid.check(path, cell="absent")
    assert not passed
    assert report == [f"{path}: undecided: no cell absent"]


def test_named_cell_beside_another_top_cell(tmp_path, capsys):
    path = written(tmp_path, pair_row(), mim_cell("grid", GRID))
    status = centroid.main(["--cell", "grid", str(path)])
    out = capsys.readouterr().out
    assert status == 0, out
    assert verdict(out, "grid")[0].endswith(": ok")


def test_named_cell_missing_from_one_file(tmp_path, capsys):
    first = tmp_path / "first"
    second = tmp_path / "second"
    first.mkdir()
    second.mkdir()
    holding = written(first, pair_row())
    lacking = written(second, mim_cell("grid", GRID))
    status = centroid.main(["--cell", "pair", str(holding), str(lacking), str(tmp_path / "none.gds")])
    out = capsys.readouterr().out
    assert status == 1
    assert verdict(out, "pair")[0].endswith(": ok")
    assert f"{lacking}: undecided: no cell pair" in out.splitlines()
    assert f"{tmp_path / 'none.gds'}: undecided: no such file" in out.splitlines()
    assert out.splitlines()[-1] == "centroid check FAILED"


def test_each_with_devices_in_the_top_cell(tmp_path, capsys):
    grid = mim_cell("grid", GRID)
    top = pair_row("own")
    top.add(gdstk.Reference(grid, (0, 20)))
    status = centroid.main(["--each", str(written(tmp_path, top, grid))])
    out = capsys.readouterr().out
    assert status == 1
    assert undecided(out, "own") == [
        "own: undecided: the top cell draws MOS fingers or MIM units outside its placed cells"]
    assert verdict(out, "grid")[0].endswith(": ok")


def test_each_with_no_placed_devices(tmp_path, capsys):
    filler = gdstk.Cell("filler")
    shape(filler, "Metal1", 0, 0, 1, 1)
    top = gdstk.Cell("empty_block")
    top.add(gdstk.Reference(filler))
    status = centroid.main(["--each", str(written(tmp_path, top, filler))])
    out = capsys.readouterr().out
    assert status == 1
    assert undecided(out, "empty_block") == [
        "empty_block: undecided: the top cell places no cell with MOS fingers or MIM units"]


def test_each_needs_one_top_cell(tmp_path, capsys):
    path = written(tmp_path, pair_row(), mim_cell("grid", GRID))
    status = centroid.main(["--each", str(path)])
    out = capsys.readouterr().out
    assert status == 1
    assert out.splitlines() == [f"{path}: undecided: 2 top cells, not one", "centroid check FAILED"]


def test_undecided_placed_cell_fails_each(tmp_path, capsys):
    bare = mim_cell("bare", GRID)
    bare.remove(*bare.labels)
    grid = mim_cell("grid", GRID)
    top = gdstk.Cell("holder")
    top.add(gdstk.Reference(bare), gdstk.Reference(grid, (20, 0)))
    status = centroid.main(["--each", str(written(tmp_path, top, bare, grid))])
    out = capsys.readouterr().out
    assert status == 1
    assert undecided(out, "bare") == ["bare: undecided: no labels on any metal, so no net has a name"]
    assert verdict(out, "grid")[0].endswith(": ok")


@pytest.mark.parametrize("arguments", [
    ["--each", "--cell", "pair", "x.gds"],
    ["--bench", "build/gds", "x.gds"],
    ["--cell", "pair"],
])
def test_mode_usage_errors(arguments):
    with pytest.raises(SystemExit) as stop:
        centroid.main(arguments)
    assert stop.value.code == 2


# the signoff bench

FIGURE_LINE = re.compile(r"^\s*[A-Za-z_]\w*\s*=")


def netlist(tmp_path, *names, text=None):
    path = tmp_path / "cells.spice"
    lines = ["* cells of the bench"]
    for name in names:
        lines += [f".subckt {name} A B VSS", "C1 A B 1f", ".ends"]
    path.write_text(text if text is not None else "\n".join(lines) + "\n")
    return path


def folder_of(tmp_path, *cells):
    folder = tmp_path / "gds"
    folder.mkdir(exist_ok=True)
    for cell in cells:
        written(folder, cell)
    return folder


def bench(capsys, monkeypatch, folder, spice):
    if spice is None:
        monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_NETLIST", str(spice))
    status = centroid.main(["--bench", str(folder)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(out):
    lines = [line for line in out.splitlines() if FIGURE_LINE.match(line)]
    assert all(line.startswith("distance_nm = ") for line in lines), lines
    return [float(line.split("=")[1]) for line in lines]


def test_bench_prints_a_figure_for_each_cell(tmp_path, capsys, monkeypatch):
    folder = folder_of(tmp_path, pair_row(), mim_cell("grid", GRID))
    status, out, _ = bench(capsys, monkeypatch, folder, netlist(tmp_path, "pair", "grid"))
    assert status == 0, out
    assert figures(out) == [0.0, 0.0]
    assert verdict(out, "pair") and verdict(out, "grid")
    assert out.splitlines()[-1] == "centroid bench: 2 cells measured"


def test_bench_from_the_command_line(tmp_path):
    folder = folder_of(tmp_path, pair_row(a_shift=10))
    environment = {**os.environ, "PYTHONPATH": str(SOURCE), "SIGNOFF_NETLIST": str(netlist(tmp_path, "pair"))}
    result = subprocess.run([sys.executable, "-m", "birch_lattice.checks.centroid", "--bench", str(folder)],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout) == [10.0]


def test_bench_figure_by_hand(tmp_path, capsys, monkeypatch):
    # the first two units of the row above the bottom dummies swapped, A one pitch right and B one pitch left:
    # A at columns 2, 4, 2, 3 and B at 1, 3, 1, 4, so half of the 3 um pitch apart, and the matched devices stay put
    tops = [["VSS"] * 6, ["VSS", "B", "A", "B", "A", "VSS"], ["VSS", "B", "A", "A", "B", "VSS"], ["VSS"] * 6]
    folder = folder_of(tmp_path, mim_cell("swapped", tops))
    status, out, _ = bench(capsys, monkeypatch, folder, netlist(tmp_path, "swapped"))
    assert status == 0, out
    assert figures(out) == [1500.0]
    assert "dummies 0.0 nm from the matched devices" in verdict(out, "swapped")[0]


@pytest.mark.parametrize("shift, passes", [(5, True), (6, False)])
def test_bench_over_the_limit_still_exits_zero(tmp_path, capsys, monkeypatch, shift, passes):
    folder = folder_of(tmp_path, pair_row(dummy_shift=shift))
    status, out, _ = bench(capsys, monkeypatch, folder, netlist(tmp_path, "pair"))
    assert status == 0, out
    assert figures(out) == [shift]
    assert verdict(out, "pair")[0].endswith(": ok" if passes else ": FAIL")


@pytest.mark.parametrize("order", [("near", "far"), ("far", "near")])
def test_bench_keeps_the_netlist_order(tmp_path, capsys, monkeypatch, order):
    folder = folder_of(tmp_path, pair_row("near", a_shift=4), pair_row("far", dummy_shift=30))
    status, out, _ = bench(capsys, monkeypatch, folder, netlist(tmp_path, *order))
    assert status == 0, out
    expected = {"near": 4.0, "far": 30.0}
    assert figures(out) == [expected[name] for name in order]


@pytest.mark.parametrize("a_shift, dummy_shift, largest, offset", [(12, 2, 12, 4), (2, 12, 2, 11)])
def test_bench_figure_is_the_larger_distance(tmp_path, capsys, monkeypatch, a_shift, dummy_shift, largest, offset):
    folder = folder_of(tmp_path, pair_row(a_shift=a_shift, dummy_shift=dummy_shift))
    status, out, _ = bench(capsys, monkeypatch, folder, netlist(tmp_path, "pair"))
    assert status == 0, out
    assert f"largest distance {largest:.1f} nm" in verdict(out, "pair")[0]
    assert f"dummies {offset:.1f} nm" in verdict(out, "pair")[0]
    assert figures(out) == [max(largest, offset)]


def test_bench_without_netlist_variable(tmp_path, capsys, monkeypatch):
    status, out, err = bench(capsys, monkeypatch, folder_of(tmp_path, pair_row()), None)
    assert status == 1
    assert not figures(out)
    assert err.splitlines() == ["centroid bench: SIGNOFF_NETLIST is not set"]


@pytest.mark.parametrize("text, reason", [
    (None, "no such file"),
    ("* nothing here\nC1 A B 1f\n", "no .subckt line"),
    (".subckt ../pair A B\n.ends\n", ".subckt ../pair cannot name a GDS file"),
])
def test_bench_with_a_bad_netlist(tmp_path, capsys, monkeypatch, text, reason):
    spice = tmp_path / "cells.spice"
    if text is not None:
        spice.write_text(text)
    status, out, err = bench(capsys, monkeypatch, folder_of(tmp_path, pair_row()), spice)
    assert status == 1
    assert not figures(out)
    assert err.splitlines() == [f"centroid bench: {spice}: {reason}"]


def test_bench_with_a_garbled_netlist(tmp_path, capsys, monkeypatch):
    spice = tmp_path / "cells.spice"
    spice.write_bytes(b"\xff\xfe.subckt pair\x00\x9c")
    status, out, err = bench(capsys, monkeypatch, folder_of(tmp_path, pair_row()), spice)
    assert status == 1
    assert not figures(out)
    assert err.startswith(f"centroid bench: {spice}: cannot read it")


def test_bench_cell_without_gds(tmp_path, capsys, monkeypatch):
    folder = folder_of(tmp_path, pair_row())
    status, out, _ = bench(capsys, monkeypatch, folder, netlist(tmp_path, "absent", "pair"))
    assert status == 1
    assert figures(out) == [0.0]
    assert f"{folder / 'absent.gds'}: undecided: no such file" in out.splitlines()
    assert out.splitlines()[-1] == "centroid bench: no figure for absent"


def test_bench_gds_without_the_cell(tmp_path, capsys, monkeypatch):
    folder = folder_of(tmp_path, pair_row())
    (folder / "pair.gds").rename(folder / "other.gds")
    status, out, _ = bench(capsys, monkeypatch, folder, netlist(tmp_path, "other"))
    assert status == 1
    assert f"{folder / 'other.gds'}: undecided: no cell other" in out.splitlines()


def test_bench_undecided_cell(tmp_path, capsys, monkeypatch):
    folder = folder_of(tmp_path, mim_cell("bare_core", [["A", "B"], ["B", "A"]]), pair_row())
    status, out, _ = bench(capsys, monkeypatch, folder, netlist(tmp_path, "bare_core", "pair"))
    assert status == 1
    assert figures(out) == [0.0]
    assert undecided(out, "bare_core") == ["bare_core: undecided: no dummies"]
    assert out.splitlines()[-1] == "centroid bench: no figure for bare_core"


def test_bench_names_each_cell_once(tmp_path, capsys, monkeypatch):
    folder = folder_of(tmp_path, pair_row())
    spice = netlist(tmp_path, text=".SUBCKT pair A B\n.ends\n.subckt pair A B\n.ends\n")
    status, out, _ = bench(capsys, monkeypatch, folder, spice)
    assert status == 0, out
    assert figures(out) == [0.0]

import os
import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from birch_lattice import tech
from birch_lattice.checks import rings
from birch_lattice.layout import renamed, write_gds
from birch_lattice.npath import block, hand
from birch_lattice.primitives import examples
from birch_lattice.primitives.guard_ring import guard_ring, least_width, margin, ring_outer

SOURCE = Path(__file__).parents[1] / "src"

# the device layers of every core span this box
CORE = (0.0, 0.0, 2.4, 1.8)
NETS = {"substrate": "VSS", "nwell": "VDD"}
LEFT_SIDE = (-5.0, 0.85, 0.0, 0.95)


def table(kind="substrate", patterns=("block$core",)):
    return {"block": [(NETS[kind], kind, patterns)]}


def shape(cell, name, box):
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=tech.layer(name).number, datatype=tech.DRAWING))


def core(kind="substrate", name="block$core"):
    """One MOS finger: nmos for a substrate ring, pmos in its own well for an n-well ring."""
    cell = gdstk.Cell(name)
    shape(cell, "Activ", (0.2, 0.4, 2.2, 1.4))
    shape(cell, "GatPoly", (1.1, 0.2, 1.3, 1.6))
    if kind == "substrate":
        shape(cell, "nSD", CORE)
    else:
        shape(cell, "NWell", CORE)
        shape(cell, "pSD", (0.1, 0.3, 2.3, 1.5))
    return cell


def ring(kind="substrate", name="block$guard", inner=CORE):
    return renamed(guard_ring("ring", inner, kind).layout, name)


def top(*placed):
    cell = gdstk.Cell("block")
    for part, origin in placed:
        cell.add(gdstk.Reference(part, origin))
    return cell


def written(tmp_path, cell):
    path = tmp_path / f"{cell.name}.gds"
    write_gds(path, cell)
    return path


def cut(cell, names, box, pieces=()):
    """Cut `box` out of a cell's drawing on each layer, then put back the old shapes under each of `pieces`."""
    for name in names:
        number = tech.layer(name).number
        found = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, tech.DRAWING)]
        cell.remove(*found)
        kept = gdstk.boolean(found, gdstk.rectangle(box[:2], box[2:]), "not", layer=number, datatype=tech.DRAWING)
        for piece in pieces:
            kept += gdstk.boolean(found, gdstk.rectangle(piece[:2], piece[2:]), "and", layer=number,
                                  datatype=tech.DRAWING)
        cell.add(*kept)


def refilled(cell, names, low, high):
    """The ring's left side cut and filled again by two pieces, the lower up to `low` and the upper from `high`."""
    x0, y0, x1, y1 = LEFT_SIDE
    cut(cell, names, LEFT_SIDE, [(x0, y0, x1, low), (x0, high, x1, y1)])


def verdict(path, rings_table):
    return rings.verdicts(path, rings_table)[0]


# closing

@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_a_closed_ring_about_its_cell_passes(tmp_path, kind):
    path = written(tmp_path, top((core(kind), (0, 0)), (ring(kind), (0, 0))))
    assert rings.check(path, table(kind)) == (
        [f"block {NETS[kind]} {kind} ring ok: diffusion closed, Metal1 closed, 1 of 1 guarded cells inside"], True)


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
@pytest.mark.parametrize("low, high, closed", [(0.9, 0.905, False), (0.9, 0.9, True), (0.905, 0.9, True)],
                         ids=["gap", "abutted", "overlap"])
def test_one_grid_step_opens_or_closes_the_ring(tmp_path, kind, low, high, closed):
    guard = ring(kind)
    refilled(guard, ["Activ", "Metal1"], low, high)
    report, passed = rings.check(written(tmp_path, top((core(kind), (0, 0)), (guard, (0, 0)))), table(kind))
    if closed:
        expected = "ok: diffusion closed, Metal1 closed, 1 of 1"
    else:
        expected = "FAIL: diffusion open, Metal1 open, 0 of 1"
    assert report == [f"block {NETS[kind]} {kind} ring {expected} guarded cells inside"]
    assert passed is closed


def test_a_gap_in_metal1_alone_fails_with_the_diffusion_closed(tmp_path):
    guard = ring()
    cut(guard, ["Metal1"], (-5.0, 0.9, 0.0, 0.905))
    report, passed = rings.check(written(tmp_path, top((core(), (0, 0)), (guard, (0, 0)))), table())
    assert report == ["block VSS substrate ring FAIL: diffusion closed, Metal1 open, 1 of 1 guarded cells inside"]
    assert not passed


@pytest.mark.parametrize("kind, name", [("substrate", "GatPoly"), ("substrate", "NWell"), ("nwell", "GatPoly"),
                                        ("nwell", "pSD")])
def test_a_layer_that_is_no_tap_opens_the_band(tmp_path, kind, name):
    cell = top((core(kind), (0, 0)), (ring(kind), (0, 0)))
    shape(cell, name, (-1.0, 0.85, 0.0, 0.95))
    assert rings.check(written(tmp_path, cell), table(kind)) == (
        [f"block {NETS[kind]} {kind} ring FAIL: diffusion open, Metal1 open, 0 of 1 guarded cells inside"], False)


# bridges into the ring

def bridged(gap):
    """The pair_input_ringed shape: Metal1 bars from the middle of the ring's band in to the core's tie bar."""
    inside = core("nwell")
    bar = (0.2, 0.05, 2.2, 0.25)
    shape(inside, "Metal1", bar)
    guard = ring("nwell")
    if gap:
        cut(guard, ["Metal1"], (-5.0, 0.3, 0.0, 0.31))
    cell = top((inside, (0, 0)), (guard, (0, 0)))
    band = tech.snap(margin("nwell") + least_width("nwell") / 2)
    shape(cell, "Metal1", (CORE[0] - band, bar[1], bar[0], bar[3]))
    shape(cell, "Metal1", (bar[2], bar[1], CORE[2] + band, bar[3]))
    return cell


def merged_metal1_holes(path):
    layout = kdb.Layout()
    layout.read(str(path))
    index = layout.find_layer(*tech.layer("Metal1").drawing)
    return sum(polygon.holes() for polygon in kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged().each())


@pytest.mark.parametrize("gap, holes, expected", [
    (False, 2, "ok: diffusion closed, Metal1 closed"),
    (True, 1, "FAIL: diffusion closed, Metal1 open"),
])
def test_metal1_is_judged_within_the_band_so_a_gap_beside_a_bridge_fails(tmp_path, gap, holes, expected):
    path = written(tmp_path, bridged(gap))

    # merged Metal1 keeps a hole across the gap, which is why it cannot be judged whole
    assert merged_metal1_holes(path) == holes
    assert rings.check(path, table("nwell")) == (
        [f"block VDD nwell ring {expected}, 1 of 1 guarded cells inside"], not gap)


# where the cells are

def test_a_ring_beside_its_cell_fails(tmp_path):
    path = written(tmp_path, top((core(), (0, 0)), (ring(), (4.0, 0))))
    assert rings.check(path, table()) == (
        ["block VSS substrate ring FAIL: diffusion closed, Metal1 closed, 0 of 1 guarded cells inside"], False)


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
@pytest.mark.parametrize("past, count", [(0.0, 1), (tech.GRID, 0)], ids=["at_the_edge", "one_step_past"])
def test_a_cell_one_grid_step_past_the_hole_fails(tmp_path, kind, past, count):
    inside = core(kind)
    edge = tech.snap(CORE[0] - margin(kind) - past)
    shape(inside, "nSD", (edge, 0.4, 0.2, 1.4))
    report, passed = rings.check(written(tmp_path, top((inside, (0, 0)), (ring(kind), (0, 0)))), table(kind))
    assert report[0].endswith(f"Metal1 closed, {count} of 1 guarded cells inside")
    assert passed is (count == 1)


def test_wiring_of_a_guarded_cell_may_cross_the_ring(tmp_path):
    inside = core()
    shape(inside, "Metal2", (-3.0, 0.8, 0.5, 1.0))
    path = written(tmp_path, top((inside, (0, 0)), (ring(), (0, 0))))
    assert rings.check(path, table()) == (
        ["block VSS substrate ring ok: diffusion closed, Metal1 closed, 1 of 1 guarded cells inside"], True)


def test_every_placement_of_a_matched_cell_is_counted(tmp_path):
    wide = (0.0, 0.0, 6.0, 1.8)
    inside = core()
    cell = top((inside, (0, 0)), (inside, (3.3, 0)), (ring(inner=wide), (0, 0)))
    assert rings.check(written(tmp_path, cell), table()) == (
        ["block VSS substrate ring ok: diffusion closed, Metal1 closed, 2 of 2 guarded cells inside"], True)


# picking the ring and its hole

@pytest.mark.parametrize("decoy_x", [-8.0, 6.0], ids=["decoy_left", "decoy_right"])
def test_the_ring_is_the_tap_that_holds_the_cells_not_the_largest(tmp_path, decoy_x):
    decoy = ring(name="block$decoy", inner=(0.0, 0.0, 4.0, 3.0))
    path = written(tmp_path, top((core(), (0, 0)), (ring(), (0, 0)), (decoy, (decoy_x, 0))))
    found = verdict(path, table())
    assert found.passed
    assert found.band.bbox().width() == pytest.approx(CORE[2] + 2 * (margin("substrate") + least_width("substrate")))


def crossed(*placements):
    """A ring about two core widths with a tap and Metal1 bar across its middle, so that its band has two holes."""
    guard = ring(inner=(0.0, 0.0, 6.0, 1.8))
    shape(guard, "pSD", (2.85, 0.0, 3.25, 1.8))
    shape(guard, "Activ", (2.9, -0.03, 3.2, 1.83))
    shape(guard, "Metal1", (2.95, -0.03, 3.15, 1.83))
    inside = core()
    return top((guard, (0, 0)), *((inside, (x, 0)) for x in placements))


@pytest.mark.parametrize("placements, count", [((0.0,), 1), ((3.3,), 1), ((0.0, 3.3), 1)],
                         ids=["left_hole", "right_hole", "both_holes"])
def test_further_holes_are_allowed_but_one_hole_must_hold_every_cell(tmp_path, placements, count):
    found = verdict(written(tmp_path, crossed(*placements)), table())
    assert (found.diffusion_closed, found.metal_closed, found.inside, found.guarded) == (
        True, True, count, len(placements))
    assert found.passed is (count == len(placements))


def test_two_rings_give_the_same_verdicts_in_either_order(tmp_path):
    left, right = core("substrate", "block$left"), core("nwell", "block$right")
    open_ring = ring("nwell", "block$right_guard")
    refilled(open_ring, ["Activ", "Metal1"], 0.9, 0.905)
    path = written(tmp_path, top((left, (0, 0)), (ring(name="block$left_guard"), (0, 0)),
                                 (right, (6.0, 0)), (open_ring, (6.0, 0))))
    substrate = ("VSS", "substrate", ("block$left",))
    nwell = ("VDD", "nwell", ("block$right",))
    forward, forward_passed = rings.check(path, {"block": [substrate, nwell]})
    backward, backward_passed = rings.check(path, {"block": [nwell, substrate]})
    assert forward == [
        "block VSS substrate ring ok: diffusion closed, Metal1 closed, 1 of 1 guarded cells inside",
        "block VDD nwell ring FAIL: diffusion open, Metal1 open, 0 of 1 guarded cells inside",
    ]
    assert backward == forward[::-1]
    assert forward_passed is backward_passed is False


# what cannot be decided

def test_a_missing_or_garbled_file_fails(tmp_path):
    missing = tmp_path / "missing.gds"
    assert rings.check(missing, table()) == ([f"{missing}: FAIL no such file"], False)

    real = written(tmp_path, top((core(), (0, 0)), (ring(), (0, 0))))
    for name, data in (("empty.gds", b""), ("text.gds", b"not a layout"), ("cut.gds", real.read_bytes()[:200])):
        garbled = tmp_path / name
        garbled.write_bytes(data)
        report, passed = rings.check(garbled, table())
        assert report[0].startswith(f"{garbled}: FAIL cannot read it as GDS")
        assert not passed


def test_a_top_cell_missing_from_the_table_fails(tmp_path):
    path = written(tmp_path, top((core(), (0, 0)), (ring(), (0, 0))))
    assert rings.check(path, {"other": table()["block"]}) == (
        [f"{path}: FAIL top cell block has no rings in the table"], False)


def test_two_top_cells_fail(tmp_path):
    path = tmp_path / "two.gds"
    library = gdstk.Library()
    library.add(top((core(), (0, 0))), gdstk.Cell("spare"), core())
    library.write_gds(path)
    assert rings.check(path, table()) == ([f"{path}: FAIL 2 top cells, not one"], False)


def test_a_ring_with_no_label_is_undecided(tmp_path):
    guard = ring()
    guard.remove(*guard.labels)
    report, passed = rings.check(written(tmp_path, top((core(), (0, 0)), (guard, (0, 0)))), table())
    assert report == ["block VSS substrate ring FAIL: undecided, the ptap from (-0.33, -0.33) to (2.73, 2.13) um "
                      "is on no labelled net"]
    assert not passed


def test_a_substrate_ring_is_not_tied_to_a_label_through_the_substrate(tmp_path):
    guard = ring()
    guard.remove(*guard.labels)
    inside = core()
    shape(inside, "Activ", (0.2, 0.05, 2.2, 0.3))
    shape(inside, "pSD", (0.15, 0.0, 2.25, 0.35))
    shape(inside, "Cont", (1.0, 0.095, 1.16, 0.255))
    shape(inside, "Metal1", (0.95, 0.045, 1.21, 0.305))
    inside.add(gdstk.Label("VSS", (1.08, 0.175), layer=tech.layer("Metal1").number, texttype=tech.TEXT))
    assert rings.check(written(tmp_path, top((inside, (0, 0)), (guard, (0, 0)))), table()) == (
        ["block VSS substrate ring FAIL: undecided, the ptap from (-0.33, -0.33) to (2.73, 2.13) um "
         "is on no labelled net"], False)


def test_a_ring_net_with_two_labels_is_undecided(tmp_path):
    guard = ring()
    guard.add(gdstk.Label("GND", (1.2, 2.0), layer=tech.layer("Metal1").number, texttype=tech.TEXT))
    report, passed = rings.check(written(tmp_path, top((core(), (0, 0)), (guard, (0, 0)))), table())
    assert report[0].startswith("block VSS substrate ring FAIL: undecided, the ptap from")
    assert report[0].endswith("is on a net that joins the labels GND, VSS")
    assert not passed


def test_a_ring_on_another_net_is_not_taken(tmp_path):
    guard = renamed(guard_ring("ring", CORE, "substrate", net="GND").layout, "block$guard")
    report, passed = rings.check(written(tmp_path, top((core(), (0, 0)), (guard, (0, 0)))), table())
    assert report == ["block VSS substrate ring FAIL: undecided, no ptap is on VSS"]
    assert not passed


@pytest.mark.parametrize("patterns, reason", [
    (("block$core", "block$nothing"), "no placed cell matches block$nothing"),
    ((), "no guarded cells are named"),
    (("block$guard_wire",), "block$guard_wire draws no device layer, so it cannot be placed in the ring"),
])
def test_guard_patterns_that_judge_nothing_fail(tmp_path, patterns, reason):
    wire = gdstk.Cell("block$guard_wire")
    shape(wire, "Metal2", (0.0, 0.0, 1.0, 0.2))
    path = written(tmp_path, top((core(), (0, 0)), (ring(), (0, 0)), (wire, (0, 0))))
    assert rings.check(path, table(patterns=patterns)) == (
        [f"block VSS substrate ring FAIL: undecided, {reason}"], False)


def test_a_kind_outside_the_two_fails(tmp_path):
    path = written(tmp_path, top((core(), (0, 0)), (ring(), (0, 0))))
    report, passed = rings.check(path, {"block": [("VSS", "pwell", ("block$core",))]})
    assert report == ["block VSS pwell ring FAIL: undecided, kind 'pwell' is not one of substrate, nwell"]
    assert not passed


# figures

def test_band_and_hole_match_the_guard_ring_arithmetic(tmp_path):
    inner = (0.0, 0.0, 10.0, 6.0)
    path = written(tmp_path, top((core(), (0, 0)), (ring(inner=inner), (0, 0))))
    band = verdict(path, table()).band

    # ring_outer grows the inner box by 2 x 0.03 pSD margin + 0.30 Activ, the Activ band sits 0.03 inside that
    outer = ring_outer(inner, "substrate")
    assert outer == (-0.36, -0.36, 10.36, 6.36)
    assert band.bbox() == kdb.DBox(-0.33, -0.33, 10.33, 6.33)

    # 10.66 x 6.66 less the 10.06 x 6.06 hole
    hole = kdb.DPolygon(list(band.each_point_hole(0)))
    assert band.holes() == 1
    assert hole.area() == pytest.approx(60.9636, abs=1e-9)
    assert band.area() == pytest.approx(70.9956 - 60.9636, abs=1e-9)


# the command line

def test_main_prints_each_ring_and_the_verdict(tmp_path, capsys):
    good = written(tmp_path, top((core(), (0, 0)), (ring(), (0, 0))))
    missing = tmp_path / "missing.gds"
    assert rings.main([str(good)], table()) == 0
    assert capsys.readouterr().out.splitlines() == [
        "block VSS substrate ring ok: diffusion closed, Metal1 closed, 1 of 1 guarded cells inside",
        "ring check passed"]
    assert rings.main([str(good), str(missing)], table()) == 1
    assert capsys.readouterr().out.splitlines()[1:] == [f"{missing}: FAIL no such file", "ring check FAILED"]


def test_module_runs_from_the_command_line(tmp_path):
    missing = tmp_path / "missing.gds"
    result = subprocess.run([sys.executable, "-m", "birch_lattice.checks.rings", str(missing)], capture_output=True,
                            text=True, env={**os.environ, "PYTHONPATH": str(SOURCE)})
    assert result.returncode == 1
    assert result.stdout.splitlines() == [f"{missing}: FAIL no such file", "ring check FAILED"]


# the real layouts

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("built")
    design = hand.filter.DESIGN
    block.build(hand.switch.F_LO, design.g_m, design.c_b, design.r_b, out)
    examples.build(out)
    return out / "gds"


def test_the_filter_and_the_ringed_pair_pass(built):
    report, passed = rings.check(built / "npath_filter.gds")
    assert report == [
        "npath_filter VSS substrate ring ok: diffusion closed, Metal1 closed, 6 of 6 guarded cells inside",
        "npath_filter VDD nwell ring ok: diffusion closed, Metal1 closed, 5 of 5 guarded cells inside",
    ]
    assert passed
    assert rings.check(built / "pair_input_ringed.gds") == (
        ["pair_input_ringed VDD nwell ring ok: diffusion closed, Metal1 closed, 1 of 1 guarded cells inside"], True)


@pytest.mark.parametrize("name", ["ring_substrate_small", "ring_substrate_large", "ring_nwell_small",
                                  "ring_nwell_large"])
def test_the_ring_examples_pass(built, name):
    net, kind, _ = rings.RINGS[name][0]
    assert rings.check(built / f"{name}.gds") == (
        [f"{name} {net} {kind} ring ok: diffusion closed, Metal1 closed, 1 of 1 guarded cells inside"], True)


def cut_layout(source, target, cell_name, names, box):
    layout = kdb.Layout()
    layout.read(str(source))
    cell = layout.cell(cell_name)
    gap = kdb.Region(kdb.DBox(*box).to_itype(layout.dbu))
    for name in names:
        index = layout.find_layer(*tech.layer(name).drawing)
        kept = kdb.Region(cell.shapes(index)) - gap
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)
    layout.write(str(target))
    return target


def test_a_gap_across_the_filter_substrate_ring_fails(built, tmp_path):
    # 0.5 um across the left side, halfway up
    path = cut_layout(built / "npath_filter.gds", tmp_path / "npath_filter.gds", "npath_filter$substrate_ring",
                      ["pSD", "Activ", "Cont", "Metal1"], (-130.0, 126.0, -120.0, 126.5))
    report, passed = rings.check(path)
    assert report[0] == "npath_filter VSS substrate ring FAIL: diffusion open, Metal1 open, 0 of 6 guarded cells inside"
    assert report[1].startswith("npath_filter VDD nwell ring ok:")
    assert not passed


def test_a_metal1_gap_beside_the_ringed_pair_bridge_fails(built, tmp_path):
    layout = kdb.Layout()
    layout.read(str(built / "pair_input_ringed.gds"))
    index = layout.find_layer(*tech.layer("Metal1").drawing)
    bridges = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in layout.top_cell().shapes(index).each()),
                     key=lambda box: box.left)
    left = bridges[0]
    gap = (left.left - 1.0, left.top + 0.05, left.left + 0.5, left.top + 0.06)
    path = cut_layout(built / "pair_input_ringed.gds", tmp_path / "pair_input_ringed.gds", "pair_input_ringed$guard",
                      ["Metal1"], gap)
    assert rings.check(path) == (
        ["pair_input_ringed VDD nwell ring FAIL: diffusion closed, Metal1 open, 1 of 1 guarded cells inside"], False)

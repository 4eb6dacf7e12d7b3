import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from birch_lattice import tech
from birch_lattice.checks import lo_lengths
from birch_lattice.npath import block, hand
from birch_lattice.primitives.wiring import via_stack, wire

SOURCE = Path(__file__).parents[1] / "src"
DESIGN = hand.filter.DESIGN


def written(tmp_path, cell):
    path = tmp_path / f"{cell.name}.gds"
    library = gdstk.Library("lo_case", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)
    return path


def shape(cell, name, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=tech.layer(name).number, datatype=tech.DRAWING))


def pin_label(cell, net, x, y, metal="Metal3"):
    cell.add(gdstk.Label(net, (x, y), layer=tech.layer(metal).number, texttype=tech.TEXT))


def gate(cell, x, y, metal="Metal3", activ=True, poly=True):
    """An NMOS gate with one Cont cut centred on (x, y), reached by a via stack from Metal1 up to `metal`."""
    if poly:
        shape(cell, "GatPoly", x - 0.15, y - 1.5, x + 0.15, y + 0.15)
    if activ:
        shape(cell, "Activ", x - 0.6, y - 1.2, x + 0.6, y - 0.6)
    shape(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    via_stack(cell, x, y, "Metal1", metal)


def route(cell, points, metal="Metal3", end=True):
    for start, stop in zip(points, points[1:]):
        wire(cell, metal, start, stop)
    if end:
        gate(cell, *points[-1], metal=metal)


def star(name, legs, net="LO"):
    """Legs from one pin at the origin, each ending on a gate."""
    cell = gdstk.Cell(name)
    pin_label(cell, net, 0, 0)
    for leg in legs:
        route(cell, [(0, 0)] + leg)
    return cell


def straight(name, left, right):
    return star(name, [[(-left, 0)], [(right, 0)]])


def reversed_shapes(cell):
    polygons = list(cell.polygons)
    cell.remove(*polygons)
    cell.add(*reversed(polygons))
    return cell


def verdict(tmp_path, cell, nets):
    return lo_lengths.check(written(tmp_path, cell), {cell.name: nets})


def lengths(tmp_path, cell, net="LO", expected=1):
    layout = lo_lengths.read_layout(written(tmp_path, cell))
    drawing = lo_lengths.Drawing(layout, lo_lengths.top_cell(layout))
    found = lo_lengths.net_routes(drawing, net, expected, set())
    return [float(found.length) * layout.dbu for found in found]


def run_module(*arguments):
    environment = {**os.environ, "PYTHONPATH": str(SOURCE)}
    return subprocess.run([sys.executable, "-m", "birch_lattice.checks.lo_lengths", *map(str, arguments)],
                          capture_output=True, text=True, env=environment)


# limit

@pytest.mark.parametrize("right, passed", [(100.99, True), (101.0, True), (101.01, False)])
def test_two_routes_pass_up_to_one_percent_from_their_mean(tmp_path, right, passed):
    report, result = verdict(tmp_path, straight("pair", 99.0, right), {"LO": 2})
    assert result is passed
    assert report[-1].endswith("(limit 1 %) - " + ("ok" if passed else "FAIL"))
    assert sum(" FAIL gate at " in line for line in report) == (0 if passed else 2)


@pytest.mark.parametrize("odd, passed", [(101.505, True), (101.51, False), (98.51, True), (98.505, False)])
def test_one_route_a_grid_step_either_side_of_each_limit(tmp_path, odd, passed):
    cell = star("three", [[(-100, 0)], [(0, -100)], [(odd, 0)]])
    report, result = verdict(tmp_path, cell, {"LO": 3})
    assert result is passed
    failing = [line for line in report if " FAIL gate at " in line]
    assert failing == ([] if passed else [f"three LO FAIL gate at ({odd:.3f}, 0.000): {odd:.3f} um, "
                                          f"{(1 if odd > 100 else -1) * 1.002:+.3f} % from the mean"])


def test_two_routes_with_the_sum_of_two_equal_ones_still_fail(tmp_path):
    equal, equal_passed = verdict(tmp_path, straight("equal", 100.0, 100.0), {"LO": 2})
    unequal, unequal_passed = verdict(tmp_path, straight("unequal", 95.0, 105.0), {"LO": 2})
    assert equal_passed and not unequal_passed
    assert unequal[:2] == ["unequal LO FAIL gate at (-95.000, 0.000): 95.000 um, -5.000 % from the mean",
                           "unequal LO FAIL gate at (105.000, 0.000): 105.000 um, +5.000 % from the mean"]


# order

def two_nets(name, first, second, reverse):
    """Nets LOA and LOB, each a pin with a route either side; the lengths are given in drawing order."""
    cell = gdstk.Cell(name)
    for net, y, (left, right) in (("LOA", 0, first), ("LOB", 20, second)):
        pin_label(cell, net, 0, y)
        route(cell, [(0, y), (-left, y)])
        route(cell, [(0, y), (right, y)])
    return reversed_shapes(cell) if reverse else cell


@pytest.mark.parametrize("odd", [102.5, 97.5])
def test_the_odd_route_first_or_last_gives_the_same_spread(tmp_path, odd):
    summaries, verdicts = set(), set()
    for position, (first, second) in enumerate([((odd, 100.0), (100.0, 100.0)), ((100.0, 100.0), (100.0, odd))]):
        for reverse in (False, True):
            for nets in ({"LOA": 2, "LOB": 2}, {"LOB": 2, "LOA": 2}):
                folder = tmp_path / f"{position}_{reverse}_{list(nets)[0]}"
                folder.mkdir()
                report, passed = verdict(folder, two_nets("order", first, second, reverse), nets)
                summaries.add(report[-1])
                verdicts.add(passed)
    assert verdicts == {False}
    spread = "-0.621 to +1.863" if odd > 100 else "-1.887 to +0.629"
    assert summaries == {f"order: 4 routes, mean {(300 + odd) / 4:.3f} um, spread {spread} % (limit 1 %) - FAIL"}


def test_routes_of_a_net_are_listed_by_gate_position(tmp_path):
    report, _ = verdict(tmp_path, reversed_shapes(straight("sorted", 50.0, 30.0)), {"LO": 2})
    assert [line.split(":")[0] for line in report[:2]] == ["sorted LO FAIL gate at (-50.000, 0.000)",
                                                           "sorted LO FAIL gate at (30.000, 0.000)"]


# hand figures

def test_an_l_route_reads_the_sum_of_its_legs(tmp_path):
    cell = gdstk.Cell("l_route")
    pin_label(cell, "LO", 0, 0)
    route(cell, [(0, 0), (30, 0), (30, 20)])
    assert lengths(tmp_path, cell) == [pytest.approx(50.0, abs=tech.GRID)]


def test_a_u_route_reads_the_sum_of_its_legs(tmp_path):
    cell = gdstk.Cell("u_route")
    pin_label(cell, "LO", 0, 0)
    route(cell, [(0, 0), (0, 10.5), (25.25, 10.5), (25.25, 0)])
    assert lengths(tmp_path, cell) == [pytest.approx(46.25, abs=tech.GRID)]


@pytest.mark.parametrize("offset", [0.0, 0.3, -0.3])
def test_a_via_off_the_centre_line_adds_its_offset(tmp_path, offset):
    cell = gdstk.Cell("offset")
    pin_label(cell, "LO", 0, 0)
    wire(cell, "Metal3", (0, 0), (20, 0), width=1.0)
    via_stack(cell, 20, offset, "Metal3", "Metal4")
    route(cell, [(20, offset), (40, offset)], metal="Metal4")
    assert lengths(tmp_path, cell) == [pytest.approx(40.0 + abs(offset), abs=tech.GRID)]


def test_a_route_over_several_metals_counts_no_via_height(tmp_path):
    cell = gdstk.Cell("stack")
    pin_label(cell, "LO", 0, 0, metal="TopMetal2")
    wire(cell, "TopMetal2", (0, 0), (20, 0), width=1.8)
    via_stack(cell, 20, 0, "Metal3", "TopMetal1")
    wire(cell, "TopMetal1", (20, 0), (20, 5), width=1.8)
    shape(cell, "TopVia2", 19.55, -0.45, 20.45, 0.45)
    route(cell, [(20, 0), (20, -10)])
    assert lengths(tmp_path, cell) == [pytest.approx(30.0, abs=tech.GRID)]


# the filter

@pytest.fixture(scope="module")
def filter_report(tmp_path_factory):
    out = tmp_path_factory.mktemp("filter")
    block.build(hand.switch.F_LO, DESIGN.g_m, DESIGN.c_b, DESIGN.r_b, out)
    return lo_lengths.check(out / "gds" / "npath_filter.gds")


def test_the_filter_has_eight_equal_routes(filter_report):
    report, passed = filter_report
    routes = [line for line in report if " gate at " in line]
    assert passed
    assert [line.split()[1] for line in routes] == ["LO1", "LO1", "LO2", "LO2", "LO3", "LO3", "LO4", "LO4"]
    assert all(line.split()[2] == "ok" and line.endswith("+0.000 % from the mean") for line in routes)
    # the two paths are mirror images about x = 0
    for first, second in zip(routes[::2], routes[1::2]):
        assert first.split("(")[1].split(",")[0] == "-" + second.split("(")[1].split(",")[0]
    assert report[-1].startswith("npath_filter: 8 routes, mean ")
    assert report[-1].endswith("spread +0.000 to +0.000 % (limit 1 %) - ok")


# faults

def test_a_net_that_reaches_too_few_or_too_many_gates_fails(tmp_path):
    cell = gdstk.Cell("short_of_a_gate")
    pin_label(cell, "LO", 0, 0)
    route(cell, [(0, 0), (-50, 0)])
    route(cell, [(0, 0), (50, 0)], end=False)
    report, passed = verdict(tmp_path, cell, {"LO": 2})
    assert not passed
    assert report == ["short_of_a_gate LO FAIL the net reaches 1 gate, 2 expected",
                      "short_of_a_gate: no route measured - FAIL"]
    report, passed = verdict(tmp_path, straight("extra_gate", 50.0, 50.0), {"LO": 1})
    assert not passed
    assert report[0] == "extra_gate LO FAIL the net reaches 2 gates, 1 expected"


def test_a_net_joined_to_another_lo_pin_fails(tmp_path):
    cell = gdstk.Cell("joined")
    for net, y in (("LOA", 0), ("LOB", 10)):
        pin_label(cell, net, 0, y)
        route(cell, [(0, y), (-50, y)])
        route(cell, [(0, y), (50, y)])
    wire(cell, "Metal3", (20, 0), (20, 10))
    report, passed = verdict(tmp_path, cell, {"LOA": 2, "LOB": 2})
    assert not passed
    assert report[:2] == ["joined LOA FAIL the net is joined to the pin LOB",
                          "joined LOB FAIL the net is joined to the pin LOA"]


def test_a_missing_or_garbled_file_fails(tmp_path, capsys):
    missing = tmp_path / "missing.gds"
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n" * 8)
    assert lo_lengths.main([str(missing), str(garbled)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"{missing}: FAIL no such file"
    assert lines[1].startswith(f"{garbled}: FAIL cannot read it as GDS")
    assert lines[-1] == "LO length check FAILED"


def test_a_missing_pin_label_fails(tmp_path):
    cell = straight("unlabelled", 50.0, 50.0)
    cell.remove(*cell.labels)
    report, passed = verdict(tmp_path, cell, {"LO": 2})
    assert not passed
    assert report == ["unlabelled LO FAIL no LO label on the text purpose of any metal",
                      "unlabelled: no route measured - FAIL"]


def test_one_net_unread_fails_the_cell_beside_equal_routes(tmp_path):
    cell = two_nets("half_read", (100.0, 100.0), (100.0, 100.0), False)
    cell.remove(*[label for label in cell.labels if label.text == "LOB"])
    report, passed = verdict(tmp_path, cell, {"LOA": 2, "LOB": 2})
    assert not passed
    assert report[2:] == ["half_read LOB FAIL no LOB label on the text purpose of any metal",
                          "half_read: 2 routes, mean 100.000 um, spread +0.000 to +0.000 % (limit 1 %) - FAIL"]


def test_two_pin_labels_of_one_net_fail(tmp_path):
    cell = straight("twice", 50.0, 50.0)
    pin_label(cell, "LO", 10, 0)
    report, passed = verdict(tmp_path, cell, {"LO": 2})
    assert not passed
    assert report[0] == "twice LO FAIL 2 pin labels, not one"


def test_a_pin_label_off_every_shape_fails(tmp_path):
    cell = straight("adrift", 50.0, 50.0)
    cell.remove(*cell.labels)
    pin_label(cell, "LO", 0, 5)
    report, passed = verdict(tmp_path, cell, {"LO": 2})
    assert not passed
    assert report[0] == "adrift LO FAIL the pin label at (0.000, 5.000) is on no Metal3 shape"


def bent(name, start):
    """An L of Metal3 drawn as one polygon from (start, 0) to a gate at (30, 20), and a straight route left."""
    cell = gdstk.Cell(name)
    pin_label(cell, "LO", 0, 0)
    route(cell, [(0, 0), (-50, 0)])
    if start > 0:
        wire(cell, "Metal3", (0, 0), (start, 0))
    low = start - 0.2
    points = [(low, -0.2), (30.2, -0.2), (30.2, 20.2), (29.8, 20.2), (29.8, 0.2), (low, 0.2)]
    cell.add(gdstk.Polygon(points, layer=tech.layer("Metal3").number, datatype=tech.DRAWING))
    gate(cell, 30, 20)
    return cell


def test_a_shape_that_is_not_a_rectangle_fails(tmp_path):
    report, passed = verdict(tmp_path, bent("bent", 10), {"LO": 2})
    assert not passed
    assert report[0] == "bent LO FAIL the net reaches a Metal3 shape at (20.000, 10.000) that is not a rectangle"


def test_a_pin_label_on_a_shape_that_is_not_a_rectangle_fails(tmp_path):
    report, passed = verdict(tmp_path, bent("bent_at_pin", 0), {"LO": 2})
    assert not passed
    assert report[0] == "bent_at_pin LO FAIL the pin label sits on a Metal3 shape that is not a rectangle"


def test_a_contact_on_poly_that_crosses_no_activ_fails(tmp_path):
    cell = gdstk.Cell("no_activ")
    pin_label(cell, "LO", 0, 0)
    route(cell, [(0, 0), (-50, 0)])
    route(cell, [(0, 0), (50, 0)], end=False)
    gate(cell, 50, 0, activ=False)
    report, passed = verdict(tmp_path, cell, {"LO": 2})
    assert not passed
    assert report[0] == ("no_activ LO FAIL the Cont cut at (50.000, 0.000) lands on GatPoly that crosses "
                         "no Activ, so it is not a gate")


def test_a_contact_on_no_poly_fails(tmp_path):
    cell = gdstk.Cell("no_poly")
    pin_label(cell, "LO", 0, 0)
    route(cell, [(0, 0), (-50, 0)])
    route(cell, [(0, 0), (50, 0)], end=False)
    gate(cell, 50, 0, poly=False)
    report, passed = verdict(tmp_path, cell, {"LO": 2})
    assert not passed
    assert report[0] == "no_poly LO FAIL the Cont cut at (50.000, 0.000) lands on no GatPoly"


def test_a_cell_without_listed_nets_fails(tmp_path):
    report, passed = lo_lengths.check(written(tmp_path, straight("nokit_cell", 50.0, 50.0)))
    assert not passed
    assert report == ["nokit_cell: FAIL no LO nets are listed for this cell"]


# command line

def test_the_command_line_prints_one_line_a_route(tmp_path):
    legs = [[(50, 0)], [(0, 50)], [(-20, 0), (-20, -30)], [(0, -10), (40, -10)]]
    result = run_module(written(tmp_path, star("route_four", legs)))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_four LO ok gate at (-20.000, -30.000): 50.000 um, +0.000 % from the mean",
        "route_four LO ok gate at (0.000, 50.000): 50.000 um, +0.000 % from the mean",
        "route_four LO ok gate at (40.000, -10.000): 50.000 um, +0.000 % from the mean",
        "route_four LO ok gate at (50.000, 0.000): 50.000 um, +0.000 % from the mean",
        "route_four: 4 routes, mean 50.000 um, spread +0.000 to +0.000 % (limit 1 %) - ok",
        "LO length check passed"]


def test_the_command_line_exits_one_on_a_failing_cell(tmp_path):
    legs = [[(50, 0)], [(0, 50)], [(-20, 0), (-20, -30)], [(0, -10), (45, -10)]]
    result = run_module(written(tmp_path, star("route_four", legs)))
    assert result.returncode == 1
    assert "route_four LO FAIL gate at (45.000, -10.000): 55.000 um, +7.317 % from the mean" in result.stdout
    assert result.stdout.splitlines()[-1] == "LO length check FAILED"

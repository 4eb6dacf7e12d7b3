import math
import random

import klayout.db as kdb
import pytest
from gds_reading import read_back, region

from birch_lattice import tech
from birch_lattice.primitives import route_equal as module
from birch_lattice.primitives.route_equal import route_equal

TWO_SIDES = {"LO": ((0.0, 0.0), [(-10.0, 5.0), (10.0, 5.0)])}


def test_one_route_by_hand():
    routes = route_equal("one", {"A": ((0.0, 0.0), [(-6.0, 4.0)])}, clearance=1.5)
    # out past the sink by the clearance and back: 6 + 1.5 along the pin's level, 4 up, 1.5 back
    assert routes.lengths[("A", 1)] == pytest.approx(6.0 + 1.5 + 4.0 + 1.5)
    assert routes.columns[("A", 1)] == -7.5


def test_routes_on_both_sides_are_mirror_images():
    routes = route_equal("two", TWO_SIDES)
    assert routes.lengths[("LO", 1)] == routes.lengths[("LO", 2)] == pytest.approx(10 + 5 + 2 * 1.5)
    assert routes.columns[("LO", 1)] == -routes.columns[("LO", 2)]


@pytest.mark.parametrize("order", [1, -1])
def test_nearer_sinks_go_further_out(order):
    sinks = [(-4.0, 3.0), (-9.0, 12.0)][::order]
    routes = route_equal("near", {"A": ((0.0, 0.0), sinks)})
    lengths = set(routes.lengths.values())
    assert len(lengths) == 1
    far = 9.0 + 12.0 + 2 * 1.5
    assert lengths.pop() == pytest.approx(far)
    near = 1 if order == 1 else 2
    # the near sink's detour makes up the 14 µm by which its direct path is shorter
    assert routes.columns[("A", near)] == pytest.approx(-4.0 - (far - 4.0 - 3.0) / 2)


def test_odd_spare_is_one_step_short():
    routes = route_equal("odd", {"A": ((0.0, 0.0), [(-4.0, 3.0), (-9.0, 12.005)])})
    longest = max(routes.lengths.values())
    assert longest - min(routes.lengths.values()) == pytest.approx(tech.GRID)
    assert longest == pytest.approx(9.0 + 12.005 + 3.0)


def test_every_column_clears_its_sink():
    generator = random.Random(7)
    for _ in range(20):
        sinks = [(round(generator.uniform(-40, -2), 2), round(10 * index + generator.uniform(0, 4), 2))
                 for index in range(1, 4)]
        try:
            routes = route_equal("many", {"A": ((0.0, 0.0), sinks)}, clearance=1.0)
        except ValueError as error:
            assert "cannot be reached with equal lengths" in str(error)
            continue
        lengths = list(routes.lengths.values())
        assert max(lengths) - min(lengths) <= tech.GRID + 1e-9
        for index, (x, _) in enumerate(sinks, start=1):
            assert routes.columns[("A", index)] <= x - 1.0 + 1e-9


def test_drawn_shapes(tmp_path):
    routes = route_equal("drawn", {"A": ((0.0, 0.0), [(-6.0, 4.0, "Metal1")])}, width=0.4)
    layout, top = read_back(tmp_path / "drawn.gds", routes.layout)
    across = region(layout, top, "Metal3").merged()
    along = region(layout, top, "Metal4").merged()
    assert across.count() == 2 and along.count() == 1
    assert along.bbox() == kdb.Box(round(-7.7 / layout.dbu), round(-0.2 / layout.dbu), round(-7.3 / layout.dbu),
                                   round(4.2 / layout.dbu))
    assert region(layout, top, "Metal1").bbox().center() == kdb.Point(round(-6.0 / layout.dbu), round(4.0 / layout.dbu))
    assert routes.ports["A"] == ("Metal3", (-0.2, -0.2, 0.2, 0.2))
    assert routes.netlist.ports == ["A"] and routes.netlist.lines == []


# refusals

def test_crossing_columns_are_refused_with_both_sinks_named():
    nets = {"A": ((0.0, 0.0), [(-5.0, 6.0)]), "B": ((0.0, -1.0), [(-5.0, 5.0)])}
    with pytest.raises(ValueError, match=r"A sink 1 at \(-5.0, 6.0\) and B sink 1 at \(-5.0, 5.0\) cannot be "
                                         r"reached with equal lengths"):
        route_equal("crossing", nets)


def test_nets_one_space_apart_pass_and_one_step_nearer_fail():
    space = tech.MN_SPACE_WIDE
    pitch = round(0.4 + space, 6)
    nets = {"A": ((0.0, 0.0), [(-5.0, 6.0)]), "B": ((0.0, -pitch), [(-5.0 + pitch, 6.0 + 2 * pitch)])}
    route_equal("spaced", nets)
    nearer = round(pitch - tech.GRID, 6)
    nets = {"A": ((0.0, 0.0), [(-5.0, 6.0)]), "B": ((0.0, -nearer), [(-5.0 + pitch, 6.0 + 2 * pitch)])}
    with pytest.raises(ValueError, match="cannot be reached"):
        route_equal("close", nets)


def test_sink_level_with_its_pin_is_refused():
    with pytest.raises(ValueError, match="comes within 0 µm of itself"):
        route_equal("level", {"A": ((0.0, 0.0), [(-5.0, 0.3)])})


@pytest.mark.parametrize("nets, message", [
    ({}, "nets"),
    ({"A": ((0.0, 0.0), [])}, "no sink"),
    ({"A B": ((0.0, 0.0), [(-5.0, 5.0)])}, "SPICE name"),
    ({"A": ((0.0, 0.0025), [(-5.0, 5.0)])}, "grid"),
    ({"A": ((0.0, 0.0), [(-5.0, math.nan)])}, "finite"),
    ({"A": ((0.0, 0.0), [(-5.0, 5.0, "Metal4")])}, "not a metal at or below"),
    ({"A": ((0.0, 0.0), [(-5.0, 5.0, "nokit_metal")])}, "not a metal at or below"),
    ({"A": ((0.0, 0.0), [(-5.0,)])}, "point"),
    ({"A": (0.0, [(-5.0, 5.0)])}, "point"),
    ({"A": ((0.0, 0.0), [(-2001.0, 5.0)])}, "2000"),
])
def test_bad_nets(nets, message):
    with pytest.raises(ValueError, match=message):
        route_equal("bad", nets)


@pytest.mark.parametrize("options, message", [
    (dict(layers=("Metal3", "Metal5")), "neighbouring"),
    (dict(layers=("Metal3", "TopMetal1")), "run on"),
    (dict(layers="Metal3"), "two metals"),
    (dict(width=0.195), "outside"),
    (dict(width=10.005), "outside"),
    (dict(width=0.4025), "grid"),
    (dict(width=0.405), "odd number"),
    (dict(width=0.205), "odd number"),
    (dict(clearance=-0.005), "negative"),
])
def test_bad_options(options, message):
    with pytest.raises(ValueError, match=message):
        route_equal("bad", TWO_SIDES, **options)


def test_layers_either_way_up():
    upward = route_equal("up", TWO_SIDES, layers=("Metal3", "Metal4"))
    downward = route_equal("down", TWO_SIDES, layers=("Metal4", "Metal3"))
    assert upward.lengths == downward.lengths


# example

def test_example_sinks_are_unequally_far():
    routes = module.example("route_four")
    assert len(set(routes.lengths.values())) == 1
    direct = []
    for index, (x, y) in enumerate(module.EXAMPLES["route_four"]["places"], start=1):
        lo_x, lo_y = module.EXAMPLES["route_four"]["lo"]
        direct.append(abs(lo_x - x) + abs(lo_y - y))
    assert len(set(direct)) == 4
    assert routes.netlist.ports[0] == "LO"


# lengths against the LO length check

@pytest.mark.parametrize("places, lo", [
    (module.EXAMPLES["route_four"]["places"], module.EXAMPLES["route_four"]["lo"]),
    (((0.0, 0.0), (4.0, 5.0), (0.0, 12.0)), (30.0, -3.0)),
    (((0.0, 0.0), (9.0, 3.5)), (-12.0, -2.5)),
])
def test_reported_lengths_are_the_checks(tmp_path, places, lo):
    from birch_lattice.checks import lo_lengths
    routes = module.switches("switches", places, lo, 1.0, 0.13, 2)
    layout, top = read_back(tmp_path / "switches.gds", routes.layout)
    measured = lo_lengths.net_routes(lo_lengths.Drawing(layout, top), "LO", len(places), set())
    by_gate = {(round(float(route.x) * layout.dbu, 3), round(float(route.y) * layout.dbu, 3)):
               float(route.length) * layout.dbu for route in measured}
    assert len(by_gate) == len(places)
    for index, (x, y) in enumerate(places, start=1):
        head = module.gate_head(module.gdstk.Cell("scratch"), module.mos.mos("probe", "nmos", 1.0, 0.13, 2), x, y)
        assert by_gate[head] == pytest.approx(routes.lengths[("LO", index)], abs=tech.GRID)


def test_narrow_lines_keep_their_pin_on_the_line():
    routes = route_equal("narrow", TWO_SIDES, width=0.2)
    assert routes.ports["LO"] == ("Metal3", (-0.1, -0.1, 0.1, 0.1))


@pytest.mark.parametrize("clearance", [0.0, 0.005, 0.6, 0.64, 1.0])
def test_a_stack_through_the_columns_metal_keeps_a_pad_and_a_space_away(clearance):
    # Metal4 along x, so the stack from each sink down to Metal1 passes Metal3, the columns' metal
    nets = {"A": ((0.0, 0.0), [(10.0, 5.0, "Metal1")])}
    routes = route_equal("stacked", nets, layers=("Metal4", "Metal3"), width=0.4, clearance=clearance)
    reach = max(clearance, 0.4 + tech.MN_SPACE_WIDE)
    assert routes.columns[("A", 1)] == pytest.approx(10.0 + reach)
    # the column's own metal below the lines along x: no stack passes it and the clearance stands
    plain = route_equal("plain", nets, layers=("Metal3", "Metal4"), width=0.4, clearance=clearance)
    assert plain.columns[("A", 1)] == pytest.approx(10.0 + clearance)


def test_a_nearer_stacked_sink_is_kept_clear_too():
    nets = {"A": ((0.0, 0.0), [(10.0, 5.0, "Metal1"), (8.0, 6.2, "Metal1")])}
    routes = route_equal("stacked", nets, layers=("Metal4", "Metal3"), width=0.4, clearance=0.0)
    for index, (x, _, _) in enumerate(nets["A"][1], start=1):
        assert routes.columns[("A", index)] - x >= 0.4 + tech.MN_SPACE_WIDE - 1e-9


def test_a_single_short_finger_keeps_its_head_on_the_strap(tmp_path):
    from birch_lattice.checks import lo_lengths
    routes = module.switches("single", [(0.0, 0.0)], (20.0, 10.0), 0.3, 0.13, 1)
    layout, top = read_back(tmp_path / "single.gds", routes.layout)
    measured = lo_lengths.net_routes(lo_lengths.Drawing(layout, top), "LO", 1, set())
    assert float(measured[0].length) * layout.dbu == pytest.approx(routes.lengths[("LO", 1)], abs=tech.GRID)
    poly = region(layout, top, "GatPoly").merged()
    assert poly.count() == 1


def test_switches_over_another_switch_or_its_strap_are_refused():
    with pytest.raises(ValueError, match=r"body strap at \(5.35, 1.0\) comes within a space of the switch at "
                                         r"\(0.0, 0.0\)"):
        module.switches("overlap", [(0.0, 0.0), (5.35, 1.0)], (20.0, -10.0), 1.0, 0.13, 2)
    with pytest.raises(ValueError, match=r"switch at \(0.0, 0.0\) comes within"):
        module.switches("overlap", [(0.0, 0.0), (1.5, 0.0)], (20.0, -10.0), 1.0, 0.13, 2)


@pytest.mark.parametrize("width, layers, reach", [
    (0.2, ("Metal3", "Metal4"), 0.64),
    (0.39, ("Metal3", "Metal4"), 0.64),
    (0.4, ("Metal3", "Metal4"), 0.5),
    (0.41, ("Metal4", "Metal3"), 0.645),
    (1.0, ("Metal4", "Metal3"), 0.94),
])
def test_a_stacked_sink_keeps_its_pad_clear_of_the_columns(width, layers, reach):
    # below the pad width two pads a notch apart on one line, and a wide column beside a stack, each need a space
    nets = {"A": ((0.0, 0.0), [(10.0, 5.0, "Metal1")])}
    routes = route_equal("stacked", nets, layers=layers, width=round(width, 6), clearance=0.5)
    assert routes.columns[("A", 1)] == pytest.approx(10.0 + reach)

import klayout.db as kdb
import pytest
from gds_reading import read_back

from birch_lattice import tech
from birch_lattice.npath import block, cells, floorplan, hand

DESIGN = hand.filter.DESIGN


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    views = block.build(hand.switch.F_LO, DESIGN.g_m, DESIGN.c_b, DESIGN.r_b, out)
    layout, top = read_back(out / "npath_filter_read.gds", views["npath_filter"].layout)
    parts = floorplan.Parts(bank=views["switch_bank"], gm=views["gm_cell"], bias=views["bias"],
                            capacitors=views["cb_array"], resistors=views["rb_array"])
    return views, parts, floorplan.plan_block(parts), layout, top


def texts(layout, top):
    found = {}
    for name in tech.METALS:
        index = layout.find_layer(*tech.layer(name).text)
        if index is None:
            continue
        for text in top.shapes(index).each(kdb.Shapes.STexts):
            text = text.text
            found.setdefault(text.string, []).append((name, text.x * layout.dbu, text.y * layout.dbu))
    return found


def placements(top, layout):
    """Origin, mirror and turn of every instance of the top cell and of the paths, by the placed cell's name."""
    found = {}
    for instance in top.each_inst():
        trans = instance.dcplx_trans
        found.setdefault(instance.cell.name, []).append(trans)
        for inner in instance.cell.each_inst():
            found.setdefault(inner.cell.name, []).append(trans * inner.dcplx_trans)
    return found


def test_every_port_and_probed_net_is_named_in_the_top_cell(drawn):
    _, _, _, layout, top = drawn
    names = texts(layout, top)
    for port in cells.NPATH_FILTER_PORTS:
        assert len(names.get(port, [])) == 1, port
    for net in ["VBP", "VBN"] + cells.capacitor_nodes(1) + cells.capacitor_nodes(2):
        assert len(names.get(net, [])) == 1, net


def test_lo_pins_and_baseband_pins_sit_on_the_centre_line_or_below_the_block(drawn):
    _, _, plan, layout, top = drawn
    names = texts(layout, top)
    for phase in range(1, 5):
        _, x, y = names[f"LO{phase}"][0]
        assert x == pytest.approx(0.0, abs=1e-6)
        assert y == pytest.approx(plan.trunks[phase - 1], abs=1e-6)
    for source in cells.PHASES + ("IBIAS",):
        _, _, y = names[source][0]
        assert y == pytest.approx(plan.pin_y, abs=1e-6)


def test_paths_are_mirror_images(drawn):
    _, _, _, layout, top = drawn
    found = placements(top, layout)
    first = found["npath_filter$npath_path1$gm_cell"]
    second = found["npath_filter$npath_path2$gm_cell"]
    assert len(first) == len(second) == 2
    for one, other in zip(sorted(first, key=lambda t: t.disp.y), sorted(second, key=lambda t: t.disp.y)):
        assert other.disp.x == pytest.approx(-one.disp.x, abs=1e-6)
        assert other.disp.y == pytest.approx(one.disp.y, abs=1e-6)
        assert other.is_mirror() != one.is_mirror() or other.angle != one.angle
    for name in ("switch_bank",):
        one, = found[f"npath_filter$npath_path1${name}"]
        other, = found[f"npath_filter$npath_path2${name}"]
        assert other.disp.x == pytest.approx(-one.disp.x, abs=1e-6)
        assert other.disp.y == pytest.approx(one.disp.y, abs=1e-6)


def test_arrays_and_bias_sit_on_the_centre_line(drawn):
    views, _, _, layout, top = drawn
    found = placements(top, layout)
    for name, cell in (("npath_filter$cb_array", views["cb_array"]), ("npath_filter$rb_array", views["rb_array"])):
        trans, = found[name]
        (x0, _), (x1, _) = cell.layout.bounding_box()
        assert trans.disp.x + (x0 + x1) / 2 == pytest.approx(0.0, abs=tech.GRID)


def route_lengths(plan):
    """Centreline length of each LO route from the centre line to its gate access, in um."""
    lengths = []
    for phase in range(len(plan.lo_x)):
        line_x, trunk = plan.lo_x[phase], plan.trunks[phase]
        _, gate_y = plan.gates[phase]
        lengths.append(abs(line_x) + (gate_y - trunk) + (plan.access_x - line_x))
    return lengths


def test_lo_routes_from_the_centre_line_are_equally_long(drawn):
    _, _, plan, _, _ = drawn
    lengths = route_lengths(plan)
    assert max(lengths) - min(lengths) < 1e-6
    # the outermost line takes the highest trunk
    assert plan.lo_x == sorted(plan.lo_x)
    assert plan.trunks == sorted(plan.trunks, reverse=True)

    # route_equal draws them, and its lengths are these, in both paths
    assert set(plan.lo_routes.lengths) == {(f"LO{phase}", sink) for phase in range(1, 5) for sink in (1, 2)}
    for length in plan.lo_routes.lengths.values():
        assert length == pytest.approx(lengths[0], abs=1e-6)
    for phase in range(1, 5):
        assert plan.lo_routes.columns[(f"LO{phase}", 2)] == pytest.approx(-plan.lo_x[phase - 1])


def test_route_lengths_by_hand():
    plan = floorplan.Plan(lo_x=[-10.0, -8.0], trunks=[-1.0, -2.0], gates=[(0, 5.0), (0, 6.0)], access_x=-5.0)
    # 10 + 6 + 5 and 8 + 8 + 3
    assert route_lengths(plan) == [21.0, 19.0]


def test_buses_lie_on_the_resistor_heads(drawn):
    views, _, plan, _, _ = drawn
    for phase, bus in enumerate(plan.buses, start=1):
        _, head = views["rb_array"].ports[f"P1_C{phase}"]
        assert plan.rb_y + (head[1] + head[3]) / 2 == pytest.approx(bus, abs=1e-6)


def test_rings_enclose_the_parts(drawn):
    views, _, plan, layout, top = drawn
    inner = plan.substrate_inner
    (x0, y0), (x1, y1) = views["npath_filter"].layout.bounding_box()
    outer = floorplan.ring_outer(inner, "substrate")
    assert (x0, y0, x1, y1) == pytest.approx(outer, abs=1e-6)
    well = plan.well_inner
    gm_box = floorplan.box_of(views["gm_cell"].layout)
    assert well[0] < plan.gm_x + gm_box[0]
    assert well[1] < plan.gm_q_y + gm_box[1]


def test_area_is_under_the_limit_at_the_design_point(drawn):
    views, _, _, _, _ = drawn
    (x0, y0), (x1, y1) = views["npath_filter"].layout.bounding_box()
    assert (x1 - x0) * (y1 - y0) < hand.arrays.AREA_LIMIT * 1e12


def test_hand_floorplan_is_near_the_drawn_block(drawn):
    views, _, _, _, _ = drawn
    (x0, y0), (x1, y1) = views["npath_filter"].layout.bounding_box()
    width, height = hand.arrays.floorplan(hand.arrays.size_array(hand.arrays.drawn_c_b()))
    assert width * 1e6 == pytest.approx(x1 - x0, rel=0.03)
    assert height * 1e6 == pytest.approx(y1 - y0, rel=0.03)


# repairs found by random draws of build()

def plan_for(tmp_path, f_lo, g_m, c_b, r_b):
    views = block.build(f_lo, g_m, c_b, r_b, tmp_path)
    parts = floorplan.Parts(bank=views["switch_bank"], gm=views["gm_cell"], bias=views["bias"],
                            capacitors=views["cb_array"], resistors=views["rb_array"])
    return views, floorplan.plan_block(parts)


@pytest.mark.parametrize("f_lo, g_m, c_b, r_b", [(1.6048e9, 1.518e-3, 4.754e-12, 147.7),
                                                  (1.895e9, 2.5e-3, 11e-12, 50.0),
                                                  (1.8e9, 2.5e-3, 3.34e-12, 260.0)])
def test_short_r_b_keeps_buses_and_ties_clear(tmp_path, f_lo, g_m, c_b, r_b):
    # draw 7 of seed 16, the first case, shorted its buses to the baseband lines
    views, _ = plan_for(tmp_path, f_lo, g_m, c_b, r_b)
    outermost = -max(abs(x) for x in floorplan.BASEBAND_X)
    assert floorplan.BUS_END <= outermost - floorplan.PAD / 2 - floorplan.WIRE / 2 - tech.MN_SPACE
    _, tie = views["rb_array"].ports["VSS"]
    strap = min(floorplan.VSS_RB_X, tie[2] - floorplan.PAD / 2)
    assert tie[0] + floorplan.PAD / 2 <= -strap and strap + floorplan.PAD / 2 <= tie[2]


def test_narrow_array_moves_every_column_out(tmp_path):
    # an array whose channel falls over the n-well ring's edge once left a riser between two columns
    _, plan = plan_for(tmp_path, 1.8e9, 2.5e-3, 3.34e-12, 260.0)
    assert all(transfer is not None for transfer in plan.transfers)
    risers = [(vertical[0] + vertical[2]) / 2 for vertical in plan.verticals]
    assert max(plan.columns) <= min(risers) - floorplan.NODE_PITCH + 1e-9
    steps = [b - a for a, b in zip(plan.columns, plan.columns[1:])]
    assert min(steps) >= floorplan.NODE_PITCH - 1e-9


def test_wide_array_keeps_columns_under_its_lines(drawn):
    _, _, plan, _, _ = drawn
    assert plan.transfers == [None] * 4
    assert plan.columns == [(vertical[0] + vertical[2]) / 2 for vertical in plan.verticals]

import math

import klayout.db as kdb
import numpy
import pytest
from gds_reading import read_back, region
from grid_points import off_grid_points

from birch_lattice import tech
from birch_lattice.primitives.guard_ring import KINDS, guard_ring, least_width, ring_outer

INNER = (-1.5, 0.0, 2.035, 4.205)
RINGS = [
    ("substrate", None),
    ("substrate", 0.655),
    ("nwell", None),
    ("nwell", 1.005),
]


def read_ring(tmp_path, ring):
    return read_back(tmp_path / f"{ring.layout.name}.gds", ring.layout)


def box(layout, values):
    return kdb.Box(*(round(value / layout.dbu) for value in values))


@pytest.fixture(params=RINGS, ids=[f"{kind}-{width}" for kind, width in RINGS])
def drawn(request, tmp_path):
    kind, width = request.param
    ring = guard_ring(f"ring_{kind}", INNER, kind, width=width)
    layout, top = read_ring(tmp_path, ring)
    return kind, width, ring, layout, top


# structure

def test_rings_are_closed_about_inner(drawn):
    kind, _, _, layout, top = drawn
    inner = kdb.Region(box(layout, INNER))
    names = ["Activ", "Metal1"] + (["NWell"] if kind == "nwell" else ["pSD"])
    for name in names:
        merged = region(layout, top, name).merged()
        assert merged.count() == 1, name
        polygon = next(merged.each())
        assert polygon.holes() == 1, name
        hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(0))))
        assert (inner - hole).is_empty(), name


def test_nothing_overlaps_inner(drawn):
    _, _, _, layout, top = drawn
    inner = box(layout, INNER)
    for index in layout.layer_indexes():
        shapes = kdb.Region(top.begin_shapes_rec(index))
        assert (shapes & kdb.Region(inner)).is_empty(), layout.get_info(index)


def test_implant_and_well_follow_the_kind(drawn):
    kind, _, _, layout, top = drawn
    has = {name: layout.find_layer(*tech.layer(name).drawing) is not None for name in ("pSD", "NWell")}
    assert has == {"pSD": kind == "substrate", "NWell": kind == "nwell"}


def test_pin_and_label_on_metal1(drawn):
    kind, _, ring, layout, top = drawn
    net = "VSS" if kind == "substrate" else "VDD"
    assert list(ring.ports) == [net]
    metal, side = ring.ports[net]
    assert metal == "Metal1"

    texts = kdb.Texts(top.begin_shapes_rec(layout.find_layer(*tech.layer("Metal1").text)))
    assert [text.string for text in texts.each()] == [net]
    pins = kdb.Region(top.begin_shapes_rec(layout.find_layer(*tech.layer("Metal1").pin)))
    assert pins.bbox() == box(layout, side)
    assert (pins - region(layout, top, "Metal1")).is_empty()
    assert region(layout, top, "Metal1").interacting(kdb.Region(next(texts.each()).bbox().enlarged(1))).count() == 1

    assert ring.netlist.ports == [net]
    assert ring.netlist.lines == []


def test_contacts_enclosed_by_activ_and_metal1(drawn):
    _, _, _, layout, top = drawn
    contacts = region(layout, top, "Cont")
    assert contacts.count() > 8
    enclosure = round(tech.ACTIV_ENCLOSE_CONT / layout.dbu)
    assert (contacts.sized(enclosure) - region(layout, top, "Activ")).is_empty()
    assert (contacts - region(layout, top, "Metal1")).is_empty()
    space = round(tech.CONT_SPACE / layout.dbu)
    assert contacts.space_check(space).is_empty()


def test_activ_width_and_outer_box(drawn):
    kind, width, ring, layout, top = drawn
    width = least_width(kind) if width is None else width
    outer = ring_outer(INNER, kind, width)
    assert top.dbbox() == kdb.DBox(*outer)
    activ = region(layout, top, "Activ")
    assert activ.width_check(round(width / layout.dbu)).is_empty()
    assert not activ.width_check(round(width / layout.dbu) + 1).is_empty()


def test_on_grid(drawn):
    _, _, _, layout, top = drawn
    points, off = off_grid_points(layout, top)
    assert points and not off


def test_least_width():
    assert least_width("substrate") == 0.3
    assert least_width("nwell") == 0.3


def test_net_is_given():
    ring = guard_ring("ring_tap", INNER, "nwell", net="AVDD")
    assert list(ring.ports) == ["AVDD"]
    assert ring.netlist.text().splitlines()[0] == ".subckt ring_tap AVDD"


# refusals

@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_width_limit(kind):
    least = least_width(kind)
    guard_ring("ring", INNER, kind, width=least)
    with pytest.raises(ValueError, match="width.*minimum"):
        guard_ring("ring", INNER, kind, width=round(least - tech.GRID, 6))
    with pytest.raises(ValueError, match="width.*grid"):
        guard_ring("ring", INNER, kind, width=least + 0.0025)
    with pytest.raises(ValueError, match="width"):
        ring_outer(INNER, kind, math.nan)


@pytest.mark.parametrize("inner, message", [
    ((0.0, 0.0, 2.0025, 2.0), "grid"),
    ((0.0, 0.0025, 2.0, 2.0), "grid"),
    ((0.0, 0.0, math.nan, 2.0), "finite"),
    ((0.0, -math.inf, 2.0, 2.0), "finite"),
    ((0.0, 0.0, "2", 2.0), "finite"),
    ((0.0, 0.0, 0.0, 2.0), "empty"),
    ((0.0, 2.0, 2.0, 1.0), "empty"),
    ((0.0, 0.0, 2.0), "box"),
    (None, "box"),
])
def test_bad_inner(inner, message):
    with pytest.raises(ValueError, match=f"inner.*{message}"):
        guard_ring("ring", inner, "substrate")


@pytest.mark.parametrize("kind, hole", [("substrate", tech.PSD_SPACE), ("nwell", tech.NW_SPACE)])
def test_hole_limit(kind, hole):
    guard_ring("ring", (0.0, 0.0, hole, 5.0), kind)
    with pytest.raises(ValueError, match="inner.*narrower"):
        guard_ring("ring", (0.0, 0.0, 5.0, round(hole - tech.GRID, 6)), kind)


def test_bad_kind_and_names():
    with pytest.raises(ValueError, match="kind.*nokit"):
        guard_ring("ring", INNER, "nokit_substrate")
    with pytest.raises(ValueError, match="kind.*ptap"):
        ring_outer(INNER, "ptap")
    for net in ("V DD", "", "1VSS", 3):
        with pytest.raises(ValueError, match="net"):
            guard_ring("ring", INNER, "nwell", net=net)
    with pytest.raises(ValueError, match="name.*ring one"):
        guard_ring("ring one", INNER, "nwell")


# bounds

@pytest.mark.parametrize("kind", KINDS)
def test_largest_side_is_drawn_and_one_step_more_refused(kind):
    side = tech.RING_MAX_SIDE
    ring = guard_ring("ring", (0.0, 0.0, side, 10.0), kind)
    (x0, _), (x1, _) = ring.layout.bounding_box()
    assert x1 - x0 > side
    with pytest.raises(ValueError, match="over the 2000 µm side"):
        guard_ring("ring", (0.0, 0.0, side + tech.GRID, 10.0), kind)
    with pytest.raises(ValueError, match="over the 2000 µm side"):
        guard_ring("ring", (0.0, 0.0, 10.0, 1e6), kind)


@pytest.mark.parametrize("kind", KINDS)
def test_widest_band_is_drawn_and_one_step_more_refused(kind):
    guard_ring("ring", (0.0, 0.0, 10.0, 10.0), kind, width=tech.RING_MAX_WIDTH)
    with pytest.raises(ValueError, match=r"width = 10.005 µm is over the 10 µm"):
        guard_ring("ring", (0.0, 0.0, 10.0, 10.0), kind, width=tech.RING_MAX_WIDTH + tech.GRID)


def test_numpy_edges_and_width_are_numbers():
    plain = guard_ring("ring", (0.0, 0.0, 10.0, 12.0), "substrate", width=0.6)
    drawn = guard_ring("ring", tuple(numpy.float32(value) for value in (0.0, 0.0, 10.0, 12.0)), "substrate",
                       width=numpy.float64(0.6))
    assert drawn.layout.bounding_box() == plain.layout.bounding_box()
    with pytest.raises(ValueError, match=r"edge at 10.001 µm, off the"):
        guard_ring("ring", (numpy.int64(0), 0.0, numpy.float32(10.001), 12.0), "substrate")


# about a cell

def test_ring_about_a_cell_keeps_the_least_clearance():
    from birch_lattice.devices import mos
    from birch_lattice.primitives.guard_ring import least_clearance
    device = mos.mos("core", "pmos", 1.0, 0.13, 2)
    (x0, y0), (x1, y1) = device.cell.bounding_box()
    for kind in KINDS:
        ring = guard_ring("ring", device.cell, kind)
        clearance = least_clearance(kind)
        assert ring_outer(device.cell, kind) == ring_outer((x0, y0, x1, y1), kind, clearance=clearance)
        wider = ring_outer(device.cell, kind, clearance=clearance + 1.0)
        assert wider[0] == pytest.approx(ring_outer(device.cell, kind)[0] - 1.0)
        with pytest.raises(ValueError, match=f"clearance = {round(clearance - tech.GRID, 6)} µm is below"):
            guard_ring("ring", device.cell, kind, clearance=round(clearance - tech.GRID, 6))
        (rx0, _), _ = ring.layout.bounding_box()
        assert rx0 < x0 - clearance


def test_clearance_about_a_box_and_its_refusals():
    grown = ring_outer((0.0, 0.0, 2.0, 2.0), "substrate", clearance=0.5)
    assert grown == ring_outer((-0.5, -0.5, 2.5, 2.5), "substrate")
    for value, message in ((-0.005, "negative"), (0.0025, "grid"), (math.nan, "grid"), ("1", "grid")):
        with pytest.raises(ValueError, match=f"clearance.*{message}"):
            guard_ring("ring", (0.0, 0.0, 2.0, 2.0), "substrate", clearance=value)


def test_empty_cell_is_refused():
    import gdstk
    with pytest.raises(ValueError, match="empty"):
        guard_ring("ring", gdstk.Cell("nothing"), "nwell")


# examples

@pytest.mark.parametrize("name", ["ring_substrate_small", "ring_substrate_large", "ring_nwell_small",
                                  "ring_nwell_large"])
def test_examples_tie_the_ring_to_the_body(tmp_path, name):
    from birch_lattice.primitives import guard_ring as module
    cell = module.example(name)
    layout, top = read_back(tmp_path / f"{name}.gds", cell.layout)
    names = {child.name for child in layout.each_cell()}
    assert {f"{name}$core", f"{name}$guard"} <= names
    metal = region(layout, top, "Metal1").merged()
    ring = next(child for child in layout.each_cell() if child.name == f"{name}$guard")
    ring_metal = kdb.Region(ring.begin_shapes_rec(layout.find_layer(*tech.layer("Metal1").drawing)))
    tie = kdb.Box(*(round(value / layout.dbu) for value in cell.ports["B"][1]))
    joined = metal.interacting(kdb.Region(tie))
    assert joined.count() == 1
    assert not (joined & ring_metal).is_empty()
    assert cell.netlist.ports == ["D", "G", "S", "B"]


def test_substrate_hole_holds_the_least_area_of_pSD():
    guard_ring("ring", (0.0, 0.0, 0.5, 0.5), "substrate")
    guard_ring("ring", (0.0, 0.0, 0.31, 0.81), "substrate")
    for inner in ((0.0, 0.0, 0.495, 0.5), (0.0, 0.0, 0.31, 0.805)):
        with pytest.raises(ValueError, match="pSD.l"):
            guard_ring("ring", inner, "substrate")
    guard_ring("ring", (0.0, 0.0, 0.62, 0.62), "nwell")

import gdstk
import pytest

from birch_lattice import tech
from birch_lattice.layout import label, pin, rect
from birch_lattice.primitives.wiring import PAD, stripped, via_stack, wire


def shapes(cell, name):
    number = tech.layer(name).number
    return [polygon.bounding_box() for polygon in cell.polygons if polygon.layer == number]


def size(box):
    (x0, y0), (x1, y1) = box
    return round(x1 - x0, 6), round(y1 - y0, 6)


def test_full_stack_has_every_cut_and_pad():
    cell = gdstk.Cell("stack")
    pads = via_stack(cell, 1.0, 2.0, "Metal1", "TopMetal1")
    assert sorted(pads) == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
    for cut in ("Via1", "Via2", "Via3", "Via4"):
        assert [size(box) for box in shapes(cell, cut)] == [(tech.VIA_SIZE, tech.VIA_SIZE)]
    assert [size(box) for box in shapes(cell, "TopVia1")] == [(tech.TV1_SIZE, tech.TV1_SIZE)]
    # TopVia1 sets the Metal5 pad, TM1.a the TopMetal1 pad
    assert size(shapes(cell, "Metal5")[0])[0] >= tech.TV1_SIZE + 2 * tech.M5_ENCLOSE_TV1
    assert size(shapes(cell, "TopMetal1")[0])[0] >= tech.TM1_WIDTH
    assert size(shapes(cell, "Metal2")[0]) == (PAD, PAD)


def test_stack_on_a_drawn_line_leaves_out_its_lowest_pad():
    cell = gdstk.Cell("landing")
    pads = via_stack(cell, 0.0, 0.0, "Metal2", "Metal4", base=False)
    assert sorted(pads) == ["Metal3", "Metal4"]
    assert shapes(cell, "Metal2") == []
    assert len(shapes(cell, "Via2")) == 1


@pytest.mark.parametrize("low, high", [("Metal3", "Metal3"), ("Metal4", "Metal2")])
def test_stack_must_rise(low, high):
    with pytest.raises(ValueError, match="lower metal to a higher one"):
        via_stack(gdstk.Cell("bad"), 0.0, 0.0, low, high)


def test_stack_off_the_grid_is_refused():
    with pytest.raises(ValueError, match="off the"):
        via_stack(gdstk.Cell("bad"), 0.0025, 0.0, "Metal1", "Metal2")


def test_wire_reaches_half_its_width_past_each_end():
    cell = gdstk.Cell("wire")
    assert wire(cell, "Metal3", (0.0, 1.0), (5.0, 1.0)) == (-0.2, 0.8, 5.2, 1.2)
    assert wire(cell, "Metal4", (2.0, 3.0), (2.0, -1.0), width=0.3) == (1.85, -1.15, 2.15, 3.15)


@pytest.mark.parametrize("end", [(1.0, 1.0), (0.0025, 0.0)])
def test_wire_refuses_a_diagonal_or_an_off_grid_end(end):
    with pytest.raises(ValueError):
        wire(gdstk.Cell("bad"), "Metal3", (0.0, 0.0), end)


def test_stripped_copy_keeps_shapes_and_references_but_no_labels_or_pins():
    inner = gdstk.Cell("inner")
    rect(inner, "Metal1", 0, 0, 1, 1)
    cell = gdstk.Cell("outer")
    rect(cell, "Metal2", 0, 0, 2, 2)
    pin(cell, "A", "Metal2", (0, 0, 2, 2))
    label(cell, "B", "Metal2", (0, 0, 2, 2))
    cell.add(gdstk.Reference(inner, (5, 0), rotation=1.5707963267948966, x_reflection=True))
    copy = stripped(cell, "outer_copy")
    assert copy.name == "outer_copy"
    assert copy.labels == []
    assert [polygon.datatype for polygon in copy.polygons] == [tech.DRAWING]
    reference, = copy.references
    assert reference.cell is inner and reference.x_reflection and tuple(reference.origin) == (5, 0)

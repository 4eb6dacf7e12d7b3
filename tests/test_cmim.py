import math

import pytest
from gds_reading import read_back, region
from grid_points import off_grid_points

from birch_lattice import tech
from birch_lattice.devices import cmim, examples

# the examples, the design's unit, odd grid steps, a plate at the TopMetal1 minimum, and the largest area
SIZES = [tuple(size.values()) for size in examples.CMIM_EXAMPLES.values()] + [
    (19.12, 19.12),
    (2.675, 2.685),
    (1.5, 2.005),
    (3.005, 74.995),
    (75.0, 75.0),
]


def case_name(size):
    return f"w{size[0]}_l{size[1]}"


# sizes

@pytest.mark.parametrize("width, length, message", [
    ("1", 2.0, "number"),
    (True, 2.0, "number"),
    (float("nan"), 2.0, "number"),
    (2.0, float("inf"), "number"),
    (0, 2.0, "positive"),
    (2.0, -1.0, "positive"),
    (2.0025, 2.0, "grid"),
    (1.135, 2.0, "below the minimum"),
    (2.0, 1.135, "below the minimum"),
    (1.14, 1.14, "below the 1.3 um2"),
    (75.0, 75.005, "above the 5625 um2"),
    (75.005, 75.0, "above the 5625 um2"),
])
def test_bad_sizes(width, length, message):
    with pytest.raises(ValueError, match=message):
        cmim.cmim("bad", width, length)
    with pytest.raises(ValueError, match=message):
        cmim.instance_line("XC1", "TOP", "BOTTOM", width, length)


@pytest.mark.parametrize("width, length", [(1.14, 1.145), (1.145, 1.14), (75.0, 75.0), (1.2, 70.0)])
def test_sizes_at_the_limits_are_drawn(width, length):
    assert cmim.cmim("edge", width, length).cell.name == "edge"
    assert cmim.instance_line("XC1", "TOP", "BOTTOM", width, length)


def test_bad_names():
    for name in ("", "1c", "c 1", None):
        with pytest.raises(ValueError, match="cell name"):
            cmim.cmim(name, 5.0, 5.0)
    for name in ("C1", "", "X C1", 7):
        with pytest.raises(ValueError, match="instance name"):
            cmim.instance_line(name, "TOP", "BOTTOM", 5.0, 5.0)
    with pytest.raises(ValueError, match="net name"):
        cmim.instance_line("XC1", "TOP", "", 5.0, 5.0)


def test_instance_line_puts_the_top_plate_first():
    assert cmim.instance_line("XC1", "TOP", "BOTTOM", 19.4, 19.4) == "XC1 TOP BOTTOM cap_cmim w=19.4u l=19.4u"
    assert cmim.instance_line("XC2", "P1_C1", "VSS", 7.385, 13.005) == "XC2 P1_C1 VSS cap_cmim w=7.385u l=13.005u"


# layout

def read_case(tmp_path, width, length):
    top, _ = examples.cmim_example("cmim_case", width, length)
    return read_back(tmp_path / "cmim_case.gds", top)


def merged(layout, top, name):
    return region(layout, top, name).merged()


def microns(box, dbu):
    return tuple(round(value * dbu, 6) for value in (box.left, box.bottom, box.right, box.top))


@pytest.mark.parametrize("size", SIZES, ids=case_name)
def test_every_shape_on_grid(tmp_path, size):
    layout, top = read_case(tmp_path, *size)
    points, off = off_grid_points(layout, top)
    assert points > 0
    assert not off


@pytest.mark.parametrize("size", SIZES, ids=case_name)
def test_plates_and_mim(tmp_path, size):
    width, length = size
    layout, top = read_case(tmp_path, width, length)
    mim = merged(layout, top, "MIM")
    assert mim.count() == 1
    assert microns(mim.bbox(), layout.dbu) == (0.0, 0.0, width, length)
    bottom = merged(layout, top, "Metal5")
    assert bottom.count() == 1
    assert microns(bottom.bbox(), layout.dbu) == (-0.6, -0.6, round(width + 0.6, 6), round(length + 0.6, 6))

    # the plate stays 0.52 um inside the MIM, and is 1.64 um wide where the MIM is too small for that
    plate = merged(layout, top, "TopMetal1")
    assert plate.count() == 1
    x0, y0, x1, y1 = microns(plate.bbox(), layout.dbu)
    for low, high, side in ((x0, x1, width), (y0, y1, length)):
        expected = max(round(side - 1.04, 6), 1.64)
        assert round(high - low, 6) == expected
        assert abs((low + high) / 2 - side / 2) <= tech.GRID / 2 + 1e-9


@pytest.mark.parametrize("size", SIZES, ids=case_name)
def test_vmim_fills_the_plate(tmp_path, size):
    width, length = size
    layout, top = read_case(tmp_path, width, length)
    vias = merged(layout, top, "Vmim")
    plate = microns(merged(layout, top, "TopMetal1").bbox(), layout.dbu)
    columns, rows = set(), set()
    for polygon in vias.each():
        x0, y0, x1, y1 = microns(polygon.bbox(), layout.dbu)
        assert (round(x1 - x0, 6), round(y1 - y0, 6)) == (0.42, 0.42)
        # inside the MIM by 0.36 um and inside the plate by 0.42 um
        assert min(x0, y0) >= 0.36 - 1e-9 and x1 <= width - 0.36 + 1e-9 and y1 <= length - 0.36 + 1e-9
        assert x0 >= plate[0] + 0.42 - 1e-9 and x1 <= plate[2] - 0.42 + 1e-9
        assert y0 >= plate[1] + 0.42 - 1e-9 and y1 <= plate[3] - 0.42 + 1e-9
        columns.add(x0)
        rows.add(y0)
    assert vias.count() == len(columns) * len(rows)

    # one more column or row on the 0.84 um pitch would not fit
    for count, low, high, side in ((len(columns), plate[0], plate[2], width), (len(rows), plate[1], plate[3], length)):
        margin = max(0.36, 0.42 - (high - low - side) / 2)
        assert count == math.floor((side - 2 * margin + 0.42) / 0.84 + 1e-9)


def test_ports_are_the_plates():
    device = cmim.cmim("ports", 10.0, 20.0)
    assert device.ports["TOP"] == ("TopMetal1", (0.52, 0.52, 9.48, 19.48))
    assert device.ports["BOTTOM"] == ("Metal5", (-0.6, -0.6, 10.6, 20.6))


@pytest.mark.parametrize("side, gap", [
    (19.12, 0.6),
    # a 1.64 um plate over a 1.145 um MIM overhangs by 0.2475 um on average, so the plates need 1.64 + 0.495
    (1.145, 2.135),
    # 1.64 + 1.04 is the smallest MIM whose plate fits inside it
    (2.68, 0.6),
    (2.675, 0.605),
])
def test_tile_gap_by_hand(side, gap):
    assert cmim.tile_gap(side) == pytest.approx(gap)

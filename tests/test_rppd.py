import pytest
from gds_reading import read_back, region
from grid_points import off_grid_points

from birch_lattice.devices import examples, rppd

# the examples, odd grid steps each way, and both maxima
SIZES = [tuple(size.values()) for size in examples.RPPD_EXAMPLES.values()] + [
    (0.505, 0.505),
    (0.5, 0.745),
    (1.115, 0.5),
    (3.005, 47.995),
    (9.995, 0.835),
    (100.0, 100.0),
]


def case_name(size):
    return f"w{size[0]}_l{size[1]}"


@pytest.mark.parametrize("width, length, message", [
    ("1", 1.0, "number"),
    (True, 1.0, "number"),
    (1.0, None, "number"),
    (float("nan"), 1.0, "number"),
    (1.0, float("inf"), "number"),
    (0, 1.0, "positive"),
    (1.0, -0.5, "positive"),
    (1.0025, 1.0, "grid"),
    (1.0, 0.5025, "grid"),
    (0.495, 1.0, "minimum"),
    (1.0, 0.495, "minimum"),
    (100.005, 1.0, "maximum"),
    (1.0, 100.005, "maximum"),
])
def test_bad_sizes(width, length, message):
    with pytest.raises(ValueError, match=message):
        rppd.rppd("bad", width, length)
    with pytest.raises(ValueError, match=message):
        rppd.instance_line("XR1", "A", "B", "VSS", width, length)


def test_bad_names():
    for name in ("", "1r", "r 1", None):
        with pytest.raises(ValueError, match="cell name"):
            rppd.rppd(name, 1.0, 1.0)
    for name in ("R1", "", "X R1", 7):
        with pytest.raises(ValueError, match="instance name"):
            rppd.instance_line(name, "A", "B", "VSS", 1.0, 1.0)
    with pytest.raises(ValueError, match="net name"):
        rppd.instance_line("XR1", "A", "B", "", 1.0, 1.0)


def test_instance_line():
    assert rppd.instance_line("XR1", "A", "B", "VSS", 1.0, 2.0) == "XR1 A B VSS rppd w=1u l=2u b=0"
    assert rppd.instance_line("XR2", "P", "N", "SUB", 0.735, 3.365) == "XR2 P N SUB rppd w=0.735u l=3.365u b=0"


def read_case(tmp_path, width, length):
    top, _ = examples.rppd_example("rppd_case", width, length)
    return read_back(tmp_path / "rppd_case.gds", top)


@pytest.mark.parametrize("size", SIZES, ids=case_name)
def test_every_shape_on_grid(tmp_path, size):
    layout, top = read_case(tmp_path, *size)
    points, off = off_grid_points(layout, top)
    assert points > 0
    assert not off


@pytest.mark.parametrize("size", SIZES, ids=case_name)
def test_body_has_the_asked_size(tmp_path, size):
    width, length = size
    layout, top = read_case(tmp_path, width, length)
    body = (region(layout, top, "GatPoly") & region(layout, top, "SalBlock")).merged()
    assert body.count() == 1
    box = body.bbox()
    assert body.area() == box.area()
    assert (box.width(), box.height()) == (round(length / layout.dbu), round(width / layout.dbu))

    # the body lies between the two head bars
    device = rppd.rppd("d", width, length)
    left = device.ports["A"][1][2] / layout.dbu
    right = device.ports["B"][1][0] / layout.dbu
    assert left < box.left and box.right < right

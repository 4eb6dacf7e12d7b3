import gdstk
import klayout.db as kdb
import pytest
from grid_points import off_grid_points

from birch_lattice import tech
from birch_lattice.devices import examples
from birch_lattice.layout import TIMESTAMP, centred, rect, write_gds
from birch_lattice.npath import block, hand

# the signed-off examples and more lengths that are an odd number of grid steps
OPTION_SETS = list(examples.EXAMPLES.values()) + [
    dict(kind="pmos", width=2.0, length=0.135, fingers=1, gate="top", dummies=False),
    dict(kind="pmos", width=0.6, length=0.155, fingers=1, gate="both", dummies=False),
    dict(kind="nmos", width=0.3, length=0.145, fingers=2, gate="top", dummies=True),
    dict(kind="nmos", width=1.235, length=1.005, fingers=5, gate="top", dummies=True),
    dict(kind="pmos", width=0.455, length=0.215, fingers=1, gate="top", dummies=True),
]

CUTS = {"Cont": tech.CONT_SIZE, "Via1": tech.VIA_SIZE}


def case_name(options):
    return "{kind}_{width}_{length}_{fingers}_{gate}_{dummies}".format(**options)


def read_back(tmp_path, options):
    top, _ = examples.example("grid_case", **options)
    path = tmp_path / "grid_case.gds"
    write_gds(path, top)
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


@pytest.mark.parametrize("options", OPTION_SETS, ids=case_name)
def test_every_shape_on_grid(tmp_path, options):
    layout, top = read_back(tmp_path, options)
    points, off = off_grid_points(layout, top)
    assert points > 0
    assert not off


@pytest.mark.parametrize("options", OPTION_SETS, ids=case_name)
def test_every_cut_has_the_cut_size(tmp_path, options):
    layout, top = read_back(tmp_path, options)
    for name, size in CUTS.items():
        number, purpose = tech.layer(name).drawing
        index = layout.find_layer(number, purpose)
        assert index is not None, f"no {name} in the cell"
        region = kdb.Region(top.begin_shapes_rec(index))
        assert region.count() > 0
        expected = round(size / layout.dbu)
        for polygon in region.each():
            box = polygon.bbox()
            assert polygon.is_box() and (box.width(), box.height()) == (expected, expected), f"{name} {box}"


def test_rect_refuses_half_a_step():
    cell = gdstk.Cell("probe")
    with pytest.raises(ValueError, match="grid"):
        rect(cell, "Metal1", 0.0025, 0.0, 0.3, 0.3)
    with pytest.raises(ValueError, match="grid"):
        rect(cell, "Metal1", 0.0, 0.0, 0.3, 0.3025)
    # rounding noise of a sum of grid values is accepted
    assert rect(cell, "Metal1", 0.34 + 0.13, 0.0, 0.3 + 0.38, 0.3) == (0.47, 0.0, 0.68, 0.3)


def test_centred():
    assert centred(0.08, 0.30) == (-0.07, 0.23)
    assert centred(0.0825, 0.30) == (-0.07, 0.23)
    assert centred(0.0025, 0.01) == (-0.005, 0.005)
    assert centred(-0.0025, 0.01) == (-0.01, 0.0)
    for size in (0.3025, 0.0, -0.3, float("nan")):
        with pytest.raises(ValueError):
            centred(0.1, size)


def gds_dates(path):
    """The dates of the BGNLIB and BGNSTR records."""
    data = path.read_bytes()
    dates = []
    position = 0
    while position < len(data):
        length = int.from_bytes(data[position:position + 2], "big")
        if length < 4:
            raise ValueError(f"garbled GDS record at byte {position} of {path}")
        if data[position + 2] in (0x01, 0x05):
            words = data[position + 4:position + 28]
            dates.append(tuple(int.from_bytes(words[at:at + 2], "big", signed=True) for at in range(0, 24, 2)))
        position += length
    return dates


def build_all(out):
    examples.build(out)
    block.build(hand.switch.F_LO, hand.filter.DESIGN.g_m, hand.filter.DESIGN.c_b, hand.filter.DESIGN.r_b, out)
    return sorted((out / "gds").glob("*.gds"))


# the cells that block.build() writes
BLOCK_CELLS = ("switch_bank", "gm_cell", "bias", "cb_array", "rb_array", "npath_filter")


def test_rebuild_is_byte_identical(tmp_path):
    first = build_all(tmp_path / "first")
    second = build_all(tmp_path / "second")
    assert [path.name for path in first] == [path.name for path in second]
    assert len(first) == (len(examples.EXAMPLES) + len(examples.RPPD_EXAMPLES) + len(examples.CMIM_EXAMPLES)
                          + len(BLOCK_CELLS))
    for one, other in zip(first, second):
        assert one.read_bytes() == other.read_bytes(), one.name

    # the stamp is fixed, so builds a second apart agree too
    stamp = (TIMESTAMP.month, TIMESTAMP.day, TIMESTAMP.hour, TIMESTAMP.minute, TIMESTAMP.second)
    for path in first:
        dates = gds_dates(path)
        assert len(dates) >= 2
        for date in dates:
            for half in (date[:6], date[6:]):
                assert half[0] in (TIMESTAMP.year, TIMESTAMP.year - 1900) and half[1:] == stamp, path.name


def test_garbled_gds_is_refused(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x02\x00\x02")
    with pytest.raises(ValueError, match="garbled"):
        gds_dates(path)


def test_off_grid_point_is_found():
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    index = layout.layer(8, 0)
    top.shapes(index).insert(kdb.DBox(0, 0, 1.0, 1.0))
    assert off_grid_points(layout, top) == (4, [])
    top.shapes(index).insert(kdb.DBox(0.0025, 0, 1.0, 1.0))
    points, off = off_grid_points(layout, top)
    assert points == 8 and len(off) == 2

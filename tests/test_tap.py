import math

import klayout.db as kdb
import pytest
from gds_reading import read_back, region

from birch_lattice import tech
from birch_lattice.devices import tap


@pytest.mark.parametrize("kind, length", [("ptap", 0.635), ("ptap", 5.0), ("ntap", 0.41), ("ntap", 12.345)])
def test_row_holds_its_contacts(tmp_path, kind, length):
    cell = tap.tap_row(f"tap_{kind}", kind, length)
    layout, top = read_back(tmp_path / "tap.gds", cell.layout)
    activ = region(layout, top, "Activ")
    contacts = region(layout, top, "Cont")
    assert activ.count() == 1
    assert activ.bbox().width() == round(length / layout.dbu)
    assert activ.bbox().height() == round(tap.HEIGHT / layout.dbu)

    # one row, as many cuts as Cnt.a and Cnt.b let through
    count = math.floor((length - 2 * tech.ACTIV_ENCLOSE_CONT + tech.CONT_SPACE) / (tech.CONT_SIZE + tech.CONT_SPACE)
                       + 1e-9)
    assert contacts.count() == count
    assert (contacts.sized(round(tech.ACTIV_ENCLOSE_CONT / layout.dbu)) - activ).is_empty()
    assert (contacts - region(layout, top, "Metal1")).is_empty()

    # implant or well, and a bar that meets M1.d
    other = "pSD" if kind == "ptap" else "NWell"
    assert (activ - region(layout, top, other)).is_empty()
    assert region(layout, top, "Metal1").merged().area() * layout.dbu ** 2 >= tech.M1_AREA - 1e-9
    net = tap.NETS[kind]
    assert list(cell.ports) == [net] and cell.netlist.ports == [net] and cell.netlist.lines == []


def test_well_of_an_ntap_is_wide_enough(tmp_path):
    cell = tap.tap_row("tap", "ntap", tap.least_length("ntap"))
    layout, top = read_back(tmp_path / "tap.gds", cell.layout)
    well = region(layout, top, "NWell")
    assert well.width_check(round(tech.NW_WIDTH / layout.dbu)).is_empty()


def test_least_length_by_hand():
    # pSD.k: (L + 0.06) x 0.36 um of pSD holds 0.25 um2 from L = 0.6344 um; Act.d: L x 0.3 um holds 0.122 um2
    # from L = 0.4067 um
    assert tap.least_length("ptap") == 0.635
    assert tap.least_length("ntap") == 0.41


@pytest.mark.parametrize("kind", tap.KINDS)
def test_refusals(kind):
    least = tap.least_length(kind)
    tap.tap_row("tap", kind, least)
    with pytest.raises(ValueError, match="below the minimum"):
        tap.tap_row("tap", kind, round(least - tech.GRID, 6))
    tap.tap_row("tap", kind, tap.LONGEST)
    with pytest.raises(ValueError, match="over the 2000 µm"):
        tap.tap_row("tap", kind, tap.LONGEST + tech.GRID)
    with pytest.raises(ValueError, match="grid"):
        tap.tap_row("tap", kind, 1.0025)
    with pytest.raises(ValueError, match="kind.*nokit"):
        tap.tap_row("tap", "nokit", 1.0)
    for net in ("V DD", "", 3):
        with pytest.raises(ValueError, match="net"):
            tap.tap_row("tap", kind, 1.0, net=net)


def test_row_without_room_for_a_contact_is_refused_unless_its_metal_is_given():
    import gdstk
    cell = gdstk.Cell("rows")
    with pytest.raises(ValueError, match="holds no contact"):
        tap.tap(cell, "ptap", (0, 0, 0.3, 0.3), (0.07, 0.07, 0.2, 0.23))
    activ, bar = tap.tap(cell, "ptap", (0, 0, 0.3, 0.3), (0.07, 0.07, 0.2, 0.23), (0.0, 0.0, 0.3, 0.3))
    assert bar == (0.0, 0.0, 0.3, 0.3)
    assert not [polygon for polygon in cell.polygons if polygon.layer == tech.layer("Cont").number]


def test_column_runs_along_y(tmp_path):
    import gdstk
    cell = gdstk.Cell("column")
    tap.tap(cell, "ntap", (0, 0, 0.3, 3.0), (0.07, 0.07, 0.23, 2.93))
    layout, top = read_back(tmp_path / "column.gds", cell)
    contacts = region(layout, top, "Cont")
    assert contacts.count() == 8
    assert contacts.bbox().width() == round(tech.CONT_SIZE / layout.dbu)

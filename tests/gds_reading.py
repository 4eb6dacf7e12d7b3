import klayout.db as kdb

from birch_lattice import tech
from birch_lattice.layout import write_gds


def read_back(path, top):
    """Write a gdstk cell to `path` and read it back with KLayout: (layout, top cell)."""
    write_gds(path, top)
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, top, name):
    """The flattened drawing shapes of one layer; a layer missing from the cell fails the test."""
    index = layout.find_layer(*tech.layer(name).drawing)
    assert index is not None, f"no {name} in the cell"
    return kdb.Region(top.begin_shapes_rec(index))

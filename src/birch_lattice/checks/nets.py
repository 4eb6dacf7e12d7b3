from pathlib import Path

import klayout.db as kdb

from birch_lattice.checks.spice import Undecided


class Unlabelled(Undecided):
    pass


def inside(polygon):
    """A point strictly inside a polygon: the vertex mean of one convex piece."""
    piece = next(iter(kdb.Region(polygon).decompose_convex_to_region().each()))
    points = list(piece.each_point_hull())
    return kdb.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def label(names, net, what):
    """The one label of an extracted net, from the labels found on each net's cluster."""
    labels = sorted(names.get(net.cluster_id, ())) if net is not None else []
    if not labels:
        raise Unlabelled(f"{what} is on no labelled net")
    if len(labels) > 1:
        raise Undecided(f"{what} is on a net that joins the labels {', '.join(labels)}")
    return labels[0]


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise Undecided("no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Undecided(f"cannot read it as GDS ({error})") from None
    return layout


def top_cell(layout):
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise Undecided(f"{len(tops)} top cells, not one")
    return layout.cell(tops[0])

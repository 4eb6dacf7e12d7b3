import datetime
import math
from dataclasses import dataclass, field

import gdstk

from birch_lattice import tech
from birch_lattice.tech import layer


@dataclass
class Cell:
    """A drawn cell with the netlist written for it and its ports, each a (metal, box)."""
    layout: gdstk.Cell
    netlist: object
    ports: dict = field(default_factory=dict)


# gdstk stamps the time of writing otherwise, and then two builds of one layout differ
TIMESTAMP = datetime.datetime(2000, 1, 1)


def rect(cell, name, x0, y0, x1, y1, purpose=tech.DRAWING):
    # snapping here would move the two edges of a shape centred half a step off the grid in opposite directions
    for value in (x0, y0, x1, y1):
        if not tech.on_grid(value):
            raise ValueError(f"{name} edge at {value:.6g} um is off the {tech.GRID} um grid")
    x0, y0, x1, y1 = (tech.snap(value) for value in (x0, y0, x1, y1))
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty {name} rectangle ({x0}, {y0}, {x1}, {y1})")
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer(name).number, datatype=purpose))
    return (x0, y0, x1, y1)


def pin(cell, net, name, box):
    """A port: the pin shape and a text label at its middle, both on the metal's own layer."""
    rect(cell, name, *box, purpose=tech.PIN)
    middle = (tech.snap((box[0] + box[2]) / 2), tech.snap((box[1] + box[3]) / 2))
    cell.add(gdstk.Label(net, middle, layer=layer(name).number, texttype=tech.TEXT))


def label(cell, net, name, box):
    """A net name without a pin, so that an inner net keeps its schematic name after extraction."""
    middle = (tech.snap((box[0] + box[2]) / 2), tech.snap((box[1] + box[3]) / 2))
    cell.add(gdstk.Label(net, middle, layer=layer(name).number, texttype=tech.TEXT))


def centred(middle, size):
    """Low and high edge of a span of `size` about `middle`, half a step low where the grid forces it."""
    if not tech.on_grid(size) or size <= 0:
        raise ValueError(f"span of {size!r} um is not a positive whole number of grid steps")
    low = math.floor((middle - size / 2) / tech.GRID + 1e-6) * tech.GRID
    return tech.snap(low), tech.snap(low + size)


def offset(box, dx, dy=0.0):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def write_gds(path, top):
    library = gdstk.Library("birch_lattice", unit=1e-6, precision=tech.GRID * 1e-6 / 5)
    library.add(top, *top.dependencies(True))
    library.write_gds(path, timestamp=TIMESTAMP)
    return library

import datetime
import math
import numbers
from dataclasses import dataclass, field

import gdstk

from birch_lattice import tech
from birch_lattice.tech import layer


# gdstk stamps the time of writing otherwise, and then two builds of one layout differ
TIMESTAMP = datetime.datetime(2000, 1, 1)

# a subcell's name joins its parent's name and its part with a character that no SPICE name holds, so that no
# name that a caller gives can take it
SEPARATOR = "$"


@dataclass
class Cell:
    """A drawn cell with the netlist written for it and its ports, each a (metal, box)."""
    layout: gdstk.Cell
    netlist: object
    ports: dict = field(default_factory=dict)

    def write(self, gds=None, spice=None, title=None):
        """The layout with its subcells to `gds`, and the netlist as SPICE to `spice`; either may be left out."""
        if gds is None and spice is None:
            raise ValueError("give a GDS path, a SPICE path or both")
        if gds is not None:
            write_gds(gds, self.layout)
        if spice is not None:
            from birch_lattice import netlist
            netlist.write(spice, [self.netlist], title or f"{self.layout.name}, written by birch_lattice")


def part_name(parent, part):
    """Name of the subcell `part` of the cell `parent`."""
    return f"{parent}{SEPARATOR}{part}"


def renamed(cell, name):
    """The cell under a subcell's name, which the generators' own name checks would refuse."""
    cell.name = name
    return cell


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


def contents(cell):
    """What a cell draws, in a form that compares equal for two cells drawn alike."""
    polygons = sorted((polygon.layer, polygon.datatype, tuple(map(tuple, polygon.points.round(6).tolist())))
                      for polygon in cell.polygons)
    labels = sorted((label.layer, label.texttype, label.text, tuple(round(value, 6) for value in label.origin))
                    for label in cell.labels)
    references = sorted((reference.cell.name if isinstance(reference.cell, gdstk.Cell) else str(reference.cell),
                         tuple(round(value, 6) for value in reference.origin), reference.rotation,
                         reference.magnification, reference.x_reflection) for reference in cell.references)
    return polygons, labels, references


def hierarchy(top):
    """The top cell and every cell below it, each object once; gdstk's own list keeps one cell of each name."""
    found, waiting = {}, [top]
    while waiting:
        cell = waiting.pop()
        if id(cell) in found:
            continue
        found[id(cell)] = cell
        waiting += [reference.cell for reference in cell.references if isinstance(reference.cell, gdstk.Cell)]
    return list(found.values())


def check_names(cells):
    """Every cell once by name; two cells of one name that draw differently would overwrite each other."""
    seen = {}
    unique = []
    for cell in cells:
        other = seen.get(cell.name)
        if other is None:
            seen[cell.name] = cell
            unique.append(cell)
        elif other is not cell and contents(other) != contents(cell):
            raise ValueError(f"two different cells are named {cell.name}; a GDS file can hold only one of them")
    return unique


def write_gds(path, top):
    library = gdstk.Library("birch_lattice", unit=1e-6, precision=tech.GRID * 1e-6 / 5)
    check_names(hierarchy(top))
    library.add(top, *top.dependencies(True))
    library.write_gds(path, timestamp=TIMESTAMP)
    return library


def shown(value):
    """A value as a message shows it: a number as it prints, anything else as its repr."""
    if isinstance(value, numbers.Number) and not isinstance(value, bool):
        return str(value)
    return repr(value)


def decimal(value):
    """A real number as a float of the decimal that it prints as."""
    # numpy's float32 holds 10.005 as 10.00500011, which is off the grid, while it prints as 10.005
    try:
        return float(str(value))
    except ValueError:
        return float(value)


def check_size(name, value, minimum):
    """`value` as a float on the grid, refused unless it is a finite real number of at least `minimum`."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    size = decimal(value)
    if not math.isfinite(size):
        raise ValueError(f"{name} must be a finite number, got {shown(value)}")
    if size <= 0:
        raise ValueError(f"{name} must be positive, got {shown(value)}")
    if not tech.on_grid(size):
        raise ValueError(f"{name} = {shown(value)} µm is off the {tech.GRID} µm grid")
    if size < minimum - 1e-9:
        raise ValueError(f"{name} = {shown(value)} µm is below the minimum of {minimum} µm")
    return tech.snap(size)

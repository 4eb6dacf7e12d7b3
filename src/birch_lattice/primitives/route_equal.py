import math
import numbers
from dataclasses import dataclass, field

import gdstk

from birch_lattice import tech
from birch_lattice.devices import mos
from birch_lattice.layout import Cell, centred, decimal, offset, part_name, pin, rect, shown
from birch_lattice.netlist import NAME, Subckt
from birch_lattice.primitives.wiring import PAD, STACK, WIRE, stripped, via_stack, wire

METALS = STACK[:5]
SPACE = {"Metal1": tech.M1_SPACE_WIDE, "Metal2": tech.MN_SPACE_WIDE, "Metal3": tech.MN_SPACE_WIDE,
         "Metal4": tech.MN_SPACE_WIDE, "Metal5": tech.MN_SPACE_WIDE}
LEAST_WIDTH = {"Metal1": tech.M1_WIDTH, "Metal2": tech.MN_WIDTH, "Metal3": tech.MN_WIDTH, "Metal4": tech.MN_WIDTH,
               "Metal5": tech.MN_WIDTH}
WIDEST = 10.0
FARTHEST = 2000.0


@dataclass
class Routes(Cell):
    """The drawn routes, with the centreline length of each from its pin to its sink, in µm."""
    lengths: dict = field(default_factory=dict)
    columns: dict = field(default_factory=dict)


@dataclass
class Route:
    net: str
    index: int
    pin: tuple
    sink: tuple
    layer: str
    side: int = -1
    reach: float = 0.0
    column: float = 0.0
    shapes: dict = field(default_factory=dict)

    @property
    def name(self):
        return f"{self.net} sink {self.index} at ({shown(self.sink[0])}, {shown(self.sink[1])})"

    @property
    def length(self):
        (px, py), (sx, sy) = self.pin, self.sink
        return tech.snap(abs(self.column - px) + abs(sy - py) + abs(self.column - sx))


def point(value, what):
    try:
        values = tuple(value)
    except TypeError:
        raise ValueError(f"{what} must be a point (x, y), got {value!r}") from None
    if len(values) != 2:
        raise ValueError(f"{what} must be a point (x, y), got {value!r}")
    for number in values:
        if isinstance(number, bool) or not isinstance(number, numbers.Real) or not math.isfinite(decimal(number)):
            raise ValueError(f"{what} has a coordinate that is not a finite number: {shown(number)}")
        if not tech.on_grid(decimal(number)) or abs(decimal(number)) > FARTHEST:
            raise ValueError(f"{what} has a coordinate at {shown(number)} µm, off the {tech.GRID} µm grid or "
                             f"over {FARTHEST:g} µm from the origin")
    return tuple(tech.snap(decimal(number)) for number in values)


def check_layers(layers, width, clearance):
    try:
        across, along = layers
    except (TypeError, ValueError):
        raise ValueError(f"layers must be two metals (the one along x, the one along y), got {layers!r}") from None
    for layer in (across, along):
        if layer not in METALS:
            raise ValueError(f"the routes run on {METALS}, not {layer!r}")
    if abs(METALS.index(across) - METALS.index(along)) != 1:
        raise ValueError(f"layers must be two neighbouring metals, got {across} and {along}")
    for argument, value in (("width", width), ("clearance", clearance)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(decimal(value)) \
                or not tech.on_grid(decimal(value)):
            raise ValueError(f"{argument} must be a number of µm on the {tech.GRID} µm grid, got {shown(value)}")
    least = max(LEAST_WIDTH[across], LEAST_WIDTH[along])
    if not least - 1e-9 <= decimal(width) <= WIDEST + 1e-9:
        raise ValueError(f"width = {shown(width)} µm is outside {least} to {WIDEST:g} µm")
    if round(decimal(width) / tech.GRID) % 2:
        raise ValueError(f"width = {shown(width)} µm is an odd number of {tech.GRID} µm grid steps, so a line "
                         f"could not be centred on its points")
    if decimal(clearance) < 0:
        raise ValueError(f"clearance must not be negative, got {shown(clearance)}")
    return across, along, tech.snap(decimal(width)), tech.snap(decimal(clearance))


def read_routes(nets, across):
    """One Route for each sink of each net; a sink is (x, y) on the metal along x, or (x, y, metal) below it."""
    if not isinstance(nets, dict) or not nets:
        raise ValueError(f"nets must map each net to (pin, [sinks]), got {nets!r}")
    routes = []
    for net, value in nets.items():
        if not isinstance(net, str) or not NAME.match(net):
            raise ValueError(f"a net must be a SPICE name, got {net!r}")
        try:
            start, sinks = value
            sinks = list(sinks)
        except (TypeError, ValueError):
            raise ValueError(f"net {net} must map to (pin, [sinks]), got {value!r}") from None
        if not sinks:
            raise ValueError(f"net {net} has no sink")
        start = point(start, f"the pin of {net}")
        for index, sink in enumerate(sinks, start=1):
            layer = across
            if isinstance(sink, (tuple, list)) and len(sink) == 3:
                *sink, layer = sink
                if layer not in METALS or METALS.index(layer) > METALS.index(across):
                    raise ValueError(f"sink {index} of {net} ends on {layer!r}, which is not a metal at or below "
                                     f"{across}")
            routes.append(Route(net, index, start, point(sink, f"sink {index} of {net}"), layer))
    return routes


def crosses(route, across, along):
    """Whether the via stack down to the sink passes the metal of the columns."""
    return METALS.index(route.layer) <= METALS.index(along) < METALS.index(across)


def place_columns(routes, clearance, across, along, width):
    """Columns that make every route as long as the longest shortest one, within one grid step.

    A sink whose via stack passes the columns' metal keeps its column's line and pads a space clear of the
    stack's pad. Below the pad width, a stacked sink keeps its pad a space from the column's too, since the
    narrower line between them would leave a notch.
    """
    step = tech.GRID
    for route in routes:
        (px, _), (sx, _) = route.pin, route.sink
        route.side = 1 if sx > px else -1
        route.reach = clearance
        if route.layer != across and (crosses(route, across, along) or width < PAD):
            route.reach = max(clearance, tech.snap((max(width, PAD) + PAD) / 2 + SPACE[along]))
    shortest = [abs(r.sink[0] - r.pin[0]) + abs(r.sink[1] - r.pin[1]) + 2 * r.reach for r in routes]
    length = max(shortest)
    for route in routes:
        (px, py), (sx, sy) = route.pin, route.sink
        spare = length - abs(sx - px) - abs(sy - py)

        # an odd number of grid steps cannot split in two, so such a route is one step short
        reach = math.floor(round(spare / step) / 2) * step
        route.column = tech.snap(sx + route.side * reach)


def draw(cell, route, across, along, width):
    """The route's three lines and its vias; its shapes on each metal, grouped by the pin side, column and sink."""
    (px, py), (sx, sy) = route.pin, route.sink
    x = route.column
    groups = {"pin": {}, "column": {}, "sink": {}, "stack": {}}

    def add(group, layer, box):
        groups[group].setdefault(layer, []).append(box)

    add("pin", across, wire(cell, across, (px, py), (x, py), width))
    add("sink", across, wire(cell, across, (x, sy), (sx, sy), width))
    if sy != py:
        add("column", along, wire(cell, along, (x, py), (x, sy), width))
    low, high = sorted((across, along), key=METALS.index)
    for y, group in ((py, "pin"), (sy, "sink")):
        pads = via_stack(cell, x, y, low, high)
        add(group, across, pads[across])
        add("column", along, pads[along])
    if route.layer != across:
        for layer, box in via_stack(cell, sx, sy, route.layer, across).items():
            add("sink" if layer == across else "stack", layer, box)
    route.shapes = groups


def distance(a, b):
    """Space between two boxes, the larger of the two axis gaps, 0 where they touch or overlap."""
    return max(0.0, a[0] - b[2], b[0] - a[2], a[1] - b[3], b[1] - a[3])


def closest(first, second):
    """The smallest space between two groups of shapes on one metal, with that metal."""
    found = (math.inf, None)
    for layer, boxes in first.items():
        for a in boxes:
            for b in second.get(layer, []):
                found = min(found, (distance(a, b), layer), key=lambda item: item[0])
    return found


def shared_trunk(first, second):
    """Two routes of one net leaving one pin share the line along x from it, collinear or back to back."""
    return first.net == second.net and first.pin == second.pin


def check_spacing(routes):
    groups = ("pin", "column", "sink", "stack")
    pairs = []
    for route in routes:
        pairs += [(route, "pin", route, "sink"), (route, "pin", route, "stack"), (route, "column", route, "stack")]
    for i, first in enumerate(routes):
        for second in routes[i + 1:]:
            for a in groups:
                for b in groups:
                    if a == b == "pin" and shared_trunk(first, second):
                        continue
                    pairs.append((first, a, second, b))
    for first, a, second, b in pairs:
        gap, layer = closest(first.shapes[a], second.shapes[b])
        if layer is not None and gap < SPACE[layer] - 1e-9:
            if first is second:
                raise ValueError(f"{first.name} cannot be reached with equal lengths: its route comes within "
                                 f"{gap:g} µm of itself on {layer}, under the {SPACE[layer]} µm space")
            raise ValueError(f"{first.name} and {second.name} cannot be reached with equal lengths: their routes "
                             f"come within {gap:g} µm of each other on {layer}, under the {SPACE[layer]} µm space")


def route_equal(name, nets, layers=("Metal3", "Metal4"), width=WIRE, clearance=1.5):
    """Routes of one length from each net's pin to each of its sinks.

    `nets` maps a net to its pin (x, y) and a list of sinks, each (x, y), or (x, y, metal) to end in a via stack
    down to that metal. Each route runs along x on the first of `layers` from its pin to a column at least
    `clearance` µm beyond its sink, on the far side from the pin, along y on the second to the sink's level and
    back along x to the sink. The columns are placed so that every route is as long as the one that needs most,
    within one grid step where the two halves of a detour cannot split evenly. Sinks whose routes would come
    closer than the wide-line space of a metal are refused, and named.
    """
    if not isinstance(name, str) or not NAME.match(name):
        raise ValueError(f"name must be a SPICE name, got {name!r}")
    across, along, width, clearance = check_layers(layers, width, clearance)
    routes = read_routes(nets, across)
    place_columns(routes, clearance, across, along, width)

    cell = gdstk.Cell(name)
    for route in routes:
        draw(cell, route, across, along, width)
    check_spacing(routes)

    ports = {}
    for net in nets:
        start = next(route.pin for route in routes if route.net == net)
        side = min(PAD, width)
        x0, x1 = centred(start[0], side)
        y0, y1 = centred(start[1], side)
        ports[net] = (across, (x0, y0, x1, y1))
        pin(cell, net, across, ports[net][1])
    return Routes(layout=cell, netlist=Subckt(name, list(nets)), ports=ports,
                  lengths={(route.net, route.index): route.length for route in routes},
                  columns={(route.net, route.index): route.column for route in routes})


# examples

HEAD = tech.snap(tech.CONT_SIZE + 2 * tech.POLY_ENCLOSE_CONT)
HEAD_CLEARANCE = 0.6
BODY_SPINE = 0.3

# four switches in a staircase at unequal distances from one LO pin
EXAMPLES = {
    "route_four": dict(places=((0.0, 0.0), (6.0, 4.0), (0.0, 8.0), (9.5, 12.0)), lo=(24.0, -4.0),
                       finger_width=1.0, length=0.13, fingers=2),
}


def gate_head(cell, device, x, y):
    """The device's gate strap led out past its buses to a GatPoly head with one contact; returns the head."""
    _, bar = device.ports["G"]
    (_, _), (x1, _) = device.cell.bounding_box()
    middle = tech.snap((bar[1] + bar[3]) / 2)
    head_x = tech.snap(x1 + HEAD_CLEARANCE + HEAD / 2)
    low, high = centred(middle, HEAD)

    # from the strap itself, since a short strap's Metal1 bar grows past it to meet M1.d
    strap = min(polygon.bounding_box()[0][0] for polygon in device.cell.polygons
                if polygon.layer == tech.layer("GatPoly").number
                and polygon.bounding_box()[0][1] <= middle <= polygon.bounding_box()[1][1])
    rect(cell, "GatPoly", tech.snap(x + strap), tech.snap(y + low), tech.snap(x + head_x + HEAD / 2),
         tech.snap(y + high))
    half = tech.CONT_SIZE / 2
    rect(cell, "Cont", tech.snap(x + head_x - half), tech.snap(y + middle - half), tech.snap(x + head_x + half),
         tech.snap(y + middle + half))
    return tech.snap(x + head_x), tech.snap(y + middle)


def check_places(device, places):
    """Refuses switches, with their heads, that come within a space of each other or of another's body strap."""
    (x0, y0), (x1, y1) = device.cell.bounding_box()
    reach = x1 + HEAD_CLEARANCE + HEAD / 2 + PAD / 2
    _, tie = device.ports["B"]
    spine = min(x for x, _ in places) + tie[0] - 1.0
    boxes = [(x + x0, y + y0, x + reach, y + y1) for x, y in places]
    straps = [(spine, y + tie[1], x + tie[0], y + tie[3]) for x, y in places]
    for i, box in enumerate(boxes):
        for j, other in enumerate(boxes):
            if i == j:
                continue
            for mine, what in ((box, "switch"), (straps[i], "body strap")):
                if distance(mine, other) < SPACE["Metal1"] + 0.1:
                    raise ValueError(f"the {what} at {places[i]} comes within a space of the switch at {places[j]}")


def switches(name, places, lo, finger_width, length, fingers):
    """NMOS switches at `places`, their gates led out to heads that one LO pin reaches by equal routes."""
    device = mos.mos(part_name(name, "switch"), "nmos", finger_width, length, fingers, gate="top")
    check_places(device, places)
    top = gdstk.Cell(name)
    heads = []
    ports = {}
    for index, (x, y) in enumerate(places, start=1):
        top.add(gdstk.Reference(device.cell, (x, y)))
        heads.append(gate_head(top, device, x, y))
        for net, port in (("D", "D"), ("S", "S")):
            metal, box = device.ports[port]
            ports[f"{net}{index}"] = (metal, offset(box, x, y))

    # body ties joined on a Metal1 spine left of the row
    _, tie = device.ports["B"]
    spine = tech.snap(min(x for x, _ in places) + tie[0] - 1.0)
    lows = [tech.snap(y + tie[1]) for _, y in places]
    highs = [tech.snap(y + tie[3]) for _, y in places]
    for (x, _), low, high in zip(places, lows, highs):
        rect(top, "Metal1", spine, low, tech.snap(x + tie[0] + 0.1), high)
    ports["VSS"] = ("Metal1", rect(top, "Metal1", spine, min(lows), tech.snap(spine + BODY_SPINE), max(highs)))

    routes = route_equal(f"{name}_routes", {"LO": (lo, [(x, y, "Metal1") for x, y in heads])})
    top.add(gdstk.Reference(stripped(routes.layout, part_name(name, "routes"))))
    ports["LO"] = routes.ports["LO"]
    for net, (metal, box) in ports.items():
        pin(top, net, metal, box)

    subckt = Subckt(name, ["LO", *[f"{net}{index}" for index in range(1, len(places) + 1) for net in "DS"], "VSS"])
    for index in range(1, len(places) + 1):
        subckt.add(mos.instance_line(f"XM{index}", "nmos", f"D{index}", "LO", f"S{index}", "VSS", finger_width,
                                     length, fingers))
    return Routes(layout=top, netlist=subckt, ports=ports, lengths=routes.lengths, columns=routes.columns)


def example(name):
    return switches(name, **EXAMPLES[name])

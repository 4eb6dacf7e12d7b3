import argparse
import heapq
import sys
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as kdb
import numpy as np

from birch_lattice import tech
from birch_lattice.checks.nets import read_layout, top_cell
from birch_lattice.checks.spice import Undecided

# gates that each LO pin must reach, by cell
LO_NETS = {
    "npath_filter": {"LO1": 2, "LO2": 2, "LO3": 2, "LO4": 2},
    "route_four": {"LO": 4},
}

LIMIT = Fraction(1, 100)

# a cut joins the metal of its own index to the one above
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


@dataclass(frozen=True)
class Label:
    name: str
    layer: str
    x: int
    y: int


@dataclass(frozen=True)
class Route:
    """One pin-to-gate route, its gate end point and its length in database units."""
    net: str
    x: Fraction
    y: Fraction
    length: Fraction


# reading

def spans(boxes, box):
    """Overlap of each row of `boxes` with `box` along x and along y, negative where they are apart."""
    across = np.minimum(boxes[:, 2], box[2]) - np.maximum(boxes[:, 0], box[0])
    along = np.minimum(boxes[:, 3], box[3]) - np.maximum(boxes[:, 1], box[1])
    return across, along


def overlapping(boxes, box):
    across, along = spans(boxes, box)
    return (across > 0) & (along > 0)


def touching(boxes, box):
    """Boxes that overlap `box` or share a length of edge with it; a shared corner alone does not join them."""
    across, along = spans(boxes, box)
    return (across >= 0) & (along >= 0) & ((across > 0) | (along > 0))


class Drawing:
    """The flattened drawn shapes of one cell that a route can use, and the labels of the cell itself."""

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        self.boxes, self.others = {}, {}
        for name in tech.METALS + VIAS + ("Cont",):
            boxes, others = [], []
            index = layout.find_layer(*tech.layer(name).drawing)
            if index is not None:
                shapes = cell.begin_shapes_rec(index)
                while not shapes.at_end():
                    polygon = shapes.shape().polygon
                    if polygon is not None:
                        polygon = polygon.transformed(shapes.trans())
                        if polygon.is_box():
                            box = polygon.bbox()
                            boxes.append((box.left, box.bottom, box.right, box.top))
                        else:
                            others.append(polygon)
                    shapes.next()
            self.boxes[name] = np.array(boxes, dtype=np.int64).reshape(-1, 4)
            self.others[name] = others

        # gates
        poly = self.region(layout, cell, "GatPoly")
        self.activ = self.region(layout, cell, "Activ")
        self.poly = list(poly.each())
        bounds = [polygon.bbox() for polygon in self.poly]
        self.poly_boxes = np.array([(box.left, box.bottom, box.right, box.top) for box in bounds],
                                   dtype=np.int64).reshape(-1, 4)

        # labels
        self.labels = []
        for name in tech.METALS:
            index = layout.find_layer(*tech.layer(name).text)
            if index is None:
                continue
            for shape in cell.shapes(index).each(kdb.Shapes.STexts):
                text = shape.text
                self.labels.append(Label(text.string, name, text.x, text.y))

    @staticmethod
    def region(layout, cell, name):
        index = layout.find_layer(*tech.layer(name).drawing)
        if index is None:
            return kdb.Region()
        return kdb.Region(cell.begin_shapes_rec(index)).merged()

    def place(self, x, y):
        return f"({float(x) * self.dbu:.3f}, {float(y) * self.dbu:.3f})"

    def cut(self, box):
        return f"the Cont cut at {self.place((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)}"


# tracing

def neighbours(name):
    """(layer, test) pairs that a shape on `name` connects to; Cont is the end of a route."""
    if name in VIAS:
        index = VIAS.index(name)
        return [(tech.METALS[index], overlapping), (tech.METALS[index + 1], overlapping)]
    index = tech.METALS.index(name)
    found = [(name, touching)]
    if index > 0:
        found.append((VIAS[index - 1], overlapping))
    if index < len(VIAS):
        found.append((VIAS[index], overlapping))
    if name == "Metal1":
        found.append(("Cont", overlapping))
    return found


def meets(polygon, box, test):
    shape, other = kdb.Region(polygon), kdb.Region(kdb.Box(*(int(value) for value in box)))
    if test is overlapping:
        return not (shape & other).is_empty()
    return not shape.interacting(other).is_empty()


def trace(drawing, pin):
    """Indices of the shapes of each layer that the pin's net holds, down to its Cont cuts."""
    point = kdb.Point(pin.x, pin.y)
    boxes = drawing.boxes[pin.layer]
    start = np.flatnonzero((boxes[:, 0] <= pin.x) & (boxes[:, 2] >= pin.x) &
                           (boxes[:, 1] <= pin.y) & (boxes[:, 3] >= pin.y))
    for polygon in drawing.others[pin.layer]:
        if polygon.inside(point):
            raise Undecided(f"the pin label sits on a {pin.layer} shape that is not a rectangle")
    if len(start) == 0:
        raise Undecided(f"the pin label at {drawing.place(pin.x, pin.y)} is on no {pin.layer} shape")

    found = {name: set() for name in drawing.boxes}
    found[pin.layer].update(int(index) for index in start)
    waiting = [(pin.layer, int(index)) for index in start]
    while waiting:
        name, index = waiting.pop()
        box = drawing.boxes[name][index]
        for other, test in neighbours(name):
            for hit in np.flatnonzero(test(drawing.boxes[other], box)):
                hit = int(hit)
                if hit not in found[other]:
                    found[other].add(hit)
                    if other != "Cont":
                        waiting.append((other, hit))
            for polygon in drawing.others[other]:
                if meets(polygon, box, test):
                    centre = polygon.bbox().center()
                    raise Undecided(f"the net reaches a {other} shape at {drawing.place(centre.x, centre.y)} "
                                     f"that is not a rectangle")
    return found


def on_net(drawing, found, label):
    boxes = drawing.boxes[label.layer]
    return any(boxes[index][0] <= label.x <= boxes[index][2] and boxes[index][1] <= label.y <= boxes[index][3]
               for index in found[label.layer])


def gate_ends(drawing, found):
    """End point (doubled database units) and Metal1 shapes of each gate that the net's Cont cuts land on."""
    cuts = {}
    for index in sorted(found["Cont"]):
        box = drawing.boxes["Cont"][index]
        gates = [int(gate) for gate in np.flatnonzero(overlapping(drawing.poly_boxes, box))
                 if meets(drawing.poly[gate], box, overlapping)]
        if not gates:
            raise Undecided(f"{drawing.cut(box)} lands on no GatPoly")
        for gate in gates:
            if (kdb.Region(drawing.poly[gate]) & drawing.activ).is_empty():
                raise Undecided(f"{drawing.cut(box)} lands on GatPoly that crosses no Activ, "
                                 f"so it is not a gate")
            cuts.setdefault(gate, []).append(index)

    ends = {}
    metal1 = sorted(found["Metal1"])
    for gate, indices in cuts.items():
        area = moment_x = moment_y = 0
        holders = set()
        for index in indices:
            x0, y0, x1, y1 = (int(value) for value in drawing.boxes["Cont"][index])
            size = (x1 - x0) * (y1 - y0)
            area += size
            moment_x += size * (x0 + x1)
            moment_y += size * (y0 + y1)
            holders.update(shape for shape in metal1
                           if overlapping(drawing.boxes["Metal1"][shape:shape + 1], (x0, y0, x1, y1))[0])
        ends[gate] = ((Fraction(moment_x, area), Fraction(moment_y, area)), sorted(holders))
    return ends


# lengths

def centrelines(box):
    """Ends of the centre line along the long axis of a box, doubled; a square has both."""
    x0, y0, x1, y1 = (int(value) for value in box)
    lines = []
    if x1 - x0 >= y1 - y0:
        lines.append(((2 * x0, y0 + y1), (2 * x1, y0 + y1)))
    if y1 - y0 >= x1 - x0:
        lines.append(((x0 + x1, 2 * y0), (x0 + x1, 2 * y1)))
    return lines


def route_lengths(drawing, found, pin, ends):
    """Shortest in-plane length from the pin to each gate end point, in database units.

    Every rectangle of the net is reduced to the centre line along its long axis, over the full length of the
    shape (a square to both of its centre lines, crossing at its centre). A via cut, the overlap of two
    rectangles on one metal, the pin label and a gate end point each join the rectangles that hold them at one
    point: the cut's centre, the overlap's centre, the label's origin or the centroid of the gate's Cont cuts
    (held by the Metal1 over those cuts). The point is projected onto each centre line, and its distance from
    the projection (the offset of an off-centre via, for example) is added on both sides. The length of a route
    is the shortest path over these centre lines and offsets. Via heights are not counted, and corners are
    counted as the sum of both legs.
    """
    edges = {}

    def join(first, second, weight):
        edges.setdefault(first, []).append((second, weight))
        edges.setdefault(second, []).append((first, weight))

    metals = {name: sorted(found[name]) for name in tech.METALS}
    attached = {(name, index): [] for name, indices in metals.items() for index in indices}

    # via cuts
    for level, via in enumerate(VIAS):
        for cut in sorted(found[via]):
            box = drawing.boxes[via][cut]
            point = (int(box[0] + box[2]), int(box[1] + box[3]))
            for metal in tech.METALS[level:level + 2]:
                for index in metals[metal]:
                    if overlapping(drawing.boxes[metal][index:index + 1], box)[0]:
                        attached[(metal, index)].append((("cut", via, cut), point))

    # overlaps on one metal
    for metal, indices in metals.items():
        for position, first in enumerate(indices):
            first_box = drawing.boxes[metal][first]
            for second in indices[position + 1:]:
                second_box = drawing.boxes[metal][second]
                if touching(second_box[None, :], first_box)[0]:
                    x0, y0 = max(first_box[0], second_box[0]), max(first_box[1], second_box[1])
                    x1, y1 = min(first_box[2], second_box[2]), min(first_box[3], second_box[3])
                    point = (int(x0 + x1), int(y0 + y1))
                    node = ("overlap", metal, first, second)
                    attached[(metal, first)].append((node, point))
                    attached[(metal, second)].append((node, point))

    # pin and gates
    for index in metals[pin.layer]:
        box = drawing.boxes[pin.layer][index]
        if box[0] <= pin.x <= box[2] and box[1] <= pin.y <= box[3]:
            attached[(pin.layer, index)].append((("pin",), (2 * pin.x, 2 * pin.y)))
    for gate, (point, holders) in ends.items():
        for index in holders:
            attached[("Metal1", index)].append((("gate", gate), point))

    # centre lines
    for (metal, index), points in attached.items():
        box = drawing.boxes[metal][index]
        lines = centrelines(box)
        centre = (int(box[0] + box[2]), int(box[1] + box[3]))
        for start, end in lines:
            axis = 0 if start[1] == end[1] else 1
            stops = {centre[axis]} if len(lines) == 2 else set()
            for node, point in points:
                along = min(max(point[axis], start[axis]), end[axis])
                foot = (along, start[1]) if axis == 0 else (start[0], along)
                join(node, ("line", metal, index, foot), abs(point[0] - foot[0]) + abs(point[1] - foot[1]))
                stops.add(along)
            stops = sorted(stops)
            for low, high in zip(stops, stops[1:]):
                low_foot = (low, start[1]) if axis == 0 else (start[0], low)
                high_foot = (high, start[1]) if axis == 0 else (start[0], high)
                join(("line", metal, index, low_foot), ("line", metal, index, high_foot), high - low)

    # dijkstra from the pin
    distance = {("pin",): Fraction(0)}
    queue = [(Fraction(0), 0, ("pin",))]
    order = 1
    while queue:
        length, _, node = heapq.heappop(queue)
        if length > distance[node]:
            continue
        for other, weight in edges.get(node, []):
            reach = length + weight
            if other not in distance or reach < distance[other]:
                distance[other] = reach
                heapq.heappush(queue, (reach, order, other))
                order += 1

    lengths = {}
    for gate, (point, _) in ends.items():
        if ("gate", gate) not in distance:
            raise Undecided(f"no path from the pin to the gate at {drawing.place(point[0] / 2, point[1] / 2)}")
        lengths[gate] = distance[("gate", gate)] / 2
    return lengths


# the check

def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def net_routes(drawing, net, expected, others):
    """The routes of one LO net, sorted by gate position; raises Undecided when the net cannot be measured."""
    pins = [label for label in drawing.labels if label.name == net]
    if not pins:
        raise Undecided(f"no {net} label on the text purpose of any metal")
    if len(pins) > 1:
        raise Undecided(f"{len(pins)} pin labels, not one")
    pin = pins[0]
    found = trace(drawing, pin)
    joined = sorted({label.name for label in drawing.labels
                     if label.name in others and on_net(drawing, found, label)})
    if joined:
        raise Undecided(f"the net is joined to the pin {', '.join(joined)}")
    ends = gate_ends(drawing, found)
    if len(ends) != expected:
        raise Undecided(f"the net reaches {plural(len(ends), 'gate')}, {expected} expected")
    lengths = route_lengths(drawing, found, pin, ends)
    routes = [Route(net, point[0] / 2, point[1] / 2, lengths[gate]) for gate, (point, _) in ends.items()]
    return sorted(routes, key=lambda route: (route.x, route.y))


def measure(layout, cell, table=LO_NETS):
    """Report lines of one cell and whether every route of it is within LIMIT of the mean of its routes."""
    name = cell.name
    if name not in table:
        return [f"{name}: FAIL no LO nets are listed for this cell"], False
    drawing = Drawing(layout, cell)
    nets = table[name]

    results, routes = {}, []
    for net, expected in nets.items():
        try:
            results[net] = net_routes(drawing, net, expected, set(nets) - {net})
            routes += results[net]
        except Undecided as error:
            results[net] = str(error)
    unread = [f"{name} {net} FAIL {result}" for net, result in results.items() if isinstance(result, str)]
    if not routes:
        return unread + [f"{name}: no route measured - FAIL"], False

    dbu = drawing.dbu
    mean = sum(route.length for route in routes) / len(routes)
    if mean == 0:
        return unread + [f"{name}: every route has zero length - FAIL"], False
    passed = not unread
    report = []
    for net, result in results.items():
        if isinstance(result, str):
            report.append(f"{name} {net} FAIL {result}")
            continue
        for route in result:
            deviation = (route.length - mean) / mean
            within = abs(deviation) <= LIMIT
            passed = passed and within
            report.append(f"{name} {net} {'ok' if within else 'FAIL'} gate at "
                          f"({float(route.x) * dbu:.3f}, {float(route.y) * dbu:.3f}): "
                          f"{float(route.length) * dbu:.3f} um, {float(deviation) * 100:+.3f} % from the mean")
    low = (min(route.length for route in routes) - mean) / mean
    high = (max(route.length for route in routes) - mean) / mean
    report.append(f"{name}: {len(routes)} routes, mean {float(mean) * dbu:.3f} um, "
                  f"spread {float(low) * 100:+.3f} to {float(high) * 100:+.3f} % "
                  f"(limit {float(LIMIT) * 100:g} %) - {'ok' if passed else 'FAIL'}")
    return report, passed


def check(gds, table=LO_NETS):
    """Report lines of the one top cell of a GDS file and whether its LO routes are equal in length."""
    try:
        layout = read_layout(gds)
        cell = top_cell(layout)
    except Undecided as error:
        return [f"{gds}: FAIL {error}"], False
    return measure(layout, cell, table)


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="check that every LO pin-to-gate route of a cell is within 1 % of the mean length of the "
                    "cell's routes")
    parser.add_argument("files", nargs="+", metavar="GDS")
    options = parser.parse_args(arguments)

    passed = True
    for gds in options.files:
        report, cell_passed = check(gds)
        print("\n".join(report))
        passed = passed and cell_passed
    print("LO length check " + ("passed" if passed else "FAILED"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

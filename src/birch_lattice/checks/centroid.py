import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from birch_lattice import tech
from birch_lattice.checks import spice
from birch_lattice.checks.spice import Undecided
from birch_lattice.checks.nets import inside, label, read_layout, top_cell

VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
LIMIT = tech.GRID  # um, for the groups and for the dummies

# float rounding in the distance only, far below one database unit
TOLERANCE = 0.01  # database units

DUMMY = "dummy"

FIGURE = "distance_nm"
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)


@dataclass(frozen=True)
class Device:
    """One MOS finger or MIM unit as read from the GDS."""
    kind: str
    x: float
    y: float
    area: float
    group: str
    nets: tuple
    twice_area: int
    moments: tuple


# geometry

def in_rows(region):
    """Polygons of a region from the bottom up and left to right, so that every run reports the same first fault."""
    return sorted(region.each(), key=lambda polygon: (polygon.bbox().center().y, polygon.bbox().center().x))


def contour_moments(points):
    """Twice the signed area and six times the first moments of one closed contour, in database units."""
    area = moment_x = moment_y = 0
    for here, there in zip(points, points[1:] + points[:1]):
        cross = here.x * there.y - there.x * here.y
        area += cross
        moment_x += (here.x + there.x) * cross
        moment_y += (here.y + there.y) * cross
    return area, moment_x, moment_y


def polygon_moments(polygon):
    """Twice the area and six times the first moments of a polygon with its holes, exact integers."""
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
    total = [0, 0, 0]
    for index, points in enumerate(contours):
        area, moment_x, moment_y = contour_moments(points)
        # a hole is taken away whichever way its points run
        sign = (1 if area > 0 else -1) * (1 if index == 0 else -1)
        total = [total[0] + sign * area, total[1] + sign * moment_x, total[2] + sign * moment_y]
    return tuple(total)


def centre(twice_area, moments):
    """Centroid in database units, as fractions, from summed moments."""
    return Fraction(moments[0], 3 * twice_area), Fraction(moments[1], 3 * twice_area)


# reading

def open_cell(gds, name=None):
    """The layout and the named cell of a GDS file, or its one top cell."""
    layout = read_layout(gds)
    if name is None:
        return layout, top_cell(layout)
    cell = layout.cell(name)
    if cell is None:
        raise Undecided(f"no cell {name}")
    return layout, cell


def drawn(layout, cell, name, own=False):
    """Merged drawing shapes of one layer in a cell and below it, or in the cell alone."""
    index = layout.find_layer(*tech.layer(name).drawing)
    if index is None:
        return kdb.Region()
    shapes = cell.begin_shapes_rec(index)
    if own:
        shapes.max_depth = 0
    return kdb.Region(shapes).merged()


def device_shapes(layout, cell, own=False):
    """MOS fingers and MIM units of a cell, or those drawn by the cell itself when `own` is set."""
    def poly(alone):
        return drawn(layout, cell, "GatPoly", alone) - drawn(layout, cell, "PolyRes")

    activ = drawn(layout, cell, "Activ")
    if not own:
        return (activ & poly(False)) + drawn(layout, cell, "MIM")
    # a finger is drawn by the cell when its poly or its Activ is
    fingers = (drawn(layout, cell, "Activ", True) & poly(False)) + (activ & poly(True))
    return fingers + drawn(layout, cell, "MIM", True)


class Extraction:
    """Nets of one cell, from Cont up to TopMetal2 and through Vmim, named by the labels on them."""

    def __init__(self, layout, cell):
        self.layout, self.cell, self.dbu = layout, cell, layout.dbu

        # an rppd body is a resistor, not a wire, so it is left out of the poly that connects
        poly = self.region("GatPoly")
        self.poly = poly - self.region("PolyRes")
        activ = self.region("Activ")
        self.fingers = activ & self.poly
        # the gate cuts the diffusion, so that each side is a piece of its own
        self.diffusion = activ - poly
        contact = self.region("Cont")
        self.metals = [self.region(name) for name in tech.METALS]
        vias = [self.region(name) for name in VIAS]
        self.mim = self.region("MIM")
        self.vmim = self.region("Vmim")
        self.metal5 = self.metals[tech.METALS.index("Metal5")]
        self.top_metal1 = self.metals[tech.METALS.index("TopMetal1")]
        self.nwell = self.region("NWell")

        # connectivity
        self.netlist = kdb.LayoutToNetlist(cell.name, self.dbu)
        layers = [self.poly, self.diffusion, contact, *self.metals, *vias, self.mim, self.vmim]
        for index, shapes in enumerate(layers):
            self.netlist.register(shapes, f"layer{index}")
            self.netlist.connect(shapes)
        links = [(self.poly, contact), (self.diffusion, contact), (contact, self.metals[0]),
                 (self.mim, self.vmim), (self.vmim, self.top_metal1)]
        links += list(zip(self.metals, vias)) + list(zip(vias, self.metals[1:]))
        for below, above in links:
            self.netlist.connect(below, above)
        self.netlist.extract_netlist()

        # labels
        self.names = {}
        count = 0
        for name, metal in zip(tech.METALS, self.metals):
            index = layout.find_layer(*tech.layer(name).text)
            texts = kdb.Texts() if index is None else kdb.Texts(cell.begin_shapes_rec(index))
            for text in texts.each():
                count += 1
                net = self.netlist.probe_net(metal, kdb.Point(text.x, text.y))
                if net is not None:
                    self.names.setdefault(net.cluster_id, set()).add(text.string)
        if count == 0:
            raise Undecided("no labels on any metal, so no net has a name")

    def region(self, name):
        return drawn(self.layout, self.cell, name)

    def place(self, what, polygon):
        box = polygon.bbox()
        return f"the {what} at ({box.center().x * self.dbu:.4f}, {box.center().y * self.dbu:.4f}) um"

    def net_name(self, region, polygon, what):
        return label(self.names, self.netlist.probe_net(region, inside(polygon)), what)

    def one_name(self, region, polygons, what):
        names = sorted({self.net_name(region, polygon, what) for polygon in polygons})
        if len(names) > 1:
            raise Undecided(f"{what} touches the nets {', '.join(names)}")
        return names[0]

    def polarity(self, finger, where):
        """PMOS for a finger inside NWell, NMOS for one outside it; the implant is not read."""
        area = kdb.Region(finger)
        if (area - self.nwell).is_empty():
            return "pmos"
        if (area & self.nwell).is_empty():
            return "nmos"
        raise Undecided(f"{where} is partly under NWell")

    def mos_fingers(self):
        found = []
        for finger in in_rows(self.fingers):
            where = self.place("MOS finger", finger)
            kind = self.polarity(finger, where)
            sides = list(self.diffusion.interacting(kdb.Region(finger)).each())
            if len(sides) != 2:
                raise Undecided(f"{where} has {len(sides)} diffusion neighbours, not two")
            gate = self.net_name(self.poly, finger, f"the gate of {where}")
            diffusions = sorted(self.net_name(self.diffusion, side, f"a diffusion of {where}") for side in sides)
            found.append((kind, finger, (gate, *diffusions)))
        return found

    def mim_units(self):
        found = []
        for unit in in_rows(self.mim):
            where = self.place("MIM", unit)
            area = kdb.Region(unit)
            vias = self.vmim.overlapping(area)
            if vias.is_empty():
                raise Undecided(f"{where} has no Vmim over it")
            if self.top_metal1.overlapping(vias).is_empty():
                raise Undecided(f"{where} has no TopMetal1 over its Vmim")
            plates = list(self.metal5.overlapping(area).each())
            if not plates:
                raise Undecided(f"{where} has no Metal5 under it")
            top = self.net_name(self.mim, unit, f"the top plate of {where}")
            bottom = self.one_name(self.metal5, plates, f"the Metal5 under {where}")
            found.append(("mim", unit, (top, bottom)))
        return found


def group_names(found):
    """The group of each device by its nets, or DUMMY where both of its diffusions or plates share a net."""
    tops = {}
    for kind, _, nets in found:
        if kind == "mim" and nets[0] != nets[1]:
            tops.setdefault(nets[0], set()).add(nets[1])
    names = []
    for kind, _, nets in found:
        if nets[-2] == nets[-1]:
            names.append(DUMMY)
        elif kind != "mim":
            names.append(f"{kind} gate {nets[0]}, drain-source {nets[1]} {nets[2]}")
        elif len(tops[nets[0]]) > 1:
            # a top net over two bottom nets would otherwise give two groups one name
            names.append(f"top {nets[0]}, bottom {nets[1]}")
        else:
            names.append(f"top {nets[0]}")
    return names


def cell_devices(layout, cell):
    extraction = Extraction(layout, cell)
    found = extraction.mos_fingers() + extraction.mim_units()
    dbu = layout.dbu
    devices = []
    for (kind, polygon, nets), group in zip(found, group_names(found)):
        twice_area, *moments = polygon_moments(polygon)
        x, y = centre(twice_area, moments)
        devices.append(Device(kind=kind, x=float(x) * dbu, y=float(y) * dbu, area=twice_area / 2 * dbu * dbu,
                              group=group, nets=nets, twice_area=twice_area, moments=tuple(moments)))
    return sorted(devices, key=lambda device: (round(device.y, 4), round(device.x, 4), device.kind))


def devices(gds, cell=None):
    """Every MOS finger and MIM unit of one cell of a GDS file, read from its shapes alone.

    `cell` names the cell; without it the file must hold exactly one top cell.
    Returns a list of Device, sorted by centroid from the bottom row up and
    from left to right within a row (y and x rounded to 0.1 nm), each with:

        kind     "nmos" or "pmos" for a finger (one piece of GatPoly AND Activ),
                 "mim" for a MIM polygon
        x, y     area centroid in um
        area     in um2
        group    the group name, "nmos gate G, drain-source D S", "top T" or "dummy"
        nets     (gate, diffusion, diffusion) with the diffusions sorted, or (top, bottom)

    A finger wholly inside NWell is PMOS and one clear of it NMOS, whatever its
    implant, so an NMOS finger drawn under NWell by mistake is read as PMOS and
    forms a group of its own. A finger partly under NWell cannot be decided.

    twice_area and moments are the exact integers (in database units) that the
    check sums. Raises Undecided with the reason when the file, the cell or the
    net of any terminal cannot be read.
    """
    try:
        layout, top = open_cell(gds, cell)
    except Undecided as error:
        raise Undecided(f"{gds}: {error}") from None
    try:
        return cell_devices(layout, top)
    except Undecided as error:
        raise Undecided(f"{top.name}: {error}") from None


# the check

@dataclass
class Summary:
    name: str
    count: int
    twice_area: int
    moments: tuple

    def centroid(self):
        return centre(self.twice_area, self.moments)


def summarise(name, members):
    twice_area = sum(device.twice_area for device in members)
    moments = tuple(sum(device.moments[axis] for device in members) for axis in (0, 1))
    return Summary(name, len(members), twice_area, moments)


def distance(first, second, dbu):
    """Euclidean distance of two centroids in nm."""
    (x0, y0), (x1, y1) = first.centroid(), second.centroid()
    return math.hypot(float(x1 - x0), float(y1 - y0)) * dbu * 1000


def line(summary, dbu, label):
    x, y = summary.centroid()
    area = summary.twice_area / 2 * dbu * dbu
    return (f"{label}, {summary.count} devices, area {area:.10g} um2, "
            f"centroid ({float(x) * dbu:.4f}, {float(y) * dbu:.4f}) um")


def measure(layout, cell):
    """Report lines of one cell and its figure, the larger of its two distances in nm, or None if undecided."""
    name, dbu = cell.name, layout.dbu
    try:
        found = cell_devices(layout, cell)
    except Undecided as error:
        return [f"{name}: undecided: {error}"], None

    groups = {}
    for device in found:
        if device.group != DUMMY:
            groups.setdefault(device.group, []).append(device)
    summaries = [summarise(group, groups[group]) for group in sorted(groups)]
    dummies = [device for device in found if device.group == DUMMY]
    report = [line(summary, dbu, f"{name}: group {summary.name}") for summary in summaries]
    if dummies:
        report.append(line(summarise(DUMMY, dummies), dbu, f"{name}: dummies"))

    if len(summaries) < 2:
        report.append(f"{name}: undecided: {len(summaries)} matched groups, a centroid needs two or more")
        return report, None
    if not dummies:
        report.append(f"{name}: undecided: no dummies")
        return report, None

    # the farthest pair, the first in name order on a tie
    largest, pair = -1.0, None
    for index, first in enumerate(summaries):
        for second in summaries[index + 1:]:
            apart = distance(first, second, dbu)
            if apart > largest:
                largest, pair = apart, (first.name, second.name)
    matched = summarise("matched", [device for device in found if device.group != DUMMY])
    offset = distance(summarise(DUMMY, dummies), matched, dbu)

    limit = LIMIT * 1000
    groups_pass, dummies_pass = within(largest, dbu), within(offset, dbu)
    verdict = "ok" if groups_pass and dummies_pass else "FAIL"
    report.append(f"{name}: largest distance {largest:.1f} nm between {pair[0]} and {pair[1]}, "
                  f"dummies {offset:.1f} nm from the matched devices, limit {limit:g} nm: {verdict}")
    if not groups_pass:
        report.append(f"{name}: FAIL largest distance {largest:.1f} nm between {pair[0]} and {pair[1]}, "
                      f"over the {limit:g} nm limit")
    if not dummies_pass:
        report.append(f"{name}: FAIL dummies {offset:.1f} nm from the matched devices, over the {limit:g} nm limit")
    return report, max(largest, offset)


def within(figure, dbu):
    return figure <= LIMIT * 1000 + TOLERANCE * dbu * 1000


def check_cell(layout, cell):
    """Report lines of one cell and whether it passed; an undecided cell fails."""
    report, figure = measure(layout, cell)
    return report, figure is not None and within(figure, layout.dbu)


def check(gds, cell=None):
    """Report lines of the named cell of one GDS file, or of its one top cell, and whether it passed."""
    try:
        layout, found = open_cell(gds, cell)
    except Undecided as error:
        return [f"{gds}: undecided: {error}"], False
    return check_cell(layout, found)


def check_each(gds):
    """Report lines of every cell that the one top cell of a GDS file places and that holds devices, each alone."""
    try:
        layout, top = open_cell(gds)
    except Undecided as error:
        return [f"{gds}: undecided: {error}"], False
    placed = [layout.cell(index) for index in top.each_child_cell()]
    held = sorted((cell for cell in placed if not device_shapes(layout, cell).is_empty()), key=lambda cell: cell.name)
    report, passed = [], True
    if not device_shapes(layout, top, own=True).is_empty():
        report.append(f"{top.name}: undecided: the top cell draws MOS fingers or MIM units outside its placed cells")
        passed = False
    if not held:
        report.append(f"{top.name}: undecided: the top cell places no cell with MOS fingers or MIM units")
        passed = False
    for cell in held:
        lines, cell_passed = check_cell(layout, cell)
        report += lines
        passed = passed and cell_passed
    return report, passed


# the signoff bench

def subckt_names(path):
    """Names of the .subckt lines of a netlist, in its order, each once."""
    path = Path(path)
    text = spice.read_text(path)
    names = [match.group(1) for match in map(SUBCKT.match, text.splitlines()) if match]
    if not names:
        raise Undecided(f"{path}: no .subckt line")
    for name in names:
        # the name leads every report line, and signoff reads any line that opens with name = as a figure
        if "/" in name or "=" in name:
            raise Undecided(f"{path}: .subckt {name} cannot name a GDS file")
    return list(dict.fromkeys(names))


def bench(folder):
    """Print each named cell's report and figure; exit non-zero when a cell or the netlist cannot be decided."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if not netlist:
            raise Undecided("SIGNOFF_NETLIST is not set")
        names = subckt_names(netlist)
    except Undecided as error:
        print(f"centroid bench: {error}", file=sys.stderr)
        return 1

    undecided = []
    for name in names:
        gds = Path(folder) / f"{name}.gds"
        try:
            layout, cell = open_cell(gds, name)
        except Undecided as error:
            report, figure = [f"{gds}: undecided: {error}"], None
        else:
            report, figure = measure(layout, cell)
        print("\n".join(report))
        if figure is None:
            undecided.append(name)
        else:
            print(f"{FIGURE} = {figure:.2f}")
    if undecided:
        print(f"centroid bench: no figure for {', '.join(undecided)}")
        return 1
    print(f"centroid bench: {len(names)} cells measured")
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="check that the matched groups of MOS fingers or MIM units in a layout share one centroid, "
                    "and that their dummies are centred on them")
    parser.add_argument("files", nargs="*", metavar="GDS")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--cell", action="append", metavar="NAME",
                      help="check this cell of every file with its own hierarchy, in place of the top cell")
    mode.add_argument("--each", action="store_true",
                      help="check every cell that the top cell places and that holds devices, each alone")
    mode.add_argument("--bench", metavar="FOLDER",
                      help="print distance_nm of FOLDER/NAME.gds for every .subckt NAME of $SIGNOFF_NETLIST")
    options = parser.parse_args(arguments)
    if options.bench is not None:
        if options.files:
            parser.error("--bench reads its cells from $SIGNOFF_NETLIST, not from GDS arguments")
        return bench(options.bench)
    if not options.files:
        parser.error("give one or more GDS files")

    passed = True
    for gds in options.files:
        if options.each:
            results = [check_each(gds)]
        else:
            results = [check(gds, cell) for cell in options.cell or [None]]
        for report, cell_passed in results:
            print("\n".join(report))
            passed = passed and cell_passed
    print("centroid check " + ("passed" if passed else "FAILED"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

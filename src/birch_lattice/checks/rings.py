import argparse
import fnmatch
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from birch_lattice import tech
from birch_lattice.checks.nets import inside, label, read_layout, top_cell
from birch_lattice.checks.spice import Undecided

VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
TAPS = {"substrate": "ptap", "nwell": "ntap"}

# a guarded cell is judged by its device layers alone, because its wiring crosses the ring by design, as each
# filter path ties its VSS to the substrate ring with vias on the ring's band
DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "nSD", "pSD", "NWell", "SalBlock", "PolyRes", "EXTBlock", "MIM")

RINGS = {
    "npath_filter": [
        ("VSS", "substrate", ("npath_filter$npath_path1", "npath_filter$npath_path2", "npath_filter$cb_array",
                              "npath_filter$rb_array", "npath_filter$bias", "npath_filter$nwell_ring")),
        ("VDD", "nwell", ("npath_filter$npath_path?$gm_cell", "npath_filter$bias")),
    ],
    "pair_input_ringed": [("VDD", "nwell", ("pair_input_ringed$core",))],

    # each ring example ties its ring to the body of the device inside
    "ring_substrate_small": [("B", "substrate", ("ring_substrate_small$core",))],
    "ring_substrate_large": [("B", "substrate", ("ring_substrate_large$core",))],
    "ring_nwell_small": [("B", "nwell", ("ring_nwell_small$core",))],
    "ring_nwell_large": [("B", "nwell", ("ring_nwell_large$core",))],
}


@dataclass(frozen=True)
class Verdict:
    """One ring of a cell as read from the GDS; `band` is its tap polygon in um."""
    cell: str
    net: str
    kind: str
    guarded: int = 0
    inside: int = 0
    diffusion_closed: bool = False
    metal_closed: bool = False
    band: kdb.DPolygon = None
    reason: str = None

    @property
    def passed(self):
        return (self.reason is None and self.diffusion_closed and self.metal_closed
                and self.inside == self.guarded > 0)

    def line(self):
        head = f"{self.cell} {self.net} {self.kind} ring"
        if self.reason is not None:
            return f"{head} FAIL: undecided, {self.reason}"
        verdict = "ok" if self.passed else "FAIL"
        diffusion = "closed" if self.diffusion_closed else "open"
        metal = "closed" if self.metal_closed else "open"
        return (f"{head} {verdict}: diffusion {diffusion}, Metal1 {metal}, "
                f"{self.inside} of {self.guarded} guarded cells inside")


# reading

def read_top(path):
    layout = read_layout(path)
    return layout, top_cell(layout)


class Extraction:
    """Tap diffusion of both kinds and the nets of a cell, named by the labels on its metals."""

    def __init__(self, layout, top):
        self.layout, self.top, self.dbu = layout, top, layout.dbu

        activ, poly, nwell, pimplant = (self.region(name) for name in ("Activ", "GatPoly", "NWell", "pSD"))
        self.taps = {"substrate": ((activ & pimplant) - nwell - poly).merged(),
                     "nwell": ((activ & nwell) - pimplant - poly).merged()}
        contact = self.region("Cont")
        metals = [self.region(name) for name in tech.METALS]
        vias = [self.region(name) for name in VIAS]
        self.metal1 = metals[0]

        # connectivity, with no global substrate net, so that a substrate ring reaches its label by metal only
        self.netlist = kdb.LayoutToNetlist(top.name, self.dbu)
        for index, shapes in enumerate([*self.taps.values(), contact, *metals, *vias]):
            self.netlist.register(shapes, f"layer{index}")
            self.netlist.connect(shapes)
        links = [(tap, contact) for tap in self.taps.values()] + [(contact, metals[0])]
        links += list(zip(metals, vias)) + list(zip(vias, metals[1:]))
        for below, above in links:
            self.netlist.connect(below, above)
        self.netlist.extract_netlist()

        # labels
        self.names = {}
        for name, metal in zip(tech.METALS, metals):
            index = layout.find_layer(*tech.layer(name).text)
            texts = kdb.Texts() if index is None else kdb.Texts(top.begin_shapes_rec(index))
            for text in texts.each():
                net = self.netlist.probe_net(metal, kdb.Point(text.x, text.y))
                if net is not None:
                    self.names.setdefault(net.cluster_id, set()).add(text.string)

    def region(self, name):
        index = self.layout.find_layer(*tech.layer(name).drawing)
        return kdb.Region() if index is None else kdb.Region(self.top.begin_shapes_rec(index)).merged()

    def place(self, kind, polygon):
        box = polygon.bbox().to_dtype(self.dbu)
        return f"the {TAPS[kind]} from ({box.left:g}, {box.bottom:g}) to ({box.right:g}, {box.top:g}) um"

    def net_name(self, kind, polygon):
        return label(self.names, self.netlist.probe_net(self.taps[kind], inside(polygon)), self.place(kind, polygon))

    def band(self, kind, net, boxes):
        """The tap polygon of `kind` on `net` whose box holds the most guarded cells, the larger on a tie."""
        polygons = list(self.taps[kind].each())
        if not polygons:
            raise Undecided(f"the layout has no {TAPS[kind]}")

        def score(polygon):
            box = polygon.bbox()
            held = sum(other.inside(box) for other in boxes)
            return held, box.area(), box.left, box.bottom, box.right, box.top

        # a polygon whose net has no single name may be the ring, so it stops the search
        for polygon in sorted(polygons, key=score, reverse=True):
            if self.net_name(kind, polygon) == net:
                return polygon
        raise Undecided(f"no {TAPS[kind]} is on {net}")


def guarded_boxes(layout, top, patterns):
    """Box of the device layers of every placement of a cell that a pattern names, in the top cell's frame."""
    layers = [layout.find_layer(*tech.layer(name).drawing) for name in DEVICE_LAYERS]
    layers = [index for index in layers if index is not None]
    extents, counts, boxes = {}, dict.fromkeys(patterns, 0), []
    for item in top.begin_instances_rec().each():
        cell = item.inst_cell()
        matched = [pattern for pattern in patterns if fnmatch.fnmatchcase(cell.name, pattern)]
        if not matched:
            continue
        for pattern in matched:
            counts[pattern] += 1
        if cell.cell_index() not in extents:
            box = kdb.Box()
            for index in layers:
                box += cell.bbox(index)
            extents[cell.cell_index()] = box
        extent = extents[cell.cell_index()]
        if extent.empty():
            raise Undecided(f"{cell.name} draws no device layer, so it cannot be placed in the ring")
        boxes.append(extent.transformed(item.trans() * item.inst_trans()))
    missing = [pattern for pattern in patterns if counts[pattern] == 0]
    if missing:
        raise Undecided(f"no placed cell matches {', '.join(missing)}")
    return boxes


def holes(polygon):
    return [kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]


def held(box, hole):
    return (kdb.Region(box) - hole).is_empty()


# the check

def judge(extraction, cell, net, kind, patterns):
    try:
        if kind not in TAPS:
            raise Undecided(f"kind {kind!r} is not one of {', '.join(TAPS)}")
        if not patterns:
            raise Undecided("no guarded cells are named")
        boxes = guarded_boxes(extraction.layout, extraction.top, patterns)
        band = extraction.band(kind, net, boxes)
    except Undecided as error:
        return Verdict(cell, net, kind, reason=str(error))

    # Metal1 that bridges into the ring falls outside the band, so a gap beside a bridge still reads open
    band_holes = holes(band)
    metal = (extraction.metal1 & kdb.Region(band)).merged()
    metal_holes = [hole for polygon in metal.each() for hole in holes(polygon)]

    # an open band has no hole, and then no cell counts as inside
    if metal_holes:
        pairs = list(itertools.product(band_holes, metal_holes))
    else:
        pairs = [(hole,) for hole in band_holes]
    count = max((sum(all(held(box, hole) for hole in pair) for box in boxes) for pair in pairs), default=0)
    return Verdict(cell, net, kind, guarded=len(boxes), inside=count, diffusion_closed=bool(band_holes),
                   metal_closed=bool(metal_holes), band=band.to_dtype(extraction.dbu))


def verdicts(gds, table=RINGS):
    """A verdict for every ring that the table gives for the top cell of one GDS file, in the table's order."""
    layout, top = read_top(Path(gds))
    rings = table.get(top.name)
    if not rings:
        raise Undecided(f"top cell {top.name} has no rings in the table")
    extraction = Extraction(layout, top)
    return [judge(extraction, top.name, net, kind, patterns) for net, kind, patterns in rings]


def check(gds, table=RINGS):
    """Report lines of one GDS file and whether every ring passed."""
    try:
        found = verdicts(gds, table)
    except Undecided as error:
        return [f"{gds}: FAIL {error}"], False
    return [verdict.line() for verdict in found], all(verdict.passed for verdict in found)


def main(arguments=None, table=None):
    parser = argparse.ArgumentParser(
        description="check that each guard ring of a layout is closed in its tap diffusion and its Metal1 and "
                    "holds the cells that it guards")
    parser.add_argument("files", nargs="+", metavar="GDS")
    files = parser.parse_args(arguments).files

    passed = True
    for gds in files:
        lines, file_passed = check(gds, RINGS if table is None else table)
        print("\n".join(lines))
        passed = passed and file_passed
    print("ring check " + ("passed" if passed else "FAILED"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from birch_lattice import tech
from birch_lattice.checks.spice import Undecided, instance_words, read_subckt

VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
MODEL = "rppd"


# netlist

def read_netlist(path):
    """Subcircuit name and the rppd lines (instance, head, head, body) of a one-subcircuit netlist."""
    return read_subckt(path, read_instance)


def read_instance(words):
    """(instance, head, head, body) of an rppd line, None for another device."""
    name, nets, model, _ = instance_words(words)
    if model.lower() != MODEL:
        return None
    if len(nets) != 3:
        raise ValueError(f"an rppd takes three nets, not {len(nets)}")
    return (name, *nets)


# layout

def read_layout(path, name):
    if not path.is_file():
        raise Undecided(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Undecided(f"{path}: cannot read it as GDS ({error})") from None
    cell = layout.cell(name)
    if cell is None:
        raise Undecided(f"{path}: no cell {name}, the name of the netlist's .subckt")
    return layout, cell


def inside(polygon):
    """A point strictly inside a polygon: the vertex mean of one convex piece."""
    piece = next(iter(kdb.Region(polygon).decompose_convex_to_region().each()))
    points = list(piece.each_point_hull())
    return kdb.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def extract(layout, cell):
    """Every rppd body with its two head nets and the net under it, as net names or Undecided."""
    def region(name, purpose=tech.DRAWING):
        index = layout.find_layer(tech.layer(name).number, purpose)
        return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()

    poly, marker, nwell, pimplant = region("GatPoly"), region("PolyRes"), region("NWell"), region("pSD")
    bodies, heads = poly & marker, poly - marker

    # the gate cuts the diffusion, so source and drain stay apart
    diffusion = region("Activ") - poly
    ptap = (diffusion & pimplant) - nwell
    ntap = (diffusion & nwell) - pimplant
    contact = region("Cont")
    metals = [region(name) for name in tech.METALS]
    vias = [region(name) for name in VIAS]

    # connectivity
    netlist = kdb.LayoutToNetlist(cell.name, layout.dbu)
    for index, shapes in enumerate([heads, diffusion, ptap, ntap, nwell, contact, *metals, *vias]):
        netlist.register(shapes, f"layer{index}")
        netlist.connect(shapes)
    links = [(heads, contact), (diffusion, contact), (contact, metals[0]), (ptap, diffusion), (ntap, diffusion),
             (ntap, nwell)] + list(zip(metals, vias)) + list(zip(vias, metals[1:]))
    for below, above in links:
        netlist.connect(below, above)
    netlist.connect_global(ptap, "substrate")
    netlist.extract_netlist()

    # labels
    names = {}
    for name, metal in zip(tech.METALS, metals):
        index = layout.find_layer(tech.layer(name).text)
        texts = kdb.Texts() if index is None else kdb.Texts(cell.begin_shapes_rec(index))
        for text in texts.each():
            net = netlist.probe_net(metal, kdb.Point(text.x, text.y))
            if net is not None:
                names.setdefault(net.cluster_id, set()).add(text.string)

    def net_name(net, what):
        labels = sorted(names.get(net.cluster_id, ())) if net is not None else []
        if not labels:
            raise Undecided(f"{what} is on no labelled net")
        if len(labels) > 1:
            raise Undecided(f"{what} joins the labelled nets {', '.join(labels)}")
        return labels[0]

    substrate = netlist.probe_net(ptap, inside(next(iter(ptap.each())))) if not ptap.is_empty() else None
    resistors = []
    for body in bodies.each():
        where = f"the rppd at ({body.bbox().center().x * layout.dbu:g}, {body.bbox().center().y * layout.dbu:g})"
        ends = list(heads.interacting(kdb.Region(body)).each())
        try:
            if len(ends) != 2:
                raise Undecided(f"the body of {where} touches {len(ends)} separate GatPoly heads, not two")
            pair = tuple(net_name(netlist.probe_net(heads, inside(end)), f"a head of {where}") for end in ends)
        except Undecided as error:
            resistors.append((where, error))
            continue

        # an undecided body stays with its heads, so that its netlist line shows why
        try:
            if (kdb.Region(body) & nwell).is_empty():
                well = net_name(substrate, f"the substrate under {where}")
            elif (kdb.Region(body) - nwell).is_empty():
                well = net_name(netlist.probe_net(nwell, inside(body)), f"the NWell under {where}")
            else:
                raise Undecided(f"{where} lies partly in an NWell")
        except Undecided as error:
            well = error
        resistors.append((where, (*pair, well)))
    return resistors


# comparison

def compare(gds, spice):
    """Lines of the report for one cell, and whether every body was decided and matches."""
    try:
        name, lines = read_netlist(spice)
        layout, cell = read_layout(gds, name)
        resistors = extract(layout, cell)
    except Undecided as error:
        return [f"undecided: {error}"], False

    report, groups = [], {}
    for where, found in resistors:
        if isinstance(found, Undecided):
            report.append(f"{name} - undecided: {found}")
        else:
            groups.setdefault(pair_key(found[:2]), ([], []))[0].append((where, found))
    for line in lines:
        groups.setdefault(pair_key(line[1:3]), ([], []))[1].append(line)

    for drawn, written in groups.values():
        wells = [found[2] for _, found in drawn]
        unknown = [well for well in wells if isinstance(well, Undecided)]
        bodies = {str(well).upper() for well in wells} | {line[3].upper() for line in written}
        if not written:
            for where, (head, other, well) in drawn:
                shown = "?" if isinstance(well, Undecided) else well
                report.append(f"{name} - {head} {other} netlist - layout {shown} undecided: {where} has no netlist line")
        for instance, head, other, body in written:
            well = wells[0] if drawn else "-"
            if not drawn:
                verdict = f"undecided: no rppd between {head} and {other} in {gds}"
            elif unknown:
                well, verdict = "?", f"undecided: {unknown[0]}"
            # a head pair that repeats can be paired only when every body is on the same net
            elif len(drawn) == len(written) and (len(drawn) == 1 or len(bodies) == 1):
                verdict = "ok" if well.upper() == body.upper() else "wrong"
            else:
                well, verdict = "?", (f"undecided: {len(drawn)} rppd in the layout and {len(written)} in the "
                                      f"netlist between {head} and {other} cannot be paired")
            report.append(f"{name} {instance} {head} {other} netlist {body} layout {well} {verdict}")
    return report, all(line.endswith(" ok") for line in report)


def pair_key(pair):
    return tuple(sorted(net.upper() for net in pair))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="compare the body net of every rppd in a layout with its netlist")
    parser.add_argument("files", nargs="+", metavar="GDS SPICE", help="a cell's GDS and its netlist, in pairs")
    files = parser.parse_args(arguments).files
    if len(files) % 2:
        parser.error("the files must come in pairs of GDS and netlist")

    passed = True
    for gds, spice in zip(files[::2], files[1::2]):
        report, cell_passed = compare(Path(gds), Path(spice))
        print("\n".join(report or [f"{gds}: no rppd in the layout or the netlist"]))
        passed = passed and cell_passed
    print("rppd body check " + ("passed" if passed else "FAILED"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

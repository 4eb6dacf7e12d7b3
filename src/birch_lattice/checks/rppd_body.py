import argparse
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as kdb

from birch_lattice import tech
from birch_lattice.checks.spice import NET, Undecided, instance_words, read_subckt, read_text, value
from birch_lattice.checks.nets import Unlabelled, inside, label

VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
MODEL = "rppd"

# any other model that a line calls must be a .subckt of the same netlist
DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"}

# place is None for a line whose heads are both nets of the top, and heads None for a body with an unlabelled head
Line = namedtuple("Line", "instance head other body place")
Resistor = namedtuple("Resistor", "where heads well place")


# netlist of one cell

def read_netlist(path):
    """Subcircuit name and the rppd lines of a one-subcircuit netlist."""
    name, lines = read_subckt(path, read_instance)
    return name, [Line(*line, None) for line in lines]


def read_instance(words):
    """(instance, head, head, body) of an rppd line, None for another device."""
    name, nets, model, _ = instance_words(words)
    if model.lower() != MODEL:
        return None
    if len(nets) != 3:
        raise ValueError(f"an rppd takes three nets, not {len(nets)}")
    return (name, *nets)


# hierarchical netlist

def subckt_count(path):
    return sum(1 for line in read_text(path).splitlines() if line.split()[:1] and line.split()[0].lower() == ".subckt")


def read_subckts(path):
    """Name, ports and numbered instance lines of every .subckt, by lower-case name."""
    subckts, current = {}, None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword, where = words[0].lower(), f"{path}:{number}"
        if keyword == ".subckt":
            if current is not None:
                raise Undecided(f"{where}: a .subckt inside .subckt {current[0]}")
            if len(words) < 2 or not all(NET.match(word) for word in words[1:]):
                raise Undecided(f"{where}: cannot read {line.strip()!r}")
            ports = [port.upper() for port in words[2:]]
            if len(set(ports)) != len(ports):
                raise Undecided(f"{where}: .subckt {words[1]} names a port twice")
            if words[1].lower() in subckts:
                raise Undecided(f"{where}: a second .subckt {words[1]}")
            current = (words[1], ports, [])
            subckts[words[1].lower()] = current
        elif keyword == ".ends":
            if current is None or [word.lower() for word in words[1:]] not in ([], [current[0].lower()]):
                raise Undecided(f"{where}: {line.strip()!r} closes no open .subckt")
            current = None
        elif keyword == ".end" and current is None:
            continue
        elif current is None:
            raise Undecided(f"{where}: line outside every .subckt: {line.strip()!r}")
        else:
            current[2].append((number, line.strip(), words))
    if current is not None:
        raise Undecided(f"{path}: .subckt {current[0]} has no .ends")
    return subckts


def read_calls(path, subckts):
    """Each subcircuit's rppd (instance, nets, w, l) and calls (instance, nets, callee), other devices left out."""
    calls, resistors = {}, {}
    for key, (_, _, lines) in subckts.items():
        calls[key], resistors[key] = [], []
        for number, line, words in lines:
            where = f"{path}:{number}"
            try:
                instance, nets, model, parameters = instance_words(words)
                if model.lower() == MODEL:
                    if len(nets) != 3:
                        raise ValueError(f"an rppd takes three nets, not {len(nets)}")
                    values = dict(word.lower().split("=", 1) for word in parameters)
                    if "w" not in values or "l" not in values:
                        raise ValueError("an rppd needs w and l")
                    resistors[key].append((instance, nets, nanometres(values["w"]), nanometres(values["l"])))
                    continue
            except ValueError as error:
                raise Undecided(f"{where}: cannot read {line!r}, {error}") from None
            callee = subckts.get(model.lower())
            if callee is None:
                if model.lower() in DEVICES:
                    continue
                raise Undecided(f"{where}: {instance} calls {model}, which is neither a .subckt of the netlist nor a "
                                f"device of the kit")
            if len(nets) != len(callee[1]):
                raise Undecided(f"{where}: {instance} gives {len(nets)} nets to {callee[0]}, which has "
                                f"{len(callee[1])} ports")
            calls[key].append((instance, nets, model.lower()))
    return calls, resistors


def nanometres(text):
    return round(value(text) * 1e9)


def find_top(path, subckts, calls):
    """The one subcircuit that no other calls, after a search for a subcircuit that calls itself."""
    finished = set()

    def visit(key, chain):
        if key in chain:
            loop = chain[chain.index(key):] + [key]
            raise Undecided(f"{path}: the subcircuits call themselves: {' > '.join(subckts[k][0] for k in loop)}")
        if key in finished:
            return
        for _, _, callee in calls[key]:
            visit(callee, chain + [key])
        finished.add(key)

    for key in subckts:
        visit(key, [])
    called = {callee for key in calls for _, _, callee in calls[key]}
    tops = [key for key in subckts if key not in called]
    if len(tops) != 1:
        raise Undecided(f"{path}: {len(tops)} .subckt are called by no other "
                        f"({', '.join(subckts[key][0] for key in tops)}), so the top is not known")
    return tops[0]


def read_hierarchy(path):
    """Top subcircuit, its rppd lines flattened to the top's nets, and the lower-case names of every subcircuit."""
    subckts = read_subckts(path)
    calls, resistors = read_calls(path, subckts)
    top = find_top(path, subckts, calls)

    # a port takes the caller's net, and any other net is prefixed with the path of the call
    lines = []

    def flatten(key, nets, prefix, place):
        def resolve(net):
            return nets.get(net.upper(), (f"{prefix}{net}", not prefix))

        for instance, ends, width, length in resistors[key]:
            (head, head_top), (other, other_top), (body, _) = (resolve(net) for net in ends)
            placed = None if head_top and other_top else (place, width, length)
            lines.append(Line(f"{prefix}{instance}", head, other, body, placed))
        for instance, given, callee in calls[key]:
            ports = dict(zip(subckts[callee][1], (resolve(net) for net in given)))
            flatten(callee, ports, f"{prefix}{instance}.", place + (callee,))

    flatten(top, {}, "", ())
    return subckts[top][0], lines, set(subckts)


# layout

def read_layout(path, name, what="the name of the netlist's .subckt"):
    if not path.is_file():
        raise Undecided(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Undecided(f"{path}: cannot read it as GDS ({error})") from None
    cell = layout.cell(name)
    if cell is None:
        raise Undecided(f"{path}: no cell {name}, {what}")
    return layout, cell


def markers(layout, cell):
    """Every PolyRes shape in top coordinates, with the names of the cells down to the one that holds it."""
    index = layout.find_layer(tech.layer("PolyRes").number, tech.DRAWING)
    if index is None:
        return []
    found, shapes = [], cell.begin_shapes_rec(index)
    while not shapes.at_end():
        path = tuple(layout.cell(element.inst().cell_index).name for element in shapes.path())
        found.append((kdb.Region(shapes.shape().polygon.transformed(shapes.trans())), path))
        shapes.next()
    return found


def placement(body, ends, drawn, dbu, where):
    """(cells down to the body's PolyRes, w in nm, l in nm) of an rppd body, its length running from head to head."""
    owners = {path for region, path in drawn if not (region & kdb.Region(body)).is_empty()}
    if len(owners) != 1:
        raise Undecided(f"the body of {where} lies under PolyRes of {len(owners)} placements")
    if not body.is_box():
        raise Undecided(f"the body of {where} is no rectangle, so it has no single w and l")
    box = body.bbox()
    first, second = (end.bbox().center() for end in ends)
    along = abs(first.x - second.x) >= abs(first.y - second.y)
    width, length = (box.height(), box.width()) if along else (box.width(), box.height())
    return owners.pop(), round(width * dbu * 1000), round(length * dbu * 1000)


def extract(layout, cell, hierarchical=False):
    """Every rppd body with its two head nets, the net under it and, in a hierarchy, its placement."""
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

    # in a hierarchy only the top's labels are read, because a label in a subcell names a net of that subcell alone
    names = {}
    for name, metal in zip(tech.METALS, metals):
        index = layout.find_layer(tech.layer(name).text)
        if index is None:
            continue
        labels = cell.begin_shapes_rec(index)
        if hierarchical:
            labels.max_depth = 0
        for text in kdb.Texts(labels).each():
            net = netlist.probe_net(metal, kdb.Point(text.x, text.y))
            if net is not None:
                names.setdefault(net.cluster_id, set()).add(text.string)

    def net_name(net, what):
        return label(names, net, what)

    drawn = markers(layout, cell) if hierarchical else []
    substrate = netlist.probe_net(ptap, inside(next(iter(ptap.each())))) if not ptap.is_empty() else None
    resistors = []
    for body in bodies.each():
        where = f"the rppd at ({body.bbox().center().x * layout.dbu:g}, {body.bbox().center().y * layout.dbu:g})"
        ends = list(heads.interacting(kdb.Region(body)).each())
        try:
            if len(ends) != 2:
                raise Undecided(f"the body of {where} touches {len(ends)} separate GatPoly heads, not two")
            pair = []
            for end in ends:
                try:
                    pair.append(net_name(netlist.probe_net(heads, inside(end)), f"a head of {where}"))
                except Unlabelled:
                    if not hierarchical:
                        raise
                    pair.append(None)
            pair = None if None in pair else tuple(pair)
            place = placement(body, ends, drawn, layout.dbu, where) if pair is None else None
        except Undecided as error:
            resistors.append(Resistor(where, error, None, None))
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
        resistors.append(Resistor(where, pair, well, place))
    return resistors


# pairing

def subckt_path(cells, subckts):
    path = []
    for cell in cells:
        name = cell.lower()
        standing = [subckt for subckt in subckts if name == subckt or name.endswith("$" + subckt)]
        if standing:
            path.append(max(standing, key=len))
    return tuple(path)


def describe(key, heads):
    if key[0] == "heads":
        return f"between {heads[0]} and {heads[1]}"
    _, (path, width, length) = key
    return f"in {'/'.join(path) or 'the top'} with w={width / 1000:g}u l={length / 1000:g}u"


def pair_key(pair):
    return tuple(sorted(net.upper() for net in pair))


def compare(gds, spice):
    """Lines of the report for one cell, and whether every body was decided and matches.

    An rppd whose two heads are nets of the top (labelled in the layout, outside every subcircuit in the netlist) is
    paired by those nets. Any other rppd is paired by its placement, which is the chain of subcircuits from the top
    down to the one that holds it, and by its w and l. The GDS gives the chain in its cell names, a cell called
    parent$name standing for .subckt name, and cells of other names such as device cells are passed over. The names
    are trusted, so a cell drawn under the wrong name is paired as that name. A placement tells apart the two paths
    and the gm cells from rb_array, but not two calls of one subcircuit in one parent (XGI and XGQ of a path) nor
    two rppd of one size in one cell. A group of several is decided only when its layout bodies share one net and
    its netlist bodies share one net, because every pairing then gives the same verdict.
    """
    try:
        if subckt_count(spice) > 1:
            name, lines, subckts = read_hierarchy(spice)
            layout, cell = read_layout(gds, name, "the top .subckt of the netlist")
            resistors = extract(layout, cell, hierarchical=True)
        else:
            name, lines = read_netlist(spice)
            subckts = set()
            layout, cell = read_layout(gds, name)
            resistors = extract(layout, cell)
    except Undecided as error:
        return [f"undecided: {error}"], False

    report, groups = [], {}
    for resistor in resistors:
        if isinstance(resistor.heads, Undecided):
            report.append(f"{name} - undecided: {resistor.heads}")
        elif resistor.heads is None:
            cells, width, length = resistor.place
            groups.setdefault(("place", (subckt_path(cells, subckts), width, length)), ([], []))[0].append(resistor)
        else:
            groups.setdefault(("heads", pair_key(resistor.heads)), ([], []))[0].append(resistor)
    for line in lines:
        key = ("heads", pair_key((line.head, line.other))) if line.place is None else ("place", line.place)
        groups.setdefault(key, ([], []))[1].append(line)

    for key, (drawn, written) in groups.items():
        report += judge(name, key, drawn, written, gds)
    return report, all(line.endswith(" ok") for line in report)


def judge(name, key, drawn, written, gds):
    wells = [resistor.well for resistor in drawn]
    unknown = [well for well in wells if isinstance(well, Undecided)]
    layout_bodies = {str(well).upper() for well in wells}
    netlist_bodies = {line.body.upper() for line in written}
    decided = len(drawn) == len(written) and len(layout_bodies) == 1 and len(netlist_bodies) == 1
    report = []

    for resistor in drawn:
        heads = resistor.heads or ("?", "?")
        shown = "?" if isinstance(resistor.well, Undecided) else resistor.well
        where = resistor.where if key[0] == "heads" else f"{resistor.where} {describe(key, heads)}"
        if not written:
            report.append(f"{name} - {heads[0]} {heads[1]} netlist - layout {shown} undecided: {where} has no "
                          f"netlist line")
        elif not unknown and not decided and shown.upper() not in netlist_bodies:
            report.append(f"{name} - {heads[0]} {heads[1]} netlist - layout {shown} wrong: {where} has its body on "
                          f"{shown}, and no netlist line of its group does")

    for line in written:
        well = wells[0] if drawn else "-"
        if not drawn:
            verdict = f"undecided: no rppd {describe(key, (line.head, line.other))} in {gds}"
        elif unknown:
            well, verdict = "?", f"undecided: {unknown[0]}"
        elif decided:
            verdict = "ok" if well.upper() == line.body.upper() else "wrong"
        else:
            well, verdict = "?", (f"undecided: {len(drawn)} rppd in the layout and {len(written)} in the netlist "
                                  f"{describe(key, (line.head, line.other))} cannot be paired")
        report.append(f"{name} {line.instance} {line.head} {line.other} netlist {line.body} layout {well} {verdict}")
    return report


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

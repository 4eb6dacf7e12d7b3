import math
from dataclasses import dataclass, field

import gdstk

from birch_lattice import tech
from birch_lattice.layout import centred, label, part_name, pin, rect
from birch_lattice.npath import cells
from birch_lattice.primitives.guard_ring import guard_ring, ring_outer
from birch_lattice.primitives.route_equal import route_equal
from birch_lattice.primitives.wiring import PAD, WIRE, stripped, via_stack, wire

# spaces between the parts of the block, in um
STACK_GAP = 5.0
CENTRE_GAP = 8.0
RING_CLEARANCE = 2.0
ARRAY_GAP = 2.0
EDGE_CLEARANCE = 1.5
NODE_PITCH = 1.0
BANK_CLEARANCE = 1.5
BIAS_GAP = 1.2
LINE_SPACE = 0.6

# access to the gm cell's lines, from the inner end of its input gate line
IN_ACCESS = {"q": 3.0, "i": 1.4}
OUT_ACCESS = {"q": 7.8, "i": 5.8}
BIAS_ACCESS = 1.0

LO_CLEARANCE = 1.5

# centre column: baseband lines and IBIAS on Metal4 down to the lower edge
BASEBAND_X = (-4.5, -3.0, 3.0, 4.5)
# buses end clear of the outer baseband lines, on Metal1 out from a short R_B's heads
BUS_END = -tech.snap(max(abs(x) for x in BASEBAND_X) + PAD + tech.MN_SPACE_WIDE)
IBIAS_X = 6.2
BIAS_VDD_X = 14.5
VSS_RB_X = 10.0


def grid_up(value):
    return tech.snap(math.ceil(value / tech.GRID - 1e-6) * tech.GRID)


def grid_down(value):
    return tech.snap(math.floor(value / tech.GRID + 1e-6) * tech.GRID)


def box_of(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return tuple(tech.snap(value) for value in (x0, y0, x1, y1))


def moved(box, dx, dy):
    return (tech.snap(box[0] + dx), tech.snap(box[1] + dy), tech.snap(box[2] + dx), tech.snap(box[3] + dy))


def middle(box):
    return tech.snap((box[0] + box[2]) / 2), tech.snap((box[1] + box[3]) / 2)


@dataclass
class Parts:
    bank: cells.Cell
    gm: cells.Cell
    bias: cells.Cell
    capacitors: cells.Cell
    resistors: cells.Cell


@dataclass
class Plan:
    """Coordinates of the left half of the block; the right half is its mirror image about x = 0."""

    gm_x: float = 0.0
    gm_q_y: float = 0.0
    gm_i_axis: float = 0.0
    buses: list = field(default_factory=list)
    rb_y: float = 0.0
    bias_x: float = 0.0
    bias_y: float = 0.0
    vbn_y: float = 0.0
    vbp_y: float = 0.0
    well_inner: tuple = ()
    well_line: float = 0.0
    array_x: float = 0.0
    array_y: float = 0.0
    verticals: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    transfers: list = field(default_factory=list)
    bank_x: float = 0.0
    bank_y: float = 0.0
    gates: list = field(default_factory=list)
    access_x: float = 0.0
    lo_x: list = field(default_factory=list)
    trunks: list = field(default_factory=list)
    lo_routes: object = None
    pin_y: float = 0.0
    substrate_inner: tuple = ()
    substrate_line: float = 0.0


# gm cell

def gm_points(gm):
    """Access points of one gm cell in its own coordinates, for the lower (q) and the flipped upper (i) cell."""
    _, inp = gm.ports["INP"]
    _, outn = gm.ports["OUTN"]
    _, vbp = gm.ports["VBP"]
    _, vbn = gm.ports["VBN"]
    in_y = tech.snap(outn[1] - tech.MN_SPACE - PAD / 2 - 0.06)
    points = {}
    for cell in ("q", "i"):
        in_x = tech.snap(inp[0] - IN_ACCESS[cell])
        out_x = tech.snap(inp[0] - OUT_ACCESS[cell])
        points[cell] = {"INP": (in_x, in_y), "INN": (-in_x, in_y),
                        "OUTN": (out_x, middle(outn)[1]), "OUTP": (-out_x, middle(outn)[1])}
    bias = {"VBP": (-BIAS_ACCESS, tech.snap(vbp[1] - 0.15)), "VBN": (BIAS_ACCESS, tech.snap(vbn[3] + 0.15))}
    return points, bias


def gm_line_access(cell, gm, point, port, place):
    """Metal1 from the end of an input gate line out to its access point, drawn where `place` puts the cell."""
    _, line = gm.ports[port]
    x, _ = point
    if x < line[0]:
        box = (tech.snap(x - PAD / 2), line[1], tech.snap(line[0] + tech.M1_WIDTH), line[3])
    else:
        box = (tech.snap(line[2] - tech.M1_WIDTH), line[1], tech.snap(x + PAD / 2), line[3])
    (x0, y0), (x1, y1) = place(box[:2]), place(box[2:])
    rect(cell, "Metal1", min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


# plan

def plan_block(parts):
    plan = Plan()
    gm_box = box_of(parts.gm.layout)
    rb_box = box_of(parts.resistors.layout)
    bias_box = box_of(parts.bias.layout)
    array_box = box_of(parts.capacitors.layout)
    points, bias_points = gm_points(parts.gm)

    # gm stack, the upper cell flipped so that the two sinks face each other
    plan.gm_x = tech.snap(rb_box[0] - CENTRE_GAP - gm_box[2])
    plan.gm_q_y = -gm_box[1]
    height = gm_box[3] - gm_box[1]

    def q_y(y):
        return tech.snap(plan.gm_q_y + y)

    # buses sit between the lower cell's highest pad and the upper cell's lowest, on the resistor rows
    heads = [middle(parts.resistors.ports[f"P1_C{phase}"][1])[1] for phase in range(1, 5)]
    lowest_q = max(q_y(y) for y in [point[1] for point in points["q"].values()] + [bias_points["VBN"][1]])
    first = grid_up(lowest_q + PAD / 2 + tech.MN_SPACE + WIRE / 2 + 0.15)
    plan.buses = [tech.snap(first + head - heads[0]) for head in heads]
    highest_i = max(points["i"][port][1] for port in points["i"])
    highest_i = max(highest_i, bias_points["VBN"][1])
    axis = tech.snap(height + STACK_GAP + gm_box[3])
    while axis - highest_i - PAD / 2 < plan.buses[-1] + WIRE / 2 + tech.MN_SPACE + 0.15:
        axis = tech.snap(axis + 0.5)
    plan.gm_i_axis = axis
    gm_top = tech.snap(axis - gm_box[1])

    # resistor array on the buses, bias above it
    plan.rb_y = tech.snap(plan.buses[0] - heads[0])
    rb_top = tech.snap(plan.rb_y + rb_box[3])
    plan.bias_x = tech.snap(-(bias_box[0] + bias_box[2]) / 2)
    plan.bias_y = tech.snap(rb_top + BIAS_GAP - bias_box[1])
    bias_top = tech.snap(plan.bias_y + bias_box[3])
    _, vbn_line = parts.bias.ports["VBN"]
    plan.vbn_y = tech.snap(plan.bias_y + middle(vbn_line)[1])
    plan.vbp_y = tech.snap(bias_top + 1.0)

    # n-well ring about the gm cells and the bias
    low_x = tech.snap(plan.gm_x + gm_box[0] - RING_CLEARANCE)
    top = max(gm_top, bias_top)
    plan.well_inner = (low_x, tech.snap(gm_box[1] + plan.gm_q_y - RING_CLEARANCE), -low_x,
                       tech.snap(top + RING_CLEARANCE))
    well_outer = ring_outer(plan.well_inner, "nwell")
    plan.well_line = tech.snap(tech.NW_ENCLOSE_NTAP + 0.15)

    # capacitor array above, centred on the centre line
    plan.array_x = tech.snap(-(array_box[0] + array_box[2]) / 2)
    plan.array_y = tech.snap(well_outer[3] + ARRAY_GAP - array_box[1])
    plan.verticals = []
    for phase in range(1, 5):
        _, box = parts.capacitors.ports[f"P1_C{phase}"]
        plan.verticals.append(moved(box, plan.array_x, plan.array_y))

    # node columns left of the n-well ring; if one vertical is over the ring or the columns, all four move
    # out on transfer lines above it, the columns a pitch clear of the first vertical
    lines = [middle(vertical)[0] for vertical in plan.verticals]
    outer = tech.snap(well_outer[0] - EDGE_CLEARANCE)
    if all(x <= tech.snap(outer - (4 - phase) * NODE_PITCH) for phase, x in enumerate(lines, start=1)):
        plan.columns, plan.transfers = lines, [None] * 4
    else:
        outer = min(outer, tech.snap(lines[0] - NODE_PITCH))
        plan.columns = [tech.snap(outer - (4 - phase) * NODE_PITCH) for phase in range(1, 5)]
        plan.transfers = [tech.snap(well_outer[3] + 0.6 + (phase - 1) * NODE_PITCH) for phase in range(1, 5)]
    for vertical, transfer in zip(plan.verticals, plan.transfers):
        if transfer is not None and vertical[1] < transfer + 1.0:
            raise ValueError("the capacitor array's node lines end below their transfer lines")

    # switch bank on end, its capacitor nodes facing the columns, above the highest bus
    bank_box = box_of(parts.bank.layout)
    plan.bank_x = tech.snap(min(plan.columns) - WIRE / 2 - BANK_CLEARANCE + bank_box[1])
    plan.bank_y = tech.snap(plan.buses[-1] + 1.5 - bank_box[0])
    plan.gates = [bank_point(plan, middle(parts.bank.ports[f"LO{phase}"][1])) for phase in range(1, 5)]
    _, rf = parts.bank.ports["RF"]
    plan.access_x = bank_point(plan, (0.0, tech.snap(rf[3] + tech.MN_SPACE + PAD / 2 + 0.2)))[0]

    # LO trunks, LO1 on the highest: route_equal sets each line so that all routes are of one length, and
    # trunks twice the line pitch less the gate pitch apart put the lines one line pitch apart
    gate_pitch = tech.snap(plan.gates[1][1] - plan.gates[0][1])
    line_pitch = grid_up((gate_pitch + WIRE + LINE_SPACE) / 2)
    trunk_pitch = tech.snap(2 * line_pitch - gate_pitch)
    first_trunk = tech.snap(well_outer[1] - 1.5)
    plan.trunks = [tech.snap(first_trunk - index * trunk_pitch) for index in range(4)]
    plan.pin_y = tech.snap(plan.trunks[-1] - 1.5)
    plan.lo_routes = lo_routes(plan)
    plan.lo_x = [plan.lo_routes.columns[(f"LO{phase}", 1)] for phase in range(1, 5)]

    # substrate ring about everything
    left = min(plan.lo_x[0] - WIRE / 2, plan.array_x + array_box[0])
    top = plan.array_y + array_box[3]
    plan.substrate_inner = (grid_down(left - EDGE_CLEARANCE), grid_down(plan.pin_y - PAD / 2 - EDGE_CLEARANCE),
                            grid_up(-left + EDGE_CLEARANCE), grid_up(top + EDGE_CLEARANCE))
    # pads on the ring's Metal1 reach its outer edge and no further
    plan.substrate_line = tech.snap(ring_outer(plan.substrate_inner, "substrate")[2] - plan.substrate_inner[2] - PAD / 2)
    return plan


def lo_routes(plan, name="lo_routes"):
    """Each LO pin on the centre line to the gate access of its switch in both paths, all eight of one length."""
    nets = {}
    for phase, (trunk, (_, gate_y)) in enumerate(zip(plan.trunks, plan.gates), start=1):
        sinks = [(plan.access_x, gate_y, "Metal1"), (tech.snap(-plan.access_x), gate_y, "Metal1")]
        nets[f"LO{phase}"] = ((0.0, trunk), sinks)
    return route_equal(name, nets, ("Metal3", "Metal4"), WIRE, LO_CLEARANCE)


def bank_point(plan, point):
    """A point of the switch bank as placed on end: its lower side, the capacitor nodes, faces +x."""
    x, y = point
    return (tech.snap(plan.bank_x - y), tech.snap(plan.bank_y + x))


def ring_centre(inner, line):
    """x of the left side and y of the lower and upper sides of a ring's Metal1 centre line."""
    return tech.snap(inner[0] - line), tech.snap(inner[1] - line), tech.snap(inner[3] + line)


# path

def npath_path(parts, plan, sign, name):
    """One path in the left half of the block: the switch bank, two gm cells and their lines.

    The sign of the shift comes from which gm output meets which bus, as in cells.GM_OUTPUTS.
    """
    top = gdstk.Cell(name)
    gm = stripped(parts.gm.layout, part_name(name, "gm_cell"))
    bank = stripped(parts.bank.layout, part_name(name, "switch_bank"))
    points, bias_points = gm_points(parts.gm)
    placements = {
        "XGQ": ("q", lambda point: (tech.snap(plan.gm_x + point[0]), tech.snap(plan.gm_q_y + point[1]))),
        "XGI": ("i", lambda point: (tech.snap(plan.gm_x + point[0]), tech.snap(plan.gm_i_axis - point[1]))),
    }
    top.add(gdstk.Reference(gm, (plan.gm_x, plan.gm_q_y)))
    top.add(gdstk.Reference(gm, (plan.gm_x, plan.gm_i_axis), x_reflection=True))
    top.add(gdstk.Reference(bank, (plan.bank_x, plan.bank_y), rotation=math.pi / 2))

    buses = {f"C{phase}": y for phase, y in zip(range(1, 5), plan.buses)}
    columns = {f"C{phase}": x for phase, x in zip(range(1, 5), plan.columns)}
    _, head = parts.resistors.ports["P1_C1"]
    head_x = min(middle(head)[0], BUS_END)

    # gm inputs and outputs to their buses
    for instance, (kind, place) in placements.items():
        inputs = dict(zip(("INP", "INN"), cells.GM_INPUTS[instance]))
        outputs = dict(zip(("OUTP", "OUTN"), cells.GM_OUTPUTS[sign][instance]))
        for port, node in {**inputs, **outputs}.items():
            point = points[kind][port]
            x, y = place(point)
            if port in inputs:
                gm_line_access(top, parts.gm, point, port, place)
                via_stack(top, x, y, "Metal1", "Metal4")
            else:
                via_stack(top, x, y, "Metal2", "Metal4", base=False)
            wire(top, "Metal4", (x, y), (x, buses[node]))
            via_stack(top, x, buses[node], "Metal3", "Metal4")

    # bias lines of both cells on Metal4 columns
    for port, end in (("VBP", plan.vbp_y), ("VBN", plan.vbn_y)):
        _, line = parts.gm.ports[port]
        point = bias_points[port]
        ends = []
        for _, place in placements.values():
            x, y = place(point)
            edges = [place((point[0], line[1]))[1], place((point[0], line[3]))[1]]
            x0, x1 = centred(x, PAD)
            y0, y1 = centred(y, PAD)
            rect(top, "Metal1", x0, min(y0, *edges), x1, max(y1, *edges))
            via_stack(top, x, y, "Metal1", "Metal4")
            ends.append(y)
        x = placements["XGQ"][1](point)[0]
        wire(top, "Metal4", (x, min(ends)), (x, end))
        via_stack(top, x, end, "Metal3", "Metal4")

    # buses from their columns to the resistor heads
    for node, y in buses.items():
        wire(top, "Metal3", (columns[node], y), (head_x, y))
        via_stack(top, head_x, y, "Metal1", "Metal3")
        if head_x < head[0]:
            y0, y1 = centred(y, PAD)
            rect(top, "Metal1", tech.snap(head_x - PAD / 2), y0, head[2], y1)

    # columns up to the capacitor array's node lines
    for index, (node, x) in enumerate(columns.items()):
        vertical = plan.verticals[index]
        vertical_x, _ = middle(vertical)
        landing = tech.snap(vertical[1] + tech.TM1_WIDTH / 2)
        transfer = plan.transfers[index]
        via_stack(top, x, buses[node], "Metal3", "Metal4")
        if transfer is None:
            wire(top, "Metal4", (x, buses[node]), (x, landing))
        else:
            wire(top, "Metal4", (x, buses[node]), (x, transfer))
            via_stack(top, x, transfer, "Metal3", "Metal4")
            wire(top, "Metal3", (x, transfer), (vertical_x, transfer))
            via_stack(top, vertical_x, transfer, "Metal3", "Metal4")
            wire(top, "Metal4", (vertical_x, transfer), (vertical_x, landing))
        via_stack(top, vertical_x, landing, "Metal4", "TopMetal1")

    # switch bank: capacitor nodes across to the columns
    for phase in range(1, 5):
        node = f"C{phase}"
        _, stub = parts.bank.ports[node]
        x, y = bank_point(plan, middle(stub))
        via_stack(top, x, y, "Metal2", "Metal3", base=False)
        wire(top, "Metal3", (x, y), (columns[node], y))
        via_stack(top, columns[node], y, "Metal3", "Metal4")

    # LO gates out past the RF bus on Metal1, where the block's LO routes land
    for gate_x, gate_y in plan.gates:
        y0, y1 = centred(gate_y, 0.3)
        rect(top, "Metal1", tech.snap(plan.access_x - PAD / 2), y0, tech.snap(gate_x + 0.08), y1)

    # supplies: VDD rails to the n-well ring, VSS rails and the bank's tie to the substrate ring
    well_x, _, _ = ring_centre(plan.well_inner, plan.well_line)
    substrate_x, _, _ = ring_centre(plan.substrate_inner, plan.substrate_line)
    _, vdd = parts.gm.ports["VDD"]
    _, vss = parts.gm.ports["VSS"]
    gm_left = tech.snap(plan.gm_x + box_of(parts.gm.layout)[0] + 0.6)
    for _, place in placements.values():
        for rail, ring_x in ((vdd, well_x), (vss, substrate_x)):
            y0, y1 = sorted((place((0, rail[1]))[1], place((0, rail[3]))[1]))
            rect(top, "Metal2", tech.snap(ring_x - PAD / 2), y0, gm_left, y1)
            via_stack(top, ring_x, middle((0, y0, 0, y1))[1], "Metal1", "Metal2")
    _, tie = parts.bank.ports["VSS"]
    tie_end = bank_point(plan, (tie[2], middle(tie)[1]))
    strap_y = tech.snap(tie_end[1] + 1.0)
    x0, x1 = centred(tie_end[0], 0.3)
    rect(top, "Metal1", x0, tech.snap(tie_end[1] - 0.3), x1, tech.snap(strap_y + 0.15))
    rect(top, "Metal1", tech.snap(substrate_x - 0.15), tech.snap(strap_y - 0.15), x1, tech.snap(strap_y + 0.15))

    ports = {"RF": ("Metal2", bank_box(plan, parts.bank.ports["RF"][1]))}
    return top, ports


def bank_box(plan, box):
    low = bank_point(plan, (box[0], box[1]))
    high = bank_point(plan, (box[2], box[3]))
    return (min(low[0], high[0]), min(low[1], high[1]), max(low[0], high[0]), max(low[1], high[1]))


# filter

def mirrored_box(box):
    return (tech.snap(-box[2]), box[1], tech.snap(-box[0]), box[3])


def npath_filter(parts, name="npath_filter"):
    """Both paths as mirror images about x = 0, the arrays and the bias between them, the LO trunks below."""
    plan = plan_block(parts)
    top = gdstk.Cell(name)
    ports = {}

    paths = {}
    for sign, path in ((1, 1), (-1, 2)):
        cell, path_ports = npath_path(parts, plan, sign, part_name(name, cells.PATH_NAMES[sign]))
        paths[path] = path_ports
        if path == 1:
            top.add(gdstk.Reference(cell))
        else:
            top.add(gdstk.Reference(cell, rotation=math.pi, x_reflection=True))
    ports["RF1"] = paths[1]["RF"]
    ports["RF2"] = ("Metal2", mirrored_box(paths[2]["RF"][1]))

    capacitors = stripped(parts.capacitors.layout, part_name(name, "cb_array"))
    resistors = stripped(parts.resistors.layout, part_name(name, "rb_array"))
    bias = stripped(parts.bias.layout, part_name(name, "bias"))
    top.add(gdstk.Reference(capacitors, (plan.array_x, plan.array_y)))
    top.add(gdstk.Reference(resistors, (0, plan.rb_y)))
    top.add(gdstk.Reference(bias, (plan.bias_x, plan.bias_y)))

    def bias_port(port):
        return moved(parts.bias.ports[port][1], plan.bias_x, plan.bias_y)

    def resistor_port(port):
        return moved(parts.resistors.ports[port][1], 0, plan.rb_y)

    # bias lines across the block
    columns = {"VBP": tech.snap(plan.gm_x - BIAS_ACCESS), "VBN": tech.snap(plan.gm_x + BIAS_ACCESS)}
    for port, y in (("VBP", plan.vbp_y), ("VBN", plan.vbn_y)):
        wire(top, "Metal3", (columns[port], y), (-columns[port], y))
        label(top, port, "Metal3", (-1.0, y, -1.0, y))
    vbn = bias_port("VBN")
    vbn_x = middle(vbn)[0]
    via_stack(top, vbn_x, plan.vbn_y, "Metal1", "Metal3")
    vbp = bias_port("VBP")
    vbp_x, vbp_pin_y = middle(vbp)
    via_stack(top, vbp_x, vbp_pin_y, "Metal2", "Metal4", base=False)
    wire(top, "Metal4", (vbp_x, vbp_pin_y), (vbp_x, plan.vbp_y))
    via_stack(top, vbp_x, plan.vbp_y, "Metal3", "Metal4")

    # IBIAS and the baseband inputs down to the lower edge
    ibias = bias_port("IBIAS")
    ibias_x = tech.snap(plan.bias_x + IBIAS_X)
    ibias_y = middle(ibias)[1]
    x0, x1 = centred(ibias_x, PAD)
    y0, y1 = centred(ibias_y, PAD)
    rect(top, "Metal1", x0, min(y0, ibias[1]), x1, max(y1, ibias[3]))
    via_stack(top, ibias_x, ibias_y, "Metal1", "Metal4")
    wire(top, "Metal4", (ibias_x, ibias_y), (ibias_x, plan.pin_y))
    ports["IBIAS"] = ("Metal4", pin_pad(ibias_x, plan.pin_y))
    for source, x in zip(cells.PHASES, BASEBAND_X):
        bridge = resistor_port(source)
        bridge_x, y = middle(bridge)
        via_stack(top, bridge_x, y, "Metal1", "Metal3")
        wire(top, "Metal3", (bridge_x, y), (x, y))
        via_stack(top, x, y, "Metal3", "Metal4")
        wire(top, "Metal4", (x, y), (x, plan.pin_y))
        ports[source] = ("Metal4", pin_pad(x, plan.pin_y))

    # LO routes, each trunk crossing the centre line once
    top.add(gdstk.Reference(stripped(plan.lo_routes.layout, part_name(name, "lo_routes"))))
    ports.update(plan.lo_routes.ports)

    # rings
    well = guard_ring(f"{name}_nwell_ring", plan.well_inner, "nwell")
    substrate = guard_ring(f"{name}_substrate_ring", plan.substrate_inner, "substrate")
    top.add(gdstk.Reference(stripped(well.layout, part_name(name, "nwell_ring"))))
    top.add(gdstk.Reference(stripped(substrate.layout, part_name(name, "substrate_ring"))))
    ports["VDD"] = well.ports["VDD"]
    ports["VSS"] = substrate.ports["VSS"]
    _, _, well_high = ring_centre(plan.well_inner, plan.well_line)
    _, substrate_low, substrate_high = ring_centre(plan.substrate_inner, plan.substrate_line)

    # bias and resistor array supplies
    vdd = bias_port("VDD")
    x = tech.snap(plan.bias_x + BIAS_VDD_X)
    x0, x1 = centred(x, 0.3)
    rect(top, "Metal2", x0, vdd[1], x1, tech.snap(well_high + PAD / 2))
    via_stack(top, x, well_high, "Metal1", "Metal2")
    vss = bias_port("VSS")
    upper_dummy = tech.snap(plan.rb_y + box_of(parts.resistors.layout)[3] - 2.0)
    x = middle(vss)[0]
    x0, x1 = centred(x, 0.3)
    rect(top, "Metal2", x0, tech.snap(upper_dummy - PAD / 2), x1, vss[3])
    via_stack(top, x, upper_dummy, "Metal1", "Metal2")
    tie = resistor_port("VSS")
    for side in (-1, 1):
        x = tech.snap(side * min(VSS_RB_X, tie[2] - PAD / 2))
        y = tech.snap(tie[3] - PAD / 2)
        via_stack(top, x, y, "Metal1", "Metal2")
        x0, x1 = centred(x, 0.3)
        rect(top, "Metal2", x0, tech.snap(substrate_low - PAD / 2), x1, y)
        via_stack(top, x, substrate_low, "Metal1", "Metal2")

    # capacitor array's Metal5 sheet up to the substrate ring
    sheet_top = tech.snap(plan.array_y + box_of(parts.capacitors.layout)[3])
    rect(top, "Metal5", -1.0, tech.snap(sheet_top - 1.0), 1.0, tech.snap(substrate_high + PAD / 2))
    via_stack(top, 0.0, substrate_high, "Metal1", "Metal5")

    # pins, and the names that the benches probe
    for net, (metal, box) in ports.items():
        pin(top, net, metal, box)
    for path, transform in ((1, lambda box: box), (2, mirrored_box)):
        for phase, y in enumerate(plan.buses, start=1):
            x = tech.snap((plan.columns[phase - 1] + middle(parts.resistors.ports["P1_C1"][1])[0]) / 2)
            label(top, f"P{path}_C{phase}", "Metal3", transform((x, y, x, y)))
    return cells.Cell(layout=top, netlist=cells.npath_filter_netlist(name), ports=ports), plan


def pin_pad(x, y):
    x0, x1 = centred(x, PAD)
    y0, y1 = centred(y, PAD)
    return (x0, y0, x1, y1)

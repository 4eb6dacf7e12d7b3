import math

import gdstk

from birch_lattice import tech
from birch_lattice.devices import mos, rppd, tap
from birch_lattice.layout import Cell, centred, label, offset, part_name, pin, rect, renamed
from birch_lattice.netlist import Subckt
from birch_lattice.npath import process
from birch_lattice.primitives import capacitor_array

DEVICE_GAP = 1.0


SWITCH_BANK_PORTS = ["C1", "C2", "C3", "C4", "LO1", "LO2", "LO3", "LO4", "RF", "VSS"]


def switch_bank(finger_width, length, fingers, name="switch_bank"):
    """Four NMOS switches in a row, drains joined on the RF bus."""
    device = mos.mos(part_name(name, "switch"), "nmos", finger_width, length, fingers, gate="top", body=True)
    x0, _, x1, _ = device.bbox()
    pitch = tech.snap(x1 - x0 + DEVICE_GAP)

    top = gdstk.Cell(name)
    ports = {}
    for index in range(4):
        top.add(gdstk.Reference(device.cell, (index * pitch, 0)))
        for net, port in (("C", "S"), ("LO", "G")):
            metal, box = device.ports[port]
            ports[f"{net}{index + 1}"] = (metal, offset(box, index * pitch))

    # shared rails across the row
    last = 3 * pitch
    _, drain = device.ports["D"]
    ports["RF"] = ("Metal2", rect(top, "Metal2", drain[0], drain[1], drain[2] + last, drain[3]))
    _, bar = device.ports["B"]
    ports["VSS"] = ("Metal1", rect(top, "Metal1", bar[0], bar[1], bar[2] + last, bar[3]))
    tie = device.tie
    rect(top, "Activ", tie[0], tie[1], tie[2] + last, tie[3])
    enclose = tech.PSD_ENCLOSE_PACTIV_PWELL
    rect(top, "pSD", tie[0] - enclose, tie[1] - enclose, tie[2] + last + enclose, tie[3] + enclose)

    for net, (metal, box) in ports.items():
        pin(top, net, metal, box)

    netlist = Subckt(name, SWITCH_BANK_PORTS)
    for index in range(1, 5):
        netlist.add(mos.instance_line(f"XM{index}", "nmos", "RF", f"LO{index}", f"C{index}", "VSS",
                                      finger_width, length, fingers))
    return Cell(layout=top, netlist=netlist, ports=ports)


# gm cell and bias

GM_CELL_PORTS = ["INP", "INN", "OUTP", "OUTN", "VBP", "VBN", "VDD", "VSS"]
BIAS_PORTS = ["IBIAS", "VBP", "VBN", "VDD", "VSS"]
COLUMN_GAP = 6.0
RESISTOR_CLEARANCE = 1.2
SIDE_LINK = 0.8
BRIDGE_OVERLAP = 0.2


def mirrored_y(box, axis):
    """A box reflected about y = axis / 2, as by a Reference with x_reflection at origin (0, axis)."""
    return (box[0], axis - box[3], box[2], axis - box[1])


def mirrored_x(box, axis):
    return (axis - box[2], box[1], axis - box[0], box[3])


def stack_offset(lower_bus, upper_bus):
    """Shift that lays the upper device's bus exactly on the lower device's bus."""
    return tech.snap(lower_bus[1] - upper_bus[1])


def side_link(cell, bar, bus, side):
    """Join a Metal1 bar to a Metal2 bus above it beside the device, on the left (-1) or right (+1)."""
    via = tech.VIA_SIZE
    pad = tech.snap(via + 2 * tech.M1_ENDCAP_VIA1)
    if side < 0:
        x1 = tech.snap(min(bar[0], bus[0]) - SIDE_LINK)
        x0 = tech.snap(x1 - pad)
    else:
        x0 = tech.snap(max(bar[2], bus[2]) + SIDE_LINK)
        x1 = tech.snap(x0 + pad)
    bus_middle = (bus[1] + bus[3]) / 2
    via_y0, via_y1 = centred(bus_middle, via)
    via_x0, via_x1 = centred((x0 + x1) / 2, via)
    if side < 0:
        rect(cell, "Metal1", x0, bar[1], bar[0] + tech.M1_WIDTH, bar[3])
        rect(cell, "Metal2", x0, bus[1], bus[0] + tech.MN_WIDTH, bus[3])
    else:
        rect(cell, "Metal1", bar[2] - tech.M1_WIDTH, bar[1], x1, bar[3])
        rect(cell, "Metal2", bus[2] - tech.MN_WIDTH, bus[1], x1, bus[3])
    rect(cell, "Metal1", x0, min(bar[1], via_y0 - tech.M1_ENDCAP_VIA1), x1, max(bar[3], via_y1 + tech.M1_ENDCAP_VIA1))
    rect(cell, "Via1", via_x0, via_y0, via_x1, via_y1)


def tie_link(cell, bar, bus, x):
    """Join a body tie bar to the source bus that lies over it, with one Via1 at x."""
    via = tech.VIA_SIZE
    via_x0, via_x1 = centred(x, via)
    via_y0, via_y1 = centred((bus[1] + bus[3]) / 2, via)
    rect(cell, "Metal1", via_x0 - tech.M1_ENDCAP_VIA1, min(bar[1], via_y0 - tech.M1_ENCLOSE_VIA1),
         via_x1 + tech.M1_ENDCAP_VIA1, max(bar[3], via_y1 + tech.M1_ENCLOSE_VIA1))
    rect(cell, "Via1", via_x0, via_y0, via_x1, via_y1)


def role_device(name, role, body=True):
    return mos.mos(name, role.kind, tech.snap(role.finger_width * 1e6), tech.snap(role.length * 1e6), role.fingers,
                   gate="top", body=body)


def role_line(instance, role, drain, gate, source, body):
    return mos.instance_line(instance, role.kind, drain, gate, source, body, tech.snap(role.finger_width * 1e6),
                             tech.snap(role.length * 1e6), role.fingers)


def bridge(cell, name, left, right):
    """A strip at the height of `left` from its right end into `right`, overlapping both."""
    return rect(cell, name, left[2] - BRIDGE_OVERLAP, left[1], right[0] + BRIDGE_OVERLAP, left[3])


def gm_column(name, roles):
    """Tail, input and sink of one side stacked on shared buses, the sink upside down."""
    tail = role_device(part_name(name, "tail"), roles["tail"])
    device = role_device(part_name(name, "input"), roles["input"])
    sink = role_device(part_name(name, "sink"), roles["sink"])

    column = gdstk.Cell(name)
    column.add(gdstk.Reference(tail.cell))
    input_y = stack_offset(tail.ports["D"][1], device.ports["S"][1])
    column.add(gdstk.Reference(device.cell, (0, input_y)))
    input_drain = offset(device.ports["D"][1], 0, input_y)
    sink_axis = tech.snap(input_drain[1] + sink.ports["D"][1][3])
    column.add(gdstk.Reference(sink.cell, (0, sink_axis), x_reflection=True))

    # one well for the tail and the input; the input's tie row lies under the shared bus, so it
    # reaches the tail's tie row round the far end of the column
    (_, y0), (x1, _) = tail.cell.bounding_box()
    (_, _), (ix1, iy1) = device.cell.bounding_box()
    rect(column, "NWell", -tech.NW_ENCLOSE_PACTIV, tech.snap(y0), tech.snap(max(x1, ix1)),
         tech.snap(iy1 + input_y))
    tail_tie = tail.ports["B"][1]
    input_tie = offset(device.ports["B"][1], 0, input_y)
    link_x0 = tech.snap(max(tail.ports["S"][1][2], device.ports["S"][1][2]) + tech.M1_SPACE_WIDE)
    link_x1 = link_x0 + tech.M1_WIDTH
    rect(column, "Metal1", tail_tie[2] - tech.M1_WIDTH, tail_tie[1], link_x1, tail_tie[3])
    rect(column, "Metal1", input_tie[2] - tech.M1_WIDTH, input_tie[1], link_x1, input_tie[3])
    rect(column, "Metal1", link_x0, tail_tie[1], link_x1, input_tie[3])

    ports = {
        "VDD": tail.ports["S"][1],
        "TIE_VDD": tail.ports["B"][1],
        "VBP": tail.ports["G"][1],
        "S": tail.ports["D"][1],
        "IN": offset(device.ports["G"][1], 0, input_y),
        "OUT": input_drain,
        "VBN": mirrored_y(sink.ports["G"][1], sink_axis),
        "VSS": mirrored_y(sink.ports["S"][1], sink_axis),
        "TIE_VSS": mirrored_y(sink.ports["B"][1], sink_axis),
    }
    return column, ports


def gm_cell(r_s_width, r_s_length, roles=None, name="gm_cell"):
    """Degenerated PMOS pair with split tails and NMOS sinks, two mirror-image columns about the rppd."""
    roles = roles or process.ROLES
    column, ports = gm_column(part_name(name, "column"), roles)
    resistor = rppd.rppd("degeneration", r_s_width, r_s_length)
    renamed(resistor.cell, part_name(name, "degeneration"))
    (rx0, ry0), (rx1, ry1) = resistor.cell.bounding_box()

    # the gap grows with the resistor, so that its implant keeps clear of the PMOS wells
    half = max(COLUMN_GAP / 2, math.ceil(((rx1 - rx0) / 2 + RESISTOR_CLEARANCE) / tech.GRID - 1e-6) * tech.GRID)

    top = gdstk.Cell(name)
    top.add(gdstk.Reference(column, (half, 0)))
    top.add(gdstk.Reference(column, (-half, 0), rotation=math.pi, x_reflection=True))
    right = {key: offset(box, half) for key, box in ports.items()}
    left = {key: mirrored_x(box, -half) for key, box in ports.items()}

    # rails and bias lines across the gap
    for key, layer in (("VDD", "Metal2"), ("TIE_VDD", "Metal1"), ("VBP", "Metal1"), ("VBN", "Metal1"),
                       ("VSS", "Metal2"), ("TIE_VSS", "Metal1")):
        bridge(top, layer, left[key], right[key])
    tie_link(top, right["TIE_VDD"], right["VDD"], 0)
    tie_link(top, right["TIE_VSS"], right["VSS"], 0)

    # degeneration between the two source nodes, above the bias line of the tails
    resistor_x = tech.snap(-(resistor.ports["A"][1][0] + resistor.ports["B"][1][2]) / 2)
    resistor_y = tech.snap(right["S"][3] + 1.0 - ry0)
    if resistor_y + ry1 + RESISTOR_CLEARANCE > right["VBN"][1]:
        raise ValueError(f"an rppd {r_s_width} um wide does not fit between the tails' bus and the sinks' "
                         f"gate line; the input fingers must be wider")
    top.add(gdstk.Reference(resistor.cell, (resistor_x, resistor_y)))
    for port, side in (("A", left), ("B", right)):
        head = offset(resistor.ports[port][1], resistor_x, resistor_y)
        bus = side["S"]
        middle = (head[0] + head[2]) / 2
        via_x0, via_x1 = centred(middle, tech.VIA_SIZE)
        via_y0 = tech.snap(head[1] + tech.M1_ENDCAP_VIA1)
        rect(top, "Via1", via_x0, via_y0, via_x1, via_y0 + tech.VIA_SIZE)
        strap_x0, strap_x1 = centred(middle, 0.3)
        rect(top, "Metal2", strap_x0, bus[1], strap_x1, via_y0 + tech.VIA_SIZE + tech.MN_ENDCAP_VIA)
        if port == "A":
            rect(top, "Metal2", bus[2] - 0.2, bus[1], strap_x1, bus[3])
        else:
            rect(top, "Metal2", strap_x0, bus[1], bus[0] + 0.2, bus[3])

    pins = {
        "INP": ("Metal1", left["IN"]), "INN": ("Metal1", right["IN"]),
        "OUTN": ("Metal2", left["OUT"]), "OUTP": ("Metal2", right["OUT"]),
        "VBP": ("Metal1", (-half, right["VBP"][1], half, right["VBP"][3])),
        "VBN": ("Metal1", (-half, right["VBN"][1], half, right["VBN"][3])),
        "VDD": ("Metal2", (-half, right["VDD"][1], half, right["VDD"][3])),
        "VSS": ("Metal2", (-half, right["VSS"][1], half, right["VSS"][3])),
    }
    for net, (metal, box) in pins.items():
        pin(top, net, metal, box)
    for net, box in (("SP", left["S"]), ("SN", right["S"])):
        label(top, net, "Metal2", box)

    netlist = Subckt(name, GM_CELL_PORTS)
    netlist.add(role_line("XT1", roles["tail"], "SP", "VBP", "VDD", "VDD"))
    netlist.add(role_line("XT2", roles["tail"], "SN", "VBP", "VDD", "VDD"))
    netlist.add(role_line("XI1", roles["input"], "OUTN", "INP", "SP", "VDD"))
    netlist.add(role_line("XI2", roles["input"], "OUTP", "INN", "SN", "VDD"))
    netlist.add(role_line("XS1", roles["sink"], "OUTN", "VBN", "VSS", "VSS"))
    netlist.add(role_line("XS2", roles["sink"], "OUTP", "VBN", "VSS", "VSS"))
    netlist.add(rppd.instance_line("XR1", "SP", "SN", "VSS", r_s_width, r_s_length))
    return Cell(layout=top, netlist=netlist, ports=pins)


def bias(roles=None, name="bias"):
    """IBIAS into a cascoded NMOS diode for VBN, and a copy of it into a PMOS diode for VBP.

    The copy's drain is held near the sinks' V_DS by a cascode, so that the
    tails and the sinks of the gm cells carry the same current.
    """
    roles = roles or process.ROLES
    if roles["stack"].finger_width != roles["cascode"].finger_width:
        raise ValueError("the stacked diode and the cascode share one gate line, so their fingers must be equally wide")
    mirror = role_device(part_name(name, "mirror"), roles["mirror"])
    stack = role_device(part_name(name, "stack"), roles["stack"], body=False)
    copy = role_device(part_name(name, "copy"), roles["mirror"])
    cascode = role_device(part_name(name, "cascode"), roles["cascode"], body=False)
    reference = role_device(part_name(name, "reference"), roles["reference"])

    top = gdstk.Cell(name)

    # left column: diode for VBN with the stacked diode on IBIAS above it
    top.add(gdstk.Reference(mirror.cell))
    stack_y = stack_offset(mirror.ports["D"][1], stack.ports["S"][1])
    top.add(gdstk.Reference(stack.cell, (0, stack_y)))
    side_link(top, mirror.ports["G"][1], mirror.ports["D"][1], -1)
    side_link(top, offset(stack.ports["G"][1], 0, stack_y), offset(stack.ports["D"][1], 0, stack_y), -1)

    # right column: copy, cascode and the PMOS diode upside down on top
    (_, _), (mirror_x1, _) = mirror.cell.bounding_box()
    (_, _), (stack_x1, _) = stack.cell.bounding_box()
    column_x = tech.snap(max(mirror_x1, stack_x1) + COLUMN_GAP)
    top.add(gdstk.Reference(copy.cell, (column_x, 0)))
    cascode_y = stack_offset(copy.ports["D"][1], cascode.ports["S"][1])
    top.add(gdstk.Reference(cascode.cell, (column_x, cascode_y)))
    cascode_drain = offset(cascode.ports["D"][1], column_x, cascode_y)
    reference_axis = tech.snap(cascode_drain[1] + reference.ports["D"][1][3])
    top.add(gdstk.Reference(reference.cell, (column_x, reference_axis), x_reflection=True))
    reference_gate = offset(mirrored_y(reference.ports["G"][1], reference_axis), column_x)
    reference_drain = offset(mirrored_y(reference.ports["D"][1], reference_axis), column_x)
    reference_source = offset(mirrored_y(reference.ports["S"][1], reference_axis), column_x)
    reference_tie = offset(mirrored_y(reference.ports["B"][1], reference_axis), column_x)
    side_link(top, reference_gate, reference_drain, 1)
    tie_link(top, reference_tie, reference_source, (reference_source[0] + reference_source[2]) / 2)

    # gates and rails across the gap
    mirror_gate = mirror.ports["G"][1]
    copy_gate = offset(copy.ports["G"][1], column_x)
    bridge(top, "Metal1", mirror_gate, copy_gate)
    stack_gate = offset(stack.ports["G"][1], 0, stack_y)
    cascode_gate = offset(cascode.ports["G"][1], column_x, cascode_y)
    bridge(top, "Metal1", stack_gate, cascode_gate)
    mirror_source = mirror.ports["S"][1]
    copy_source = offset(copy.ports["S"][1], column_x)
    bridge(top, "Metal2", mirror_source, copy_source)
    mirror_tie = mirror.ports["B"][1]
    copy_tie = offset(copy.ports["B"][1], column_x)
    bridge(top, "Metal1", mirror_tie, copy_tie)
    gap_middle = (mirror_source[2] + copy_source[0]) / 2
    tie_link(top, mirror_tie, mirror_source, gap_middle)

    gap = (mirror_gate[2], copy_gate[0])
    pins = {
        "VBN": ("Metal1", (gap[0], mirror_gate[1], gap[1], mirror_gate[3])),
        "IBIAS": ("Metal1", (stack_gate[2], stack_gate[1], cascode_gate[0], stack_gate[3])),
        "VBP": ("Metal2", cascode_drain),
        "VDD": ("Metal2", reference_source),
        "VSS": ("Metal2", (mirror_source[2], mirror_source[1], copy_source[0], mirror_source[3])),
    }
    for net, (metal, box) in pins.items():
        pin(top, net, metal, box)
    label(top, "CASCODE", "Metal2", offset(copy.ports["D"][1], column_x))

    netlist = Subckt(name, BIAS_PORTS)
    netlist.add(role_line("XM1", roles["mirror"], "VBN", "VBN", "VSS", "VSS"))
    netlist.add(role_line("XM2", roles["stack"], "IBIAS", "IBIAS", "VBN", "VSS"))
    netlist.add(role_line("XM3", roles["mirror"], "CASCODE", "VBN", "VSS", "VSS"))
    netlist.add(role_line("XM4", roles["cascode"], "VBP", "IBIAS", "CASCODE", "VSS"))
    netlist.add(role_line("XM5", roles["reference"], "VBP", "VBP", "VDD", "VDD"))
    return Cell(layout=top, netlist=netlist, ports=pins)


# filter

PHASES = ("BB_IP", "BB_QP", "BB_IN", "BB_QN")
NPATH_PATH_PORTS = ["C1", "C2", "C3", "C4", "LO1", "LO2", "LO3", "LO4", "RF", "VBP", "VBN", "VDD", "VSS"]
NPATH_FILTER_PORTS = ["VDD", "VSS", "IBIAS", *PHASES, "LO1", "LO2", "LO3", "LO4", "RF1", "RF2"]
PATH_NAMES = {1: "npath_path1", -1: "npath_path2"}

# A cell pushes G_m·v into OUTP when INP is at +v and INN at -v. Path 1 node k must take
# -G_m·v(k-1), so the I cell (inputs C1, C3) drives C2 from OUTN, and path 2 swaps the outputs.
GM_OUTPUTS = {
    1: {"XGI": ("C4", "C2"), "XGQ": ("C1", "C3")},
    -1: {"XGI": ("C2", "C4"), "XGQ": ("C3", "C1")},
}
GM_INPUTS = {"XGI": ("C1", "C3"), "XGQ": ("C2", "C4")}


def capacitor_nodes(path):
    return [f"P{path}_C{phase}" for phase in range(1, 5)]


# capacitor array

def cb_pairs(phases):
    """Path 1's and path 2's node of each phase, which share a pair of rows."""
    return [(f"P1_C{phase}", f"P2_C{phase}") for phase in range(1, phases + 1)]


def check_phases(phases):
    if isinstance(phases, bool) or not isinstance(phases, int) or phases < 1:
        raise ValueError(f"phases = {phases!r}: the array needs a whole number of phases")
    return phases


def cb_arrangement(phases):
    """Path and phase of each core unit by (column, row), counted from 0 at the core's lower left unit."""
    owners = {node: (path, phase) for phase, pair in enumerate(cb_pairs(check_phases(phases)), start=1)
              for path, node in enumerate(pair, start=1)}
    grid = capacitor_array.arrangement(cb_pairs(phases), 2 * phases)
    return {(column - 1, row - 1): owners[net] for (column, row), net in grid.items() if net in owners}


def cb_array_unit_range(phases=len(PHASES)):
    """Smallest and largest unit side that the array draws, in um."""
    smallest, largest = capacitor_array.unit_side_range(check_phases(phases), 2 * phases)

    # Hold the array, dummies included, to half of a chip's MIM. The filter's sign-off checks cb_array alone and
    # inside npath_filter in one DRC run, whose MIM.gR sums both, and half a chip is also what a filter can take
    # from the rest of a chip.
    units = (2 * phases + 2) ** 2
    share = math.sqrt(tech.MIM_AREA_CHIP / 2 / units)
    largest = min(largest, tech.snap(math.floor(share / tech.GRID + 1e-6) * tech.GRID))
    if largest < smallest:
        raise ValueError(f"phases = {phases} makes {units} units with the ring, more than half of the "
                         f"{tech.MIM_AREA_CHIP:,g} um2 of MIM of a chip holds at the smallest side of {smallest:g} um")
    return smallest, largest


def cb_array_netlist(unit_side, phases=len(PHASES), name="cb_array"):
    """The C_B of both paths with their bottom plates on VSS, 2·phases units each, and the dummy ring."""
    return capacitor_array.array_netlist(name, unit_side, cb_pairs(check_phases(phases)), 2 * phases)


def cb_array(unit_side, phases=len(PHASES), name="cb_array"):
    """The eight C_B as one capacitor array with its dummy ring on VSS, path 1's nodes leaving on the left."""
    smallest, largest = cb_array_unit_range(phases)
    side = capacitor_array.check_unit_side(unit_side, phases, 2 * phases)
    if side > largest + 1e-9:
        raise ValueError(f"unit_side = {side:g} um is outside {smallest:g} to {largest:g} um, above the {largest:g} "
                         f"um at which the {(2 * phases + 2) ** 2} units with the ring stay within half of the "
                         f"{tech.MIM_AREA_CHIP:,g} um2 of MIM of a chip")
    return capacitor_array.capacitor_array(name, unit_side, cb_pairs(phases), 2 * phases)


# resistor array

RB_GAP = 1.0
RB_ROW_GAP = 1.0
RB_STRAP = 1.0


def rb_array_netlist(width, length, name="rb_array"):
    """The R_B of both paths, from each baseband input to its capacitor node, and a dummy row at each end."""
    nodes = [f"P{path}_C{phase}" for path in (1, 2) for phase in range(1, len(PHASES) + 1)]
    netlist = Subckt(name, [*PHASES, *nodes, "VSS"])
    for phase, source in enumerate(PHASES, start=1):
        for path in (1, 2):
            netlist.add(rppd.instance_line(f"XR{path}_{phase}", f"P{path}_C{phase}", source, "VSS", width, length))
    for dummy in range(1, 5):
        netlist.add(rppd.instance_line(f"XRDUMMY_{dummy}", "VSS", "VSS", "VSS", width, length))
    return netlist


def rb_array(width, length, name="rb_array"):
    """Eight R_B as four rows of two rppd end to end, with a dummy row below and above.

    The left resistor of a row is path 1's and the right one, its mirror image,
    path 2's. Their inner heads meet on the row's baseband input in the middle,
    and their outer heads are the capacitor nodes. A substrate tie row lies
    under the lower dummy row.
    """
    device = rppd.rppd("resistor", width, length)
    renamed(device.cell, part_name(name, "resistor"))
    _, a_bar = device.ports["A"]
    _, b_bar = device.ports["B"]
    poly = tech.snap(2 * rppd.head_length() + length)
    half_gap = RB_GAP / 2
    left_x = -tech.snap(half_gap + poly)
    right_axis = tech.snap(half_gap + poly)
    pitch = tech.snap(width + RB_ROW_GAP)

    top = gdstk.Cell(name)
    rows = {}
    for row in range(len(PHASES) + 2):
        y = row * pitch
        top.add(gdstk.Reference(device.cell, (left_x, y)))
        top.add(gdstk.Reference(device.cell, (right_axis, y), rotation=math.pi, x_reflection=True))
        left_b = offset(b_bar, left_x, y)
        right_b = offset(mirrored_x(b_bar, right_axis), 0, y)
        bridge = rect(top, "Metal1", left_b[0], left_b[1], right_b[2], left_b[3])
        rows[row] = (offset(a_bar, left_x, y), bridge, offset(mirrored_x(a_bar, right_axis), 0, y))

    ports = {}
    for phase, source in enumerate(PHASES, start=1):
        left_a, bridge, right_a = rows[phase]
        ports[f"P1_C{phase}"] = ("Metal1", left_a)
        ports[f"P2_C{phase}"] = ("Metal1", right_a)
        ports[source] = ("Metal1", bridge)

    # dummy rows: every head on one Metal1 bar, the upper bar strapped down to the lower on Metal2
    dummies = []
    for row in (0, len(PHASES) + 1):
        left_a, _, right_a = rows[row]
        dummies.append(rect(top, "Metal1", left_a[0], left_a[1], right_a[2], left_a[3]))
    lower, upper = dummies
    for middle in (left_x + poly / 2, right_axis - poly / 2):
        strap_x0, strap_x1 = centred(middle, tech.VIA_SIZE + 2 * tech.MN_ENDCAP_VIA)
        via_x0, via_x1 = centred(middle, tech.VIA_SIZE)
        ends = []
        for bar in (lower, upper):
            via_y0, via_y1 = centred((bar[1] + bar[3]) / 2, tech.VIA_SIZE)
            rect(top, "Via1", via_x0, via_y0, via_x1, via_y1)
            ends.append((via_y0, via_y1))
        rect(top, "Metal2", strap_x0, tech.snap(ends[0][0] - tech.MN_ENDCAP_VIA), strap_x1,
             tech.snap(ends[1][1] + tech.MN_ENDCAP_VIA))

    # substrate tie for the bodies, joined to the lower dummy bar at both ends and in the middle
    marker = max(tech.PSD_ENCLOSE_RPPD, tech.EXTBLOCK_ENCLOSE_RPPD)
    tie_top = -rppd.tie_clearance()
    _, tie = tap.row(top, "ptap", left_x - marker, tech.snap(right_axis + marker), tie_top)
    for middle in (lower[0] + RB_STRAP / 2, 0.0, lower[2] - RB_STRAP / 2):
        strap_x0, strap_x1 = centred(middle, RB_STRAP)
        rect(top, "Metal1", strap_x0, tie[1], strap_x1, lower[3])
    ports["VSS"] = ("Metal1", tie)

    for net, (metal, box) in ports.items():
        pin(top, net, metal, box)
    return Cell(layout=top, netlist=rb_array_netlist(width, length, name), ports=ports)


def npath_path_netlist(sign, name=None):
    """One path: the switch bank and two gm cells on the four capacitor nodes."""
    if sign not in GM_OUTPUTS:
        raise ValueError(f"sign must be +1 (path 1, shifted up) or -1 (path 2, shifted down), got {sign!r}")
    netlist = Subckt(name or PATH_NAMES[sign], NPATH_PATH_PORTS)
    netlist.instance("XSW", ["C1", "C2", "C3", "C4", "LO1", "LO2", "LO3", "LO4", "RF", "VSS"], "switch_bank")
    for cell, (plus, minus) in GM_INPUTS.items():
        outp, outn = GM_OUTPUTS[sign][cell]
        netlist.instance(cell, [plus, minus, outp, outn, "VBP", "VBN", "VDD", "VSS"], "gm_cell")
    return netlist


def npath_filter_netlist(name="npath_filter", cb_array="cb_array", rb_array="rb_array", bias_cell="bias"):
    netlist = Subckt(name, NPATH_FILTER_PORTS)
    for sign, path in ((1, 1), (-1, 2)):
        nets = [*capacitor_nodes(path), "LO1", "LO2", "LO3", "LO4", f"RF{path}", "VBP", "VBN", "VDD", "VSS"]
        netlist.instance(f"XP{path}", nets, PATH_NAMES[sign])
    nodes = capacitor_nodes(1) + capacitor_nodes(2)
    netlist.instance("XCB", [*nodes, "VSS"], cb_array)
    netlist.instance("XRB", [*PHASES, *nodes, "VSS"], rb_array)
    netlist.instance("XBIAS", ["IBIAS", "VBP", "VBN", "VDD", "VSS"], bias_cell)
    return netlist

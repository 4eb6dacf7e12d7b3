import math
from dataclasses import dataclass, field

import gdstk

from birch_lattice import tech
from birch_lattice.devices import cmim, mos, rppd
from birch_lattice.layout import centred, label, offset, pin, rect
from birch_lattice.netlist import Subckt
from birch_lattice.npath import process

DEVICE_GAP = 1.0


@dataclass
class Cell:
    layout: gdstk.Cell
    netlist: Subckt
    ports: dict = field(default_factory=dict)


SWITCH_BANK_PORTS = ["C1", "C2", "C3", "C4", "LO1", "LO2", "LO3", "LO4", "RF", "VSS"]


def switch_bank(finger_width, length, fingers, name="switch_bank"):
    """Four NMOS switches in a row, drains joined on the RF bus."""
    device = mos.mos(f"{name}_switch", "nmos", finger_width, length, fingers, gate="top", body=True)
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
    tail = role_device(f"{name}_tail", roles["tail"])
    device = role_device(f"{name}_input", roles["input"])
    sink = role_device(f"{name}_sink", roles["sink"])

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
    column, ports = gm_column(f"{name}_column", roles)
    resistor = rppd.rppd(f"{name}_degeneration", r_s_width, r_s_length)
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
    mirror = role_device(f"{name}_mirror", roles["mirror"])
    stack = role_device(f"{name}_stack", roles["stack"], body=False)
    copy = role_device(f"{name}_copy", roles["mirror"])
    cascode = role_device(f"{name}_cascode", roles["cascode"], body=False)
    reference = role_device(f"{name}_reference", roles["reference"])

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
NPATH_PATH_PORTS = [*PHASES, "C1", "C2", "C3", "C4", "LO1", "LO2", "LO3", "LO4", "RF", "VBP", "VBN", "VDD", "VSS"]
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


def cb_array_netlist(unit_side, units, name="cb_array"):
    """The eight C_B of both paths, each of `units` cap_cmim units with the bottom plate on VSS."""
    nodes = capacitor_nodes(1) + capacitor_nodes(2)
    netlist = Subckt(name, [*nodes, "VSS"])
    for node in nodes:
        for unit in range(1, units + 1):
            netlist.add(cmim.instance_line(f"X{node}_{unit}", node, "VSS", unit_side, unit_side))
    return netlist


def npath_path_netlist(sign, r_b_width, r_b_length, name=None):
    """One path: R_B from each baseband input to its capacitor node, the switch bank and two gm cells."""
    if sign not in GM_OUTPUTS:
        raise ValueError(f"sign must be +1 (path 1, shifted up) or -1 (path 2, shifted down), got {sign!r}")
    netlist = Subckt(name or PATH_NAMES[sign], NPATH_PATH_PORTS)
    for phase, source in enumerate(PHASES, start=1):
        netlist.add(rppd.instance_line(f"XR{phase}", source, f"C{phase}", "VSS", r_b_width, r_b_length))
    netlist.instance("XSW", ["C1", "C2", "C3", "C4", "LO1", "LO2", "LO3", "LO4", "RF", "VSS"], "switch_bank")
    for cell, (plus, minus) in GM_INPUTS.items():
        outp, outn = GM_OUTPUTS[sign][cell]
        netlist.instance(cell, [plus, minus, outp, outn, "VBP", "VBN", "VDD", "VSS"], "gm_cell")
    return netlist


def npath_filter_netlist(name="npath_filter", cb_array="cb_array", bias_cell="bias"):
    netlist = Subckt(name, NPATH_FILTER_PORTS)
    for sign, path in ((1, 1), (-1, 2)):
        nets = [*PHASES, *capacitor_nodes(path), "LO1", "LO2", "LO3", "LO4", f"RF{path}", "VBP", "VBN", "VDD", "VSS"]
        netlist.instance(f"XP{path}", nets, PATH_NAMES[sign])
    netlist.instance("XCB", capacitor_nodes(1) + capacitor_nodes(2) + ["VSS"], cb_array)
    netlist.instance("XBIAS", ["IBIAS", "VBP", "VBN", "VDD", "VSS"], bias_cell)
    return netlist

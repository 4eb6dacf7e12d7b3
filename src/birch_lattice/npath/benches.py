import math
from pathlib import Path

from birch_lattice.npath import process

COMMON_MODE = 0.24
RON_STEP = 0.01


def corner_guard(f_lo):
    """Netlist and control lines that stop a run whose corner f_lo is not the one the bench was built for."""
    netlist = [".csparam f_corner = {f_lo}"]
    control = [
        f"if abs(f_corner / {f_lo:.12g} - 1) > 1e-9",
        f'  echo "error: the corner sets f_lo = $&f_corner Hz, but this bench was built for {f_lo:.12g} Hz"',
        "  quit 1",
        "end",
    ]
    return netlist, control


def switch_deck(f_lo, common_mode=COMMON_MODE):
    """R_on of each switch, and the capacitance the bank adds to RF at f_lo with all switches off.

    Four copies of the bank each have one switch on, with RF and the capacitor
    node RON_STEP apart about the common mode. A fifth copy, all gates low,
    takes a 1 V AC drive on RF against AC-grounded capacitor nodes.
    """
    guard_netlist, guard_control = corner_guard(f_lo)
    low = common_mode - RON_STEP / 2
    high = common_mode + RON_STEP / 2
    lines = ["switch bench: on resistance and RF capacitance of switch_bank", ""]
    lines += guard_netlist
    lines.append("vhi vhi 0 dc {vdd}")
    for on in range(1, 5):
        gates = " ".join("vhi" if index == on else "0" for index in range(1, 5))
        caps = " ".join(f"c{on}_{index}" for index in range(1, 5))
        lines.append(f"xon{on} {caps} {gates} rf{on} 0 switch_bank")
        lines.append(f"vrf{on} rf{on} 0 dc {high:g}")
        for index in range(1, 5):
            lines.append(f"vc{on}_{index} c{on}_{index} 0 dc {low:g}")
    lines.append("xoff coff coff coff coff 0 0 0 0 rfoff 0 switch_bank")
    lines.append(f"vcoff coff 0 dc {common_mode:g}")
    lines.append(f"vrfoff rfoff 0 dc {common_mode:g} ac 1")
    lines += ["", ".control", *guard_control, "op"]
    for on in range(1, 5):
        lines.append(f"let ron{on} = {RON_STEP:g} / abs(i(vrf{on}))")
    lines.append("let ron = max(max(ron1, ron2), max(ron3, ron4))")
    for on in range(1, 5):
        lines.append(f'echo "ron{on}_ohm = $&ron{on}"')
    lines += [
        'echo "ron_ohm = $&ron"',
        f"ac lin 1 {f_lo:.12g} {f_lo:.12g}",
        f"let crf = abs(imag(i(vrfoff))) / (2 * pi * {f_lo:.12g}) * 1e15",
        'echo "c_rf_ff = $&crf"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def switch_noise_deck(f_lo, c_b, common_mode=COMMON_MODE):
    """Noise at RF of the conducting switch alone at f_lo, LO1 held high, every other source quiet.

    Each capacitor node is held at the common mode through 1 Gohm, whose noise
    the capacitor shorts at RF.
    """
    guard_netlist, guard_control = corner_guard(f_lo)
    lines = ["switch_noise bench: RF noise of one conducting switch of switch_bank", ""]
    lines += guard_netlist
    lines.append("vhi vhi 0 dc {vdd}")
    lines.append("xdut c1 c2 c3 c4 vhi 0 0 0 rf 0 switch_bank")
    lines.append(f"vcm cm 0 dc {common_mode:g}")
    for index in range(1, 5):
        lines.append(f"cb{index} c{index} 0 {c_b:g}")
        lines.append(f"rbias{index} c{index} cm 1g")
    lines.append("cload rf 0 {c_load}")
    lines.append("vin in 0 dc 0 ac 1")
    lines.append("rin in rf 1e12")
    lines += [
        "",
        ".control",
        *guard_control,
        f"noise v(rf) vin lin 3 {0.9 * f_lo:.12g} {1.1 * f_lo:.12g}",
        "setplot noise1",
        "let psd = onoise_spectrum[1] * onoise_spectrum[1] * 1e18",
        'echo "switch_noise_aV2_per_Hz = $&psd"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_switch_benches(folder, f_lo, c_b):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in (("switch", switch_deck(f_lo)), ("switch_noise", switch_noise_deck(f_lo, c_b))):
        path = folder / f"{name}.sp"
        path.write_text(text)
        paths.append(path)
    return paths


# gm cell

GM_SWEEP = 0.005
GM_STEP = 0.001

# replica of each device: role, then drain, gate, source and body nets of the cells
HEADROOM_DEVICES = {
    "tail": ("tail", ("xdut.sp", "vbp", "vdd", "vdd"), ("xdut.sn", "vbp", "vdd", "vdd")),
    "input": ("input", ("outn", "inp", "xdut.sp", "vdd"), ("outp", "inn", "xdut.sn", "vdd")),
    "sink": ("sink", ("outn", "vbn", "0", "0"), ("outp", "vbn", "0", "0")),
    "mirror": ("mirror", ("vbn", "vbn", "0", "0")),
    "stack": ("stack", ("ibias", "ibias", "vbn", "0")),
    "copy": ("mirror", ("xbias.cascode", "vbn", "0", "0")),
    "cascode": ("cascode", ("vbp", "ibias", "xbias.cascode", "0")),
    "reference": ("reference", ("vbp", "vbp", "vddb", "vddb")),
}


def replica_lines(name, role, terminals):
    """A kit device whose four terminals copy the cell's nodes, for V_DSsat at the cell's own bias.

    The copies are ideal sources, so the replica draws nothing from the cells.
    """
    nodes = []
    lines = []
    for terminal, net in zip("dgsb", terminals):
        node = f"r{name}{terminal}"
        lines.append(f"e{name}{terminal} {node} 0 {net} 0 1")
        nodes.append(node)
    lines.append(f"x{name} {' '.join(nodes)} {process.device_line(role)}")
    return lines


def gm_deck(f_lo, r_b, roles, bias_current, common_mode=COMMON_MODE):
    """G_m, tail current, common-mode drift, headroom, node capacitance and output conductance of one gm cell.

    The cell's inputs and outputs are held at the common mode by ideal sources,
    and the cell has a supply of its own, so its current is the two tails alone.
    """
    guard_netlist, guard_control = corner_guard(f_lo)
    lines = ["gm bench: transconductance, current, drift, headroom, node capacitance and output conductance of gm_cell", ""]
    lines += guard_netlist
    lines += [
        "vdd vdd 0 dc {vdd}",
        "vddb vddb 0 dc {vdd}",
        f"ibias vddb ibias dc {bias_current:.6g}",
        "xbias ibias vbp vbn vddb 0 bias",
        "xdut inp inn outp outn vbp vbn vdd 0 gm_cell",
        f"vcm cm 0 dc {common_mode:g}",
        "vdiff din 0 dc 0 ac 2",
        "eip inp cm din 0 0.5",
        "ein inn cm din 0 -0.5",
        "vodiff dout 0 dc 0 ac 0",
        "eop outp cm dout 0 0.5",
        "eon outn cm dout 0 -0.5",
    ]
    names = []
    for device, (role_name, *instances) in HEADROOM_DEVICES.items():
        for index, terminals in enumerate(instances, start=1):
            name = f"{device}{index}"
            lines += replica_lines(name, roles[role_name], terminals)
            names.append((name, roles[role_name].model))

    omega = 2 * math.pi * f_lo
    control = ["", ".control", *guard_control, "op",
               "let tail = -i(vdd) / 2 * 1e6",
               f"let drift = (i(eop) + i(eon)) / 2 * {r_b:.6g} * 1e3",
               'echo "tail_ua = $&tail"',
               'echo "cm_drift_mv = $&drift"']
    margins = []
    for name, model in names:
        device = f"@n.x{name}.n{model}"
        control.append(f"let headroom_{name} = (abs({device}[vds]) - abs({device}[vdss])) * 1e3")
        control.append(f'echo "headroom_{name}_mv = $&headroom_{name}"')
        margins.append(f"headroom_{name}")
    least = margins[0]
    for margin in margins[1:]:
        least = f"min({least}, {margin})"
    control += [
        f"let headroom = {least}",
        'echo "headroom_mv = $&headroom"',
        f"dc vdiff {-GM_SWEEP:g} {GM_SWEEP:g} {GM_STEP:g}",
        "let current = i(eop) - i(eon)",
        "let points = length(current)",
        f"let gm = (current[points - 1] - current[0]) / {2 * GM_SWEEP:g} * 1e3",
        'echo "gm_ms = $&gm"',
        f"ac lin 1 {f_lo:.12g} {f_lo:.12g}",
        f"let c_in = -imag(i(eip)) / {omega:.10g} * 1e15",
        'echo "c_in_ff = $&c_in"',
        "alter vdiff acmag=0",
        "alter vodiff acmag=2",
        f"ac lin 1 {f_lo:.12g} {f_lo:.12g}",
        f"let c_out = -imag(i(eop)) / {omega:.10g} * 1e15",
        "let g_out = -real(i(eop)) * 1e3",
        "let c_node = ac1.c_in + c_out",
        'echo "c_out_ff = $&c_out"',
        'echo "g_out_ms = $&g_out"',
        'echo "c_node_ff = $&c_node"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"


def write_gm_bench(folder, f_lo, r_b, roles, bias_current):
    path = Path(folder) / "gm.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(gm_deck(f_lo, r_b, roles, bias_current))
    return path

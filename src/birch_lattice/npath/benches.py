import json
import math
from dataclasses import dataclass
from pathlib import Path

from birch_lattice.devices import cmim, mos, rppd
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


# arrays

ARRAY_NODES = [f"p{path}_c{phase}" for path in (1, 2) for phase in range(1, 5)]
R_B_STEP = 0.01


def spread_lines(name, values):
    """Control lines that set `name` to 100·(largest − least)/mean of the named vectors."""
    largest, least = values[0], values[0]
    for value in values[1:]:
        largest, least = f"max({largest}, {value})", f"min({least}, {value})"
    mean = f"({' + '.join(values)}) / {len(values)}"
    return [f"let {name} = 100 * ({largest} - {least}) / ({mean})"]


def spread_report(vector, figure, unit):
    """Echo each node's value, the largest spread of one phase across the paths, and the spread of all eight."""
    lines = []
    pairs = []
    for phase in range(1, 5):
        lines += spread_lines(f"{vector}_pair{phase}", [f"{vector}_p1_c{phase}", f"{vector}_p2_c{phase}"])
        pairs.append(f"{vector}_pair{phase}")
    largest = pairs[0]
    for pair in pairs[1:]:
        largest = f"max({largest}, {pair})"
    lines.append(f"let {vector}_pair_spread = {largest}")
    lines += spread_lines(f"{vector}_spread", [f"{vector}_{node}" for node in ARRAY_NODES])
    lines += [f'echo "{figure}_{node}_{unit} = $&{vector}_{node}"' for node in ARRAY_NODES]
    lines.append(f'echo "{figure}_pair_spread_pct = $&{vector}_pair_spread"')
    lines.append(f'echo "{figure}_spread_pct = $&{vector}_spread"')
    return lines


def arrays_deck(f_lo, common_mode=COMMON_MODE):
    """Capacitance of each node of cb_array at f_lo and resistance of each R_B of rb_array.

    The array is placed once for each node, so that one AC run drives each node
    with 1 V in its own copy while the other seven are AC ground. Each R_B has
    its node R_B_STEP below its baseband input, both near the common mode.
    """
    guard_netlist, guard_control = corner_guard(f_lo)
    lines = ["arrays bench: node capacitance of cb_array and R_B of rb_array", ""]
    lines += guard_netlist
    for index, driven in enumerate(ARRAY_NODES):
        nets = [f"a{index}_{node}" for node in ARRAY_NODES]
        lines.append(f"xcb{index} {' '.join(nets)} 0 cb_array")
        for node, net in zip(ARRAY_NODES, nets):
            lines.append(f"v{net} {net} 0 dc 0 ac {1 if node == driven else 0}")
    high = common_mode + R_B_STEP / 2
    low = common_mode - R_B_STEP / 2
    inputs = ["bb_ip", "bb_qp", "bb_in", "bb_qn"]
    lines.append(f"xrb {' '.join(inputs)} {' '.join(f'r_{node}' for node in ARRAY_NODES)} 0 rb_array")
    lines += [f"v{net} {net} 0 dc {high:g}" for net in inputs]
    lines += [f"vr_{node} r_{node} 0 dc {low:g}" for node in ARRAY_NODES]

    lines += ["", ".control", "set num_threads=1", *guard_control, "op"]
    lines += [f"let res_{node} = {R_B_STEP:g} / abs(i(vr_{node}))" for node in ARRAY_NODES]
    lines += spread_report("res", "r", "ohm")
    lines.append(f"ac lin 1 {f_lo:.12g} {f_lo:.12g}")
    lines += [f"let cap_{node} = abs(imag(i(va{index}_{node}))) / (2 * pi * {f_lo:.12g}) * 1e15"
              for index, node in enumerate(ARRAY_NODES)]
    lines += spread_report("cap", "c", "ff")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_arrays_bench(folder, f_lo, r_b_width, r_b_length, unit_side):
    """The deck, and the plan that the bench's command reads: the deck's name and the drawn sizes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "arrays.sp").write_text(arrays_deck(f_lo))
    plan = {"deck": "arrays.sp", "f_lo": f_lo, "r_b_width": r_b_width, "r_b_length": r_b_length, "unit_side": unit_side}
    path = folder / "arrays.json"
    path.write_text(json.dumps(plan, indent=1) + "\n")
    return path


# response

SAMPLE_STEP = 2.5e-12
MAX_STEP = 5e-12
PROBE_STEP = 0.01
ADMITTANCE_BLOCKS = {"dut1": ("xdut", 1, "rf1"), "dut2": ("xdut", 2, "rf2"), "ref": ("xref", 1, "ref1")}
WAVEFORMS = ("rf1", "rf2", "ref1", "bb_ip")


@dataclass(frozen=True)
class Replicas:
    """Instance lines of one R_B, one cap_cmim unit and one switch, sized as the block draws them, in um."""

    r_b_width: float
    r_b_length: float
    unit_side: float
    switch_finger_width: float
    switch_length: float
    switch_fingers: int

    def r_b(self, plus, minus, body):
        return rppd.instance_line("XRB", plus, minus, body, self.r_b_width, self.r_b_length)

    def unit(self, top, bottom):
        return cmim.instance_line("XCU", top, bottom, self.unit_side, self.unit_side)

    def switch(self, drain, gate, source, body):
        return mos.instance_line("XSWR", "nmos", drain, gate, source, body, self.switch_finger_width,
                                 self.switch_length, self.switch_fingers)


def tone_plan(count, grid, amplitude):
    """Tone n on n·grid with a Schroeder phase, odd n above f_LO and even n below."""
    tones = []
    for index in range(1, count + 1):
        offset = index * grid * (1 if index % 2 else -1)
        tones.append({"offset": offset, "amplitude": amplitude, "phase": -math.pi * index * (index - 1) / count})
    return tones


def baseband_source(name, node, phase_step, tones, common_mode):
    """Input at (phase_step)·90°: each tone leads by it on the upper side and lags on the lower."""
    terms = [f"{common_mode:g}"]
    for tone in tones:
        omega = 2 * math.pi * abs(tone["offset"])
        phase = tone["phase"] + math.copysign(phase_step * math.pi / 2, tone["offset"])
        terms.append(f"{tone['amplitude']:.6g}*cos({omega:.12g}*time{phase:+.12g})")
    lines = [f"{name} {node} 0 v = {terms[0]}"]
    lines += [f"+ + {term}" for term in terms[1:]]
    return lines


def load_lines(nodes):
    return [f"cl{node} {node} 0 {{c_load}}" for node in nodes]


def lo_lines(f_lo):
    """Four non-overlapping LO phases of a quarter period each, less the edges."""
    period = 1 / f_lo
    lines = []
    for phase in range(4):
        lines.append(f"vlo{phase + 1} lo{phase + 1} 0 pulse(0 {{vdd}} {phase * period / 4:.12g} {{lo_edge}} {{lo_edge}} "
                     f"{{{period / 4:.12g} - 2 * lo_edge}} {period:.12g})")
    return lines


def tone_lines(plan):
    lines = []
    for phase, node in enumerate(("bb_ip", "bb_qp", "bb_in", "bb_qn")):
        lines += baseband_source(f"b{node}", node, phase, plan["tones"], plan["common_mode"])
    return lines


def transient_lines(plan, file_name, nodes, supplies=()):
    """The transient over settling and window, and the waveform written for the post script."""
    # an end on LO1's rising edge left ngspice a last step of 6e-24 s at 1.8 GHz, so the run goes on past the window
    stop = plan["settling"] + plan["window"] + 1 / plan["f_lo"] / 8
    voltages = " ".join(f"v({node})" for node in nodes)
    return [
        "save " + voltages + "".join(f" {supply}#branch" for supply in supplies),
        f"tran {plan['sample_step']:.6g} {stop:.12g} 0 {plan['max_step']:.6g}",
        "wrdata " + file_name + " " + voltages + "".join(f" i({supply})" for supply in supplies),
    ]


def response_deck(plan, replicas):
    """Coherent-tone response of npath_filter with its gm cells on (xdut) and off (xref), and the replicas.

    replicas writes the instance line of an rppd of the R_B size, one cap_cmim
    unit and one switch, each as the block draws it, from the nets given.
    """
    f_lo = plan["f_lo"]
    common_mode = plan["common_mode"]
    guard_netlist, guard_control = corner_guard(f_lo)
    lines = ["response bench: coherent tones through npath_filter, gm cells on and off", ""]
    lines += guard_netlist

    # supplies: the block under test, the reference block, and the replicas with IBIAS
    lines += [
        "vdd vdd 0 dc {vdd}",
        "vddr vddr 0 dc {vdd}",
        "vdda vdda 0 dc {vdd}",
        f"ibias vdda ibias dc {plan['bias_current']:.6g}",
        "iboff vdda iboff dc 0",
        "xdut vdd 0 ibias bb_ip bb_qp bb_in bb_qn lo1 lo2 lo3 lo4 rf1 rf2 npath_filter",
        "xref vddr 0 iboff bb_ip bb_qp bb_in bb_qn lo1 lo2 lo3 lo4 ref1 ref2 npath_filter",
    ]
    lines += load_lines(("rf1", "rf2", "ref1", "ref2"))
    lines += lo_lines(f_lo)
    lines += tone_lines(plan)

    # gm replica, set to the block's bias and common mode once the operating point is known
    lines += [
        "vgvbp gvbp 0 dc {vdd / 2}",
        "vgvbn gvbn 0 dc {vdd / 2}",
        f"vgcm gcm 0 dc {common_mode:g}",
        "vgdiff gdiff 0 dc 0",
        "bginp ginp 0 v = v(gcm) + v(gdiff) / 2",
        "bginn ginn 0 v = v(gcm) - v(gdiff) / 2",
        "vgoutp goutp gcm dc 0",
        "vgoutn goutn gcm dc 0",
        "xgm ginp ginn goutp goutn gvbp gvbn vdda 0 gm_cell",
    ]

    # rppd, cap_cmim and switch replicas
    low = common_mode - PROBE_STEP / 2
    high = common_mode + PROBE_STEP / 2
    lines += [
        "vvss vss 0 dc 0",
        f"vrba rba 0 dc {high:g}",
        f"vrbb rbb 0 dc {low:g}",
        replicas.r_b("rba", "rbb", "vss"),
        f"vcu cu 0 dc {common_mode:g} ac 0",
        replicas.unit("cu", "vss"),
        f"vswd swd 0 dc {high:g}",
        f"vsws sws 0 dc {low:g}",
        "vswg swg 0 dc {vdd}",
        replicas.switch("swd", "swg", "sws", "vss"),
    ]

    # current injected for the admittance of each path
    for block, (instance, path, rf) in ADMITTANCE_BLOCKS.items():
        for index, node in enumerate([f"{instance}.p{path}_c{phase}" for phase in range(1, 5)] + [rf], start=1):
            name = "rf" if index == 5 else index
            lines.append(f"iadm_{block}_{name} 0 {node} dc 0 ac 0")

    omega = 2 * math.pi * f_lo
    # print keeps numdgt digits where echo keeps six, and the reference path's g_out is a difference against R_B
    control = ["", ".control", "set num_threads=1", *guard_control, "set wr_singlescale", "set wr_vecnames",
               "set numdgt=15", "op",
               f"let replica_r_b_ohm = {PROBE_STEP:g} / abs(i(vrba))",
               f"let replica_r_on_ohm = {PROBE_STEP:g} / abs(i(vswd))",
               "print replica_r_b_ohm replica_r_on_ohm",
               "let bias_p = v(xdut.vbp)",
               "let bias_n = v(xdut.vbn)",
               "let common = (" + " + ".join(f"v(xdut.p1_c{phase})" for phase in range(1, 5)) + ") / 4",
               "alter vgvbp dc = bias_p",
               "alter vgvbn dc = bias_n",
               "alter vgcm dc = common",
               f"dc vgdiff {-GM_SWEEP:g} {GM_SWEEP:g} {GM_STEP:g}",
               "let current = i(vgoutp) - i(vgoutn)",
               "let points = length(current)",
               f"let replica_gm_ms = (current[points - 1] - current[0]) / {2 * GM_SWEEP:g} * 1e3",
               "print replica_gm_ms",
               "alter vcu acmag=1",
               f"ac lin 1 {f_lo:.12g} {f_lo:.12g}",
               f"let replica_c_unit_ff = -imag(i(vcu)) / {omega:.10g} * 1e15",
               "print replica_c_unit_ff",
               "alter vcu acmag=0"]
    for block, (instance, path, rf) in ADMITTANCE_BLOCKS.items():
        probes = " ".join([f"v({instance}.p{path}_c{phase})" for phase in range(1, 5)] + [f"v({rf})"])
        for name in ("1", "2", "3", "4", "rf"):
            source = f"iadm_{block}_{name}"
            control += [f"alter {source} acmag=1",
                        f"ac lin 1 {f_lo:.12g} {f_lo:.12g}",
                        f"wrdata admittance_{block}_{name}.txt {probes}",
                        f"alter {source} acmag=0"]

    control += transient_lines(plan, "response.txt", WAVEFORMS, ["vdd"])
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def write_response_bench(folder, plan, replicas):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "response.json").write_text(json.dumps(plan, indent=1) + "\n")
    path = folder / "response.sp"
    path.write_text(response_deck(plan, replicas))
    return path


# asymmetry

ASYMMETRY_WAVEFORMS = ("rf1", "rf2", "bb_ip")


def asymmetry_deck(plan):
    """Coherent-tone response of npath_filter with its gm cells on, for the centres of both paths.

    One run is one mismatch sample, so the deck holds the block alone.
    """
    guard_netlist, guard_control = corner_guard(plan["f_lo"])
    lines = ["asymmetry bench: path centres of npath_filter through coherent tones", ""]
    lines += guard_netlist
    lines += [
        "vdd vdd 0 dc {vdd}",
        "vdda vdda 0 dc {vdd}",
        f"ibias vdda ibias dc {plan['bias_current']:.6g}",
        "xdut vdd 0 ibias bb_ip bb_qp bb_in bb_qn lo1 lo2 lo3 lo4 rf1 rf2 npath_filter",
    ]
    lines += load_lines(("rf1", "rf2"))
    lines += lo_lines(plan["f_lo"])
    lines += tone_lines(plan)

    control = ["", ".control", "set num_threads=1", *guard_control, "set wr_singlescale", "set wr_vecnames",
               "set numdgt=15"]
    control += transient_lines(plan, "asymmetry.txt", ASYMMETRY_WAVEFORMS)
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def write_asymmetry_bench(folder, plan):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "asymmetry.json").write_text(json.dumps(plan, indent=1) + "\n")
    path = folder / "asymmetry.sp"
    path.write_text(asymmetry_deck(plan))
    return path

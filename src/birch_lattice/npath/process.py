"""Device constants at the four corners, read once from the kit's ngspice models.

The switch table SG13_LV_NMOS was made by

    PYTHONPATH=src python3 -m birch_lattice.npath.process

with ngspice-45 and the IHP SG13G2 kit under PDK_ROOT=/opt/pdk. Run it again
after a kit update and paste its output over SG13_LV_NMOS.

Every constant holds at the switch's own bias: gate at vdd when on and at 0 V
when off, source and drain at the baseband common mode V_CM, body at 0 V.
They come from a device of two 2 µm fingers at L = 0.13 µm. Against the kit,
the closed-form R_on then holds within about 12 % for fingers of 1 to 4 µm
and reads low for narrower ones, whose threshold is higher and effective
mobility lower. The capacitances hold within 1 % for any finger width.

GM_CELL holds every device of the gm cell and the bias at its own operating
point in the cell (ROLES), and is pasted from the output of

    PYTHONPATH=src python3 -m birch_lattice.npath.process gm

It holds only for the geometries and currents of ROLES, so run it again after
changing either.
"""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, fields
from pathlib import Path

from birch_lattice.devices import mos

PDK = "ihp-sg13g2"
DEFAULT_PDK_ROOT = "/opt/pdk"
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)

V_CM = 0.24
LENGTH = 0.13e-6
REFERENCE_FINGER_WIDTH = 2e-6
REFERENCE_FINGERS = 2
PROBE_VDS = 0.01
PROBE_FREQUENCY = 1e6


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temperature: float


CORNERS = {
    "tt": Corner("tt", 1.20, 27.0),
    "ff": Corner("ff", 1.32, -40.0),
    "ss": Corner("ss", 1.08, 125.0),
    "ss_cold": Corner("ss", 1.08, -40.0),
}


@dataclass(frozen=True)
class NmosConstants:
    """sg13_lv_nmos at one corner, SI units.

    vth           threshold at V_SB = V_CM (PSP's own vth)
    mu_cox        effective mu_n*Cox in triode at V_GS = vdd - V_CM, so that
                  R_on = L / (mu_cox * W * (vdd - V_CM - vth)) holds at that bias
    cj_area       drain junction per area at V_DB = V_CM (F/m^2)
    cj_perimeter  drain junction per perimeter, counted as the kit counts pd (F/m)
    cj_gate_edge  rest of the drain-body capacitance, per gate width (F/m)
    c_overlap     drain-gate capacitance per gate width at V_GD = -V_CM (F/m)
    c_fringe      drain-gate outer fringe per finger width (F/m)
    """

    vth: float
    mu_cox: float
    cj_area: float
    cj_perimeter: float
    cj_gate_edge: float
    c_overlap: float
    c_fringe: float


SG13_LV_NMOS = {
    "tt": NmosConstants(vth=0.4766, mu_cox=2.504e-04, cj_area=9.046e-04, cj_perimeter=2.363e-11, cj_gate_edge=5.047e-12, c_overlap=3.949e-10, c_fringe=1.922e-10),
    "ff": NmosConstants(vth=0.4456, mu_cox=2.778e-04, cj_area=8.033e-04, cj_perimeter=2.092e-11, cj_gate_edge=6.633e-12, c_overlap=4.132e-10, c_fringe=1.918e-10),
    "ss": NmosConstants(vth=0.4844, mu_cox=1.908e-04, cj_area=1.042e-03, cj_perimeter=2.743e-11, cj_gate_edge=1.847e-12, c_overlap=3.769e-10, c_fringe=1.926e-10),
    "ss_cold": NmosConstants(vth=0.5446, mu_cox=2.280e-04, cj_area=9.430e-04, cj_perimeter=2.455e-11, cj_gate_edge=7.792e-12, c_overlap=3.866e-10, c_fringe=1.924e-10),
}


def corner(name):
    if name not in CORNERS:
        raise ValueError(f"unknown corner {name!r}, expected one of {', '.join(CORNERS)}")
    return CORNERS[name]


def nmos(name):
    corner(name)
    return SG13_LV_NMOS[name]


# ngspice runs

def run_ngspice_output(deck, folder):
    """Run `deck` in `folder` with the kit's .spiceinit and return what ngspice printed.

    A non-zero exit or an error line fails the run, because ngspice goes on after many errors and still prints.
    """
    executable = shutil.which("ngspice")
    if executable is None:
        raise RuntimeError("ngspice is not on PATH")
    pdk_root = Path(os.environ.get("PDK_ROOT", DEFAULT_PDK_ROOT))
    init = pdk_root / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise RuntimeError(f"SG13G2 kit not found: {init} is missing (set PDK_ROOT)")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(init, folder / ".spiceinit")
    (folder / "deck.cir").write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=PDK)
    result = subprocess.run([executable, "-b", "deck.cir"], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / "run.out").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if ERROR.match(line)]
    if result.returncode != 0 or errors:
        tail = "\n".join((errors or (result.stdout + result.stderr).strip().splitlines())[-15:])
        raise RuntimeError(f"ngspice failed in {folder} (exit {result.returncode}):\n{tail}")
    return result.stdout


def run_ngspice(deck, folder, names):
    """Run `deck` in `folder` with the kit's .spiceinit and return the printed values of `names`."""
    output = run_ngspice_output(deck, folder)
    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", output, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        tail = "\n".join(output.strip().splitlines()[-15:])
        raise RuntimeError(f"ngspice gave no value for {', '.join(missing)} in {folder}:\n{tail}")
    return {name: values[name] for name in names}


def control(lines, names):
    """A batch .control block, one ngspice thread, that prints `names` one to a line."""
    prints = [f"print {name}" for name in names]
    return "\n".join([".control", "set num_threads=1", "set numdgt=10", *lines, *prints, ".endc", ".end", ""])


# extraction

PROBE_AREA = 1e-12
PROBE_PERIMETER = 4e-6

# off devices of one total width: the first three differ only in the drain
# area and perimeter passed to the kit, the fourth only in its finger count
PROBES = {
    "a": (REFERENCE_FINGERS, PROBE_AREA, PROBE_PERIMETER),
    "b": (REFERENCE_FINGERS, 2 * PROBE_AREA, PROBE_PERIMETER),
    "c": (REFERENCE_FINGERS, PROBE_AREA, 2 * PROBE_PERIMETER),
    "d": (2 * REFERENCE_FINGERS, PROBE_AREA, PROBE_PERIMETER),
}


def extraction_deck(name):
    setting = corner(name)
    width = REFERENCE_FINGER_WIDTH * REFERENCE_FINGERS
    device = f"sg13_lv_nmos w={width:g} l={LENGTH:g}"
    lines = [
        f"sg13_lv_nmos constants at {name}",
        f".lib cornerMOSlv.lib mos_{setting.process}",
        f".temp {setting.temperature:g}",
        f"vgon gon 0 {setting.vdd:g}",
        f"vcm cm 0 {V_CM:g}",
        f"vlow low 0 {V_CM - PROBE_VDS / 2:g}",
        f"vhigh high 0 {V_CM + PROBE_VDS / 2:g}",
        f"xon high gon low 0 {device} ng={REFERENCE_FINGERS}",
        f"xvth cm gon cm 0 {device} ng={REFERENCE_FINGERS}",
        f"vrf rf 0 dc {V_CM:g} ac 1",
    ]
    for key, (fingers, area, perimeter) in PROBES.items():
        lines += [
            f"vd{key} rf d{key} 0",
            f"vg{key} g{key} 0 0",
            f"vb{key} b{key} 0 0",
            f"x{key} d{key} g{key} cm b{key} {device} ng={fingers} "
            f"ad={area:g} pd={perimeter:g} as={area:g} ps={perimeter:g}",
        ]

    omega = 2 * math.pi * PROBE_FREQUENCY
    steps = ["op", "let ion = -i(vhigh)", "let vth = @n.xvth.nsg13_lv_nmos[vth]", "print ion", "print vth",
             f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}"]
    names = []
    for key in PROBES:
        steps.append(f"let cdb_{key} = imag(i(vb{key})) / {omega:.10g}")
        steps.append(f"let cdg_{key} = imag(i(vg{key})) / {omega:.10g}")
        names += [f"cdb_{key}", f"cdg_{key}"]
    return "\n".join(lines) + "\n" + control(steps, names), ["ion", "vth", *names]


def extract(name, folder=None):
    deck, names = extraction_deck(name)
    if folder is None:
        with tempfile.TemporaryDirectory(prefix=f"process_{name}_") as scratch:
            values = run_ngspice(deck, scratch, names)
    else:
        values = run_ngspice(deck, folder, names)

    width = REFERENCE_FINGER_WIDTH * REFERENCE_FINGERS
    overdrive = corner(name).vdd - V_CM - values["vth"]
    mu_cox = values["ion"] * LENGTH / (width * overdrive * PROBE_VDS)

    cj_area = (values["cdb_b"] - values["cdb_a"]) / PROBE_AREA
    cj_perimeter = (values["cdb_c"] - values["cdb_a"]) / PROBE_PERIMETER
    cj_gate_edge = (values["cdb_a"] - cj_area * PROBE_AREA - cj_perimeter * PROBE_PERIMETER) / width

    # the kit's outer fringe (cfrw = 2e-16/ng) grows with the finger width, not the total width
    wide = width / PROBES["a"][0]
    narrow = width / PROBES["d"][0]
    c_fringe = (values["cdg_a"] - values["cdg_d"]) / (wide - narrow)
    c_overlap = (values["cdg_a"] - c_fringe * wide) / width

    return NmosConstants(vth=values["vth"], mu_cox=mu_cox, cj_area=cj_area, cj_perimeter=cj_perimeter,
                         cj_gate_edge=cj_gate_edge, c_overlap=c_overlap, c_fringe=c_fringe)


def table_source(table):
    lines = ["SG13_LV_NMOS = {"]
    for name, constants in table.items():
        parts = []
        for item in fields(constants):
            value = getattr(constants, item.name)
            parts.append(f"{item.name}={value:.4f}" if item.name == "vth" else f"{item.name}={value:.3e}")
        lines.append(f'    "{name}": NmosConstants({", ".join(parts)}),')
    lines.append("}")
    return "\n".join(lines)




# gm cell and bias devices

TAIL_CURRENT = 0.35e-3
MIRROR_RATIO = 8
BIAS_CURRENT = TAIL_CURRENT / MIRROR_RATIO


@dataclass(frozen=True)
class Role:
    kind: str
    finger_width: float
    length: float
    fingers: int
    current: float

    @property
    def model(self):
        return mos.MODELS[self.kind]


# every device of one gm cell and of the bias, at the geometry that build() draws
ROLES = {
    "input": Role("pmos", 4.0e-6, 0.13e-6, 24, TAIL_CURRENT),
    "tail": Role("pmos", 5.0e-6, 0.5e-6, 40, TAIL_CURRENT),
    "sink": Role("nmos", 5.0e-6, 0.5e-6, 40, TAIL_CURRENT),
    "mirror": Role("nmos", 5.0e-6, 0.5e-6, 5, BIAS_CURRENT),
    "stack": Role("nmos", 5.0e-6, 0.13e-6, 6, BIAS_CURRENT),
    "cascode": Role("nmos", 5.0e-6, 0.13e-6, 2, BIAS_CURRENT),
    "reference": Role("pmos", 5.0e-6, 0.5e-6, 5, BIAS_CURRENT),
}


@dataclass(frozen=True)
class BiasPoint:
    """One device at its own operating point, SI units.

    vgs is |V_GS| and vdsat |V_DSsat| (PSP's vdss); the capacitances are PSP's
    small-signal terms, cgg the whole intrinsic gate, cgs gate to source, cdd
    the intrinsic drain, cjd the drain junction, cgdol and cgsol the overlaps.
    """

    vgs: float
    vdsat: float
    gm: float
    gmb: float
    gds: float
    cgg: float
    cgs: float
    cdd: float
    cjd: float
    cgdol: float
    cgsol: float


OPERATING_NAMES = ("vgs", "vdss", "gm", "gmb", "gds", "cgg", "cgs", "cdd", "cjd", "cgdol", "cgsol")


def device_line(role):
    width = role.finger_width * role.fingers
    return f"{role.model} w={width:.6g} l={role.length:.6g} ng={role.fingers}"


def bias_deck(name, role, nodes, swept, value):
    """Deck for one device with d, g, s and b given as node names or voltages.

    The source `vswept` drives node `swept` to `value`. Nodes given as another
    terminal's name tie the two together.
    """
    setting = corner(name)
    lines = [f"{role.kind} bias point at {name}", f".lib cornerMOSlv.lib mos_{setting.process}",
             f".temp {setting.temperature:g}"]
    terminals = {}
    for terminal in "dgsb":
        node = nodes[terminal]
        if terminal == swept:
            terminals[terminal] = "nsw"
        elif not isinstance(node, str):
            terminals[terminal] = f"n{terminal}"
            lines.append(f"v{terminal} n{terminal} 0 {node:.6g}")
    for terminal in "dgsb":
        if terminal not in terminals:
            terminals[terminal] = terminals[nodes[terminal]]
    lines.append(f"vswept nsw 0 {value:.6g}")
    # the drain current is read through a zero-volt source
    lines.append(f"vid {terminals['d']} nd_probe 0")
    lines.append(f"x1 nd_probe {terminals['g']} {terminals['s']} {terminals['b']} {device_line(role)}")
    return "\n".join(lines) + "\n"


def bias_point(name, role, nodes, swept, low, high, folder):
    """Operating point at which the device carries role.current, with `swept` set between low and high."""
    device = f"@n.x1.n{role.model}"
    steps = [f"dc vswept {low:.6g} {high:.6g} 0.0005", "let id = abs(i(vid))", "wrdata sweep.txt id"]
    run_ngspice(bias_deck(name, role, nodes, swept, low) + control(steps, []), folder, [])
    table = [line.split() for line in (Path(folder) / "sweep.txt").read_text().splitlines() if line.strip()]
    voltages = [float(row[0]) for row in table]
    currents = [float(row[1]) for row in table]
    if not min(currents) < role.current < max(currents):
        raise RuntimeError(f"{name}: {role.current:g} A is outside the swept currents "
                           f"{min(currents):g} to {max(currents):g} A")
    crossing = next(index for index in range(1, len(currents))
                    if (currents[index - 1] - role.current) * (currents[index] - role.current) <= 0)
    v0, v1 = voltages[crossing - 1], voltages[crossing]
    i0, i1 = currents[crossing - 1], currents[crossing]
    value = v0 + (role.current - i0) * (v1 - v0) / (i1 - i0)

    steps = ["op"] + [f"let {item} = abs({device}[{item}])" for item in OPERATING_NAMES]
    values = run_ngspice(bias_deck(name, role, nodes, swept, value) + control(steps, OPERATING_NAMES),
                         folder, OPERATING_NAMES)
    return value, BiasPoint(vgs=values["vgs"], vdsat=values["vdss"], gm=values["gm"], gmb=values["gmb"],
                            gds=values["gds"], cgg=values["cgg"], cgs=values["cgs"], cdd=values["cdd"],
                            cjd=values["cjd"], cgdol=values["cgdol"], cgsol=values["cgsol"])


def extract_gm_cell(name, folder):
    """Every role at its bias in the cell, common mode V_CM on the inputs and outputs."""
    vdd = corner(name).vdd
    folder = Path(folder)
    points = {}

    # the input's gate and drain both sit at the common mode, so the source is swept
    source, points["input"] = bias_point(name, ROLES["input"], {"d": V_CM, "g": V_CM, "s": 0, "b": vdd},
                                         "s", V_CM + 0.2, vdd, folder / "input")
    _, points["tail"] = bias_point(name, ROLES["tail"], {"d": source, "g": 0, "s": vdd, "b": vdd},
                                      "g", 0, vdd - 0.1, folder / "tail")
    _, points["sink"] = bias_point(name, ROLES["sink"], {"d": V_CM, "g": 0, "s": 0, "b": 0},
                                   "g", 0.1, vdd, folder / "sink")
    mirror, points["mirror"] = bias_point(name, ROLES["mirror"], {"d": "g", "g": 0, "s": 0, "b": 0},
                                          "g", 0.1, vdd, folder / "mirror")
    stack, points["stack"] = bias_point(name, ROLES["stack"], {"d": "g", "g": 0, "s": mirror, "b": 0},
                                        "g", mirror + 0.1, vdd, folder / "stack")
    reference, points["reference"] = bias_point(name, ROLES["reference"], {"d": "g", "g": 0, "s": vdd, "b": vdd},
                                                "g", 0, vdd - 0.1, folder / "reference")
    _, points["cascode"] = bias_point(name, ROLES["cascode"], {"d": reference, "g": stack, "s": 0, "b": 0},
                                      "s", 0, stack - 0.1, folder / "cascode")
    return points


# made by `PYTHONPATH=src python3 -m birch_lattice.npath.process gm` with ngspice-45 and the kit under PDK_ROOT=/opt/pdk
GM_CELL = {
    "tt": {
        "input": BiasPoint(vgs=0.5486, vdsat=0.1595, gm=0.005147, gmb=0.0006553, gds=0.000323, cgg=3.105e-14, cgs=2.658e-14, cdd=3.248e-16, cjd=1.401e-14, cgdol=3.724e-14, cgsol=4.031e-14),
        "tail": BiasPoint(vgs=0.4989, vdsat=0.1677, gm=0.004077, gmb=0.0007699, gds=6.558e-05, cgg=6.566e-13, cgs=5.639e-13, cdd=1.358e-15, cjd=3.367e-14, cgdol=7.861e-14, cgsol=8.329e-14),
        "sink": BiasPoint(vgs=0.321, vdsat=0.1311, gm=0.00635, gmb=0.0008297, gds=0.000352, cgg=4.309e-13, cgs=3.541e-13, cdd=1.038e-15, cjd=4.042e-14, cgdol=8.299e-14, cgsol=8.536e-14),
        "mirror": BiasPoint(vgs=0.3169, vdsat=0.1297, gm=0.0007946, gmb=0.0001027, gds=4.031e-05, cgg=5.25e-14, cgs=4.278e-14, cdd=6.944e-17, cjd=5.712e-15, cgdol=1.113e-14, cgsol=1.154e-14),
        "stack": BiasPoint(vgs=0.4434, vdsat=0.1292, gm=0.0009549, gmb=8.982e-05, gds=7.319e-05, cgg=4.184e-15, cgs=2.509e-15, cdd=3.787e-18, cjd=5.272e-15, cgdol=1.316e-14, cgsol=1.38e-14),
        "reference": BiasPoint(vgs=0.4976, vdsat=0.167, gm=0.0005124, gmb=9.666e-05, gds=6.608e-06, cgg=8.175e-14, cgs=7.018e-14, cdd=1.098e-16, cjd=4.803e-15, cgdol=1.01e-14, cgsol=1.085e-14),
        "cascode": BiasPoint(vgs=0.4967, vdsat=0.1399, gm=0.0007155, gmb=6.931e-05, gds=5.684e-05, cgg=2.338e-15, cgs=1.873e-15, cdd=5.609e-18, cjd=1.78e-15, cgdol=5.085e-15, cgsol=5.285e-15),
    },
    "ff": {
        "input": BiasPoint(vgs=0.5385, vdsat=0.1401, gm=0.005792, gmb=0.0007111, gds=0.0003821, cgg=3.27e-14, cgs=2.824e-14, cdd=3.829e-16, cjd=1.229e-14, cgdol=3.921e-14, cgsol=4.252e-14),
        "tail": BiasPoint(vgs=0.4681, vdsat=0.14, gm=0.00477, gmb=0.0008561, gds=5.712e-05, cgg=6.894e-13, cgs=5.974e-13, cdd=6.097e-16, cjd=2.888e-14, cgdol=8.004e-14, cgsol=8.773e-14),
        "sink": BiasPoint(vgs=0.3123, vdsat=0.1073, gm=0.007744, gmb=0.0009465, gds=0.0003694, cgg=4.642e-13, cgs=3.892e-13, cdd=7.144e-16, cjd=3.631e-14, cgdol=8.72e-14, cgsol=8.988e-14),
        "mirror": BiasPoint(vgs=0.3092, vdsat=0.1061, gm=0.0009714, gmb=0.0001178, gds=4.278e-05, cgg=5.673e-14, cgs=4.724e-14, cdd=5.924e-17, cjd=5.146e-15, cgdol=1.165e-14, cgsol=1.21e-14),
        "stack": BiasPoint(vgs=0.4331, vdsat=0.1113, gm=0.001041, gmb=9.671e-05, gds=7.209e-05, cgg=5.21e-15, cgs=3.57e-15, cdd=4.547e-18, cjd=4.799e-15, cgdol=1.378e-14, cgsol=1.449e-14),
        "reference": BiasPoint(vgs=0.469, vdsat=0.1405, gm=0.0005939, gmb=0.0001067, gds=8.317e-06, cgg=8.639e-14, cgs=7.491e-14, cdd=1.003e-16, cjd=4.326e-15, cgdol=1.062e-14, cgsol=1.141e-14),
        "cascode": BiasPoint(vgs=0.4736, vdsat=0.1216, gm=0.0007622, gmb=7.061e-05, gds=4.537e-05, cgg=2.62e-15, cgs=2.159e-15, cdd=3.57e-18, cjd=1.565e-15, cgdol=5.183e-15, cgsol=5.51e-15),
    },
    "ss": {
        "input": BiasPoint(vgs=0.5422, vdsat=0.1883, gm=0.004423, gmb=0.0006108, gds=0.0002668, cgg=2.935e-14, cgs=2.472e-14, cdd=2.579e-16, cjd=1.621e-14, cgdol=3.532e-14, cgsol=3.805e-14),
        "tail": BiasPoint(vgs=0.502, vdsat=0.2068, gm=0.003343, gmb=0.0006924, gds=9.277e-05, cgg=6.296e-13, cgs=5.3e-13, cdd=6.375e-15, cjd=4.038e-14, cgdol=7.577e-14, cgsol=7.867e-14),
        "sink": BiasPoint(vgs=0.3081, vdsat=0.1672, gm=0.004866, gmb=0.0007018, gds=0.0003305, cgg=4.17e-13, cgs=3.377e-13, cdd=2.257e-15, cjd=4.584e-14, cgdol=7.868e-14, cgsol=8.079e-14),
        "mirror": BiasPoint(vgs=0.304, vdsat=0.1659, gm=0.0006084, gmb=8.679e-05, gds=3.747e-05, cgg=5.096e-14, cgs=4.106e-14, cdd=1.274e-16, cjd=6.493e-15, cgdol=1.063e-14, cgsol=1.097e-14),
        "stack": BiasPoint(vgs=0.4316, vdsat=0.1514, gm=0.0008435, gmb=8.291e-05, gds=7.233e-05, cgg=3.71e-15, cgs=2.018e-15, cdd=4.366e-18, cjd=5.89e-15, cgdol=1.255e-14, cgsol=1.311e-14),
        "reference": BiasPoint(vgs=0.4984, vdsat=0.2051, gm=0.0004255, gmb=8.789e-05, gds=5.493e-06, cgg=7.727e-14, cgs=6.529e-14, cdd=1.488e-16, cjd=5.462e-15, cgdol=9.601e-15, cgsol=1.027e-14),
        "cascode": BiasPoint(vgs=0.498, vdsat=0.163, gm=0.0006462, gmb=6.741e-05, gds=6.383e-05, cgg=2.178e-15, cgs=1.708e-15, cdd=9.992e-18, cjd=2.044e-15, cgdol=4.922e-15, cgsol=5.058e-15),
    },
    "ss_cold": {
        "input": BiasPoint(vgs=0.6222, vdsat=0.1294, gm=0.005959, gmb=0.0007527, gds=0.0003465, cgg=3.196e-14, cgs=2.763e-14, cdd=3.32e-16, cjd=1.518e-14, cgdol=3.657e-14, cgsol=3.957e-14),
        "tail": BiasPoint(vgs=0.5693, vdsat=0.1439, gm=0.00454, gmb=0.0008054, gds=0.000175, cgg=6.762e-13, cgs=5.854e-13, cdd=7.137e-15, cjd=3.75e-14, cgdol=8.017e-14, cgsol=8.185e-14),
        "sink": BiasPoint(vgs=0.4086, vdsat=0.1059, gm=0.007652, gmb=0.0009319, gds=0.000378, cgg=4.514e-13, cgs=3.825e-13, cdd=7.137e-16, cjd=4.262e-14, cgdol=8.205e-14, cgsol=8.4e-14),
        "mirror": BiasPoint(vgs=0.4013, vdsat=0.1032, gm=0.0009624, gmb=0.0001152, gds=3.952e-05, cgg=5.37e-14, cgs=4.48e-14, cdd=4.413e-17, cjd=5.888e-15, cgdol=1.091e-14, cgsol=1.137e-14),
        "stack": BiasPoint(vgs=0.5443, vdsat=0.0976, gm=0.00112, gmb=9.317e-05, gds=6.211e-05, cgg=5.103e-15, cgs=3.713e-15, cdd=1.935e-18, cjd=5.413e-15, cgdol=1.29e-14, cgsol=1.357e-14),
        "reference": BiasPoint(vgs=0.5625, vdsat=0.1402, gm=0.0005879, gmb=0.0001037, gds=6.894e-06, cgg=8.212e-14, cgs=7.133e-14, cdd=7.049e-17, cjd=4.951e-15, cgdol=9.928e-15, cgsol=1.066e-14),
        "cascode": BiasPoint(vgs=0.6136, vdsat=0.121, gm=0.0008174, gmb=7.671e-05, gds=6.728e-05, cgg=3.327e-15, cgs=2.948e-15, cdd=5.108e-17, cjd=1.975e-15, cgdol=5.155e-15, cgsol=5.209e-15),
    },
}


def gm_cell(name):
    corner(name)
    return GM_CELL[name]


def gm_table_source(table):
    lines = ["GM_CELL = {"]
    for name, points in table.items():
        lines.append(f'    "{name}": {{')
        for role, point in points.items():
            parts = ", ".join(f"{item.name}={getattr(point, item.name):.4g}" for item in fields(point))
            lines.append(f'        "{role}": BiasPoint({parts}),')
        lines.append("    },")
    lines.append("}")
    return "\n".join(lines)


def main():
    if sys.argv[1:] == ["gm"]:
        with tempfile.TemporaryDirectory(prefix="process_gm_") as scratch:
            print(gm_table_source({name: extract_gm_cell(name, Path(scratch) / name) for name in CORNERS}))
    elif not sys.argv[1:]:
        print(table_source({name: extract(name) for name in CORNERS}))
    else:
        raise SystemExit("usage: python3 -m birch_lattice.npath.process [gm]")


if __name__ == "__main__":
    main()

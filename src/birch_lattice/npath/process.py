"""Device constants of sg13_lv_nmos at the four corners, read once from the kit's ngspice models.

The table below was made by

    PYTHONPATH=src python3 -m birch_lattice.npath.process

with ngspice-45 and the IHP SG13G2 kit under PDK_ROOT=/opt/pdk. Run it again
after a kit update and paste its output over SG13_LV_NMOS.

Every constant holds at the switch's own bias: gate at vdd when on and at 0 V
when off, source and drain at the baseband common mode V_CM, body at 0 V.
They come from a device of two 2 µm fingers at L = 0.13 µm. Against the kit,
the closed-form R_on then holds within about 12 % for fingers of 1 to 4 µm
and reads low for narrower ones, whose threshold is higher and effective
mobility lower. The capacitances hold within 1 % for any finger width.
"""

import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, fields
from pathlib import Path

PDK = "ihp-sg13g2"
DEFAULT_PDK_ROOT = "/opt/pdk"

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

def run_ngspice(deck, folder, names):
    """Run `deck` in `folder` with the kit's .spiceinit and return the printed values of `names`."""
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

    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-15:])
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


def main():
    print(table_source({name: extract(name) for name in CORNERS}))


if __name__ == "__main__":
    main()

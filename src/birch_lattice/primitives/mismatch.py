import argparse
import math
import numbers
import re
import sys
import tempfile
from dataclasses import dataclass, fields
from pathlib import Path

from birch_lattice.checks import offset
from birch_lattice.npath import process
from birch_lattice.primitives import capacitor_array, matched

# kit mismatch per instance: V_T and mobility per sqrt(um2), width and length absolute
MOS_KIT = {
    "nmos": {"vt": 3.9e-3, "mobility": 0.005, "width": 4e-9, "length": 2e-9},
    "pmos": {"vt": 2.2e-3, "mobility": 0.0033, "width": 4e-9, "length": 2e-9},
}
RPPD_SHEET = 0.015
CMIM_AREA = 0.01

CORNER = "tt"
PAIRS = ("pair_small", "pair_input", "pair_input_ringed")
MIRRORS = ("mirror_equal", "mirror_ratio")
ARRAYS = tuple(capacitor_array.EXAMPLES)

# each mirror runs its A side at the current density of the gm cell's bias mirror
MIRROR_DENSITY = process.BIAS_CURRENT / (process.ROLES["mirror"].fingers * process.ROLES["mirror"].finger_width)


@dataclass(frozen=True)
class Point:
    """One finger at its bias: g_m/I_D in 1/V, |V_GS| in V, and at fixed terminal voltages the slopes
    d ln I_D / d ln W and -d ln I_D / d ln L."""
    gm_over_id: float
    vgs: float
    width_slope: float
    length_slope: float


# made by `PYTHONPATH=src python3 -m birch_lattice.primitives.mismatch points` with ngspice-45 and the kit under
# PDK_ROOT=/opt/pdk; run it again after changing a bias or an example's size
POINTS = {
    "pair_small": Point(gm_over_id=14.27, vgs=0.5249, width_slope=1.25, length_slope=-2.144),
    "pair_input": Point(gm_over_id=14.71, vgs=0.5486, width_slope=1.003, length_slope=1.743),
    "pair_input_ringed": Point(gm_over_id=14.71, vgs=0.5486, width_slope=1.003, length_slope=1.743),
    "mirror_equal": Point(gm_over_id=17.99, vgs=0.3309, width_slope=1.204, length_slope=-0.2006),
    "mirror_ratio": Point(gm_over_id=11.71, vgs=0.4976, width_slope=0.9564, length_slope=0.6819),
}


@dataclass(frozen=True)
class Matched:
    """A matched MOS example finger by finger, as the extraction splits it. Sizes in m."""
    kind: str
    finger_width: float
    length: float
    fingers_a: int
    fingers_b: int


# examples

def mos_example(name, names):
    if name not in names:
        raise ValueError(f"{name!r} is not one of {', '.join(names)}")
    options = matched.EXAMPLES[name]
    if name in PAIRS:
        fingers_a = fingers_b = options["fingers"]
    else:
        count_a, count_b = matched.mirror_counts(options["units"], options["ratio"])
        fingers_a, fingers_b = 2 * count_a, 2 * count_b
    return Matched(options["kind"], options["finger_width"] * 1e-6, options["length"] * 1e-6, fingers_a, fingers_b)


def finger_current(name):
    """Drain current of one finger of side A at the example's bias."""
    if name in PAIRS:
        example = mos_example(name, PAIRS)
        return offset.BIASES[name].tail / 2 / example.fingers_a
    example = mos_example(name, MIRRORS)
    return MIRROR_DENSITY * example.finger_width


def mirror_current(name):
    """The current fed into the mirror's diode, side A."""
    return finger_current(name) * mos_example(name, MIRRORS).fingers_a


def checked_point(point):
    if not isinstance(point, Point):
        raise ValueError(f"{point!r} is not a Point")
    for item in fields(point):
        value = getattr(point, item.name)
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"{item.name} = {value!r} is not a finite number")
    if not point.gm_over_id > 0:
        raise ValueError(f"gm_over_id = {point.gm_over_id!r} must be positive")
    return point


def point_of(name, point):
    if point is None:
        if name not in POINTS:
            raise ValueError(f"no operating point of {name} is stored")
        point = POINTS[name]
    return checked_point(point)


# hand figures

# The L term takes the kit's own slope of I_D on the drawn L at the finger's bias rather than the square law's 1/L,
# because V_T moves with L at 0.13 um, and for the nmos the reverse short-channel effect turns the slope negative.
# Mobility is taken at full weight, which reads a little high under velocity saturation.
def finger_sigma(example, point):
    """Relative sigma of one finger's drain current at fixed terminal voltages, from the kit's four draws."""
    kit = MOS_KIT[example.kind]
    area = example.finger_width * example.length * 1e12
    return math.sqrt((point.gm_over_id * kit["vt"]) ** 2 / area
                     + kit["mobility"] ** 2 / area
                     + (point.width_slope * kit["width"] / example.finger_width) ** 2
                     + (point.length_slope * kit["length"] / example.length) ** 2)


def pair_offset_sigma(name, point=None):
    """Sigma of the pair's input offset in V at its offset.BIASES point."""
    example = mos_example(name, PAIRS)
    point = point_of(name, point)
    return finger_sigma(example, point) / point.gm_over_id * math.sqrt(1 / example.fingers_a + 1 / example.fingers_b)


def mirror_ratio_sigma(name, point=None):
    """Relative sigma of I_B/I_A with the gate shared and both drains near the diode's voltage."""
    example = mos_example(name, MIRRORS)
    return finger_sigma(example, point_of(name, point)) * math.sqrt(1 / example.fingers_a + 1 / example.fingers_b)


def array_ratio_sigma(name):
    """Relative sigma of the ratio of two matched groups of the array, by the kit's area term."""
    if name not in ARRAYS:
        raise ValueError(f"{name!r} is not one of {', '.join(ARRAYS)}")
    options = capacitor_array.EXAMPLES[name]
    unit = CMIM_AREA / options["unit_side"]
    return unit * math.sqrt(2 / options["units"])


def hand_sigma(name):
    if name in PAIRS:
        return pair_offset_sigma(name)
    if name in MIRRORS:
        return mirror_ratio_sigma(name)
    return array_ratio_sigma(name)


# kit constants

MOS_PARAMETER = re.compile(r"^\s*\.param\s+sg13g2_lv_(nmos|pmos)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)\s*$",
                           re.IGNORECASE | re.MULTILINE)
MOS_NAMES = {"delvto": "vt", "factuo": "mobility", "dw": "width", "dl": "length"}
MOS_AREA_FORM = "_delvto_mm/sqrt(m*l*w*1e12)"
CMIM_DRAW = re.compile(r"cap_carea_mm\s*=\s*'agauss\(1,\s*(\S+?),")
CMIM_SCALE = "scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'"
RPPD_MODEL = re.compile(r"^\.model\s+res_rppd\b(.*?)^(?=[.*]|\s*$)", re.IGNORECASE | re.MULTILINE | re.DOTALL)
SHEET = re.compile(r"smm_rsh\s*=\s*(\S+)", re.IGNORECASE)


def read_kit(folder):
    """The mismatch constants as the kit's ngspice model files give them, in the form of MOS_KIT, RPPD_SHEET and
    CMIM_AREA."""
    folder = Path(folder)

    def text(name):
        path = folder / name
        if not path.is_file():
            raise FileNotFoundError(f"no kit model file {path}")
        return path.read_text()

    def number(value, where):
        try:
            return float(value)
        except ValueError:
            raise ValueError(f"{where}: {value!r} is not a number") from None

    mos = {"nmos": {}, "pmos": {}}
    for kind, name, value in MOS_PARAMETER.findall(text("sg13g2_moslv_mismatch.lib")):
        mos[kind.lower()][MOS_NAMES[name.lower()]] = number(value, f"sg13g2_lv_{kind}_{name}_mm")
    for kind, values in mos.items():
        if sorted(values) != sorted(MOS_NAMES.values()):
            raise ValueError(f"sg13g2_moslv_mismatch.lib gives {sorted(values)} for {kind}, not all four terms")
    models = text("sg13g2_moslv_mod_mismatch.lib").replace(" ", "")
    for kind in mos:
        if f"sg13g2_lv_{kind}{MOS_AREA_FORM}" not in models:
            raise ValueError(f"sg13g2_moslv_mod_mismatch.lib no longer scales {kind} V_T by the instance area")

    capacitors = text("capacitors_mod_mismatch.lib")
    draws = set(CMIM_DRAW.findall(capacitors))
    if len(draws) != 1 or CMIM_SCALE not in capacitors:
        raise ValueError("capacitors_mod_mismatch.lib has no single area draw of cap_cmim scaled by its area")

    model = RPPD_MODEL.search(text("resistors_mod_mismatch.lib"))
    sheets = SHEET.findall(model.group(1)) if model else []
    if len(sheets) != 1:
        raise ValueError("resistors_mod_mismatch.lib has no single smm_rsh in .model res_rppd")
    return {"mos": mos, "rppd_sheet": number(sheets[0], "smm_rsh") / 100,
            "cmim_area": number(draws.pop(), "cap_carea_mm")}


# operating points

def finger_bias(name, example, vdd):
    """Terminals of one finger for process.bias_point: fixed voltages or a tie, the swept one and its range."""
    rail = 0.0 if example.kind == "nmos" else vdd
    if name in PAIRS:
        bias = offset.BIASES[name]
        low, high = (0.0, bias.gate) if example.kind == "nmos" else (bias.gate, vdd)
        return {"d": bias.drain, "g": bias.gate, "s": rail, "b": rail}, "s", low, high
    low, high = (0.1, vdd) if example.kind == "nmos" else (0.0, vdd - 0.1)
    return {"d": "g", "g": 0.0, "s": rail, "b": rail}, "g", low, high


def slope_deck(example, voltages):
    """Five copies of the finger at the same terminal voltages: as drawn, and L and W one kit sigma either way."""
    kit = MOS_KIT[example.kind]
    setting = process.corner(CORNER)
    sizes = {"nominal": (example.finger_width, example.length),
             "long": (example.finger_width, example.length + kit["length"]),
             "short": (example.finger_width, example.length - kit["length"]),
             "wide": (example.finger_width + kit["width"], example.length),
             "narrow": (example.finger_width - kit["width"], example.length)}
    lines = [f"{example.kind} finger slopes", f".lib cornerMOSlv.lib mos_{setting.process}",
             f".temp {setting.temperature:g}"]
    lines += [f"v{terminal} {terminal} 0 {voltages[terminal]:.9g}" for terminal in "gsb"]
    for key, (width, length) in sizes.items():
        lines.append(f"v{key} d_{key} 0 {voltages['d']:.9g}")
        lines.append(f"x{key} d_{key} g s b {offset.MODELS[example.kind]} w={width:.9g} l={length:.9g} ng=1")
    names = [f"id_{key}" for key in sizes]
    steps = ["op", *(f"let id_{key} = abs(i(v{key}))" for key in sizes)]
    return "\n".join(lines) + "\n" + process.control(steps, names), names


def operating_point(name, folder):
    example = mos_example(name, PAIRS + MIRRORS)
    current = finger_current(name)
    vdd = process.corner(CORNER).vdd
    nodes, swept, low, high = finger_bias(name, example, vdd)
    role = process.Role(example.kind, example.finger_width, example.length, 1, current)
    value, point = process.bias_point(CORNER, role, nodes, swept, low, high, Path(folder) / "bias")

    voltages = {terminal: value if terminal == swept else node for terminal, node in nodes.items()}
    voltages = {terminal: voltages[node] if isinstance(node, str) else node for terminal, node in voltages.items()}
    deck, names = slope_deck(example, voltages)
    currents = process.run_ngspice(deck, Path(folder) / "slopes", names)
    kit = MOS_KIT[example.kind]
    nominal = currents["id_nominal"]
    width_slope = (currents["id_wide"] - currents["id_narrow"]) / nominal * example.finger_width / (2 * kit["width"])
    length_slope = (currents["id_short"] - currents["id_long"]) / nominal * example.length / (2 * kit["length"])
    return Point(gm_over_id=point.gm / current, vgs=point.vgs, width_slope=width_slope, length_slope=length_slope)


def points_source(points):
    lines = ["POINTS = {"]
    for name, point in points.items():
        parts = ", ".join(f"{item.name}={getattr(point, item.name):.4g}" for item in fields(point))
        lines.append(f'    "{name}": Point({parts}),')
    lines.append("}")
    return "\n".join(lines)


# table

def hand_table():
    lines = []
    for name in PAIRS:
        lines.append(f"{name:<20}offset sigma   {pair_offset_sigma(name) * 1e6:8.4g} uV")
    for name in MIRRORS:
        lines.append(f"{name:<20}I_B/I_A sigma  {mirror_ratio_sigma(name) * 100:8.4g} %")
    for name in ARRAYS:
        lines.append(f"{name:<20}C_B/C_A sigma  {array_ratio_sigma(name) * 100:8.4g} %")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m birch_lattice.primitives.mismatch",
                                     description="mismatch of the matched examples by hand, or their fingers' "
                                                 "operating points from the kit for POINTS")
    parser.add_argument("what", nargs="?", choices=("hand", "points"), default="hand")
    options = parser.parse_args(arguments)
    if options.what == "points":
        with tempfile.TemporaryDirectory(prefix="mismatch_points_") as scratch:
            print(points_source({name: operating_point(name, Path(scratch) / name) for name in PAIRS + MIRRORS}))
    else:
        print(hand_table())
    return 0


if __name__ == "__main__":
    sys.exit(main())

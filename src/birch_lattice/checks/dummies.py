import argparse
import re
import sys
from collections import Counter
from pathlib import Path

from birch_lattice.checks import centroid
from birch_lattice.checks.rppd_body import INSTANCE, NET, PARAMETER

MODEL = "cap_cmim"
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
SCALES = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# areas are compared to 0.0001 um2, far below one grid step of a unit side
DIGITS = 4


class Undecided(Exception):
    pass


def metres(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALES[suffix]


def read_netlist(path):
    """Subcircuit name and the (net, area in um2) of every cap_cmim whose two plates share a net."""
    path = Path(path)
    if not path.is_file():
        raise Undecided(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Undecided(f"{path}: cannot read it ({error})") from None

    name, ended, dummies = None, False, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and name is None and len(words) > 1 and NET.match(words[1]):
            name = words[1]
        elif keyword == ".ends" and name is not None and not ended and words[1:] in ([], [name]):
            ended = True
        elif name is None or ended:
            raise Undecided(f"{path}:{number}: line outside the one .subckt: {line.strip()!r}")
        else:
            try:
                found = read_instance(words)
            except ValueError as error:
                raise Undecided(f"{path}:{number}: cannot read {line.strip()!r}, {error}") from None
            if found and found[0].upper() == found[1].upper():
                dummies.append((found[0], found[2]))
    if name is None or not ended:
        raise Undecided(f"{path}: no .subckt with its .ends")
    return name, dummies


def read_instance(words):
    """(top, bottom, area in um2) of a cap_cmim line, None for another device."""
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    name, nets, model, parameters = words[0], words[1:split - 1], words[split - 1], words[split:]
    if split < 3 or not INSTANCE.match(name) or not INSTANCE.match(model) or not all(NET.match(net) for net in nets):
        raise ValueError("it is not an instance name, nets and a model")
    if not all(PARAMETER.match(word) for word in parameters):
        raise ValueError("a parameter is not name=value")
    if model.lower() != MODEL:
        return None
    if len(nets) != 2:
        raise ValueError(f"a cap_cmim takes two nets, not {len(nets)}")
    values = dict(word.lower().split("=", 1) for word in parameters)
    if "w" not in values or "l" not in values:
        raise ValueError("a cap_cmim needs w and l")
    area = metres(values["w"]) * metres(values["l"]) * 1e12
    if area <= 0:
        raise ValueError(f"w and l give an area of {area:g} um2")
    return nets[0], nets[1], area


def layout_dummies(gds, name):
    """(net, area in um2) of every MIM unit in the layout whose two plates share a net."""
    try:
        found = centroid.devices(gds, name)
    except centroid.Undecided as error:
        raise Undecided(str(error)) from None
    return [(device.nets[0], device.area) for device in found
            if device.kind == "mim" and device.group == centroid.DUMMY]


def tally(dummies):
    return Counter((net.upper(), round(area, DIGITS)) for net, area in dummies)


def compare(gds, spice):
    """Report lines for one cell and whether its dummy units in the layout are those of its netlist."""
    try:
        name, written = read_netlist(spice)
        drawn = layout_dummies(gds, name)
    except Undecided as error:
        return [f"{gds}: undecided: {error}"], False
    if not written and not drawn:
        return [f"{name}: undecided: no dummy cap_cmim in the layout or the netlist"], False

    layout, netlist = tally(drawn), tally(written)
    report = [f"{name}: {len(drawn)} dummy units in the layout, {len(written)} in the netlist"]
    for net, area in sorted(set(layout) | set(netlist)):
        if layout[(net, area)] != netlist[(net, area)]:
            report.append(f"{name}: FAIL {layout[(net, area)]} dummy units of {area:g} um2 on {net} in the layout "
                          f"and {netlist[(net, area)]} in the netlist")
    passed = layout == netlist
    report[0] += ": ok" if passed else ": FAIL"
    return report, passed


def main(arguments=None):
    parser = argparse.ArgumentParser(description="compare the dummy cap_cmim units of each layout with its netlist")
    parser.add_argument("files", nargs="+", metavar="GDS SPICE", help="a cell's GDS and its netlist, in pairs")
    files = parser.parse_args(arguments).files
    if len(files) % 2:
        parser.error("the files must come in pairs of GDS and netlist")

    passed = True
    for gds, spice in zip(files[::2], files[1::2]):
        report, cell_passed = compare(Path(gds), Path(spice))
        print("\n".join(report))
        passed = passed and cell_passed
    print("dummy check " + ("passed" if passed else "FAILED"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

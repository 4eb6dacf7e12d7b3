import argparse
import sys
from collections import Counter
from pathlib import Path

from birch_lattice.checks import centroid
from birch_lattice.checks.spice import Undecided, instance_words, read_subckt
from birch_lattice.checks.spice import value as metres

MODEL = "cap_cmim"

# areas are compared to 0.0001 um2, far below one grid step of a unit side
DIGITS = 4


def read_netlist(path):
    """Subcircuit name and the (net, area in um2) of every cap_cmim whose two plates share a net."""
    name, capacitors = read_subckt(path, read_instance)
    return name, [(top, area) for top, bottom, area in capacitors if top.upper() == bottom.upper()]


def read_instance(words):
    """(top, bottom, area in um2) of a cap_cmim line, None for another device."""
    _, nets, model, parameters = instance_words(words)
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

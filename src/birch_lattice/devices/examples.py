import argparse
from pathlib import Path

import gdstk

from birch_lattice import netlist, tech
from birch_lattice.devices import cmim, mos, rppd, tap
from birch_lattice.layout import part_name, pin, renamed, write_gds
from birch_lattice.netlist import Subckt

PORTS = ["D", "G", "S", "B"]

# one cell for each option of the generator, signed off alone, and three lengths of an odd
# number of grid steps, where the centre of a dummy head or a single-finger strap is off the grid
EXAMPLES = {
    "mos_nmos_top": dict(kind="nmos", width=1.0, length=0.13, fingers=4, gate="top", dummies=False),
    "mos_nmos_both": dict(kind="nmos", width=0.6, length=0.2, fingers=2, gate="both", dummies=False),
    "mos_nmos_dummies": dict(kind="nmos", width=0.5, length=0.5, fingers=3, gate="top", dummies=True),
    "mos_pmos_top": dict(kind="pmos", width=2.0, length=0.13, fingers=1, gate="top", dummies=False),
    "mos_pmos_dummies": dict(kind="pmos", width=0.3, length=0.13, fingers=2, gate="top", dummies=True),
    "mos_nmos_dummies_odd_length": dict(kind="nmos", width=7.385, length=0.165, fingers=6, gate="top", dummies=True),
    "mos_pmos_dummies_odd_length": dict(kind="pmos", width=6.71, length=0.655, fingers=7, gate="top", dummies=True),
    "mos_nmos_both_single": dict(kind="nmos", width=1.0, length=0.135, fingers=1, gate="both", dummies=False),
}

RPPD_PORTS = ["A", "B", "VSS"]

# the smallest rppd, a wide short one, a long one, and one of an odd number of grid steps each way
RPPD_EXAMPLES = {
    "rppd_minimum": dict(width=0.5, length=0.5),
    "rppd_wide": dict(width=2.0, length=1.5),
    "rppd_long": dict(width=1.0, length=20.0),
    "rppd_odd": dict(width=0.735, length=3.365),
}

CMIM_PORTS = ["TOP", "BOTTOM"]

# the smallest area, a narrow long one, the largest area, and one of an odd number of grid steps each way
CMIM_EXAMPLES = {
    "cmim_minimum": dict(width=1.14, length=1.145),
    "cmim_long": dict(width=1.2, length=70.0),
    "cmim_largest": dict(width=75.0, length=75.0),
    "cmim_odd": dict(width=7.385, length=13.005),
}


def pinned(name, device):
    """A top cell holding the device, with a pin on each of its ports."""
    top = gdstk.Cell(name)
    top.add(gdstk.Reference(device.cell))
    for net, (metal, box) in device.ports.items():
        pin(top, net, metal, box)
    return top


def example(name, kind, width, length, fingers, gate, dummies):
    device = mos.mos(part_name(name, "device"), kind, width, length, fingers, gate=gate, dummies=dummies)
    top = pinned(name, device)

    subckt = Subckt(name, PORTS)
    subckt.add(mos.instance_line("XM1", kind, "D", "G", "S", "B", width, length, fingers))
    if dummies:
        for line in mos.dummy_lines("XMD", kind, "D", "S", "B", width, length, fingers):
            subckt.add(line)
    return top, subckt


def rppd_example(name, width, length):
    device = rppd.rppd("device", width, length)
    renamed(device.cell, part_name(name, "device"))
    top = pinned(name, device)

    # the resistor's third terminal is the substrate, so a ptap row below it carries VSS
    marker = max(tech.PSD_ENCLOSE_RPPD, tech.EXTBLOCK_ENCLOSE_RPPD)
    tie_top = -rppd.tie_clearance()
    x0, _, x1, _ = device.bbox()
    _, bar = tap.row(top, "ptap", x0 + marker, x1 - marker, tie_top)
    pin(top, "VSS", "Metal1", bar)

    subckt = Subckt(name, RPPD_PORTS)
    subckt.add(rppd.instance_line("XR1", "A", "B", "VSS", width, length))
    return top, subckt


def cmim_example(name, width, length):
    device = cmim.cmim("device", width, length)
    renamed(device.cell, part_name(name, "device"))
    top = pinned(name, device)
    subckt = Subckt(name, CMIM_PORTS)
    subckt.add(cmim.instance_line("XC1", "TOP", "BOTTOM", width, length))
    return top, subckt


def build(out="build"):
    out = Path(out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "netlists").mkdir(parents=True, exist_ok=True)
    for name, options in EXAMPLES.items():
        top, subckt = example(name, **options)
        write_gds(out / "gds" / f"{name}.gds", top)
        netlist.write(out / "netlists" / f"{name}.spice", [subckt], f"{name}, written by birch_lattice.devices.examples")
    for maker, sizes in ((rppd_example, RPPD_EXAMPLES), (cmim_example, CMIM_EXAMPLES)):
        for name, size in sizes.items():
            top, subckt = maker(name, **size)
            write_gds(out / "gds" / f"{name}.gds", top)
            netlist.write(out / "netlists" / f"{name}.spice", [subckt], f"{name}, written by birch_lattice.devices.examples")


def main():
    parser = argparse.ArgumentParser(description="build the example cells of the MOS, rppd and cap_cmim generators")
    parser.add_argument("--out", default="build")
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()

from dataclasses import dataclass, field

import gdstk

from birch_lattice import tech
from birch_lattice.devices import mos
from birch_lattice.layout import offset, pin, rect
from birch_lattice.netlist import Subckt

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

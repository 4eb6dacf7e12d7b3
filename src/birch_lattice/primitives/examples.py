import argparse
from pathlib import Path

from birch_lattice import netlist
from birch_lattice.layout import write_gds
from birch_lattice.primitives import capacitor_array, guard_ring, matched, route_equal

MODULES = (matched, capacitor_array, guard_ring, route_equal)


def names():
    return [name for module in MODULES for name in module.EXAMPLES]


def build(out="build"):
    out = Path(out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "netlists").mkdir(parents=True, exist_ok=True)
    for module in MODULES:
        for name in module.EXAMPLES:
            cell = module.example(name)
            write_gds(out / "gds" / f"{name}.gds", cell.layout)
            netlist.write(out / "netlists" / f"{name}.spice", [cell.netlist],
                          f"{name}, written by birch_lattice.primitives.examples")


def main():
    parser = argparse.ArgumentParser(description="build the example cells of the matched primitives")
    parser.add_argument("--out", default="build")
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()

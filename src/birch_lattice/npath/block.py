import argparse
from pathlib import Path

from birch_lattice import netlist, tech
from birch_lattice.layout import write_gds
from birch_lattice.npath import benches, cells, hand, process


def build(f_lo, gm, c_b, r_b, out="build"):
    """Netlists, benches and layout of every cell of the filter drawn so far."""
    for name, value in (("f_lo", f_lo), ("gm", gm), ("c_b", c_b), ("r_b", r_b)):
        if not isinstance(value, (int, float)) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value!r}")
    out = Path(out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "netlists").mkdir(parents=True, exist_ok=True)

    switch = hand.switch.size_switch()
    bank = cells.switch_bank(tech.snap(switch.finger_width * 1e6), tech.snap(switch.length * 1e6), switch.fingers)
    write_gds(out / "gds" / "switch_bank.gds", bank.layout)
    netlist.write(out / "netlists" / "switch_bank.spice", [bank.netlist],
                  "switch_bank, written by birch_lattice.npath.block")

    gm = hand.gm_cell.size_gm_cell(gm)
    gm_layout = cells.gm_cell(tech.snap(gm.rppd_width * 1e6), tech.snap(gm.rppd_length * 1e6))
    bias = cells.bias()
    for name, cell in (("gm_cell", gm_layout), ("bias", bias)):
        write_gds(out / "gds" / f"{name}.gds", cell.layout)
        netlist.write(out / "netlists" / f"{name}.spice", [cell.netlist], f"{name}, written by birch_lattice.npath.block")

    bench_folder = out / "npath_filter" / "benches"
    benches.write_switch_benches(bench_folder, f_lo, c_b)
    benches.write_gm_bench(bench_folder, f_lo, r_b, process.ROLES, process.BIAS_CURRENT)
    return {"switch_bank": bank, "gm_cell": gm_layout, "bias": bias}


def main():
    parser = argparse.ArgumentParser(description="build the N-path filter's views")
    parser.add_argument("--out", default="build")
    parser.add_argument("--f-lo", type=float, default=hand.switch.F_LO)
    parser.add_argument("--gm", type=float, default=hand.filter.DESIGN.g_m)
    parser.add_argument("--c-b", type=float, default=hand.filter.DESIGN.c_b)
    parser.add_argument("--r-b", type=float, default=hand.filter.DESIGN.r_b)
    arguments = parser.parse_args()
    build(arguments.f_lo, arguments.gm, arguments.c_b, arguments.r_b, arguments.out)


if __name__ == "__main__":
    main()

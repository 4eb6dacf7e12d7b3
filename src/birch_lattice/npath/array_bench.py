import argparse
import json
import os
import re
import sys
from pathlib import Path

from birch_lattice.npath import benches, process


def expected_figures():
    names = []
    for figure, unit in (("r", "ohm"), ("c", "ff")):
        names += [f"{figure}_{node}_{unit}" for node in benches.ARRAY_NODES]
        names += [f"{figure}_pair_spread_pct", f"{figure}_spread_pct"]
    return names


def subckt_lines(text, name):
    match = re.search(rf"(?ms)^\.subckt {name}\b[^\n]*\n(.*?)^\.ends", text)
    if match is None:
        raise ValueError(f"the netlist holds no subcircuit {name}")
    return [line.split() for line in match[1].splitlines() if line.strip() and not line.startswith("*")]


def resistor_count(text, width, length):
    """R_B in the extracted rb_array: rppd with the drawn w and l whose two ends are apart."""
    count = 0
    for words in subckt_lines(text, "rb_array"):
        if "rppd" not in words:
            continue
        model = words.index("rppd")
        sizes = dict(word.lower().split("=", 1) for word in words[model + 1:] if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise ValueError(f"an rppd without w or l in rb_array: {' '.join(words)}")
        drawn = all(abs(float(sizes[key].removesuffix("u")) - value) < 1e-6
                    for key, value in (("w", width), ("l", length)))
        if drawn and words[1] != words[2]:
            count += 1
    return count


def deck(header, netlist, body):
    """The bench's own lines under a title, after the corner's header and the extracted cells."""
    lines = body.splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def run(plan_path, environment):
    """Run the arrays bench in SIGNOFF_DIR on the cells that signoff extracted; return the figures."""
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environment.get(key):
            raise RuntimeError(f"{key} is not set; signoff runs this bench")
    plan_path = Path(plan_path)
    plan = json.loads(plan_path.read_text())
    folder = Path(environment["SIGNOFF_DIR"])
    netlist = Path(environment["SIGNOFF_NETLIST"])
    body = (plan_path.parent / plan["deck"]).read_text()

    deck_text = deck(environment["SIGNOFF_HEADER"], netlist, body)
    figures = process.run_ngspice(deck_text, folder, expected_figures())
    figures["r_b_devices"] = resistor_count(netlist.read_text(), plan["r_b_width"], plan["r_b_length"])
    return figures


def main():
    parser = argparse.ArgumentParser(description="run the arrays bench on signoff's extracted cb_array and rb_array")
    parser.add_argument("plan", help="arrays.json, which build() writes beside arrays.sp")
    arguments = parser.parse_args()
    try:
        figures = run(arguments.plan, os.environ)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

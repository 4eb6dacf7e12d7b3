import math
import re

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_.]*$")
SUFFIXES = ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""), (1e3, "k"), (1e6, "meg"), (1e9, "g"))


def spice_number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"not a number: {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {value!r}")
    if value == 0:
        return "0"
    if isinstance(value, int):
        return str(value)
    magnitude = abs(value)
    scale, suffix = SUFFIXES[0]
    for candidate, candidate_suffix in SUFFIXES:
        if magnitude >= candidate * 0.9999999:
            scale, suffix = candidate, candidate_suffix
    text = f"{value / scale:.6g}"
    return text + suffix


def check_name(name):
    if not isinstance(name, str) or not NAME.match(name):
        raise ValueError(f"bad SPICE name: {name!r}")
    return name


class Subckt:
    def __init__(self, name, ports):
        self.name = check_name(name)
        self.ports = [check_name(port) for port in ports]
        if len(set(port.upper() for port in self.ports)) != len(self.ports):
            raise ValueError(f"repeated port in {name}: {self.ports}")
        self.lines = []
        self.instance_names = set()

    def add(self, line):
        """One instance line written elsewhere, such as a device generator's."""
        name = check_name(line.split()[0]) if line.strip() else ""
        if not name:
            raise ValueError(f"empty instance line in {self.name}")
        if name.upper() in self.instance_names:
            raise ValueError(f"repeated instance {name} in {self.name}")
        self.instance_names.add(name.upper())
        self.lines.append(line)

    def instance(self, name, nets, model, **params):
        words = [check_name(name)] + [check_name(net) for net in nets] + [check_name(model)]
        words += [f"{key}={spice_number(value)}" for key, value in params.items()]
        self.add(" ".join(words))

    def subckt(self, name, nets, cell):
        if not name.upper().startswith("X"):
            raise ValueError(f"subcircuit instance {name} must start with X")
        if len(nets) != len(cell.ports):
            raise ValueError(f"{name}: {len(nets)} nets for {len(cell.ports)} ports of {cell.name}")
        self.instance(name, nets, cell.name)

    def text(self):
        body = [f".subckt {self.name} {' '.join(self.ports)}"]
        body += self.lines
        body.append(f".ends {self.name}")
        return "\n".join(body) + "\n"

    def __str__(self):
        return self.text()


def write(path, subckts, title):
    names = [subckt.name for subckt in subckts]
    if len(set(names)) != len(names):
        raise ValueError(f"repeated subcircuit in {path}: {names}")
    text = f"* {title}\n" + "".join(subckt.text() for subckt in subckts)
    with open(path, "w") as handle:
        handle.write(text)
    return text

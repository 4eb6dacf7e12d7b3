import argparse
import re
import sys
from pathlib import Path

from birch_lattice.netlist import spice_number

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)", re.I)


def value(word, where):
    match = NUMBER.fullmatch(word)
    if not match:
        raise ValueError(f"{where}: {word!r} is not a number")
    return float(match[1]) * SCALES[match[2].lower()]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ValueError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def mos_device(line):
    """(name, drain, gate, source, body, model, parameters) of a kit MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "Xx" or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals or not key:
            raise ValueError(f"{words[0]}: {word!r} is not a parameter")
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"{words[0]} has no {key}")
        value(parameters[key], words[0])
    return words[0], *words[1:5], words[5], parameters


def merge_parallel(text):
    """The netlist with the parallel fingers of each MOS device written as one instance with m copies.

    Fingers merge when they share model, gate, body, drain and source (in either
    order), length, width and finger count. The copy takes the mean of their
    areas and perimeters, those of a finger turned round swapped first, so every
    junction and every term that the kit's model sets for each instance stays as
    it was. Every other line is kept as it is.
    """
    lines = joined_lines(text)
    groups = {}
    order = []
    for index, line in enumerate(lines):
        device = mos_device(line)
        if device is None:
            order.append(index)
            continue
        name, drain, gate, source, body, model, parameters = device
        if value(parameters.get("m", "1"), name) != 1:
            raise ValueError(f"{name} has m = {parameters['m']}; a multiplied device is not merged")
        others = tuple(sorted((key, text) for key, text in parameters.items() if key not in (*SUMMED, "m")))
        key = (model, gate, body, frozenset((drain, source)), others, frozenset(parameters) & frozenset(SUMMED))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "body": body, "model": model,
                           "others": others, "copies": 0, "sums": {part: 0.0 for part in SUMMED}, "given": set()}
            order.append(key)
        group = groups[key]
        group["copies"] += 1
        turned = drain != group["drain"]
        for part in SUMMED:
            if part in parameters:
                group["sums"][SWAPPED[part] if turned else part] += value(parameters[part], name)
                group["given"].add(SWAPPED[part] if turned else part)

    out = []
    for entry in order:
        if not isinstance(entry, tuple):
            out.append(lines[entry])
            continue
        group = groups[entry]
        copies = group["copies"]
        words = [group["name"], group["drain"], group["gate"], group["source"], group["body"], group["model"]]
        words += [f"{key}={text}" for key, text in group["others"]]
        words += [f"{part}={spice_number(group['sums'][part] / copies)}" for part in SUMMED if part in group["given"]]
        if copies > 1:
            words.append(f"m={copies}")
        out.append(" ".join(words))
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("extracted")
    parser.add_argument("merged")
    arguments = parser.parse_args()
    source = Path(arguments.extracted)
    if not source.is_file():
        parser.error(f"no extracted netlist at {source}")
    try:
        text = merge_parallel(source.read_text())
    except ValueError as error:
        parser.error(f"{source}: {error}")
    target = Path(arguments.merged)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* parallel fingers merged by birch_lattice.extraction from {source}\n{text}")
    print(f"merged {source} into {target}", file=sys.stderr)


if __name__ == "__main__":
    main()

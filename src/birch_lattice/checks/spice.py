import re
from pathlib import Path

INSTANCE = re.compile(r"^[A-Za-z][\w.]*$")
NET = re.compile(r"^[\w.$#:<>\[\]/-]+$")
PARAMETER = re.compile(r"^[A-Za-z_]\w*=[^=\s]+$")
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
SCALES = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class Undecided(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise Undecided(f"{path}: no such file")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Undecided(f"{path}: cannot read it ({error})") from None


def read_subckt(path, read):
    """Subcircuit name and what `read` returns for each instance line of a one-subcircuit netlist, Nones left out.

    `read` takes the line's words and raises ValueError for a line that it cannot read.
    """
    path = Path(path)
    text = read_text(path)

    name, ended, found = None, False, []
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
                instance = read(words)
            except ValueError as error:
                raise Undecided(f"{path}:{number}: cannot read {line.strip()!r}, {error}") from None
            if instance is not None:
                found.append(instance)
    if name is None or not ended:
        raise Undecided(f"{path}: no .subckt with its .ends")
    return name, found


def instance_words(words):
    """Name, nets, model and name=value parameters of one instance line."""
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    name, nets, model, parameters = words[0], words[1:split - 1], words[split - 1], words[split:]
    if split < 3 or not INSTANCE.match(name) or not INSTANCE.match(model) or not all(NET.match(net) for net in nets):
        raise ValueError("it is not an instance name, nets and a model")
    if not all(PARAMETER.match(word) for word in parameters):
        raise ValueError("a parameter is not name=value")
    return name, nets, model, parameters


def value(text):
    """A SPICE number with its scale suffix, in SI units."""
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALES[suffix]

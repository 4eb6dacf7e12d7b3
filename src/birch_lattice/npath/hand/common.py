import math
import numbers
from dataclasses import dataclass

from birch_lattice import tech

GRID = tech.GRID * 1e-6


@dataclass(frozen=True)
class Row:
    quantity: str
    value: float
    unit: str
    equation: str
    margin: str = ""


def positive(name, value):
    """A finite positive real number as a float; bools, strings, NaN and infinities are refused."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a real number, got {type(value).__name__} {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return float(value)


PREFIXES = [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "µ"), (1e-3, "m"), (1.0, ""), (1e3, "k"), (1e6, "M"),
            (1e9, "G")]
UNPREFIXED = ("", "dB", "%")


def engineering(value, unit):
    if unit == "µm²":
        return f"{value:,.0f} {unit}"
    if unit in UNPREFIXED or value == 0:
        return f"{value:.3g} {unit}".strip()
    scale, prefix = PREFIXES[0]
    for candidate, symbol in PREFIXES:
        if abs(value) >= candidate * 0.9995:
            scale, prefix = candidate, symbol
    return f"{value / scale:.3g} {prefix}{unit}"

import math
import numbers
from dataclasses import dataclass
from decimal import ROUND_CEILING, ROUND_FLOOR, ROUND_HALF_EVEN, Decimal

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


def significant(value, digits, rounding=ROUND_HALF_EVEN):
    """The float rounded to `digits` significant digits, as a Decimal.

    The rounding starts from the shortest decimal that reads back as the float,
    because 3.94e-3 lies a little below 0.00394 in binary and would be floored to 3.93.
    """
    shortest = Decimal(repr(float(value)))
    return shortest.quantize(Decimal(1).scaleb(shortest.adjusted() - digits + 1), rounding=rounding)


def engineering_digits(value, unit, digits=3, rounding=ROUND_HALF_EVEN, zeros=True):
    """Like engineering(), with `digits` significant digits, their trailing zeros kept unless zeros is false."""
    rounded = significant(value, digits, rounding)
    power = min(max(rounded.adjusted() // 3, -5), 3)
    mantissa = rounded.scaleb(-3 * power)
    text = f"{mantissa:.{max(digits - 1 - mantissa.adjusted(), 0)}f}"
    if not zeros and "." in text:
        text = text.rstrip("0").rstrip(".")
    return f"{text} {PREFIXES[power + 5][1]}{unit}"


def apart(value, end, unit):
    """A value and the end of a range that it passed, in the fewest digits, from 3, that tell them apart."""
    digits = 3
    while value != end and digits < 17 and len({engineering_digits(each, unit, digits) for each in (value, end)}) == 1:
        digits += 1
    return engineering_digits(value, unit, digits, zeros=False), engineering_digits(end, unit, digits)


def inward(low, high, unit, digits=3):
    """The ends of a range rounded inward, so that each printed end lies inside it."""
    return engineering_digits(low, unit, digits, ROUND_CEILING), engineering_digits(high, unit, digits, ROUND_FLOOR)

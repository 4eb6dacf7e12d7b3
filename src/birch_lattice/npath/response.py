import math
import numbers

import numpy as np

HALF_POWER_DB = 10 * math.log10(2)
MIN_SAMPLES = 5
MIN_FIT_SAMPLES = 3

# A slope this small next to the samples of 1/H means the fit found no pole.
SLOPE_FLOOR = 1e-9


# input checks

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite real number, got {value!r}")
    return float(value)


def _array(name, values, kinds):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not an array of numbers: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.dtype.kind not in kinds:
        raise ValueError(f"{name} must hold numbers, got dtype {array.dtype}")
    bad = np.flatnonzero(~np.isfinite(array))
    if len(bad):
        raise ValueError(f"{name} is not finite at index {bad[0]}")
    return array


def _samples(offsets, response):
    offsets = _array("offsets", offsets, "iuf").astype(float)
    response = _array("response", response, "iufc").astype(complex)
    if len(offsets) != len(response):
        raise ValueError(f"{len(offsets)} offsets but {len(response)} response samples")
    if len(offsets) < MIN_SAMPLES:
        raise ValueError(f"at least {MIN_SAMPLES} samples are needed, got {len(offsets)}")
    steps = np.diff(offsets)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0])
        raise ValueError(f"offsets must rise strictly, but {offsets[index + 1]:.6g} Hz follows {offsets[index]:.6g} Hz")

    # a zero sample has no level in dB, so it cannot be interpolated
    zeros = np.flatnonzero(response == 0)
    if len(zeros):
        raise ValueError(f"the response is zero at {offsets[zeros[0]]:.6g} Hz")
    return offsets, response


def _levels(response):
    return 20 * np.log10(np.abs(response))


# band edges

def _crossing(offsets, levels, inside, outside, target):
    fraction = (levels[inside] - target) / (levels[inside] - levels[outside])
    return offsets[inside] + fraction * (offsets[outside] - offsets[inside])


def _passband(offsets, levels):
    target = levels.max() - HALF_POWER_DB
    inside = np.flatnonzero(levels >= target)
    first, last = inside[0], inside[-1]
    if first == 0:
        raise ValueError(f"the response is still within 3 dB of its peak at the lowest offset "
                         f"{offsets[0]:.6g} Hz, so the band is not inside the sampled range")
    if last == len(levels) - 1:
        raise ValueError(f"the response is still within 3 dB of its peak at the highest offset "
                         f"{offsets[-1]:.6g} Hz, so the band is not inside the sampled range")
    return (float(_crossing(offsets, levels, first, first - 1, target)),
            float(_crossing(offsets, levels, last, last + 1, target)))


def passband(offsets, response):
    """Outermost -3 dB crossings (low, high) in Hz, relative to the largest sample and interpolated in dB.

    A dip deeper than 3 dB inside the band does not split it, so the width spans both lobes.
    """
    offsets, response = _samples(offsets, response)
    return _passband(offsets, _levels(response))


def bandwidth(offsets, response):
    low, high = passband(offsets, response)
    return high - low


def band_centre(offsets, response):
    low, high = passband(offsets, response)
    return (low + high) / 2


def span_margin(offsets, response):
    """How far the samples reach past f_c ± BW on the nearer side, in percent of BW."""
    offsets, response = _samples(offsets, response)
    low, high = _passband(offsets, _levels(response))
    width = high - low
    centre = (low + high) / 2
    reach = min((centre - width) - offsets[0], offsets[-1] - (centre + width))
    return 100 * reach / width


# levels between samples

def _level_at(offsets, levels, offset, name="offset"):
    if not offsets[0] <= offset <= offsets[-1]:
        raise ValueError(f"{name} = {offset:.6g} Hz lies outside the sampled range "
                         f"{offsets[0]:.6g} to {offsets[-1]:.6g} Hz")
    return float(np.interp(offset, offsets, levels))


def magnitude_at(offsets, response, offset):
    """|H| at any offset inside the sampled range, interpolated in dB between the two samples around it."""
    offsets, response = _samples(offsets, response)
    offset = _number("offset", offset)
    return 10 ** (_level_at(offsets, _levels(response), offset) / 20)


# rejection

def _rejection(offsets, levels, centre, width):
    below = _level_at(offsets, levels, centre - width, "f_c - BW")
    above = _level_at(offsets, levels, centre + width, "f_c + BW")
    return float(levels.max() - max(below, above))


def _own_rejection(offsets, levels):
    low, high = _passband(offsets, levels)
    return _rejection(offsets, levels, (low + high) / 2, high - low)


def rejection(offsets, response):
    """Largest sample over the worse of |H(f_c - BW)| and |H(f_c + BW)|, in dB."""
    offsets, response = _samples(offsets, response)
    return _own_rejection(offsets, _levels(response))


def rejection_gain(offsets, response, reference):
    """Rejection of the response less that of the reference, each at its own centre and bandwidth, in dB."""
    offsets, response = _samples(offsets, response)
    _, reference = _samples(offsets, reference)
    return _own_rejection(offsets, _levels(response)) - _own_rejection(offsets, _levels(reference))


def rejection_gain_same_offset(offsets, response, reference):
    """Rejection gain with the reference read at the response's own f_c ± BW, in dB."""
    offsets, response = _samples(offsets, response)
    _, reference = _samples(offsets, reference)
    levels = _levels(response)
    low, high = _passband(offsets, levels)
    centre, width = (low + high) / 2, high - low
    return _rejection(offsets, levels, centre, width) - _rejection(offsets, _levels(reference), centre, width)


# ripple

def ripple(offsets, response):
    """Peak less the least sample between the outermost local maxima inside the passband, in dB."""
    offsets, response = _samples(offsets, response)
    levels = _levels(response)
    low, high = _passband(offsets, levels)

    maxima = []
    for index in range(1, len(levels) - 1):
        left, level, right = levels[index - 1:index + 2]
        if not (level >= max(left, right) and level > min(left, right)):
            continue
        if not low <= offsets[index] <= high:
            continue
        # both samples of a two-sample plateau pass the test, so keep the first
        if maxima and maxima[-1] == index - 1 and level == left:
            continue
        maxima.append(index)

    if len(maxima) < 2:
        return 0.0
    return float(levels.max() - levels[maxima[0]:maxima[-1] + 1].min())


# path centre

def pole_centre(offsets, response):
    """Offset in Hz where a one-pole fit 1/H = a + b·δ, over one bandwidth either side of the peak, is least."""
    offsets, response = _samples(offsets, response)
    levels = _levels(response)
    low, high = _passband(offsets, levels)
    width = high - low
    peak = offsets[np.argmax(levels)]

    window = np.abs(offsets - peak) <= width
    if window.sum() < MIN_FIT_SAMPLES:
        raise ValueError(f"only {window.sum()} samples lie within {width:.6g} Hz of the peak at {peak:.6g} Hz, "
                         f"and the fit needs {MIN_FIT_SAMPLES}")

    # fit against the offset from the peak in bandwidths, to keep the two columns of one scale
    scaled = (offsets[window] - peak) / width
    inverse = 1 / response[window]
    design = np.column_stack([np.ones(len(scaled)), scaled]).astype(complex)
    (a, b), *_ = np.linalg.lstsq(design, inverse, rcond=None)
    if abs(b) <= SLOPE_FLOOR * np.abs(inverse).max():
        raise ValueError("the fit of 1/H has no slope, so the response has no pole centre")
    return float(peak - width * (a * np.conj(b)).real / abs(b) ** 2)


# path offsets

def offset_errors(df1, df2, expected):
    """Errors of path 1 and path 2 from their ideal offsets +expected and -expected, in percent."""
    df1 = _number("df1", df1)
    df2 = _number("df2", df2)
    expected = _number("expected", expected)
    if expected <= 0:
        raise ValueError(f"expected offset must be positive, got {expected!r}")
    return 100 * (df1 / expected - 1), 100 * (-df2 / expected - 1)


def asymmetry(df1, df2):
    """Signed mismatch of the two path offsets, as a percentage of their spacing."""
    df1 = _number("df1", df1)
    df2 = _number("df2", df2)
    if df1 - df2 <= 0:
        raise ValueError(f"path 1 must sit above path 2, got df1 = {df1:.6g} Hz and df2 = {df2:.6g} Hz")
    return 100 * (df1 + df2) / (df1 - df2)


# filter

def filter_figures(offsets, h1, h2, reference):
    """Figures of the filter from its two paths and the reference path, all sampled at the same offsets."""
    offsets, h1 = _samples(offsets, h1)
    _, h2 = _samples(offsets, h2)
    _, reference = _samples(offsets, reference)
    output = h1 - h2

    df1 = pole_centre(offsets, h1)
    df2 = pole_centre(offsets, h2)
    low, high = passband(offsets, output)
    output_rejection = rejection(offsets, output)
    reference_rejection = rejection(offsets, reference)
    return {
        "df1_hz": df1,
        "df2_hz": df2,
        "bandwidth_hz": high - low,
        "centre_hz": (low + high) / 2,
        "reference_bandwidth_hz": bandwidth(offsets, reference),
        "peak_gain_db": float(_levels(output).max()),
        "rejection_db": output_rejection,
        "reference_rejection_db": reference_rejection,
        "rejection_gain_db": output_rejection - reference_rejection,
        "rejection_gain_same_offset_db": rejection_gain_same_offset(offsets, output, reference),
        "ripple_db": ripple(offsets, output),
        "asymmetry_pct": asymmetry(df1, df2),
    }

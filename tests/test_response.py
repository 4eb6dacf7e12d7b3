import math

import numpy as np
import pytest

from birch_lattice.npath import response

G_M = 2.6e-3
R_B = 500.0
C_B = 5e-12
D = G_M * R_B
SHIFT = G_M / (2 * math.pi * C_B)
REFERENCE_WIDTH = 1 / (math.pi * R_B * C_B)

FINE = np.arange(-300e6, 300e6 + 1, 1e6)
BENCH = np.concatenate([np.arange(-300e6, 0, 20e6), np.arange(10e6, 300e6, 20e6)])


def path(offsets, shift, gain=1.0):
    x = 2 * math.pi * np.asarray(offsets) * R_B * C_B
    return gain / (1 + 1j * (x - shift))


def output(offsets):
    x = 2 * math.pi * np.asarray(offsets) * R_B * C_B
    return 2j * D / ((1 + 1j * x) ** 2 + D ** 2)


def from_levels(levels):
    """A response with the given sample levels in dB, on a 1 MHz grid from 0."""
    levels = np.asarray(levels, dtype=float)
    return np.arange(len(levels)) * 1e6, 10 ** (levels / 20) + 0j


def mirror(offsets, samples):
    return -np.asarray(offsets)[::-1], np.asarray(samples)[::-1]


# published point

def test_reference_path():
    reference = path(FINE, 0)
    assert response.bandwidth(FINE, reference) == pytest.approx(REFERENCE_WIDTH, rel=0.002)
    assert response.band_centre(FINE, reference) == pytest.approx(0, abs=1e3)
    assert response.rejection(FINE, reference) == pytest.approx(10 * math.log10(5), abs=0.05)
    assert response.ripple(FINE, reference) == 0


def test_published_output():
    filtered, reference = output(FINE), path(FINE, 0)
    assert response.bandwidth(FINE, filtered) == pytest.approx(231e6, rel=0.01)
    assert response.rejection(FINE, filtered) == pytest.approx(13.8, abs=0.1)
    assert response.ripple(FINE, filtered) == pytest.approx(20 * math.log10((1 + D ** 2) / (2 * D)), abs=0.01)
    assert response.ripple(FINE, filtered) == pytest.approx(0.30, abs=0.01)
    assert response.rejection_gain(FINE, filtered, reference) == pytest.approx(6.8, abs=0.1)
    assert response.rejection_gain_same_offset(FINE, filtered, reference) == pytest.approx(2.3, abs=0.1)


def test_filter_figures():
    figures = response.filter_figures(FINE, path(FINE, D), path(FINE, -D), path(FINE, 0))
    assert set(figures) == {"df1_hz", "df2_hz", "bandwidth_hz", "centre_hz", "reference_bandwidth_hz",
                            "peak_gain_db", "rejection_db", "reference_rejection_db", "rejection_gain_db",
                            "rejection_gain_same_offset_db", "ripple_db", "asymmetry_pct"}
    assert figures["df1_hz"] == pytest.approx(SHIFT, rel=0.005)
    assert figures["df2_hz"] == pytest.approx(-SHIFT, rel=0.005)
    assert figures["bandwidth_hz"] == pytest.approx(response.bandwidth(FINE, output(FINE)))
    assert figures["centre_hz"] == pytest.approx(0, abs=1e3)
    assert figures["reference_bandwidth_hz"] == pytest.approx(REFERENCE_WIDTH, rel=0.002)
    assert figures["peak_gain_db"] == pytest.approx(0, abs=0.01)
    assert figures["rejection_db"] == pytest.approx(13.8, abs=0.1)
    assert figures["reference_rejection_db"] == pytest.approx(10 * math.log10(5), abs=0.05)
    assert figures["rejection_gain_db"] == pytest.approx(6.8, abs=0.1)
    assert figures["rejection_gain_same_offset_db"] == pytest.approx(2.3, abs=0.1)
    assert figures["ripple_db"] == pytest.approx(0.30, abs=0.01)
    assert figures["asymmetry_pct"] == pytest.approx(0, abs=0.01)


def test_bench_grid():
    assert np.all(np.round(BENCH[BENCH > 0] / 10e6) % 2 == 1)
    assert np.all(np.round(BENCH[BENCH < 0] / 10e6) % 2 == 0)
    fine = response.bandwidth(FINE, output(FINE))
    assert response.bandwidth(BENCH, output(BENCH)) == pytest.approx(fine, rel=0.02)


# pole centre

@pytest.mark.parametrize("grid", [FINE, BENCH], ids=["fine", "bench"])
@pytest.mark.parametrize("shift", [D, -D])
@pytest.mark.parametrize("gain", [1.0, 0.3 - 0.7j])
def test_pole_centre(grid, shift, gain):
    centre = response.pole_centre(grid, path(grid, shift, gain))
    assert centre == pytest.approx(shift / (2 * math.pi * R_B * C_B), rel=0.005)


def test_pole_centre_needs_three_samples():
    offsets = np.array([-4, -3, -2, -1, 0, 1.5, 3, 4]) * 100e6

    def pole(width):
        return 1 / (1 + 1j * offsets / width)

    wide = pole(85e6)
    assert 150e6 < response.bandwidth(offsets, wide) < 200e6
    assert response.pole_centre(offsets, wide) == pytest.approx(0, abs=1e3)
    narrow = pole(60e6)
    assert 100e6 < response.bandwidth(offsets, narrow) < 150e6
    with pytest.raises(ValueError, match="samples"):
        response.pole_centre(offsets, narrow)


def test_pole_centre_without_slope():
    even = 1 / (1 + (FINE / 50e6) ** 2)
    with pytest.raises(ValueError, match="slope"):
        response.pole_centre(FINE, even)


# band limits

@pytest.mark.parametrize("flip", [False, True], ids=["high", "low"])
def test_edge_just_above_half_power(flip):
    edge = 1 / (2 * math.pi * R_B * C_B)
    offsets = np.append(np.arange(-100e6, 60e6, 1e6), edge * (1 - 1e-6))
    samples = path(offsets, 0)
    if flip:
        offsets, samples = mirror(offsets, samples)
    with pytest.raises(ValueError, match="not inside the sampled range"):
        response.passband(offsets, samples)


@pytest.mark.parametrize("flip", [False, True], ids=["high", "low"])
def test_edge_just_below_half_power(flip):
    edge = 1 / (2 * math.pi * R_B * C_B)
    offsets = np.append(np.arange(-100e6, 60e6, 1e6), edge * (1 + 1e-6))
    samples = path(offsets, 0)
    if flip:
        offsets, samples = mirror(offsets, samples)
    low, high = response.passband(offsets, samples)
    assert (-low if flip else high) == pytest.approx(edge, rel=1e-5)


@pytest.mark.parametrize("flip", [False, True], ids=["high", "low"])
@pytest.mark.parametrize("margin, passes", [(-1.0, False), (1.0, True)], ids=["outside", "inside"])
def test_rejection_range(flip, margin, passes):
    low, high = response.passband(FINE, path(FINE, 0))
    last = (low + high) / 2 + (high - low) + margin
    offsets = np.append(np.arange(-300e6, 120e6, 1e6), last)
    samples = path(offsets, 0)
    if flip:
        offsets, samples = mirror(offsets, samples)
    if passes:
        assert response.rejection(offsets, samples) == pytest.approx(10 * math.log10(5), abs=0.05)
    else:
        with pytest.raises(ValueError, match="f_c [+-] BW"):
            response.rejection(offsets, samples)


@pytest.mark.parametrize("flip", [False, True], ids=["rising", "falling"])
def test_rejection_takes_worse_side(flip):
    def sloped(offsets):
        return path(offsets, 0) * np.exp(np.asarray(offsets) / 500e6)

    low, high = response.passband(FINE, sloped(FINE))
    centre, width = (low + high) / 2, high - low
    below = 20 * math.log10(abs(sloped(centre - width)))
    above = 20 * math.log10(abs(sloped(centre + width)))
    assert above - below > 2
    peak = 20 * np.log10(np.abs(sloped(FINE))).max()

    offsets, samples = FINE, sloped(FINE)
    if flip:
        offsets, samples = mirror(offsets, samples)
    assert response.rejection(offsets, samples) == pytest.approx(peak - above, abs=0.01)


def test_rejection_gain_same_offset_uses_response_band():
    filtered, reference = output(FINE), path(FINE, 0)
    width = response.bandwidth(FINE, filtered)
    reference_level = 20 * math.log10(abs(path(width, 0)))
    expected = response.rejection(FINE, filtered) + reference_level
    assert response.rejection_gain_same_offset(FINE, filtered, reference) == pytest.approx(expected, abs=0.01)


# magnitude between samples

def test_magnitude_at():
    offsets, samples = from_levels([-20, -10, 0, -6, -20])
    assert response.magnitude_at(offsets, samples, 2e6) == pytest.approx(1)
    assert response.magnitude_at(offsets, samples, 2.5e6) == pytest.approx(10 ** (-3 / 20))
    assert response.magnitude_at(offsets, samples, 0) == pytest.approx(0.1)
    assert response.magnitude_at(offsets, samples, 4e6) == pytest.approx(0.1)


@pytest.mark.parametrize("offset", [-1.0, 4e6 + 1, math.nan, math.inf, "2e6", None, True])
def test_magnitude_at_refuses(offset):
    offsets, samples = from_levels([-20, -10, 0, -6, -20])
    with pytest.raises(ValueError):
        response.magnitude_at(offsets, samples, offset)


# ripple

def test_ripple_one_maximum():
    offsets, samples = from_levels([-20, -10, -1, 0, -1, -10, -20])
    assert response.ripple(offsets, samples) == 0


def test_ripple_two_maxima():
    offsets, samples = from_levels([-20, -10, -1, 0, -0.5, -1.2, -0.5, 0, -1, -10, -20])
    assert response.ripple(offsets, samples) == pytest.approx(1.2)


def test_ripple_deep_dip():
    offsets, samples = from_levels([-20, -10, -1, 0, -2, -5, -2, 0, -1, -10, -20])
    assert response.ripple(offsets, samples) == pytest.approx(5)
    assert response.bandwidth(offsets, samples) > 6e6


def test_ripple_ignores_maximum_outside_band():
    offsets, samples = from_levels([-20, -10, -1, 0, -1, -10, -8, -20, -30])
    assert response.ripple(offsets, samples) == 0


@pytest.mark.parametrize("flip", [False, True], ids=["peak_first", "peak_last"])
def test_ripple_unequal_maxima(flip):
    offsets, samples = from_levels([-20, -10, -1, 0, -1.5, -0.4, -1, -10, -20])
    if flip:
        offsets, samples = mirror(offsets, samples)
    assert response.ripple(offsets, samples) == pytest.approx(1.5)


def test_ripple_plateau():
    offsets, samples = from_levels([-20, -10, -1, 0, 0, -1, -10, -20])
    assert response.ripple(offsets, samples) == 0
    offsets, samples = from_levels([-20, -10, -1, -0.2, -0.2, -0.9, 0, -1, -10, -20])
    assert response.ripple(offsets, samples) == pytest.approx(0.9)


# path offsets

def test_offset_errors():
    assert response.offset_errors(85e6, -80e6, 82.8e6) == pytest.approx(
        (100 * (85 / 82.8 - 1), 100 * (80 / 82.8 - 1)))
    assert response.offset_errors(80e6, -85e6, 82.8e6) == pytest.approx(
        (100 * (80 / 82.8 - 1), 100 * (85 / 82.8 - 1)))


@pytest.mark.parametrize("expected", [0.0, -82.8e6, math.nan, math.inf, None])
def test_offset_errors_refuses(expected):
    with pytest.raises(ValueError):
        response.offset_errors(85e6, -80e6, expected)


def test_asymmetry():
    assert response.asymmetry(85e6, -80e6) == pytest.approx(100 * 5 / 165)
    assert response.asymmetry(80e6, -85e6) == pytest.approx(-100 * 5 / 165)
    assert response.asymmetry(82.8e6, -82.8e6) == 0


@pytest.mark.parametrize("df1, df2", [(10e6, 10e6), (-80e6, 85e6), (10e6, 10e6 + 1), (math.nan, -80e6)])
def test_asymmetry_refuses(df1, df2):
    with pytest.raises(ValueError):
        response.asymmetry(df1, df2)


# reach of the samples past the band

def test_span_margin_by_hand():
    # a flat top from 0 to 20 MHz on samples from -30 to +60 MHz, the low side the nearer
    offsets = np.arange(-30e6, 61e6, 1e6)
    levels = np.where((offsets >= 0) & (offsets <= 20e6), 0.0, -20.0)
    levels[(offsets == -1e6) | (offsets == 21e6)] = -6.0
    samples = 10 ** (levels / 20) + 0j
    # the -3 dB edges lie 3.0103/6 of a step outside the flat top: BW = 21.0034 MHz about 10 MHz, so the low
    # side reaches 18.9966 MHz, 90.45 % of BW
    assert response.span_margin(offsets, samples) == pytest.approx(100 * 18.9966 / 21.0034, rel=1e-4)


@pytest.mark.parametrize("flip", [False, True])
def test_span_margin_takes_the_nearer_side(flip):
    # the band sits 40 MHz above the middle of the samples, so the high side is the nearer one, either way round
    offsets = np.arange(-200e6, 201e6, 10e6)
    samples = path(offsets, 2 * math.pi * 40e6 * R_B * C_B)
    if flip:
        offsets, samples = mirror(offsets, samples)
    low, high = response.passband(offsets, samples)
    width, centre = high - low, (low + high) / 2
    nearer = 200e6 - abs(centre) - width
    assert response.span_margin(offsets, samples) == pytest.approx(100 * nearer / width, rel=1e-9)


def test_span_margin_negative_when_the_band_reaches_past_the_samples():
    offsets = np.arange(-150e6, 151e6, 10e6)
    assert response.span_margin(offsets, output(offsets)) < 0


# garbled input

GOOD_OFFSETS = FINE[::60]
GOOD = output(GOOD_OFFSETS)


def with_value(values, index, value):
    values = np.array(values)
    values[index] = value
    return values


GARBLED = {
    "nan_offset": (with_value(GOOD_OFFSETS, 3, math.nan), GOOD),
    "inf_offset": (with_value(GOOD_OFFSETS, 3, math.inf), GOOD),
    "nan_response": (GOOD_OFFSETS, with_value(GOOD, 3, complex(math.nan, 0))),
    "inf_response": (GOOD_OFFSETS, with_value(GOOD, 3, complex(0, math.inf))),
    "unsorted": (with_value(GOOD_OFFSETS, 3, GOOD_OFFSETS[1]), GOOD),
    "descending": (GOOD_OFFSETS[::-1], GOOD),
    "repeated": (with_value(GOOD_OFFSETS, 4, GOOD_OFFSETS[3]), GOOD),
    "length": (GOOD_OFFSETS, GOOD[:-1]),
    "four_samples": (GOOD_OFFSETS[4:8], GOOD[4:8]),
    "two_dimensional": (GOOD_OFFSETS, np.vstack([GOOD, GOOD])),
    "all_zero": (GOOD_OFFSETS, np.zeros(len(GOOD), complex)),
    "one_zero": (GOOD_OFFSETS, with_value(GOOD, 3, 0)),
    "complex_offsets": (GOOD_OFFSETS + 1j, GOOD),
    "text": (GOOD_OFFSETS, ["1"] * len(GOOD)),
    "none": (GOOD_OFFSETS, None),
}


def test_garbled_cases_are_otherwise_good():
    assert response.bandwidth(GOOD_OFFSETS, GOOD) > 0
    assert response.rejection_gain(GOOD_OFFSETS, GOOD, path(GOOD_OFFSETS, 0)) > 0


def test_fewest_samples():
    offsets, samples = from_levels([-10, -1, 0, -1, -10])
    assert response.bandwidth(offsets, samples) > 2e6
    with pytest.raises(ValueError, match="at least 5"):
        response.bandwidth(offsets[1:], samples[1:])


@pytest.mark.parametrize("case", sorted(GARBLED))
@pytest.mark.parametrize("routine", [response.passband, response.bandwidth, response.band_centre,
                                     response.rejection, response.ripple, response.pole_centre,
                                     response.span_margin])
def test_garbled(routine, case):
    offsets, samples = GARBLED[case]
    with pytest.raises(ValueError):
        routine(offsets, samples)


BAD_REFERENCES = ["nan_response", "inf_response", "length", "two_dimensional", "all_zero", "one_zero", "text", "none"]


@pytest.mark.parametrize("case", BAD_REFERENCES)
@pytest.mark.parametrize("routine", [response.rejection_gain, response.rejection_gain_same_offset])
def test_garbled_reference(routine, case):
    offsets, samples = GARBLED[case]
    with pytest.raises(ValueError):
        routine(offsets, GOOD, samples)


@pytest.mark.parametrize("position", range(3))
def test_garbled_filter_path(position):
    paths = [path(GOOD_OFFSETS, D), path(GOOD_OFFSETS, -D), path(GOOD_OFFSETS, 0)]
    paths[position] = with_value(paths[position], 3, complex(math.nan, 0))
    with pytest.raises(ValueError):
        response.filter_figures(GOOD_OFFSETS, *paths)

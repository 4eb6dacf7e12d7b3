import math

import numpy as np
import pytest
from threadpoolctl import threadpool_info, threadpool_limits

from birch_lattice.npath import lptv, response

R_B = 500.0
C_B = 5e-12
G_M = 2.6e-3
FINE = np.arange(-400, 401) * 1e6
BENCH = np.arange(-30, 31) * 10e6


def path(sign=1, g_m=G_M, r_b=R_B, c_b=C_B, **values):
    """A path with a stiff RF node: 1 ohm switches into 0.1 fF and no load."""
    settings = dict(r_switch=1.0, c_rf=1e-16, c_load=0.0)
    settings.update(values)
    return lptv.Path(r_b=r_b, c_b=c_b, g_m=g_m, sign=sign, **settings)


def closed_form(offsets, sign, g_m=G_M, r_b=R_B, c_b=C_B):
    x = 2 * np.pi * offsets * r_b * c_b
    return 1 / (1 + 1j * (x - sign * g_m * r_b))


# hand results of the ideal path

def test_full_width_without_coupling_is_one_over_pi_r_c():
    width = response.bandwidth(FINE, lptv.response(path(g_m=0.0), FINE))
    assert width == pytest.approx(1 / (math.pi * R_B * C_B), rel=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_path_shifts_by_gm_over_two_pi_c(sign):
    centre = response.pole_centre(FINE, lptv.response(path(sign), FINE))
    assert centre == pytest.approx(sign * G_M / (2 * math.pi * C_B), rel=0.01)


def test_stiff_path_is_the_closed_form_times_the_conversion_gain():
    ratio = lptv.response(path(1), FINE) / closed_form(FINE, 1)
    assert np.abs(ratio) == pytest.approx(np.full(len(FINE), lptv.conversion_gain()), rel=1e-3)
    assert np.ptp(np.angle(ratio)) < 1e-3


# the RF node floats between phases and holds its last sample, so the output is
# the 25 % staircase whatever the switches' duty
@pytest.mark.parametrize("duty", [0.25, 0.2])
def test_conversion_gain_is_four_sin_quarter_pi_over_pi(duty):
    gain = abs(lptv.response(path(1, g_m=0.0, duty=duty), [0.0])[0])
    assert gain == pytest.approx(4 * math.sin(math.pi / 4) / math.pi, rel=1e-3)
    assert lptv.conversion_gain() == pytest.approx(4 * math.sin(math.pi / 4) / math.pi, rel=1e-12)


def test_reversed_sequence_lands_on_the_other_sideband():
    wanted = lptv.response(path(1), [50e6])
    image = lptv.response(path(1), [50e6], sequence=(-1j) ** np.arange(4))
    assert abs(image[0]) < 1e-9 * abs(wanted[0])


# the coupling sign against charge sharing on C_RF

def test_coupling_and_rf_capacitance_move_the_centre_alike():
    coupling = 0.1e-3
    current = response.pole_centre(FINE, lptv.response(path(-1, g_m=coupling), FINE))
    sharing = response.pole_centre(FINE, lptv.response(path(1, g_m=0.0, c_rf=coupling / 1e9), FINE))
    assert current < 0 and sharing < 0
    assert sharing == pytest.approx(current, rel=0.05)


def test_path_one_wiring_moves_against_charge_sharing():
    coupling = 0.1e-3
    upward = response.pole_centre(FINE, lptv.response(path(1, g_m=coupling), FINE))
    assert upward > 0


def test_rf_capacitance_gives_the_systematic_asymmetry():
    values = dict(r_switch=100.0, c_rf=100e-15)
    h1, h2, _ = lptv.filter_response(path(1, **values), path(-1, **values), FINE)
    value = response.asymmetry(response.pole_centre(FINE, h1), response.pole_centre(FINE, h2))
    assert value < 0
    assert -value == pytest.approx(100 * 1e9 * 100e-15 / G_M, rel=0.02)


# the subtracted response against the published simulation

def test_published_point_gives_231_mhz_and_13_8_db():
    h1, h2, _ = lptv.filter_response(path(1), path(-1), FINE)
    output = h1 - h2
    assert response.bandwidth(FINE, output) == pytest.approx(231e6, rel=0.02)
    assert response.rejection(FINE, output) == pytest.approx(13.8, rel=0.02)


@pytest.mark.parametrize("g_m, published", [(1.6e-3, 135e6), (3.1e-3, 280e6)])
def test_tuning_range_of_the_paper(g_m, published):
    h1, h2, output = lptv.filter_response(path(1, g_m=g_m), path(-1, g_m=g_m), FINE)
    assert response.bandwidth(FINE, output) == pytest.approx(published, rel=0.10)


def test_corner_values_give_the_corner_bandwidth_and_shift():
    r_b = R_B * 234 / 260
    c_b = C_B * 0.9
    reference = lptv.response(path(1, g_m=0.0, r_b=r_b, c_b=c_b), FINE)
    assert response.bandwidth(FINE, reference) == pytest.approx(1 / (math.pi * r_b * c_b), rel=0.02)
    shifted = lptv.response(path(1, r_b=r_b, c_b=c_b), FINE)
    assert response.pole_centre(FINE, shifted) == pytest.approx(G_M / (2 * math.pi * c_b), rel=0.02)


# values for each phase and each cell

def test_one_value_stands_for_every_phase():
    single = lptv.response(path(1, r_switch=200.0, c_rf=30e-15, c_node=0.2e-12), BENCH)
    spread = lptv.response(path(1, r_b=[R_B] * 4, c_b=[C_B] * 4, g_m=[G_M] * 2, r_switch=[200.0] * 4,
                                c_rf=30e-15, c_node=[0.2e-12] * 4), BENCH)
    assert np.allclose(single, spread, rtol=1e-12, atol=0)


def test_half_capacitor_widens_its_path_outwards():
    clean = response.pole_centre(FINE, lptv.response(path(-1), FINE))
    faulty = response.pole_centre(FINE, lptv.response(path(-1, c_b=[C_B / 2, C_B, C_B, C_B]), FINE))
    assert faulty < clean < 0


def test_unequal_cells_give_the_geometric_mean_shift():
    cells = (2.0e-3, 3.2e-3)
    centre = response.pole_centre(FINE, lptv.response(path(1, g_m=cells), FINE))
    assert centre == pytest.approx(math.sqrt(cells[0] * cells[1]) / (2 * math.pi * C_B), rel=0.02)
    assert lptv.Path(r_b=R_B, c_b=C_B, g_m=cells).shift == pytest.approx(centre, rel=0.02)


def test_output_conductance_widens_the_path():
    plain = response.bandwidth(FINE, lptv.response(path(1, g_m=0.0), FINE))
    loaded = response.bandwidth(FINE, lptv.response(path(1, g_m=0.0, g_out=1 / R_B), FINE))
    assert loaded == pytest.approx(2 * plain, rel=0.02)


# refused inputs

@pytest.mark.parametrize("values", [
    dict(sign=0), dict(sign=2), dict(duty=0.26), dict(duty=0.0), dict(r_b=-1.0), dict(r_b=0.0),
    dict(c_b=[C_B] * 3), dict(c_b=float("nan")), dict(g_m=[1e-3] * 3), dict(g_m=-1e-3),
    dict(c_rf=0.0, c_load=0.0), dict(c_rf=float("inf")), dict(f_lo=0.0), dict(r_switch="fast"),
    dict(c_node=[[0.0] * 4]), dict(g_out=True),
])
def test_bad_path_values_are_refused(values):
    settings = dict(r_b=R_B, c_b=C_B, g_m=G_M, sign=1)
    settings.update(values)
    with pytest.raises(ValueError):
        lptv.Path(**settings)


def test_paths_in_the_wrong_order_are_refused():
    with pytest.raises(ValueError):
        lptv.filter_response(path(-1), path(1), BENCH)


@pytest.mark.parametrize("offsets", [[[0.0, 1e6]], [0.0, float("nan")]])
def test_bad_offsets_are_refused(offsets):
    with pytest.raises(ValueError):
        lptv.response(path(1), offsets)


def test_bad_sequence_is_refused():
    with pytest.raises(ValueError):
        lptv.response(path(1), BENCH, sequence=[1, 1j, -1])


@pytest.mark.parametrize("g_out, taken", [
    (-1e-9, True), (-0.99 / R_B, True), (-1 / R_B, False), (-1.01 / R_B, False), ([0.0, 0.0, -2 / R_B, 0.0], False),
])
def test_g_out_may_read_below_zero_while_the_node_conductance_stays_positive(g_out, taken):
    if taken:
        lptv.Path(r_b=R_B, c_b=C_B, g_out=g_out)
    else:
        with pytest.raises(ValueError, match="1/r_b \\+ g_out must be positive"):
            lptv.Path(r_b=R_B, c_b=C_B, g_out=g_out)


# threads

def blas_threads():
    return [library["num_threads"] for library in threadpool_info() if library["user_api"] == "blas"]


def test_model_holds_blas_to_one_thread(monkeypatch):
    seen = []
    exponential = lptv.expm

    def counted(matrix):
        seen.append(blas_threads())
        return exponential(matrix)

    monkeypatch.setattr(lptv, "expm", counted)
    with threadpool_limits(limits=4, user_api="blas"):
        assert blas_threads() and set(blas_threads()) == {4}
        lptv.filter_response(path(1), path(-1), BENCH)
        assert set(blas_threads()) == {4}
    assert seen and all(threads and set(threads) == {1} for threads in seen)

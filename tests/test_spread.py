import math

import numpy as np
import pytest

from birch_lattice.npath import spread

ROWS = "row,where,value,unit,netlist\n"


def write_samples(folder, values, log_name="post.log", numbers=None):
    numbers = numbers if numbers is not None else range(1, len(values) + 1)
    for number, figures in zip(numbers, values):
        sample = folder / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / log_name).write_text("".join(f"{name} = {value:.9g}\n" for name, value in figures.items()))
    return folder


def asymmetry_values(count=12, seed=3):
    rng = np.random.default_rng(seed)
    values = []
    for _ in range(count):
        df1, df2 = 80 + rng.normal(0, 0.8), -82 + rng.normal(0, 0.8)
        values.append({"df1_mhz": df1, "df2_mhz": df2, "asymmetry_pct": 100 * (df1 + df2) / (df1 - df2)})
    return values


def values_csv(path, low, high):
    path.write_text(ROWS + f'asymmetry,"tt, 3sigma of 40 samples",{low!r},%,layout\n'
                           f'asymmetry,"tt, 3sigma of 40 samples",{high!r},%,layout\n')
    return path


# samples

def test_samples_are_read_in_order(tmp_path):
    values = asymmetry_values()
    write_samples(tmp_path, values)
    samples = spread.read_samples(tmp_path, spread.ASYMMETRY_FIGURES, "post.log")
    assert spread.column(samples, "df1_mhz") == pytest.approx([value["df1_mhz"] for value in values])


def test_mean_and_sigma():
    result = spread.spread([1.0, 2.0, 3.0, 4.0])
    assert result.mean == pytest.approx(2.5)
    assert result.sigma == pytest.approx(math.sqrt(5 / 3))
    assert (result.low, result.high) == pytest.approx((2.5 - 3 * math.sqrt(5 / 3), 2.5 + 3 * math.sqrt(5 / 3)))


@pytest.mark.parametrize("count, passes", [(spread.MIN_SAMPLES, True), (spread.MIN_SAMPLES - 1, False)])
def test_least_sample_count(tmp_path, count, passes):
    write_samples(tmp_path, asymmetry_values(count))
    if passes:
        spread.read_samples(tmp_path, spread.ASYMMETRY_FIGURES, "post.log")
    else:
        with pytest.raises(ValueError, match="fewer than"):
            spread.read_samples(tmp_path, spread.ASYMMETRY_FIGURES, "post.log")


def test_gap_in_the_samples(tmp_path):
    write_samples(tmp_path, asymmetry_values(12), numbers=[*range(1, 6), *range(7, 14)])
    with pytest.raises(ValueError, match="no sample 6 of 1 to 13"):
        spread.read_samples(tmp_path, spread.ASYMMETRY_FIGURES, "post.log")


def test_missing_folder(tmp_path):
    with pytest.raises(FileNotFoundError, match="no sample folder"):
        spread.read_samples(tmp_path / "none", spread.ASYMMETRY_FIGURES, "post.log")


@pytest.mark.parametrize("text, words", [
    ("df1_mhz = 80\ndf2_mhz = -82\n", "missing from the log: asymmetry_pct"),
    ("df1_mhz = 80\ndf2_mhz = -82\nasymmetry_pct = nan\n", "not finite"),
    ("df1_mhz = 80\ndf2_mhz = -82\nasymmetry_pct = -1.2 %\n", "unparsed figure line"),
])
def test_garbled_log(tmp_path, text, words):
    write_samples(tmp_path, asymmetry_values(12))
    (tmp_path / "tt_sample_4" / "post.log").write_text(text)
    with pytest.raises(ValueError, match=words):
        spread.read_samples(tmp_path, spread.ASYMMETRY_FIGURES, "post.log")


# bounds against signoff's table

def test_bounds_equal_the_table(tmp_path):
    result = spread.spread([-1.5, -1.9, -2.2, -1.7])
    spread.check_bounds(values_csv(tmp_path / "values.csv", result.low, result.high), result)


@pytest.mark.parametrize("low, high", [(-3.0, 0.0), (0.0, -3.0)], ids=["low first", "high first"])
def test_bounds_in_either_order_and_off(tmp_path, low, high):
    result = spread.spread([-1.5, -1.9, -2.2, -1.7])
    pair = (result.low, result.high) if low < high else (result.high, result.low)
    spread.check_bounds(values_csv(tmp_path / "values.csv", *pair), result)
    with pytest.raises(ValueError, match="are not those of the run"):
        spread.check_bounds(values_csv(tmp_path / "values.csv", pair[0] + 0.01, pair[1]), result)


def test_bounds_row_missing(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(ROWS + 'rejection,tt,13.5,dB,layout\n')
    with pytest.raises(ValueError, match="holds 0 values of asymmetry"):
        spread.check_bounds(path, spread.spread([1.0, 2.0]))
    with pytest.raises(FileNotFoundError):
        spread.check_bounds(tmp_path / "none.csv", spread.spread([1.0, 2.0]))


# the gm cell's spread

def test_cell_spread_splits_the_common_part():
    rng = np.random.default_rng(5)
    tail = 330 * (1 + 0.02 * rng.standard_normal(400))
    own = 0.004 * rng.standard_normal(400)
    gm = 2.45 * (1 + 0.3 * (tail / 330 - 1) + own)
    cell = spread.cell_spread(gm, tail, own_tail=0.0)
    assert cell.current_slope == pytest.approx(0.3, rel=0.05)
    assert cell.residual == pytest.approx(0.004, rel=0.1)
    assert cell.own == pytest.approx(cell.residual)
    assert cell.total == pytest.approx(math.hypot(0.3 * 0.02, 0.004), rel=0.1)


def test_cell_spread_adds_the_own_tails():
    rng = np.random.default_rng(6)
    tail = 330 * (1 + 0.02 * rng.standard_normal(50))
    gm = 2.45 * (1 + 0.3 * (tail / 330 - 1) + 0.003 * rng.standard_normal(50))
    cell = spread.cell_spread(gm, tail, own_tail=0.01)
    assert cell.own == pytest.approx(math.hypot(cell.residual, cell.current_slope * 0.01))


@pytest.mark.parametrize("gm, tail, words", [
    ([2.4] * 12, [330.0] * 12, "did not act"),
    ([2.4] * 12, [330.0] * 11, "at least"),
])
def test_cell_spread_refuses(gm, tail, words):
    with pytest.raises(ValueError, match=words):
        spread.cell_spread(gm, tail, own_tail=0.0)


def test_tail_sigma_by_hand():
    # half tail: 200 um by 0.5 um, V_T 2.2 mV/10 at g_m/I near 11.6 /V, and 2 nm of 0.5 um length
    half = math.hypot(11.6 * 0.22e-3, 0.004, 0.0008, 0.00033)
    assert spread.tail_sigma() == pytest.approx(half / math.sqrt(2), rel=0.05)


# the model's slopes against the hand rule

def test_cell_slopes_give_fifty_times_the_spread():
    # asymmetry ≈ 100·(δ1a + δ1b − δ2a − δ2b)/4 for relative changes δ of the four cells' G_m
    _, slopes = spread.sensitivities()
    assert np.abs(slopes["gm cell"]) == pytest.approx([25] * 4, rel=0.05)
    assert np.sign(slopes["gm cell"]).tolist() == [1, 1, -1, -1]
    assert math.sqrt(np.sum(slopes["gm cell"] ** 2)) == pytest.approx(50, rel=0.05)


def test_histogram_is_small_and_repeatable(tmp_path):
    values = [value["asymmetry_pct"] for value in asymmetry_values(40)]
    first = spread.histogram(values, tmp_path / "first.png")
    second = spread.histogram(values, tmp_path / "second.png")
    assert first.read_bytes() == second.read_bytes()
    assert first.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert first.stat().st_size < spread.PICTURE_LIMIT


@pytest.mark.parametrize("text, words", [
    ("", "does not start with the header"),
    (ROWS + 'asymmetry,"tt, 3sigma of 40 samples",-2.5,%\n', "unparsed line"),
    (ROWS + 'asymmetry,"tt, 3sigma of 40 samples",low,%,layout\n', "has no number"),
])
def test_bounds_table_garbled(tmp_path, text, words):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=words):
        spread.check_bounds(path, spread.spread([1.0, 2.0]))

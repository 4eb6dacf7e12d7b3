import math
import os
import shutil
from collections import Counter
from pathlib import Path

import pytest

from birch_lattice.checks import offset
from birch_lattice.npath import process, spread
from birch_lattice.primitives import mismatch

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
KIT_FILES = ("sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib", "capacitors_mod_mismatch.lib",
             "resistors_mod_mismatch.lib")

# sigma of the input offset over 40 seeds on the paired schematic, from the pair_offset bench
FORTY_SEEDS = {"pair_small": 5762e-6, "pair_input": 1103e-6}

ROUND = mismatch.Point(gm_over_id=10.0, vgs=0.5, width_slope=1.0, length_slope=1.0)


# kit constants

def test_constants_are_the_kits():
    kit = mismatch.read_kit(MODELS)
    assert kit["mos"] == mismatch.MOS_KIT
    assert kit["rppd_sheet"] == pytest.approx(mismatch.RPPD_SHEET, rel=1e-12)
    assert kit["cmim_area"] == pytest.approx(mismatch.CMIM_AREA, rel=1e-12)


def test_spread_uses_the_same_constants():
    assert spread.MOS_KIT is mismatch.MOS_KIT
    assert (spread.RPPD_SHEET, spread.CMIM_AREA) == (mismatch.RPPD_SHEET, mismatch.CMIM_AREA)


def copied_kit(folder):
    for name in KIT_FILES:
        shutil.copy(MODELS / name, folder / name)
    return folder


@pytest.mark.parametrize("name", KIT_FILES)
def test_a_missing_kit_file_fails(tmp_path, name):
    (copied_kit(tmp_path) / name).unlink()
    with pytest.raises(FileNotFoundError):
        mismatch.read_kit(tmp_path)


@pytest.mark.parametrize("name, old, new", [
    ("sg13g2_moslv_mismatch.lib", "sg13g2_lv_pmos_delvto_mm  = 0.0022", "sg13g2_lv_pmos_delvto_mm  = 2.2m_V"),
    ("sg13g2_moslv_mismatch.lib", ".param sg13g2_lv_nmos_dl_mm      = 2e-9", ""),
    ("sg13g2_moslv_mod_mismatch.lib", "sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_lv_nmos_delvto_mm"),
    ("capacitors_mod_mismatch.lib", "/sqrt(l*w*1e12))'", ")'"),
    ("resistors_mod_mismatch.lib", "+smm_rsh=1.5 ", "+smm_rsh=1.5% "),
])
def test_a_garbled_kit_file_fails(tmp_path, name, old, new):
    path = copied_kit(tmp_path) / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError):
        mismatch.read_kit(tmp_path)


# examples

@pytest.mark.parametrize("name", mismatch.PAIRS + mismatch.MIRRORS)
def test_finger_counts_are_the_committed_netlists(name):
    cell = offset.read_cells(ROOT / "netlists" / f"{name}.spice")[name]
    fingers = offset.committed_fingers(cell, name)
    counts = Counter(finger.nets[0] for finger in fingers)
    example = mismatch.mos_example(name, mismatch.PAIRS + mismatch.MIRRORS)
    assert (counts["DA"], counts["DB"]) == (example.fingers_a, example.fingers_b)
    for finger in fingers:
        assert (finger.width, finger.length) == pytest.approx((example.finger_width, example.length), rel=1e-9)


def test_mirror_current_follows_the_bias_mirror_density():
    # 43.75 uA over five 5 um fingers is 1.75 uA/um; A of mirror_equal is 8 fingers of 2 um
    assert mismatch.mirror_current("mirror_equal") == pytest.approx(28e-6, rel=1e-9)
    assert mismatch.mirror_current("mirror_ratio") == pytest.approx(35e-6, rel=1e-9)


# hand figures

def test_pair_offset_by_hand():
    # pair_small: 8 fingers a side of 1 x 0.13 um, nmos. One finger, relative:
    # (10 * 3.9 mV)^2 / 0.13 + 0.005^2 / 0.13 + (4 nm / 1 um)^2 + (2 nm / 130 nm)^2 = 0.012145, sigma 0.11020.
    # Offset 0.11020 / 10 per V times sqrt(1/8 + 1/8) is 5.510 mV.
    assert mismatch.pair_offset_sigma("pair_small", ROUND) == pytest.approx(5.510e-3, rel=1e-3)


def test_mirror_ratio_by_hand():
    # mirror_ratio: 4 fingers of A and 8 of B, 5 x 0.5 um, pmos. One finger:
    # (10 * 2.2 mV)^2 / 2.5 + 0.0033^2 / 2.5 + (4 nm / 5 um)^2 + (2 nm / 500 nm)^2 = 2.146e-4, sigma 1.4649 %.
    # The ratio, times sqrt(1/4 + 1/8), 0.8971 %.
    assert mismatch.mirror_ratio_sigma("mirror_ratio", ROUND) == pytest.approx(8.971e-3, rel=1e-3)


@pytest.mark.parametrize("name, hand", [
    ("array_pair", 9.5555e-4),   # 1 % / 7.4 um times sqrt(2 / 4)
    ("array_quad", 5.4372e-4),   # 1 % / 13.005 um times sqrt(2 / 4)
    ("array_tall", 1.1111e-3),   # 1 % / 9 um times sqrt(2 / 2)
])
def test_array_ratio_by_hand(name, hand):
    assert mismatch.array_ratio_sigma(name) == pytest.approx(hand, rel=1e-4)


def test_the_sign_of_the_length_slope_does_not_count():
    turned = mismatch.Point(gm_over_id=10.0, vgs=0.5, width_slope=1.0, length_slope=-1.0)
    assert mismatch.pair_offset_sigma("pair_small", turned) == mismatch.pair_offset_sigma("pair_small", ROUND)


@pytest.mark.parametrize("name", FORTY_SEEDS)
def test_pairs_come_within_half_again_of_forty_seeds(name):
    ratio = mismatch.pair_offset_sigma(name) / FORTY_SEEDS[name]
    assert 1 / 1.5 < ratio < 1.5


def test_ringed_pair_is_the_input_pair():
    assert mismatch.pair_offset_sigma("pair_input_ringed") == mismatch.pair_offset_sigma("pair_input")


@pytest.mark.parametrize("call, name", [
    (mismatch.pair_offset_sigma, "mirror_equal"),
    (mismatch.pair_offset_sigma, "pair_none"),
    (mismatch.mirror_ratio_sigma, "pair_small"),
    (mismatch.mirror_ratio_sigma, "array_pair"),
    (mismatch.array_ratio_sigma, "mirror_ratio"),
    (mismatch.array_ratio_sigma, "cb_array"),
])
def test_bad_names_fail(call, name):
    with pytest.raises(ValueError):
        call(name)


@pytest.mark.parametrize("change", [
    dict(gm_over_id=0.0), dict(gm_over_id=-10.0), dict(gm_over_id=math.nan), dict(width_slope=math.inf),
    dict(length_slope="1"), dict(vgs=None), dict(gm_over_id=True),
])
def test_bad_points_fail(change):
    values = dict(gm_over_id=10.0, vgs=0.5, width_slope=1.0, length_slope=1.0)
    values.update(change)
    point = mismatch.Point(**values)
    with pytest.raises(ValueError):
        mismatch.pair_offset_sigma("pair_small", point)
    with pytest.raises(ValueError):
        mismatch.mirror_ratio_sigma("mirror_equal", point)


def test_a_point_of_another_type_fails():
    with pytest.raises(ValueError):
        mismatch.pair_offset_sigma("pair_small", (10.0, 0.5, 1.0, 1.0))


# stored points

def test_input_pair_point_is_the_gm_cells():
    stored = process.gm_cell("tt")["input"]
    assert mismatch.POINTS["pair_input"].gm_over_id == pytest.approx(stored.gm / process.TAIL_CURRENT, rel=2e-3)
    assert mismatch.POINTS["pair_input"].vgs == pytest.approx(stored.vgs, abs=1e-3)


@pytest.mark.parametrize("name", ["pair_small", "mirror_ratio"])
def test_stored_points_are_the_kits(tmp_path, name):
    found = mismatch.operating_point(name, tmp_path)
    stored = mismatch.POINTS[name]
    assert found.gm_over_id == pytest.approx(stored.gm_over_id, rel=2e-3)
    assert found.vgs == pytest.approx(stored.vgs, abs=1e-3)
    assert found.width_slope == pytest.approx(stored.width_slope, rel=1e-2)
    assert found.length_slope == pytest.approx(stored.length_slope, rel=1e-2)

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CONFIGS = ("npath_filter", "primitives")
FAULTS = [fault for name in CONFIGS
          for fault in tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())["fault"]]


def fault_id(fault):
    return Path(fault["patch"]).stem


def test_every_fault_is_listed():
    assert sorted(fault_id(fault) for fault in FAULTS) == [
        "array_missing_dummy", "array_missing_dummy_pair", "array_moved_unit", "half_cb_phase", "long_lo_route",
        "mirror_missing_dummy", "open_ring", "pair_moved_unit", "pair_source_strap", "wide_gm_cell"]
    assert {fault_id(fault): fault["fails"] for fault in FAULTS if "fails" in fault} == {
        "wide_gm_cell": "spec:asymmetry", "half_cb_phase": "spec:centre_offset_path2",
        "pair_moved_unit": "spec:centroid", "mirror_missing_dummy": "spec:centroid",
        "array_moved_unit": "spec:centroid", "array_missing_dummy": "spec:centroid",
        "pair_source_strap": "spec:pair_offset"}


def test_the_layout_check_faults_name_their_failing_words():
    checked = {fault_id(fault): (fault["command"], fault["says"]) for fault in FAULTS if "command" in fault}
    assert checked == {"array_missing_dummy_pair": ("make dummies", "array_pair: FAIL 14 dummy units"),
                       "open_ring": ("make rings", "npath_filter VSS substrate ring FAIL: diffusion open"),
                       "long_lo_route": ("make lo_lengths", "npath_filter LO2 FAIL gate")}
    assert all(fault["name"] == fault_id(fault) for fault in FAULTS if "name" in fault)


@pytest.mark.parametrize("fault", FAULTS, ids=fault_id)
def test_patch_says_what_it_is(fault):
    text = (ROOT / fault["patch"]).read_text()
    assert text.startswith("deliberate test bug: ")
    changed = [line[len("+++ b/"):] for line in text.splitlines() if line.startswith("+++ b/")]
    assert changed and all(path.startswith("src/birch_lattice/") for path in changed)


@pytest.mark.parametrize("fault", FAULTS, ids=fault_id)
def test_patch_applies_to_the_tree(tmp_path, fault):
    shutil.copytree(ROOT / "src", tmp_path / "src")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-F0", "-i", str(ROOT / fault["patch"])],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

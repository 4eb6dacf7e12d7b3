import io

import pytest

from birch_lattice.npath import figures

EXPECTED = ("ron_ohm", "c_rf_ff")


def test_parse():
    text = "Circuit: switch\nron_ohm = 291.4\nother_figure = 3\nc_rf_ff = 1.6e+01\n"
    assert figures.parse_log(text, EXPECTED) == {"ron_ohm": 291.4, "c_rf_ff": 16.0}


@pytest.mark.parametrize("text", [
    "ron_ohm = 291.4\n",
    "ron_ohm = 291.4\nc_rf_ff = nan\n",
    "ron_ohm = 291.4\nc_rf_ff = 16 fF\n",
    "ron_ohm = 291.4\nc_rf_ff = sixteen\n",
    "ron_ohm = 291.4\nron_ohm = 292\nc_rf_ff = 16\n",
    "",
])
def test_bad_logs(text):
    with pytest.raises(ValueError):
        figures.parse_log(text, EXPECTED)


def test_collect_needs_every_corner(tmp_path):
    for corner in ("tt", "ff", "ss"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "run.log").write_text("ron_ohm = 1\nc_rf_ff = 2\n")
    with pytest.raises(FileNotFoundError):
        figures.collect(tmp_path, EXPECTED)


def test_csv_round_trip(tmp_path):
    table = {"tt": {"ron_ohm": 291.408, "c_rf_ff": 16.3964}, "ss_cold": {"ron_ohm": 547.387, "c_rf_ff": 16.4862}}
    handle = io.StringIO()
    figures.write_csv(handle, table, EXPECTED, "a test")
    path = tmp_path / "bench.csv"
    path.write_text(handle.getvalue())
    assert figures.read_csv(path) == table
    path.write_text("# header only\n")
    with pytest.raises(ValueError):
        figures.read_csv(path)
    path.write_text("corner,ron_ohm\ntt,1,2\n")
    with pytest.raises(ValueError):
        figures.read_csv(path)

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


# the response table of a signoff run

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_values_are_read_by_row_and_corner(tmp_path):
    path = values_file(tmp_path, ["rejection,tt,13.5,dB,schematic", "rejection,ff,12.5,dB,schematic",
                                  "area,npath_filter,70000,um2,layout"])
    table = figures.read_values(path, ["rejection"], ("ff", "tt"))
    assert table == {"ff": {"rejection": 12.5}, "tt": {"rejection": 13.5}}


@pytest.mark.parametrize("lines, message", [
    (["rejection,tt,13.5,dB,schematic"], "no rejection at ff"),
    (["rejection,tt,13.5,dB,schematic", "rejection,tt,13.6,dB,schematic", "rejection,ff,1,dB,schematic"], "twice"),
    (["rejection,tt,nan,dB,schematic", "rejection,ff,1,dB,schematic"], "not finite"),
    (["rejection,tt,13.5,dB", "rejection,ff,1,dB,schematic"], "unparsed line"),
    (["rejection,tt,high,dB,schematic", "rejection,ff,1,dB,schematic"], "could not convert"),
])
def test_bad_values_tables(tmp_path, lines, message):
    with pytest.raises(ValueError, match=message):
        figures.read_values(values_file(tmp_path, lines), ["rejection"], ("tt", "ff"))


def test_values_table_needs_its_file_and_header(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures.read_values(tmp_path / "none.csv", ["rejection"])
    path = tmp_path / "values.csv"
    path.write_text("row,value\n")
    with pytest.raises(ValueError, match="header"):
        figures.read_values(path, ["rejection"])


def test_response_table_takes_rows_and_post_figures_of_one_run(tmp_path):
    corners = ("tt", "ff")
    rows = [f"{row},{corner},{index + 0.5},x,schematic" for index, row in enumerate(figures.RESPONSE_ROWS)
            for corner in corners]
    (tmp_path / "spec").mkdir()
    values_file(tmp_path / "spec", rows)
    for corner in corners:
        folder = tmp_path / "spec" / "response" / corner
        folder.mkdir(parents=True)
        folder.joinpath("post.log").write_text("".join(f"{key} = {7 if corner == 'tt' else 8}\n"
                                                       for key in figures.RESPONSE_FIGURES))
    lines = figures.response_table(tmp_path, corners)
    assert lines[0][2] == [0.5, 0.5]
    assert lines[len(figures.RESPONSE_ROWS)][2] == [7, 8]
    handle = io.StringIO()
    figures.write_response_csv(handle, lines, "a run", corners)
    assert handle.getvalue().splitlines()[1] == "figure,unit,tt,ff"

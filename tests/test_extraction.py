import subprocess
import sys
from pathlib import Path

import pytest

from birch_lattice import extraction
from birch_lattice.npath import process
from birch_lattice.npath.figures import parse_log

from test_gm import FIGURES, run_bench

CASES = Path(__file__).parent / "cases" / "extraction"
# gm_cell_extracted.spice was written by `signoff extract signoff/npath_filter.toml gm_cell -D gm_extracted=` at ec38252
FIXTURES = Path(__file__).parent / "fixtures"


def devices(text):
    found = {}
    for line in extraction.joined_lines(text):
        device = extraction.mos_device(line)
        if device:
            found[device[0]] = device
    return found


def test_fingers_merge_with_turned_ones_swapped():
    merged = devices(extraction.merge_parallel((CASES / "fingers.spice").read_text()))
    name, drain, gate, source, body, model, parameters = merged["X0"]
    assert (drain, gate, source, body) == ("A", "G", "B", "VSS")
    assert parameters["m"] == "4" and "ng" not in parameters
    assert extraction.value(parameters["w"], "w") == pytest.approx(2e-6)
    # by hand: X0 and X2 as drawn, X1 and X3 with drain and source exchanged
    assert extraction.value(parameters["ad"], "ad") == pytest.approx((2 * 0.5e-12 + 2 * 0.2e-12) / 4)
    assert extraction.value(parameters["as"], "as") == pytest.approx((2 * 0.4e-12 + 2 * 0.3e-12) / 4)
    assert extraction.value(parameters["pd"], "pd") == pytest.approx((2 * 3e-6 + 2 * 1e-6) / 4)
    assert extraction.value(parameters["ps"], "ps") == pytest.approx((2 * 2e-6 + 2 * 1.5e-6) / 4)
    assert parameters["pre_layout"] == "0"


def test_other_length_width_or_net_stays_apart():
    merged = devices(extraction.merge_parallel((CASES / "fingers.spice").read_text()))
    assert sorted(merged) == ["X0", "X4", "X5", "X6"]
    for name in ("X4", "X5", "X6"):
        assert "m" not in merged[name][6]


@pytest.mark.parametrize("first, second", [("2u", "3u"), ("3u", "2u")])
def test_unequal_fingers_stay_apart_in_either_order(first, second):
    text = "\n".join(f"X{index} D G S B sg13_lv_pmos w={width} l=0.13u" for index, width in enumerate((first, second)))
    merged = devices(extraction.merge_parallel(text))
    assert {name: extraction.value(device[6]["w"], "w") for name, device in merged.items()} == pytest.approx(
        {"X0": extraction.value(first, "w"), "X1": extraction.value(second, "w")})


def test_other_lines_are_kept_in_order():
    out = extraction.merge_parallel((CASES / "fingers.spice").read_text()).splitlines()
    assert out[0].startswith("*") and out[1] == ".subckt pair A B G VSS"
    assert "Cw0 A B 1.5e-15" in out and "X7 A B VSS rppd w=2u l=2.43u" in out and out[-1] == ".ends pair"
    assert out.index("X0" + out[2][2:]) < out.index("Cw0 A B 1.5e-15")


def test_multi_finger_devices_keep_their_finger_count():
    text = "X0 D G S B sg13_lv_nmos w=4u l=0.13u ng=2\nX1 S G D B sg13_lv_nmos w=4u l=0.13u ng=2"
    (_, *_, parameters), = devices(extraction.merge_parallel(text)).values()
    assert parameters["ng"] == "2" and parameters["m"] == "2" and extraction.value(parameters["w"], "w") == pytest.approx(4e-6)
    mixed = "X0 D G S B sg13_lv_nmos w=4u l=0.13u ng=2\nX1 S G D B sg13_lv_nmos w=4u l=0.13u"
    assert len(devices(extraction.merge_parallel(mixed))) == 2


@pytest.mark.parametrize("line, message", [
    ("X0 D G S B sg13_lv_nmos w=2u l", "is not a parameter"),
    ("X0 D G S B sg13_lv_nmos l=0.13u", "has no w"),
    ("X0 D G S B sg13_lv_nmos w=2u l=0.13u m=2", "multiplied device"),
    ("X0 D G S B sg13_lv_nmos w=two l=0.13u", "is not a number"),
    ("+ w=2u", "begins with a continuation"),
])
def test_garbled_lines_are_refused(line, message):
    with pytest.raises(ValueError, match=message):
        extraction.merge_parallel(line)


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "birch_lattice.extraction", str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0 and "no extracted netlist" in result.stderr


# the gm cell as Magic extracts it

def test_gm_cell_keeps_its_widths():
    text = (FIXTURES / "gm_cell_extracted.spice").read_text()
    before = devices(text)
    after = devices(extraction.merge_parallel(text))
    assert len(before) == 208 and len(after) == 6

    def widths(found):
        totals = {}
        for _, *nets, model, parameters in found.values():
            key = (model, extraction.value(parameters["l"], "l"))
            copies = extraction.value(parameters.get("m", "1"), "m")
            totals[key] = totals.get(key, 0) + copies * extraction.value(parameters["w"], "w")
        return totals

    assert widths(after) == pytest.approx(widths(before))
    roles = process.ROLES
    assert widths(after)[("sg13_lv_pmos", roles["input"].length)] == pytest.approx(
        2 * roles["input"].finger_width * roles["input"].fingers)
    assert sum(part.count("Cw") for part in text.splitlines()) == sum(
        part.count("Cw") for part in extraction.merge_parallel(text).splitlines())


def test_gm_bench_reads_the_same_on_both_netlists(tmp_path):
    text = (FIXTURES / "gm_cell_extracted.spice").read_text()
    bias = subprocess.run([sys.executable, "-c", "from birch_lattice.npath import cells; print(cells.bias().netlist.text())"],
                          capture_output=True, text=True, check=True).stdout
    figures = {}
    for name, cell in (("fingers", text), ("merged", extraction.merge_parallel(text))):
        (tmp_path / name).mkdir()
        figures[name] = parse_log(run_bench(tmp_path / name, cell + bias).stdout, FIGURES)
    for figure in FIGURES:
        assert figures["merged"][figure] == pytest.approx(figures["fingers"][figure], rel=1e-5), figure


def test_one_instance_of_many_fingers_would_lose_their_fringe(tmp_path):
    """The kit divides the outer fringe by ng, so ng in place of m takes 63 fF off the node."""
    text = (FIXTURES / "gm_cell_extracted.spice").read_text()
    lines = []
    for line in extraction.merge_parallel(text).splitlines():
        device = extraction.mos_device(line)
        if device and "m" in device[6]:
            *head, parameters = device
            copies = int(parameters.pop("m"))
            for key in ("w", *extraction.SUMMED):
                parameters[key] = f"{copies * extraction.value(parameters[key], key):.6g}"
            line = " ".join([*head, *(f"{key}={word}" for key, word in parameters.items()), f"ng={copies}"])
        lines.append(line)
    as_fingers = "\n".join(lines) + "\n"
    bias = subprocess.run([sys.executable, "-c", "from birch_lattice.npath import cells; print(cells.bias().netlist.text())"],
                          capture_output=True, text=True, check=True).stdout
    figures = {}
    for name, cell in (("fingers", text), ("ng", as_fingers)):
        (tmp_path / name).mkdir()
        figures[name] = parse_log(run_bench(tmp_path / name, cell + bias).stdout, FIGURES)
    assert figures["ng"]["gm_ms"] == pytest.approx(figures["fingers"]["gm_ms"], rel=1e-4)
    assert figures["fingers"]["c_node_ff"] - figures["ng"]["c_node_ff"] == pytest.approx(63, abs=5)

import argparse
import functools
import math
from decimal import ROUND_CEILING, ROUND_FLOOR, Decimal
from pathlib import Path

from birch_lattice import netlist, tech
from birch_lattice.layout import write_gds
from birch_lattice.npath import benches, cells, floorplan, hand, process
from birch_lattice.npath.hand.common import apart, engineering, inward, positive, significant

DESIGN_POINT = {"f_lo": hand.switch.F_LO, "gm": hand.filter.DESIGN.g_m, "c_b": hand.filter.DESIGN.c_b,
                "r_b": hand.filter.DESIGN.r_b}


def within(name, value, low, high, unit, source):
    if low <= value <= high:
        return
    lower, upper = inward(low, high, unit)
    if value < low:
        shown, lower = apart(value, low, unit)
    else:
        shown, upper = apart(value, high, unit)
    raise ValueError(f"{name} = {shown} is outside {lower} to {upper}, {source}")


def check_ranges(f_lo, gm, c_b, r_b):
    """Each value inside the range that the generators draw and the hand analysis sizes."""
    within("r_b", r_b, *hand.arrays.r_b_span(), "Ω",
           f"the range of the {hand.arrays.R_B_WIDTH * 1e6:g} µm wide R_B rppd from its shortest to its longest")
    within("gm", gm, *hand.gm_cell.g_m_span(), "S",
           "the range of the gm cell from the longest to the shortest degeneration rppd")
    highest = hand.switch.highest_f_lo()
    if f_lo > highest:
        shown, limit = apart(f_lo, highest, "Hz")
        raise ValueError(f"f_lo = {shown} is above {limit}, where the widest switch whose bank fits in "
                         f"C_RF = {engineering(hand.switch.C_RF, 'F')} still meets "
                         f"R_on·C_RF <= {100 * (1 - hand.switch.TAU_HEADROOM):g} % of "
                         f"{hand.switch.TAU_FRACTION:g} of the quarter period at {hand.switch.DESIGN_CORNER}")
    within("c_b", c_b, *hand.arrays.c_b_span(gm, r_b, f_lo), "F",
           f"the range of a node drawn as {hand.arrays.UNITS} cap_cmim units from the smallest to the largest unit "
           f"that the array draws, with the node's fixed capacitance, which a larger gm, r_b or f_lo raises")


def check_reach(f_lo, gm, c_b, r_b):
    """The response about f_lo, as far as the hand analysis evaluates it and the tones reach, stays clear of baseband."""
    design = hand.filter.Design(gm, r_b, c_b)
    lowest = hand.filter.lowest_f_lo(design)
    if f_lo < lowest:
        shown, limit = apart(f_lo, lowest, "Hz")
        raise ValueError(f"f_lo = {shown} is below {limit}, the reach of the response of gm = {engineering(gm, 'S')}, "
                         f"r_b = {engineering(r_b, 'Ω')} and c_b = {engineering(c_b, 'F')} on either side of f_lo "
                         f"({hand.filter.RESPONSE_REACH}·(Δf + path bandwidth)), so its lower side would fold over "
                         f"0 Hz. A smaller gm or a larger r_b or c_b lowers this limit.")
    lowest = hand.corners.lowest_tone_f_lo(design)
    if f_lo <= lowest:
        shown, limit = apart(f_lo, lowest, "Hz")
        raise ValueError(f"f_lo = {shown} is not above {limit}, twice the highest baseband tone of the response and "
                         f"asymmetry benches for gm = {engineering(gm, 'S')}, r_b = {engineering(r_b, 'Ω')} and "
                         f"c_b = {engineering(c_b, 'F')}, so the lowest response bins would meet the baseband tones. "
                         f"A smaller gm or a larger r_b or c_b lowers this limit.")


def check_arguments(f_lo, gm, c_b, r_b):
    """The four values as floats, or ValueError for one that is no design that build() can draw."""
    values = tuple(positive(name, value) for name, value in (("f_lo", f_lo), ("gm", gm), ("c_b", c_b), ("r_b", r_b)))
    check_ranges(*values)
    check_reach(*values)
    return values


# ranges at the design point

def accepts(**changes):
    values = dict(DESIGN_POINT, **changes)
    try:
        check_arguments(values["f_lo"], values["gm"], values["c_b"], values["r_b"])
    except ValueError:
        return False
    return True


def grid_index(value, digits, rounding):
    """Place of a value on the ladder of numbers of `digits` significant digits, rounded onto it."""
    rounded = significant(value, digits, rounding)
    decade = rounded.adjusted()
    return decade * 9 * 10 ** (digits - 1) + int(rounded.scaleb(digits - 1 - decade)) - 10 ** (digits - 1)


def grid_value(index, digits):
    decade, step = divmod(index, 9 * 10 ** (digits - 1))
    return float(Decimal(step + 10 ** (digits - 1)).scaleb(decade - digits + 1))


def range_end(name, outside, digits):
    """The value of `digits` significant digits nearest `outside` that check_arguments takes for `name`.

    The others stay at the design point. Acceptance must hold from the design
    value out to the end and fail from there to `outside`.
    """
    inside = DESIGN_POINT[name]
    step = 1 if outside > inside else -1
    taken = grid_index(inside, digits, ROUND_FLOOR if step > 0 else ROUND_CEILING)
    refused = grid_index(outside, digits, ROUND_CEILING if step > 0 else ROUND_FLOOR)

    def takes(index):
        return accepts(**{name: grid_value(index, digits)})

    if not takes(taken) or takes(refused):
        raise ValueError(f"{name} is not taken at the design point or is taken at {outside:g}")

    # try first the step inside the outer value, where an end set by the argument's own span lies
    if takes(refused - step):
        return grid_value(refused - step, digits)
    refused -= step
    while abs(refused - taken) > 1:
        middle = (taken + refused) // 2
        if takes(middle):
            taken = middle
        else:
            refused = middle
    return grid_value(taken, digits)


@functools.lru_cache(maxsize=None)
def accepted_ranges(digits=3):
    """Least and greatest value of `digits` significant digits that check_arguments takes for each argument.

    The other three arguments stay at the design point. Each end costs up to
    a dozen checks of about a second each, where it is set by the response.
    """
    design = hand.filter.Design(DESIGN_POINT["gm"], DESIGN_POINT["r_b"], DESIGN_POINT["c_b"])
    spans = {
        "f_lo": (hand.filter.lowest_f_lo(design), hand.switch.highest_f_lo()),
        "gm": hand.gm_cell.g_m_span(),
        "c_b": hand.arrays.c_b_span(DESIGN_POINT["gm"], DESIGN_POINT["r_b"], DESIGN_POINT["f_lo"]),
        "r_b": hand.arrays.r_b_span(),
    }
    outer = 1 + 10.0 ** -(digits + 3)
    return {name: (range_end(name, low / outer, digits), range_end(name, high * outer, digits))
            for name, (low, high) in spans.items()}


def build(f_lo, gm, c_b, r_b, out="build"):
    """Netlists, benches and layout of every cell of the filter drawn so far."""
    f_lo, gm, c_b, r_b = check_arguments(f_lo, gm, c_b, r_b)
    out = Path(out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "netlists").mkdir(parents=True, exist_ok=True)

    switch = hand.switch.size_switch(f_lo)
    bank = cells.switch_bank(tech.snap(switch.finger_width * 1e6), tech.snap(switch.length * 1e6), switch.fingers)
    write_gds(out / "gds" / "switch_bank.gds", bank.layout)
    netlist.write(out / "netlists" / "switch_bank.spice", [bank.netlist],
                  "switch_bank, written by birch_lattice.npath.block")

    cell = hand.gm_cell.size_gm_cell(gm)
    gm_layout = cells.gm_cell(tech.snap(cell.rppd_width * 1e6), tech.snap(cell.rppd_length * 1e6))
    bias = cells.bias()
    for name, drawn in (("gm_cell", gm_layout), ("bias", bias)):
        write_gds(out / "gds" / f"{name}.gds", drawn.layout)
        netlist.write(out / "netlists" / f"{name}.spice", [drawn.netlist], f"{name}, written by birch_lattice.npath.block")

    # arrays
    design = hand.filter.Design(gm, r_b, c_b)
    r_b_length = tech.snap(hand.arrays.size_r_b(r_b) * 1e6)
    r_b_width = tech.snap(hand.arrays.R_B_WIDTH * 1e6)
    array = hand.arrays.size_array(hand.arrays.drawn_c_b(design, f_lo))
    unit_side = tech.snap(array.unit_side * 1e6)
    capacitors = cells.cb_array(unit_side)
    resistors = cells.rb_array(r_b_width, r_b_length)
    for name, drawn in (("cb_array", capacitors), ("rb_array", resistors)):
        write_gds(out / "gds" / f"{name}.gds", drawn.layout)
        netlist.write(out / "netlists" / f"{name}.spice", [drawn.netlist], f"{name}, written by birch_lattice.npath.block")

    # whole filter
    parts = floorplan.Parts(bank=bank, gm=gm_layout, bias=bias, capacitors=capacitors, resistors=resistors)
    block, _ = floorplan.npath_filter(parts)
    write_gds(out / "gds" / "npath_filter.gds", block.layout)
    filter_cells = [bank.netlist, gm_layout.netlist, bias.netlist, cells.npath_path_netlist(1),
                    cells.npath_path_netlist(-1), capacitors.netlist, resistors.netlist, cells.npath_filter_netlist()]
    netlist.write(out / "netlists" / "npath_filter.spice", filter_cells, "npath_filter, written by birch_lattice.npath.block")

    bench_folder = out / "npath_filter" / "benches"
    benches.write_switch_benches(bench_folder, f_lo, c_b)
    benches.write_gm_bench(bench_folder, f_lo, r_b, process.ROLES, process.BIAS_CURRENT)
    replicas = benches.Replicas(r_b_width, r_b_length, unit_side, tech.snap(switch.finger_width * 1e6),
                                tech.snap(switch.length * 1e6), switch.fingers)
    benches.write_response_bench(bench_folder, response_plan(design, f_lo), replicas)
    benches.write_asymmetry_bench(bench_folder, asymmetry_plan(design, f_lo))
    benches.write_arrays_bench(bench_folder, f_lo, r_b_width, r_b_length, unit_side)
    return {"switch_bank": bank, "gm_cell": gm_layout, "bias": bias, "cb_array": capacitors, "rb_array": resistors,
            "npath_filter": block}


def bench_plan(design, f_lo, grid, count):
    """Timing and tones of a coherent-tone bench: a window of whole LO periods whose bins fall on the tone grid."""
    periods = round(f_lo / grid)
    window = periods / f_lo
    samples = math.ceil(window / benches.SAMPLE_STEP - 1e-9)
    grid = 1 / window
    return {
        "f_lo": f_lo,
        "settling": hand.filter.settling_time(design, f_lo),
        "window": window,
        "sample_step": window / samples,
        "max_step": benches.MAX_STEP,
        "common_mode": benches.COMMON_MODE,
        "tones": benches.tone_plan(count(design, grid), grid, hand.gm_cell.TONE_AMPLITUDE),
        "design": {"g_m": design.g_m, "c_b": design.c_b, "r_b": design.r_b},
        "units": hand.arrays.UNITS,
        "bias_current": process.BIAS_CURRENT,
    }


def response_plan(design, f_lo):
    return bench_plan(design, f_lo, hand.gm_cell.TONE_GRID, hand.corners.tone_count)


def asymmetry_plan(design, f_lo):
    return bench_plan(design, f_lo, hand.corners.ASYMMETRY_GRID, hand.corners.asymmetry_tone_count)


def main():
    parser = argparse.ArgumentParser(description="build the N-path filter's views")
    parser.add_argument("--out", default="build")
    parser.add_argument("--f-lo", type=float, default=hand.switch.F_LO)
    parser.add_argument("--gm", type=float, default=hand.filter.DESIGN.g_m)
    parser.add_argument("--c-b", type=float, default=hand.filter.DESIGN.c_b)
    parser.add_argument("--r-b", type=float, default=hand.filter.DESIGN.r_b)
    arguments = parser.parse_args()
    try:
        build(arguments.f_lo, arguments.gm, arguments.c_b, arguments.r_b, arguments.out)
    except ValueError as error:
        parser.error(str(error))


if __name__ == "__main__":
    main()

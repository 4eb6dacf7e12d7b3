from birch_lattice.npath.hand.arrays import array_rows
from birch_lattice.npath.hand.common import engineering
from birch_lattice.npath.hand.corners import predicted_rows
from birch_lattice.npath.hand.filter import filter_rows, settling_rows
from birch_lattice.npath.hand.gm_cell import gm_rows, size_gm_cell
from birch_lattice.npath.hand.switch import size_switch, switch_rows


def design_table():
    return (switch_rows(size_switch()) + gm_rows(size_gm_cell()) + filter_rows() + array_rows() + settling_rows()
            + predicted_rows())


def format_table(rows):
    header = ("quantity", "value", "equation", "margin")
    cells = [header] + [(row.quantity, engineering(row.value, row.unit), row.equation, row.margin) for row in rows]
    widths = [max(len(line[column]) for line in cells) for column in range(len(header))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in cells)


def main():
    print(format_table(design_table()))

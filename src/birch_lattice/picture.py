import argparse
import os
import tempfile
from dataclasses import dataclass

import klayout.db as db
import klayout.lay as lay

from birch_lattice import tech

MAX_BYTES = 300 * 1024
WIDTH = 1600
MIN_WIDTH = 400
SHRINK = 0.8
MARGIN = 0.02

# indices into KLayout's built-in stipple table
SOLID = 0
HOLLOW = 1
DOTTED = 2
SPARSE_DOTS = 3
LEFT_HATCH = 4
LIGHT_LEFT_HATCH = 5
RIGHT_HATCH = 8
LIGHT_RIGHT_HATCH = 9
CROSS_HATCH = 12
LIGHT_CROSS_HATCH = 13


@dataclass(frozen=True)
class Style:
    layer: str
    colour: int
    pattern: int


# listed from the bottom of the stack up, since later entries paint over earlier ones
PALETTE = (
    Style("NWell", 0xC9A227, SPARSE_DOTS),
    Style("pSD", 0xE07B00, HOLLOW),
    Style("nSD", 0x6A5ACD, HOLLOW),
    Style("Activ", 0x1E9E3A, DOTTED),
    Style("SalBlock", 0x8B5A2B, HOLLOW),
    Style("GatPoly", 0xD62020, SOLID),
    Style("PolyRes", 0xF06CC0, LIGHT_CROSS_HATCH),
    Style("Cont", 0x202020, SOLID),
    Style("Metal1", 0x1F5FD6, LIGHT_LEFT_HATCH),
    Style("Via1", 0x0B2A6B, SOLID),
    Style("Metal2", 0x8A3FBF, RIGHT_HATCH),
    Style("Via2", 0x4B1A70, SOLID),
    Style("Metal3", 0x0F8F8F, LEFT_HATCH),
    Style("Via3", 0x075050, SOLID),
    Style("Metal4", 0x7A8A00, LIGHT_RIGHT_HATCH),
    Style("Via4", 0x444D00, SOLID),
    Style("Metal5", 0x0AA5C8, LIGHT_LEFT_HATCH),
    Style("MIM", 0xE35DAE, SOLID),
    Style("Vmim", 0x9A1F66, SOLID),
    Style("TopVia1", 0x7A4A00, SOLID),
    Style("TopMetal1", 0xE08A00, LIGHT_RIGHT_HATCH),
    Style("TopVia2", 0x5A4010, SOLID),
    Style("TopMetal2", 0x6B4E16, LIGHT_CROSS_HATCH),
    Style("prBoundary", 0x808080, HOLLOW),
)

SETTINGS = {
    "background-color": "#ffffff",
    "grid-visible": "false",
    "text-color": "#000000",
}


class PictureError(Exception):
    pass


def read_layout(gds):
    if not os.path.isfile(gds):
        raise PictureError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise PictureError(f"{gds}: cannot read the layout ({error})") from None
    return layout


def pick_cell(layout, gds, name=None):
    if name is not None:
        if not layout.has_cell(name):
            raise PictureError(f"{gds}: no cell named {name!r}")
        return layout.cell(name)
    tops = layout.top_cells()
    if not tops:
        raise PictureError(f"{gds}: the file holds no cells")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise PictureError(f"{gds}: several top cells ({names}); choose one with --cell")
    return tops[0]


def add_layer(view, source, colour, pattern):
    properties = lay.LayerProperties()
    properties.source = source
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)


def make_view(layout, cell, labels):
    view = lay.LayoutView()
    for key, value in SETTINGS.items():
        view.set_config(key, value)
    view.set_config("text-visible", "true" if labels else "false")

    index = view.show_layout(layout, False)
    view.cellview(index).cell = cell
    view.clear_layers()
    for style in PALETTE:
        number = tech.layer(style.layer).number
        add_layer(view, f"{number}/{tech.DRAWING}@1", style.colour, style.pattern)
        if labels and tech.TEXT in tech.layer(style.layer).purposes:
            add_layer(view, f"{number}/{tech.TEXT}@1", style.colour, HOLLOW)

    view.max_hier()
    return view


def frame(cell):
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError(f"cell {cell.name} has nothing to draw")
    margin = MARGIN * max(box.width(), box.height())
    return box.enlarged(margin, margin)


def widths(first):
    floor = min(MIN_WIDTH, first)
    width = first
    while True:
        yield width
        if width <= floor:
            return
        width = max(floor, int(width * SHRINK))


def render(gds, png, cell_name=None, width=WIDTH, labels=False, limit=MAX_BYTES):
    """Draw a cell of `gds` into `png` and return the width used, shrinking it until the file fits in `limit` bytes."""
    if not isinstance(width, int) or width < 1:
        raise PictureError(f"width of {width!r} pixels is not a positive whole number")
    layout = read_layout(gds)
    cell = pick_cell(layout, gds, cell_name)
    box = frame(cell)
    view = make_view(layout, cell, labels)

    folder = os.path.dirname(os.path.abspath(png))
    if not os.path.isdir(folder):
        raise PictureError(f"{png}: folder {folder} does not exist")
    handle, scratch = tempfile.mkstemp(prefix=".picture-", suffix=".png", dir=folder)
    os.close(handle)
    try:
        for trial in widths(width):
            height = max(1, round(trial * box.height() / box.width()))
            try:
                view.save_image_with_options(scratch, trial, height, 1, 1, 1.0, box, False)
            except RuntimeError as error:
                raise PictureError(f"{png}: cannot write the picture ({error})") from None
            size = os.path.getsize(scratch)
            if size <= limit:
                # mkstemp leaves the file readable by its owner only, and the rename would keep that
                os.chmod(scratch, 0o644)
                os.replace(scratch, png)
                return trial
        raise PictureError(f"{png}: {size} bytes at {trial} px wide is still over the {limit} byte limit")
    finally:
        if os.path.exists(scratch):
            os.remove(scratch)


def main():
    parser = argparse.ArgumentParser(description="draw a layout cell into a PNG for the datasheet")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to draw; the file's only top cell if left out")
    parser.add_argument("--width", type=int, default=WIDTH, help="picture width in pixels before any shrinking")
    parser.add_argument("--labels", action="store_true", help="draw the net labels")
    arguments = parser.parse_args()
    try:
        used = render(arguments.gds, arguments.png, arguments.cell, arguments.width, arguments.labels)
    except PictureError as error:
        parser.exit(1, f"{parser.prog}: error: {error}\n")
    print(f"{arguments.png}: {used} px wide, {os.path.getsize(arguments.png)} bytes")


if __name__ == "__main__":
    main()

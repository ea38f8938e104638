import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LONG_SIDE_PX = 900
MARGIN = 0.03

# name, GDS layer and datatype, colour, KLayout stipple
LAYERS = [
    ("nwell", 64, 20, "#b0b0b0", 3),
    ("diff", 65, 20, "#8fd18f", 0),
    ("tap", 65, 44, "#d0ecc0", 0),
    ("poly", 66, 20, "#e05050", 0),
    ("li", 67, 20, "#9467bd", 5),
    ("met1", 68, 20, "#1f77b4", 9),
    ("met2", 69, 20, "#ff7f0e", 4),
    ("met3", 70, 20, "#17becf", 8),
    ("met4", 71, 20, "#bcbd22", 5),
    ("met5", 72, 20, "#8c564b", 9),
]


class LayoutError(Exception):
    pass


def image_size(box, long_side=LONG_SIDE_PX):
    scale = long_side / max(box.width(), box.height())
    return max(1, round(box.width() * scale)), max(1, round(box.height() * scale))


def render(gds, cell, png, long_side=LONG_SIDE_PX):
    gds = Path(gds)
    if not gds.is_file():
        raise LayoutError(f"cannot read {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {gds}: {error}") from None
    if not layout.has_cell(cell):
        raise LayoutError(f"{gds} has no cell {cell}")
    box = layout.cell(cell).dbbox()
    if box.empty():
        raise LayoutError(f"{cell} in {gds} is empty")
    box = box.enlarged(MARGIN * box.width(), MARGIN * box.height())
    width, height = image_size(box, long_side)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    index = view.load_layout(str(gds), False)
    view.cellview(index).cell_name = cell
    view.clear_layers()
    for name, number, datatype, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{number}/{datatype}@{index + 1}"
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    try:
        view.save_image_with_options(str(png), width, height, 0, 1, 0, box, False)
    except RuntimeError as error:
        raise LayoutError(f"cannot write {png}: {error}") from None
    return width, height


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m rtwo.layout_png IN.gds CELL OUT.png", file=sys.stderr)
        return 2
    gds, cell, png = argv
    try:
        width, height = render(gds, cell, png)
    except LayoutError as error:
        print(f"rtwo.layout_png: {error}", file=sys.stderr)
        return 1
    print(f"{png}: {width} x {height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

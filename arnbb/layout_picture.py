"""Picture of the drawn core for the datasheet"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour of the layers shown
LAYERS = (
    (64, 20, 0xd0d0d0),  # nwell
    (65, 20, 0x20a020),  # diffusion
    (66, 20, 0xd02020),  # poly
    (67, 20, 0x8080ff),  # local interconnect
    (68, 20, 0x2040ff),  # metal1
    (69, 20, 0xe040e0),  # metal2
    (70, 20, 0x20c0c0),  # metal3
    (71, 20, 0xc0a000),  # metal4
)
SPACE_UM = 20.0


def combine(paths):
    """Place each cell's layout side by side in one layout, left to right."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    for path in paths:
        if not path.is_file():
            raise SystemExit(f"error: {path}: no such layout")
        print(f"reading {path}")
        source = db.Layout()
        source.read(str(path))
        cell = source.top_cell()
        copy = layout.create_cell(cell.name)
        copy.copy_tree(cell)
        box = copy.dbbox()
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + SPACE_UM
    return layout


def main(argv):
    if len(argv) < 2:
        print("usage: layout_picture.py OUT.png CELL.gds [CELL.gds ...]", file=sys.stderr)
        return 1
    layout = combine([Path(name) for name in argv[1:]])
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.max_hier()
    for layer, datatype, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(argv[0], 1200, 500)
    print(f"wrote {argv[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

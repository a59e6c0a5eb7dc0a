"""Draw a GDS cell as a PNG with a few SKY130 layers.

usage: python doc/plot_layout.py build/layout/CELL.gds doc/CELL.png
"""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, fill colour, name; later entries are drawn on top
LAYERS = [
    (64, 18, 0x9E9E9E, "deep n-well"),
    (64, 20, 0xC8B400, "n-well"),
    (65, 20, 0x2E9E2E, "diffusion"),
    (66, 20, 0xD02020, "poly"),
    (68, 20, 0x3060E0, "metal 1"),
    (69, 20, 0xB040D0, "metal 2"),
    (70, 20, 0x20B0B0, "metal 3"),
    (89, 44, 0xE08020, "MIM"),
    (71, 20, 0x806040, "metal 4"),
    (72, 20, 0x404040, "metal 5"),
]


def main(gds, png, width=800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cells()[0]
    view.select_cell(top.cell_index(), index)

    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if layer >= 71 else 5
        props.transparent = False
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    main(sys.argv[1], sys.argv[2])

# ------------------------------------------------------------------
# plot.py  PNG views of the drawn blocks for the datasheet
# ------------------------------------------------------------------
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = {
    "NWell": (31, 0, "#d8c8a0"),
    "Activ": (1, 0, "#40a040"),
    "GatPoly": (5, 0, "#d04040"),
    "Metal1": (8, 0, "#4060d0"),
    "Metal2": (10, 0, "#c060c0"),
    "Metal3": (30, 0, "#40a0a0"),
    "Metal4": (50, 0, "#e0a020"),
}


def plot(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    for name, (layer, datatype, colour) in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.bbox()
    height = int(width * box.height() / max(box.width(), 1))
    view.save_image(png, width, max(height, 100))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot.py LAYOUT.gds IMAGE.png WIDTH")
    plot(sys.argv[1], sys.argv[2], int(sys.argv[3]))

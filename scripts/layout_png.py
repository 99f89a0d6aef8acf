"""Generates doc/demod_core_layout.png from build/layout/demod_core.gds."""
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = {
    "68/20": ("metal1", 0x4060ff),
    "69/20": ("metal2", 0xff4080),
    "70/20": ("metal3", 0x30c060),
    "71/20": ("metal4", 0xc0a000),
    "72/20": ("metal5", 0x808080),
    "89/44": ("capm", 0xff8000),
    "65/20": ("diffusion", 0x20a020),
    "66/20": ("poly", 0xd02020),
    "64/20": ("nwell", 0x8080ff),
}


def render(gds, png, width=900, window=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds)
    view.max_hier()
    for spec, (name, color) in LAYERS.items():
        layer, datatype = spec.split("/")
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    if window:
        bbox = db.DBox(*window)
    else:
        bbox = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(width * bbox.height() / bbox.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, bbox, False)


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/demod_core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/demod_core_layout.png"
    window = [float(value) for value in sys.argv[3:7]] if len(sys.argv) > 6 else None
    render(gds, png, window=window)

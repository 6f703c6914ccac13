# ------------------------------------------------------------------------------
# layout_png.py  picture of the drawn core for the docs
# ------------------------------------------------------------------------------
# Its output, doc/plots/fusrail_core_layout.png, is generated: run
# `make layout-png` after `make layout` rather than editing the picture.

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/fusrail_core.gds"
PNG = "doc/plots/fusrail_core_layout.png"
WIDTH = 800

# layers shown, as GDS layer, datatype, colour and KLayout stipple
LAYERS = [
    (64, 20, 0xd8d8ff, 0),    # nwell
    (65, 20, 0x40c040, 0),    # diffusion
    (65, 44, 0x90e090, 0),    # tap
    (66, 20, 0xe04040, 0),    # poly
    (68, 20, 0x4080ff, 9),    # metal1
    (69, 20, 0xe0a000, 5),    # metal2
    (70, 20, 0x20b0b0, 9),    # metal3
    (71, 20, 0xc040c0, 5),    # metal4
    (89, 44, 0x606060, 3),    # MIM cap
]


def main():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(GDS, True)
    view.max_hier()

    # wire layers stippled, so that the devices under them show
    view.clear_layers()
    for layer, datatype, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = 0xff000000 | colour
        props.frame_color = 0xff000000 | colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)

    view.zoom_fit()
    box = view.cellview(index).layout().top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image_with_options(PNG, WIDTH, height, 0, 1, 0, db.DBox(), False)
    print(f"{PNG}: {WIDTH} x {height}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ============================================================================
# plot_layout.py  Picture of the comparator layout for the datasheet
# ============================================================================
# Generator of doc/comparator_layout.png, which is committed with it.
# Run with the Python that has the klayout module:
#   $PYTHON_EXE tools/plot_layout.py build/layout/comparator.gds doc/comparator_layout.png

import sys

import klayout.db as db
import klayout.lay as lay

# ---------------------------------------------------------------- layers
# (layer, datatype, fill colour, outline colour, stipple)
LAYERS = [
    (64, 20, 0xd8d8a0, 0x9a9a50, 1),    # nwell
    (65, 20, 0x30b040, 0x208030, 0),    # diffusion
    (65, 44, 0x70d070, 0x40a040, 0),    # tap
    (66, 20, 0xd03030, 0xa02020, 0),    # poly
    (67, 20, 0x8060c0, 0x604090, 2),    # local interconnect
    (68, 20, 0x4080e0, 0x3060b0, 3),    # metal1
    (69, 20, 0xe09030, 0xb07020, 3),    # metal2
    (70, 20, 0x40b0b0, 0x308080, 5),    # metal3
    (89, 44, 0x903090, 0x702070, 1),    # capacitor (capm)
    (71, 20, 0xc0c040, 0x909020, 6),    # metal4
]


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, fill, frame, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.cellview(index).layout().top_cell().dbbox()
    height = int(width * box.height() / box.width()) + 1
    view.save_image(png, width, height)
    print(f"comparator = {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])

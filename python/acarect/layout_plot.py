#!/usr/bin/env python3
"""Picture of a drawn cell for the documents; needs KLayout's Python module."""
import sys

import klayout.lay as lay

# (layer, datatype, fill colour, name)
LAYERS = [
    (64, 18, 0xc8b4dc, "dnwell"),
    (64, 20, 0xe6e6b4, "nwell"),
    (65, 20, 0x4caf50, "diff"),
    (65, 44, 0x2e7d32, "tap"),
    (66, 20, 0xd32f2f, "poly"),
    (67, 20, 0x8d6e63, "li1"),
    (68, 20, 0x1e88e5, "met1"),
    (69, 20, 0xab47bc, "met2"),
    (70, 20, 0xff9800, "met3"),
]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_plot.py GDS PNG")
    source, target = sys.argv[1:]
    view = lay.LayoutView()
    view.load_layout(source, False)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 1100, 700)


if __name__ == "__main__":
    main()

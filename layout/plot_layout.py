#!/usr/bin/env python3
import argparse
import os

import klayout.lay as lay

# GDS layer and datatype of the IHP SG13G2 layers shown, with their colours, bottom first.
LAYERS = [
    ((31, 0), "NWell", 0xd8e8d0),
    ((1, 0), "Activ", 0x2e9e3e),
    ((5, 0), "GatPoly", 0xd0302a),
    ((6, 0), "Cont", 0x202020),
    ((8, 0), "Metal1", 0x2860c8),
    ((19, 0), "Via1", 0x101060),
    ((10, 0), "Metal2", 0xc040c0),
]


def plot(gds, cell, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), name, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{name} {layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0 if layer in (31, 6, 19) else 5
        view.insert_layer(view.end_layers(), node)
    layout = view.cellview(0).layout()
    view.cellview(0).cell = layout.cell(cell)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, width, height, 0, 0, 0, view.box(), False)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot sram_cell10t and sram_array")
    parser.add_argument("--gds", default="build/layout/sram_array.gds")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    plot(args.gds, "sram_cell10t", os.path.join(args.out, "sram_cell10t_layout.png"), 420, 600)
    plot(args.gds, "sram_array", os.path.join(args.out, "sram_array_layout.png"), 560, 800)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

"""Draw build/gds/driver_core.gds as a small PNG for the documentation."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, fill colour; wells first, metals last
LAYERS = [
    ((64, 18), 0x606060, "deep n-well"),
    ((64, 20), 0xb0b0ff, "n-well"),
    ((65, 20), 0x40c040, "diffusion"),
    ((66, 20), 0xe03030, "poly"),
    ((67, 20), 0xc080ff, "local interconnect"),
    ((68, 20), 0x4080ff, "metal1"),
    ((69, 20), 0xff80c0, "metal2"),
    ((70, 20), 0x40e0e0, "metal3"),
    ((71, 20), 0xffc040, "metal4"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--height", type=int, default=700)
    arguments = parser.parse_args(argv)

    view = lay.LayoutView()
    index = view.load_layout(arguments.gds, True)
    view.max_hier()
    for (layer, datatype), colour, name in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0 if layer == 64 and datatype == 18 else 1
        node.name = name
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(arguments.png, arguments.width, arguments.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Floorplan picture of the drawn core, for the documentation."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom up: (layer, datatype, fill colour, dither pattern)
SHOWN = [
    (64, 20, 0xb0b0b0, 1),   # nwell
    (65, 20, 0x3fa34d, 0),   # diffusion
    (65, 44, 0x7fd08a, 0),   # taps
    (66, 20, 0xd03030, 0),   # poly
    (68, 20, 0x3050e0, 0),   # met1
    (69, 20, 0xd08020, 0),   # met2
    (70, 20, 0x30b0b0, 0),   # met3
    (71, 20, 0x9040c0, 0),   # met4
    (89, 44, 0x202020, 2),   # MIM top plate
]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/gavrel_core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/gavrel_core_layout.png"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, dither in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()

    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(png, 1100, 1100, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main()

"""Render the MDAC core's GDS to a PNG with the kit's layer colours (make layout-png)."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

# Layers drawn in the picture: wells and devices, then the metals up to the MIM plates. Leaving out
# the implants, the buried layer and the text keeps the picture readable at this size.
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(args.gds), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()

    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layers, props)
        layers.next()

    box = view.active_cellview().cell.dbbox().enlarged(5, 5)
    height = round(args.width * box.height() / box.width())
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(args.png), args.width, height, 0, 0, 0, box, False)
    print(f"wrote {args.png} ({args.png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()

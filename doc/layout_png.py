import argparse
import os
import sys

import klayout.lay as lay

LAYERS = "66/20 67/20 68/20 69/20 70/20 71/20 72/20 89/44 64/18 64/20"


def main():
    parser = argparse.ArgumentParser(description="PNG of a drawn cell from its GDS")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"no GDS at {args.gds}; run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

    # poly, li, metals, MIM, wells and deep n-well only, so the plan stays readable
    shown = set(LAYERS.split())
    for layer in view.each_layer():
        layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in shown
    view.max_hier()

    bbox = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(args.width * bbox.height() / bbox.width())
    view.resize(args.width, height)
    view.zoom_box(bbox)
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ============================================================================
# plot_layout.py  small PNG of the drawn core
# ============================================================================
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

SOURCE = "build/gds/vq_core.gds"
OUTPUT = "doc/vq_core_layout.png"
WIDTH  = 900
HEIGHT = 900


def layer_properties():
    path = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech",
                        "klayout", "tech", "sg13g2.lyp")
    return path if os.path.isfile(path) else None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a PNG of a GDS.")
    parser.add_argument("gds", nargs="?", default=SOURCE)
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        print(f"plot_layout: no such file: {args.gds}")
        return 2

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    properties = layer_properties()
    if properties:
        view.load_layer_props(properties)
    else:
        view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()

    # Hide the marker layers, which cover the devices with hatching.
    hidden = {(40, 0), (51, 0), (52, 0), (63, 0), (111, 0), (44, 0), (32, 0)}
    layout = view.cellview(index).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is not None and (info.layer, info.datatype) in hidden:
            node.visible = False

    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    view.save_image(args.output, WIDTH, HEIGHT)
    print(f"plot_layout: {args.output}  {os.path.getsize(args.output) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())

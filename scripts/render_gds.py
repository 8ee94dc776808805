# ----------------------------------------------------------------------------
# render_gds.py  PNG of a drawn cell with the kit's colours
# ----------------------------------------------------------------------------
import argparse
import os
import sys

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a GDS cell to PNG")
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=820)
    args = parser.parse_args(argv)

    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech",
                       "sky130A.lyp")
    for path in (args.gds, lyp):
        if not os.path.isfile(path):
            print(f"render_gds: missing {path}", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()

    # Boundary and marker layers hide the devices at this size, so only
    # drawing layers stay visible.
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = node.source_datatype in (20, 44) or node.source_layer == 89
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.save_image(args.out, args.width, args.height)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

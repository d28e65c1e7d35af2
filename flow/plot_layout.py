# ----------------------------------------------------------------------------
# plot_layout.py  picture of the routed ruby_ctrl GDS
# ----------------------------------------------------------------------------
import argparse
import os
import sys

import klayout.lay as lay


def main(argv):
    parser = argparse.ArgumentParser(description="PNG of a GDS with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--layers", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
    parser.add_argument("--size", type=int, default=640)
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, 0)
    view.load_layer_props(args.layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.size, args.size)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

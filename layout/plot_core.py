import argparse
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
LIMIT_BYTES = 200_000


def plot(gds, png, width):
    if not os.path.isfile(gds):
        sys.exit(f"no layout {gds}: run make layout first")
    if not os.path.isfile(LAYER_PROPERTIES):
        sys.exit(f"no layer properties {LAYER_PROPERTIES}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)
    size = os.path.getsize(png)
    if size >= LIMIT_BYTES:
        os.remove(png)
        sys.exit(f"{png} came out at {size} bytes, over {LIMIT_BYTES}; give a smaller width")
    print(f"wrote the core layout figure {png}, {width} x {height} pixels, {size} bytes")


def run():
    parser = argparse.ArgumentParser(description="Draws the figure of the core layout from its GDS.")
    parser.add_argument("--gds", default="build/layout/kazrace_core.gds")
    parser.add_argument("--png", default="doc/kazrace_core.png")
    parser.add_argument("--width", type=int, default=1000)
    arguments = parser.parse_args()
    plot(arguments.gds, arguments.png, arguments.width)


if __name__ == "__main__":
    run()

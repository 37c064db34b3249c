"""Draws a small PNG of a layout with the kit's KLayout layer colours, for the
datasheet. Run from the repository root after `make layout`:

    python3 docs/plot_layout.py build/layout/core.gds docs/core_layout.png
"""
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def plot(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 docs/plot_layout.py LAYOUT.gds OUT.png")
    plot(sys.argv[1], sys.argv[2])

# ==============================================================================
# layout_png.py    renders a drawn cell's GDS as a small PNG
# ==============================================================================
import argparse
import os
import sys

import klayout.lay as lay


def render(gds, cell, png, width, height):
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no layout {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyt"), True)
    layout = view.cellview(0).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"layout_png: {gds} holds no cell {cell}")
    view.select_cell(top.cell_index(), 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)
    box = top.dbbox()
    print(f"{cell}: {box.width():.1f} x {box.height():.1f} um, written to {png}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="render a cell of a GDS file as PNG")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=600)
    options = parser.parse_args()
    render(options.gds, options.cell, options.png, options.width, options.height)

#!/usr/bin/env python3
"""Layout picture for the datasheet."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 640


def render(gds, png, layer_properties):
    """Draw the top cell of gds with the kit's colours into png."""
    if not os.path.isfile(gds):
        raise SystemExit(f"render: no layout {gds}")
    if not os.path.isfile(layer_properties):
        raise SystemExit(f"render: no layer properties {layer_properties}")

    # load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()

    # keep the cell's aspect ratio in the picture
    box = view.active_cellview().cell.dbbox()
    if box.empty() or box.width() <= 0:
        raise SystemExit(f"render: {gds} is empty")
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, height)
    print(f"render: {png} from {gds}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: render.py CELL.gds CELL.png LAYERS.lyp")
    render(*sys.argv[1:])

#!/usr/bin/env python3
"""Picture of the routed logic from the flow's final GDS, for the datasheet.

Runs under the Python that has the klayout module (PYTHON_EXE):
    $PYTHON_EXE flow/layout_plot.py build/flow/orfs/results/asap7/rx_digital/base/6_final.gds doc/layout_logic.png"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PIXELS = 700
SHOWN = {19: "#c8c8c8", 20: "#3060c0", 30: "#c04040", 40: "#40a040", 50: "#c0a030", 60: "#8040c0"}   # M1 to M6


def plot(gds, png):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        raise ValueError(f"{gds}: no top cell with content")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.clear_layers()
    for info in layout.layer_infos():
        if info.layer not in SHOWN:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{info.layer}/{info.datatype}@{index + 1}"
        props.fill_color = props.frame_color = int(SHOWN[info.layer][1:], 16)
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = int(PIXELS * box.height() / box.width())
    view.save_image(str(png), PIXELS, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: layout_plot.py FINAL.gds OUT.png", file=sys.stderr)
        sys.exit(2)
    try:
        plot(Path(sys.argv[1]), Path(sys.argv[2]))
    except (OSError, RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

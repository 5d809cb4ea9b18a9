#!/usr/bin/env python3
"""Draws the drawn blocks and the core that holds them side by side into doc/layout.png, from the GDS
that make layout writes."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ("fincat_bias", "fincat_mirror", "fincat_comparator", "fincat_switches", "fincat_core")
GAP_UM = 6.0
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/layout"
    target = argv[2] if len(argv) > 2 else "doc/layout.png"
    layout = db.Layout()
    top = layout.create_cell("fincat_layout_plot")
    x = 0.0
    for name in CELLS:
        path = os.path.join(folder, f"{name}.gds")
        if not os.path.isfile(path):
            print(f"plot_layout: no {path} (run make layout)", file=sys.stderr)
            return 1
        part = db.Layout()
        part.read(path)
        source = part.cell(name)
        if source is None:
            print(f"plot_layout: {path} has no cell {name}", file=sys.stderr)
            return 1
        cell = layout.create_cell(name)
        cell.copy_tree(source)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.select_cell(top.cell_index(), index)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 1100, 480)
    print(f"plot_layout: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

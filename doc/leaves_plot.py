#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ("comparator", "sample_tg", "cdac_driver", "sr_latch")
PNG = ROOT / "doc" / "leaves_layout.png"
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
GAP_UM = 8.0

# Active, GatPoly, Metal1 to Metal5, MIM, TopMetal1, NWell, nBuLay (GDS layer, datatype)
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (31, 0), (32, 0)}


def merged():
    """The drawn leaves side by side in one layout, the comparator and the gate on top."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("leaves")
    x, y, row_height = 0.0, 0.0, 0.0
    for index, name in enumerate(LEAVES):
        path = ROOT / "build" / "layout" / f"{name}.gds"
        if not path.exists():
            sys.exit(f"{path} is missing: run make layout")
        source = db.Layout()
        source.read(str(path))
        leaf = layout.create_cell(name)
        leaf.copy_tree(source.cell(name))
        box = leaf.dbbox()
        if index == 2:
            x, y = 0.0, y - row_height - GAP_UM
        top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(x - box.left, y - box.top)))
        x += box.width() + GAP_UM
        row_height = max(row_height, box.height())
    return layout


def main():
    view = lay.LayoutView()
    view.show_layout(merged(), False)
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(layers, node)
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(str(PNG), 1100, 500)
    print(f"wrote {PNG.relative_to(ROOT)}, {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
ROWS = (("comparator", "sample_tg", "late_join"), ("cdac_driver", "sr_latch"))
PNG = ROOT / "doc" / "leaves_layout.png"
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
GAP_UM = 8.0
LABEL_UM = 2.5
LABEL_GAP_UM = 1.5
SCALE_UM = 10.0
FONT = 2  # KLayout's scalable sans font, drawn at the text's size in um
CHARACTER_UM = 0.9 * LABEL_UM  # advance of that font, measured on the plot

# Active, GatPoly, Metal1 to Metal5, MIM, TopMetal1, NWell, nBuLay (GDS layer, datatype)
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (31, 0), (32, 0)}

# The scale bar and the names go on two layers that the kit does not use. The names' layer is
# drawn white, so that KLayout's mark at each text origin disappears, and texts are drawn black.
BAR_LAYER = (250, 0)
NAME_LAYER = (251, 0)


def read_leaves():
    paths = {name: ROOT / "build" / "layout" / f"{name}.gds" for row in ROWS for name in row}
    missing = [str(path.relative_to(ROOT)) for path in paths.values() if not path.exists()]
    if missing:
        sys.exit(f"missing {', '.join(missing)}: run make layout")
    sources = {}
    for name, path in paths.items():
        source = db.Layout()
        source.read(str(path))
        if source.cell(name) is None:
            sys.exit(f"{path.relative_to(ROOT)} has no cell named {name}")
        sources[name] = source
    return sources


def add_text(cell, layer, text, x, y):
    cell.shapes(layer).insert(db.DText(text, db.DTrans(db.DVector(x, y)), LABEL_UM, FONT))


def merged():
    """The drawn leaves in rows, each named above its cell, and a scale bar under the last row."""
    sources = read_leaves()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("leaves")
    names = layout.layer(*NAME_LAYER)

    y = 0.0
    for row in ROWS:
        x, row_height = 0.0, 0.0
        for name in row:
            leaf = layout.create_cell(name)
            leaf.copy_tree(sources[name].cell(name))
            box = leaf.dbbox()
            top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(x - box.left, y - box.top)))
            add_text(top, names, name, x, y + LABEL_GAP_UM)
            x += max(box.width(), len(name) * CHARACTER_UM) + GAP_UM
            row_height = max(row_height, box.height())
        y -= row_height + GAP_UM + LABEL_UM + LABEL_GAP_UM

    # SCALE BAR
    bar_top = y + LABEL_UM + LABEL_GAP_UM
    top.shapes(layout.layer(*BAR_LAYER)).insert(db.DBox(0.0, bar_top - 0.6, SCALE_UM, bar_top))
    add_text(top, names, f"{SCALE_UM:g} um", SCALE_UM + 2.0, bar_top - 0.3 - LABEL_UM / 2)
    return layout


def main():
    view = lay.LayoutView()
    view.show_layout(merged(), False)
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    for (layer, datatype), color in ((BAR_LAYER, 0x101010), (NAME_LAYER, 0xffffff)):
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = node.frame_color = color
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN | {BAR_LAYER, NAME_LAYER}
        view.set_layer_properties(layers, node)
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#101010")
    view.set_config("text-font", str(FONT))
    view.set_config("apply-text-trans", "true")

    # A text has no extent in the bounding box, so room is left for the names of the top row.
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(db.DBox(box.left - 2.0, box.bottom - 2.0, box.right + 2.0, box.top + LABEL_UM + 2.0))
    view.save_image(str(PNG), 1100, 560)
    print(f"wrote {PNG.relative_to(ROOT)}, {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()

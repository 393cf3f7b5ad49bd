#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "cdac.gds"
PNG = ROOT / "doc" / "cdac_layout.png"
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Metal3, Metal4, Metal5, MIM, TopMetal1, TopMetal2 (GDS layer, datatype)
SHOWN = {(30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0)}


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make -f layout/layout.mk")
    view = lay.LayoutView()
    view.load_layout(str(GDS), 0)
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # Plates, MIM, straps and tracks only, so the wiring reads at this size
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        shown = (node.source_layer, node.source_datatype) in SHOWN
        node.visible = shown
        if shown:
            node.dither_pattern = 1 if node.source_layer in (36, 126, 134) else 5
        view.set_layer_properties(layers, node)
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(str(PNG), 1100, 1000)
    print(f"wrote {PNG.relative_to(ROOT)}, {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()

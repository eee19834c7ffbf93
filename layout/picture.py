#!/usr/bin/env python3
"""Render build/layout/core.gds to doc/core_layout.png with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 1200
# fill layers above Metal3 would hide the arrays, and text clutters the picture
HIDDEN = {(63, 0), (51, 0), (44, 0), (40, 0), (30, 25), (8, 25), (10, 25), (8, 2), (5, 2), (31, 2)}


def render(gds, layer_properties, out, width, hidden=(), margin_um=2):
    """Draw every layer of gds but the hidden ones into a PNG of the given width."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in hidden:
            layer.visible = False
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(margin_um, margin_um))
    height = round(width * box.height() / box.width())
    view.save_image(str(out), width, height)


def main():
    gds = ROOT / "build/layout/core.gds"
    if not gds.exists():
        sys.exit(f"{gds.relative_to(ROOT)} is missing: run make layout first")
    out = ROOT / "doc/core_layout.png"
    render(gds, LAYER_PROPERTIES, out, WIDTH, HIDDEN)
    print(f"wrote {out.relative_to(ROOT)}, {out.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# vga_core layout plot

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# doc/vga_core_layout.png is written by this script (make layout-plot) and committed; never edit it by hand.

# layer colours, bottom up
LAYERS = [
    ((31, 0), 0x3a6e3a, "NWell"),
    ((1, 0), 0x2e8b57, "Activ"),
    ((14, 0), 0xc8a000, "pSD"),
    ((5, 0), 0xd03030, "GatPoly"),
    ((128, 0), 0x8b0000, "PolyRes"),
    ((8, 0), 0x4060ff, "Metal1"),
    ((10, 0), 0xb040ff, "Metal2"),
    ((30, 0), 0x20c0c0, "Metal3"),
    ((50, 0), 0xff8020, "Metal4"),
    ((67, 0), 0xa0a0a0, "Metal5"),
    ((36, 0), 0xff60a0, "MIM"),
    ((126, 0), 0xe0e060, "TopMetal1"),
]


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/vga_core.gds")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/vga_core_layout.png")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(source), True)
    view.max_hier()

    # one properties entry per drawn layer
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()

    # picture under 300 kB
    box = view.active_cellview().cell.dbbox()
    width = 2400
    height = max(200, int(width * box.height() / box.width()) + 40)
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(target), width, height, 1, 1, 0, db.DBox(), False)
    print(f"plot: wrote {target} ({target.stat().st_size // 1024} kB) from {source}")


if __name__ == "__main__":
    main()

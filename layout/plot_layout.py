#!/usr/bin/env python3
"""Renders the three drawn blocks from build/gds into doc/layout.png."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["rnsf_network", "amplifier", "cmfb"]
GAP = 20.0


def main():
    layout = db.Layout()
    top = layout.create_cell("drawn_core")
    x = 0.0
    for name in BLOCKS:
        path = ROOT / "build/gds" / f"{name}.gds"
        if not path.is_file():
            sys.exit(f"plot_layout: {path} is missing, run make layout first")
        block = db.Layout()
        block.read(str(path))
        cell = layout.create_cell(name)
        cell.copy_tree(block.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(str(ROOT / "doc/layout.png"), 1400, 420)


if __name__ == "__main__":
    main()

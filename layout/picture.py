#!/usr/bin/env python3
"""Renders the drawn macro into doc/layout.png and prints its size."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds/springmass.gds"
PICTURE = ROOT / "doc/layout.png"
WIDTH = 1400


def main():
    if not GDS.is_file():
        sys.exit(f"picture: {GDS} is missing, run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), False)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(db.DVector(box.width() * 0.01, box.width() * 0.01)))
    view.save_image(str(PICTURE), WIDTH, round(WIDTH * box.height() / box.width()))
    print(f"springmass: {box.width():.2f} x {box.height():.2f} um, drawn into {PICTURE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

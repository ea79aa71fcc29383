#!/usr/bin/env python3
"""Places the drawn blocks as in the core, prints the wires between them, and renders doc/layout.png."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
# Magic gave 0.081 to 0.089 fF/um for an isolated 0.3 um wire on met1 to met4
FF_PER_UM = 0.09

# block origins in the core (um), RNSF network left, amplifier, CMFB right
PLACES = {"rnsf_network": (0.0, 0.0), "amplifier": (279.0, -5.8), "cmfb": (403.93, -54.0)}

# wires between blocks; p and n of a pair are routed to the longer length of the two
PAIRS = [
    (("gatep", "rnsf_network", "amplifier"), ("gaten", "rnsf_network", "amplifier")),
    (("firstp", "rnsf_network", "amplifier"), ("firstn", "rnsf_network", "amplifier")),
    (("outp", "rnsf_network", "amplifier"), ("outn", "rnsf_network", "amplifier")),
    (("outp", "amplifier", "cmfb"), ("outn", "amplifier", "cmfb")),
]
SINGLES = [("cmctl", "amplifier", "cmfb"), ("vbcm", "amplifier", "cmfb")]


def pins(layout, cell):
    """Label positions of a block, by port name."""
    found = {}
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 5:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((shape.text.x * layout.dbu, shape.text.y * layout.dbu))
    return found


def facing(points, other_x):
    """The pin of a port closest to the block it connects to."""
    return min(points, key=lambda point: abs(point[0] - other_x))


def main():
    core = db.Layout()
    top = core.create_cell("drawn_core")
    metal = core.layer(70, 20)
    ports = {}
    for name, (x, y) in PLACES.items():
        path = ROOT / "build/gds" / f"{name}.gds"
        if not path.is_file():
            sys.exit(f"floorplan: {path} is missing, run make layout first")
        block = db.Layout()
        block.read(str(path))
        cell = core.create_cell(name)
        cell.copy_tree(block.cell(name))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        ports[name] = {port: [(px + x, py + y) for px, py in places] for port, places in pins(block, block.cell(name)).items()}

    def route(net, left, right):
        if net not in ports[left] or net not in ports[right]:
            sys.exit(f"floorplan: {net} is not labelled on both {left} and {right}")
        start = facing(ports[left][net], PLACES[right][0])
        end = facing(ports[right][net], PLACES[left][0])
        middle = (start[0] + end[0]) / 2
        for (xa, ya), (xb, yb) in ((start, (middle, start[1])), ((middle, start[1]), (middle, end[1])), ((middle, end[1]), end)):
            box = db.DBox(min(xa, xb) - 0.2, min(ya, yb) - 0.2, max(xa, xb) + 0.2, max(ya, yb) + 0.2)
            top.shapes(metal).insert(box)
        return abs(end[0] - start[0]) + abs(end[1] - start[1])

    loads = {}
    for pair in PAIRS:
        length = max(route(*wire) for wire in pair)
        for net, _, _ in pair:
            loads[net] = loads.get(net, 0.0) + length
    for wire in SINGLES:
        loads[wire[0]] = loads.get(wire[0], 0.0) + route(*wire)
    print(f"{'net':8s} {'length um':>10s} {'load fF':>8s}")
    for net, length in loads.items():
        print(f"{net:8s} {length:10.1f} {length * FF_PER_UM:8.1f}")

    view = lay.LayoutView()
    view.show_layout(core, False)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(str(ROOT / "doc/layout.png"), 1400, 400)


if __name__ == "__main__":
    main()

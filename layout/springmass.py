#!/usr/bin/env python3
"""Places the five drawn blocks into the macro springmass and draws the wires between them."""

import sys

import klayout.db as db

from drawing import GDS, Box, Drawing

# block origins in the macro (um)
PLACES = {
    "rnsf_network": (0.0, 0.0),
    "amplifier": (281.0, -5.8),
    "cmfb": (405.93, -54.0),
}

# channel between the RNSF network (right edge 188) and the amplifier (left edge 200)
# Horizontals run on met1 and verticals on met2 under a vss plane on met3; the gate pair runs
# on met4 above the plane and drops to the amplifier's met2 pins through holes in it.
CHANNEL = (188.0, 200.0)
CHANNEL_VERTICALS = {"firstp": 189.5, "outp": 190.7, "outn": 191.9, "firstn": 193.1}
CHANNEL_SHIELD = 194.5
GATE_DROPS = {"gatep": 196.0, "gaten": 197.6}
GATE_WIDTH = 0.4

# amplifier to CMFB: met2 horizontals, met3 verticals, met3 stubs into the CMFB's pins
CMFB_VERTICALS = {"vbcm": 364.0, "outp": 365.5, "cmctl": 367.0, "outn": 368.5}
CMFB_VIA_X = 372.0


def load_block(drawing, top, name):
    """Copies a block's GDS into the macro, places it and returns its pins by port name."""
    path = GDS / f"{name}.gds"
    if not path.is_file():
        sys.exit(f"springmass: {path} is missing, draw the block first")
    source = db.Layout()
    source.read(str(path))
    cell = drawing.layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    x, y = PLACES[name]
    drawing.place(top, cell, x, y)
    pins = {}
    for index in source.layer_indexes():
        info = source.get_info(index)
        if info.datatype != 16:
            continue
        label_layer = source.find_layer(info.layer, 5)
        labels = [(s.text.string, s.text.x * source.dbu, s.text.y * source.dbu)
                  for s in source.cell(name).shapes(label_layer).each() if s.is_text()]
        for shape in source.cell(name).shapes(index).each():
            box = shape.dbbox()
            for text, lx, ly in labels:
                if box.left <= lx <= box.right and box.bottom <= ly <= box.top:
                    metal = {67: "li", 68: "met1", 69: "met2", 70: "met3", 71: "met4"}[info.layer]
                    pins.setdefault(text, []).append((metal, Box(box.left + x, box.bottom + y, box.right + x, box.top + y)))
    return pins


def pin(pins, block, net, side=None):
    """The one pin of net on a block, or the one on the named side (left or right)."""
    found = pins[block].get(net)
    if not found:
        sys.exit(f"springmass: {block} has no pin {net}")
    if side:
        found = sorted(found, key=lambda item: item[1].cx)
        found = [found[0] if side == "left" else found[-1]]
    if len(found) != 1:
        sys.exit(f"springmass: {block} has {len(found)} pins {net}, name a side")
    return found[0]


def draw_channel(drawing, top, pins):
    """Gate, first-stage and output pairs from the RNSF network to the amplifier."""
    left, right = CHANNEL
    landing = right - 0.7

    # first-stage and output pairs
    for net, x in CHANNEL_VERTICALS.items():
        start_metal, start = pin(pins, "rnsf_network", net)
        _, end = pin(pins, "amplifier", net, "left")
        if start_metal != "met1":
            drawing.wire(top, start_metal, [(start.x1, start.cy), (left + 0.35, start.cy)], 0.3)
            drawing.via(top, left + 0.35, start.cy, "met1", start_metal)
        drawing.wire(top, "met1", [(left, start.cy), (x, start.cy)], 0.3)
        drawing.via(top, x, start.cy, "met1", "met2")
        drawing.wire(top, "met2", [(x, start.cy), (x, end.cy)], 0.3)
        drawing.via(top, x, end.cy, "met1", "met2")
        drawing.wire(top, "met1", [(x, end.cy), (landing, end.cy)], 0.3)
        drawing.via(top, landing, end.cy, "met1", "met2")
        drawing.wire(top, "met2", [(landing, end.cy), (right + 0.2, end.cy)], 0.3)

    # gate pair on met4
    drops = []
    for net, x in GATE_DROPS.items():
        _, start = pin(pins, "rnsf_network", net)
        _, end = pin(pins, "amplifier", net, "left")
        drawing.wire(top, "met4", [(left, start.cy), (x, start.cy), (x, end.cy)], GATE_WIDTH)
        drawing.via(top, x, end.cy, "met2", "met4")
        drawing.wire(top, "met2", [(x, end.cy), (right + 0.2, end.cy)], 0.3)
        drops.append((x, end.cy))

    # vss plane on met3, tied to the RNSF network's vss bars beside the channel
    # one hole for both drops, 0.5 um clear of their met3 pads
    plane = db.Region(Box(left + 0.4, -48.0, right - 0.5, 33.0).dbox())
    xs, ys = [x for x, _ in drops], [y for _, y in drops]
    plane -= db.Region(Box(min(xs) - 0.8, min(ys) - 0.8, max(xs) + 0.8, max(ys) + 0.8).dbox())
    top.shapes(drawing.layer("met3")).insert(plane)
    for y in (32.3, -32.3):
        drawing.wire(top, "met1", [(left - 0.5, y), (left + 1.2, y)], 0.9)
        drawing.via(top, left + 0.9, y, "met1", "met3", columns=2)
    drawing.wire(top, "met2", [(CHANNEL_SHIELD, -47.0), (CHANNEL_SHIELD, 31.0)], 0.4)
    for y in (-47.0, 31.0):
        drawing.via(top, CHANNEL_SHIELD, y, "met2", "met3")


def draw_cmfb_links(drawing, top, pins):
    """cmctl, vbcm and the outputs from the amplifier's right edge to the CMFB's left edge."""
    for net, x in CMFB_VERTICALS.items():
        _, start = pin(pins, "amplifier", net, "right")
        _, end = pin(pins, "cmfb", net, "left")
        drawing.wire(top, "met2", [(start.x1, start.cy), (x, start.cy)], 0.3)
        drawing.via(top, x, start.cy, "met2", "met3")
        drawing.wire(top, "met3", [(x, start.cy), (x, end.cy)], 0.3)
        drawing.via(top, x, end.cy, "met2", "met3")
        drawing.wire(top, "met2", [(x, end.cy), (CMFB_VIA_X, end.cy)], 0.3)
        drawing.via(top, CMFB_VIA_X, end.cy, "met2", "met3")
        drawing.wire(top, "met3", [(CMFB_VIA_X, end.cy), (end.x2, end.cy)], 0.3)


def draw_springmass(drawing):
    top = drawing.layout.create_cell("springmass")
    pins = {name: load_block(drawing, top, name) for name in PLACES}
    draw_channel(drawing, top, pins)
    draw_cmfb_links(drawing, top, pins)
    return top


if __name__ == "__main__":
    from drawing import build
    build("springmass", draw_springmass)

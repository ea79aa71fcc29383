#!/usr/bin/env python3
"""Places the five drawn blocks into the macro springmass and draws the wires between them."""

import sys

import klayout.db as db

from drawing import GDS, Box, build

# block origins (um); the bias tree is mirrored about x so that its pins face the amplifier
PLACES = {
    "rnsf_network": (0.0, 0.0, False),
    "amplifier": (281.0, -5.8, False),
    "cmfb": (405.93, -54.0, False),
    "clock_generator": (0.0, 40.0, False),
    "bias_tree": (205.0, 34.0, True),
}
METAL_LAYERS = {67: "li", 68: "met1", 69: "met2", 70: "met3", 71: "met4"}

# channel between the RNSF network (right edge 188) and the amplifier (left edge 200)
# Horizontals run on met1 and verticals on met2 under a vss plane on met3. The gate pair runs on
# met4 above the plane and drops to the amplifier's met2 pins through one hole in it.
CHANNEL = (188.0, 200.0)
CHANNEL_VERTICALS = {"firstp": 189.5, "outp": 190.7, "outn": 191.9, "firstn": 193.1}
CHANNEL_SHIELD = 194.5
GATE_DROPS = {"gatep": 196.0, "gaten": 197.6}
GATE_WIDTH = 0.4

# amplifier to CMFB: met2 horizontals, met3 verticals, met3 stubs into the CMFB's pins
CMFB_VERTICALS = {"vbcm": 364.0, "outp": 365.5, "cmctl": 367.0, "outn": 368.5}
CMFB_VIA_X = 372.0

# lines from the clock generator down the right side, ordered so that no stub crosses a vertical
RIGHT_VERTICALS = {"vcmo": 442.0, "cmc_b": 443.0, "cmp_b": 444.0, "cmp": 445.0, "cmc": 446.0}
FANOUT = ("cmc_b", "cmc", "cmp", "cmp_b", "valid")
FANOUT_PITCH, FANOUT_RISE = 0.8, 2.0

# outputs along the bottom, vcmo below them back to the RNSF network
OUTPUT_ROWS = {"outp": -84.0, "outn": -85.0}
VCMO_ROW = -88.0
VCMO_TOP_ROW = 4.5
IBIAS_X, PBIAS_X = 202.5, 203.5

# supply rings on met3, vss outside and vdd one gap inside; the macro's edges
RING_WIDTH, RING_GAP = 3.0, 1.0
LEFT, RIGHT, BOTTOM = -12.0, 456.0, -100.0
TOP_MARGIN = 11.0


def load_block(drawing, top, name):
    """Copies a block's GDS into the macro, places it and returns its pins by port name."""
    path = GDS / f"{name}.gds"
    if not path.is_file():
        sys.exit(f"springmass: {path} is missing, draw the block first")
    source = db.Layout()
    source.read(str(path))
    cell = drawing.layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    x, y, mirror = PLACES[name]
    trans = drawing.place(top, cell, x, y, mirror_x=mirror)
    pins = {}
    for index in source.layer_indexes():
        info = source.get_info(index)
        if info.datatype != 16 or info.layer not in METAL_LAYERS:
            continue
        label_layer = source.find_layer(info.layer, 5)
        labels = [(s.text.string, s.text.x * source.dbu, s.text.y * source.dbu)
                  for s in source.cell(name).shapes(label_layer).each() if s.is_text()]
        for shape in source.cell(name).shapes(index).each():
            box = shape.dbbox()
            for text, lx, ly in labels:
                if box.left <= lx <= box.right and box.bottom <= ly <= box.top:
                    placed = box.transformed(trans)
                    pins.setdefault(text, []).append(
                        (METAL_LAYERS[info.layer], Box(placed.left, placed.bottom, placed.right, placed.top)))
    return pins, cell.dbbox().transformed(trans)


def pin(pins, block, net, side=None):
    """The one pin of net on a block, or the one on the named side (left, right, top, bottom)."""
    found = pins[block].get(net)
    if not found:
        sys.exit(f"springmass: {block} has no pin {net}")
    if side:
        key = {"left": lambda item: item[1].cx, "right": lambda item: -item[1].cx,
               "bottom": lambda item: item[1].cy, "top": lambda item: -item[1].cy}[side]
        found = sorted(found, key=key)[:1]
    if len(found) != 1:
        sys.exit(f"springmass: {block} has {len(found)} pins {net}, name a side")
    return found[0]


def stack(drawing, top, x, y, first, second):
    """Via stack between two metals in either order."""
    order = ["met1", "met2", "met3", "met4"]
    if first != second:
        low, high = sorted((first, second), key=order.index)
        drawing.via(top, x, y, low, high)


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
            stack(drawing, top, left + 0.35, start.cy, "met1", start_metal)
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

    # vss plane on met3 with one hole for both drops, tied to the RNSF network's vss bars
    plane = db.Region(Box(left + 0.4, -48.0, right - 0.5, 33.0).dbox())
    xs, ys = [x for x, _ in drops], [y for _, y in drops]
    plane -= db.Region(Box(min(xs) - 0.8, min(ys) - 0.8, max(xs) + 0.8, max(ys) + 0.8).dbox())
    top.shapes(drawing.layer("met3")).insert(plane)
    for y in (32.3, -32.3):
        drawing.wire(top, "met1", [(left - 0.5, y), (left + 1.2, y)], 0.9)
        drawing.via(top, left + 0.9, y, "met1", "met3", columns=2)

    # met2 shield between the pairs and the gate drops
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

    # outputs down past the CMFB to the macro's right edge
    for net, y in OUTPUT_ROWS.items():
        x = CMFB_VERTICALS[net]
        _, end = pin(pins, "cmfb", net, "left")
        drawing.wire(top, "met3", [(x, end.cy), (x, y)], 0.3)
        drawing.via(top, x, y, "met2", "met3")
        drawing.rect(top, "met2", Box(x, y - 0.15, RIGHT, y + 0.15))
        drawing.pin(top, "met2", Box(RIGHT - 0.5, y - 0.15, RIGHT, y + 0.15), net)


def draw_phase_lines(drawing, top, pins):
    """Clock generator to the RNSF network's switches (straight drops) and to the CMFB."""
    for net, found in pins["rnsf_network"].items():
        for metal, box in found:
            if metal != "met3" or box.y2 < 37.9:
                continue
            clock_metal, source = pin(pins, "clock_generator", net, "bottom")
            if abs(source.cx - box.cx) > 0.01 or clock_metal != "met3":
                sys.exit(f"springmass: {net} leaves the clock generator at {source.cx:.2f} on "
                         f"{clock_metal}, the RNSF network takes it at {box.cx:.2f} on met3")
            drawing.rect(top, "met3", Box(box.cx - 0.15, box.y1, box.cx + 0.15, source.y2))

    # The clock generator's right-edge pins sit at a 0.42 um pitch. They fan out on met2 as a
    # staircase, the top pin turning up first, to rows 1 um apart above the block's pins.
    right = sorted(((net,) + pin(pins, "clock_generator", net, "right") for net in FANOUT),
                   key=lambda item: item[2].cy)
    count = len(right)
    for index, (net, metal, source) in enumerate(right):
        if metal != "met2":
            sys.exit(f"springmass: the clock generator's {net} pin is on {metal}, met2 expected")
        width = source.y2 - source.y1
        x = source.x2 + 1.0 + FANOUT_PITCH * (count - 1 - index)
        row = right[-1][2].cy + FANOUT_RISE + index
        drawing.wire(top, "met2", [(source.x1, source.cy), (x, source.cy), (x, row)], width)
        if net == "valid":
            drawing.rect(top, "met2", Box(x, row - 0.15, RIGHT, row + 0.15))
            drawing.pin(top, "met2", Box(RIGHT - 0.5, row - 0.15, RIGHT, row + 0.15), "valid")
            continue
        column = RIGHT_VERTICALS[net]
        _, end = pin(pins, "cmfb", net, "right")
        drawing.wire(top, "met2", [(x, row), (column, row)], 0.3)
        drawing.via(top, column, row, "met2", "met3")
        drawing.wire(top, "met3", [(column, row), (column, end.cy), (end.x1, end.cy)], 0.3)


def draw_bias_lines(drawing, top, pins, ceiling):
    """pbias to the amplifier and the clock generator, vcmo to the CMFB and the RNSF network."""
    metal, source = pin(pins, "bias_tree", "pbias")
    _, bar = pin(pins, "amplifier", "pbias")
    drawing.wire(top, "met3", [(source.cx, source.y2), (source.cx, bar.cy)], 0.4)

    # pbias up beside the clock generator and over its top
    metal, target = pin(pins, "clock_generator", "pbias", "top")
    drawing.wire(top, "met3", [(source.cx, VCMO_TOP_ROW), (PBIAS_X, VCMO_TOP_ROW)], 0.4)
    drawing.via(top, PBIAS_X, VCMO_TOP_ROW, "met3", "met4")
    drawing.wire(top, "met4", [(PBIAS_X, VCMO_TOP_ROW), (PBIAS_X, ceiling)], 0.4)
    drawing.via(top, PBIAS_X, ceiling, "met2", "met4")
    drawing.wire(top, "met2", [(PBIAS_X, ceiling), (target.cx, ceiling)], 0.3)
    drawing.via(top, target.cx, ceiling, "met2", "met3")
    drawing.wire(top, "met3", [(target.cx, ceiling), (target.cx, target.cy)], 0.3)
    stack(drawing, top, target.cx, target.cy, "met3", metal)

    # vcmo along the amplifier's top, down the right side, back along the bottom
    _, source = pin(pins, "bias_tree", "vcmo")
    _, cmfb = pin(pins, "cmfb", "vcmo", "right")
    network_metal, network = pin(pins, "rnsf_network", "vcmo", "bottom")
    x = RIGHT_VERTICALS["vcmo"]
    drawing.wire(top, "met3", [(source.cx, source.y2), (source.cx, VCMO_TOP_ROW)], 0.3)
    drawing.via(top, source.cx, VCMO_TOP_ROW, "met2", "met3")
    drawing.wire(top, "met2", [(source.cx, VCMO_TOP_ROW), (x, VCMO_TOP_ROW)], 0.3)
    drawing.via(top, x, VCMO_TOP_ROW, "met2", "met3")
    drawing.wire(top, "met3", [(x, VCMO_TOP_ROW), (x, cmfb.cy), (cmfb.x1, cmfb.cy)], 0.3)
    drawing.via(top, x, cmfb.cy, "met3", "met4")
    drawing.wire(top, "met4", [(x, cmfb.cy), (x, VCMO_ROW)], 0.3)
    drawing.via(top, x, VCMO_ROW, "met2", "met4")
    drawing.wire(top, "met2", [(x, VCMO_ROW), (network.cx, VCMO_ROW), (network.cx, network.cy)], 0.3)
    if network_metal != "met2":
        sys.exit(f"springmass: the RNSF network's vcmo pin is on {network_metal}, met2 expected")


def ring_sides(inset, top_edge):
    """The four sides of a ring inset from the macro's edge."""
    x1, y1, x2, y2 = LEFT + inset, BOTTOM + inset, RIGHT - inset, top_edge - inset
    w = RING_WIDTH
    return {"left": Box(x1, y1, x1 + w, y2), "right": Box(x2 - w, y1, x2, y2),
            "bottom": Box(x1, y1, x2, y1 + w), "top": Box(x1, y2 - w, x2, y2)}


def draw_supplies(drawing, top, pins, top_edge):
    """vss and vdd rings on met3, and the straps from each block's rails."""
    rings = {"vss": ring_sides(0.0, top_edge),
             "vdd": ring_sides(RING_WIDTH + RING_GAP, top_edge)}
    for net, sides in rings.items():
        for box in sides.values():
            drawing.rect(top, "met3", box)
        left = sides["left"]
        drawing.pin(top, "met3", Box(left.x1, left.cy - 1.5, left.x2, left.cy + 1.5), net)

    def strap(net, metal, box, side):
        """A rail's end carried on its own metal to a ring side, stacked up to met3 there."""
        ring = rings[net][side]
        y = box.cy
        width = min(box.y2 - box.y1, 1.0)
        end = ring.cx
        start = box.x1 if side == "left" else box.x2
        drawing.wire(top, metal, [(start, y), (end, y)], width)
        stack(drawing, top, end, y, metal, "met3")

    for block, side in (("rnsf_network", "left"), ("clock_generator", "left"), ("bias_tree", "right"),
                        ("cmfb", "right")):
        for net in ("vss", "vdd"):
            for metal, box in pins[block][net]:
                strap(net, metal, box, side)

    # the RNSF network's lower bars and the amplifier's rails
    for y, net in ((-32.3, "vss"), (-33.9, "vdd")):
        strap(net, "met1", Box(0.0, y - 0.45, 0.5, y + 0.45), "left")
    _, vdd_bar = pin(pins, "amplifier", "vdd")
    strap("vdd", "met2", vdd_bar, "right")
    _, vss_bar = pin(pins, "amplifier", "vss")
    ring = rings["vss"]["bottom"]
    for x in (230.0, 281.0, 332.0):
        drawing.via(top, x, vss_bar.cy, "met2", "met4")
        drawing.wire(top, "met4", [(x, vss_bar.cy), (x, ring.cy)], 1.0)
        drawing.via(top, x, ring.cy, "met3", "met4")


def draw_ports(drawing, top, pins, top_edge):
    """Port stubs across the rings to the macro's edge."""
    for net in ("inp", "inn", "rotor", "vref", "vrstp", "vrstn"):
        metal, box = pin(pins, "rnsf_network", net, "left")
        drawing.rect(top, metal, Box(LEFT, box.y1, box.x2, box.y2))
        drawing.pin(top, metal, Box(LEFT, box.y1, LEFT + 0.5, box.y2), net)
    for net in ("clk", "rnsf_en"):
        metal, box = pin(pins, "clock_generator", net, "top")
        stack(drawing, top, box.cx, box.cy, metal, "met4")
        drawing.rect(top, "met4", Box(box.cx - 0.2, box.cy, box.cx + 0.2, top_edge))
        drawing.pin(top, "met4", Box(box.cx - 0.2, top_edge - 0.5, box.cx + 0.2, top_edge), net)

    metal, box = pin(pins, "bias_tree", "ibias")
    drawing.wire(top, metal, [(box.x2, box.cy), (IBIAS_X, box.cy)], 0.3)
    stack(drawing, top, IBIAS_X, box.cy, metal, "met4")
    drawing.rect(top, "met4", Box(IBIAS_X - 0.2, box.cy, IBIAS_X + 0.2, top_edge))
    drawing.pin(top, "met4", Box(IBIAS_X - 0.2, top_edge - 0.5, IBIAS_X + 0.2, top_edge), "ibias")


def draw_springmass(drawing):
    top = drawing.layout.create_cell("springmass")
    pins, extents = {}, {}
    for name in PLACES:
        pins[name], extents[name] = load_block(drawing, top, name)
    clock_top = extents["clock_generator"].top
    ceiling = clock_top + 2.0
    top_edge = clock_top + TOP_MARGIN

    draw_channel(drawing, top, pins)
    draw_cmfb_links(drawing, top, pins)
    draw_phase_lines(drawing, top, pins)
    draw_bias_lines(drawing, top, pins, ceiling)
    draw_supplies(drawing, top, pins, top_edge)
    draw_ports(drawing, top, pins, top_edge)
    drawing.rect(top, "boundary", Box(LEFT, BOTTOM, RIGHT, top_edge))
    return top


if __name__ == "__main__":
    build("springmass", draw_springmass)

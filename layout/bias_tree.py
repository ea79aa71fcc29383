#!/usr/bin/env python3
"""Draws the bias tree into build/gds."""

from drawing import Box, build, snap, transformed


# Heights in um from the vss rail's lower edge. The mirror sits on the vss rail and the pbias
# pair hangs from the vdd rail, tap up. The divider bank and the vcmo capacitors follow to the right.
BIAS_TOP = 28.0
BIAS_RAIL = 1.2
BIAS_NMOS_Y = 2.2
BIAS_PMOS_Y = BIAS_TOP - 2.05
BIAS_IBIAS_Y = (5.5, 5.8)
BIAS_PBIAS_Y = 7.0

# device rows: dummy at each end, mirror ABBA with A the input diode
BIAS_NMOS_X, BIAS_NMOS_PITCH = 1.6, 3.6
BIAS_NMOS_ROW = ("dummy", "in", "out", "out", "in", "dummy")
BIAS_PMOS_X, BIAS_PMOS_PITCH = 1.6, 2.8
BIAS_PMOS_ROW = ("dummy", "unit", "unit", "dummy")

# divider bank: eight 20 um segments a leg, alternating and mirrored about the middle, with a
# dummy segment at each end
BIAS_BANK_X, BIAS_BANK_PITCH, BIAS_BANK_Y = 25.0, 1.48, 14.3
BIAS_LEGS = {"top": (0, 2, 4, 6, 9, 11, 13, 15), "bottom": (1, 3, 5, 7, 8, 10, 12, 14)}
# met2 tracks over the heads, the top leg's outside the bottom leg's
BIAS_TRACKS = {"top": (2.7, 25.9), "bottom": (3.9, 24.7)}

# vcmo capacitors
BIAS_CAP_X, BIAS_CAP_PITCH, BIAS_CAP_COUNT = 66.0, 25.6, 5
BIAS_VCMO_BUS = (25.95, 26.55)


def bias_device(drawing, top, device, x, y, flip=False):
    """Places a MOSFET and returns a function that maps boxes of its own frame to the top cell."""
    cell, _ = device
    trans = drawing.place(top, cell, x, y, mirror_x=flip)

    def local(x1, y1, x2, y2):
        return transformed(Box(x1, y1, x2, y2), trans)

    return local


def bias_dummy(drawing, top, local, w, pitch):
    """Gate, drain and source of a single-finger device onto its body tap."""
    drawing.rect(top, "met1", local(-0.57, -0.85, -0.34, w + 0.43))
    drawing.rect(top, "met1", local(pitch + 0.03, -0.85, pitch + 0.26, w + 0.78))
    drawing.rect(top, "met1", local(0.03, -0.56, 0.26, -0.36))


def bias_mirror(drawing, top, device):
    """ibias mirror on the vss rail: gates and input drains on the ibias bus, outputs up to pbias."""
    w, pitch = 2.0, 2.29
    outputs = []
    for k, role in enumerate(BIAS_NMOS_ROW):
        x = BIAS_NMOS_X + k * BIAS_NMOS_PITCH
        local = bias_device(drawing, top, device, x, BIAS_NMOS_Y)
        if role == "dummy":
            bias_dummy(drawing, top, local, w, pitch)
            continue
        drawing.rect(top, "met1", local(0.03, -0.56, 0.26, -0.36))
        bus = BIAS_IBIAS_Y[1] - BIAS_NMOS_Y
        drawing.rect(top, "met1", local(-0.57, w + 0.2, -0.34, bus))
        if role == "in":
            drawing.rect(top, "met1", local(pitch + 0.03, w + 0.55, pitch + 0.26, bus))
        else:
            drain = local(pitch + 0.03, w + 0.55, pitch + 0.26, w + 0.78)
            drawing.via(top, drain.cx, drain.cy, "met1", "met2")
            drawing.wire(top, "met2", [(drain.cx, drain.cy), (drain.cx, BIAS_PBIAS_Y)], 0.3)
            outputs.append(drain.cx)
    last = BIAS_NMOS_X + (len(BIAS_NMOS_ROW) - 1) * BIAS_NMOS_PITCH

    # taps onto the vss rail under one implant strip
    drawing.rect(top, "met1", Box(BIAS_NMOS_X - 0.57, BIAS_RAIL - 0.2, last + 2.70, BIAS_NMOS_Y - 0.56))
    drawing.rect(top, "psdm", Box(BIAS_NMOS_X - 0.695, BIAS_NMOS_Y - 0.975, last + 2.825, BIAS_NMOS_Y - 0.435))

    # ibias bus, out to the left edge on met2
    inputs = [BIAS_NMOS_X + k * BIAS_NMOS_PITCH for k, role in enumerate(BIAS_NMOS_ROW) if role == "in"]
    drawing.rect(top, "met1", Box(0, BIAS_IBIAS_Y[0], max(inputs) + pitch + 0.26, BIAS_IBIAS_Y[1]))
    middle = sum(BIAS_IBIAS_Y) / 2
    drawing.via(top, 0.6, middle, "met1", "met2")
    drawing.rect(top, "met2", Box(0, middle - 0.16, 0.76, middle + 0.16))
    drawing.pin(top, "met2", Box(0, middle - 0.16, 0.5, middle + 0.16), "ibias")
    return outputs


def bias_pbias(drawing, top, device):
    """Diode-connected pbias pair under the vdd rail; returns the via point on its gate strip."""
    w, pitch = 4.0, 1.29
    units = []
    for k, role in enumerate(BIAS_PMOS_ROW):
        x = BIAS_PMOS_X + k * BIAS_PMOS_PITCH
        local = bias_device(drawing, top, device, x, BIAS_PMOS_Y, flip=True)
        if role == "dummy":
            bias_dummy(drawing, top, local, w, pitch)
            continue
        drawing.rect(top, "met1", local(0.03, -0.56, 0.26, -0.36))
        drawing.rect(top, "met1", local(-0.57, w + 0.2, -0.14, w + 0.78))
        units.append(local)
    first = units[0](-0.57, w + 0.55, pitch + 0.26, w + 0.78)
    strip = Box(first.x1, first.y1, units[-1](-0.57, w + 0.55, pitch + 0.26, w + 0.78).x2, first.y2)
    drawing.rect(top, "met1", strip)
    last = BIAS_PMOS_X + (len(BIAS_PMOS_ROW) - 1) * BIAS_PMOS_PITCH

    # taps onto the vdd rail, one well and one implant strip
    y = BIAS_PMOS_Y
    drawing.rect(top, "met1", Box(BIAS_PMOS_X - 0.57, y + 0.56, last + 1.70, BIAS_TOP - BIAS_RAIL + 0.2))
    drawing.rect(top, "nsdm", Box(BIAS_PMOS_X - 0.695, y + 0.435, last + 1.825, y + 0.975))
    drawing.rect(top, "nwell", Box(BIAS_PMOS_X - 0.75, y - w - 0.18, last + 1.88, y + 1.03))

    # pbias between the two units
    x = BIAS_PMOS_X + BIAS_PMOS_PITCH + pitch + 0.6
    return x, strip.cy


def bias_bank(drawing, top):
    """Divider segments; returns the via points of the vdd end and of the vcmo joint."""
    cell, heads = drawing.resistor("bias_segment", "0p35", 20)
    count = sum(len(leg) for leg in BIAS_LEGS.values()) + 2
    xs = [BIAS_BANK_X + p * BIAS_BANK_PITCH for p in range(count)]
    lower = (heads["a"].y1 + BIAS_BANK_Y, heads["a"].y2 + BIAS_BANK_Y)
    upper = (heads["b"].y1 + BIAS_BANK_Y, heads["b"].y2 + BIAS_BANK_Y)
    ring = BIAS_BANK_Y - 12.645
    for x in xs:
        drawing.place(top, cell, x, BIAS_BANK_Y)
        drawing.via(top, x, ring, "li", "met1")
        drawing.rect(top, "met1", Box(x - 0.145, BIAS_RAIL - 0.2, x + 0.145, ring))
    # Magic merges the markers of close resistors when it writes GDS, and the KLayout deck
    # wants the same, so the bank gets one marker over every segment.
    drawing.rect(top, (86, 20), Box(xs[0] - 0.635, BIAS_BANK_Y - 12.28, xs[-1] + 0.635, BIAS_BANK_Y + 12.28))

    # dummies, both heads on the vss rail
    for x in (xs[0], xs[-1]):
        drawing.rect(top, "met1", Box(x - 0.125, BIAS_RAIL - 0.2, x + 0.125, upper[1]))

    # series links on met2, alternating between the upper and lower heads
    for leg, positions in BIAS_LEGS.items():
        low_track, high_track = BIAS_TRACKS[leg]
        for k, (first, second) in enumerate(zip(positions, positions[1:])):
            y = high_track if k % 2 == 0 else low_track
            a, b = xs[first + 1], xs[second + 1]
            drawing.via(top, a, y, "met1", "met2")
            drawing.via(top, b, y, "met1", "met2")
            drawing.wire(top, "met2", [(a, y), (b, y)], 0.3)

    # leg ends: vss straight down, the two vcmo ends joined on met1
    vdd_x = xs[BIAS_LEGS["top"][0] + 1]
    vss_x = xs[BIAS_LEGS["bottom"][0] + 1]
    drawing.rect(top, "met1", Box(vss_x - 0.125, BIAS_RAIL - 0.2, vss_x + 0.125, lower[0] + 0.3))
    ends = (xs[BIAS_LEGS["top"][-1] + 1], xs[BIAS_LEGS["bottom"][-1] + 1])
    middle = snap(sum(lower) / 2)
    drawing.rect(top, "met1", Box(min(ends) - 0.125, middle - 0.2, max(ends) + 0.125, middle + 0.2))
    return vdd_x, BIAS_TRACKS["top"][0], sum(ends) / 2, middle


def bias_caps(drawing, top):
    """vcmo capacitors in a row, top plates up to the vcmo bus, bottom plates down to the vss rail."""
    cell, plates = drawing.mim("bias_decoupling", 22.21, 22.21)
    plate, strip = plates["t"], plates["c"]
    for k in range(BIAS_CAP_COUNT):
        x = BIAS_CAP_X + k * BIAS_CAP_PITCH
        drawing.place(top, cell, x, BIAS_BANK_Y)
        drawing.rect(top, "met4", Box(x + plate.cx - 2, BIAS_BANK_Y + plate.y2 - 0.5, x + plate.cx + 2, BIAS_VCMO_BUS[1]))
        bottom = x + strip.cx
        drawing.rect(top, "met4", Box(x + strip.x1, BIAS_RAIL / 2, x + strip.x2, BIAS_BANK_Y + strip.y1 + 0.5))
        drawing.via(top, bottom, BIAS_RAIL / 2, "met1", "met4", 1, 2)
    last = BIAS_CAP_X + (BIAS_CAP_COUNT - 1) * BIAS_CAP_PITCH
    return last + plate.cx + 2, last + cell.dbbox().right


def draw_bias_tree(drawing):
    top = drawing.layout.create_cell("bias_tree")
    nfet = drawing.mos("bias_nfet", "n", 2, 2)
    pfet = drawing.mos("bias_pfet", "p", 4, 1)

    outputs = bias_mirror(drawing, top, nfet)
    pbias_x, pbias_y = bias_pbias(drawing, top, pfet)
    vdd_x, vdd_y, vcmo_x, vcmo_y = bias_bank(drawing, top)
    bus_end, right = bias_caps(drawing, top)
    right += 1.0

    # pbias: mirror outputs on met2, up to the top edge on met3
    drawing.wire(top, "met2", [(pbias_x, BIAS_PBIAS_Y), (max(outputs), BIAS_PBIAS_Y)], 0.3)
    drawing.via(top, pbias_x, pbias_y, "met1", "met3")
    drawing.wire(top, "met2", [(pbias_x, pbias_y), (pbias_x, BIAS_PBIAS_Y)], 0.3)
    drawing.wire(top, "met3", [(pbias_x, pbias_y), (pbias_x, BIAS_TOP - 0.2)], 0.4)
    drawing.pin(top, "met3", Box(pbias_x - 0.2, BIAS_TOP - 0.5, pbias_x + 0.2, BIAS_TOP), "pbias")

    # vdd end of the divider up to the vdd rail
    rail = BIAS_TOP - BIAS_RAIL / 2
    drawing.via(top, vdd_x, vdd_y, "met1", "met3")
    drawing.via(top, vdd_x, rail, "met1", "met3")
    drawing.wire(top, "met3", [(vdd_x, vdd_y), (vdd_x, rail)], 0.4)

    # vcmo: divider joint up to the capacitor bus and on to the top edge
    bus = sum(BIAS_VCMO_BUS) / 2
    drawing.via(top, vcmo_x, vcmo_y, "met1", "met3")
    drawing.wire(top, "met3", [(vcmo_x, vcmo_y), (vcmo_x, BIAS_TOP - 0.2)], 0.4)
    drawing.via(top, vcmo_x, bus, "met3", "met4")
    drawing.rect(top, "met4", Box(vcmo_x - 0.3, BIAS_VCMO_BUS[0], bus_end, BIAS_VCMO_BUS[1]))
    drawing.pin(top, "met3", Box(vcmo_x - 0.2, BIAS_TOP - 0.5, vcmo_x + 0.2, BIAS_TOP), "vcmo")

    # rails
    for net, y in (("vss", 0.0), ("vdd", BIAS_TOP - BIAS_RAIL)):
        drawing.rect(top, "met1", Box(0, y, right, y + BIAS_RAIL))
        drawing.pin(top, "met1", Box(0, y, 1.0, y + BIAS_RAIL), net)
    return top


if __name__ == "__main__":
    build("bias_tree", draw_bias_tree)

#!/usr/bin/env python3
"""Draws the amplifier into build/gds."""

from drawing import Box, build, snap, transformed


def amplifier_mos(drawing, top, cells, kind, w, l, nf, x, y, lvt=False, flip=False, mirror=False):
    """A MOSFET whose diffusion starts at x, with its tap-side edge at y.

    flip puts the tap above the diffusion and mirror puts the gate pad on the right. The
    returned terminals are in the top cell's frame, with the via points of every column.
    """
    key = (kind, w, l, nf, lvt)
    if key not in cells:
        name = f"amplifier_{kind}fet{'_lvt' if lvt else ''}_w{w:g}_l{l:g}_nf{nf}".replace(".", "p")
        cells[key] = drawing.mos(name, kind, w, l, nf, lvt)
    cell, local = cells[key]
    pitch = l + 0.29
    right = nf * pitch + 0.29
    origin = x + right if mirror else x
    trans = drawing.place(top, cell, origin, y, mirror_x=flip != mirror, rotate=180 if mirror else 0)

    def at(lx, ly):
        return (snap(origin - lx if mirror else origin + lx), snap(y - ly if flip else y + ly))

    device = {name: transformed(box, trans) for name, box in local.items()}
    device.update(at=at, w=w, nf=nf, pitch=pitch, right=right,
                  sources=[at(c * pitch + 0.145, -0.245) for c in range(0, nf + 1, 2)],
                  drains=[at(c * pitch + 0.145, w + 0.665) for c in range(1, nf + 1, 2)],
                  gate=at(-0.355, w + 0.315))
    return device


def amplifier_local(device, x1, y1, x2, y2):
    """A box given in a device's own frame."""
    return Box(*device["at"](x1, y1), *device["at"](x2, y2))


def amplifier_tie(drawing, top, device):
    """Source bar onto the body tap, for a source on the supply."""
    last = device["nf"] if device["nf"] % 2 == 0 else device["nf"] - 1
    drawing.rect(top, "met1", amplifier_local(device, 0.03, -0.56, last * device["pitch"] + 0.26, -0.36))


def amplifier_strip(drawing, top, points):
    """met1 to met2 vias on a source or drain bar, joined on met2."""
    for x, y in points:
        drawing.via(top, x, y, "met1", "met2")
    xs = [x for x, _ in points]
    drawing.wire(top, "met2", [(min(xs), points[0][1]), (max(xs), points[0][1])], 0.32)


def amplifier_riser(drawing, top, x, y1, y2, lower1="met2", lower2="met2"):
    """A met3 line from (x, y1) to (x, y2), with a via stack at each end."""
    drawing.via(top, x, y1, lower1, "met3")
    drawing.via(top, x, y2, lower2, "met3")
    # Close via pads would leave a notch in met3 between them, so short risers are pad wide.
    drawing.wire(top, "met3", [(x, y1), (x, y2)], 0.73 if abs(y2 - y1) < 1.2 else 0.4)


def amplifier_dummy(drawing, top, device):
    """Gate, drain and source of a two-finger dummy onto its tap."""
    w, pitch = device["w"], device["pitch"]
    amplifier_tie(drawing, top, device)
    drawing.rect(top, "met1", amplifier_local(device, 2 * pitch + 0.03, 0, 2 * pitch + 0.26, w + 0.78))
    drawing.rect(top, "met1", amplifier_local(device, pitch + 0.03, w + 0.55, 2 * pitch + 0.26, w + 0.78))
    drawing.rect(top, "met1", amplifier_local(device, 0.03, 0, 0.26, w + 0.43))
    drawing.rect(top, "met1", amplifier_local(device, -0.14, w + 0.2, 0.03, w + 0.43))


def draw_amplifier(drawing):
    top = drawing.layout.create_cell("amplifier")
    cells = {}
    edge = 81.0

    def mos(*args, **kwargs):
        return amplifier_mos(drawing, top, cells, *args, **kwargs)

    # PMOS rows a, b and c, taps up
    row_a, row_b, row_c = 0.0, -5.93, -11.86

    # tail current source
    tail = mos("p", 4, 1, 44, -28.525, row_a, flip=True)
    amplifier_tie(drawing, top, tail)
    amplifier_strip(drawing, top, tail["drains"])

    # input pair, ABBA halves of 12 fingers between dummies
    halves = {
        "a1": mos("p", 10.5, 0.7, 12, -25.84, row_b, lvt=True, flip=True),
        "b1": mos("p", 10.5, 0.7, 12, -12.67, row_b, lvt=True, flip=True),
        "b2": mos("p", 10.5, 0.7, 12, 0.5, row_b, lvt=True, flip=True, mirror=True),
        "a2": mos("p", 10.5, 0.7, 12, 13.67, row_b, lvt=True, flip=True, mirror=True),
    }
    for x, mirror in ((-29.11, False), (26.84, True)):
        amplifier_dummy(drawing, top, mos("p", 10.5, 0.7, 2, x, row_b, lvt=True, flip=True, mirror=mirror))
    drawing.rect(top, "met1", Box(-29.7, row_b + 0.56, 29.7, row_b + 0.85))

    # tail onto the sources of every half
    tail_y = tail["drains"][0][1]
    for half in halves.values():
        for x, y in half["sources"]:
            drawing.via(top, x, y, "met1", "met2")
            drawing.wire(top, "met2", [(x, y), (x, tail_y)], 0.32)

    # first-stage outputs and gates
    # The gate buses run above the vdd bar, which shields them from the output sources, and no
    # output wire crosses them on the way to the left edge.
    gate_p, gate_n = 5.4, 6.2
    bus = {"cmctl": 1.9, "firstp": -18.9, "loadgate": -19.7, "firstn": -20.5}
    out_bus = {"outp": -38.5, "outn": -40.1}
    low_line, half_line, plate_via = -39.3, -40.9, -41.3
    for name, half in halves.items():
        amplifier_strip(drawing, top, half["drains"])
        drain_y = half["drains"][0][1]
        middle = sum(x for x, _ in half["drains"]) / len(half["drains"])
        net = "firstp" if name[0] == "a" else "firstn"
        amplifier_riser(drawing, top, snap(middle), drain_y, bus[net])
        x, y = half["gate"]
        amplifier_riser(drawing, top, x, y, gate_p if name[0] == "a" else gate_n, lower1="met1")

    end = edge - 0.2
    drawing.wire(top, "met2", [(-end, gate_p), (26.6, gate_p)], 0.4)
    drawing.wire(top, "met2", [(-end, gate_n), (26.6, gate_n)], 0.4)
    drawing.wire(top, "met2", [(-end, bus["cmctl"]), (end, bus["cmctl"])], 0.4)
    drawing.wire(top, "met2", [(-51.5, bus["loadgate"]), (51.5, bus["loadgate"])], 0.4)
    for name in ("firstp", "firstn"):
        drawing.wire(top, "met2", [(-end, bus[name]), (52.8, bus[name])], 0.4)

    # output current sources, three rows of five fingers a side, gate pads inward
    trunk = {"p": -62.5, "n": 62.5}
    for side, sign in (("p", -1), ("n", 1)):
        gates = []
        for y in (row_a, row_b, row_c):
            source = mos("p", 4, 4, 5, 52.755 if sign > 0 else -74.495, y, flip=True, mirror=sign < 0)
            amplifier_tie(drawing, top, source)
            amplifier_strip(drawing, top, source["drains"])
            drawing.via(top, trunk[side], source["drains"][0][1], "met2", "met3")
            drawing.via(top, *source["gate"], "met1", "met3")
            gates.append(source["gate"])
        drawing.via(top, gates[0][0], bus["cmctl"], "met2", "met3")
        drawing.wire(top, "met3", [gates[-1], (gates[0][0], bus["cmctl"])], 0.4)
    for y in (row_b, row_c):
        for sign in (-1, 1):
            drawing.rect(top, "met1", Box(sign * 80.2, y + 0.56, sign * 52.0, y + 0.85))

    # sense diode and its mirror, with the fixed load current
    sense_y, sense_x = -6.0, -41.0
    sense_points = []
    for x, nf in ((-44.82, 2), (-38.95, 1), (-35.37, 2)):
        device = mos("p", 4, 2, nf, x, row_a, flip=True)
        amplifier_tie(drawing, top, device)
        sense_points += [device["gate"]] + (device["drains"] if nf == 2 else [])
        if nf == 1:
            amplifier_riser(drawing, top, *device["drains"][0], bus["loadgate"], lower1="met1")
    for x, y in sense_points:
        drawing.via(top, x, y, "met1", "met2")
        drawing.wire(top, "met2", [(x, y), (x, sense_y)], 0.32)
    drawing.wire(top, "met2", [(sense_points[0][0], sense_y), (sense_points[-1][0], sense_y)], 0.32)
    fixed = mos("p", 10.3, 2, 1, -48.3, row_b, flip=True)
    amplifier_tie(drawing, top, fixed)
    drawing.rect(top, "met1", Box(-52.2, row_b + 0.56, -45.5, row_b + 0.85))
    amplifier_riser(drawing, top, *fixed["drains"][0], bus["loadgate"], lower1="met1")

    # vbcm servo pair and replica source
    servo_tail = mos("p", 4, 3, 1, 30.7, row_a, flip=True)
    amplifier_tie(drawing, top, servo_tail)
    servo_a = mos("p", 10, 4, 1, 30.7, row_b, lvt=True, flip=True)
    servo_b = mos("p", 10, 4, 1, 36.48, row_b, lvt=True, flip=True)
    servo_tail_y = -4.9
    for x, y in [servo_tail["drains"][0], servo_a["sources"][0], servo_b["sources"][0]]:
        drawing.via(top, x, y, "met1", "met2")
        drawing.wire(top, "met2", [(x, y), (x, servo_tail_y)], 0.32)
    drawing.wire(top, "met2", [(servo_a["sources"][0][0], servo_tail_y), (servo_b["sources"][0][0], servo_tail_y)], 0.3)
    replica_source = mos("p", 4, 4, 2, 42.2, row_b, flip=True)
    amplifier_tie(drawing, top, replica_source)
    replica_x, vbcm_x = replica_source["drains"][0][0], replica_source["gate"][0]
    servo_x, half_x = servo_a["drains"][0][0], servo_b["gate"][0]
    replica_stub = -17.3
    drawing.via(top, *replica_source["drains"][0], "met1", "met3")
    drawing.via(top, *servo_a["gate"], "met1", "met2")
    drawing.wire(top, "met2", [servo_a["gate"], (servo_a["gate"][0], replica_stub), (replica_x, replica_stub)], 0.3)
    drawing.via(top, replica_x, replica_stub, "met2", "met3")
    drawing.via(top, *replica_source["gate"], "met1", "met3")
    drawing.via(top, *servo_b["drains"][0], "met1", "met2")
    drawing.wire(top, "met2", [servo_b["drains"][0], (vbcm_x, servo_b["drains"][0][1])], 0.32)
    drawing.via(top, vbcm_x, servo_b["drains"][0][1], "met2", "met3")
    drawing.via(top, *servo_a["drains"][0], "met1", "met3")
    drawing.via(top, *servo_b["gate"], "met1", "met3")
    drawing.rect(top, "met1", Box(40.5, row_b + 0.56, 52.0, row_b + 0.85))

    # pbias and vdd bars on top
    vdd_bar, pbias_bar = (3.0, 4.6), (7.2, 8.8)
    drawing.rect(top, "met3", Box(-edge, pbias_bar[0], edge, pbias_bar[1]))
    for x, y in (tail["gate"], fixed["gate"], servo_tail["gate"]):
        drawing.via(top, x, y, "met1", "met3")
        drawing.wire(top, "met3", [(x, y), (x, pbias_bar[0] + 0.2)], 0.4)
    for metal in ("met1", "met2"):
        drawing.rect(top, metal, Box(-edge, vdd_bar[0], edge, vdd_bar[1]))
    drawing.rect(top, "met1", Box(-80.2, row_a + 0.56, 80.2, row_a + 0.85))
    for k in range(33):
        x = -80.0 + k * 5.0
        drawing.via(top, x, 3.8, "met1", "met2", columns=2, rows=4)
        drawing.rect(top, "met1", Box(x - 0.3, row_a + 0.56, x + 0.3, vdd_bar[0]))
    for sign in (-1, 1):
        x = sign * 79.85
        drawing.via(top, x, 3.8, "met2", "met3", columns=2, rows=4)
        drawing.wire(top, "met3", [(x, 4.4), (x, low_line - 0.3)], 0.7)
        for y in (row_a, row_b, row_c):
            drawing.via(top, x, y + 0.705, "met1", "met3")

    # NMOS rows, taps down
    n1, n2, n3, n4 = -22.75, -25.68, -33.15, -37.08
    loads = []
    for y in (n1, n2):
        for x, mirror in ((-50.77, False), (3.29, True)):
            load = mos("n", 1, 4, 11, x, y, mirror=mirror)
            amplifier_tie(drawing, top, load)
            amplifier_strip(drawing, top, load["drains"])
            drawing.via(top, *load["gate"], "met1", "met3")
            loads.append(load)
    for load in loads[:2]:
        x = load["gate"][0]
        drawing.wire(top, "met3", [(x, loads[2]["gate"][1]), (x, bus["loadgate"])], 0.4)
        drawing.via(top, x, bus["loadgate"], "met2", "met3")
    for load, x in zip(loads, (-25.0, 25.0, -32.5, 32.5)):
        amplifier_riser(drawing, top, x, load["drains"][0][1], bus["firstp" if x < 0 else "firstn"])

    diode = mos("n", 1, 4, 1, -2.29, n1)
    amplifier_tie(drawing, top, diode)
    drawing.rect(top, "met1", amplifier_local(diode, -0.57, 1.2, -0.14, 1.78))
    drawing.rect(top, "met1", amplifier_local(diode, -0.57, 1.55, 4.55, 1.78))
    amplifier_riser(drawing, top, 0.0, diode["drains"][0][1], bus["loadgate"], lower1="met1")
    for x, mirror, drain_net, gate_net in ((-2.29, False, "firstp", "firstn"), (0.71, True, "firstn", "firstp")):
        cross = mos("n", 1, 1, 1, x, n2, mirror=mirror)
        amplifier_tie(drawing, top, cross)
        amplifier_riser(drawing, top, *cross["drains"][0], bus[drain_net], lower1="met1")
        amplifier_riser(drawing, top, *cross["gate"], bus[gate_net], lower1="met1")

    # second stage, with the sense and replica copies beside it
    sense_line, replica_line, servo_line = n3 + 5.3, n3 + 6.1, -33.6
    line_ends = {sense_line: [], replica_line: []}
    for sign, own, other in ((-1, "firstn", "firstp"), (1, "firstp", "firstn")):
        mirror = sign < 0
        columns = [(72.395 if mirror else 52.755, 15, own), (50.0 if mirror else 48.42, 1, other),
                   (47.4 if mirror else 45.82, 1, other)]
        for x, nf, gate_net in columns:
            x = -x if mirror else x
            cascode = mos("n", 4, 1, nf, x, n3, lvt=True, mirror=not mirror if nf == 1 else mirror)
            drive = mos("n", 2, 1, nf, x, n4, mirror=not mirror if nf == 1 else mirror)
            amplifier_tie(drawing, top, drive)
            amplifier_strip(drawing, top, drive["drains"])
            amplifier_strip(drawing, top, cascode["sources"])
            xs = [px for px, _ in drive["drains"] + cascode["sources"]]
            drawing.rect(top, "met2", Box(min(xs) - 0.16, drive["drains"][0][1] - 0.16,
                                          max(xs) + 0.16, cascode["sources"][0][1] + 0.16))
            gate_x = cascode["gate"][0]
            drawing.via(top, *cascode["gate"], "met1", "met3")
            drawing.via(top, *drive["gate"], "met1", "met3")
            drawing.via(top, gate_x, bus[gate_net], "met2", "met3")
            drawing.wire(top, "met3", [(gate_x, bus[gate_net]), drive["gate"]], 0.4)
            if nf == 15:
                amplifier_strip(drawing, top, cascode["drains"])
                drawing.via(top, trunk["p" if mirror else "n"], cascode["drains"][0][1], "met2", "met3")
            elif abs(x) > 48:
                amplifier_riser(drawing, top, *cascode["drains"][0], replica_line, lower1="met1")
                line_ends[replica_line].append(cascode["drains"][0][0])
            else:
                drain = cascode["drains"][0]
                drawing.via(top, *drain, "met1", "met2")
                drawing.wire(top, "met2", [drain, (drain[0], sense_line)], 0.32)
                line_ends[sense_line].append(drain[0])
    for y, ends in line_ends.items():
        drawing.wire(top, "met2", [(min(ends), y), (max(ends), y)], 0.3)
    amplifier_riser(drawing, top, sense_x, sense_y, sense_line)

    # vbcm servo mirror
    servo_diode = mos("n", 2, 4, 1, -5.58, n4)
    servo_mirror = mos("n", 2, 4, 1, 1.0, n4, mirror=True)
    for device in (servo_diode, servo_mirror):
        amplifier_tie(drawing, top, device)
    for x, y in (servo_diode["gate"], servo_diode["drains"][0], servo_mirror["gate"]):
        drawing.via(top, x, y, "met1", "met2")
        drawing.wire(top, "met2", [(x, y), (x, servo_line)], 0.32)
    drawing.wire(top, "met2", [(servo_diode["gate"][0], servo_line), (servo_x, servo_line)], 0.3)
    drawing.via(top, servo_x, servo_line, "met2", "met3")
    drawing.wire(top, "met3", [servo_a["drains"][0], (servo_x, servo_line)], 0.4)

    for y in (n1, n2, n3, n4):
        drawing.rect(top, "met1", Box(-79.0, y - 0.85, 79.0, y - 0.56))
        drawing.rect(top, "psdm", Box(-76.0, y - 0.975, 76.0, y - 0.435))
        for sign in (-1, 1):
            drawing.via(top, sign * 78.65, y - 0.705, "met1", "met3")

    # output channel
    for name, y in out_bus.items():
        drawing.wire(top, "met2", [(-end, y), (end, y)], 0.4)
    for side, x in trunk.items():
        drawing.wire(top, "met3", [(x, row_a - 4.665), (x, plate_via)], 0.4)
        drawing.via(top, x, out_bus["out" + side], "met2", "met3")

    # Miller capacitors and nulling resistors, mirror images
    passive_top, bar = -41.6, (-74.5, -72.8)
    mim_y = -43.0 - 10.43
    for sign in (-1, 1):
        x = sign * 65.16
        miller, plates = drawing.mim("amplifier_miller", 20.46, 20.46, at=65.16 - 62.5)
        trans = drawing.place(top, miller, x, mim_y, mirror_x=sign > 0, rotate=180 if sign > 0 else 0)
        plate, strip = transformed(plates["t"], trans), transformed(plates["c"], trans)
        drawing.via(top, sign * 62.5, plate_via, "met3", "met4")
        drawing.wire(top, "met4", [(sign * 62.5, plate_via), (sign * 62.5, plate.y2 - 0.5)], 1.0)
        null, heads = drawing.resistor("amplifier_null", "0p69", 20.38)
        null_y = passive_top - 13.045
        trans = drawing.place(top, null, sign * 52.4, null_y)
        upper, lower = snap(transformed(heads["b"], trans).cy), snap(transformed(heads["a"], trans).cy)
        drawing.via(top, sign * 52.4, upper, "met1", "met3")
        drawing.wire(top, "met3", [(sign * 52.4, bus["firstn" if sign < 0 else "firstp"]), (sign * 52.4, upper)], 0.4)
        joint, strip_x = snap(strip.y1 + 0.6), snap(strip.cx)
        drawing.via(top, strip_x, joint, "met1", "met3")
        drawing.wire(top, "met1", [(strip_x, joint), (sign * 52.4, joint), (sign * 52.4, lower)], 0.4)
        drawing.via(top, sign * 52.4, null_y - 12.835, "li", "met1")
        drawing.wire(top, "met1", [(sign * 52.4, null_y - 12.835), (sign * 52.4, bar[1] + 0.1)], 0.4)

    # vdd/2 divider and servo zero resistor, 25 um segments
    segment, pitch = 25, 1.48
    resistor, heads = drawing.resistor("amplifier_segment", "0p35", segment)
    bank_y = passive_top - 15.355
    positions = [snap(22.675 - (45 - k) * pitch) for k in range(46)]
    upper = snap(heads["b"].cy + bank_y)
    lower = snap(heads["a"].cy + bank_y)
    for x in positions:
        drawing.place(top, resistor, x, bank_y)
        drawing.via(top, x, bank_y - 15.145, "li", "met1")
        drawing.wire(top, "met1", [(x, bank_y - 15.145), (x, bar[1] + 0.1)], 0.29)
    for first, count in ((0, 20), (20, 20), (40, 6)):
        for k in range(first, first + count - 1):
            y = lower if (k - first) % 2 == 0 else upper
            drawing.wire(top, "met1", [(positions[k], y), (positions[k + 1], y)], 0.5)
    drawing.wire(top, "met1", [(positions[19], upper), (positions[20], upper)], 0.5)
    drawing.rect(top, "li", Box(positions[39] - 0.175, upper, positions[39] + 0.175, bank_y + 15.145))
    # Magic merges the resistor markers (rpm) of close resistors when it writes GDS, and the
    # KLayout deck wants the same, so the bank gets one marker over every segment.
    drawing.rect(top, (86, 20), Box(positions[0] - 0.635, bank_y - 14.78, positions[-1] + 0.635, bank_y + 14.78))

    # divider and servo zero connections
    drawing.wire(top, "met2", [(-79.85, low_line), (positions[0], low_line)], 0.4)
    drawing.via(top, -79.85, low_line, "met2", "met3")
    drawing.via(top, positions[0], low_line, "met1", "met2")
    drawing.wire(top, "met1", [(positions[0], low_line), (positions[0], upper)], 0.4)
    middle = snap((positions[19] + positions[20]) / 2)
    drawing.via(top, middle, half_line, "met1", "met2")
    drawing.wire(top, "met1", [(middle, half_line), (middle, upper)], 0.4)
    drawing.wire(top, "met2", [(middle, half_line), (half_x, half_line)], 0.4)
    drawing.via(top, half_x, half_line, "met2", "met3")
    drawing.wire(top, "met3", [servo_b["gate"], (half_x, half_line)], 0.4)
    drawing.via(top, positions[40], low_line, "met1", "met2")
    drawing.wire(top, "met1", [(positions[40], low_line), (positions[40], upper)], 0.4)

    servo_cap, plates = drawing.mim("amplifier_servo", 22.2, 22.2, at=snap(37.03 - replica_x))
    trans = drawing.place(top, servo_cap, 37.03, -43.0 - 11.3, mirror_x=True, rotate=180)
    plate, strip = transformed(plates["t"], trans), transformed(plates["c"], trans)
    drawing.via(top, replica_x, plate_via, "met3", "met4")
    drawing.wire(top, "met4", [(replica_x, plate_via), (replica_x, plate.y2 - 0.5)], 1.0)
    drawing.wire(top, "met3", [(replica_x, replica_source["drains"][0][1]), (replica_x, plate_via)], 0.4)
    drawing.via(top, replica_x, replica_line, "met2", "met3")
    drawing.via(top, snap(strip.cx), upper, "met1", "met3")
    drawing.wire(top, "met1", [(snap(strip.cx), upper), (positions[45], upper)], 0.4)

    # vbcm out to the right edge
    drawing.wire(top, "met3", [replica_source["gate"], (vbcm_x, low_line)], 0.4)
    drawing.via(top, vbcm_x, low_line, "met2", "met3")
    drawing.via(top, *servo_mirror["drains"][0], "met1", "met3")
    drawing.wire(top, "met3", [servo_mirror["drains"][0], (servo_mirror["drains"][0][0], low_line)], 0.4)
    drawing.via(top, servo_mirror["drains"][0][0], low_line, "met2", "met3")
    drawing.wire(top, "met2", [(servo_mirror["drains"][0][0], low_line), (end, low_line)], 0.4)

    # vss bar and its spines
    for metal in ("met1", "met2"):
        drawing.rect(top, metal, Box(-edge, bar[0], edge, bar[1]))
    for k in range(33):
        drawing.via(top, -80.0 + k * 5.0, (bar[0] + bar[1]) / 2, "met1", "met2", columns=2, rows=3)
    for sign in (-1, 1):
        x = sign * 78.65
        drawing.via(top, x, (bar[0] + bar[1]) / 2, "met2", "met3", columns=2, rows=3)
        drawing.wire(top, "met3", [(x, bar[0] + 0.35), (x, n1 - 0.705)], 0.7)

    # ports
    for name, y in (("gatep", gate_p), ("gaten", gate_n), ("firstp", bus["firstp"]), ("firstn", bus["firstn"]),
                    ("outp", out_bus["outp"]), ("outn", out_bus["outn"])):
        drawing.pin(top, "met2", Box(-edge, y - 0.2, -edge + 0.6, y + 0.2), name)
    for name, y in (("outp", out_bus["outp"]), ("outn", out_bus["outn"]), ("cmctl", bus["cmctl"]),
                    ("vbcm", low_line)):
        drawing.pin(top, "met2", Box(edge - 0.6, y - 0.2, edge, y + 0.2), name)
    drawing.pin(top, "met2", Box(-edge, vdd_bar[0], edge, vdd_bar[1]), "vdd")
    drawing.pin(top, "met3", Box(-edge, pbias_bar[0], edge, pbias_bar[1]), "pbias")
    drawing.pin(top, "met2", Box(-edge, bar[0], edge, bar[1]), "vss")

    # tap implants and one n-well for every PMOS
    for y in (row_a, row_b):
        drawing.rect(top, "nsdm", Box(-75.3, y + 0.435, 75.3, y + 0.975))
    for sign in (-1, 1):
        drawing.rect(top, "nsdm", Box(sign * 75.3, row_c + 0.435, sign * 51.9, row_c + 0.975))
    drawing.rect(top, "nwell", Box(-75.3, row_b - 10.68, 75.3, row_a + 1.03))

    return top


if __name__ == "__main__":
    build("amplifier", draw_amplifier)

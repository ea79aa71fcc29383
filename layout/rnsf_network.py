#!/usr/bin/env python3
"""Draws the RNSF network into build/gds."""

from drawing import Box, build, transformed


# RNSF network floorplan in um. The block is mirrored about y = 0 with side p above.
RNSF_TOP = 38.0
RNSF_RIGHT = 188.0
RNSF_LINE_END = -30.0
RNSF_VSS_BAR = 32.3
RNSF_VDD_BAR = 33.9
RNSF_GATE = 27.0
RNSF_INP = 4.5
RNSF_CCM = 18.0
RNSF_COSA = (38.5, 64.1, 89.7, 115.3)
RNSF_COSA_Y = 13.5
RNSF_ARRAY = 146.9
RNSF_COLUMN = 7.4
RNSF_ROW = 6.6

# array rows of side p (pitches from the centre) and the phase lines of each unit's gates
RNSF_UNITS = {"cni": 2.5, "ci": 1.5, "cnc": 0.5}
RNSF_GATES = {
    "cni": ("p13", "p13_b", "p2", "p2_b"),
    "ci": ("p12", "p12_b", "p3", "p3_b"),
    "cnc": ("n13", "n13_b", "n2", "n2_b"),
}

# vertical phase lines on met3
RNSF_LINES = {
    "rst": 0.9, "az": 1.6,
    "nbs": 128.8, "nbr": 129.5,
    "p12": 159.4, "p13": 160.1, "n13": 160.8,
    "p12_b": 163.6, "p13_b": 164.3, "n13_b": 165.0,
    "p3": 168.7, "p2": 169.4, "n2": 170.1,
    "p3_b": 172.9, "p2_b": 173.6, "n2_b": 174.3,
    "az_e": 178.7, "p1e": 179.4, "p1e_b": 180.1,
}
RNSF_L_P12, RNSF_L_P3 = 2.3, 3.0

# vertical rails on met2, the vss rails of the left edge and the gap on met3; the gap's vss rail
# runs next to COSA as a shield for the plate-b phase lines
RNSF_ROTOR, RNSF_VREF, RNSF_INP_RAIL, RNSF_L_VSS = 6.2, 6.9, 7.6, 8.6
RNSF_GAP_VSS, RNSF_GAP_VREF, RNSF_NCB, RNSF_NCB_STACK = 128.1, 132.0, 132.7, 134.0
RNSF_ARRAY_VSS = RNSF_ARRAY - RNSF_COLUMN + 1.7
RNSF_ENTRY = 158.6
RNSF_TG_X = (162.0, 166.2, 171.3, 175.5)
RNSF_TG_SUPPLY = (162.7, 167.1, 172.0, 176.4)      # vss, vdd, vss, vdd
RNSF_VCMO = 167.9
RNSF_OUT = {"outp": 177.2, "outn": 177.9}
RNSF_OUT_RUN = 6.6
RNSF_R_VSS, RNSF_R_VDD = 183.2, 186.9     # met3


def rnsf_place(drawing, top, device, x, y, mirror=False):
    cell, terminals = device
    trans = drawing.place(top, cell, x, y, mirror_x=mirror)
    return {name: transformed(box, trans) for name, box in terminals.items()}


def rnsf_rung(drawing, top, bar, x, upper=None, columns=1, rows=1):
    """met1 from a terminal bar across to x at the bar's height, and a via stack there."""
    drawing.rect(top, "met1", Box(min(bar.x1, x - 0.16), bar.y1, max(bar.x2, x + 0.16), bar.y2))
    if upper:
        drawing.via(top, x, bar.cy, "met1", upper, columns, rows)


def rnsf_line(drawing, top, layer, x, y1, y2, width=0.3):
    drawing.rect(top, layer, Box(x - width / 2, y1, x + width / 2, y2))


def rnsf_side(drawing, top, parts, s):
    """Capacitors and switches of one side; s = 1 draws side p, s = -1 its mirror image, side n."""
    mirror = s < 0
    own, other = ("outp", "outn") if s > 0 else ("outn", "outp")

    # COSA row, gate bus and summing-node bus
    for x in RNSF_COSA:
        drawing.place(top, parts["cosa"][0], x, s * RNSF_COSA_Y, mirror_x=mirror)
        drawing.rect(top, "met4", Box(x - 2, s * 24.0, x + 2, s * RNSF_GATE))
        drawing.via(top, x + 10.7, s * RNSF_INP, "met2", "met3", 1, 3)
    drawing.rect(top, "met4", Box(RNSF_COSA[0] - 11.64, s * (RNSF_GATE - 0.3), RNSF_RIGHT, s * (RNSF_GATE + 0.3)))
    drawing.rect(top, "met2", Box(RNSF_INP_RAIL - 0.15, s * (RNSF_INP - 0.5), 131.335, s * (RNSF_INP + 0.5)))

    # CCM, top plate down to the summing-node bus
    drawing.place(top, parts["ccm"][0], RNSF_CCM, s * RNSF_COSA_Y, mirror_x=mirror)
    strap = parts["ccm"][1]["t"].moved(RNSF_CCM, 0)
    drawing.rect(top, "met4", Box(strap.x1, s * 4.2, strap.x2, s * 8.0))
    drawing.via(top, strap.cx, s * RNSF_INP, "met2", "met4", 1, 2)

    # CI, CNI and CNC units of the common-centroid array
    for name, pitches in RNSF_UNITS.items():
        y = s * pitches * RNSF_ROW
        # the unit's top-plate pad faces the channel that its wire leaves by
        drawing.place(top, parts["unit"][0], RNSF_ARRAY, y, mirror_x=mirror != (name == "cnc"))
        drawing.via(top, RNSF_ARRAY + 1.7, y, "met2", "met3")
        drawing.rect(top, "met2", Box(RNSF_ARRAY + 1.55, y - 0.15, RNSF_ENTRY + 0.15, y + 0.15))
        drawing.via(top, RNSF_ENTRY, y, "met1", "met2")
        # top plate into the channel above (CI, CNI) or below (CNC), then left
        if name == "cnc":
            track, start, end = 0.45, 1.8, 0.25
            left = RNSF_NCB_STACK - 0.365
        else:
            track = (pitches + 0.5) * RNSF_ROW
            start, end = pitches * RNSF_ROW + 1.5, track + 0.2
            left = RNSF_COSA[-1] + 11.775
        strap = parts["unit"][1]["t"].moved(RNSF_ARRAY, 0)
        drawing.rect(top, "met4", Box(strap.x1, s * start, strap.x2, s * end))
        drawing.rect(top, "met4", Box(left, s * track - 0.2, strap.x2, s * track + 0.2))

        # bottom-plate transmission gates: vcmo pair, then the output pair
        y0 = s * (pitches * RNSF_ROW + 0.245)
        devices = [rnsf_place(drawing, top, parts[kind], x, y0, mirror)
                   for kind, x in zip(("tgn", "tgp", "tgn", "tgp"), RNSF_TG_X)]
        drawing.rect(top, "met1", Box(RNSF_ENTRY - 0.15, y - 0.115, devices[3]["s"].x2, y + 0.115))
        for device, line, supply in zip(devices, RNSF_GATES[name], RNSF_TG_SUPPLY):
            rnsf_rung(drawing, top, device["g"], RNSF_LINES[line], "met3", 1, 2)
            drawing.via(top, supply, device["b"].cy, "met1", "met2")
        out = RNSF_OUT[other if name == "cnc" else own]
        drain = s * (pitches * RNSF_ROW + 2.465)
        for pair, x in ((devices[:2], RNSF_VCMO), (devices[2:], out)):
            for device in pair:
                bar = device["d"]
                drawing.rect(top, "met1", Box(bar.x1, bar.cy, bar.x2, drain))
            drawing.rect(top, "met1", Box(pair[0]["d"].x1, drain - 0.115, x + 0.16, drain + 0.115))
            drawing.via(top, x, drain, "met1", "met2")

    # plate-b switches of CNC, beside the array
    ncb_stack = s * 0.45
    nbs = rnsf_place(drawing, top, parts["n042"], 130.6, s * 2.0, mirror)
    nbr = rnsf_place(drawing, top, parts["n042"], 130.6, s * 6.8, mirror)
    rnsf_rung(drawing, top, nbs["g"], RNSF_LINES["nbs"], "met3", 1, 2)
    rnsf_rung(drawing, top, nbr["g"], RNSF_LINES["nbr"], "met3", 1, 2)
    for device in (nbs, nbr):
        rnsf_rung(drawing, top, device["s"], RNSF_NCB, "met2")
        rnsf_rung(drawing, top, device["b"], RNSF_GAP_VSS, "met3", 1, 2)
    rnsf_rung(drawing, top, nbr["d"], RNSF_GAP_VREF, "met2")
    drawing.via(top, nbs["d"].cx, nbs["d"].cy, "met1", "met2")
    drawing.rect(top, "met2", Box(nbs["d"].cx - 0.15, nbs["d"].cy, nbs["d"].cx + 0.15, s * RNSF_INP))
    drawing.rect(top, "met2", Box(RNSF_NCB - 0.15, ncb_stack, RNSF_NCB + 0.15, nbr["s"].cy))
    drawing.rect(top, "met2", Box(RNSF_NCB - 0.15, ncb_stack - 0.15, RNSF_NCB_STACK, ncb_stack + 0.15))
    drawing.via(top, RNSF_NCB_STACK, ncb_stack, "met2", "met4", 2, 1)

    # reset and autozero switches at the left edge
    reset = rnsf_place(drawing, top, parts["n1"], 4.3, s * 20.5, mirror)
    autozero = rnsf_place(drawing, top, parts["n1"], 4.3, s * 15.0, mirror)
    rnsf_rung(drawing, top, reset["g"], RNSF_LINES["rst"], "met3", 1, 2)
    rnsf_rung(drawing, top, autozero["g"], RNSF_LINES["az"], "met3", 1, 2)
    for device in (reset, autozero):
        rnsf_rung(drawing, top, device["s"], RNSF_INP_RAIL, "met2")
        rnsf_rung(drawing, top, device["b"], RNSF_L_VSS, "met3", 2, 1)
    rnsf_rung(drawing, top, autozero["d"], RNSF_VREF, "met2")
    drain = reset["d"]
    drawing.via(top, drain.cx, drain.cy, "met1", "met2")
    drawing.rect(top, "met2", Box(drain.cx - 0.15, drain.cy, drain.cx + 0.15, s * 23.15))
    drawing.rect(top, "met2", Box(0, s * 22.85, drain.cx + 0.15, s * 23.15))
    drawing.pin(top, "met2", Box(0, s * 22.85, 0.5, s * 23.15), "vrstp" if s > 0 else "vrstn")
    drawing.rect(top, "met2", Box(RNSF_INP_RAIL - 0.15, s * (RNSF_INP - 0.5), RNSF_INP_RAIL + 0.15, reset["s"].cy))
    drawing.via(top, RNSF_INP_RAIL, s * 18.0, "met2", "met4", 1, 2)
    drawing.rect(top, "met4", Box(0, s * 17.8, RNSF_INP_RAIL, s * 18.2))
    drawing.pin(top, "met4", Box(0, s * 17.8, 0.5, s * 18.2), "inp" if s > 0 else "inn")

    # rotor drive (p12 to vref above, p3 to vss below) and CCM drive (p12 to vss, p3 to vref)
    rotor = rnsf_place(drawing, top, parts["n2"], 4.3, s * 8.5, mirror)
    drive = rnsf_place(drawing, top, parts["n1"], 4.3, s * 1.2, mirror)
    phase = RNSF_L_P12 if s > 0 else RNSF_L_P3
    rnsf_rung(drawing, top, rotor["g"], phase, "met3", 1, 2)
    rnsf_rung(drawing, top, drive["g"], phase, "met3", 1, 2)
    rnsf_rung(drawing, top, rotor["d"], RNSF_ROTOR, "met2")
    rnsf_rung(drawing, top, drive["d"], 24.72, "met4", 2, 1)
    if s > 0:
        rnsf_rung(drawing, top, rotor["s"], RNSF_VREF, "met2")
        rnsf_rung(drawing, top, rotor["b"], RNSF_L_VSS, "met3", 2, 1)
        rnsf_rung(drawing, top, drive["s"], RNSF_L_VSS)
        rnsf_rung(drawing, top, drive["b"], RNSF_L_VSS)
        drawing.via(top, RNSF_L_VSS, (drive["s"].cy + drive["b"].cy) / 2, "met1", "met3", 2, 1)
    else:
        rnsf_rung(drawing, top, rotor["s"], RNSF_L_VSS)
        rnsf_rung(drawing, top, rotor["b"], RNSF_L_VSS)
        drawing.via(top, RNSF_L_VSS, (rotor["s"].cy + rotor["b"].cy) / 2, "met1", "met3", 2, 1)
        rnsf_rung(drawing, top, drive["s"], RNSF_VREF, "met2")
        rnsf_rung(drawing, top, drive["b"], RNSF_L_VSS, "met3", 2, 1)

    # autozero switch at the right edge, body tap towards the bar
    switch = rnsf_place(drawing, top, parts["n042"], 181.5, s * 30.0, not mirror)
    rnsf_rung(drawing, top, switch["g"], RNSF_LINES["az_e"], "met3", 1, 2)
    drain = switch["d"]
    drawing.via(top, drain.cx, drain.cy, "met1", "met4", 1, 2)
    drawing.rect(top, "met4", Box(drain.cx - 0.2, s * RNSF_GATE, drain.cx + 0.2, drain.cy))
    source = switch["s"]
    drawing.rect(top, "met1", Box(source.x1, source.y1, RNSF_RIGHT, source.y2))
    drawing.pin(top, "met1", Box(RNSF_RIGHT - 0.5, source.y1, RNSF_RIGHT, source.y2),
                "firstp" if s > 0 else "firstn")
    body = switch["b"]
    drawing.rect(top, "met1", Box(181.0, body.cy, 181.4, s * RNSF_VSS_BAR))
    drawing.pin(top, "met4", Box(RNSF_RIGHT - 0.5, s * (RNSF_GATE - 0.3), RNSF_RIGHT, s * (RNSF_GATE + 0.3)),
                "gatep" if s > 0 else "gaten")

    # bars
    drawing.rect(top, "met1", Box(0, s * (RNSF_VSS_BAR - 0.5), RNSF_RIGHT, s * (RNSF_VSS_BAR + 0.5)))
    drawing.rect(top, "met1", Box(0, s * (RNSF_VDD_BAR - 0.5), RNSF_RIGHT, s * (RNSF_VDD_BAR + 0.5)))
    for x in (RNSF_L_VSS, RNSF_GAP_VSS, RNSF_R_VSS):
        drawing.via(top, x, s * RNSF_VSS_BAR, "met1", "met3", 1, 2)
    for x in (RNSF_ARRAY_VSS, RNSF_TG_SUPPLY[0], RNSF_TG_SUPPLY[2]):
        drawing.via(top, x, s * RNSF_VSS_BAR, "met1", "met2", 2, 1)
    for x in (RNSF_TG_SUPPLY[1], RNSF_TG_SUPPLY[3]):
        drawing.via(top, x, s * RNSF_VDD_BAR, "met1", "met2", 2, 1)
    drawing.via(top, RNSF_R_VDD, s * RNSF_VDD_BAR, "met1", "met3", 2, 1)


def rnsf_dummies(drawing, top, unit):
    """Dummy units all round the array, both plates on vss."""
    columns = [RNSF_ARRAY - RNSF_COLUMN, RNSF_ARRAY, RNSF_ARRAY + RNSF_COLUMN]
    rows = [(r - 3.5) * RNSF_ROW for r in range(8)]
    pad = unit[1]["t"]
    for row in rows:
        band = Box(0, row + pad.y1, 0, row + pad.y2) if row > 0 else Box(0, row - pad.y2, 0, row - pad.y1)
        for column in columns:
            if column == RNSF_ARRAY and abs(row) < 3 * RNSF_ROW:
                continue
            drawing.place(top, unit[0], column, row, mirror_x=row < 0)
            drawing.rect(top, "met4", Box(column + pad.x1, band.y1, column + 2.7, band.y2))
        if abs(row) > 3 * RNSF_ROW:
            for left, right in zip(columns, columns[1:]):
                drawing.rect(top, "met4", Box(left + 2.7, band.y1, right + pad.x1 + 0.1, band.y2))
        drawing.via(top, RNSF_ARRAY_VSS, row, "met2", "met3")
    for row in rows[:-1]:
        x = columns[2]
        drawing.rect(top, "met4", Box(x + 2.52, row + 2.0, x + 3.0, row + RNSF_ROW - 2.0))
    rnsf_line(drawing, top, "met2", RNSF_ARRAY_VSS, -RNSF_VSS_BAR, RNSF_VSS_BAR)


def draw_rnsf_network(drawing):
    top = drawing.layout.create_cell("rnsf_network")
    parts = {
        "cosa": drawing.mim("rnsf_cosa", 22.21, 22.21),
        "ccm": drawing.mim("rnsf_ccm", 12.1, 12.1, edge="lower"),
        "unit": drawing.mim("rnsf_unit", 4.18, 4.18),
        "n1": drawing.mos("rnsf_n1", "n", 1, 0.15),
        "n2": drawing.mos("rnsf_n2", "n", 2, 0.15),
        "n042": drawing.mos("rnsf_n042", "n", 0.42, 0.15),
        "tgn": drawing.mos("rnsf_tgn", "n", 0.5, 0.15, lvt=True),
        "tgp": drawing.mos("rnsf_tgp", "p", 1, 0.35, lvt=True),
        "shn": drawing.mos("rnsf_shn", "n", 2, 0.15, lvt=True),
        "shp": drawing.mos("rnsf_shp", "p", 4, 0.35, lvt=True),
    }
    for s in (1, -1):
        rnsf_side(drawing, top, parts, s)
    rnsf_dummies(drawing, top, parts["unit"])

    # CCM driven plates and their common line
    drawing.rect(top, "met4", Box(RNSF_CCM + 6.48, -RNSF_COSA_Y, RNSF_CCM + 6.96, RNSF_COSA_Y))

    # rails shared by both sides
    rnsf_line(drawing, top, "met2", RNSF_ROTOR, -11.28, 11.28)
    rnsf_line(drawing, top, "met2", RNSF_VREF, -16.78, 16.78)
    rnsf_line(drawing, top, "met2", RNSF_GAP_VREF, -8.0, 8.0)
    drawing.rect(top, "met2", Box(RNSF_VREF - 0.15, -0.15, RNSF_GAP_VREF + 0.15, 0.15))
    for x in (RNSF_L_VSS, RNSF_GAP_VSS, RNSF_R_VSS):
        rnsf_line(drawing, top, "met3", x, -RNSF_VSS_BAR, RNSF_VSS_BAR, 0.34)
    rnsf_line(drawing, top, "met3", RNSF_R_VDD, -RNSF_VDD_BAR, RNSF_VDD_BAR, 0.34)
    for x, bar in zip(RNSF_TG_SUPPLY, (RNSF_VSS_BAR, RNSF_VDD_BAR) * 2):
        rnsf_line(drawing, top, "met2", x, -bar, bar)
    drawing.rect(top, "met2", Box(RNSF_VCMO - 0.15, -RNSF_TOP, RNSF_VCMO + 0.15, 18.965))
    drawing.pin(top, "met2", Box(RNSF_VCMO - 0.15, -RNSF_TOP, RNSF_VCMO + 0.15, -RNSF_TOP + 0.5), "vcmo")

    # outputs
    drawing.rect(top, "met2", Box(RNSF_OUT["outp"] - 0.15, -5.765, RNSF_OUT["outp"] + 0.15, RNSF_OUT_RUN + 0.15))
    drawing.rect(top, "met2", Box(RNSF_OUT["outn"] - 0.15, -RNSF_OUT_RUN - 0.15, RNSF_OUT["outn"] + 0.15, 5.765))
    drawing.rect(top, "met2", Box(RNSF_OUT["outp"] - 0.15, RNSF_OUT_RUN - 0.15, RNSF_RIGHT, RNSF_OUT_RUN + 0.15))
    drawing.rect(top, "met2", Box(RNSF_OUT["outn"] - 0.15, -RNSF_OUT_RUN - 0.15, RNSF_RIGHT, -RNSF_OUT_RUN + 0.15))
    drawing.rect(top, "met2", Box(RNSF_OUT["outp"] - 0.15, 16.5 + 2.465, RNSF_OUT["outp"] + 0.15, RNSF_OUT_RUN))
    drawing.rect(top, "met2", Box(RNSF_OUT["outn"] - 0.15, -16.5 - 2.465, RNSF_OUT["outn"] + 0.15, -RNSF_OUT_RUN))
    drawing.pin(top, "met2", Box(RNSF_RIGHT - 0.5, RNSF_OUT_RUN - 0.15, RNSF_RIGHT, RNSF_OUT_RUN + 0.15), "outp")
    drawing.pin(top, "met2", Box(RNSF_RIGHT - 0.5, -RNSF_OUT_RUN - 0.15, RNSF_RIGHT, -RNSF_OUT_RUN + 0.15), "outn")

    # output short
    short_n = rnsf_place(drawing, top, parts["shn"], 181.5, -1.0)
    short_p = rnsf_place(drawing, top, parts["shp"], 185.0, -2.0)
    for device in (short_n, short_p):
        for name, end in (("d", RNSF_OUT_RUN), ("s", -RNSF_OUT_RUN)):
            bar = device[name]
            drawing.via(top, bar.cx, bar.cy, "met1", "met2")
            drawing.rect(top, "met2", Box(bar.cx - 0.15, bar.cy, bar.cx + 0.15, end))
    rnsf_rung(drawing, top, short_n["g"], RNSF_LINES["p1e"], "met3", 1, 2)
    rnsf_rung(drawing, top, short_p["g"], RNSF_LINES["p1e_b"], "met3", 1, 2)
    rnsf_rung(drawing, top, short_n["b"], RNSF_R_VSS, "met3", 2, 1)
    rnsf_rung(drawing, top, short_p["b"], RNSF_R_VDD, "met3", 2, 1)

    # phase lines, with p12 and p3 carried over to the left-edge drivers along the top
    for name, x in RNSF_LINES.items():
        rnsf_line(drawing, top, "met3", x, RNSF_LINE_END, RNSF_TOP, 0.34)
        drawing.pin(top, "met3", Box(x - 0.17, RNSF_TOP - 0.5, x + 0.17, RNSF_TOP), name)
    for x, run, name in ((RNSF_L_P12, 35.2, "p12"), (RNSF_L_P3, 36.2, "p3")):
        rnsf_line(drawing, top, "met3", x, -22.5, run + 0.4, 0.34)
        drawing.rect(top, "met2", Box(x - 0.185, run - 0.15, RNSF_LINES[name] + 0.185, run + 0.15))
        drawing.via(top, x, run, "met2", "met3", 1, 2)
        drawing.via(top, RNSF_LINES[name], run, "met2", "met3", 1, 2)

    # left-edge pins
    drawing.rect(top, "met2", Box(0, 12.85, RNSF_VREF, 13.15))
    drawing.pin(top, "met2", Box(0, 12.85, 0.5, 13.15), "vref")
    drawing.rect(top, "met2", Box(0, -0.15, RNSF_ROTOR, 0.15))
    drawing.pin(top, "met2", Box(0, -0.15, 0.5, 0.15), "rotor")
    drawing.pin(top, "met1", Box(0, RNSF_VSS_BAR - 0.5, 1.0, RNSF_VSS_BAR + 0.5), "vss")
    drawing.pin(top, "met1", Box(0, RNSF_VDD_BAR - 0.5, 1.0, RNSF_VDD_BAR + 0.5), "vdd")
    return top


if __name__ == "__main__":
    build("rnsf_network", draw_rnsf_network)

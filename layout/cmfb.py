#!/usr/bin/env python3
"""Draws the CMFB into build/gds."""

import klayout.db as db

from drawing import Box, build, snap, transformed


# Side p lies left of the axis x = 0 and side n is its mirror image. Heights are from the NMOS
# row's origin: gate buses on met3 over the switch rows, net tracks on met3 above the vdd bar,
# the sense and refresh capacitors above the tracks and the vbcm hold capacitors below the vss bar.
# A via's met3 pad is stretched to its minimum area along x or along y, so every met3 line keeps
# 0.3 um from a pad of either orientation on its neighbour (0.9 um track pitch).
CMFB_PFET_Y = 4.55
CMFB_BUSES = {"cmc": -0.15, "cmp": 1.65, "cmp_b": 2.35, "cmc_b": 4.15}
CMFB_TRACKS = {"vcmo": 6.2, "vbcm": 7.1, "shield_low": 8.0, "outp": 8.9, "cmctl": 9.8, "outn": 10.7,
               "shield_high": 11.6, "rop": 12.5, "ron": 12.5, "rbp": 13.4, "rbn": 13.4}
CMFB_VSS = (-1.6, -0.56)
CMFB_CAPS_Y = 15.1
CMFB_SENSE_X = 0.8
CMFB_REFRESH_X = 13.9
CMFB_HOLD_X = 0.6
CMFB_HOLD_TOP = -4.3
CMFB_HOLD_VIA = -2.3

# transmission gates of side p: switched net, column distance from the axis, refresh plate,
# NMOS and PMOS gates
CMFB_SWITCHES = [
    ("outp", 1.84, "rop", "cmc", "cmc_b"),
    ("cmctl", 4.04, "rbp", "cmc", "cmc_b"),
    ("vcmo", 6.24, "rop", "cmp", "cmp_b"),
    ("vbcm", 8.44, "rbp", "cmp", "cmp_b"),
]


def cmfb_place(top, side, cell, x, y, mirror=False, flip=False):
    """Places cell at (x, y) of side p's frame, mirrored about its own vertical axis and flipped
    about its horizontal one as asked, and returns the placement in side p's frame.

    On side n the instance is the mirror image about x = 0.
    """
    own = db.DCplxTrans(1.0, 180 if mirror else 0, mirror != flip, 0, 0)
    trans = db.DCplxTrans(x, y) * own
    if side == "n":
        top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1.0, 180, True, 0, 0) * trans))
    else:
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


def cmfb_side(drawing, top, side, parts, taps):
    """One side's switches, capacitors and wiring up to the tracks, in side p's frame.

    taps collects the x of every via onto each track and gate bus.
    """
    sign = 1 if side == "p" else -1
    nfet, npins, pfet, ppins, sense, spins, refresh, rpins, hold, hpins = parts
    names = {"outp": "out" + side, "rop": "ro" + side, "rbp": "rb" + side}

    def via(x, y, lower, upper):
        drawing.via(top, sign * x, y, lower, upper)

    def wire(layer, points, width):
        drawing.wire(top, layer, [(sign * x, y) for x, y in points], width)

    def onto(net, x, lower, upper):
        """Via from a vertical on lower onto the track of side p's net."""
        net = names.get(net, net)
        via(x, CMFB_TRACKS[net], lower, upper)
        taps.setdefault(net, []).append(sign * x)
        return CMFB_TRACKS[net]

    # capacitors, met3 plates 1.2 um or more apart, the sense pair's bottom-plate strip outside
    sense_at = cmfb_place(top, side, sense, -CMFB_SENSE_X - sense.dbbox().right,
                          CMFB_CAPS_Y - sense.dbbox().bottom, mirror=True)
    refresh_at = cmfb_place(top, side, refresh, -CMFB_REFRESH_X - refresh.dbbox().right,
                            CMFB_CAPS_Y - refresh.dbbox().bottom)
    hold_at = cmfb_place(top, side, hold, -CMFB_HOLD_X - hold.dbbox().right, CMFB_HOLD_TOP - hold.dbbox().top)
    sense_top, sense_bottom = (transformed(spins[k], sense_at) for k in "tc")
    refresh_top, refresh_bottom = (transformed(rpins[k], refresh_at) for k in "tc")
    hold_top, hold_bottom = (transformed(hpins[k], hold_at) for k in "tc")

    # bottom plates and the refresh top plate down to their tracks
    for net, plate in (("cmctl", sense_bottom), ("rbp", refresh_bottom)):
        y = onto(net, plate.cx, "met3", "met4")
        wire("met4", [(plate.cx, y), (plate.cx, plate.y1 + 0.6)], plate.x2 - plate.x1)
    x = snap(refresh_top.cx)
    y = onto("rop", x, "met3", "met4")
    wire("met4", [(x, y), (x, refresh_top.y1 + 0.6)], 0.6)

    # hold capacitor's bottom plate up to the vss bar, low in the bar so that the via's met3 pad
    # stays clear of the cmc bus
    x, y = hold_bottom.cx, CMFB_VSS[0] + 0.35
    wire("met4", [(x, hold_bottom.y2 - 0.6), (x, y)], hold_bottom.x2 - hold_bottom.x1)
    via(x, y, "met1", "met4")

    # transmission gates, NMOS below and PMOS flipped above with its tap on top
    for net, distance, plate, nbus, pbus in CMFB_SWITCHES:
        n_at = cmfb_place(top, side, nfet, -distance, 0)
        p_at = cmfb_place(top, side, pfet, -distance, CMFB_PFET_Y, flip=True)
        n = {k: transformed(box, n_at) for k, box in npins.items()}
        p = {k: transformed(box, p_at) for k, box in ppins.items()}

        # gates up to met3 and onto their buses
        for gate, bus in ((n["g"], nbus), (p["g"], pbus)):
            via(gate.cx, gate.cy, "met1", "met3")
            wire("met3", [(gate.cx, gate.cy), (gate.cx, CMFB_BUSES[bus])], 0.33)
            taps.setdefault(bus, []).append(sign * gate.cx)

        # drains joined between the rows, up to the refresh plate's track
        link = Box(n["d"].x1, n["d"].y1, p["d"].x2, p["d"].y2)
        drawing.rect(top, "met1", Box(sign * link.x1, link.y1, sign * link.x2, link.y2))
        x, y = snap(link.cx), snap((n["d"].y2 + p["d"].y1) / 2)
        via(x, y, "met1", "met2")
        wire("met2", [(x, y), (x, onto(plate, x, "met2", "met3"))], 0.2)

        # sources joined over both rows, up to the switched net's track
        x = n["s"].cx
        via(x, n["s"].cy, "met1", "met2")
        via(x, p["s"].cy, "met1", "met2")
        if net == "outp":
            y = onto(net, x, "met2", "met4")
            wire("met4", [(x, y), (x, sense_top.y1 + 0.6)], 0.6)
        else:
            y = onto(net, x, "met2", "met3")
        wire("met2", [(x, n["s"].cy), (x, y)], 0.2)

        # vbcm also down to the hold capacitor's top plate
        if net == "vbcm":
            wire("met2", [(x, n["s"].cy), (x, CMFB_HOLD_VIA)], 0.2)
            via(x, CMFB_HOLD_VIA, "met2", "met4")
            wire("met4", [(x, CMFB_HOLD_VIA), (x, hold_top.y2 - 0.6)], 0.6)


def draw_cmfb(drawing):
    top = drawing.layout.create_cell("cmfb")
    nfet, npins = drawing.mos("cmfb_nfet", "n", w=0.42, l=0.15, nf=1, lvt=True)
    pfet, ppins = drawing.mos("cmfb_pfet", "p", w=1.0, l=0.35, nf=1, lvt=True)
    # top-plate pads under the outp, rop and vbcm risers
    sense, spins = drawing.mim("cmfb_sense", 9.85, 9.85, edge="lower", at=-4.96)
    refresh, rpins = drawing.mim("cmfb_refresh", 17.17, 17.17, edge="lower", at=7.06)
    hold, hpins = drawing.mim("cmfb_hold", 22.21, 22.21, at=4.34)
    parts = (nfet, npins, pfet, ppins, sense, spins, refresh, rpins, hold, hpins)
    taps = {}
    for side in "pn":
        cmfb_side(drawing, top, side, parts, taps)
    edge = CMFB_REFRESH_X + refresh.dbbox().width()

    # n-well over both PMOS rows
    well = drawing.shapes(pfet, "nwell")[0]
    reach = max(distance for _, distance, *_ in CMFB_SWITCHES) - well.x1
    drawing.rect(top, "nwell", Box(-reach, CMFB_PFET_Y - well.y2, reach, CMFB_PFET_Y - well.y1))

    # one nsdm strip over the PMOS taps, which stand closer than the implant spacing
    implant = drawing.shapes(pfet, "nsdm")[0]
    reach = max(distance for _, distance, *_ in CMFB_SWITCHES) - implant.x1
    drawing.rect(top, "nsdm", Box(-reach, CMFB_PFET_Y - implant.y2, reach, CMFB_PFET_Y - implant.y1))

    # supply bars
    tap = transformed(ppins["b"], db.DCplxTrans(1.0, 0, True, 0, CMFB_PFET_Y))
    bars = {"vss": Box(-edge, CMFB_VSS[0], edge, CMFB_VSS[1]), "vdd": Box(-edge, tap.y1, edge, tap.y2 + 0.35)}
    for net, bar in bars.items():
        drawing.rect(top, "met1", bar)
        drawing.pin(top, "met1", Box(bar.x1, bar.y1, bar.x1 + 1.0, bar.y2), net)

    # vss shields beside outp and outn, tied to the vss bar at the left edge
    x = -edge + 0.4
    drawing.via(top, x, sum(CMFB_VSS) / 2, "met1", "met2")
    drawing.wire(top, "met2", [(x, sum(CMFB_VSS) / 2), (x, CMFB_TRACKS["shield_high"])], 0.2)
    for name in ("shield_low", "shield_high"):
        drawing.via(top, x, CMFB_TRACKS[name], "met2", "met3")
        taps[name] = [-edge + 0.4, edge - 0.4]

    # outp runs as far past the axis as outn, so that both see the same track length
    taps["outp"].append(max(taps["outn"]))

    # tracks and buses: ports on the left run from the edge, the others to the right edge
    lines = dict(CMFB_TRACKS, **CMFB_BUSES)
    for net, xs in taps.items():
        y = lines[net]
        x1, x2 = min(xs) - 0.4, max(xs) + 0.4
        if net in ("outp", "outn", "cmctl", "vbcm"):
            x1 = -edge
            drawing.pin(top, "met3", Box(x1, y - 0.2, x1 + 0.5, y + 0.2), net)
        elif net in ("vcmo", *CMFB_BUSES):
            x2 = edge
            drawing.pin(top, "met3", Box(x2 - 0.5, y - 0.2, x2, y + 0.2), net)
        drawing.rect(top, "met3", Box(x1, y - 0.2, x2, y + 0.2))
    return top


if __name__ == "__main__":
    build("cmfb", draw_cmfb)

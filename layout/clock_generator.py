#!/usr/bin/env python3
"""Draws the clock generator into build/gds.

Floorplan, bottom to top: row A of logic gates with the phase-line drivers at the bottom edge;
the phase channel, where each phase line runs on met3 from its driver's output to its pin's
x and drops to the bottom edge; the main channel, one met1 track per net with met2 drops to
every pin; row B of the timer's analog devices and the tap receivers, beside the bank of tap
resistors; the MIM capacitors above and below row B, under the bank and over row A, clear of
every met3 line. Rows share one template: vss rail, NMOS diffusion, gate contacts, PMOS
diffusion, vdd rail. A gate's poly serves its NMOS and PMOS, every terminal is a contact column
and each pin is a via stack to met2, so wiring is only drops and tracks. Row A's drops rise to
the channel and row B's fall to it.
"""

from drawing import Box, build, snap, transformed

# row template, heights above the row's origin
VSS_RAIL, VDD_RAIL = (0.0, 0.48), (6.32, 6.8)
N_BOTTOM, GATE_Y, P_TOP = 1.0, 3.1, 5.6
N_STRAP, P_STRAP = 0.685, 5.915          # li straps of nets local to one diffusion
NWELL = (3.2, 7.0)
SD, END, GAP = 0.69, 0.2, 0.84           # source/drain width, diffusion past an end contact, cell gap
SLOT = 0.42                              # drop pitch: terminals and gates of 0.15 um gates alternate

ROW_A_Y = 0.2
PHASE_Y, PHASE_PITCH = 7.75, 0.7         # met3 tracks of the phase lines
WIDTH = 190.0

# bottom-edge pins of the RNSF phase lines, x in the block's frame (the RNSF network's own)
PHASE_PINS = {
    "rst": 0.9, "az": 1.6, "nbs": 128.8, "nbr": 129.5,
    "p12": 159.4, "p13": 160.1, "n13": 160.8, "p12_b": 163.6, "p13_b": 164.3, "n13_b": 165.0,
    "p3": 168.7, "p2": 169.4, "n2": 170.1, "p3_b": 172.9, "p2_b": 173.6, "n2_b": 174.3,
    "az_e": 178.7, "p1e": 179.4, "p1e_b": 180.1,
}
RIGHT_PINS = ["cmc", "cmc_b", "cmp", "cmp_b", "valid"]

# logic cells: NMOS terminals, PMOS terminals, gate order; y is the output, a to d the inputs
# in the schematic's order, other names are the cell's own inner nodes
KINDS = {
    "inv": (["y", "vss"], ["y", "vdd"], ["a"]),
    "nand2": (["y", "m", "vss"], ["vdd", "y", "vdd"], ["a", "b"]),
    "nand3": (["y", "m1", "m2", "vss"], ["vdd", "y", "vdd", "y"], ["a", "b", "c"]),
    "nor2": (["y", "vss", "y"], ["vdd", "m", "y"], ["a", "b"]),
    "nor3": (["y", "vss", "y", "vss"], ["vdd", "m1", "m2", "y"], ["a", "b", "c"]),
    "aoi21": (["vss", "y", "mid", "vss"], ["y", "top", "vdd", "top"], ["c", "a", "b"]),
    "oai211": (["y", "m1", "m2", "vss", "m2"], ["y", "vdd", "y", "top", "vdd"], ["a", "b", "d", "c"]),
}

GAP_NB, GAP_CLUSTER = 60.0, 4.0

# row A, left to right: (instance, kind, inputs, output, wn, wp), or a gap in um. The drivers
# of rst and az sit at the left edge, of nbs and nbr near x = 129, of the rest under their lines.
ROW_A = [
    3.0,
    ("xrst", "inv", ("rst_b",), "rst", 0.42, 0.84),
    ("xaz", "nor2", ("start_n", "split_10"), "az", 0.42, 1.26),
    ("xrst_b", "nand3", ("split_30", "clock", "done_10_b"), "rst_b", 0.42, 0.42),
    ("xclock_b", "inv", ("clk",), "clock_b", 0.42, 0.84),
    ("xclock", "inv", ("clock_b",), "clock", 0.64, 1.28),
    ("xsplit", "nor2", ("clock_b", "split_b"), "split", 0.42, 0.42),
    ("xsplit_b", "aoi21", ("cross", "clock", "split"), "split_b", 0.42, 0.42),
    ("xdone", "nor2", ("clock_b", "done_b"), "done", 0.42, 0.42),
    ("xdone_b", "aoi21", ("cross", "rst", "done"), "done_b", 0.42, 0.42),
    ("xsplit_n", "inv", ("split",), "split_n", 0.42, 0.42),
    ("xramp_window", "oai211", ("clock", "done_10_b", "split_n", "split_10"), "ramp_reset", 0.42, 0.42),
    ("xstart_n", "nand2", ("clock_30", "clock"), "start_n", 0.84, 0.84),
    ("xlate_n", "nand2", ("clock_30", "clock_b"), "late_n", 0.42, 0.42),
    ("rnsf_pass_n", "n", None, None, 0.42, None),
    ("rnsf_pass_p", "p", None, None, None, 0.42),
    ("xrnsf_b", "inv", ("rnsf",), "rnsf_b", 0.42, 0.42),
    ("xrnsf_keep", "inv", ("rnsf_b",), "rnsf_fb", 0.42, 0.42),
    ("xmode", "inv", ("rnsf_b",), "mode", 0.42, 0.84),
    ("xmode_b", "inv", ("mode",), "mode_b", 0.42, 0.42),
    ("xaz_e_b", "inv", ("az_e",), "az_e_b", 0.42, 0.42),
    ("xvalid", "nor2", ("clock", "clock_30"), "valid", 0.42, 1.26),
    ("xcmp", "nand2", ("clock_10", "done_20_b"), "cmp", 0.84, 0.84),
    ("xcmp_b", "inv", ("cmp",), "cmp_b", 0.42, 0.84),
    ("xcmc_b", "inv", ("p1e",), "cmc_b", 0.42, 0.84),
    ("xcmc", "inv", ("cmc_b",), "cmc", 0.42, 0.84),
    GAP_NB,
    ("xnbs", "nor3", ("clock_10", "clock_30", "mode_b"), "nbs", 0.42, 1.68),
    ("xnbr", "nand2", ("start_n", "mode"), "nbr", 0.84, 0.84),
    GAP_CLUSTER,
    ("xp12_b", "nand2", ("clock_10", "clock_30"), "p12_b", 1.26, 1.28),
    ("xp12", "inv", ("p12_b",), "p12", 0.64, 1.28),
    ("xp13_b", "nand2", ("done_10_b", "late_n"), "p13_b", 1.26, 1.28),
    ("xp13", "inv", ("p13_b",), "p13", 0.64, 1.28),
    ("xn13", "nand2", ("mode", "p13_b"), "n13", 1.26, 1.28),
    ("xn13_b", "inv", ("n13",), "n13_b", 0.64, 1.28),
    ("xp3", "nor2", ("clock_10", "clock_30"), "p3", 0.64, 2.0),
    ("xp2_b", "nand2", ("done_30", "clock_10"), "p2_b", 1.26, 1.28),
    ("xp2", "inv", ("p2_b",), "p2", 0.64, 1.28),
    ("xn2_b", "nand3", ("done_30", "clock_10", "mode"), "n2_b", 1.68, 1.28),
    ("xn2", "inv", ("n2_b",), "n2", 0.64, 1.28),
    ("xp3_b", "inv", ("p3",), "p3_b", 0.64, 1.28),
    ("xaz_e", "nor2", ("start_n", "split"), "az_e", 0.42, 1.26),
    ("xp1e", "nor2", ("start_n", "done"), "p1e", 0.64, 1.68),
    ("xp1e_b", "inv", ("p1e",), "p1e_b", 0.42, 0.84),
]

# the rnsf_en latch's pass gates, one NMOS and one PMOS strip: terminals and gates
RNSF_PASS = {
    "n": (["rnsf_en", "rnsf", "rnsf_fb"], ["az_e", "az_e_b"]),
    "p": (["rnsf_en", "rnsf", "rnsf_fb"], ["az_e_b", "az_e"]),
}

# row B, left to right: (name, type, lvt, w, l, terminals, gates), a tap receiver
# ("tap", its output) or a gap in um. The comparator's input pair is interdigitated ABBA and its
# load pair mirrored about their shared source, each between two dummies whose gate, source and
# drain are on the supply, so that they load no node of the comparator.
ROW_B = [
    4.4,
    ("tail", "p", False, 2.0, 1.0, ["vdd", "tail", "vdd"], ["pbias", "pbias"]),
    ("stack", "p", False, 0.42, 1.0, ["vdd", "stack/1", "stack/2", "stack/3", "source"], ["pbias"] * 4),
    ("switch_1", "n", False, 0.42, 0.15, ["held", "source", "ramp"], ["clock_b", "clock"]),
    ("switch_3", "n", False, 0.42, 0.15, ["ramp_1a", "ramp", "vss"], ["split_b", "ramp_reset"]),
    ("switch_2", "n", False, 0.84, 0.15, ["vss", "held", "held_clear", "vss"], ["done_30", "clock_b", "clock_10"]),
    1.7,
    ("pair_dummy", "p", True, 2.0, 2.0, ["vdd", "vdd"], ["vdd"]),
    ("pair", "p", True, 2.0, 2.0, ["left", "tail", "right", "tail", "left"], ["ramp", "held", "held", "ramp"]),
    ("pair_dummy", "p", True, 2.0, 2.0, ["vdd", "vdd"], ["vdd"]),
    1.7,
    ("load_dummy", "n", True, 0.84, 4.0, ["vss", "vss"], ["vss"]),
    ("load", "n", True, 0.84, 4.0, ["left", "vss", "right"], ["left", "left"]),
    ("load_dummy", "n", True, 0.84, 4.0, ["vss", "vss"], ["vss"]),
    ("gain", "n", True, 0.42, 2.0, ["vss", "stage"], ["right"]),
    1.7,
    ("source", "p", False, 2.0, 1.0, ["vdd", "stage"], ["pbias"]),
    ("stage_out", "inv", ("stage",), "cross", 0.42, 0.42),
    ("tap", "clock_10"), ("tap", "clock_30"), ("tap", "split_10"), ("tap", "split_30"),
    ("tap", "done_10_b"), ("tap", "done_20_b"), ("tap", "done_30"),
]

# tap resistors: output, input, length in 30 um segments (even, so both ends face the channel)
TAPS = [("clock_10", "clock_b", 4), ("clock_30", "clock_b", 12), ("split_10", "split_b", 4),
        ("split_30", "split_b", 12), ("done_10_b", "done", 4), ("done_20_b", "done", 8),
        ("done_30", "done_b", 12)]
SEGMENT, BANK_PITCH, BANK_X = 30, 1.48, 104.6

# main channel, one track a line counted up from the phase channel; nets on one line share the
# track and do not meet. Nets of row A alone lie lowest, nets of both rows next and nets of row B
# alone highest, so that a drop from one row never runs beside a drop from the other.
TRACK_TABLE = """
rst p13
split_n late_n n13 p3
rst_b clk nbs p12_b p13_b p2_b n2_b
az split
start_n
rnsf_en nbr
az_e
rnsf mode
az_e_b valid
rnsf_fb mode_b
rnsf_b cmp
cmp_b
cmc_b
p1e
cmc
split_10
split_30
split_b
done_b
cross
done
done_10_b
clock_b
done_20_b
clock
done_30
clock_10
ramp_reset clock_30
pbias
tail stage slow_clock_10
source ramp_1a held_clear left slow_clock_30
held slow_split_10
ramp slow_split_30
right slow_done_10_b
slow_done_20_b
slow_done_30
"""
TRACKS = {net: k for k, line in enumerate(TRACK_TABLE.split("\n")[1:-1]) for net in line.split()}
TRACK_PITCH, TRACK_WIDTH = 0.42, 0.26

# phase channel: met3 track of each phase line; spans that share a track do not meet
PHASE_TRACKS = {
    "az": 0, "rst": 1, "nbs": 0, "nbr": 1,
    "p12": 0, "p13": 1, "n13": 2, "p12_b": 3, "p13_b": 4, "n13_b": 5, "p3": 6, "p2": 7, "n2": 8,
    "p3_b": 9, "p2_b": 10, "n2_b": 11, "az_e": 12, "p1e": 13, "p1e_b": 14,
}

CHANNEL_Y = 18.3

# MIM capacitors, each top plate fed on met4 from a via stack on one pin of its net, every edge
# 1.34 um or more from other met3. The held level's four units (size, left edge, pin x) sit in a
# row above row B with their top plates on a met4 bus; the ramp pair (net, size, centre x, pin x)
# lie below row B over the channel; each tap's capacitor (centre x, x of its bottom plate's via to
# the vss rail) lies below the bank, under its slow end; rnsf's hold (size, centre x, pin x) lies
# over row A. The bottom plates reach vss on met3.
HELD = (16.3, 4.0, 22.3)
RAMPS = [("ramp", 9.76, 31.0, 31.395), ("ramp_1a", 10.31, 16.8, 18.94)]
TAP_CAPS = {"clock_10": (109.5, 107.5), "clock_30": (126.2, 124.5), "split_10": (136.26, 137.0),
            "split_30": (150.5, 148.5), "done_10_b": (160.56, 161.0), "done_20_b": (170.66, 172.0),
            "done_30": (185.5, 183.5)}
HOLD = (4.9, 47.5, 42.26)
MIM_TAP = 7.0
VSS_X, VDD_X = 0.45, 1.45                 # supply straps on met2 at the left edge
TOP_PINS = {"clk": 95.0, "rnsf_en": 96.5, "pbias": 98.0}


class Wiring:
    """Pins, drops and tracks of one block, drawn at the end once every pin is known."""

    def __init__(self, drawing, top):
        self.drawing, self.top = drawing, top
        self.pins = []          # (net, x, y, direction): +1 rises to the channel, -1 falls to it

    def rect(self, layer, x1, y1, x2, y2):
        self.drawing.rect(self.top, layer, Box(snap(x1), snap(y1), snap(x2), snap(y2)))

    def via1(self, x, y, met1=(0.26, 0.34), met2=(0.26, 0.32)):
        self.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect("met1", x - met1[0] / 2, y - met1[1] / 2, x + met1[0] / 2, y + met1[1] / 2)
        self.rect("met2", x - met2[0] / 2, y - met2[1] / 2, x + met2[0] / 2, y + met2[1] / 2)

    def via2(self, x, y):
        self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.rect("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def via3(self, x, y):
        self.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        self.rect("met4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    def contact(self, x, y):
        """li to met2 at a pin: mcon, met1 pad, via and met2 pad."""
        self.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.via1(x, y)

    def pin(self, net, x, y, direction, li=True):
        if li:
            self.contact(x, y)
        else:
            self.via1(x, y)
        self.pins.append((net, snap(x), snap(y), direction))


def strip_columns(x, count, l):
    """x of each terminal and gate of a diffusion strip whose first of count terminals is at x."""
    terms, gates = [x], []
    for _ in range(count - 1):
        gates.append(terms[-1] + SD / 2 + l / 2)
        terms.append(terms[-1] + SD + l)
    return [snap(t) for t in terms], [snap(g) for g in gates]


def draw_strip(wire, y0, kind, x, w, l, terminals, gates, lvt, direction, contacts=True):
    """One diffusion strip of a row at origin y0: kind "n" or "p", its terminal and gate nets.

    Supply terminals reach their rail on met1. A name with a '/' is the cell's own node: an li
    strap joins it where it appears twice, and once it is left alone. Every other net is a pin.
    Returns the strip's x extent.
    """
    terms, gate_xs = strip_columns(x, len(terminals), l)
    p = kind == "p"
    bottom = y0 + (P_TOP - w if p else N_BOTTOM)
    top = bottom + w
    left, right = terms[0] - END, terms[-1] + END
    wire.rect("diff", left, bottom, right, top)
    if lvt:
        wire.rect("lvtn", left - 0.25, bottom - 0.18, right + 0.25, top + 0.18)
    licons = max(1, int((w - 0.29) // 0.34) + 1)
    low = snap(bottom + w / 2 - (licons * 0.34 - 0.17) / 2)
    middle = snap(bottom + w / 2)
    strap = y0 + (P_STRAP if p else N_STRAP)
    for tx, net in zip(terms, terminals):
        for k in range(licons):
            wire.rect("licon", tx - 0.085, low + k * 0.34, tx + 0.085, low + k * 0.34 + 0.17)
        column = [low - 0.08, low + licons * 0.34 - 0.17 + 0.08]
        if terminals.count(net) > 1 and "/" in net:
            column = [min(column[0], strap - 0.085), max(column[1], strap + 0.085)]
        wire.rect("li", tx - 0.085, column[0], tx + 0.085, column[1])
        if net in ("vss", "vdd"):
            rail = y0 + (VDD_RAIL[0] if p else VSS_RAIL[1])
            wire.rect("mcon", tx - 0.085, middle - 0.085, tx + 0.085, middle + 0.085)
            wire.rect("met1", tx - 0.13, min(middle - 0.17, rail - 0.1), tx + 0.13, max(middle + 0.17, rail + 0.1))
        elif "/" not in net:
            wire.pin(net, tx, middle, direction)
    for net in {net for net in terminals if "/" in net and terminals.count(net) > 1}:
        xs = [tx for tx, n in zip(terms, terminals) if n == net]
        wire.rect("li", min(xs) - 0.085, strap - 0.085, max(xs) + 0.085, strap + 0.085)

    # gates: poly across the diffusion to the contact in the gate band
    ends = (y0 + GATE_Y - 0.165, top + 0.13) if p else (bottom - 0.13, y0 + GATE_Y + 0.165)
    for gx, net in zip(gate_xs, gates):
        wire.rect("poly", gx - l / 2, ends[0], gx + l / 2, ends[1])
        if contacts:
            y = y0 + GATE_Y
            wire.rect("poly", gx - 0.135, y - 0.165, gx + 0.135, y + 0.165)
            wire.rect("licon", gx - 0.085, y - 0.085, gx + 0.085, y + 0.085)
            wire.rect("npc", gx - 0.185, y - 0.185, gx + 0.185, y + 0.185)
            wire.rect("li", gx - 0.085, y - 0.17, gx + 0.085, y + 0.17)
            if net in ("vss", "vdd"):            # a dummy's gate, on li to its rail's tap
                rail = y0 + sum(VDD_RAIL if p else VSS_RAIL) / 2
                wire.rect("li", gx - 0.085, min(y, rail), gx + 0.085, max(y, rail))
            else:
                wire.pin(net, gx, y, direction)
    return left, right


def draw_gate(wire, y0, x, name, kind, inputs, output, wn, wp, direction):
    """A logic cell of KINDS: NMOS and PMOS strips under one set of gates. Returns its x extent."""
    n_terms, p_terms, order = KINDS[kind]
    names = dict(zip("abcd", inputs), y=output)
    n_nets = [names.get(t, t if t in ("vss", "vdd") else f"{name}/{t}") for t in n_terms]
    p_nets = [names.get(t, t if t in ("vss", "vdd") else f"{name}/{t}") for t in p_terms]
    for n, p in zip(n_nets, p_nets):
        pins = {net for net in (n, p) if net not in ("vss", "vdd") and "/" not in net}
        assert len(pins) <= 1, f"{name}: one column holds pins {pins}"
    gates = [names[g] for g in order]
    draw_strip(wire, y0, "n", x, wn, 0.15, n_nets, gates, False, direction)
    return draw_strip(wire, y0, "p", x, wp, 0.15, p_nets, gates, False, direction, contacts=False)


def draw_rows(wire, row_b_y):
    """Row A and row B with their rails, taps, wells and implants. Returns each row's x extent."""
    extents = {}
    for row, y0, direction in ((ROW_A, ROW_A_Y, 1), (ROW_B, row_b_y, -1)):
        cursor, first = 0.0, None
        for entry in row:
            if isinstance(entry, float):
                cursor += entry
                continue
            x = snap(cursor + END)
            if entry[0] == "tap":
                out = entry[1]
                span = draw_gate(wire, y0, x, f"x{out}_receive", "inv", (f"slow_{out}",), out, 0.42, 0.84, direction)
            elif entry[1] in KINDS:
                span = draw_gate(wire, y0, x, *entry, direction)
            elif entry[2] is None:               # the rnsf_en latch's pass gates
                kind = entry[1]
                terminals, gates = RNSF_PASS[kind]
                w = entry[4] if kind == "n" else entry[5]
                span = draw_strip(wire, y0, kind, x, w, 0.15, terminals, gates, False, direction)
            else:
                name, kind, lvt, w, l, terminals, gates = entry
                span = draw_strip(wire, y0, kind, x, w, l, terminals, gates, lvt, direction)
            first = span[0] if first is None else first
            cursor = span[1] + GAP - 2 * END
        extents[direction] = (first, cursor)
    return extents


def draw_row_frame(wire, y0, x1, x2, taps=True):
    """Rails, well, implants and substrate and well taps of a row between x1 and x2."""
    wire.rect("met1", x1, y0 + VSS_RAIL[0], x2, y0 + VSS_RAIL[1])
    wire.rect("met1", x1, y0 + VDD_RAIL[0], x2, y0 + VDD_RAIL[1])
    wire.rect("nwell", x1, y0 + NWELL[0], x2, y0 + NWELL[1])
    wire.rect("nsdm", x1, y0 + N_BOTTOM - 0.125, x2, y0 + N_BOTTOM + 1.68 + 0.125)
    wire.rect("psdm", x1, y0 + P_TOP - 2.0 - 0.125, x2, y0 + P_TOP + 0.125)
    for (low, high), implant, on in ((VSS_RAIL, "psdm", taps), (VDD_RAIL, "nsdm", True)):
        if not on:
            continue
        middle = y0 + (low + high) / 2
        wire.rect("tap", x1 + 0.2, middle - 0.145, x2 - 0.2, middle + 0.145)
        wire.rect(implant, x1 + 0.075, middle - 0.27, x2 - 0.075, middle + 0.27)
        wire.rect("li", x1 + 0.2, middle - 0.145, x2 - 0.2, middle + 0.145)
        for pitch, cut in ((0.34, "licon"), (0.36, "mcon")):
            for k in range(int((x2 - x1 - 0.64) // pitch)):
                x = x1 + 0.32 + k * pitch
                wire.rect(cut, x, middle - 0.085, x + 0.17, middle + 0.085)


def draw_bank(drawing, wire, row_b_y):
    """Tap resistors as 30 um kit segments in series, both ends of a chain at the bottom.

    Returns the bank's left and right edges and its top.
    """
    cell, heads = drawing.resistor("clock_generator_segment", "0p35", SEGMENT)
    centre = snap(row_b_y + (VSS_RAIL[0] + VSS_RAIL[1]) / 2 + 17.645)
    lower, upper = snap(centre + heads["a"].cy), snap(centre + heads["b"].cy)
    k = 0
    for out, source, count in TAPS:
        xs = [snap(BANK_X + (k + i) * BANK_PITCH) for i in range(count)]
        for i, x in enumerate(xs):
            drawing.place(wire.top, cell, x, centre)
            if i + 1 < count:
                y = upper if i % 2 == 0 else lower
                wire.rect("met1", x - 0.125, y - 0.25, xs[i + 1] + 0.125, y + 0.25)
        for net, x in ((source, xs[0]), (f"slow_{out}", xs[-1])):
            wire.pin(net, x, lower, -1, li=False)
        k += count
    last = snap(BANK_X + (k - 1) * BANK_PITCH)
    # one high-resistance marker over the bank, as Magic writes it; the guard ring joins the vss rail
    wire.rect((86, 20), BANK_X - 0.635, centre - 17.28, last + 0.635, centre + 17.28)
    bar = centre - 17.645
    for k in range(int((last - BANK_X + 1.4) // 0.5)):
        x = BANK_X - 0.7 + k * 0.5
        wire.rect("mcon", x, bar - 0.085, x + 0.17, bar + 0.085)
    return BANK_X - 0.95, last + 0.95, centre + 17.855


def track_y(net):
    return snap(CHANNEL_Y + TRACKS[net] * TRACK_PITCH)


def phase_y(net):
    return snap(PHASE_Y + PHASE_TRACKS[net] * PHASE_PITCH)


def draw_wiring(wire, right_edge, top_y):
    """Drops from every pin to its net's track, the tracks, and the phase lines to the bottom edge."""
    drops = {}                                   # (net, x, direction): [low, high]
    for net, x, y, direction in wire.pins:
        span = drops.setdefault((net, x, direction), [y, y])
        span[0], span[1] = min(span[0], y), max(span[1], y)
    nets = {net for net, _, _ in drops}
    lone = {net for net in nets if len({x for n, x, _ in drops if n == net}) == 1}
    missing = sorted(net for net in nets - set(TRACKS) if not (net in PHASE_PINS and net in lone))
    assert not missing, f"nets without a track: {missing}"
    unused = sorted(set(TRACKS) - nets)
    assert not unused, f"tracks without pins: {unused}"

    # phase lines: from the output drop nearest the pin, on met3 to the pin's x and down
    phase_spans = {}
    for net, pin_x in PHASE_PINS.items():
        x = min((x for n, x, d in drops if n == net and d > 0), key=lambda x: abs(x - pin_x))
        y = phase_y(net)
        drops[(net, x, 1)][1] = max(drops[(net, x, 1)][1], y)
        wire.via2(x, y)
        wire.rect("met3", min(x, pin_x) - 0.15, y - 0.15, max(x, pin_x) + 0.15, y + 0.15)
        wire.rect("met3", pin_x - 0.17, 0, pin_x + 0.17, y + 0.15)
        wire.drawing.pin(wire.top, "met3", Box(pin_x - 0.17, 0, pin_x + 0.17, 0.5), net)
        phase_spans[net] = (min(x, pin_x), max(x, pin_x), y)
    for net, (x1, x2, y) in phase_spans.items():
        for other, (o1, o2, oy) in phase_spans.items():
            pin_x = PHASE_PINS[other]
            assert other == net or not (x1 - 0.5 < pin_x < x2 + 0.5 and oy > y - 0.6), \
                f"phase line {other} drops through the track of {net}"
            assert other == net or oy != y or o2 < x1 - 0.7 or x2 < o1 - 0.7, f"phase lines {net} and {other} share a track"

    # tracks, then drops to them; a top pin leaves its track on met3
    for net, x in TOP_PINS.items():
        y = track_y(net)
        wire.via1(x, y, met1=(0.32, 0.26))
        wire.via2(x, y)
        wire.rect("met3", x - 0.15, y - 0.15, x + 0.15, top_y)
        wire.drawing.pin(wire.top, "met3", Box(x - 0.15, top_y - 0.5, x + 0.15, top_y), net)
    spans = {}
    for net in nets & set(TRACKS):
        xs = sorted([x for n, x, _ in drops if n == net] + ([TOP_PINS[net]] if net in TOP_PINS else []))
        y = track_y(net)
        x2 = right_edge if net in RIGHT_PINS else xs[-1] + 0.2
        spans[net] = (xs[0] - 0.2, x2)
        wire.rect("met1", xs[0] - 0.2, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)
        for (n, x, direction), span in drops.items():
            if n == net:
                span[0], span[1] = min(span[0], y), max(span[1], y)
                wire.via1(x, y, met1=(0.32, 0.26))
        if net in RIGHT_PINS:
            wire.via1(right_edge - 0.3, y, met1=(0.32, 0.26), met2=(0.32, 0.26))
            wire.rect("met2", right_edge - 0.6, y - 0.13, right_edge, y + 0.13)
            wire.drawing.pin(wire.top, "met2", Box(right_edge - 0.5, y - 0.13, right_edge, y + 0.13), net)
    for net, (x1, x2) in spans.items():
        for other, (o1, o2) in spans.items():
            assert net == other or TRACKS[net] != TRACKS[other] or x2 + 0.3 < o1 or o2 + 0.3 < x1, \
                f"nets {net} and {other} meet on their shared track"
    ordered = sorted(drops.items(), key=lambda item: item[0][1])
    for (net, x, _), (low, high) in ordered:
        wire.rect("met2", x - 0.1, low, x + 0.1, high)
    for i, ((net, x, _), (low, high)) in enumerate(ordered):
        for (other, ox, _), (olow, ohigh) in ordered[i + 1:]:
            if ox - x > SLOT - 0.01:
                break
            assert other == net or ohigh < low - 0.5 or high < olow - 0.5, \
                f"drops of {net} and {other} meet at x = {x}, {ox}"



def up_to_met4(wire, x, y):
    """Via stack from a pin's met2 pad up to a met4 pad."""
    wire.via2(x, y)
    wire.via3(x, y)


def vss_stack(wire, x, y):
    """met1 vss rail up to a met3 pad at (x, y)."""
    wire.via1(x, y, met1=(0.32, 0.26), met2=(0.26, 0.32))
    wire.via2(x, y)
    wire.rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def join_pad(drawing, wire, cell, trans, pad, pin_x, pin_y):
    """A MIM's top-plate pad joined to the drop from a pin above it.

    Caps of one size share one cell and so one pad, which is joined to the drop just above the
    plate, so that no met4 lies over capm beyond the pad itself.
    """
    t = transformed(pad, trans)
    plate = transformed(drawing.shapes(cell, "capm")[0], trans)
    assert pin_y > plate.y2 and plate.x1 < pin_x < plate.x2, f"pin at {pin_x}, {pin_y} is not above its MIM"
    up_to_met4(wire, pin_x, pin_y)
    wire.rect("met4", pin_x - 0.3, plate.y2 + 0.05, pin_x + 0.3, pin_y)
    wire.rect("met4", t.x1, t.y1, t.x2, plate.y2 + 0.45)
    wire.rect("met4", min(t.x1, pin_x - 0.3), plate.y2 + 0.05, max(t.x2, pin_x + 0.3), plate.y2 + 0.45)


def draw_capacitors(drawing, wire, row_b_y):
    top = wire.top
    # held level: four units in a row, top plates to a met4 bus below them and down to row B
    size, x0, pin_x = HELD
    cell, plates = drawing.mim("clock_generator_held", size, size, edge="lower")
    half_w, half_h = cell.dbbox().width() / 2, cell.dbbox().height() / 2
    cy = snap(row_b_y + 35.68 - half_h)
    bus = snap(cy - half_h - 0.9)
    xs = [snap(x0 + half_w + k * (2 * half_w + 1.2)) for k in range(4)]
    for x in xs:
        drawing.place(top, cell, x, cy)
        t = plates["t"].moved(x, cy)
        wire.rect("met4", t.cx - 0.5, bus - 0.5, t.cx + 0.5, t.y1 + 0.5)
    for left, right in zip(xs, xs[1:]):
        wire.rect("met3", left + half_w - 0.1, cy - 1.0, right - half_w + 0.1, cy + 1.0)
    stubs = [plates["t"].moved(x, cy).cx for x in xs]
    wire.rect("met4", min(stubs) - 0.5, bus - 0.5, max(stubs + [pin_x]) + 0.5, bus + 0.5)
    pin_y = [y for n, x, y, _ in wire.pins if n == "held" and x == pin_x][0]
    up_to_met4(wire, pin_x, pin_y)
    wire.rect("met4", pin_x - 0.3, pin_y, pin_x + 0.3, bus)
    wire.rect("met3", VSS_X - 0.25, cy - 0.3, xs[0] - half_w + 0.1, cy + 0.3)
    wire.via2(VSS_X, cy)
    vss_points = [cy]

    # ramp pair below row B, bottom plates down to a met3 line to the left edge, clear of both
    plates_x = []
    for net, size, cx, pin_x in RAMPS:
        strap = drawing.kit_mim(f"clock_generator_{net}", size, size)[1]["t"]
        at = min(max(pin_x - cx, strap.x1 + 0.165), strap.x2 - 0.165)
        cell, plates = drawing.mim(f"clock_generator_{net}", size, size, at=at)
        half_w, half_h = cell.dbbox().width() / 2, cell.dbbox().height() / 2
        cy = snap(row_b_y - 0.3 - half_h)
        trans = drawing.place(top, cell, cx, cy)
        pin_y = [y for n, x, y, _ in wire.pins if n == net and x == pin_x][0]
        join_pad(drawing, wire, cell, trans, plates["t"], pin_x, pin_y)
        plates_x.append((cx - half_w, cx + half_w, cy, half_h))
    line = snap(min(cy - half_h for _, _, cy, half_h in plates_x) - 1.9)
    for left, right, cy, half_h in plates_x:
        x = snap((left + right) / 2)
        wire.rect("met3", x - 0.3, line, x + 0.3, cy - half_h + 0.5)
    x = max(snap((left + right) / 2) for left, right, _, _ in plates_x)
    wire.rect("met3", VSS_X - 0.25, line - 0.3, x + 0.3, line + 0.3)
    wire.via2(VSS_X, line)

    # tap capacitors below the bank
    for out, (cx, x_vss) in TAP_CAPS.items():
        cell, plates = drawing.mim("clock_generator_tap", MIM_TAP, MIM_TAP)
        half_w, half_h = cell.dbbox().width() / 2, cell.dbbox().height() / 2
        mirror = cx + half_w > WIDTH
        cy = snap(row_b_y + 0.18 - half_h)
        trans = drawing.place(top, cell, cx, cy, rotate=180 if mirror else 0, mirror_x=mirror)
        pin_x, pin_y = [(x, y) for n, x, y, _ in wire.pins if n == f"slow_{out}" and x > BANK_X - 1][0]
        join_pad(drawing, wire, cell, trans, plates["t"], pin_x, pin_y)
        rail = row_b_y + (VSS_RAIL[0] + VSS_RAIL[1]) / 2
        assert all(abs(x - x_vss) > 0.6 for n, x, y, d in wire.pins if d < 0), f"vss stack of {out} meets a drop"
        vss_stack(wire, x_vss, rail)
        wire.rect("met3", x_vss - 0.25, cy + half_h - 0.5, x_vss + 0.25, rail)

    # rnsf's hold capacitor over row A, bottom plate down to row A's vss rail
    size, cx, pin_x = HOLD
    strap = drawing.kit_mim("clock_generator_hold_strap", size, size)[1]["t"]
    cell, plates = drawing.mim("clock_generator_hold", size, size, at=strap.x1 + 0.165)
    cy = ROW_A_Y + 3.5
    drawing.place(top, cell, cx, cy)
    t = plates["t"].moved(cx, cy)
    pin_y = [y for n, x, y, _ in wire.pins if n == "rnsf" and x == pin_x][0]
    up_to_met4(wire, pin_x, pin_y)
    wire.rect("met4", pin_x - 0.3, pin_y - 0.3, t.x2, pin_y + 0.3)
    wire.rect("met4", t.x1, min(t.y1, pin_y - 0.3), t.x2, max(t.y2, pin_y + 0.3))
    rail = ROW_A_Y + (VSS_RAIL[0] + VSS_RAIL[1]) / 2
    vss_stack(wire, cx, rail)
    wire.rect("met3", cx - 0.25, rail, cx + 0.25, cy)
    return max(vss_points)


def draw_clock_generator(drawing):
    top = drawing.layout.create_cell("clock_generator")
    wire = Wiring(drawing, top)
    row_b_y = snap(CHANNEL_Y + (max(TRACKS.values()) + 1) * TRACK_PITCH + 0.4)
    extents = draw_rows(wire, row_b_y)
    bank = draw_bank(drawing, wire, row_b_y)
    top_y = bank[2]

    # rails: row A across the block, row B's vss rail under the bank too; supply straps at the left
    draw_row_frame(wire, ROW_A_Y, 0.0, WIDTH)
    draw_row_frame(wire, row_b_y, extents[-1][0] - 0.6, extents[-1][1] + 0.6)
    wire.rect("met1", 0.0, row_b_y + VSS_RAIL[0], bank[1], row_b_y + VSS_RAIL[1])
    wire.rect("met1", 0.0, row_b_y + VDD_RAIL[0], extents[-1][1] + 0.6, row_b_y + VDD_RAIL[1])
    vss_top = draw_capacitors(drawing, wire, row_b_y)
    wire.rect("met2", VSS_X - 0.25, ROW_A_Y, VSS_X + 0.25, vss_top + 0.3)
    wire.rect("met2", VDD_X - 0.25, ROW_A_Y + VDD_RAIL[0], VDD_X + 0.25, row_b_y + VDD_RAIL[1])
    for y0 in (ROW_A_Y, row_b_y):
        wire.via1(VSS_X, y0 + 0.24, met1=(0.32, 0.26), met2=(0.32, 0.26))
        wire.via1(VDD_X, y0 + 6.56, met1=(0.32, 0.26), met2=(0.32, 0.26))
    for net, rail in (("vss", VSS_RAIL), ("vdd", VDD_RAIL)):
        drawing.pin(top, "met1", Box(0.0, ROW_A_Y + rail[0], 0.5, ROW_A_Y + rail[1]), net)

    draw_wiring(wire, WIDTH, top_y)
    return top


if __name__ == "__main__":
    build("clock_generator", draw_clock_generator)

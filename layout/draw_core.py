#!/usr/bin/env python3
"""Draws the amplifier, the CMFB and the RNSF network into build/gds."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
GDS = BUILD / "gds"
DEVICES = BUILD / "devices"
DBU = 0.001

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "lvtn": (125, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "boundary": (235, 4),
}
PIN_LAYERS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
LABEL_LAYERS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METALS = ["li", "met1", "met2", "met3", "met4"]

# cut between metal k and k+1: size, spacing, lower and upper enclosure
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "met1": ("via", 0.15, 0.17, 0.085, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085, 0.065),
    "met3": ("via3", 0.20, 0.20, 0.09, 0.065),
}
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}
MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}


class Box:
    """An axis-aligned rectangle in um."""

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.x2 = sorted((x1, x2))
        self.y1, self.y2 = sorted((y1, y2))

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def dbox(self):
        return db.Box(round(self.x1 / DBU), round(self.y1 / DBU), round(self.x2 / DBU), round(self.y2 / DBU))

    def __repr__(self):
        return f"Box({self.x1:.3f}, {self.y1:.3f}, {self.x2:.3f}, {self.y2:.3f})"


class Drawing:
    """One layout and the helpers that draw into its cells."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.kit = {}

    def layer(self, name):
        if name in self.index:
            return self.index[name]
        return self.layout.layer(*name)

    def rect(self, cell, layer, box):
        cell.shapes(self.layer(layer)).insert(box.dbox())
        return box

    def cuts(self, cell, layer, region, size, space):
        """A centred array of square cuts that fits inside region."""
        columns = max(1, int((region.x2 - region.x1 - size) // (size + space)) + 1)
        rows = max(1, int((region.y2 - region.y1 - size) // (size + space)) + 1)
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        x0 = snap(region.cx - width / 2)
        y0 = snap(region.cy - height / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * (size + space)
                y = y0 + row * (size + space)
                self.rect(cell, layer, Box(x, y, x + size, y + size))

    def via(self, cell, x, y, lower, upper, columns=1, rows=1):
        """Cuts from metal lower up to metal upper at (x, y), with a landing pad on each metal."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last):
            metal, above = METALS[level], METALS[level + 1]
            cut, size, space, enclose_low, enclose_high = CUTS[metal]
            width = columns * size + (columns - 1) * space
            height = rows * size + (rows - 1) * space
            core = Box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
            self.cuts(cell, cut, core, size, space)
            for name, enclose in ((metal, enclose_low), (above, enclose_high)):
                pad = core.grown(max(enclose, 0.0))
                if name == "li":
                    pad = core.grown(0.0, 0.08) if rows == 1 else pad
                pad = fill_area(pad, MIN_AREA[name], MIN_WIDTH[name])
                self.rect(cell, name, pad)

    def wire(self, cell, layer, points, width):
        """A Manhattan path through points (um), square ends extended by half the width."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"wire segment {xa, ya} to {xb, yb} is not Manhattan")
            self.rect(cell, layer, Box(min(xa, xb) - half, min(ya, yb) - half,
                                       max(xa, xb) + half, max(ya, yb) + half))

    def pin(self, cell, metal, box, name):
        """Port label on metal, with its pin shape."""
        self.rect(cell, PIN_LAYERS[metal], box)
        text = db.Text(name, db.Trans(db.Point(round(box.cx / DBU), round(box.cy / DBU))))
        cell.shapes(self.layer(LABEL_LAYERS[metal])).insert(text)

    def place(self, parent, child, x, y, mirror_x=False, rotate=0):
        """Instance of child at (x, y) um; mirror_x flips about the x axis first."""
        trans = db.DCplxTrans(1.0, rotate, mirror_x, x, y)
        parent.insert(db.DCellInstArray(child.cell_index(), trans))
        return trans

    # devices

    def mos(self, name, kind, w, l, nf=1, lvt=False):
        """One MOSFET with nf fingers of width w, its own body tap and well.

        Terminals, all on met1 and in the device's own frame:
        g  gate pad, left of the diffusion at strap height
        s  source bar below the diffusion (fingers 0, 2, 4 ...)
        d  drain bar above the gate strap (fingers 1, 3 ...)
        b  body tap bar below the source bar
        """
        cell = self.layout.create_cell(name)
        p = kind == "p"
        sd, pitch = 0.29, l + 0.29
        right = nf * pitch + sd
        self.rect(cell, "diff", Box(0, 0, right, w))
        self.rect(cell, "psdm" if p else "nsdm", Box(-0.125, -0.125, right + 0.125, w + 0.125))
        if lvt:
            self.rect(cell, "lvtn", Box(-0.18, -0.18, right + 0.18, w + 0.18))

        # gates and strap
        strap = Box(-0.45, w + 0.15, right, w + 0.48)
        for finger in range(nf):
            x = sd + finger * pitch
            self.rect(cell, "poly", Box(x, -0.13, x + l, strap.y1))
        self.rect(cell, "poly", strap)
        contact = Box(-0.37, w + 0.23, -0.20, w + 0.40)
        self.rect(cell, "licon", contact)
        self.rect(cell, "npc", contact.grown(0.1))
        self.rect(cell, "li", Box(-0.45, contact.y1, -0.12, contact.y2))
        self.rect(cell, "mcon", contact)
        gate = self.rect(cell, "met1", Box(-0.57, w + 0.20, -0.14, w + 0.43))

        # source and drain columns
        licons = max(1, int((w - 0.12 - 0.17) // 0.34) + 1)
        span = licons * 0.17 + (licons - 1) * 0.17
        low = snap(w / 2 - span / 2)
        li_box = Box(0, min(0.0, low - 0.08), 0.17, max(w, low + span + 0.08))
        reach = Box(0, max(li_box.y1, 0.07), 0.17, li_box.y2)
        mcons = max(1, int((reach.y2 - reach.y1 - 0.17) // 0.36) + 1)
        mspan = mcons * 0.17 + (mcons - 1) * 0.19
        mlow = snap(reach.cy - mspan / 2)
        last_source = nf if nf % 2 == 0 else nf - 1
        last_drain = nf if nf % 2 == 1 else nf - 1
        source_bar = Box(0.03, -0.36, last_source * pitch + 0.26, -0.13)
        drain_bar = Box(pitch + 0.03, w + 0.55, last_drain * pitch + 0.26, w + 0.78)
        for column in range(nf + 1):
            x = column * pitch + 0.06
            for k in range(licons):
                y = low + k * 0.34
                self.rect(cell, "licon", Box(x, y, x + 0.17, y + 0.17))
            self.rect(cell, "li", li_box.moved(x, 0))
            for k in range(mcons):
                y = mlow + k * 0.36
                self.rect(cell, "mcon", Box(x, y, x + 0.17, y + 0.17))
            strip_low, strip_high = mlow - 0.06, mlow + mspan + 0.06
            if column % 2 == 0:
                self.rect(cell, "met1", Box(x - 0.03, source_bar.y1, x + 0.2, strip_high))
            else:
                self.rect(cell, "met1", Box(x - 0.03, strip_low, x + 0.2, drain_bar.y2))
        self.rect(cell, "met1", source_bar)
        self.rect(cell, "met1", drain_bar)

        # body tap
        tap = Box(-0.57, -0.85, right + 0.12, -0.56)
        self.rect(cell, "tap", tap)
        self.rect(cell, "nsdm" if p else "psdm", tap.grown(0.125))
        self.rect(cell, "li", tap)
        self.cuts(cell, "licon", tap.grown(-0.12, -0.06), 0.17, 0.17)
        self.cuts(cell, "mcon", tap.grown(-0.12, -0.06), 0.17, 0.19)
        body = self.rect(cell, "met1", tap)
        if p:
            self.rect(cell, "nwell", Box(tap.x1 - 0.18, tap.y1 - 0.18, max(right, tap.x2) + 0.18, w + 0.18))
        return cell, {"g": gate, "s": source_bar, "d": drain_bar, "b": body}

    def kit_device(self, name, generator, params):
        """A device drawn by the kit's Magic generator, read back from GDS."""
        key = (generator, tuple(sorted(params.items())))
        if key not in self.kit:
            path = DEVICES / f"{name}.gds"
            DEVICES.mkdir(parents=True, exist_ok=True)
            settings = " ".join(f"{k} {v}" for k, v in params.items())
            script = DEVICES / f"{name}.tcl"
            script.write_text(
                f"load {name}\n"
                f"set d [dict merge [sky130::{generator}_defaults] {{{settings}}}]\n"
                f"sky130::{generator}_draw [sky130::{generator}_check $d]\n"
                f"gds write {path}\nquit -noprompt\n")
            rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
            run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                                 cwd=DEVICES, capture_output=True, text=True)
            if run.returncode != 0 or not path.is_file():
                raise RuntimeError(f"magic could not draw {name}: {run.stderr[-400:]}")
            self.layout.read(str(path))
            cell = self.layout.cell(name)
            cell.shapes(self.index["boundary"]).clear()
            self.kit[key] = cell
        return self.kit[key]

    def shapes(self, cell, layer):
        return [Box(*(v * DBU for v in (s.bbox().left, s.bbox().bottom, s.bbox().right, s.bbox().top)))
                for s in cell.shapes(self.layer(layer)).each()]

    def mim(self, name, w, l, coverage=100):
        """cap_mim_m3_1 from the kit: t is the top plate, c the bottom plate, both on met4.

        coverage (%) narrows the met4 strap on the top plate. Magic counts that strap's area and edges
        as coupling to the bottom plate, about 1.9 fF on a 4.18 um unit at 100 % and 0.7 fF at 1 %.
        """
        params = {"w": w, "l": l} if coverage == 100 else {"w": w, "l": l, "ccov": coverage}
        cell = self.kit_device(name, "sky130_fd_pr__cap_mim_m3_1", params)
        plate = self.shapes(cell, "capm")[0]
        top = bottom = None
        for box in self.shapes(cell, "met4"):
            if box.x1 < plate.cx < box.x2 and box.y1 < plate.cy < box.y2:
                top = box
            else:
                bottom = box
        return cell, {"t": top, "c": bottom}

    def resistor(self, name, width, length):
        """res_high_po from the kit: a and b are the met1 heads. Its guard ring, the body, is on li only."""
        cell = self.kit_device(name, f"sky130_fd_pr__res_high_po_{width}", {"l": length})
        heads = sorted(self.shapes(cell, "met1"), key=lambda box: box.cy)
        return cell, {"a": heads[0], "b": heads[-1]}


def snap(value, grid=0.005):
    return round(value / grid) * grid


def fill_area(box, area, width):
    """Grows box symmetrically until it has the metal's minimum area and width."""
    w = max(box.x2 - box.x1, width)
    h = max(box.y2 - box.y1, width)
    if w * h < area:
        if w >= h:
            w = snap(area / h + 0.005)
        else:
            h = snap(area / w + 0.005)
    return Box(snap(box.cx - w / 2), snap(box.cy - h / 2), snap(box.cx + w / 2), snap(box.cy + h / 2))


def transformed(box, trans):
    """A terminal box in a parent's frame, for an instance placed with trans."""
    moved = db.DBox(box.x1, box.y1, box.x2, box.y2).transformed(trans)
    return Box(moved.left, moved.bottom, moved.right, moved.top)


# blocks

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
        miller, plates = drawing.mim("amplifier_miller", 20.46, 20.46)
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

    servo_cap, plates = drawing.mim("amplifier_servo", 22.2, 22.2)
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
    x = snap(refresh_top.x2 - 0.6)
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
    sense, spins = drawing.mim("cmfb_sense", 9.85, 9.85)
    refresh, rpins = drawing.mim("cmfb_refresh", 17.17, 17.17)
    hold, hpins = drawing.mim("cmfb_hold", 22.21, 22.21)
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


def rnsf_unit(drawing):
    """The array's 4.18 um unit, its top-plate strap cut to a minimum-area pad at the upper edge.

    Magic counts the strap's area and edges as coupling to the bottom plate, although capm lies
    between them at the strap's own potential. On CI that coupling adds to CI at every corner.
    """
    cell, terminals = drawing.mim("rnsf_unit", 4.18, 4.18, coverage=1)
    strap = terminals["t"]
    pad = Box(strap.x1, strap.y2 - 0.73, strap.x2, strap.y2)
    for layer in ("met4", "via3"):
        shapes = cell.shapes(drawing.layer(layer))
        for shape in list(shapes.each()):
            box = shape.bbox()
            on_strap = abs((box.left + box.right) / 2 * DBU - strap.cx) < 0.5
            if on_strap and (layer == "met4" or box.bottom * DBU < pad.y1 + 0.065):
                shapes.erase(shape)
    drawing.rect(cell, "met4", pad)
    return cell, {"t": pad, "c": terminals["c"]}


def draw_rnsf_network(drawing):
    top = drawing.layout.create_cell("rnsf_network")
    parts = {
        "cosa": drawing.mim("rnsf_cosa", 22.21, 22.21),
        "ccm": drawing.mim("rnsf_ccm", 12.1, 12.1, coverage=1),
        "unit": rnsf_unit(drawing),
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


BLOCKS = {"amplifier": draw_amplifier, "cmfb": draw_cmfb, "rnsf_network": draw_rnsf_network}


def main(names):
    GDS.mkdir(parents=True, exist_ok=True)
    for name in names or BLOCKS:
        drawing = Drawing()
        top = BLOCKS[name](drawing)
        if top.name != name:
            raise RuntimeError(f"block {name} drew top cell {top.name}")
        drawing.layout.write(str(GDS / f"{name}.gds"))
        print(f"{name}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1:])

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

    def mim(self, name, w, l):
        """cap_mim_m3_1 from the kit: t is the top plate, c the bottom plate, both on met4."""
        cell = self.kit_device(name, "sky130_fd_pr__cap_mim_m3_1", {"w": w, "l": l})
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
    positions = [snap(22.675 - (43 - k) * pitch) for k in range(44)]
    upper = snap(heads["b"].cy + bank_y)
    lower = snap(heads["a"].cy + bank_y)
    for x in positions:
        drawing.place(top, resistor, x, bank_y)
        drawing.via(top, x, bank_y - 15.145, "li", "met1")
        drawing.wire(top, "met1", [(x, bank_y - 15.145), (x, bar[1] + 0.1)], 0.29)
    for first, count in ((0, 20), (20, 20), (40, 4)):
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
    drawing.wire(top, "met1", [(snap(strip.cx), upper), (positions[43], upper)], 0.4)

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


def draw_cmfb(drawing):
    raise NotImplementedError("cmfb")


def draw_rnsf_network(drawing):
    raise NotImplementedError("rnsf_network")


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

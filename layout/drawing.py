"""Shared drawing helpers of the block scripts: layers, rules, MOSFETs and the kit's devices."""

import os
import subprocess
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
        self.pads = {}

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

    def kit_mim(self, name, w, l):
        """cap_mim_m3_1 as the kit's generator draws it: t is the met4 strap over the top plate, c the
        bottom plate's met4 strip."""
        cell = self.kit_device(name, "sky130_fd_pr__cap_mim_m3_1", {"w": w, "l": l})
        plate = self.shapes(cell, "capm")[0]
        top = bottom = None
        for box in self.shapes(cell, "met4"):
            if box.x1 < plate.cx < box.x2 and box.y1 < plate.cy < box.y2:
                top = box
            else:
                bottom = box
        return cell, {"t": top, "c": bottom}

    def mim(self, name, w, l, edge="upper", at=None):
        """cap_mim_m3_1 with its top plate reached through one minimum-area met4 pad: t is the pad,
        c the bottom plate's met4 strip.

        The pad sits inside the strap's upper or lower edge, centred at x = at in the device's own
        frame (the generator's origin; the plate's centre by default).

        The generator's strap covers the whole plate, and Magic counts it against the met3 bottom
        plate at the met4-to-met3 rate (84 aF/um2), because its rules leave out capm, which lies
        between the two at the strap's own potential. That adds 4.4 to 5 % to every MIM in the
        extraction. The model already holds the plate's area and edge, so we cut the strap to a pad.
        """
        # the kit's cell is cached by size, so every MIM of one size shares one pad
        key = (w, l)
        if key in self.pads:
            if self.pads[key][0] != (edge, at):
                raise ValueError(f"MIM {w} x {l} is already drawn with its pad at {self.pads[key][0]}")
            return self.pads[key][1]

        cell, terminals = self.kit_mim(name, w, l)
        plate = self.shapes(cell, "capm")[0]
        strap = terminals["t"]
        for layer in ("met4", "via3"):
            shapes = cell.shapes(self.layer(layer))
            for shape in list(shapes.each()):
                box = shape.bbox()
                x, y = box.center().x * DBU, box.center().y * DBU
                if plate.x1 < x < plate.x2 and plate.y1 < y < plate.y2:
                    shapes.erase(shape)

        # pad with two cuts
        x = snap(plate.cx if at is None else at)
        if not strap.x1 + 0.165 <= x <= strap.x2 - 0.165:
            raise ValueError(f"MIM {name}: pad at x = {x} is off the strap")
        if edge == "upper":
            pad = Box(x - 0.165, strap.y2 - 0.73, x + 0.165, strap.y2)
        elif edge == "lower":
            pad = Box(x - 0.165, strap.y1, x + 0.165, strap.y1 + 0.73)
        else:
            raise ValueError(f"MIM pad edge must be upper or lower, not {edge}")
        self.rect(cell, "met4", pad)
        for dy in (-0.2, 0.2):
            self.rect(cell, "via3", Box(x - 0.1, pad.cy + dy - 0.1, x + 0.1, pad.cy + dy + 0.1))

        result = cell, {"t": pad, "c": terminals["c"]}
        self.pads[key] = ((edge, at), result)
        return result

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


def build(name, draw):
    """Draws one block into build/gds/NAME.gds and prints its size."""
    GDS.mkdir(parents=True, exist_ok=True)
    drawing = Drawing()
    top = draw(drawing)
    if top.name != name:
        raise RuntimeError(f"block {name} drew top cell {top.name}")
    drawing.layout.write(str(GDS / f"{name}.gds"))
    print(f"{name}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")

#!/usr/bin/env python3
"""Draws cell core from cells/core.spice: PNP pair, unit sources and trim array."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
PNP_MODEL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
if not os.environ.get("PDK_ROOT"):
    sys.exit("layout/core.py: PDK_ROOT is not set")
PNP_GDS = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/pymacros/cells"
           / f"fixed_devices/bjt/pnp/{PNP_MODEL}.gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
}
CUTS = {"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via2": 0.2, "via3": 0.2}
GRID = 0.005

# row geometry, um
END = 0.29            # diffusion beyond an outer gate
INNER = 0.6           # diffusion between two gates of a stack
TO_GATE = 0.14        # licon centre to gate edge
RAIL = 0.41           # well tap rail height
TRACK = 0.3           # met2 track width
PITCH = 0.44          # met2 track pitch
STUB = 0.26           # met1 stub width
HEAD = 0.55           # gate head depth below the diffusion
GAP = 0.7             # diffusion gap between devices of a row
SPINE = 0.8           # met3 spine pitch
RAIL_L = 0.8          # shortest gate beside which a contact may drop to the rail in li1

# PNP and resistor
PNP_SIZE = 6.7
PNP_PITCH = 7.08
RES_SPACE = 0.5
RES_LEG = 24.0
RES_TERM = 2.0


def snap(value):
    return round(value / GRID) * GRID


def fail(message):
    sys.exit(f"layout/core.py: {message}")


# netlist

class Device:
    def __init__(self, name, nets, model, params):
        self.name, self.nets, self.model, self.params = name, nets, model, params

    def size(self, key):
        return float(self.params[key])


def read_netlist(path, cell="core"):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    lines = [line.split("$")[0].strip() for line in text.split("\n")]
    lines = [line for line in lines if line and not line.startswith("*")]
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        fail(f"{path} has no single .subckt {cell}")
    ports = lines[starts[0]].split()[2:]
    devices = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return ports, devices
        words = line.split()
        if not words[0].upper().startswith("X"):
            fail(f"no drawing for the element '{line}'")
        nets = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        devices.append(Device(words[0], nets[:-1], nets[-1], params))
    fail(f"{path}: .subckt {cell} has no .ends")


KNOWN = {
    "sky130_fd_pr__pfet_01v8": (4, {"W", "L", "nf", "ad", "as", "pd", "ps"}),
    "sky130_fd_pr__nfet_01v8": (4, {"W", "L", "nf", "ad", "as", "pd", "ps"}),
    PNP_MODEL: (3, set()),
    "sky130_fd_pr__res_high_po": (3, {"W", "L"}),
    "sky130_fd_pr__cap_mim_m3_1": (2, {"W", "L"}),
}


def check(device):
    if device.model not in KNOWN:
        fail(f"{device.name}: no drawing for the model {device.model}")
    count, keys = KNOWN[device.model]
    if len(device.nets) != count:
        fail(f"{device.name}: {len(device.nets)} nets where {device.model} has {count}")
    if set(device.params) - keys:
        fail(f"{device.name}: no drawing for the parameters {sorted(set(device.params) - keys)}")
    if "nf" in device.params and device.params["nf"] != "1":
        fail(f"{device.name}: only nf=1 is drawn")


# shapes

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("core")
        self.regions = {name: db.Region() for name in LAYERS}
        self.cuts = {name: db.Region() for name in CUTS}
        self.pnp = None
        self.spine_ends = {}

    def box(self, layer, x1, y1, x2, y2):
        box = db.Box(*(round(snap(v) * 1000) for v in (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
        (self.cuts if layer in CUTS else self.regions)[layer].insert(box)

    def cut(self, layer, x, y):
        half, x, y = CUTS[layer] / 2, snap(x), snap(y)
        self.box(layer, x - half, y - half, x + half, y + half)

    def pnp_at(self, x, y):
        if self.pnp is None:
            if not PNP_GDS.exists():
                fail(f"no kit PNP cell at {PNP_GDS}")
            before = {cell.cell_index() for cell in self.layout.each_cell()}
            self.layout.read(str(PNP_GDS))
            found = [cell for cell in self.layout.each_cell() if cell.name == PNP_MODEL]
            if not found or found[0].cell_index() in before:
                fail(f"{PNP_GDS} holds no cell {PNP_MODEL}")
            self.pnp = found[0].cell_index()
        self.cell.insert(db.DCellInstArray(self.pnp, db.DTrans(snap(x), snap(y))))

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(68, 5)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def write(self, path):
        for name, region in self.regions.items():
            self.cell.shapes(self.layout.layer(*LAYERS[name])).insert(region.merged())
        for name, region in self.cuts.items():
            self.cell.shapes(self.layout.layer(*LAYERS[name])).insert(region)
        for cell in list(self.layout.each_cell()):
            if cell.cell_index() not in (self.cell.cell_index(), self.pnp) and cell.parent_cells() == 0:
                self.layout.delete_cell(cell.cell_index())
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


class Part:
    """What an item adds to a row: shapes, PNP placements and terminals, all at one origin."""

    def __init__(self):
        self.shapes, self.pnps, self.terms = [], [], []
        self.top = 0.0

    def box(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, x1, y1, x2, y2))
        self.top = max(self.top, y1, y2)

    def cut(self, layer, x, y):
        half, x, y = CUTS[layer] / 2, snap(x), snap(y)
        self.box(layer, x - half, y - half, x + half, y + half)

    def term(self, net, kind, x, y):
        self.terms.append((net, kind, x, y))


def licons(part, x, y1, y2):
    """A column of licons centred between y1 and y2; returns the centres."""
    count = max(1, int((y2 - y1 - 0.12 + 0.17) / 0.34))
    start = snap((y1 + y2) / 2 - (count - 1) * 0.17)
    centres = [start + i * 0.34 for i in range(count)]
    for y in centres:
        part.cut("licon", x, y)
    return centres


# items

class Strip:
    """Gates in series on one diffusion, each gate with its own width, bottom edges aligned.

    contacts: one net per contact column, None for an inner node left without a connection.
    gates: (net, W, L) from left to right.
    """

    def __init__(self, kind, contacts, gates, name=""):
        self.kind, self.contacts, self.gates, self.name = kind, contacts, gates, name
        self.heads = True
        self.width = 2 * END + INNER * (len(gates) - 1) + sum(length for _, _, length in gates)
        self.height = max(width for _, width, _ in gates)

    def build(self, x0, y, rail):
        part = Part()
        x, edges = x0, []
        for i, (_, _, length) in enumerate(self.gates):
            x += END if i == 0 else INNER
            edges.append((x, x + length))
            x += length
        centres = [edges[0][0] - TO_GATE] + [(edges[i][1] + edges[i + 1][0]) / 2 for i in range(len(edges) - 1)]
        centres.append(edges[-1][1] + TO_GATE)

        # diffusion, split at the inner contacts
        for i, (_, width, _) in enumerate(self.gates):
            left = x0 if i == 0 else centres[i]
            right = x0 + self.width if i == len(self.gates) - 1 else centres[i + 1]
            part.box("diff", left, y, right, y + width)

        # contacts
        for i, net in enumerate(self.contacts):
            beside = [self.gates[k] for k in (i - 1, i) if 0 <= k < len(self.gates)]
            height = min(width for _, width, _ in beside)
            rows = licons(part, centres[i], y, y + height)
            part.box("li", centres[i] - 0.085, min(y, rows[0] - 0.165), centres[i] + 0.085, max(y + height, rows[-1] + 0.165))
            if net is None:
                continue
            if net == rail and min(length for _, _, length in beside) >= RAIL_L:
                part.term(net, "rail", centres[i], y)
            else:
                part.term(net, "sd", centres[i], rows[-1])

        # gates with their heads below the diffusion
        for (net, width, length), (left, right) in zip(self.gates, edges):
            centre = (left + right) / 2
            half = max(length, 0.33) / 2
            part.box("poly", left, y - HEAD + 0.33, right, y + width + 0.13)
            part.box("poly", centre - half, y - HEAD, centre + half, y - HEAD + 0.33)
            part.cut("licon", centre, y - HEAD + 0.165)
            part.box("li", centre - 0.165, y - HEAD, centre + 0.165, y - HEAD + 0.33)
            if net == rail:
                part.term(net, "rail", centre, y - HEAD)
            else:
                part.term(net, "gate", centre, y - HEAD + 0.165)
        return part


class Gap:
    """An empty place that keeps a row's pitch."""

    def __init__(self):
        self.heads = True
        self.width = 0.0
        self.height = 0.0

    def build(self, x0, y, rail):
        return Part()


class Pnps:
    """The PNP pair in common centroid, A B over B A, inside a ring of dummies tied to the base."""

    def __init__(self, units, ground):
        emitters = sorted({unit.nets[2] for unit in units})
        counts = {net: sum(unit.nets[2] == net for unit in units) for net in emitters}
        if len(emitters) != 2 or set(counts.values()) != {2}:
            fail(f"the PNP centroid is drawn for two units on each of two emitters, not {counts}")
        for unit in units:
            if unit.nets[0] != ground or unit.nets[1] != ground:
                fail(f"{unit.name}: collector and base must both be on {ground}")
        self.a, self.b, self.ground = *emitters, ground
        self.heads = False
        self.width = 4 * PNP_PITCH - (PNP_PITCH - PNP_SIZE)
        self.height = self.width

    def build(self, x0, y, rail):
        part = Part()
        centre = [[(x0 + c * PNP_PITCH + 3.35, y + r * PNP_PITCH + 3.35) for c in range(4)] for r in range(4)]
        for r in range(4):
            for c in range(4):
                part.pnps.append((x0 + c * PNP_PITCH, y + r * PNP_PITCH))

        # base and collector rings strapped by one met1 plate, open over the four active emitters
        plate = db.Region(db.Box(0, 0, round(self.width * 1000), round(self.height * 1000)))
        for r in (1, 2):
            for c in (1, 2):
                cx, cy = c * PNP_PITCH + 3.35, r * PNP_PITCH + 3.35
                plate -= db.Region(db.Box(*(round(v * 1000) for v in (cx - 1.9, cy - 1.9, cx + 1.9, cy + 1.9))))
        for box in plate.decompose_trapezoids_to_region().each():
            b = box.bbox()
            part.box("met1", x0 + b.left / 1000, y + b.bottom / 1000, x0 + b.right / 1000, y + b.top / 1000)
        for r in range(4):
            for c in range(4):
                ox, oy = x0 + c * PNP_PITCH, y + r * PNP_PITCH
                for ring, low, high in ((0.3775, 0.8, 5.9), (1.125, 1.5, 5.2)):
                    steps = int((high - low) / 0.5)
                    for k in range(steps + 1):
                        along = low + k * (high - low) / steps
                        for px, py in ((ring, along), (PNP_SIZE - ring, along), (along, ring), (along, PNP_SIZE - ring)):
                            part.cut("mcon", ox + px, oy + py)

        # emitters up to met2 (A) and met3 (B)
        for r in (1, 2):
            for c in (1, 2):
                cx, cy = centre[r][c]
                for dx in (-0.5, 0, 0.5):
                    for dy in (-0.5, 0, 0.5):
                        part.cut("via1", cx + dx, cy + dy)
                part.box("met2", cx - 0.8, cy - 0.8, cx + 0.8, cy + 0.8)
                if (r + c) % 2:
                    for dx in (-0.25, 0.25):
                        for dy in (-0.25, 0.25):
                            part.cut("via2", cx + dx, cy + dy)
                    part.box("met3", cx - 0.8, cy - 0.8, cx + 0.8, cy + 0.8)
        gap = x0 + 2 * PNP_PITCH - (PNP_PITCH - PNP_SIZE) / 2
        (a1x, a1y), (a2x, a2y) = centre[1][1], centre[2][2]
        (b1x, b1y), (b2x, b2y) = centre[1][2], centre[2][1]
        for layer, (sx, sy), (ex, ey) in (("met2", (a1x, a1y), (a2x, a2y)), ("met3", (b1x, b1y), (b2x, b2y))):
            part.box(layer, sx, sy - 0.3, gap, sy + 0.3)
            part.box(layer, gap - 0.3, sy - 0.3, gap + 0.3, ey + 0.3)
            part.box(layer, gap, ey - 0.3, ex, ey + 0.3)

        # exits above the block
        top = y + self.height
        exit_y = top + 0.6
        part.box("met2", a2x - 0.3, a2y, a2x + 0.3, exit_y + 0.2)
        part.box("met3", b2x - 0.3, b2y, b2x + 0.3, exit_y + 0.2)
        part.cut("via2", b2x, exit_y)
        part.box("met2", b2x - 0.2, exit_y - 0.2, b2x + 0.2, exit_y + 0.2)
        for x in (a2x, b2x):
            part.cut("via1", x, exit_y)
            part.box("met1", x - 0.13, exit_y - 0.16, x + 0.13, exit_y + 0.16)
        part.term(self.a, "pad", a2x, exit_y)
        part.term(self.b, "pad", b2x, exit_y)
        part.term(self.ground, "pad", centre[3][0][0], top - 0.3)
        return part


class Resistor:
    """A res_high_po serpentine of vertical legs, both terminals at the top."""

    def __init__(self, device):
        self.device = device
        if device.nets[2] != "VSS":
            fail(f"{device.name}: the resistor is drawn over the substrate, so its body must be VSS")
        self.w, self.l = device.size("W"), device.size("L")
        pitch = self.w + RES_SPACE
        self.legs = max(2, 2 * round(self.l / (RES_LEG + pitch) / 2))
        # Magic counts each bend's corner square once, a width short of the centre line, and
        # adds the stubs past the end bends and 0.16 um for its contacts.
        self.leg = snap((self.l - (self.legs - 1) * RES_SPACE - 2 * (0.3 + self.w / 2) - 0.16) / self.legs)
        self.heads = False
        self.width = self.legs * pitch - RES_SPACE + 0.4
        self.height = self.leg + RES_TERM + 0.8

    def build(self, x0, y, rail):
        part = Part()
        w, pitch = self.w, self.w + RES_SPACE
        left = x0 + 0.2
        bottom, body_top = y + 0.2, y + 0.2 + self.leg + w
        term = body_top + 0.3
        end = term + RES_TERM + 0.08
        for i in range(self.legs):
            xl = left + i * pitch
            outer = i in (0, self.legs - 1)
            part.box("poly", xl, bottom, xl + w, end if outer else body_top)
            part.box("polyres", xl, bottom, xl + w, term if outer else body_top)
            if i < self.legs - 1:
                yb = bottom if i % 2 == 0 else body_top - w
                part.box("poly", xl, yb, xl + pitch + w, yb + w)
                part.box("polyres", xl, yb, xl + pitch + w, yb + w)
        right = left + (self.legs - 1) * pitch + w
        part.box("rpm", left - 0.2, bottom - 0.2, right + 0.2, end + 0.2)
        part.box("psdm", left - 0.2, bottom - 0.2, right + 0.2, end + 0.2)
        part.box("npc", left - 0.1, bottom - 0.1, right + 0.1, end + 0.1)
        for net, xl in zip(self.device.nets[:2], (left, left + (self.legs - 1) * pitch)):
            centre = xl + w / 2
            part.box("licon", centre - 0.095, term, centre + 0.095, term + RES_TERM)
            part.box("li", xl, term - 0.08, xl + w, end)
            tops = [term + 0.2 + k * 0.4 for k in range(int((RES_TERM - 0.2) / 0.4) + 1)]
            for ty in tops:
                part.cut("mcon", centre, ty)
            part.box("met1", centre - 0.13, tops[0] - 0.145, centre + 0.13, tops[-1] + 0.145)
            part.term(net, "pad", centre, tops[-1])
        return part


class Capacitor:
    """A cap_mim_m3_1 with its plates brought out above it."""

    def __init__(self, device):
        self.device = device
        self.w, self.l = device.size("W"), device.size("L")
        self.heads = False
        self.width = self.w + 0.28 + 2.2
        self.height = self.l + 0.28

    def build(self, x0, y, rail):
        part = Part()
        top_net, bottom_net = self.device.nets
        cx0, cy0 = x0 + 0.14, y + 0.14
        cx1, cy1 = cx0 + self.w, cy0 + self.l
        part.box("met3", x0, y, cx1 + 0.14, cy1 + 0.14)
        part.box("capm", cx0, cy0, cx1, cy1)
        part.box("met4", cx0, cy0, cx1, cy1)
        nx, ny = int((self.w - 0.28 + 0.2) / 0.4), int((self.l - 0.28 + 0.2) / 0.4)
        for i in range(nx):
            for j in range(ny):
                part.cut("via3", (cx0 + cx1) / 2 + (i - (nx - 1) / 2) * 0.4, (cy0 + cy1) / 2 + (j - (ny - 1) / 2) * 0.4)
        exit_y = cy1 + 0.14 + 1.2

        # top plate over to a met3 island past the right edge of the bottom plate
        side = cx1 + 1.9
        part.box("met4", cx1 - 0.6, cy1 - 0.6, side + 0.3, cy1)
        part.box("met4", side - 0.3, cy1 - 0.6, side + 0.3, exit_y + 0.3)
        part.cut("via3", side, exit_y)
        part.box("met3", side - 0.3, exit_y - 0.3, side + 0.3, exit_y + 0.3)
        # bottom plate up to its own exit
        near = x0 + 0.3
        part.box("met3", near - 0.3, cy1, near + 0.3, exit_y + 0.3)
        for x, net in ((side, top_net), (near, bottom_net)):
            part.cut("via2", x, exit_y)
            part.box("met2", x - 0.2, exit_y - 0.2, x + 0.2, exit_y + 0.2)
            part.cut("via1", x, exit_y)
            part.box("met1", x - 0.13, exit_y - 0.16, x + 0.13, exit_y + 0.16)
            part.term(net, "pad", x, exit_y)
        return part


# rows

class Row:
    """Items side by side over a well tap rail, with a met2 channel for gates below them and one for the rest above."""

    def __init__(self, name, well, items, pitch=None, gap=GAP):
        self.name, self.well, self.items, self.gap = name, well, items, gap
        self.rail = {"n": "VDD", "p": "VSS"}.get(well)
        self.pitch = pitch

    def place(self, x0):
        """x of each item, from the row's own left end."""
        self.x0, x = x0, x0 + 1.2
        self.at = []
        for item in self.items:
            if self.pitch:
                self.at.append(snap(x + (self.pitch - item.width) / 2))
                x += self.pitch
            else:
                self.at.append(snap(x))
                x += item.width + self.gap
        self.x1 = x + 0.5

    def plan(self):
        """Channel nets, from the items built at y = 0."""
        self.parts = [item.build(x, 0.0, self.rail) for item, x in zip(self.items, self.at)]
        terms = [term for part in self.parts for term in part.terms]
        self.below = list(dict.fromkeys(net for net, kind, _, _ in terms if kind == "gate"))
        self.above = list(dict.fromkeys([self.rail] * bool(self.rail) + [net for net, kind, _, _ in terms if kind in ("sd", "pad")]))

    def size(self):
        heads = any(item.heads for item in self.items)
        self.base = 0.1 if self.rail else 0.2
        self.device_y = self.base + len(self.below) * PITCH + (0.2 + HEAD if heads else 0.3)
        self.floor = max([self.device_y + 0.1] + [self.device_y + part.top + 0.3
                                                  for item, part in zip(self.items, self.parts) if not item.heads])
        self.floor = snap(self.floor)
        self.height = snap(max(self.floor + len(self.above) * PITCH,
                               self.device_y + max(part.top for part in self.parts) + 0.13) + 0.35)


    def track_y(self, y0, net, kind):
        if kind == "gate":
            return y0 + self.base + 0.15 + self.below.index(net) * PITCH
        return y0 + self.floor + 0.15 + self.above.index(net) * PITCH

    def draw(self, d, y0, spine):
        y = y0 + self.device_y
        spans = {}
        for item, x in zip(self.items, self.at):
            part = item.build(x, y, self.rail)
            for shape in part.shapes:
                d.box(*shape)
            for px, py in part.pnps:
                d.pnp_at(px, py)
            for net, kind, tx, ty in part.terms:
                if kind == "rail":
                    d.box("li", tx - 0.085, y0 + 0.1, tx + 0.085, ty + 0.01)
                    continue
                track = self.track_y(y0, net, kind)
                if kind in ("sd", "gate"):
                    d.cut("mcon", tx, ty)
                d.box("met1", tx - STUB / 2, min(ty - 0.145, track - 0.16), tx + STUB / 2, max(ty + 0.145, track + 0.16))
                d.cut("via1", tx, track)
                spans.setdefault((net, kind == "gate"), []).append(tx)

        # implant and well over the diffusions
        strips = [(x, item) for item, x in zip(self.items, self.at) if isinstance(item, Strip)]
        if strips:
            implant = "psdm" if self.well == "n" else "nsdm"
            left = min(x for x, _ in strips) - 0.13
            right = max(x + item.width for x, item in strips) + 0.13
            d.box(implant, left, y - 0.13, right, y + max(item.height for _, item in strips) + 0.13)
            d.box("npc", left, y - HEAD - 0.1, right, y - HEAD + 0.43)
        if self.rail:
            d.box("tap", self.x0, y0, self.x1, y0 + RAIL)
            d.box("li", self.x0, y0, self.x1, y0 + RAIL)
            d.box("nsdm" if self.well == "n" else "psdm", self.x0 - 0.13, y0 - 0.13, self.x1 + 0.13, y0 + RAIL + 0.13)
            for k in range(int((self.x1 - self.x0 - 0.4) / 0.5) + 1):
                d.cut("licon", self.x0 + 0.2 + k * 0.5, y0 + RAIL / 2)
            stub_x = self.x0 + 0.35
            track = self.track_y(y0, self.rail, "sd")
            d.cut("mcon", stub_x, y0 + RAIL / 2)
            d.box("met1", stub_x - STUB / 2, y0 + RAIL / 2 - 0.145, stub_x + STUB / 2, track + 0.16)
            d.cut("via1", stub_x, track)
            spans.setdefault((self.rail, False), []).append(stub_x)
        if self.well == "n":
            d.box("nwell", self.x0 - 0.4, y0 - 0.4, self.x1 + 0.4, y0 + self.height + 0.2)

        # channels
        for (net, below), xs in spans.items():
            track = self.track_y(y0, net, "gate" if below else "sd")
            left, right = min(xs), max(xs)
            if net in spine:
                left = min(left, spine[net])
                d.cut("via2", spine[net], track)
                d.spine_ends.setdefault(net, []).append(track)
            d.box("met2", left - 0.25, track - TRACK / 2, right + 0.25, track + TRACK / 2)


def same_channels(rows):
    """Give matched rows one set of tracks, so they stack at one pitch."""
    below = list(dict.fromkeys(net for row in rows for net in row.below))
    above = list(dict.fromkeys(net for row in rows for net in row.above[:1] + sorted(row.above[1:])))
    for row in rows:
        row.below, row.above = below, above


# placement of the groups

def array_grid(count, px, py):
    """Odd rows and columns for count units, the fewest spare places first, then the squarest."""
    best = None
    for cols in range(1, 2 * int(math.sqrt(count)) + 8, 2):
        rows = math.ceil(count / cols)
        rows += 1 - rows % 2
        aspect = cols * px / (rows * py)
        if 0.6 <= aspect <= 1.7:
            key = (rows * cols - count, abs(math.log(aspect)))
            if best is None or key < best[0]:
                best = (key, rows, cols)
    if best is None:
        fail(f"no odd grid holds {count} array units")
    return best[1], best[2]


def spread(groups, places):
    """Deal places to groups evenly, each group's share spread over the sequence."""
    keys = sorted(((k + 0.5) / n, name) for name, n in groups.items() for k in range(n))
    if len(keys) > len(places):
        fail("more array units than places")
    return {place: name for place, (_, name) in zip(places, keys)}


def array_rows(units, dummy_size):
    """Array units interleaved in point-symmetric pairs, so every group's centroid is the array's centre."""
    groups = {}
    for unit in units:
        groups.setdefault(unit.nets[0], []).append(unit)
    gate = units[0].nets[1]
    for unit in units:
        if unit.nets[1] != gate or unit.nets[2] != "VDD" or unit.nets[3] != "VDD":
            fail(f"{unit.name}: an array unit must have gate {gate} and source and bulk on VDD")
    px = 2 * END + max(unit.size("L") for unit in units) + 0.6
    py = 6.0
    rows, cols = array_grid(len(units), px, py)
    total, centre = rows * cols, (rows * cols - 1) // 2
    odd = [net for net, members in groups.items() if len(members) % 2]
    odd.sort(key=lambda net: len(groups[net]))
    where = {}
    if odd:
        where[centre] = odd[0]
    pairs = {net: len(members) // 2 for net, members in groups.items()}
    leftover = [net for net in odd[1:]]
    if len(leftover) % 2:
        fail(f"the array groups {leftover} leave a unit with no mirror place")
    half = list(range(centre))
    dealt = spread({net: n for net, n in pairs.items() if n}, half)
    for place, net in dealt.items():
        where[place] = where[total - 1 - place] = net
    free = [place for place in half if place not in dealt]
    for net, place in zip(leftover, [p for pair in zip(free, [total - 1 - f for f in free]) for p in pair]):
        print(f"layout/core.py: note: one unit of {net} has no mirror place", file=sys.stderr)
        where[place] = net
    for net in groups:
        places = [place for place, name in where.items() if name == net]
        rs, cs = [p // cols for p in places], [p % cols for p in places]
        off = (sum(rs) / len(rs) - (rows - 1) / 2, sum(cs) / len(cs) - (cols - 1) / 2)
        if net not in leftover and max(map(abs, off)) > 1e-9:
            fail(f"the array group {net} is off centre by {off} places")
    pools = {net: list(members) for net, members in groups.items()}

    # The ring's corners touch no array device along a side, so they stay empty.
    dummy = Strip("p", ["VDD", "VDD"], [("VDD", *dummy_size)], "dummy")
    result = []
    for r in range(-1, rows + 1):
        items = []
        for c in range(-1, cols + 1):
            place = r * cols + c
            if 0 <= r < rows and 0 <= c < cols and place in where:
                unit = pools[where[place]].pop()
                items.append(Strip("p", ["VDD", unit.nets[0]], [(gate, unit.size("W"), unit.size("L"))], unit.name))
            elif r in (-1, rows) and c in (-1, cols):
                items.append(Gap())
            else:
                items.append(dummy)
        result.append(Row(f"array{r + 1}", "n", items, pitch=px))
    return result


def unit_rows(units, cascodes, ground_net):
    """Unit sources in a square with the odd one out at its centre, the diode and dummies at the sides."""
    stacks = []
    for unit in units:
        below = [c for c in cascodes if c.nets[2] == unit.nets[0]]
        if len(below) != 1:
            fail(f"{unit.name}: no single cascode on {unit.nets[0]}")
        casc = below[0]
        stacks.append(Strip("p", [unit.nets[2], None, casc.nets[0]],
                            [(unit.nets[1], unit.size("W"), unit.size("L")), (casc.nets[1], casc.size("W"), casc.size("L"))],
                            unit.name))
    outputs = {}
    for stack in stacks:
        outputs.setdefault(stack.contacts[-1], []).append(stack)
    diode = [s for s in stacks if s.contacts[-1] == s.gates[0][0]]
    sources = [s for s in stacks if s not in diode]
    lone = [members[0] for net, members in outputs.items() if len(members) == 1 and members[0] in sources]
    side = math.isqrt(len(sources))
    if side * side != len(sources) or side % 2 == 0 or len(lone) != 1 or len(diode) != 1:
        fail(f"the unit sources are drawn as an odd square around one lone output, with one diode; got {len(sources)} sources")
    ring = [s for s in sources if s is not lone[0]]
    template = sources[0]
    dummy = Strip("p", ["VDD"] * 3, [("VDD", w, l) for _, w, l in template.gates], "dummy")
    rows = []
    for r in range(side):
        items = [dummy]
        for c in range(side):
            items.append(lone[0] if (r, c) == (side // 2, side // 2) else ring.pop(0))
        items.append(diode[0] if r == side // 2 else dummy)
        rows.append(Row(f"units{r}", "n", items, pitch=template.width + 1.0))
    return rows


def interleave(devices):
    """Mirror units that share gate, source and size, dealt so each drain's centroid is the middle."""
    sets = {}
    for device in devices:
        sets.setdefault((device.nets[1], device.nets[2], device.params["W"], device.params["L"]), []).append(device)
    order = []
    for device in devices:
        group = sets[(device.nets[1], device.nets[2], device.params["W"], device.params["L"])]
        if len({d.nets[0] for d in group}) < 2:
            order.append(device)
        elif device is group[0]:
            drains = {}
            for d in group:
                drains.setdefault(d.nets[0], []).append(d)
            dealt = spread({net: len(members) for net, members in drains.items()}, list(range(len(group))))
            order += [drains[net].pop(0) for _, net in sorted(dealt.items())]
    return order


def single(device, kind):
    d, g, s, b = device.nets
    well = "VDD" if kind == "p" else "VSS"
    if b != well:
        fail(f"{device.name}: bulk {b}, where the drawn well is on {well}")
    return Strip(kind, [s, d], [(g, device.size("W"), device.size("L"))], device.name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=ROOT / "cells/core.spice")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    ports, devices = read_netlist(args.netlist)
    for device in devices:
        check(device)
    for supply in ("VDD", "VSS"):
        if supply not in ports:
            fail(f"the core has no port {supply}")

    # groups
    left = list(devices)

    def take(test):
        found = [device for device in left if test(device)]
        for device in found:
            left.remove(device)
        return found

    pnps = take(lambda d: d.model == PNP_MODEL)
    resistors = take(lambda d: d.model.endswith("res_high_po"))
    caps = take(lambda d: d.model.endswith("cap_mim_m3_1"))
    array = take(lambda d: re.fullmatch(r"XA[DOB][\d_]+", d.name) is not None)
    units = take(lambda d: re.fullmatch(r"XU(\d+|D)", d.name) is not None)
    cascodes = take(lambda d: re.fullmatch(r"XU(C\d+|DC)", d.name) is not None)
    pmos = take(lambda d: d.model.endswith("pfet_01v8"))
    nmos = take(lambda d: d.model.endswith("nfet_01v8"))
    if left:
        fail(f"no place for {[device.name for device in left]}")
    if not array or not units or not pnps:
        fail("the core needs array units, unit sources and PNPs")
    for device in array + units + cascodes:
        if not device.model.endswith("pfet_01v8"):
            fail(f"{device.name}: expected a pfet_01v8")

    common = max(set((d.size("W"), d.size("L")) for d in array), key=lambda s: sum((d.size("W"), d.size("L")) == s for d in array))
    matrix = array_rows(array, common)
    squares = unit_rows(units, cascodes, "VSS")
    rows = matrix + [Row("switches", "n", [single(device, "p") for device in pmos])] + squares
    lower = [Row("nmos", "p", [single(device, "n") for device in interleave(nmos)])]
    lower.append(Row("passives", None, [Resistor(r) for r in resistors] + [Capacitor(c) for c in caps] + [Pnps(pnps, "VSS")], gap=2.0))

    # spine: nets that leave their row, and the ports
    for row in rows + lower:
        row.place(0.0)
        row.plan()
    same_channels(matrix)
    same_channels(squares)
    for row in rows + lower:
        row.size()
    seen = {}
    for row in rows + lower:
        for net in row.below + row.above:
            seen[net] = seen.get(net, 0) + 1
    # The emitters jump at every packet, so their spines sit at the edge with a supply
    # spine on each side, away from the high-impedance bias gates.
    shielded = ["VEA", "VDD", "VEB", "VSS"]
    if any(net not in ports for net in shielded):
        fail(f"the core needs the ports {shielded}")
    spined = shielded + [net for net in ports if net not in shielded]
    spined += sorted(net for net, count in seen.items() if count > 1 and net not in ports)
    spine = {net: 1.0 + i * SPINE for i, net in enumerate(spined)}
    x0 = 1.0 + len(spined) * SPINE + 1.5

    d = Drawing()
    y = 4.0
    ring_bottom = y
    y += 1.2
    for row in reversed(lower):
        row.place(x0)
        row.draw(d, y, spine)
        y += row.height
    ring_top = y + 0.3
    ring_right = max(row.x1 for row in lower) + 1.0
    y = ring_top + RAIL + 1.6
    for row in reversed(rows):
        row.place(x0)
        row.draw(d, y, spine)
        y += row.height
    top = y

    # substrate ring around the NMOS and the passives, joined to VSS where the NMOS row's VSS track crosses it
    ring_left = x0 - 1.4
    for x1, y1, x2, y2 in ((ring_left, ring_bottom, ring_right, ring_bottom + RAIL),
                           (ring_left, ring_top, ring_right, ring_top + RAIL),
                           (ring_left, ring_bottom, ring_left + RAIL, ring_top + RAIL),
                           (ring_right - RAIL, ring_bottom, ring_right, ring_top + RAIL)):
        d.box("tap", x1, y1, x2, y2)
        d.box("li", x1, y1, x2, y2)
        d.box("psdm", x1 - 0.13, y1 - 0.13, x2 + 0.13, y2 + 0.13)
        along = max(x2 - x1, y2 - y1)
        for k in range(int((along - 1.4) / 0.5) + 1):
            if x2 - x1 > y2 - y1:
                d.cut("licon", x1 + 0.2 + k * 0.5, (y1 + y2) / 2)
            else:
                d.cut("licon", (x1 + x2) / 2, y1 + 0.7 + k * 0.5)
    nmos_y = ring_bottom + 1.2 + lower[1].height
    tie_y = lower[0].track_y(nmos_y, "VSS", "sd")
    tie_x = ring_left + RAIL / 2
    d.cut("mcon", tie_x, tie_y)
    d.box("met1", tie_x - 0.13, tie_y - 0.16, tie_x + 0.13, tie_y + 0.16)
    d.cut("via1", tie_x, tie_y)

    # spine and port pads
    pad_y = 1.5
    for net, x in spine.items():
        ends = d.spine_ends.get(net, [])
        if net in ports:
            ends = ends + [pad_y]
            d.cut("via2", x, pad_y)
            d.box("met2", x - 0.2, pad_y - 0.3, x + 0.2, pad_y + 0.3)
            d.cut("via1", x, pad_y)
            d.box("met1", x - 0.2, pad_y - 0.3, x + 0.2, pad_y + 0.3)
            d.label(net, x, pad_y)
        if len(ends) < 2:
            fail(f"the net {net} reaches the spine from only one place")
        d.box("met3", x - 0.2, min(ends) - 0.2, x + 0.2, max(ends) + 0.2)

    d.write(args.out)
    width = max(row.x1 for row in rows + lower) + 1.0
    count = len(devices)
    print(f"core: {count} devices, {width:.2f} x {top + 1.0:.2f} um, {width * (top + 1.0):.0f} um2")


if __name__ == "__main__":
    main()

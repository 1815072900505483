"""The kit's device cells that draw rietra_core, and the netlist that sizes them: one isolated switch, one
resistor, one MIM capacitor, a block of unit resistors, and the port inductor with its leads. layout/core.py
places them.
"""

import math
import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# GDS layers, SG13G2 KLayout layer properties
ACTIV, GATPOLY, CONT, NSD, PSD = (1, 0), (5, 0), (6, 0), (7, 0), (14, 0)
METAL = [None, (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIA = [None, (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
SUBSTRATE = (40, 0)

# via size, space and the enclosure by the metal below and above, SG13G2 layout rules V1, Vn, TV1, TV2
VIA_RULES = [None, (0.19, 0.22, 0.05, 0.05), (0.19, 0.22, 0.05, 0.05), (0.19, 0.22, 0.05, 0.05),
             (0.19, 0.22, 0.05, 0.05), (0.42, 0.42, 0.1, 0.42), (0.9, 1.06, 0.5, 0.5)]

# Typical sheet resistance (ohm/sq) and resistance of one via (ohm): the kit's Magic extraction rules
# (ihp-sg13g2 Magic technology, extract section, typical corner, taken from the kit's trtc.cor).
SHEET = [None, 0.110, 0.088, 0.088, 0.088, 0.088, 0.018, 0.011]
VIA_OHM = [None, 9.0, 9.0, 9.0, 9.0, 2.2, 1.1]
# the same rules' high-resistance style, for the loss record with high-end metal (make metal)
SHEET_HIGH = [None, 0.135, 0.103, 0.103, 0.103, 0.103, 0.021, 0.015]
VIA_OHM_HIGH = [None, 20.0, 20.0, 20.0, 20.0, 4.0, 2.2]


def use_metal(variant):
    """Count the path's resistance with typical metal, high-end sheets, or high-end sheets and vias."""
    if variant not in ("typical", "sheets", "all"):
        raise ValueError(f"metal={variant!r}: typical, sheets or all")
    if variant != "typical":
        SHEET[:] = SHEET_HIGH
    if variant == "all":
        VIA_OHM[:] = VIA_OHM_HIGH

GRID = 0.005

def snap(value):
    return round(value / GRID) * GRID


# Netlist

def parse_value(text):
    text = text.strip().strip("{}'\"")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    if not found:
        raise ValueError(f"cannot read value {text!r}")
    return float(found.group(1)) * scale.get(found.group(2) or "", 1.0)


def read_netlist(path, subckts=None):
    """Subcircuits of a file and the files that it includes: {name: (ports, defaults, instances)}."""
    subckts = {} if subckts is None else subckts
    lines = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".include":
            read_netlist(os.path.join(os.path.dirname(path), words[1].strip("'\"")), subckts)
        elif key == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
            current = subckts.setdefault(words[1], (ports, defaults, []))
        elif key == ".ends":
            current = None
        elif current is not None and key.startswith("x"):
            nets = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            current[2].append((words[0], nets[:-1], nets[-1], params))
    return subckts


def evaluate(expression, values):
    """A size expression of the netlist, such as {w/ng+4u}, with the subcircuit's parameters."""
    text = expression.strip().strip("{}'\"")
    text = re.sub(r"(?<![A-Za-z_])([0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumk])\b",
                  lambda m: repr(parse_value(m.group(0))), text)
    return float(eval(text, {"__builtins__": {}}, dict(values)))


# Drawing

class Drawer:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.pcells = {}
        self.cells = {}
        # names of inner nets, written only into the copy for our own extraction
        self.labels = []

    def layer(self, number):
        return self.layout.layer(*number)

    def rect(self, cell, number, x0, y0, x1, y1):
        box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        cell.shapes(self.layer(number)).insert(box)
        return box

    def label(self, cell, metal, name, box):
        """A port: pin shape and text on the metal's pin and text purposes."""
        number = METAL[metal]
        cell.shapes(self.layout.layer(number[0], 2)).insert(box)
        for purpose in (2, 25):
            cell.shapes(self.layout.layer(number[0], purpose)).insert(pya.DText(name, box.center().x, box.center().y))

    def vias(self, cell, level, x0, y0, x1, y1, rim=None):
        """Fill a box with vias from metal level to level + 1, with both metals drawn over it; returns the count."""
        side, space, below, above = VIA_RULES[level]
        rims = rim or (max(below, above), max(below, above))
        count = [int((abs(b - a) - 2 * r + space + 1e-9) // (side + space)) for (a, b), r in zip(((x0, x1), (y0, y1)), rims)]
        if min(count) < 1:
            raise ValueError(f"no room for via{level} in ({x0:.3f}, {y0:.3f}, {x1:.3f}, {y1:.3f})")
        if level < 5 and min(count) > 3:
            # V1.b1, Vn.b1: wider space in arrays of more than three rows and columns
            space = 0.29
            count = [int((abs(b - a) - 2 * r + space + 1e-9) // (side + space))
                     for (a, b), r in zip(((x0, x1), (y0, y1)), rims)]
        pitch = side + space
        start = [(min(a, b) + max(a, b) - (n * pitch - space)) / 2 for (a, b), n in zip(((x0, x1), (y0, y1)), count)]
        for i in range(count[0]):
            for j in range(count[1]):
                # snap the corner once: snapping each via alone can round neighbours apart by a grid step
                x = snap(snap(start[0]) + i * pitch)
                y = snap(snap(start[1]) + j * pitch)
                self.rect(cell, VIA[level], x, y, x + side, y + side)
        self.rect(cell, METAL[level], x0, y0, x1, y1)
        self.rect(cell, METAL[level + 1], x0, y0, x1, y1)
        return count[0] * count[1]

    def stack(self, cell, low, high, x0, y0, x1, y1):
        """Via stack between two metals over one box; returns the vias of each level."""
        return {level: self.vias(cell, level, x0, y0, x1, y1) for level in range(low, high)}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit has no device cell {name}")
            self.pcells[key] = cell
        return self.pcells[key]

    def shapes(self, cell, number, trans=pya.DTrans()):
        """Merged shapes of one layer of a cell, as boxes in the parent's um."""
        region = pya.Region(cell.begin_shapes_rec(self.layer(number))).merged()
        return sorted((trans * p.bbox().to_dtype(self.layout.dbu)) for p in region.each())

    def place(self, parent, child, x, y, rotation=0):
        trans = pya.DTrans(rotation, False, pya.DVector(snap(x), snap(y)))
        parent.insert(pya.DCellInstArray(child.cell_index(), trans))
        return trans

    def place_mirrored(self, parent, child, x, y):
        """Upside down: mirrored about the x axis, then moved."""
        trans = pya.DTrans(pya.DTrans.M0, pya.DVector(snap(x), snap(y)))
        parent.insert(pya.DCellInstArray(child.cell_index(), trans))
        return trans


def um(value):
    """A size in metres as the kit's device cells take it."""
    return f"{round(value * 1e6, 4):g}u"


# Device cells
#
# Each cell reports its RF terminals as TopMetal1 columns (x0, x1, y) that the core carries up to the channel
# above the row, and its control terminals as Metal2 pads that the core carries down to the control tracks.

STRIP = 0.21     # Metal1 over each finger strip: one Via1 (0.19 um) in 0.01 um (V1.c)
STUB = 2.4       # TopMetal1 column: one TopVia2 (0.9 um) in 0.5 um of both metals, and 0.5 um to spare
TM1_SPACE = 1.64  # TM1.b
STACK_GROW = 1.6  # a bypass's via stacks past its fingers, inside the isolbox's outline
SOURCE_LANDING = 4.0  # a bypass's source landing below its fingers
SERIES_STACK = 4.0  # a series arm's resistor: its via stacks' reach beyond each end, three times the usual


def columns(x0, x1, wide=False, share=None):
    """The first terminal's column over the device, at least STUB wide, and the second one's to its right,
    as wide as the first where both carry the path's current, or the given share of it."""
    middle = (x0 + x1) / 2
    a = (snap(min(x0, middle - STUB / 2)), snap(max(x1, middle + STUB / 2)))
    width = a[1] - a[0] if wide else STUB
    if share:
        width = max(STUB, (a[1] - a[0]) * share)
    b = (snap(a[1] + TM1_SPACE), snap(a[1] + TM1_SPACE + width))
    return a, b


def switch_cell(draw, netlist, w, ng, bypass=True):
    """One rietra_sw: the device in its isolbox, a substrate tie below it and the three resistors under that.
    bypass: in series with the path (a bypass or a series arm's replica), drawn for low resistance. Off it the
    source's column is a third as wide as the drain's, which keeps the row short and adds under 0.5% to the
    switch's on-resistance."""
    name = f"rietra_sw_{um(w)}_{ng}{'' if bypass else '_arm'}".replace(".", "p")
    if name in draw.cells:
        return draw.cells[name]
    ports, defaults, parts = netlist["rietra_sw"]
    values = {"w": w, "ng": ng}
    by_model = {}
    for part in parts:
        by_model.setdefault(part[2], []).append(part)
    (_, (d, gate, s, body), _, mos), = by_model["sg13_lv_nmos"]
    (_, (iso_body, well, _), _, iso), = by_model["isolbox"]
    resistors = {}
    for _, (a, b, _), _, params in by_model["rppd"]:
        inner = a if a in (gate, body, well) else b
        resistors[inner] = (a if inner == b else b, evaluate(params["w"], values), evaluate(params["l"], values))
    if set(resistors) != {gate, body, well} or iso_body != body:
        raise RuntimeError("rietra_sw is not one device in an isolbox with gate, p-well and N-well resistors")

    cell = draw.layout.create_cell(name)
    device = draw.pcell("nmos", w=um(evaluate(mos["w"], values)), l=um(evaluate(mos["l"], values)),
                        ng=str(int(evaluate(mos["ng"], values))))
    # both sides of the isolbox on the 5 nm grid, within 5 nm of the netlist's size
    box_x = round(evaluate(iso["l"], values) * 1e6 / 0.01) * 0.01
    box_y = round(evaluate(iso["w"], values) * 1e6 / 0.01) * 0.01
    isolbox = draw.pcell("isolbox", w=um(box_y * 1e-6), l=um(box_x * 1e-6), cont_ring="O")
    ring = 1.05
    hole_x, hole_y = box_x - 2 * ring, box_y - 2 * ring
    active = draw.shapes(device, ACTIV)[0]

    # isolbox with its hole at the origin, device inside
    draw.place(cell, isolbox, 0, 0)
    # 1.23 um below the fingers: the p-well tie keeps 1.24 um inside the nBuLay (nmosi.b) and 0.30 um of pSD
    # from the gates (pSD.j); the gate bar above needs the other 0.67 um of the isolbox's 1.9 um of room
    trans = draw.place(cell, device, (hole_x - active.width()) / 2 - active.left, 1.23 - active.bottom)
    active = trans * active
    strips = draw.shapes(device, METAL[1], trans)
    polys = draw.shapes(device, GATPOLY, trans)
    top, bottom, middle = active.top, active.bottom, active.center().y

    # gate bar over the finger ends, contacted to Metal1
    poly_top = max(p.top for p in polys)
    draw.rect(cell, GATPOLY, polys[0].left - 0.12, poly_top - 0.05, polys[-1].right + 0.12, poly_top + 0.40)
    gate_y0, gate_y1 = poly_top + 0.14, poly_top + 0.30
    draw.rect(cell, METAL[1], polys[0].left - 0.12, gate_y0 - 0.05, polys[-1].right + 0.12, gate_y1 + 0.05)
    for p in polys:
        x = p.center().x - 0.08
        draw.rect(cell, CONT, x, gate_y0, x + 0.16, gate_y1)

    # p-well tie under the fingers
    tie_y0, tie_y1 = 0.59, bottom - 0.33
    draw.rect(cell, ACTIV, active.left, tie_y0, active.right, tie_y1)
    draw.rect(cell, PSD, active.left - 0.03, tie_y0 - 0.03, active.right + 0.03, tie_y1 + 0.03)
    draw.rect(cell, METAL[1], active.left, tie_y0 + 0.02, active.right, tie_y1 - 0.02)
    x = active.left + 0.1
    while x + 0.16 <= active.right - 0.1:
        draw.rect(cell, CONT, x, (tie_y0 + tie_y1) / 2 - 0.08, x + 0.16, (tie_y0 + tie_y1) / 2 + 0.08)
        x += 0.36

    # drain and source: alternate strips, via1 in the upper half for d and the lower half for s
    counts = {d: {1: 0}, s: {1: 0}}
    halves = {d: (middle + 0.15, top), s: (bottom, middle - 0.15)}
    for k, strip in enumerate(strips):
        cx = strip.center().x
        net = d if k % 2 == 0 else s
        # Metal1 only as wide as Via1 needs (V1.c): the strips face each other along every finger, and their
        # side capacitance adds to the switch's off capacitance
        draw.rect(cell, METAL[1], cx - STRIP / 2, bottom, cx + STRIP / 2, top)
        counts[net][1] += draw.vias(cell, 1, cx - STRIP / 2, halves[net][0], cx + STRIP / 2, halves[net][1],
                                    rim=(0.01, 0.05))
    x0, x1 = strips[0].center().x - 0.13, strips[-1].center().x + 0.13
    # A bypass carries the reference state's current, so its stacks run on past the fingers to the isolbox's
    # outline: the drain's over the gate bar, right of the gate lead's Metal2, and the source's over the
    # p-well tie from Metal3 up, since the p-well lead crosses there on Metal2.
    grow = STACK_GROW if bypass else 0.0
    draw.rect(cell, METAL[2], x0, middle + 0.15, x1, top)
    counts[d][2] = draw.vias(cell, 2, polys[0].left + 0.48 if grow else x0, middle + 0.15, x1, top + grow)
    counts[d].update(draw.stack(cell, 3, 5, x0, middle + 0.15, x1, top + grow))
    counts[s][2] = draw.vias(cell, 2, x0, bottom, x1, middle - 0.15)
    counts[s].update(draw.stack(cell, 3, 5, x0, bottom - grow, x1, middle - 0.15))

    # TopMetal1 landings 1.64 um apart (TM1.b), one row of TopVia1 each; the source's column stands to the right
    (da, db), (sa, sb) = columns(x0, x1, wide=True, share=None if bypass else 1 / 3)
    # Metal5 runs 0.5 um past the fingers under each landing, so that narrow fingers keep a row of TopVia1
    reach = max(0.5, 1.7 - (top - middle - 0.82), grow)
    counts[d][5] = draw.vias(cell, 5, da, middle + 0.82, db, top + reach)
    counts[s][5] = draw.vias(cell, 5, da, bottom - reach, db, middle - 0.82)
    draw.rect(cell, METAL[6], da, middle + 0.82, db, top + reach)
    # the source's landing carries its current along the device to its column: a bypass's runs on below
    land = bottom - (SOURCE_LANDING if bypass else reach)
    draw.rect(cell, METAL[6], da, land, sb, middle - 0.82)
    fingers = (active.height() / 2, len(strips))

    # substrate tie on VSS under the isolbox (LU.b), then the resistors standing below it
    tie_top = -ring - 0.5
    rows = [gate, body, well]
    centres, x = [], 0.25
    for k, net in enumerate(rows):
        if k:
            x += max(2.0, (resistors[rows[k - 1]][1] + resistors[net][1]) * 1e6 / 2 + 1.2)
        centres.append(x)
    pad_x = centres[-1] + 1.5
    right = max(hole_x + ring, pad_x + 0.5, sb)
    left = -ring
    draw.rect(cell, ACTIV, left, tie_top - 1.0, right, tie_top)
    draw.rect(cell, PSD, left - 0.03, tie_top - 1.03, right + 0.03, tie_top + 0.03)
    draw.rect(cell, METAL[1], left, tie_top - 0.95, right, tie_top - 0.05)
    x = left + 0.12
    while x + 0.16 <= right - 0.12:
        draw.rect(cell, CONT, x, tie_top - 0.58, x + 0.16, tie_top - 0.42)
        x += 0.36
    tie_pad = pya.DBox(pad_x - 0.25, tie_top - 0.95, pad_x + 0.25, tie_top - 0.05)
    draw.vias(cell, 1, tie_pad.left, tie_pad.bottom, tie_pad.right, tie_pad.top)

    pads = {}
    for net, cx in zip(rows, centres):
        _, rw, rl = resistors[net]
        resistor = draw.pcell("rppd", w=um(rw), l=um(rl), b="0")
        body_box = draw.shapes(resistor, (128, 0))[0]
        extent = resistor.dbbox()
        trans = draw.place(cell, resistor, cx - body_box.center().x, tie_top - 1.5 - extent.top)
        metal = draw.shapes(resistor, METAL[1], trans)
        pads[net] = (metal[-1], metal[0])

    # leads from the resistors' upper pads: gate along the hole's left side, p-well and N-well straight up
    inner = {}
    ring_c = ring / 2 + 0.015
    for net, cx in zip(rows, centres):
        pad = pads[net][0]
        draw.vias(cell, 1, pad.left, pad.bottom, pad.right, pad.top, rim=(0.05, 0.035))
        if net == gate:
            lead_top, target = gate_y0 + 0.2, (polys[0].left - 0.12, polys[0].left + 0.23)
            draw.vias(cell, 1, target[0], gate_y0 - 0.05, target[1], gate_y1 + 0.05, rim=(0.05, 0.035))
            draw.rect(cell, METAL[2], cx - 0.15, gate_y0 - 0.1, target[1], gate_y0 + 0.2)
        elif net == body:
            lead_top = tie_y0 + 0.34
            tx = min(max(cx, active.left + 0.2), active.right - 0.2)
            draw.vias(cell, 1, tx - 0.2, tie_y0 + 0.02, tx + 0.2, tie_y1 - 0.02, rim=(0.05, 0.03))
            draw.rect(cell, METAL[2], min(cx, tx) - 0.15, tie_y0 + 0.04, max(cx, tx) + 0.15, tie_y0 + 0.34)
        else:
            lead_top = -ring_c + 0.15
            tx = min(cx, hole_x + ring_c)
            draw.vias(cell, 1, tx - 0.15, -ring_c - 0.15, tx + 0.15, -ring_c + 0.15)
            draw.rect(cell, METAL[2], tx - 0.15, -ring_c - 0.15, cx + 0.15, -ring_c + 0.15)
        draw.rect(cell, METAL[2], cx - 0.15, pad.bottom, cx + 0.15, lead_top)
        inner[net] = pya.DPoint(cx, pad.bottom + 0.2)

    # control pads: the resistors' lower ends; the substrate tie joins the p-well resistor's VSS end below them
    control = []
    for net in rows:
        pad = pads[net][1]
        draw.vias(cell, 1, pad.left, pad.bottom, pad.right, pad.top, rim=(0.05, 0.035))
        # M2.d: a pad of at least 0.144 um2
        box = draw.rect(cell, METAL[2], pad.center().x - 0.25, pad.bottom, pad.center().x + 0.25, pad.top)
        control.append((resistors[net][0], box))
    low = min(pads[net][1].bottom for net in rows) - 0.9
    vss_x = centres[rows.index(body)]
    draw.rect(cell, METAL[2], vss_x - 0.15, low, vss_x + 0.15, pads[body][1].top)
    draw.rect(cell, METAL[2], vss_x - 0.15, low, pad_x + 0.15, low + 0.3)
    draw.rect(cell, METAL[2], pad_x - 0.15, low, pad_x + 0.15, tie_pad.top)
    if resistors[body][0] != "vss":
        raise RuntimeError("rietra_sw: the p-well resistor does not end on vss")

    info = {"cell": cell, "rf": {d: (da, db, middle + 0.82), s: (sa, sb, land)}, "control": control,
            "landings": {d: pya.DBox(da, middle + 0.82, db, top + reach), s: pya.DBox(da, land, sb, middle - 0.82)},
            "inner": inner, "vias": counts, "fingers": fingers, "bus": (x1 - x0, middle - 0.82 - land)}
    draw.cells[name] = info
    return info


def resistor_cell(draw, w, l, series=False):
    """One rppd standing, with a via stack to TopMetal1 beyond each end. series: in a tee's series arm, where the
    stacks run SERIES_STACK um beyond each end, with Metal1 and Via1 under them as well."""
    name = f"rppd_{um(w)}_{um(l)}{'_arm' if series else ''}".replace(".", "p")
    if name in draw.cells:
        return draw.cells[name]
    cell = draw.layout.create_cell(name)
    resistor = draw.pcell("rppd", w=um(w), l=um(l), b="0")
    draw.place(cell, resistor, 0, 0)
    low, high = draw.shapes(resistor, METAL[1])[0], draw.shapes(resistor, METAL[1])[-1]
    # A wide resistor carries a tee's series current: the lower end's column is a third as wide as the upper
    # end's, and its landing grows with the width, which it crosses to reach that column.
    (aa, ab), (ba, bb) = columns(low.left, low.right, wide=True, share=1 / 3)
    land = max(1.7, min(8.0, (ab - aa) / 8))
    reach = SERIES_STACK if series else 2.0
    counts = {}
    for key, pad, y0, y1 in (("a", high, high.top + 0.3, high.top + reach),
                             ("b", low, low.bottom - reach, low.bottom - 0.3)):
        counts[key] = {1: draw.vias(cell, 1, pad.left, pad.bottom, pad.right, pad.top, rim=(0.05, 0.035))}
        if series:
            # the head's Metal1 runs on under the stack, with its own Via1 field
            draw.rect(cell, METAL[1], pad.left, min(pad.bottom, y0), pad.right, max(pad.top, y1))
            counts[key][1] += draw.vias(cell, 1, pad.left, y0, pad.right, y1)
        draw.rect(cell, METAL[2], aa, min(pad.bottom, y0), ab, max(pad.top, y1))
        counts[key].update(draw.stack(cell, 2, 6, aa, y0, ab, y1))
    far = min(low.bottom - 0.3 - land, low.bottom - reach)
    draw.rect(cell, METAL[6], aa, far, bb, low.bottom - 0.3)
    info = {"cell": cell, "rf": {"a": (aa, ab, high.top + 0.3), "b": (ba, bb, far)},
            "control": [], "vias": counts, "bus": (ab - aa, land),
            "landings": {"a": pya.DBox(aa, high.top + 0.3, ab, high.top + reach),
                         "b": pya.DBox(aa, far, bb, low.bottom - 0.3)}}
    draw.cells[name] = info
    return info


def cap_cell(draw, w, l):
    """One cap_cmim: the top plate's TopMetal1 rises as it is, the Metal5 plate steps out to the right."""
    name = f"cmim_{um(w)}_{um(l)}".replace(".", "p")
    if name in draw.cells:
        return draw.cells[name]
    cell = draw.layout.create_cell(name)
    cap = draw.pcell("cmim", w=um(w), l=um(l))
    draw.place(cell, cap, 0, 0)
    plate = draw.shapes(cap, METAL[6])[0]
    bottom = draw.shapes(cap, METAL[5])[0]
    b = (plate.right + TM1_SPACE, plate.right + TM1_SPACE + STUB)
    draw.rect(cell, METAL[5], bottom.right - 0.1, bottom.bottom, b[1], bottom.top)
    count = draw.vias(cell, 5, b[0], bottom.bottom, b[1], bottom.top)
    info = {"cell": cell, "rf": {"a": (plate.left, plate.right, plate.bottom), "b": (b[0], b[1], bottom.bottom)},
            "control": [], "vias": {"a": {}, "b": {5: count}}}
    draw.cells[name] = info
    return info


def place_unit(draw, cell, resistor, high, low, x):
    """One unit resistor at x, each end's pad run 0.6 um out on Metal1 with two rows of Via1; returns both pads."""
    trans = draw.place(cell, resistor, x, 0)
    top_pad, bottom_pad = trans * high, trans * low
    draw.rect(cell, METAL[1], top_pad.left, top_pad.bottom, top_pad.right, top_pad.top + 0.6)
    draw.vias(cell, 1, top_pad.left, top_pad.bottom, top_pad.right, top_pad.top + 0.6, rim=(0.05, 0.035))
    draw.rect(cell, METAL[1], bottom_pad.left, bottom_pad.bottom - 0.6, bottom_pad.right, bottom_pad.top)
    draw.vias(cell, 1, bottom_pad.left, bottom_pad.bottom - 0.6, bottom_pad.right, bottom_pad.top,
              rim=(0.05, 0.035))
    return top_pad, bottom_pad


def unit_block(draw, name, units, inside):
    """Equal unit resistors standing in one row, joined on Metal3 lanes and Metal4 buses above them, with one
    TopMetal1 column for each net that leaves the block. The first net of a unit is its upper end."""
    if len({tuple(unit[3][:2]) for unit in units}) == 1:
        return parallel_block(draw, name, units, inside)
    cell = draw.layout.create_cell(name)
    w, l = units[0][2]["w"], units[0][2]["l"]
    resistor = draw.pcell("rppd", w=um(w), l=um(l), b="0")
    low, high = draw.shapes(resistor, METAL[1])[0], draw.shapes(resistor, METAL[1])[-1]
    # pitch: the unit and its pSD, a 1.2 um lane from the lower end, 0.3 um of Metal3 space either side
    lane = 1.2
    pitch = snap(high.width() + 0.2 + 0.3 + lane + 0.3 + 0.02)
    nets = []
    for _, _, _, unit_nets in units:
        for net in unit_nets[:2]:
            if net not in nets:
                nets.append(net)
    bus_h, bus_gap = 1.5, 0.6
    bus0 = high.top + 0.6 + 1.0
    bus_y = {net: bus0 + k * (bus_h + bus_gap) for k, net in enumerate(nets)}
    leaving = [net for net in nets if net not in inside]
    column_w = STUB
    width = max(len(units) * pitch, len(leaving) * (column_w + TM1_SPACE + 0.4))
    reach = {}
    for k, (unit_name, _, _, unit_nets) in enumerate(units):
        if unit_nets[2] != "vss":
            raise RuntimeError(f"{unit_name}: an rppd body on {unit_nets[2]}: only the substrate, on vss, is drawn")
        top_pad, bottom_pad = place_unit(draw, cell, resistor, high, low, k * pitch)
        # upper end: a lane as wide as the pad; lower end: Metal2 out to a lane beside the unit
        upper, lower = unit_nets[0], unit_nets[1]
        draw.vias(cell, 2, top_pad.left, top_pad.bottom, top_pad.right, top_pad.top + 0.6)
        draw.rect(cell, METAL[3], top_pad.left, top_pad.bottom, top_pad.right, bus_y[upper] + bus_h)
        draw.vias(cell, 3, top_pad.left, bus_y[upper], top_pad.right, bus_y[upper] + bus_h)
        a, b = top_pad.left, top_pad.right
        reach[upper] = (min(reach.get(upper, (a, b))[0], a), max(reach.get(upper, (a, b))[1], b))
        lx = snap(top_pad.right + 0.2 + 0.3)
        draw.rect(cell, METAL[2], bottom_pad.left, bottom_pad.bottom - 0.6, lx + lane, bottom_pad.top)
        draw.vias(cell, 2, lx, bottom_pad.bottom - 0.6, lx + lane, bottom_pad.top)
        draw.rect(cell, METAL[3], lx, bottom_pad.bottom - 0.6, lx + lane, bus_y[lower] + bus_h)
        draw.vias(cell, 3, lx, bus_y[lower], lx + lane, bus_y[lower] + bus_h)
        reach[lower] = (min(reach.get(lower, (lx, lx))[0], lx), max(reach.get(lower, (lx, lx + lane))[1], lx + lane))
    rf, labels = [], []
    for k, net in enumerate(nets):
        x0, x1 = reach[net]
        if net in leaving:
            cx = snap(leaving.index(net) * (column_w + TM1_SPACE + 0.4))
            x0, x1 = min(x0, cx), max(x1, cx + column_w)
        draw.rect(cell, METAL[4], x0, bus_y[net], x1, bus_y[net] + bus_h)
        labels.append((4, net, pya.DPoint(x0 + 0.5, bus_y[net] + bus_h / 2)))
        if net in leaving:
            cx = snap(leaving.index(net) * (column_w + TM1_SPACE + 0.4))
            draw.vias(cell, 4, cx, bus_y[net], cx + column_w, bus_y[net] + bus_h)
            draw.vias(cell, 5, cx, bus_y[net], cx + column_w, bus_y[net] + bus_h)
            rf.append((net, (cx, cx + column_w, bus_y[net])))
    return {"cell": cell, "rf": rf, "labels": labels, "control": [], "vias": {}}


def parallel_block(draw, name, units, inside):
    """Equal unit resistors in parallel, standing side by side at their closest pitch, each end joined by one
    Metal2 strap along the row, with a via stack to a TopMetal1 column for each net that leaves the block."""
    cell = draw.layout.create_cell(name)
    w, l = units[0][2]["w"], units[0][2]["l"]
    resistor = draw.pcell("rppd", w=um(w), l=um(l), b="0")
    low, high = draw.shapes(resistor, METAL[1])[0], draw.shapes(resistor, METAL[1])[-1]
    for unit_name, _, _, unit_nets in units:
        if unit_nets[2] != "vss":
            raise RuntimeError(f"{unit_name}: an rppd body on {unit_nets[2]}: only the substrate, on vss, is drawn")
    upper, lower = units[0][3][:2]
    # pitch: the unit's pSD and the space between two of them
    pitch = snap(high.width() + 1.0)
    # straps as tall as a TopMetal1 landing (TM1.a) over each row of pads
    strap = 1.7
    for k in range(len(units)):
        place_unit(draw, cell, resistor, high, low, k * pitch)
    leaving = [net for net in (upper, lower) if net not in inside]
    column_w = STUB
    x0 = low.left
    x1 = max((len(units) - 1) * pitch + low.right, x0 + len(leaving) * (column_w + TM1_SPACE + 0.4))
    ends = {upper: (high.bottom, high.bottom + strap), lower: (low.top - strap, low.top)}
    rf, labels = [], []
    for net, (y0, y1) in ends.items():
        draw.rect(cell, METAL[2], x0, y0, x1, y1)
        labels.append((2, net, pya.DPoint(x0 + 0.5, (y0 + y1) / 2)))
        if net in leaving:
            cx = snap(x0 + leaving.index(net) * (column_w + TM1_SPACE + 0.4))
            draw.stack(cell, 2, 6, cx, y0, cx + column_w, y1)
            rf.append((net, (cx, cx + column_w, y0)))
    return {"cell": cell, "rf": rf, "labels": labels, "control": [], "vias": {}}


LEAVES = ("rietra_sw", "rppd", "cap_cmim")
ESTIMATES = ("cparasitic", "rparasitic")
CONTROL = 1.0                           # Metal4 control track

def flatten(netlist, name, nets, values, prefix, found):
    """Leaf devices of one subcircuit: (instance path, model, sizes, nets)."""
    ports, defaults, parts = netlist[name]
    scope = {key: evaluate(text, {}) for key, text in defaults.items()}
    scope.update(values)
    bound = dict(zip(ports, nets))
    for instance, inst_nets, model, params in parts:
        mapped = [bound.get(net, prefix + net) for net in inst_nets]
        sizes = {key: evaluate(text, scope) for key, text in params.items()}
        if model in ESTIMATES:
            continue
        if model in LEAVES:
            found.append((prefix + instance, model, sizes, mapped))
        elif model in netlist:
            flatten(netlist, model, mapped, sizes, prefix + instance + "/", found)
        else:
            raise RuntimeError(f"{prefix}{instance}: {model} is neither a drawn device nor a subcircuit")
    return found


def leaf_cell(draw, netlist, model, sizes, nets, name=None, series=None, flip=False):
    """The cell of one leaf device, with its RF and control terminals named by the core's nets. A switch in
    series with the path (a bypass, or by default any switch on a gs line) is drawn for low resistance. flip: a
    switch's drain net on the cell's source terminal and the other way round (the device is symmetric)."""
    if model == "rietra_sw":
        _, defaults, _ = netlist["rietra_sw"]
        w = sizes.get("w", parse_value(defaults["w"]))
        ng = int(round(sizes.get("ng", parse_value(defaults["ng"]))))
        ports = dict(zip(netlist["rietra_sw"][0], nets))
        info = switch_cell(draw, netlist, w, ng, bypass=ports["g"].startswith("gs") if series is None else series)
        swap = {"d": "s", "s": "d"} if flip else {}
        rf = [(ports[swap.get(key, key)], column) for key, column in info["rf"].items()]
        control = [(ports[key], box) for key, box in info["control"]]
        return info, rf, control
    if model == "units":
        info = unit_block(draw, name, sizes["members"], sizes["inside"])
        return info, info["rf"], []
    if model == "rppd":
        if nets[2] != "vss":
            raise RuntimeError(f"an rppd body on {nets[2]}: only the substrate, on vss, is drawn")
        info = resistor_cell(draw, sizes["w"], sizes["l"], series=bool(series))
    else:
        info = cap_cell(draw, sizes["w"], sizes["l"])
    return info, [(nets[0], info["rf"]["a"]), (nets[1], info["rf"]["b"])], []


def centroid_order(devices):
    """Units of one size, placed so that each resistor they make up has its centre at the row's centre."""
    groups = {}
    for device in devices:
        _, model, sizes, nets = device
        key = (sizes.get("w"), sizes.get("l"))
        groups.setdefault(key, []).append(device)
    order = []
    for key, units in groups.items():
        if len(units) < 3 or units[0][1] != "rppd":
            order.extend(units)
            continue
        # the units of one resistor share its instance name up to the unit number (xr2_0, xr2_1, ...)
        named = {}
        for unit in units:
            named.setdefault(re.sub(r"_\d+$", "", unit[0]), []).append(unit)
        pools = [list(group) for group in named.values()]
        half, middle = [], []
        while any(len(pool) >= 2 for pool in pools):
            for pool in pools:
                if len(pool) >= 2:
                    half.append((pool.pop(0), pool.pop(0)))
        middle = [unit for pool in pools for unit in pool]
        order.extend([pair[0] for pair in half] + middle + [pair[1] for pair in reversed(half)])
    return order


def row_order(devices):
    """Netlist order, with each set of three or more equal resistors as one common-centroid block."""
    sizes = {}
    for device in devices:
        if device[1] == "rppd":
            sizes.setdefault((device[2]["w"], device[2]["l"]), []).append(device)
    # a resistor of three or more parallel units is a block of its own, joined by straps; the other units of
    # one size make one common-centroid block
    groups = []
    for units in sizes.values():
        families = {}
        for unit in units:
            families.setdefault(re.sub(r"_\d+$", "", unit[0]), []).append(unit)
        rest = []
        for family in families.values():
            if len(family) >= 3 and len({tuple(unit[3][:2]) for unit in family}) == 1:
                groups.append(family)
            else:
                rest.extend(family)
        if len(rest) >= 3:
            groups.append(rest)
    blocks = {}
    for units in groups:
        members = centroid_order(units)
        nets = sorted({net for unit in members for net in unit[3][:2]})
        blocks[id(units[0])] = (members[0][0] + "_block", "units", {"members": members}, nets)
    inside = {id(unit) for units in groups for unit in units}
    order = []
    for device in devices:
        if id(device) in blocks:
            order.append(blocks[id(device)])
        elif id(device) not in inside:
            order.append(device)
    return order




# Inductors
#
# Each series inductor is the kit's inductor2 cell at its end of the core, turned so that both terminals face the
# core. The inner terminal stands level with the path row, and a TopMetal1 lead joins it to the row's end through
# a field of TopVia2. The outer terminal carries the core's port on a short TopMetal1 lead, and its bleed resistor
# hangs from that lead, away from the path, with its VSS end dropped on Metal4 to the VSS control track.

INDUCTOR = "inductor2"
IND = (27, 0)
IND_TEXT = (27, 25)
IND_GAP = 12.0          # from each IND marker to the core's edge: the leads and the bleed resistor
LEAD_VIAS = 8.0         # the inner lead's TopVia2 field, under the path row
PORT_LEAD = 10.0        # the outer lead, which carries the port label and the bleed resistor
BLEED_CLEAR = 1.5       # from the bleed resistor to the IND marker and to the core's edge
COIL_APART = 600.0      # least distance between the two spirals' centres


def inductor_cell(draw, netlist, sizes):
    """The kit's inductor2 cell at the netlist's sizes: its IND marker and its terminals {la, lb}."""
    _, defaults, _ = netlist[INDUCTOR]
    values = {key: evaluate(text, {}) for key, text in defaults.items()}
    values.update(sizes)
    w, s, d, turns = values["w"], values["s"], values["d"], int(round(values["nr_r"]))
    cell = draw.pcell("inductor2", w=um(w), s=um(s), d=um(d), nr_r=turns)
    # the cell widens a d below its minimum, and our model would not follow
    outer = draw.shapes(cell, METAL[7])
    drawn = max(box.right for box in outer) - min(box.left for box in outer)
    wanted = (d + 2 * turns * w + 2 * (turns - 1) * s) * 1e6
    if abs(drawn - wanted) > 0.5:
        raise RuntimeError(f"inductor2 with d={um(d)} is drawn {drawn:.2f} um across, not {wanted:.2f} um: "
                           f"d is below the cell's minimum for w={um(w)}, s={um(s)}, nr_r={turns}")
    pins = draw.shapes(cell, (METAL[6][0], 2))
    names = {}
    texts = cell.begin_shapes_rec(draw.layer(IND_TEXT))
    while not texts.at_end():
        if texts.shape().is_text():
            text = texts.shape().text
            point = (texts.trans() * pya.Point(text.x, text.y)).to_dtype(draw.layout.dbu)
            for pin in pins:
                if pin.contains(point):
                    names[text.string.lower()] = pin
        texts.next()
    if sorted(names) != ["la", "lb"]:
        raise RuntimeError(f"inductor2: terminals LA and LB not found on TopMetal1 pins (found {sorted(names)})")
    return {"cell": cell, "marker": draw.shapes(cell, IND)[0], "pins": names}


def draw_inductor(draw, cell, info, side, inner, edge, path, tracks, bleeds, net_names):
    """One inductor with its leads and bleed resistor. side: the core's end, "left" or "right"; inner: the
    terminal (la or lb) on the path; edge: x of the marker's side that faces the core; path: (y, width) of the
    path row; tracks: {"below" or "above": {net: (y, x)}}, each control track's y and the x where it ends on
    this side; bleeds: the rppd devices on the outer net. Returns the marker, the path's end and the leads."""
    facing = 1 if side == "left" else -1
    # turned to face the core: terminals on +x (left end) or -x (right end)
    turn = pya.DTrans(pya.DTrans.R90) if side == "left" else pya.DTrans(pya.DTrans.M45)
    marker0 = turn * info["marker"]
    pin0 = turn * info["pins"][inner]
    shift = pya.DVector(snap(edge - (marker0.right if side == "left" else marker0.left)),
                        snap(path[0] + path[1] / 2 - pin0.center().y))
    trans = pya.DTrans(shift) * turn
    cell.insert(pya.DCellInstArray(info["cell"].cell_index(), trans))
    marker = trans * info["marker"]
    pins = {key: trans * box for key, box in info["pins"].items()}
    # The kit's deck numbers the terminals by place, lowest first, not by their LA and LB texts: LA stays below.
    if pins["la"].center().y >= pins["lb"].center().y:
        raise RuntimeError(f"inductor at the {side} end: LA stands above LB, and the kit's deck would swap them")
    outer = "lb" if inner == "la" else "la"

    # inner lead: as wide as the path row, its TopVia2 field under the row's end
    y0, width = path
    field = sorted((edge + facing * 1.0, edge + facing * (1.0 + LEAD_VIAS)))
    draw.rect(cell, METAL[6], edge, y0, field[1] if side == "left" else field[0], y0 + width)
    vias = draw.vias(cell, 6, field[0], y0, field[1], y0 + width)
    end = (field[0] + field[1]) / 2
    leads = [{"length": abs(end - edge), "width": width, "vias": vias}]

    # outer lead with the port
    pin = pins[outer]
    lead = pya.DBox(min(edge, edge + facing * PORT_LEAD), pin.bottom, max(edge, edge + facing * PORT_LEAD), pin.top)
    draw.rect(cell, METAL[6], lead.left, lead.bottom, lead.right, lead.top)
    label_box(draw, cell, 6, net_names[outer], lead)
    leads.append({"length": PORT_LEAD, "width": pin.height(), "vias": 0})

    # bleed resistor on the side away from the path, its port end on the lead
    if len(bleeds) > 1:
        raise RuntimeError(f"{', '.join(b[0] for b in bleeds)}: only one bleed resistor is drawn on a port")
    for name, model, sizes, nets in bleeds:
        if model != "rppd" or nets[0] != net_names[outer] or nets[2] != "vss":
            raise RuntimeError(f"{name}: a bleed resistor is an rppd from the port to a control track, on vss")
        below = pin.center().y < path[0]
        track_y, track_end = tracks["below" if below else "above"].get(nets[1], (None, None))
        if track_y is None:
            raise RuntimeError(f"{name}: no control track for {nets[1]} on its side of the core")
        resistor = resistor_cell(draw, sizes["w"], sizes["l"])
        box = resistor["cell"].dbbox()
        tops = draw.shapes(resistor["cell"], METAL[6])
        a_top = max(t.top for t in tops)
        x = edge + BLEED_CLEAR - box.left if side == "left" else edge - BLEED_CLEAR - box.right
        if below:
            trans = draw.place(cell, resistor["cell"], x, lead.bottom - a_top)
        else:
            trans = draw.place_mirrored(cell, resistor["cell"], x, lead.top + a_top)
        placed, core_edge = trans * box, edge + facing * (IND_GAP - BLEED_CLEAR)
        if (placed.right > core_edge) if side == "left" else (placed.left < core_edge):
            raise RuntimeError(f"{name}: the bleed resistor reaches into the core")
        aa, ab, _ = resistor["rf"]["a"]
        a = trans * pya.DBox(aa, 0, ab, 0)
        if a.left < lead.left or a.right > lead.right:
            raise RuntimeError(f"{name}: the bleed resistor's port end misses the lead")
        # VSS end: the via stack's Metal4 straight to the control track, which runs on past the core's edge
        stack = [trans * t for t in draw.shapes(resistor["cell"], METAL[4])]
        far = min(stack, key=lambda t: t.bottom) if below else max(stack, key=lambda t: t.top)
        draw.rect(cell, METAL[4], far.left, track_y, far.right, far.bottom if below else far.top)
        draw.rect(cell, METAL[4], far.left if side == "left" else track_end, track_y,
                  track_end if side == "left" else far.right, track_y + CONTROL)
    return {"marker": marker, "end": end, "leads": leads}


def check_markers(draw, cell, markers):
    """Every shape of the core but the inductors' own stays out of their IND markers."""
    inside = pya.Region()
    for box in markers:
        inside.insert(box.to_itype(draw.layout.dbu))
    for index in draw.layout.layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        shapes.unselect_cells([c.cell_index() for c in draw.pcells.values() if c.name.startswith("inductor2")])
        overlap = pya.Region(shapes) & inside
        if not overlap.is_empty():
            info = draw.layout.get_info(index)
            where = overlap.bbox().to_dtype(draw.layout.dbu).center()
            raise RuntimeError(f"layer {info.layer}/{info.datatype} inside an IND marker at "
                               f"({where.x:.2f}, {where.y:.2f})")


# RF path resistance

def terminal_ohms(info, key, strapped=False):
    """Metal and vias from a device's TopMetal1 landing down to its fingers, for one terminal. strapped: TopVia2
    over the whole landing, so that no current runs along it to a column beside the device."""
    vias = info["vias"][key]
    if not vias or not all(vias.values()):
        raise RuntimeError(f"terminal {key} has a via level with no via: {vias}")
    ohms = sum(VIA_OHM[level] / count for level, count in vias.items())
    first, second = sorted(info["rf"]) if "bus" in info else (key, None)
    if "fingers" in info:
        half, strips = info["fingers"]
        mine = (strips + 1) // 2 if key == first else strips // 2
        # finger strips: current runs half a strip on average to the vias on their own half
        ohms += SHEET[1] * (half / STRIP) / 2 / mine
    if key == second and not strapped:
        # second terminal's landing: along the device to its column standing beside it
        span, height = info["bus"]
        (x0, x1, _), (s0, s1, _) = info["rf"][first], info["rf"][second]
        ohms += SHEET[6] * (span / 3 + (s0 + s1) / 2 - x1) / height
    return ohms




def label_box(draw, cell, metal, name, box):
    x0, y0, x1, y1 = box if isinstance(box, tuple) else (box.left, box.bottom, box.right, box.top)
    draw.label(cell, metal, name, pya.DBox(x0, y0, x1, y1))


def draw_switch(draw, netlist):
    """One rietra_sw at the netlist's default size, as its own top cell, for the trial of the tools."""
    _, defaults, _ = netlist["rietra_sw"]
    info = switch_cell(draw, netlist, parse_value(defaults["w"]), int(parse_value(defaults["ng"])))
    top = draw.layout.create_cell("rietra_sw")
    draw.place(top, info["cell"], 0, 0)
    for net, (x0, x1, y) in info["rf"].items():
        label_box(draw, top, 6, net, (x0, y, x1, y + 1.64))
    for net, box in info["control"]:
        label_box(draw, top, 2, net, box)
    return top

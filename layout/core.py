"""Draw rietra_core (or one rietra_sw) from the netlist in spice/, with the kit's device cells.

Run as: klayout -zz -r layout/core.py -rd cell=rietra_core -rd out=build/gds/rietra_core.gds
"""

import math
import os
import re
import sys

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


def size(params, defaults, key):
    return parse_value(params.get(key, defaults.get(key)))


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
                x = snap(start[0] + i * pitch)
                y = snap(start[1] + j * pitch)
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


def um(value):
    """A size in metres as the kit's device cells take it."""
    return f"{round(value * 1e6, 4):g}u"


# Switch

def switch_cell(draw, netlist, w, ng):
    """One rietra_sw: the device in its isolbox, with gate, p-well and N-well resistors below it."""
    name = f"rietra_sw_{um(w)}_{ng}".replace(".", "p")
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
    box_x = evaluate(iso["l"], values) * 1e6
    box_y = evaluate(iso["w"], values) * 1e6
    isolbox = draw.pcell("isolbox", w=um(box_y * 1e-6), l=um(box_x * 1e-6), cont_ring="O")
    ring = 1.05
    hole_x, hole_y = box_x - 2 * ring, box_y - 2 * ring
    active = draw.shapes(device, ACTIV)[0]
    finger = active.height()

    # resistor rows, staggered so each row's lead passes the rows above clear of their pads
    rows = [gate, body, well]
    pitch = 1.5
    pads = {}
    for k, net in enumerate(rows):
        _, rw, rl = resistors[net]
        resistor = draw.pcell("rppd", w=um(rw), l=um(rl), b="0")
        # lying along x: the device cell's l runs along its y
        trans = draw.place(cell, resistor, 0.8 * k + rl * 1e6 + 0.61, 1.6 + pitch * (2 - k), rotation=1)
        metal = draw.shapes(resistor, METAL[1], trans)
        pads[net] = (metal[0], metal[-1])
    lead_x = [pads[net][0].center().x for net in rows]

    # isolbox above the resistors, clear of the leads
    hole_x0 = lead_x[-1] + 0.15 + 0.8 + ring
    hole_y0 = 1.6 + pitch * 2 + 0.7 + 1.2 + ring
    draw.place(cell, isolbox, hole_x0, hole_y0)
    dx = hole_x0 + (hole_x - active.width()) / 2 - active.left
    # 1.23 um below the fingers: the p-well tie keeps 1.24 um inside the nBuLay (nmosi.b) and 0.30 um of pSD
    # from the gates (pSD.j); the gate bar above needs the other 0.67 um of the isolbox's 1.9 um of room
    dy = hole_y0 + 1.23 - active.bottom
    trans = draw.place(cell, device, dx, dy)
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
    tie_y0, tie_y1 = hole_y0 + 0.59, bottom - 0.33
    draw.rect(cell, ACTIV, active.left, tie_y0, active.right, tie_y1)
    draw.rect(cell, PSD, active.left - 0.03, tie_y0 - 0.03, active.right + 0.03, tie_y1 + 0.03)
    draw.rect(cell, METAL[1], active.left, tie_y0 + 0.02, active.right, tie_y1 - 0.02)
    x = active.left + 0.1
    while x + 0.16 <= active.right - 0.1:
        draw.rect(cell, CONT, x, (tie_y0 + tie_y1) / 2 - 0.08, x + 0.16, (tie_y0 + tie_y1) / 2 + 0.08)
        x += 0.36

    # drain and source: alternate strips, via1 in the upper half for d and the lower half for s
    counts = {"d": {}, "s": {}}
    halves = {"d": (middle + 0.15, top), "s": (bottom, middle - 0.15)}
    for k, strip in enumerate(strips):
        cx = strip.center().x
        draw.rect(cell, METAL[1], cx - 0.13, bottom, cx + 0.13, top)
        y0, y1 = halves["d" if k % 2 == 0 else "s"]
        n = draw.vias(cell, 1, cx - 0.13, y0, cx + 0.13, y1, rim=(0.035, 0.05))
        counts["d" if k % 2 == 0 else "s"][1] = counts["d" if k % 2 == 0 else "s"].get(1, 0) + n
    x0, x1 = strips[0].center().x - 0.13, strips[-1].center().x + 0.13
    for net, (y0, y1) in halves.items():
        counts[net].update(draw.stack(cell, 2, 5, x0, y0, y1=y1, x1=x1))
    # TopMetal1 landings, spaced 1.64 apart (TM1.b), over one row of TopVia1 each
    land = {"d": (middle + 0.82, top + 0.5), "s": (bottom - 0.5, middle - 0.82)}
    via_rows = {"d": (middle + 0.82, top), "s": (bottom, middle - 0.82)}
    for net in ("d", "s"):
        y0, y1 = via_rows[net]
        counts[net][5] = draw.vias(cell, 5, x0, y0, x1, y1)
        draw.rect(cell, METAL[6], x0, land[net][0], x1, land[net][1])

    # leads from the resistors' inner pads
    lead_top = {gate: gate_y0 - 0.1, body: tie_y0 + 0.04, well: hole_y0 - 0.54 - 0.15}
    for k, net in enumerate(rows):
        pad = pads[net][0]
        lx = lead_x[k]
        draw.vias(cell, 1, pad.left, pad.bottom, pad.right, pad.top)
        draw.rect(cell, METAL[2], lx - 0.15, pad.bottom, lx + 0.15, lead_top[net] + 0.3)
    # gate: Metal2 to the bar's left end
    draw.rect(cell, METAL[2], lead_x[0] - 0.15, gate_y0 - 0.1, polys[0].left + 0.35, gate_y0 + 0.2)
    draw.vias(cell, 1, polys[0].left, gate_y0 - 0.05, polys[0].left + 0.35, gate_y1 + 0.05, rim=(0.05, 0.035))
    # p-well: Metal2 to the tie
    draw.rect(cell, METAL[2], lead_x[1] - 0.15, tie_y0 + 0.04, active.left + 0.4, tie_y0 + 0.34)
    draw.vias(cell, 1, active.left, tie_y0 + 0.02, active.left + 0.4, tie_y1 - 0.02, rim=(0.05, 0.03))
    # N-well: Metal2 to the contact ring's lower left corner
    ring_c = ring / 2 + 0.015
    draw.rect(cell, METAL[2], lead_x[2] - 0.15, hole_y0 - ring_c - 0.15, hole_x0 - ring_c + 0.15, hole_y0 - ring_c + 0.15)
    draw.vias(cell, 1, hole_x0 - ring_c - 0.15, hole_y0 - ring_c - 0.15, hole_x0 - ring_c + 0.15, hole_y0 - ring_c + 0.15)

    # outer pads: g, vss and vdd on Metal2, and a substrate tie strip along the bottom on VSS
    outer = {}
    for net in rows:
        pad = pads[net][1]
        draw.vias(cell, 1, pad.left, pad.bottom, pad.right, pad.top)
        # M2.d: a pad of at least 0.144 um2
        pad = draw.rect(cell, METAL[2], pad.left, pad.bottom, pad.left + 0.5, pad.top)
        outer[resistors[net][0]] = pad
    width = max(cell.dbbox().right, pads[well][1].right) + 0.5
    draw.rect(cell, ACTIV, 0, 0, width, 1.0)
    draw.rect(cell, PSD, -0.03, -0.03, width + 0.03, 1.03)
    draw.rect(cell, METAL[1], 0, 0.05, width, 0.95)
    x = 0.12
    while x + 0.16 <= width - 0.12:
        draw.rect(cell, CONT, x, 0.42, x + 0.16, 0.58)
        x += 0.36
    vss_pad = outer["vss"]
    draw.rect(cell, METAL[2], vss_pad.left, 0.05, vss_pad.right, vss_pad.top)
    draw.vias(cell, 1, vss_pad.left, 0.05, vss_pad.right, 0.95)

    cell_info = {"cell": cell, "d": (x0, land["d"][0], x1, land["d"][1]), "s": (x0, land["s"][0], x1, land["s"][1]),
                 "g": outer[ports[2]], "vdd": outer["vdd"], "vss": outer["vss"], "vias": counts,
                 "strips": len(strips), "finger": finger}
    draw.cells[name] = cell_info
    return cell_info


def label_box(draw, cell, metal, name, box):
    x0, y0, x1, y1 = box if isinstance(box, tuple) else (box.left, box.bottom, box.right, box.top)
    draw.label(cell, metal, name, pya.DBox(x0, y0, x1, y1))


def draw_switch(draw, netlist):
    """One rietra_sw at the netlist's default size, as its own top cell, for the trial of the tools."""
    _, defaults, _ = netlist["rietra_sw"]
    info = switch_cell(draw, netlist, parse_value(defaults["w"]), int(parse_value(defaults["ng"])))
    top = draw.layout.create_cell("rietra_sw")
    draw.place(top, info["cell"], 0, 0)
    label_box(draw, top, 6, "d", info["d"])
    label_box(draw, top, 6, "s", info["s"])
    for net in ("g", "vdd", "vss"):
        label_box(draw, top, 2, net, info[net])
    return top


def main():
    cell_name = globals().get("cell", "rietra_core")
    out = globals().get("out", os.path.join(ROOT, "build", "gds", cell_name + ".gds"))
    netlist = read_netlist(os.path.join(ROOT, "spice", "rietra_core.spice"))
    draw = Drawer()
    if cell_name == "rietra_sw":
        top = draw_switch(draw, netlist)
    else:
        top = draw_core(draw, netlist)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    # keep only the top cell's tree, with the device cells' own names
    for other in list(draw.layout.top_cells()):
        if other.cell_index() != top.cell_index():
            other.delete()
    draw.layout.write(out)
    print(f"wrote {out}: {top.name}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")


if __name__ == "__main__" or "cell" in globals():
    try:
        main()
    except Exception as error:
        print(f"layout: {error}", file=sys.stderr)
        raise SystemExit(1)

"""Draw rietra_drv from spice/rietra_drv.spice with the kit's device cells, on the floorplan below.

Run as: klayout -zz -r layout/drv.py -rd out=build/gds/rietra_drv.gds

One row of slices stands side by side: a bit slice for each bit (its glitch-safe delay and its two gate-line
inverters) and a trim slice for each trim line (two inverters), in the order of rietra_core's gate-line inputs.
The delay's precharge PMOS shares the VDD column and the gate contact of the second inverter's PMOS, on its left.
From the bottom edge up every slice has the VDD rail with its N-well tie, the PMOS row, a gap that carries the
gate contacts and the Metal2 tracks, the NMOS row, and the VSS rail with its substrate tie; a bit slice has its
MOS gate capacitor over that. Each gate's PMOS stands under its NMOS on one poly line; a NAND2's two devices of
each type share their middle diffusion. The bits' rppd lie in rows over the capacitors, a pair of rows for each
bit, from its dr and dly lines across the next slices (to the left where the block has room there). Inputs enter
on Metal3 at the bottom edge, the gate lines leave on Metal3 at the top edge, and VDD and VSS run on Metal4 over
their rails.
"""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from cells import ACTIV, CONT, GATPOLY, METAL, PSD, VIA, Drawer, evaluate, read_netlist, snap, um  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NWELL = (31, 0)

# Floorplan, um: y from the bottom edge, x from each slice's left side
VDD_RAIL = (0.3, 1.3)           # Metal1 and Metal2, over the N-well tie
NTAP = (0.45, 1.15)
P_BOT = 2.0                     # bottom of the PMOS row
GAP = 3.05                      # PMOS row to NMOS row: gate contacts, four track levels, the NAND's output jog
CONTACT = 0.33                  # gate contacts above the PMOS row: 0.2 um of Metal1 to its strips (M1.b)
LEVELS = {"a": 0.8, "b": 1.3, "c": 1.8, "d": 2.3}   # Metal2 track levels above the PMOS row
JOG = 2.75                      # a NAND2's output joins its PMOS and NMOS drains on Metal1 here
RAIL_CLEAR = 0.55               # NMOS row to the VSS rail
RAIL = 1.0
TIE_IN = 0.15                   # a tie's Activ inside its rail
CAP_CLEAR = 1.6                 # VSS rail to the capacitor's Activ
TOP_CLEAR = 0.6                 # resistors to the top edge
WIDE = 2.0                      # Metal4 supply rails

# slice pitch: gates one after another, the bit slice's two resistors over its second and third gates
INV_SITE, NAND_SITE = 1.6, 2.2
FIRST = 0.6                     # first gate's Activ from the slice's left side
RES_PITCH = 1.1                 # from dr's line to dly's: their Metal2 pads 0.54 um apart
ROW_SPACE = 0.5                 # between the resistors' outlines (EXTBlock), and from the capacitor's poly
SLICE_END = 0.8
GS_X = 0.5                      # the GS pin's Metal3, left of the first slice
SLICE_X0 = 1.2

TRACK = 0.26                    # Metal1 stub and Metal2 track: Via1 with 0.035 um either side
VIA_SIDE = 0.19
PAD_LONG = 0.56                 # a lone Metal2 pad under a Via2: 0.146 um2 (Mn.d)
PIN = 0.5                       # pin boxes at the edges


class Drawing(RuntimeError):
    """The netlist no longer fits the floorplan."""


# Netlist

def sizes(params):
    return {key: evaluate(text, {}) for key, text in params.items()}


def gate_devices(netlist, name):
    """The PMOS and NMOS of a gate subcircuit with their sizes, all at one length and one finger each."""
    ports, _, parts = netlist[name]
    devices = [(inst, nets, model, sizes(params)) for inst, nets, model, params in parts]
    for inst, nets, model, size in devices:
        if model not in ("sg13_lv_pmos", "sg13_lv_nmos") or int(size.get("ng", 1)) != 1:
            raise Drawing(f"{name}/{inst}: only single-finger sg13_lv_pmos and sg13_lv_nmos are drawn in a gate")
    return ports, devices


def read_drv(path):
    """rietra_drv's slices in the core's order of gate-line inputs, with every device size."""
    netlist = read_netlist(path)
    inv_ports, inv = gate_devices(netlist, "rietra_inv")
    nand_ports, nand = gate_devices(netlist, "rietra_nand2")
    if inv_ports[:2] != ["a", "y"] or nand_ports[:3] != ["a", "b", "y"]:
        raise Drawing("rietra_inv (a y vdd vss) and rietra_nand2 (a b y vdd vss) changed their ports")
    pick = lambda devices, model: [d for d in devices if d[2] == model]
    if len(pick(inv, "sg13_lv_pmos")) != 1 or len(pick(inv, "sg13_lv_nmos")) != 1:
        raise Drawing("rietra_inv is one PMOS and one NMOS")
    np_, nn = pick(nand, "sg13_lv_pmos"), pick(nand, "sg13_lv_nmos")
    if len(np_) != 2 or len(nn) != 2 or len({(d[3]["w"], d[3]["l"]) for d in np_}) != 1 \
            or len({(d[3]["w"], d[3]["l"]) for d in nn}) != 1:
        raise Drawing("rietra_nand2 is two equal PMOS in parallel and two equal NMOS in series")
    # the NMOS stack: y -[a]- m -[b]- vss
    na = next(d for d in nn if d[1][1] == "a")
    nb = next(d for d in nn if d[1][1] == "b")
    if na[1][0] != "y" or nb[1][2] != "vss" or na[1][2] != nb[1][0]:
        raise Drawing("rietra_nand2's NMOS stack is not y, a, m, b, vss")
    sized = {"inv": {"p": pick(inv, "sg13_lv_pmos")[0][3], "n": pick(inv, "sg13_lv_nmos")[0][3]},
             "nand": {"p": np_[0][3], "n": nn[0][3]}}
    if len({s["l"] for g in sized.values() for s in g.values()}) != 1:
        raise Drawing("every gate device at one length, so that the poly lines of a gate stand in line")
    length = sized["inv"]["p"]["l"]

    # the glitch-safe delay: two inverters, two rppd in series, the MOS capacitor, the precharge PMOS, two NAND2
    ports, _, parts = netlist["rietra_gsd"]
    d, y, gs = ports[:3]
    by = {}
    for inst, nets, model, params in parts:
        by.setdefault(model, []).append((inst, nets, sizes(params)))
    try:
        g1 = next(p for p in by["rietra_inv"] if p[1][0] == d)
        g2 = next(p for p in by["rietra_inv"] if p[1][0] == g1[1][1])
        ra = next(p for p in by["rppd"] if g2[1][1] in p[1][:2])
        rm = ra[1][1] if ra[1][0] == g2[1][1] else ra[1][0]
        rb = next(p for p in by["rppd"] if p is not ra and rm in p[1][:2])
        dly = rb[1][1] if rb[1][0] == rm else rb[1][0]
        cap = next(p for p in by["sg13_lv_nmos"] if p[1][1] == dly)
        pre = next(p for p in by["sg13_lv_pmos"] if dly in (p[1][0], p[1][2]))
        g3 = next(p for p in by["rietra_nand2"] if gs in p[1][:2] and dly in p[1][:2])
        g4 = next(p for p in by["rietra_nand2"] if p[1][2] == y)
    except (KeyError, StopIteration):
        raise Drawing("rietra_gsd is no longer two inverters, two rppd in series, a MOS capacitor, a precharge "
                      "PMOS and two NAND2")
    if sorted(g4[1][:2]) != sorted([g1[1][1], g3[1][2]]) or set(cap[1][0::2]) != {"vss"} or \
            ra[1][2] != "vss" or rb[1][2] != "vss" or len(parts) != 8:
        raise Drawing("rietra_gsd's gates are not wired as d, db, dr, RC, dly, NAND2 with gs, NAND2 with db")
    # the precharge: VDD to dly, gate on db, body on VDD, one finger at the gates' length
    if pre[1][1] != g1[1][1] or pre[1][3] != "vdd" or sorted(pre[1][0::2]) != sorted([dly, "vdd"]):
        raise Drawing("rietra_gsd's precharge PMOS is not VDD to dly with its gate on db")
    if int(pre[2].get("ng", 1)) != 1:
        raise Drawing("rietra_gsd's precharge PMOS is drawn as one finger")
    if abs(pre[2]["l"] - length) > 1e-12 or abs(pre[2]["w"] - sized["inv"]["p"]["w"]) > 1e-12:
        raise Drawing("rietra_gsd's precharge PMOS shares the second inverter's diffusion, at its PMOS size")
    gsd = {"res": [ra[2], rb[2]], "cap": cap[2], "pre": pre[2],
           # NAND2 inputs: which of the slice's nets enters a and which b
           "g3": dict(zip("ab", [{gs: "gs", dly: "dly"}[n] for n in g3[1][:2]])),
           "g4": dict(zip("ab", [{g1[1][1]: "db", g3[1][2]: "na"}[n] for n in g4[1][:2]]))}

    # the top: a bit is the delay and two inverters, a trim line two inverters
    ports, _, parts = netlist["rietra_drv"]
    invs = [(inst, nets) for inst, nets, model, _ in parts if model == "rietra_inv"]
    bits, taken = [], set()
    for inst, nets, model, _ in parts:
        if model == "rietra_gsd":
            series = next((i, n) for i, n in invs if n[0] == nets[1])
            shunt = next((i, n) for i, n in invs if n[0] == series[1][1])
            taken |= {series[0], shunt[0]}
            bits.append({"kind": "bit", "input": nets[0], "gs": nets[2], "outputs": [series[1][1], shunt[1][1]]})
    trims = []
    for inst, nets in invs:
        if inst not in taken and not any(n[1] == nets[0] for i, n in invs):
            second = next((i, n) for i, n in invs if n[0] == nets[1])
            taken |= {inst, second[0]}
            trims.append({"kind": "trim", "input": nets[0], "outputs": [second[1][1]]})
    if len(taken) != len(invs) or len(invs) + len(bits) != len(parts):
        raise Drawing("rietra_drv is bits of the delay and two inverters, and trim lines of two inverters")
    if len(bits) + len(trims) == 0 or len({b["gs"] for b in bits}) > 1:
        raise Drawing("rietra_drv: bits share one gs pin")

    # the core's gate-line inputs in its port order
    core = read_netlist(os.path.join(os.path.dirname(path), "rietra_core.spice"))
    order = [p for p in core["rietra_core"][0] if any(p in s["outputs"] for s in bits + trims)]
    slices = sorted(bits + trims, key=lambda s: order.index(s["outputs"][0]))
    flat = [o for s in slices for o in s["outputs"]]
    if flat != order:
        raise Drawing(f"rietra_drv's outputs {flat} can't follow rietra_core's order {order}")
    return {"ports": ports, "slices": slices, "gates": sized, "gsd": gsd, "gs": bits[0]["gs"] if bits else None}


# Drawing

class Driver:
    def __init__(self, drv):
        self.drv = drv
        self.draw = Drawer()
        self.top = self.draw.layout.create_cell("rietra_drv")
        self.devices = {}
        gates = drv["gates"]
        self.wp = max(g["p"]["w"] for g in gates.values()) * 1e6
        self.wn = max(g["n"]["w"] for g in gates.values()) * 1e6
        self.p_top = P_BOT + self.wp
        self.n_bot = self.p_top + GAP
        self.vss_rail = (snap(self.n_bot + self.wn + RAIL_CLEAR), snap(self.n_bot + self.wn + RAIL_CLEAR + RAIL))
        self.m3 = []            # Metal3 verticals (x, y0, y1), kept clear of the supply stacks
        self.pins = []

    def rect(self, layer, x0, y0, x1, y1):
        return self.draw.rect(self.top, layer, x0, y0, x1, y1)

    def level(self, name):
        return self.p_top + LEVELS[name]

    def device(self, model, size):
        key = (model, size["w"], size["l"])
        if key not in self.devices:
            cell = self.draw.pcell("pmos" if model == "p" else "nmos", w=um(size["w"]), l=um(size["l"]), ng="1")
            active = self.draw.shapes(cell, ACTIV)[-1]
            strips = self.draw.shapes(cell, METAL[1])
            poly = self.draw.shapes(cell, GATPOLY)[0]
            self.devices[key] = {"cell": cell, "active": active, "cols": [s.center().x - active.left for s in strips],
                                 "poly": (poly.left - active.left, poly.right - active.left)}
        return self.devices[key]

    # wiring

    def via1(self, x, y):
        h = TRACK / 2
        self.rect(VIA[1], x - VIA_SIDE / 2, y - VIA_SIDE / 2, x + VIA_SIDE / 2, y + VIA_SIDE / 2)
        self.rect(METAL[1], x - h, y - VIA_SIDE / 2 - 0.05, x + h, y + VIA_SIDE / 2 + 0.05)
        self.rect(METAL[2], x - VIA_SIDE / 2 - 0.05, y - h, x + VIA_SIDE / 2 + 0.05, y + h)

    def via2(self, x, y, lone=False):
        """Via2 with its Metal2 pad (as long as Mn.d needs where no track runs) and Metal3 pad."""
        h = TRACK / 2
        self.rect(VIA[2], x - VIA_SIDE / 2, y - VIA_SIDE / 2, x + VIA_SIDE / 2, y + VIA_SIDE / 2)
        long = PAD_LONG / 2 if lone else VIA_SIDE / 2 + 0.05
        self.rect(METAL[2], x - long, y - h, x + long, y + h)
        self.rect(METAL[3], x - h, y - VIA_SIDE / 2 - 0.05, x + h, y + VIA_SIDE / 2 + 0.05)

    def track(self, level, x0, x1):
        h = TRACK / 2
        self.rect(METAL[2], min(x0, x1) - VIA_SIDE / 2 - 0.05, level - h, max(x0, x1) + VIA_SIDE / 2 + 0.05, level + h)

    def metal3(self, x, y0, y1):
        h = TRACK / 2
        self.rect(METAL[3], x - h, min(y0, y1), x + h, max(y0, y1))
        self.m3.append((x, min(y0, y1), max(y0, y1)))

    def pin(self, metal, name, box):
        self.draw.label(self.top, metal, name, pya.DBox(*box))
        self.pins.append((name, metal, pya.DBox(*box)))

    # gates

    def gate(self, kind, x0):
        """One inverter or NAND2 with its Activ's left side at x0: its PMOS under its NMOS, the rails' columns
        run to their rails and the gate lines through the gap. Returns the columns' x and the output's
        Metal1 in the gap."""
        size = self.drv["gates"][kind]
        p, n = self.device("p", size["p"]), self.device("n", size["n"])
        if abs(p["cols"][0] - n["cols"][0]) > 1e-6 or abs(p["poly"][0] - n["poly"][0]) > 1e-6:
            raise Drawing(f"{kind}: PMOS and NMOS cells of different column positions")
        step = p["cols"][1] - p["cols"][0]
        copies = 2 if kind == "nand" else 1
        for k in range(copies):
            for dev, y in ((p, P_BOT), (n, self.n_bot)):
                self.draw.place(self.top, dev["cell"], x0 + k * step - dev["active"].left, y - dev["active"].bottom)
        cols = [x0 + p["cols"][0] + k * step for k in range(copies + 1)]
        polys = [(x0 + p["poly"][0] + k * step, x0 + p["poly"][1] + k * step) for k in range(copies)]
        wn = size["n"]["w"] * 1e6
        n_top = self.n_bot + wn
        half = 0.08
        # rails' columns: PMOS c0 (and a NAND's c2) to VDD, NMOS c0 to VSS
        vdd_cols = [cols[0]] + ([cols[2]] if kind == "nand" else [])
        for x in vdd_cols:
            self.rect(METAL[1], x - half, VDD_RAIL[1] - 0.01, x + half, P_BOT + 0.01)
        self.rect(METAL[1], cols[0] - half, n_top - 0.01, cols[0] + half, self.vss_rail[0] + 0.01)
        # gate lines through the gap
        for a, b in polys:
            self.rect(GATPOLY, a, self.p_top, b, self.n_bot)
        # the output: an inverter's drains face each other on c1; a NAND2's PMOS drain (c1) meets its NMOS drain
        # (c2) on a jog near the NMOS row
        if kind == "inv":
            self.rect(METAL[1], cols[1] - half, self.p_top - 0.01, cols[1] + half, self.n_bot + 0.01)
        else:
            jog = self.p_top + JOG
            self.rect(METAL[1], cols[1] - half, self.p_top - 0.01, cols[1] + half, jog + half)
            self.rect(METAL[1], cols[1] - half, jog - half, cols[2] + half, jog + half)
            self.rect(METAL[1], cols[2] - half, jog - half, cols[2] + half, self.n_bot + 0.01)
        return cols, polys

    def precharge(self, g2x, c2, db_x):
        """The precharge PMOS on the second inverter's left, sharing its PMOS's VDD column: its drain (dly) at c0
        runs up into the gap, and its gate line up to the inverter's gate contact. Returns the columns' x and the
        gate line."""
        p = self.device("p", self.drv["gsd"]["pre"])
        step = p["cols"][1] - p["cols"][0]
        x0 = g2x - step
        if x0 - (db_x + p["active"].width() - p["cols"][1]) < 0.21:
            raise Drawing("the precharge PMOS comes within 0.21 um of the first inverter's Activ (Act.b)")
        self.draw.place(self.top, p["cell"], x0 - p["active"].left, P_BOT - p["active"].bottom)
        cols = [x0 + c for c in p["cols"]]
        if abs(cols[1] - c2[0]) > 1e-6:
            raise Drawing("the precharge PMOS misses the second inverter's VDD column")
        poly = (x0 + p["poly"][0], x0 + p["poly"][1])
        self.rect(GATPOLY, poly[0], self.p_top, poly[1], self.p_top + CONTACT)
        self.rect(METAL[1], cols[0] - 0.08, self.p_top - 0.01, cols[0] + 0.08, self.level("d"))
        return cols, poly

    def gate_contact(self, x, poly, level):
        """A contact on the gate line at column x beside it, and a Metal1 stub up to a Via1 at the level."""
        y = self.p_top + CONTACT
        self.rect(GATPOLY, min(x - 0.15, poly[0]), y - 0.15, max(x + 0.15, poly[1]), y + 0.15)
        self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.rect(METAL[1], x - TRACK / 2, y - 0.13, x + TRACK / 2, self.level(level))
        self.via1(x, self.level(level))

    # slices

    def bit(self, x, s, k):
        """A bit slice at x: inv (d to db) and inv (db to dr) with the precharge PMOS (db, VDD to dly) on the
        second one's left, NAND2 (gs, dly to na), NAND2 (db, na to the delayed bit), and the two gate-line
        inverters; the resistors stand over dr's and dly's columns."""
        g1x = x + FIRST
        g2x = g1x + INV_SITE
        c1, p1 = self.gate("inv", g1x)
        c2, p2 = self.gate("inv", g2x)
        cp, pp = self.precharge(g2x, c2, c1[1])
        # the third gate's c0 (dly) stands RES_PITCH right of the second's c1 (dr)
        nand = self.device("p", self.drv["gates"]["nand"]["p"])
        g3x = c2[1] + RES_PITCH - nand["cols"][0]
        c3, p3 = self.gate("nand", g3x)
        c4, p4 = self.gate("nand", g3x + NAND_SITE)
        c5, p5 = self.gate("inv", g3x + 2 * NAND_SITE)
        c6, p6 = self.gate("inv", g3x + 2 * NAND_SITE + INV_SITE)
        lv = self.level
        # gate contacts: an inverter's and a NAND2's b at c0, a NAND2's a at c2
        self.gate_contact(c1[0], p1[0], "c")                # d
        self.gate_contact(c2[0], (pp[0], p2[0][1]), "b")    # db, into the precharge too
        # each NAND2 input's track level and where it enters
        levels = {"gs": "a", "db": "b", "dly": "c", "na": "d"}
        at = {}
        for cols, polys, which in ((c3, p3, "g3"), (c4, p4, "g4")):
            for pin, col, poly in (("b", cols[0], polys[0]), ("a", cols[2], polys[1])):
                net = self.drv["gsd"][which][pin]
                self.gate_contact(col, poly, levels[net])
                at[net] = col
        if at["dly"] != c3[0]:
            raise Drawing("dly must enter the first NAND2 at b, under its resistor")
        dly_x, gs_x, db_end, na_end = at["dly"], at["gs"], at["db"], at["na"]
        self.gate_contact(c5[0], p5[0], "c")                # the delayed bit
        self.gate_contact(c6[0], p6[0], "d")                # gs line into the shunt inverter
        # outputs onto their tracks
        self.via1(c1[1], lv("b"))
        self.track(lv("b"), c1[1], max(db_end, c2[0]))      # db
        self.via1(c2[1], lv("c"))                           # dr, up to its resistor
        self.via2(c2[1], lv("c"), lone=True)
        self.via2(dly_x, lv("c"), lone=True)                # dly, down from its resistor
        self.via1(cp[0], lv("d"))
        self.track(lv("d"), cp[0], dly_x)                   # dly from the precharge, over dr's column
        self.via2(dly_x, lv("d"))
        self.via1(c3[1], lv("d"))
        self.track(lv("d"), c3[1], na_end)                  # na
        self.via1(c4[1], lv("c"))
        self.track(lv("c"), c4[1], c5[0])                   # the delayed bit
        self.via1(c5[1], lv("d"))
        self.track(lv("d"), c5[1], c6[0])                   # gs line
        self.via2(c5[1], lv("d"))
        self.via1(c6[1], lv("c"))                           # gp line
        self.via2(c6[1], lv("c"), lone=True)
        # input d on Metal3 from the bottom edge
        self.via2(c1[0], lv("c"), lone=True)
        self.metal3(c1[0], 0.0, lv("c") + 0.145)
        self.pin(3, s["input"], (c1[0] - TRACK / 2, 0.0, c1[0] + TRACK / 2, PIN))

        # capacitor over the first gates, its gate contacts under its Activ on dly's line
        rc = self.rc
        cap_x = x + FIRST
        self.draw.place(self.top, rc["cap"], cap_x - rc["cap_act"].left, rc["cap_y"] - rc["cap_act"].bottom)
        shift = cap_x - rc["cap_act"].left
        for col in rc["cap_cols"]:
            self.rect(METAL[1], col.left + shift, self.vss_rail[1] - 0.01, col.right + shift, rc["cap_y"] + 0.01)
        pl, pr = rc["cap_poly"].left + shift, rc["cap_poly"].right + shift
        contact_y = rc["contact_y"]
        self.rect(GATPOLY, pl, contact_y - 0.15, pr, rc["cap_y"])
        gx0, gx1 = pl + 0.5, pr - 0.5
        if not gx0 + 0.3 <= dly_x <= gx1 - 0.3:
            raise Drawing("dly's line misses the capacitor's gate contacts")
        cx = gx0
        while cx + 0.16 <= gx1 - 0.1:
            self.rect(CONT, cx + 0.05, contact_y - 0.08, cx + 0.21, contact_y + 0.08)
            cx += 0.36
        self.rect(METAL[1], gx0, contact_y - 0.13, gx1, contact_y + 0.13)
        self.via1(dly_x, contact_y)
        self.via2(dly_x, contact_y, lone=True)
        # This bit's two resistors lie in their own pair of rows over the capacitors, ra (dr to rm) under rb
        # (rm to dly), each from its line across the next slices: to the left where the block has room there.
        span = rc["span"]
        way = -1 if c2[1] - span - rc["far"] >= 0.0 else 1
        rows = []
        for cx, row in ((c2[1], 2 * k), (dly_x, 2 * k + 1)):
            y = rc["row0"] + row * rc["pitch"]
            turn, near = (pya.DTrans(3, False, 0, 0), rc["heads"][0]) if way > 0 else \
                (pya.DTrans(1, False, 0, 0), rc["heads_left"][-1])
            trans = pya.DTrans(cx - near.center().x, y - near.center().y) * turn
            self.top.insert(pya.DCellInstArray(rc["res"].cell_index(), trans))
            self.metal3(cx, lv("c") - 0.145, y + 0.145)
            self.rect(VIA[1], cx - VIA_SIDE / 2, y - VIA_SIDE / 2, cx + VIA_SIDE / 2, y + VIA_SIDE / 2)
            self.via2(cx, y, lone=True)
            rows.append((cx + way * span, y))
        # rm: from the far head that lies farther out, along the row whose resistor ends short of it
        (xa, ya), (xb, yb) = rows
        out = xb if way > 0 else xa
        half = 0.15
        self.rect(METAL[1], out - half, ya - half, out + half, yb + half)
        if way > 0:
            self.rect(METAL[1], xa - half, ya - half, xb + half, ya + half)
        else:
            self.rect(METAL[1], xa - half, yb - half, xb + half, yb + half)
        # gate lines up to the top edge
        for col, name in zip((c5[1], c6[1]), s["outputs"]):
            y0 = lv("d") if col == c5[1] else lv("c")
            self.metal3(col, y0 - 0.145, self.top_edge)
            self.pin(3, name, (col - TRACK / 2, self.top_edge - PIN, col + TRACK / 2, self.top_edge))
        cap_right = cap_x + rc["cap_act"].width()
        return {"end": max(cap_right, c6[1]) + SLICE_END, "gs": gs_x, "reach": max(xa, xb) + rc["far"],
                "free": [c1[1], c4[1] + 0.3]}

    def rc_frame(self, bits):
        """The bit slices' capacitor over the VSS rail and the resistors' rows over the capacitors."""
        (ra, rb), cap = self.drv["gsd"]["res"], self.drv["gsd"]["cap"]
        if (ra["w"], ra["l"]) != (rb["w"], rb["l"]):
            raise Drawing("the delay's two rppd are drawn in rows at one size")
        res = self.draw.pcell("rppd", w=um(ra["w"]), l=um(ra["l"]), b="0")
        turn = pya.DTrans(3, False, 0, 0)
        heads = sorted((turn * h for h in self.draw.shapes(res, METAL[1])), key=lambda h: h.left)
        heads_left = sorted((pya.DTrans(1, False, 0, 0) * h for h in self.draw.shapes(res, METAL[1])),
                            key=lambda h: h.left)
        outline = turn * res.dbbox()
        capc = self.draw.pcell("nmos", w=um(cap["w"]), l=um(cap["l"]), ng="1")
        cap_act = self.draw.shapes(capc, ACTIV)[-1]
        cap_poly = self.draw.shapes(capc, GATPOLY)[0]
        cap_y = self.vss_rail[1] + CAP_CLEAR
        cap_top = cap_y + cap_poly.top - cap_act.bottom
        # rows: each resistor's outline ROW_SPACE from the next, the first one ROW_SPACE over the capacitor
        pitch = snap(outline.height() + ROW_SPACE)
        row0 = snap(cap_top + ROW_SPACE + (heads[0].center().y - outline.bottom))
        self.rc = {"res": res, "heads": heads, "heads_left": heads_left, "cap": capc,
                   "span": heads[1].center().x - heads[0].center().x, "cap_act": cap_act, "cap_poly": cap_poly,
                   "cap_cols": self.draw.shapes(capc, METAL[1]), "cap_y": cap_y,
                   "contact_y": cap_y - 0.47,            # 0.39 um under the Activ (Cnt.e)
                   "row0": row0, "pitch": pitch, "far": outline.right - heads[1].center().x}
        last = row0 + (2 * bits - 1) * pitch + (outline.top - heads[0].center().y)
        self.top_edge = snap(max(last, cap_top) + TOP_CLEAR)

    def trim(self, x, s):
        ca, pa = self.gate("inv", x + FIRST)
        cb, pb = self.gate("inv", x + FIRST + INV_SITE)
        lv = self.level
        self.gate_contact(ca[0], pa[0], "c")
        self.gate_contact(cb[0], pb[0], "b")
        self.via1(ca[1], lv("b"))
        self.track(lv("b"), ca[1], cb[0])
        self.via1(cb[1], lv("c"))
        self.via2(cb[1], lv("c"), lone=True)
        self.via2(ca[0], lv("c"), lone=True)
        self.metal3(ca[0], 0.0, lv("c") + 0.145)
        self.pin(3, s["input"], (ca[0] - TRACK / 2, 0.0, ca[0] + TRACK / 2, PIN))
        return {"end": cb[1] + SLICE_END, "out": cb[1], "free": [ca[1] + 0.25]}

    # supplies

    def supplies(self, x0, x1, free, top_edge):
        """VDD and VSS rails on Metal1 and Metal2 over their ties, N-well over the PMOS row, and Metal4 rails
        joined to them by via stacks where no Metal3 line runs."""
        draw = self.draw
        # N-well tie and substrate tie along the rails
        self.rect(NWELL, x0, 0.0, x1, self.p_top + 0.6)
        for (y0, y1), psd in ((NTAP, False), ((self.vss_rail[0] + TIE_IN, self.vss_rail[1] - TIE_IN), True)):
            self.rect(ACTIV, x0 + 0.3, y0, x1 - 0.3, y1)
            if psd:
                self.rect(PSD, x0 + 0.27, y0 - 0.03, x1 - 0.27, y1 + 0.03)
            cx = x0 + 0.4
            while cx + 0.16 <= x1 - 0.4:
                self.rect(CONT, cx, (y0 + y1) / 2 - 0.08, cx + 0.16, (y0 + y1) / 2 + 0.08)
                cx += 0.36
        rails = {"vdd": VDD_RAIL, "vss": self.vss_rail}
        for net, (y0, y1) in rails.items():
            draw.vias(self.top, 1, x0, y0, x1, y1)
            # the VDD rail's Metal4 stays inside the bottom edge, where the input pins end
            m4 = (0.0, WIDE) if net == "vdd" else ((y0 + y1) / 2 - WIDE / 2, (y0 + y1) / 2 + WIDE / 2)
            # a 0.6 um stack 0.3 um from any Metal3 line or other stack
            stacks = []
            for x in free:
                if any(abs(x - mx) < 0.3 + 0.13 + 0.3 and my0 < y1 and my1 > y0 for mx, my0, my1 in self.m3) or \
                        any(abs(x - other) < 0.6 + 0.3 for other in stacks):
                    continue
                draw.vias(self.top, 2, x - 0.3, y0, x + 0.3, y1)
                draw.vias(self.top, 3, x - 0.3, y0, x + 0.3, y1)
                stacks.append(x)
            if not stacks:
                raise Drawing(f"no room for a via stack to the {net} rail on Metal4")
            self.rect(METAL[4], x0, m4[0], x1, m4[1])
            self.pin(4, net, (x0, m4[0], x1, m4[1]))

    def draw_all(self):
        bits = [s for s in self.drv["slices"] if s["kind"] == "bit"]
        self.rc_frame(len(bits))
        x = SLICE_X0
        free, gs_ends, outs, reach = [], [], [], 0.0
        for s in self.drv["slices"]:
            if s["kind"] == "bit":
                info = self.bit(x, s, bits.index(s))
                gs_ends.append(info["gs"])
                reach = max(reach, info["reach"])
            else:
                info = self.trim(x, s)
                outs.append((info["out"], s["outputs"][0]))
            free.extend(info["free"])
            x = info["end"]
        for col, name in outs:
            self.metal3(col, self.level("c") - 0.145, self.top_edge)
            self.pin(3, name, (col - TRACK / 2, self.top_edge - PIN, col + TRACK / 2, self.top_edge))
        if gs_ends:
            # GS: Metal3 from the bottom edge, then one Metal2 track through every bit slice
            lv = self.level("a")
            self.via2(GS_X, lv)
            self.track(lv, GS_X, max(gs_ends))
            self.metal3(GS_X, 0.0, lv + 0.145)
            self.pin(3, self.drv["gs"], (GS_X - TRACK / 2, 0.0, GS_X + TRACK / 2, PIN))
        # the rails run on under the last bits' resistor rows to the block's right edge
        self.supplies(0.0, snap(max(x, reach + SLICE_END)), free, self.top_edge)
        return self.top


def main():
    out = globals().get("out", os.path.join(ROOT, "build", "gds", "rietra_drv.gds"))
    drv = read_drv(os.path.join(ROOT, "spice", "rietra_drv.spice"))
    driver = Driver(drv)
    top = driver.draw_all()
    for other in list(driver.draw.layout.top_cells()):
        if other.cell_index() != top.cell_index():
            other.delete()
    os.makedirs(os.path.dirname(out), exist_ok=True)
    driver.draw.layout.write(out)
    box = top.dbbox()
    print(f"wrote {out}: rietra_drv, {box.width():.2f} x {box.height():.2f} um "
          f"({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f})")
    for name, metal, pin in driver.pins:
        print(f"  pin {name:5s} Metal{metal}  x {pin.left:7.3f} to {pin.right:7.3f}  y {pin.bottom:7.3f} to {pin.top:7.3f}")


if __name__ == "__main__" or "out" in globals():
    try:
        main()
    except Exception as error:
        print(f"layout: {error}", file=sys.stderr)
        raise SystemExit(1)

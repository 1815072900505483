"""Draw rietra_core (or one rietra_sw) from the netlist in spice/, with the kit's device cells of layout/cells.py,
on the floorplan in the table below.

Run as: klayout -zz -r layout/core.py -rd cell=rietra_core -rd out=build/gds/rietra_core.gds
(-rd labelled=PATH also writes a copy with every net named and the path's pieces beside it, for
layout/extract.py; -rd cell=rietra_sw draws one switch at its default size.)

Sections stand side by side in path order, each from its origin. In each, the series devices (those on the
section's input or output, and the bridge's replica chain) stand in an upper row, upside down over the path row,
and the shunt devices in a lower row. The path row carries each section's input, its bypass's inner net where
the bypass is a stack, and its output. Between the rows runs one channel of TopMetal2 tracks, one net a track,
in the order that the table gives from the path row down: the upper row's inner nets, then the net that both
rows reach (the tee's centre c), then the lower row's nets; the nets of the series arms run on wider tracks.
Every TopMetal1 column runs straight from its device to its net's track, and no column crosses another: the
upper row's columns end above the lower row's tracks, and the centre's track is the lowest that the upper row
reaches and the highest that the lower row reaches. A series arm's nets that the table straps (a tee's centre
between R1 and its replica, a bridge's chain net between two replicas) stay in the upper row instead: each of
their terminals lands at the row's far side (a replica whose drain is strapped is drawn the other way round),
and a TopMetal2 bar joins the landings over the row, PATH_SPACE above the path row; only the first terminal
drops to the net's track, where the shunt branch reaches it. Control
lines and supplies run on Metal4 tracks below the lower row and above the upper one, reached by Metal3 drops, and
leave on Metal3 pins at the bottom edge. The port inductors stand beyond the core's edges.
"""

import json
import math
import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from cells import (CONTROL, ESTIMATES, GRID, IND_GAP, INDUCTOR, LEAVES, METAL, SHEET, STUB, TM1_SPACE,  # noqa: E402
                   VIA_OHM, COIL_APART, Drawer, use_metal, check_markers, draw_inductor, draw_switch, evaluate, flatten,
                   inductor_cell, label_box, leaf_cell, read_netlist, row_order, snap, terminal_ohms)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Floorplan, um: x from the core's left edge, y from the top of the lower row.
#
# section: origin x of both rows; the channel's tracks from the path row down (nets of the section's subcircuit;
# two nets on one track when their spans lie apart); the nets that carry an attenuating state's series current
# through the channel, on wide tracks with wide columns from the upper row; and the series arm's nets strapped
# on TopMetal2 in the upper row itself, over the landings at the row's far side (a strapped net that other
# devices reach drops to its track from its first terminal only, on a narrow column)
SECTIONS = {
    "xa05": (42.0, ["c", "m", "xst/mid", "vss"], [], ["c"]),
    "xa8": (273.0, ["xbyp/mid", "b", "rep_2", "c", "m", "l0", "l1", "l2", "xst/mid", "vss"],
            ["b", "rep_2", "c"], ["rep_1"]),
    "xa2": (496.0, ["c", "m", "xst/mid", "vss"], [], ["c"]),
    "xa4": (603.0, ["b", "c", "m", "l0", "l1", "l2", "xst/mid", "vss"], ["b", "c"], ["rep_1"]),
    "xa1": (797.0, ["c", "m", "xst/mid", "vss"], [], ["c"]),
}
CORE_WIDTH = 959.0
PATH_Y = 60.0                   # bottom of the path row, 10 um of TopMetal2
CHANNEL_FLOOR = 1.0             # lowest track's bottom: nearer, a column meets a landing closer than TM1.b
# control tracks, Metal4 1 um wide: the top one below the lower row and the bottom one above the upper row, in
# the order of rietra_core's ports, 3 um apart; Metal3 pins at the left edge, 2 um apart
CONTROL_BELOW = -56.0
CONTROL_ABOVE = 124.0
CONTROL_PITCH = 3.0
PIN_X, PIN_PITCH = 1.0, 2.0

# instances of a section that stand in the upper row, by name without their unit or chain number
UPPER = ("xbyp", "xr1", "xr3a", "xr3b", "xrep")

TRACK = 2.0                             # TopMetal2 at its minimum width (TM2.a): one TopVia2 fits
ARM_TRACK = 4.8                         # two rows of TopVia2, and under TM2.bR's 5 um of a wide line
PATH_TRACK, PATH_SPACE = 10.0, 5.0      # the path row: wider, 5 um from the others (TM2.bR)
STRAP_MIN = 1.9                         # a strap's height: one TopVia2 in 0.5 um of both metals
TM2_SPACE = 2.0                         # TM2.b
COLUMN_MAX = 28.0                       # TopMetal1 under 30 um wide needs no slits (Slt.c)
INNER_COLUMN = STUB                     # widest column off the path
ARM_COLUMN = 8.0                        # widest column of a series arm: 0.3 ohm over 60 um with its TopVia2
DEVICE_GAP, PASSIVE_GAP, SECTION_GAP = 4.0, 2.0, 6.0
CONTROL_CLEAR = 2.0                     # from a row's devices to the nearest control track

# RF path metal, which our extraction carries where it is drawn (the plan, Margin on the drawn core)
PATH_BUDGET_OHM = 2.0


class Floorplan(RuntimeError):
    """The devices drawn from spice/ no longer fit the table."""


def kind(name):
    """An instance's name within its section, without its unit or chain number: xr1_3 -> xr1, xrep2 -> xrep."""
    head = re.sub(r"_\d+$", "", name.split("/")[1])
    return re.sub(r"^xrep\d+$", "xrep", head)


def split_rows(section):
    """Upper row: input side, the replica chain, the bypass, output side; lower row: the rest, with each set of
    equal unit resistors as one common-centroid block."""
    ends = (section["in"], section["out"])
    upper = [d for d in section["devices"] if kind(d[0]) in UPPER]
    lower = [d for d in section["devices"] if d not in upper]
    stray = [d[0] for d in lower if set(d[3][:2]) & set(ends)]
    if stray:
        raise Floorplan(f"{', '.join(stray)} on the path but not in the upper row: add its name to UPPER")
    side = lambda d: (section["out"] in d[3][:2]) - (section["in"] in d[3][:2])
    bypass = lambda d: kind(d[0]) == "xbyp"
    ins = row_order([d for d in upper if side(d) == -1 and not bypass(d)])
    chain = [d for d in upper if side(d) == 0 and not bypass(d)]
    outs = row_order([d for d in upper if side(d) == 1 and not bypass(d)])
    # the bypass's switches side by side, its own resistors outside them, so that the path row carries its
    # inner nets too
    switch = lambda d: d[1] == "rietra_sw"
    through = [d for d in upper if bypass(d) and side(d) == -1 and not switch(d)]
    through += [d for d in upper if bypass(d) and side(d) == -1 and switch(d)]
    through += [d for d in upper if bypass(d) and side(d) == 0]
    through += [d for d in upper if bypass(d) and side(d) == 1 and switch(d)]
    through += [d for d in upper if bypass(d) and side(d) == 1 and not switch(d)]
    # the path row's nets in order: the input, the bypass's inner nets, the output
    net, section["chain"] = section["in"], [section["in"]]
    steps = [d for d in through if switch(d)]
    while net != section["out"]:
        step = next((d for d in steps if net in d[3][:2] and d[3][0 if d[3][1] == net else 1] not in
                     section["chain"]), None)
        if step is None:
            raise Floorplan(f"{section['name']}: no path of bypass switches from {section['in']} to {section['out']}")
        net = step[3][1] if step[3][0] == net else step[3][0]
        section["chain"].append(net)
    # the bypass's own nets carry the reference state's current: their columns stay as wide as the device
    section["path_nets"] = set(section["chain"])
    return ins + chain + through + outs, row_order(lower)


def draw_core(draw, netlist):
    cell = draw.layout.create_cell("rietra_core")
    ports, _, parts = netlist["rietra_core"]
    rf_ports = ports[:2]
    control_nets = [net for net in ports if net not in rf_ports]
    sections, loose, coils = [], [], {}
    for instance, nets, model, params in parts:
        if model in ESTIMATES:
            continue
        sizes = {k: evaluate(v, {}) for k, v in params.items()}
        if model in LEAVES:
            loose.append((instance, model, sizes, nets))
        elif model == INDUCTOR:
            coils[instance] = (nets, sizes)
        else:
            devices = flatten(netlist, model, nets, {}, instance + "/", [])
            sections.append({"name": instance, "in": nets[0], "out": nets[1], "devices": devices})
    if [s["name"] for s in sections] != list(SECTIONS):
        raise Floorplan(f"the netlist's sections {[s['name'] for s in sections]} are not the table's {list(SECTIONS)}")

    # an inductor at each end, its bleed resistor on its port
    ends = {"left": sections[0]["in"], "right": sections[-1]["out"]}
    sides = {}
    for instance, (nets, sizes) in coils.items():
        side = next((s for s, net in ends.items() if net in nets[:2]), None)
        outer = [net for net in nets[:2] if net != ends.get(side)]
        if side is None or side in sides or len(outer) != 1 or outer[0] not in rf_ports or nets[2] != "vss":
            raise RuntimeError(f"{instance}: an inductor runs from a port to the path's end, one at each end, "
                               f"its substrate on vss")
        sides[side] = {"name": instance, "nets": {"la": nets[0], "lb": nets[1]}, "sizes": sizes,
                       "inner": "la" if nets[0] == ends[side] else "lb", "outer": outer[0],
                       "bleeds": [d for d in loose if outer[0] in d[3][:2]]}
    stray = [d[0] for d in loose if not any(d in coil["bleeds"] for coil in sides.values())]
    if stray:
        raise RuntimeError(f"{', '.join(stray)}: a device of the core outside the sections is a port's bleed")

    upper_y = PATH_Y + PATH_TRACK - 1.0     # the upper row reaches 1 um over the path row
    top_track = PATH_Y - PATH_SPACE - TRACK
    placed, terms, pads, boxes, flipped = [], [], [], {"upper": [], "lower": []}, set()
    for k, section in enumerate(sections):
        origin, tracks, arms, straps = SECTIONS[section["name"]]
        section["straps"] = {f"{section['name']}/{net}": [] for net in straps}
        # each net's track, bottom and width, from the lower row up, so that the lower row's many columns
        # stay short
        section["tracks"], section["arms"] = {}, {f"{section['name']}/{net}" for net in arms}
        y = CHANNEL_FLOOR
        for entry in reversed(tracks):
            width = ARM_TRACK if any(net in arms for net in entry.split()) else TRACK
            for net in entry.split():
                section["tracks"]["vss" if net == "vss" else f"{section['name']}/{net}"] = (y, width)
            y += width + TM2_SPACE
        if y - TM2_SPACE > top_track + TRACK + 1e-6:
            raise Floorplan(f"{section['name']}: its tracks reach {y - TM2_SPACE:.2f} um, closer than "
                            f"{PATH_SPACE:g} um to the path row at PATH_Y = {PATH_Y:g}")
        section["rows"] = {}
        for row, devices in zip(("upper", "lower"), split_rows(section)):
            cursor, previous = origin, None
            for name, model, sizes, nets in devices:
                if model == "units":
                    # nets that no other device of the section reaches need no column
                    others = {net for d in section["devices"] if d not in sizes["members"] for net in d[3][:2]}
                    sizes["inside"] = {net for net in nets if net not in others
                                       and net not in (section["in"], section["out"])}
                # the upper row's switches carry a state's series current; a switch whose drain is strapped
                # is drawn the other way round, so that the strapped net lands at the row's far side
                flip = row == "upper" and model == "rietra_sw" and nets[0] in section["straps"]
                if flip:
                    flipped.add(name)
                info, rf, control = leaf_cell(draw, netlist, model, sizes, nets, name, series=row == "upper",
                                              flip=flip)
                keys = list(info["rf"]) if model in ("rietra_sw", "rppd") else [None] * len(rf)
                box = info["cell"].dbbox()
                # passive cells need only TopMetal1's space between them; isolboxes keep 4 um (NBL.c)
                if previous is not None and "rietra_sw" not in (previous, model):
                    cursor -= DEVICE_GAP - PASSIVE_GAP
                if row == "upper":
                    trans = draw.place_mirrored(cell, info["cell"], cursor - box.left, upper_y + box.top)
                else:
                    trans = draw.place(cell, info["cell"], cursor - box.left, -box.top)
                boxes[row].append(trans * box)
                placed.append((name, model, sizes, nets, row, info))
                for net, point in info.get("inner", {}).items():
                    draw.labels.append((2, f"{name}/{net}", trans * point))
                for metal, net, point in info.get("labels", []):
                    draw.labels.append((metal, net, trans * point))
                for key, (net, (c0, c1, y)) in zip(keys, rf):
                    a, b = trans * pya.DPoint(c0, y), trans * pya.DPoint(c1, y)
                    if row == "upper" and net in section["straps"]:
                        if key is None:
                            raise Floorplan(f"{name}: only a switch's or a resistor's terminal is strapped")
                        section["straps"][net].append((name, key, trans * info["landings"][key]))
                        # the first terminal drops to the net's track, where other devices reach the net
                        if len(section["straps"][net]) > 1 or net not in section["tracks"]:
                            continue
                    # the bypass's switches reach the path row, and a channel track as well where the table
                    # gives one; the other devices reach the path row on the section's ends only
                    targets = [(PATH_Y, PATH_TRACK)] if net in (section["in"], section["out"]) or \
                        (net in section["chain"] and kind(name) == "xbyp" and model == "rietra_sw") else []
                    if net in section["tracks"] and net not in (section["in"], section["out"]):
                        targets.append(section["tracks"][net])
                    if not targets:
                        raise Floorplan(f"{name}: net {net} has no track of {section['name']} in the table")
                    terms.append((section, net, min(a.x, b.x), max(a.x, b.x), a.y, name, row, targets))
                for net, pad in control:
                    if net not in control_nets:
                        raise RuntimeError(f"{name}: control net {net} is no port of rietra_core")
                    pads.append((net, trans * pad, row == "upper"))
                cursor += box.width() + DEVICE_GAP
                previous = model
            section["rows"][row] = (origin, cursor - DEVICE_GAP)
        section["end"] = max(end for _, end in section["rows"].values())
        # the VSS link stands after the lower row
        section["vss_x"] = snap(section["rows"]["lower"][1] + 2.0)
        reach = max(section["end"], section["vss_x"] + STUB)
        limit = origin_of(sections, k + 1)
        if reach + SECTION_GAP > limit + 1e-6:
            raise Floorplan(f"{section['name']} reaches {reach:.2f} um: the next origin (or CORE_WIDTH) must be "
                            f"at least {reach + SECTION_GAP:.2f} um")

    # no column may cross another: every upper-row column ends TM1.b above every lower-row column of another net
    for section in sections:
        ends = {}
        for sec, net, _, _, _, _, row, targets in terms:
            if sec is section and net not in section["chain"]:
                for y0, w in targets:
                    ends.setdefault((row, net), []).append(y0 if row == "upper" else y0 + w)
        for (row, net), ys in ends.items():
            for (other, low), lows in ends.items():
                if row == "upper" and other == "lower" and low != net and min(ys) < max(lows) + TM1_SPACE - 1e-6:
                    raise Floorplan(f"{section['name']}: the track of {low} (lower row) stands too close under or "
                                    f"above that of {net} (upper row): order the table's tracks from the upper "
                                    f"row's nets down")

    # One path row: each net of a section's chain (input, the bypass's inner nets, output) has its piece of the
    # row from its first column to its last, so that no two run side by side; the ends are drawn back to keep
    # 2 um of TopMetal2 (TM2.b) between them, and their TopVia2 rows stay under the row.
    clip = {}
    for section in sections:
        reach = {net: [(c0, c1) for sec, n, c0, c1, _, _, _, targets in terms
                       if sec is section and n == net and (PATH_Y, PATH_TRACK) in targets]
                 for net in section["chain"]}
        for a, b in zip(section["chain"], section["chain"][1:]):
            a_end, b_start = max(c1 for _, c1 in reach[a]), min(c0 for c0, _ in reach[b])
            if b_start - a_end < TM1_SPACE - 1e-6:
                raise RuntimeError(f"{section['name']}: columns of {a} and {b} interleave along the path row")
            short = max(0.0, (TM2_SPACE - (b_start - a_end)) / 2)
            clip[(section["name"], a)] = (clip.get((section["name"], a), (-1e9, 0))[0], snap(a_end - short - 0.0025))
            clip[(section["name"], b)] = (snap(b_start + short + 0.0025), 1e9)

    # Straps of the series arms' nets on TopMetal2 across the upper row: a field of TopVia2 over each landing,
    # PATH_SPACE above the path row (TM2.bR), and a bar at the height of the first landing's field, which the
    # others reach on TopMetal2 as wide as their landing
    straps = {}
    floor = PATH_Y + PATH_TRACK + PATH_SPACE
    for section in sections:
        for net, landed in section["straps"].items():
            if len(landed) < 2:
                raise Floorplan(f"{section['name']}: strapped net {net} has {len(landed)} terminal in the upper "
                                f"row: leave it out of the table's straps")
            fields = []
            for name, key, box in landed:
                y0, y1 = snap(max(box.bottom, floor)), snap(max(box.top, floor + STRAP_MIN))
                if y1 > box.top:
                    # a short resistor's landing stays under the floor: its TopMetal1 runs on up to the field
                    draw.rect(cell, METAL[6], box.left, box.top, box.right, y1)
                count = draw.vias(cell, 6, box.left, y0, box.right, y1)
                fields.append((name, box, y0, y1, count))
            bar = fields[0][2:4]
            for name, box, y0, y1, count in fields[1:]:
                draw.rect(cell, METAL[7], box.left, min(y0, bar[0]), box.right, max(y1, bar[1]))
            draw.rect(cell, METAL[7], min(f[1].left for f in fields), bar[0], max(f[1].right for f in fields), bar[1])
            draw.labels.append((7, net, pya.DPoint(fields[0][1].center().x, sum(bar) / 2)))
            middle = sum(f[1].center().x for f in fields) / len(fields)
            for name, box, y0, y1, count in fields:
                # from the field's middle to the bar's, on a riser as wide as the landing
                rise = max(0.0, abs((y0 + y1) / 2 - sum(bar) / 2) - (y1 - y0) / 2)
                straps[(name, net)] = {"x": box.center().x, "middle": middle, "tv2": count,
                                       "height": bar[1] - bar[0], "riser": SHEET[7] * rise / box.width()}

    # TopMetal1 columns straight to their tracks, in pieces under 30 um (Slt.c)
    spans, columns = {}, {}
    for section, net, c0, c1, y, name, row, targets in terms:
        # off the path a narrow column will do, and carries less capacitance up; a series arm's columns from
        # the upper row are wider, since they carry an attenuating state's current
        widest = None if net in section["path_nets"] else \
            ARM_COLUMN if net in section["arms"] and row == "upper" else INNER_COLUMN
        if widest and c1 - c0 > widest:
            middle = (c0 + c1) / 2
            c0, c1 = snap(middle - widest / 2), snap(middle + widest / 2)
        far = min(targets)[0] if row == "upper" else max(y0 + w for y0, w in targets)
        gap = TM1_SPACE + 0.01
        count_pieces = max(1, math.ceil((c1 - c0 + gap) / (COLUMN_MAX + gap)))
        size = (c1 - c0 - (count_pieces - 1) * gap) / count_pieces
        for y0, w in targets:
            path = (y0, w) == (PATH_Y, PATH_TRACK)
            v0, v1 = clip.get((section["name"], net), (c0, c1)) if path else (c0, c1)
            count = 0
            for k in range(count_pieces):
                p0 = c0 if k == 0 else math.ceil((c0 + k * (size + gap)) / GRID) * GRID
                p1 = c1 if k == count_pieces - 1 else math.floor((c0 + k * (size + gap) + size) / GRID) * GRID
                draw.rect(cell, METAL[6], p0, y, p1, far)
                count += draw.vias(cell, 6, max(p0, v0), y0, min(p1, v1), y0 + w)
            if path or len(targets) == 1:
                columns[(name, net)] = {"x": (c0 + c1) / 2, "width": c1 - c0, "length": abs(y0 + w / 2 - y),
                                        "tv2": count, "track": w}
            key = (section["name"], net, "path" if path else "channel")
            old = spans.get(key, (c0, c1))
            spans[key] = (min(old[0], c0), max(old[1], c1))

    # each section's VSS track runs on to its link, which drops to the VSS control track after the lower row
    control_y = {net: (CONTROL_BELOW - r * CONTROL_PITCH, CONTROL_ABOVE + r * CONTROL_PITCH)
                 for r, net in enumerate(control_nets)}
    for section in sections:
        if "vss" not in section["tracks"]:
            continue
        x, (y0, w) = section["vss_x"], section["tracks"]["vss"]
        old = spans.get((section["name"], "vss", "channel"), (x, x + STUB))
        spans[(section["name"], "vss", "channel")] = (min(old[0], x), max(old[1], x + STUB))
        low = control_y["vss"][0]
        draw.vias(cell, 6, x, y0, x + STUB, y0 + w)
        draw.rect(cell, METAL[6], x, low - 0.5, x + STUB, y0 + w)
        draw.vias(cell, 5, x, low - 0.5, x + STUB, low + CONTROL + 0.5)
        draw.vias(cell, 4, x, low - 0.5, x + STUB, low + CONTROL + 0.5)

    # tracks; the path row runs from the inductors' leads (or the core's edges) through every section
    edges = {"left": -IND_GAP, "right": CORE_WIDTH + IND_GAP}
    path_ends = [edges["left"] + 1.0 if "left" in sides else 0.0,
                 edges["right"] - 1.0 if "right" in sides else CORE_WIDTH]
    for k, section in enumerate(sections):
        for net in section["chain"]:
            x0, x1 = spans[(section["name"], net, "path")]
            x0, x1 = max(x0, clip[(section["name"], net)][0]), min(x1, clip[(section["name"], net)][1])
            if net == section["in"]:
                x0 = path_ends[0] if k == 0 else (sections[k - 1]["rows"]["upper"][1] + origin_of(sections, k)) / 2
            if net == section["out"]:
                x1 = path_ends[1] if k == len(sections) - 1 else \
                    (section["rows"]["upper"][1] + origin_of(sections, k + 1)) / 2
            spans[(section["name"], net, "path")] = (x0, x1)
    for (name, net, where), (x0, x1) in spans.items():
        section = next(sec for sec in sections if sec["name"] == name)
        y0, w = (PATH_Y, PATH_TRACK) if where == "path" else section["tracks"][net]
        draw.rect(cell, METAL[7], x0, y0, x1, y0 + w)
        draw.labels.append((7, net, pya.DPoint(x0 + w / 2, y0 + w / 2)))
        if net in rf_ports:
            end = x0 if net == section["in"] else x1 - w
            label_box(draw, cell, 7, net, (end, y0, end + w, y0 + w))

    # control tracks below the lower row and above the upper one, joined in the pin field at the left edge
    lowest = min(b.bottom for b in boxes["lower"])
    highest = max(b.top for b in boxes["upper"])
    if lowest < CONTROL_BELOW + CONTROL + CONTROL_CLEAR - 1e-6 or highest > CONTROL_ABOVE - CONTROL_CLEAR + 1e-6:
        raise Floorplan(f"the rows reach from {lowest:.2f} to {highest:.2f} um: CONTROL_BELOW must be at most "
                        f"{lowest - CONTROL - CONTROL_CLEAR:.2f} and CONTROL_ABOVE at least {highest + CONTROL_CLEAR:.2f}")
    pin_y = CONTROL_BELOW - len(control_nets) * CONTROL_PITCH - 2.0
    track_start = {}
    for r, net in enumerate(control_nets):
        px = PIN_X + r * PIN_PITCH
        if px + 0.5 + 2.0 > min(entry[0] for entry in SECTIONS.values()):
            raise Floorplan(f"the pin field reaches {px + 0.5:.2f} um, into the first section")
        track_start[net] = px - 0.5
        for y0 in control_y[net]:
            draw.rect(cell, METAL[4], px - 0.5, y0, CORE_WIDTH, y0 + CONTROL)
            draw.vias(cell, 3, px - 0.5, y0, px + 0.5, y0 + CONTROL)
        draw.rect(cell, METAL[3], px - 0.5, pin_y, px + 0.5, control_y[net][1] + CONTROL)
        label_box(draw, cell, 3, net, (px - 0.5, pin_y, px + 0.5, pin_y + 1.0))
    for net, pad, mirror in pads:
        cx = pad.center().x
        draw.vias(cell, 2, pad.left, pad.bottom, pad.right, pad.top)
        y0 = control_y[net][1 if mirror else 0]
        draw.rect(cell, METAL[3], cx - 0.25, min(y0, pad.bottom), cx + 0.25, max(y0 + CONTROL, pad.top))
        draw.vias(cell, 3, cx - 0.25, y0, cx + 0.25, y0 + CONTROL, rim=(0.03, 0.05))

    # inductors, with the control tracks that their bleed resistors reach: each ends at the pin field on the
    # left and at the core's edge on the right
    tracks = {"left": {"below": {net: (y[0], track_start[net]) for net, y in control_y.items()},
                       "above": {net: (y[1], track_start[net]) for net, y in control_y.items()}},
              "right": {"below": {net: (y[0], CORE_WIDTH) for net, y in control_y.items()},
                        "above": {net: (y[1], CORE_WIDTH) for net, y in control_y.items()}}}
    path_x = {"left": 0.0, "right": CORE_WIDTH}
    markers = []
    for side, coil in sides.items():
        info = inductor_cell(draw, netlist, coil["sizes"])
        drawn = draw_inductor(draw, cell, info, side, coil["inner"], edges[side], (PATH_Y, PATH_TRACK),
                              tracks[side], coil["bleeds"], coil["nets"])
        path_x[side] = drawn["end"]
        coil["leads"], coil["marker"] = drawn["leads"], drawn["marker"]
        markers.append(drawn["marker"])
    check_markers(draw, cell, markers)
    # The models carry no mutual inductance: at 600 um between centres it is about 1 pH, a 0.01 dB step error.
    apart = abs(markers[0].center().x - markers[-1].center().x)
    if len(markers) == 2 and apart < COIL_APART:
        raise RuntimeError(f"the inductors' centres are {apart:.1f} um apart, under {COIL_APART:g} um")

    draw.core = {"sections": sections, "placed": placed, "columns": columns, "left": path_x["left"],
                 "right": path_x["right"], "inductors": sides, "straps": straps, "flipped": flipped}
    return cell


def origin_of(sections, k):
    """Origin of the k-th section, or the core's width past the last one."""
    return SECTIONS[sections[k]["name"]][0] if k < len(sections) else CORE_WIDTH


# RF path resistance
METAL_WORDS = {"typical": "typical sheet and via resistances", "sheets": "high-end sheet resistances, typical vias",
               "all": "high-end sheet and via resistances"}

def path_pieces(core, ports):
    """Metal and via resistance of the reference state's path from rfa to rfb, piece by piece where it is drawn:
    tracks, columns, vias, fingers and the inductors' leads. ports are rietra_sw's ports in netlist order
    (d s g vdd vss). Each piece runs from node a to node b of our extraction and moves onto b what the metal
    reaches through it: every device of a section on that net, one switch's terminal, or one inductor's."""
    d, s = ports[:2]
    pieces = []

    def flat(net):
        return net.replace("/", "_")

    def piece(name, a, b, parts, move):
        pieces.append({"name": name, "a": a, "b": b, "parts": parts, "ohms": sum(parts.values()), "move": move})

    def lead_ohms(lead):
        return SHEET[6] * lead["length"] / lead["width"] + (VIA_OHM[6] / lead["vias"] if lead["vias"] else 0.0)

    coils = core.get("inductors", {})
    for side in ("left", "right"):
        coil = coils.get(side)
        if coil is None:
            continue
        inner, name = coil["nets"][coil["inner"]], coil["name"]
        if side == "left":
            piece(f"Rpath_{name}_lead", flat(inner), f"{flat(inner)}__{name}",
                  {"inductor leads": lead_ohms(coil["leads"][0])}, {"inductor": name, "port": coil["outer"]})
        piece(f"Rpath_{name}_port", flat(coil["outer"]), f"{flat(coil['outer'])}__{name}",
              {"inductor leads": lead_ohms(coil["leads"][1])}, {"inductor": name, "port": coil["outer"]})

    x_now = core["left"]
    for section in core["sections"]:
        sec = section["name"]
        # bypass switches, on in the reference state (their gates are the gs lines)
        through = [p for p in core["placed"] if p[0].startswith(sec + "/") and p[1] == "rietra_sw"
                   and p[3][2].startswith("gs")]
        net, steps = section["in"], []
        while net != section["out"]:
            step = next((p for p in through if net in p[3][:2] and p not in steps), None)
            if step is None:
                raise RuntimeError(f"{sec}: no path of bypass switches from {section['in']} to {section['out']}")
            steps.append(step)
            net = step[3][1] if step[3][0] == net else step[3][0]
        net = section["in"]
        for name, model, sizes, nets, row, info in steps:
            terminal = {nets[0]: d, nets[1]: s}
            other = nets[1] if nets[0] == net else nets[0]
            for entry in (net, other):
                column = core["columns"][(name, entry)]
                track = SHEET[7] * abs(column["x"] - x_now) / column["track"]
                parts = {"columns": SHEET[6] * column["length"] / column["width"] + VIA_OHM[6] / column["tv2"],
                         "vias and device metal": terminal_ohms(info, terminal[entry])}
                role = "in" if entry == section["in"] else "out" if entry == section["out"] else "mid"
                a = flat(entry)
                if entry == section["in"]:
                    # the path row up to the section's input: every device of the section on that net
                    piece(f"Rpath_{sec}_in", a, f"{a}__{sec}", {"tracks": track}, {"section": sec})
                    a = f"{a}__{sec}"
                else:
                    parts["tracks"] = track
                piece(f"Rpath_{sec}_{flat(name.split('/', 1)[1])}_{role}", a, f"{flat(entry)}__{flat(name)}",
                      parts, {"gate": flat(name) + "_gi"})
                x_now = column["x"]
            net = other
    end = {"tracks": SHEET[7] * abs(core["right"] - x_now) / PATH_TRACK}
    for section in core["sections"]:
        pieces.extend(arm_pieces(core, section, flat))
    coil = coils.get("right")
    if coil is None:
        piece("Rpath_end", "", "", end, None)
    else:
        inner = flat(coil["nets"][coil["inner"]])
        end["inductor leads"] = lead_ohms(coil["leads"][0])
        piece(f"Rpath_{coil['name']}_lead", inner, f"{inner}__{coil['name']}", end,
              {"inductor": coil["name"], "port": coil["outer"]})
    return pieces


def arm_pieces(core, section, flat):
    """The series arms' metal, which carries an attenuating state's current: for each switch and single resistor
    of the upper row off the bypass, each terminal's vias, landing and column, and its share of its arm net's
    track (from its column to the middle of that net's columns). Unit blocks are left out: their arms are of
    50 ohm and more, and their metal is in parallel over many units."""
    sec = section["name"]
    arms = [p for p in core["placed"] if p[0].startswith(sec + "/") and p[4] == "upper" and kind(p[0]) != "xbyp"
            and p[1] in ("rietra_sw", "rppd")]
    pieces = []
    for name, model, sizes, nets, row, info in arms:
        keys = list(info["rf"])
        if name in core.get("flipped", ()):
            keys.reverse()
        for key, net in zip(keys, nets[:2]):
            strap = core.get("straps", {}).get((name, net))
            if strap:
                # the strap from this terminal's TopVia2 field to the middle of the net's fields
                parts = {"straps": VIA_OHM[6] / strap["tv2"] + strap.get("riser", 0.0) +
                         SHEET[7] * abs(strap["x"] - strap["middle"]) / strap["height"],
                         "vias and device metal": terminal_ohms(info, key, strapped=True)}
            else:
                column = core["columns"][(name, net)]
                parts = {"columns": SHEET[6] * column["length"] / column["width"] + VIA_OHM[6] / column["tv2"],
                         "vias and device metal": terminal_ohms(info, key)}
            if not strap and net not in (section["in"], section["out"]):
                xs = [c["x"] for (n, c_net), c in core["columns"].items() if c_net == net and n.startswith(sec + "/")
                      and next(p for p in core["placed"] if p[0] == n)[4] == "upper"]
                parts["tracks"] = SHEET[7] * abs(column["x"] - sum(xs) / len(xs)) / column["track"]
            # the section's devices on its input stand behind its input piece
            a = flat(net) + (f"__{sec}" if net == section["in"] else "")
            role = "in" if net == section["in"] else "out" if net == section["out"] else net.rsplit("/", 1)[1]
            move = {"gate": flat(name) + "_gi"} if model == "rietra_sw" else \
                {"resistor": [flat(n) for n in nets[:2]]}
            pieces.append({"name": f"Rpath_{sec}_{flat(name.split('/', 1)[1])}_{role}", "a": a,
                           "b": f"{flat(net)}__{flat(name)}", "parts": parts, "ohms": sum(parts.values()),
                           "move": move, "arm": True})
    return pieces


def path_resistance(core, ports, arms=False):
    """The reference state's path resistance (or the series arms') summed by kind: tracks, columns, vias and
    device metal, inductor leads."""
    parts = {"tracks": 0.0, "columns": 0.0, "vias and device metal": 0.0}
    for item in path_pieces(core, ports):
        if item.get("arm", False) == arms:
            for part, ohms in item["parts"].items():
                parts[part] = parts.get(part, 0.0) + ohms
    return parts


def main():
    cell_name = globals().get("cell", "rietra_core")
    metal = globals().get("metal", "typical")
    use_metal(metal)
    out = globals().get("out", os.path.join(ROOT, "build", "gds", cell_name + ".gds"))
    netlist = read_netlist(os.path.join(ROOT, "spice", "rietra_core.spice"))
    # the inductor's model is loaded by the signoff configurations, not included by the core
    read_netlist(os.path.join(ROOT, "spice", "inductor2.spice"), netlist)
    draw = Drawer()
    pieces = []
    if cell_name == "rietra_sw":
        top = draw_switch(draw, netlist)
    else:
        top = draw_core(draw, netlist)
        pieces = path_pieces(draw.core, netlist["rietra_sw"][0])
        parts = path_resistance(draw.core, netlist["rietra_sw"][0])
        print(f"RF path resistance, reference state, {METAL_WORDS[metal]} (Magic technology of SG13G2, section "
              "extract):")
        for part, ohms in parts.items():
            print(f"  {part}: {ohms:.3f} ohm")
        for item in pieces:
            if not item.get("arm"):
                print(f"  {item['name']}: {item['ohms']:.3f} ohm")
        print(f"path_ohm = {sum(parts.values()):.3f} (budget {PATH_BUDGET_OHM:g}), carried piece by piece by our "
              f"extraction")
        print("Series arms of the tees, attenuating states:")
        for item in pieces:
            if item.get("arm"):
                print(f"  {item['name']}: {item['ohms']:.3f} ohm")
        arms = path_resistance(draw.core, netlist["rietra_sw"][0], arms=True)
        print(f"arm_ohm = {sum(arms.values()):.3f}, carried piece by piece by our extraction as well")
        coils = draw.core["inductors"]
        for side, coil in coils.items():
            marker = coil["marker"]
            print(f"inductor {coil['name']} at the {side} end: IND marker {marker.width():.2f} x "
                  f"{marker.height():.2f} um")
        if len(coils) == 2:
            print(f"inductors {coils['right']['marker'].left - coils['left']['marker'].right:.1f} um apart")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    # keep only the top cell's tree, with the device cells' own names
    for other in list(draw.layout.top_cells()):
        if other.cell_index() != top.cell_index():
            other.delete()
    draw.layout.write(out)
    print(f"wrote {out}: {top.name}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
    labelled = globals().get("labelled")
    if labelled:
        # every net named, for the extraction in layout/extract.py; the signed-off GDS keeps its ports only
        for metal, name, point in draw.labels:
            layer = draw.layout.layer(METAL[metal][0], 25)
            top.shapes(layer).insert(pya.DText(name.replace("/", "_"), point.x, point.y))
        os.makedirs(os.path.dirname(labelled), exist_ok=True)
        draw.layout.write(labelled)
        # the path's pieces, which layout/extract.py writes into our extracted netlist where they are drawn
        with open(os.path.splitext(labelled)[0] + ".path.json", "w") as handle:
            json.dump(pieces, handle, indent=1)
        print(f"wrote {labelled} with {len(draw.labels)} net names")


if __name__ == "__main__" or "cell" in globals():
    try:
        main()
    except Exception as error:
        print(f"layout: {error}", file=sys.stderr)
        raise SystemExit(1)

"""Assemble the macro's top cell, rietra, from the drawn rietra_core, rietra_drv and two rietra_dcblk, wired by
the fixed tracks below, and write its LEF abstract and a blackbox Verilog stub with the same pins.

Run as: klayout -zz -r layout/top.py -rd core=build/gds/rietra_core.gds -rd drv=build/gds/rietra_drv.gds
  -rd dcblk=build/gds/rietra_dcblk.gds -rd out=build/gds/rietra.gds -rd lef=build/lef/rietra.lef
  -rd verilog=build/rtl/rietra.v -rd tracks=build/own/rietra.tracks.json

The two TopMetal2 tracks from the DC blocks to the core's RF ports are counted piece by piece (vias and squares
with the kit's typical values, capacitance to what lies beneath from the kit's Magic rules) into the file named
by tracks, which layout/extract_macro.py writes into our own extraction of the macro.

Floorplan, in the core's own um (the macro is moved at the end so that its lower-left corner is the origin):

- The core stands as drawn, its port inductors at both ends. Its RF ports are TopMetal1 leads in the 12 um gaps
  between the inductors and the core's sections: rfa below the path row at the left, rfb above it at the right.
- The input DC block stands below the left gap, out of the left inductor's IND marker, its b landing straight
  under rfa; a TopMetal2 track as wide as the lead runs up the gap from the landing to rfa. Its a landing is the
  macro's RFI pin on the bottom edge.
- The output DC block stands upside down above the right gap, over the core's upper control tracks, its b
  landing straight over rfb, joined by a TopMetal2 track in the same way. Its a landing is the RFO pin on the
  top edge.
- The drivers stand below the core's control pins (Metal3, at the core's left edge), to the right of them. Each
  of the driver's outputs, on its top edge, reaches the core's pin of the same net through a channel of Metal4
  tracks, one net a track in the core's pin order, with Metal3 drops at both ends. The driver's inputs, on its
  bottom edge, run straight down on Metal3 to the macro's bottom edge.
- VDD and VSS run straight down from the core's vdd and vss pins, through the channel, to wide Metal3 pins on
  the bottom edge; the driver's Metal4 rails and the input DC block's substrate tie reach them on Metal4, and
  the output DC block's tie drops on Metal4 to the core's upper vss track.
"""

import json
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from cells import ACTIV, GATPOLY, METAL, SHEET, VIA_OHM, Drawer, read_netlist, snap  # noqa: E402
from core import CONTROL_ABOVE, CONTROL_PITCH  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Macro pins in the order of spice/rietra.spice's rietra, and their names on the layout (buses as NAME[bit])
MACRO_PINS = ["rfi", "rfo", "d0", "d1", "d2", "d3", "d4", "t40", "t41", "t42", "t80", "t81", "t82", "gs", "vdd",
              "vss"]

CHANNEL_GAP = 2.0       # from the core's control pins to the first channel track
TRACK_W, TRACK_PITCH = 0.5, 1.0     # Metal4 channel tracks
DROP_W = 0.4            # Metal3 drop from a driver pin, wide enough for one Via3 (0.19 um in 0.05 um)
DRV_GAP = 2.0           # from the last channel track to the driver's top edge
SUPPLY_W = 6.0          # wide Metal3 of VDD and VSS below the channel
DRV_CLEAR = 2.5         # from VSS's wide Metal3 to the driver's left edge
DCBLK_CLEAR = 5.0       # from a DC block to the core's box (the IND markers') and the core's drawn rows
PIN_H = 1.0             # height of a pin box at the macro's edge


def pin_name(net):
    """The layout's name of a macro pin: d0 -> D[0], t41 -> T4[1], gs -> GS."""
    if net[0] == "d" and net[1:].isdigit():
        return f"D[{net[1:]}]"
    if net[0] == "t" and len(net) == 3 and net[1:].isdigit():
        return f"T{net[1]}[{net[2]}]"
    return net.upper()


def buses(nets):
    """Macro pins grouped as the Verilog stub declares them: [(name, width or 0 for a scalar)]."""
    out = []
    for net in nets:
        name = pin_name(net)
        base = name.split("[")[0]
        if "[" in name:
            bit = int(name[len(base) + 1:-1])
            if out and out[-1][0] == base:
                out[-1] = (base, max(out[-1][1], bit + 1))
            else:
                out.append((base, bit + 1))
        else:
            out.append((base, 0))
    return out


def read_pins(layout, cell):
    """Pins of a drawn cell: {net: (metal level, DBox)}, from pin shapes (purpose 2) and their texts."""
    levels = {number[0]: level for level, number in enumerate(METAL) if number}
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in levels or info.datatype not in (2, 25):
            continue
        boxes = [s.dbbox().dup() for s in cell.shapes(layout.layer(info.layer, 2)).each() if not s.is_text()]
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            point = pya.DPoint(shape.dtext.x, shape.dtext.y)
            box = next((b for b in boxes if b.contains(point)), None)
            if box is not None:
                found[shape.dtext.string] = (levels[info.layer], box)
    return found


def bring(draw, path, name):
    """A drawn cell's tree from its GDS, under its own name. A cell of the same name from another block's GDS
    is renamed, not merged: the blocks' own device cells share names such as rppd_0p5u_18p96u."""
    options = pya.LoadLayoutOptions()
    options.cell_conflict_resolution = pya.LoadLayoutOptions.CellConflictResolution.RenameCell
    draw.layout.read(path, options)
    cell = draw.layout.cell(name)
    if cell is None:
        raise RuntimeError(f"{path} has no cell {name}")
    return cell


def unlabel(layout, cells):
    """Take the blocks' own port labels out of the macro: the kit's deck compares the macro flat, where a block's
    label would name a macro net, or a second one."""
    for cell in cells:
        for index in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(index).erase(shape)


def draw_macro(draw, paths):
    core = bring(draw, paths["core"], "rietra_core")
    drv = bring(draw, paths["drv"], "rietra_drv")
    dcblk = bring(draw, paths["dcblk"], "rietra_dcblk")
    top = draw.layout.create_cell("rietra")
    layout = draw.layout
    core_pins, drv_pins, dc_pins = (read_pins(layout, c) for c in (core, drv, dcblk))
    core_ports = read_netlist(os.path.join(ROOT, "spice", "rietra_core.spice"))["rietra_core"][0]
    drv_ports = read_netlist(os.path.join(ROOT, "spice", "rietra_drv.spice"))["rietra_drv"][0]
    for cell, pins, ports in ((core, core_pins, core_ports), (drv, drv_pins, drv_ports),
                              (dcblk, dc_pins, ["a", "b", "vss"])):
        missing = [p for p in ports if p not in pins]
        if missing:
            raise RuntimeError(f"{cell.name}: no pin for {', '.join(missing)}")
    core_box = core.dbbox()
    draw.place(top, core, 0, 0)
    labels = []

    # input DC block below the left gap: b under rfa, its tie on the north side below the core's box
    dc_box = dcblk.dbbox()
    b = dc_pins["b"][1]
    rfa = core_pins[core_ports[0]][1]
    dc_in = draw.place(top, dcblk, rfa.left - b.left, core_box.bottom - DCBLK_CLEAR - dc_box.top)
    # output DC block upside down above the right gap, b over rfb, its tie above the core's drawn rows
    rfb = core_pins[core_ports[1]][1]
    dx = rfb.left - b.left
    rows_top = drawn_top(layout, core, dx + dc_box.left, dx + dc_box.right)
    dc_out = draw.place_mirrored(top, dcblk, dx, rows_top + DCBLK_CLEAR + dc_box.top)
    rf_tracks = []
    for trans, pin, port, block, net in ((dc_in, rfa, "rfi", "xdcin", core_ports[0]),
                                         (dc_out, rfb, "rfo", "xdcout", core_ports[1])):
        landing = trans * b
        # TopMetal2 track from the block's b landing to the core's port lead, a field of TopVia2 at both ends
        ends = [draw.vias(top, 6, landing.left, landing.bottom, landing.right, landing.top),
                draw.vias(top, 6, pin.left, pin.bottom, pin.right, pin.top)]
        track = draw.rect(top, METAL[7], pin.left, min(landing.bottom, pin.bottom), pin.right,
                          max(landing.top, pin.top))
        labels.append((6, port, trans * dc_pins["a"][1]))
        rf_tracks.append({"name": f"track_{net}", "block": block, "net": net, "box": track, "own": [landing, pin],
                       "vias": ends, "length": abs(landing.center().y - pin.center().y), "width": track.width()})

    # channel: the driver's outputs to the core's control pins, one Metal4 track a net in the core's order
    outputs = [net for net in core_ports[2:] if net in drv_ports and net not in ("vdd", "vss")]
    pin_bottom = min(core_pins[net][1].bottom for net in outputs)
    tracks = {net: snap(pin_bottom - CHANNEL_GAP - k * TRACK_PITCH) for k, net in enumerate(outputs)}
    channel_bottom = min(tracks.values()) - TRACK_W
    # supplies: the core's pins run on down; wide below the channel
    vdd, vss = core_pins["vdd"][1], core_pins["vss"][1]
    if not vdd.right < vss.left or any(core_pins[net][1].right > vdd.left for net in outputs):
        raise RuntimeError("the core's vdd and vss pins are not the last two, vdd then vss, of its control pins")
    wide_top = channel_bottom - 1.0
    # x of each supply's wide Metal3, up to wide_top; the bottom edge is set once the blocks stand
    supply = {"vdd": pya.DBox(vdd.right - SUPPLY_W, wide_top - 1.0, vdd.right, wide_top),
              "vss": pya.DBox(vss.left, wide_top - 1.0, vss.left + SUPPLY_W, wide_top)}
    # the driver below the channel, right of VSS's wide Metal3
    drv_box = drv.dbbox()
    dx = supply["vss"].right + DRV_CLEAR - drv_box.left
    dy = channel_bottom - DRV_GAP - drv_box.top
    drv_trans = draw.place(top, drv, dx, dy)
    placed = {net: drv_trans * box for net, (level, box) in drv_pins.items()}
    for net in outputs:
        level, box = drv_pins[net]
        if level != 3:
            raise RuntimeError(f"rietra_drv: output {net} is not on Metal3")
    if min(placed[net].left for net in outputs) < supply["vss"].right + 1.0:
        raise RuntimeError("rietra_drv's outputs stand over VSS's wide Metal3")
    for net in outputs:
        y = tracks[net]
        pin, out = core_pins[net][1], placed[net]
        x0 = min(pin.left, out.center().x - DROP_W / 2)
        x1 = max(pin.right, out.center().x + DROP_W / 2)
        draw.rect(top, METAL[4], x0, y - TRACK_W, x1, y)
        draw.rect(top, METAL[3], pin.left, y - TRACK_W, pin.right, pin.bottom)
        draw.vias(top, 3, pin.left, y - TRACK_W, pin.right, y)
        cx = out.center().x
        draw.rect(top, METAL[3], cx - DROP_W / 2, out.top - 0.1, cx + DROP_W / 2, y)
        draw.vias(top, 3, cx - DROP_W / 2, y - TRACK_W, cx + DROP_W / 2, y)

    # the macro's bottom edge: the input DC block's a landing
    bottom = (dc_in * dc_pins["a"][1]).bottom
    if (drv_trans * drv_box).bottom < bottom + 5.0:
        raise RuntimeError("rietra_drv reaches below the input DC block's landing")
    for net in ("vdd", "vss"):
        pin = core_pins[net][1]
        wide = supply[net]
        draw.rect(top, METAL[3], pin.left, wide.top - 0.1, pin.right, pin.bottom)
        draw.rect(top, METAL[3], wide.left, bottom, wide.right, wide.top)
        labels.append((3, net, pya.DBox(wide.left, bottom, wide.right, bottom + PIN_H)))
        # the driver's rail on Metal4 from the wide Metal3, through a field of Via3
        level, rail = drv_pins[net]
        rail = drv_trans * rail
        if level != 4:
            raise RuntimeError(f"rietra_drv: {net} is not a Metal4 rail")
        draw.rect(top, METAL[4], wide.left, rail.bottom, rail.left + 1.0, rail.top)
        draw.vias(top, 3, wide.left, rail.bottom, wide.right, rail.top)

    # inputs straight down to the bottom edge
    for net in drv_ports:
        if net not in MACRO_PINS or net in ("vdd", "vss"):
            continue
        level, box = drv_pins[net]
        if level != 3:
            raise RuntimeError(f"rietra_drv: input {net} is not on Metal3")
        box = drv_trans * box
        cx = box.center().x
        draw.rect(top, METAL[3], cx - DROP_W / 2, bottom, cx + DROP_W / 2, box.top)
        labels.append((3, net, pya.DBox(cx - DROP_W / 2, bottom, cx + DROP_W / 2, bottom + PIN_H)))

    # substrate ties of the DC blocks: the input block's on Metal4 to VSS's wide Metal3, the output block's
    # dropped on Metal4 to the core's upper vss track
    ties = [dc_in * t for t in draw.shapes(dcblk, METAL[1])]
    tie = max(ties, key=lambda t: t.width())
    rail = drv_trans * drv_pins["vdd"][1]
    if tie.bottom < rail.top + 0.3 and tie.top > rail.bottom - 0.3:
        raise RuntimeError("the input DC block's tie line would cross the driver's vdd rail on Metal4")
    draw.stack(top, 1, 4, tie.right - 2.0, tie.bottom, tie.right, tie.top)
    draw.rect(top, METAL[4], tie.right - 2.0, tie.bottom, supply["vss"].right, tie.top)
    draw.vias(top, 3, supply["vss"].left, tie.bottom, supply["vss"].right, tie.top)
    ties = [dc_out * t for t in draw.shapes(dcblk, METAL[1])]
    tie = max(ties, key=lambda t: t.width())
    vss_row = core_ports[2:].index("vss")
    vss_track = CONTROL_ABOVE + vss_row * CONTROL_PITCH
    x = snap(tie.left + 2.0)
    draw.stack(top, 1, 4, x, tie.bottom, x + 2.0, tie.top)
    draw.rect(top, METAL[4], x, vss_track, x + 2.0, tie.top)

    # the macro's pins, labelled in the top cell, and no other label
    unlabel(layout, (core, drv, dcblk))
    for level, net, box in labels:
        draw.label(top, level, pin_name(net), box)
    return top, [count_track(layout, top, track) for track in rf_tracks]


# Capacitance of TopMetal2 to what lies under it, area (aF/um2) and edge (aF/um): the kit's Magic extraction
# rules (ihp-sg13g2 Magic technology, extract section, nominal values), from TopMetal1 down to the substrate
TM2_OVER = [("TopMetal1", METAL[6], 12.965, 44.735), ("Metal5", METAL[5], 6.425, 37.206),
            ("Metal4", METAL[4], 5.434, 35.630), ("Metal3", METAL[3], 4.708, 34.339),
            ("Metal2", METAL[2], 4.154, 33.245), ("Metal1", METAL[1], 3.716, 32.318),
            ("GatPoly", GATPOLY, 3.408, 30.971), ("Activ", ACTIV, 3.357, 31.484)]
TM2_SUBSTRATE = (3.233, 31.175)


def count_track(layout, top, track):
    """Resistance and capacitance of one top-level RF track, piece by piece: the TopVia2 field at each end, the
    TopMetal2 between the fields' centres, and its area and edge over each layer beneath, highest first. The
    track's own TopMetal1 (the block's landing and the core's lead, whole) is left out, since it is the same net."""
    dbu = layout.dbu
    box = track["box"]
    window = box.enlarged(1.0, 1.0)
    ends = pya.Region()
    for piece in track["own"]:
        ends.insert(piece.to_itype(dbu))
    own = pya.Region(top.begin_shapes_rec_touching(layout.layer(*METAL[6]), window)).merged().interacting(ends)
    area = pya.Region(box.to_itype(dbu)) - own
    edges = pya.Region(box.to_itype(dbu)).edges() - own
    parts = {}
    for name, number, per_area, per_edge in TM2_OVER:
        under = pya.Region(top.begin_shapes_rec_touching(layout.layer(*number), window)).merged()
        over = area & under
        along = edges & under
        farad = (over.area() * dbu * dbu * per_area + along.length() * dbu * per_edge) * 1e-18
        if farad > 0:
            parts[f"over {name}"] = farad
        area -= under
        edges -= under
    farad = (area.area() * dbu * dbu * TM2_SUBSTRATE[0] + edges.length() * dbu * TM2_SUBSTRATE[1]) * 1e-18
    if farad > 0:
        parts["over substrate"] = farad
    ohms = {"TopVia2 at the block": VIA_OHM[6] / track["vias"][0],
            "TopMetal2": SHEET[7] * track["length"] / track["width"],
            "TopVia2 at the core": VIA_OHM[6] / track["vias"][1]}
    return {"name": track["name"], "block": track["block"], "net": track["net"],
            "width_um": round(track["width"], 3), "length_um": round(track["length"], 3),
            "ohm_parts": ohms, "ohms": sum(ohms.values()), "farad_parts": parts, "farads": sum(parts.values())}


def drawn_top(layout, cell, x0, x1):
    """Top of the cell's drawn shapes over x0..x1, leaving its inductors out."""
    coils = [c.cell_index() for c in layout.each_cell() if c.name.startswith("inductor2")]
    top = -1e9
    for index in layout.layer_indexes():
        shapes = cell.begin_shapes_rec_overlapping(index, pya.DBox(x0, -1e5, x1, 1e5))
        shapes.unselect_cells(coils)
        region = pya.Region(shapes) & pya.Region(pya.DBox(x0, -1e5, x1, 1e5).to_itype(layout.dbu))
        if not region.is_empty():
            top = max(top, region.bbox().to_dtype(layout.dbu).top)
    return top



# LEF abstract and Verilog stub

LEF_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def lef_text(name, width, height, pins):
    """The LEF abstract: size, each pin on its metal, and on every metal an obstruction over the whole macro but
    its pins, which stand on the edges. pins: [(net, level, DBox)] in the macro's order, in um from the lower-left
    corner."""
    def number(value):
        return f"{value:.3f}".rstrip("0").rstrip(".")

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {name}", "  CLASS BLOCK ;",
             f"  FOREIGN {name} 0 0 ;", "  ORIGIN 0 0 ;", f"  SIZE {number(width)} BY {number(height)} ;",
             "  SYMMETRY X Y ;"]
    for net, level, box in pins:
        if net in ("vdd", "vss"):
            direction, use = "INOUT", "POWER" if net == "vdd" else "GROUND"
        elif net in ("rfi", "rfo"):
            direction, use = "INOUT", "ANALOG"
        else:
            direction, use = "INPUT", "SIGNAL"
        label = pin_name(net)
        lines += [f"  PIN {label}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", f"      LAYER {LEF_METALS[level - 1]} ;",
                  f"        RECT {number(box.left)} {number(box.bottom)} {number(box.right)} {number(box.top)} ;",
                  "    END", f"  END {label}"]
    lines.append("  OBS")
    outline = pya.Region(pya.Box(0, 0, round(width * 1000), round(height * 1000)))
    for level, metal in enumerate(LEF_METALS, start=1):
        keep = pya.Region()
        for net, pin_level, box in pins:
            if pin_level == level:
                keep.insert(box.to_itype(0.001))
        lines.append(f"    LAYER {metal} ;")
        for piece in sorted((outline - keep).decompose_trapezoids_to_region().each(),
                            key=lambda p: (p.bbox().bottom, p.bbox().left)):
            box = piece.bbox().to_dtype(0.001)
            lines.append(f"      RECT {number(box.left)} {number(box.bottom)} {number(box.right)} {number(box.top)} ;")
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def verilog_text(name, nets):
    """A blackbox module with the macro's pins, D, T4 and T8 as buses."""
    kinds = {"RFI": "inout ", "RFO": "inout ", "VDD": "inout ", "VSS": "inout "}
    ports = []
    for base, width in buses(nets):
        kind = kinds.get(base, "input ")
        size = f"[{width - 1}:0] " if width else "      "
        ports.append(f"    {kind} wire {size}{base}")
    return ("// Rietra: 5-bit step attenuator hard macro, 0 to 15.5 dB, 50 ohm, 2.4 to 2.5 GHz.\n"
            "// Blackbox for placing the macro in a digital top; the layout is build/gds/rietra.gds and its\n"
            "// abstract lef/rietra.lef. RFI and RFO are 50 ohm RF ports, VDD and VSS the supply.\n"
            "(* blackbox *)\n"
            f"module {name} (\n" + ",\n".join(ports) + "\n);\nendmodule\n")


def main():
    paths = {key: globals()[key] for key in ("core", "drv", "dcblk")}
    out = globals()["out"]
    draw = Drawer()
    top, counted = draw_macro(draw, paths)
    for other in list(draw.layout.top_cells()):
        if other.cell_index() != top.cell_index():
            other.delete()
    # the lower-left corner at the origin
    box = top.dbbox()
    top.transform(pya.DTrans(pya.DVector(-snap(box.left), -snap(box.bottom))))
    box = top.dbbox()
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    draw.layout.write(out)
    print(f"wrote {out}: rietra, {box.width():.2f} x {box.height():.2f} um")
    pins = read_pins(draw.layout, top)
    named = {pin_name(net): net for net in MACRO_PINS}
    missing = [name for name in named if name not in pins]
    if missing:
        raise RuntimeError(f"rietra: no pin for {', '.join(missing)}")
    edges = [name for name, (level, b) in pins.items() if not (b.bottom <= 0.0 or b.top >= box.top - 1e-6)]
    if edges:
        raise RuntimeError(f"rietra: pins {', '.join(edges)} are not on the bottom or top edge")
    entries = [(named[name], *pins[name]) for name in named]
    for key, text in (("lef", lef_text("rietra", box.width(), box.height(), entries)),
                      ("verilog", verilog_text("rietra", MACRO_PINS))):
        path = globals().get(key)
        if path:
            os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
            with open(path, "w") as handle:
                handle.write(text)
            print(f"wrote {path}")
    for name in named:
        level, b = pins[name]
        print(f"  pin {name:6s} {LEF_METALS[level - 1]:9s} ({b.left:.2f}, {b.bottom:.2f}) to ({b.right:.2f}, {b.top:.2f})")
    for item in counted:
        print(f"  {item['name']}: {item['width_um']:.1f} um wide, {item['length_um']:.1f} um, "
              f"{item['ohms']:.3f} ohm, {item['farads'] * 1e15:.2f} fF")
        for part, value in list(item["ohm_parts"].items()) + list(item["farad_parts"].items()):
            print(f"    {part}: " + (f"{value:.4f} ohm" if "TopVia2" in part or "TopMetal2" == part
                                     else f"{value * 1e15:.3f} fF"))
    # the tracks' count, which layout/extract_macro.py writes into our extracted netlist where they are drawn
    path = globals().get("tracks")
    if path:
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        with open(path, "w") as handle:
            json.dump(counted, handle, indent=1)
        print(f"wrote {path}")


if __name__ == "__main__" or "out" in globals():
    try:
        main()
    except Exception as error:
        print(f"layout: {error}", file=sys.stderr)
        raise SystemExit(1)

"""Draw rietra_dcblk: the four cap_cmim squares of spice/rietra_dcblk.spice, two by two over one Metal5 plate.

Run as: klayout -zz -r layout/dcblk.py -rd out=build/gds/rietra_dcblk.gds

One plate under the four squares has half the edge of four separate plates (design review, R4.8), and two by
two it has less edge, and less way for b's current to the landing, than a row of four. Terminal a is the top
plates, joined on TopMetal1, with a TopMetal1 landing on the south side; terminal b is the Metal5 plate, which
runs on past the north-east corner under a TopMetal1 landing. Both landings are on TopMetal1, as the core's RF
ports are. A substrate tie on vss runs along the north side.
"""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from cells import (ACTIV, CONT, METAL, PSD, SHEET, TM1_SPACE, VIA_OHM, Drawer, label_box,  # noqa: E402
                   parse_value, read_netlist, snap, um)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

MIM = (36, 0)
COLUMNS = 2             # squares in a row, rows of squares from the south up
MIM_GAP = 2.0           # between squares: MIM.b asks 0.6 um, the top plates' TopMetal1 is bridged over it
M5_RIM = 0.6            # Metal5 round the MIM (MIM.c)
MIM_TM1 = 0.6           # TopMetal1 of the b landing from the MIM (MIM.e)
A_LANDING = (20.0, 10.0)  # width and reach of a's landing: as wide as the core's port leads
B_LANDING = (10.0, 20.0)  # b's landing at the plate's north-east corner, where a TopMetal2 track lands
TIE_GAP = 2.0           # from the Metal5 plate to the substrate tie


def read_block(path=os.path.join(ROOT, "spice", "rietra_dcblk.spice")):
    """The squares of rietra_dcblk: [(w, l)] in um, all between a and b."""
    netlist = read_netlist(path)
    ports, _, parts = netlist["rietra_dcblk"]
    if ports != ["a", "b", "vss"]:
        raise RuntimeError(f"rietra_dcblk's ports are {ports}, not a b vss")
    squares = []
    for name, nets, model, params in parts:
        if model != "cap_cmim" or nets != ["a", "b"]:
            raise RuntimeError(f"{name}: rietra_dcblk holds cap_cmim from a (top plate) to b only")
        squares.append((round(parse_value(params["w"]) * 1e6, 4), round(parse_value(params["l"]) * 1e6, 4)))
    if len(set(squares)) != 1:
        raise RuntimeError("rietra_dcblk's squares are not all of one size")
    return squares


def draw_block(draw, squares):
    """The block as cell rietra_dcblk, and its own metal resistance by part (ohm)."""
    cell = draw.layout.create_cell("rietra_dcblk")
    w, l = squares[0]
    if len(squares) % COLUMNS:
        raise RuntimeError(f"{len(squares)} squares do not fill rows of {COLUMNS}")
    cap = draw.pcell("cmim", w=um(w * 1e-6), l=um(l * 1e-6))
    pitch_x, pitch_y = snap(w + MIM_GAP), snap(l + MIM_GAP)
    rows = len(squares) // COLUMNS
    plate = draw.shapes(cap, METAL[6])[0]
    for k in range(len(squares)):
        draw.place(cell, cap, k % COLUMNS * pitch_x, k // COLUMNS * pitch_y)
    east, north = (COLUMNS - 1) * pitch_x + w, (rows - 1) * pitch_y + l
    # top plates joined on TopMetal1 over the gaps
    draw.rect(cell, METAL[6], plate.left, plate.bottom, (COLUMNS - 1) * pitch_x + plate.right,
              (rows - 1) * pitch_y + plate.top)

    # b: the Metal5 plate on past the north-east corner, under a landing with a field of TopVia1; only as tall as
    # the landing, since each um2 of Metal5 adds 7 aF on b
    b0 = snap(max(east + MIM_TM1, (COLUMNS - 1) * pitch_x + plate.right + TM1_SPACE))
    b = (b0, north + M5_RIM - B_LANDING[1], b0 + B_LANDING[0], north + M5_RIM)
    draw.rect(cell, METAL[5], -M5_RIM, -M5_RIM, east + M5_RIM, north + M5_RIM)
    draw.rect(cell, METAL[5], east, b[1], b[2], b[3])
    tv1 = draw.vias(cell, 5, *b)
    label_box(draw, cell, 6, "b", b)

    # a: a landing at the middle of the south-west square, so that it crosses no gap
    middle = w / 2
    width, reach = A_LANDING
    a = (middle - width / 2, -M5_RIM - reach, middle + width / 2, plate.bottom)
    draw.rect(cell, METAL[6], *a)
    label_box(draw, cell, 6, "a", (a[0], a[1], a[2], -M5_RIM))

    # substrate tie along the north side, contacted on Metal1
    y0 = north + M5_RIM + TIE_GAP
    draw.rect(cell, ACTIV, -M5_RIM, y0, b[2], y0 + 1.0)
    draw.rect(cell, PSD, -M5_RIM - 0.03, y0 - 0.03, b[2] + 0.03, y0 + 1.03)
    draw.rect(cell, METAL[1], -M5_RIM, y0 + 0.05, b[2], y0 + 0.95)
    x = -M5_RIM + 0.12
    while x + 0.16 <= b[2] - 0.12:
        draw.rect(cell, CONT, x, y0 + 0.42, x + 0.16, y0 + 0.58)
        x += 0.36
    label_box(draw, cell, 1, "vss", (-M5_RIM, y0 + 0.05, -M5_RIM + 2.0, y0 + 0.95))

    # Own metal, roughly: a's landing, the Metal5 plate, which gathers the current spread over it to its east
    # side (a third of its squares), its neck to the landing, and the TopVia1 field. signoff's extraction with
    # parasitics "rc" gives the block's own figure.
    span = east + 2 * M5_RIM
    height = north + 2 * M5_RIM
    ohms = {"a landing": SHEET[6] * reach / width,
            "Metal5 plate": SHEET[5] * (span / height) / 3 + SHEET[5] * (b[0] - east - M5_RIM) / B_LANDING[1],
            "TopVia1": VIA_OHM[5] / tv1}
    return cell, ohms


def main():
    out = globals().get("out", os.path.join(ROOT, "build", "gds", "rietra_dcblk.gds"))
    draw = Drawer()
    cell, ohms = draw_block(draw, read_block())
    for other in list(draw.layout.top_cells()):
        if other.cell_index() != cell.cell_index():
            other.delete()
    print("rietra_dcblk metal, a to b (Magic technology of SG13G2, typical):")
    for part, value in ohms.items():
        print(f"  {part}: {value:.3f} ohm")
    print(f"dcblk_ohm = {sum(ohms.values()):.3f}")
    box = cell.dbbox()
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    draw.layout.write(out)
    print(f"wrote {out}: rietra_dcblk, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__" or "out" in globals():
    try:
        main()
    except Exception as error:
        print(f"layout: {error}", file=sys.stderr)
        raise SystemExit(1)

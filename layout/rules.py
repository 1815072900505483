"""Measure the latch-up rule LU.b and the wide-metal spacing rules of SG13G2 on a GDS."""

import argparse
import math
import sys

import klayout.db as db

# Layer numbers from the SG13G2 KLayout layer properties.
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)

# LU.b, SG13G2 KLayout DRC rule deck, section 7.2 Latch-up: max. space from any portion of N+Activ inside
# PWell to a pSD-PWell tie.
LU_B_UM = 20.0

# (space, line wider than, parallel run above), um, from the SG13G2 KLayout DRC rule deck: section 5.16
# Metal1 (M1.e, M1.f), section 5.17 Metaln (Mn.e, Mn.f) and section 5.25 TopMetal2 (TM2.bR).
METALS = {
    "metal1": ("Metal1", (8, 0), [(0.22, 0.3, 1.0), (0.6, 10.0, 10.0)]),
    "metal2": ("Metal2", (10, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    "metal3": ("Metal3", (30, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    "metal4": ("Metal4", (50, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    "metal5": ("Metal5", (67, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    "topmetal2": ("TopMetal2", (134, 0), [(5.0, 5.0, 50.0)]),
}

# Neighbours farther than this beyond the rule are not measured.
WINDOW_UM = 10.0

DISK_VERTICES = 256


class CannotRun(Exception):
    pass


def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"cannot read {path}: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CannotRun(f"no cell {cell_name} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops) or "none"
        raise CannotRun(f"{path} has {len(tops)} top cells ({names}); name one")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def where(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"


def disk(radius):
    # Vertices are truncated toward the centre so that the disk lies inside the circle: a distance is never
    # measured short.
    return db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / DISK_VERTICES)),
                                int(radius * math.sin(2 * math.pi * k / DISK_VERTICES)))
                       for k in range(DISK_VERTICES)])


def lu_b(layer, dbu):
    # N+ area, substrate tie and well as derived in the SG13G2 KLayout DRC rule deck, common derivations:
    # PWell is everything not NWell, not PWell:block and not on the edge of DigiSub; N+Activ is Activ not
    # pSD and not nSD:block; a tie is Activ and pSD in PWell.
    digisub = layer(DIGISUB)
    outside_well = layer(NWELL) + layer(PWELL_BLOCK) + (digisub - digisub.sized(-1))
    nplus = (layer(ACTIV) - layer(PSD) - layer(NSD_BLOCK)) - outside_well
    ties = (layer(ACTIV) & layer(PSD)) - outside_well
    if nplus.is_empty():
        print("lu_b_worst_um: nothing to check, no N+ area outside a well")
        return True
    if ties.is_empty():
        print(f"lu_b_worst_um = inf, no substrate tie, N+ area at {where(nplus.bbox(), dbu)}")
        return False

    # The kit's deck flags only N+ shapes that touch no sized tie; every point of N+ is measured here, so the
    # worst distance is found by bisection on the radius of a disk swept around the ties.
    def uncovered(radius):
        return nplus - ties.minkowski_sum(disk(radius))

    both = (nplus + ties).bbox()
    low, high = 0, int(math.hypot(both.width(), both.height()) * 1.01) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    print(f"lu_b_worst_um = {high * dbu:.3f} at {where(uncovered(low).bbox(), dbu)}")
    return high <= round(LU_B_UM / dbu)


def spacing(key, name, metal, wide_source, tiers, dbu):
    if metal.is_empty():
        print(f"spacing_margin_um_{key}: nothing to check, no {name}")
        return True
    worst = None
    for space, width, run in tiers:
        half = round(width / 2 / dbu)
        wide = wide_source.sized(-half).sized(half)
        # Shielding is off, because the wide copy's edges lie on the lines' own edges, and with shielding a
        # neighbour that is itself wide hides behind its own edge: two wide lines would never be measured.
        pairs = metal.separation_check(wide, round((space + WINDOW_UM) / dbu),
                                       min_projection=round(run / dbu) + 1, shielded=False)
        for pair in pairs.each():
            margin = pair.distance() - round(space / dbu)
            if worst is None or margin < worst[0]:
                worst = (margin, pair.bbox())
    if worst is None:
        space, width, run = tiers[0]
        print(f"spacing_margin_um_{key}: nothing to check, no {name} within {WINDOW_UM:g} um beyond the rule "
              f"beside a line wider than {width:g} um over a run above {run:g} um")
        return True
    print(f"spacing_margin_um_{key} = {worst[0] * dbu:.3f} at {where(worst[1], dbu)}")
    return worst[0] >= 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    args = parser.parse_args()
    try:
        layout, cell = load(args.gds, args.cell)
        dbu = layout.dbu

        def layer(number):
            return flat(layout, cell, number)

        print(f"cell: {cell.name}")
        passed = lu_b(layer, dbu)
        for key, (name, number, tiers) in METALS.items():
            metal = layer(number)
            # As in the kit's deck (TM2.bR), TopMetal2 inside an IND marker is left out of the wide lines.
            wide_source = metal - layer(IND) if key == "topmetal2" else metal
            passed = spacing(key, name, metal, wide_source, tiers, dbu) and passed
    except Exception as error:
        print(f"rules: cannot run: {error}", file=sys.stderr)
        return 2
    print("result: " + ("pass" if passed else "fail"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

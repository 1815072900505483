"""Small drawn layouts for layout/rules.py: rectangles (x1, y1, x2, y2) in um per layer."""

# SG13G2 KLayout layer properties
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

NPLUS = (0, 0, 1, 1)


def tie(x1, y1, x2, y2):
    return {"Activ": [(x1, y1, x2, y2)], "pSD": [(x1, y1, x2, y2)]}


def draw(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def beside(layer, wide, space, narrow, run):
    """A line `wide` um wide and a line `narrow` um wide, `space` um apart over a parallel run of `run` um."""
    return {layer: [(0, 0, wide, run), (wide + space, 0, wide + space + narrow, run)]}


# Each case: shapes, expected figures (a number, or "nothing" for nothing to check) and expected exit code.
# Figures not listed must say nothing to check.
CASES = {
    # LU.b: 20 um from the farthest N+ point to the nearest tie
    "lu_tie_at_19um": (draw({"Activ": [NPLUS]}, tie(19, 0, 20, 1)), {"lu_b_worst_um": 19.0}, 0),
    "lu_tie_at_20um": (draw({"Activ": [NPLUS]}, tie(20, 0, 21, 1)), {"lu_b_worst_um": 20.0}, 0),
    "lu_tie_at_21um": (draw({"Activ": [NPLUS]}, tie(21, 0, 22, 1)), {"lu_b_worst_um": 21.0}, 1),
    "lu_tie_at_10um": (draw({"Activ": [NPLUS]}, tie(10, 0, 11, 1)), {"lu_b_worst_um": 10.0}, 0),
    "lu_tie_at_40um": (draw({"Activ": [NPLUS]}, tie(40, 0, 41, 1)), {"lu_b_worst_um": 40.0}, 1),
    # 15 um in x and in y is 21.2 um away, though within a 20 um square
    "lu_tie_on_diagonal": (draw({"Activ": [NPLUS]}, tie(15, 15, 16, 16)), {"lu_b_worst_um": 21.213}, 1),
    # a long N+ strip touches the sized tie at one end, but its far end is 49 um away
    "lu_long_strip": (draw({"Activ": [(0, 0, 50, 1)]}, tie(-2, 0, -1, 1)), {"lu_b_worst_um": 51.0}, 1),
    "lu_two_ties": (draw({"Activ": [(0, 0, 30, 1)]}, tie(-2, 0, -1, 1), tie(31, 0, 32, 1)),
                    {"lu_b_worst_um": 16.0}, 0),
    # pSD Activ in NWell is no substrate tie
    "lu_tie_in_nwell": (draw({"Activ": [NPLUS]}, tie(5, 0, 6, 1), {"NWell": [(4, -1, 7, 2)]}),
                        {"lu_b_worst_um": float("inf")}, 1),
    "lu_tie_under_pwell_block": (draw({"Activ": [NPLUS]}, tie(5, 0, 6, 1), {"PWell.block": [(4, -1, 7, 2)]}),
                                 {"lu_b_worst_um": float("inf")}, 1),
    # N+ in NWell or under nSD:block is no N+ area outside a well
    "lu_nplus_in_nwell": (draw({"Activ": [NPLUS], "NWell": [(-1, -1, 2, 2)]}), {"lu_b_worst_um": "nothing"}, 0),
    "lu_nplus_under_nsd_block": (draw({"Activ": [NPLUS], "nSD.block": [NPLUS]}),
                                 {"lu_b_worst_um": "nothing"}, 0),
    "empty": ({}, {}, 0),

    # Metal1: 0.22 um beside a line wider than 0.3 um over a run above 1 um
    "m1_space_0.23": (beside("Metal1", 0.5, 0.23, 0.2, 5), {"spacing_margin_um_metal1": 0.01}, 0),
    "m1_space_0.21": (beside("Metal1", 0.5, 0.21, 0.2, 5), {"spacing_margin_um_metal1": -0.01}, 1),
    "m1_both_narrow": (beside("Metal1", 0.3, 0.19, 0.2, 5), {"spacing_margin_um_metal1": "nothing"}, 0),
    "m1_wide_0.31": (beside("Metal1", 0.31, 0.19, 0.2, 5), {"spacing_margin_um_metal1": -0.03}, 1),
    "m1_run_1.0": (beside("Metal1", 0.5, 0.19, 0.2, 1.0), {"spacing_margin_um_metal1": "nothing"}, 0),
    "m1_run_1.1": (beside("Metal1", 0.5, 0.19, 0.2, 1.1), {"spacing_margin_um_metal1": -0.03}, 1),
    # 0.6 um where both width and run pass 10 um
    "m1_wide_10.5_run_12": (beside("Metal1", 10.5, 0.5, 0.2, 12), {"spacing_margin_um_metal1": -0.1}, 1),
    "m1_wide_9.9_run_12": (beside("Metal1", 9.9, 0.5, 0.2, 12), {"spacing_margin_um_metal1": 0.28}, 0),
    "m1_wide_10.5_run_9.5": (beside("Metal1", 10.5, 0.5, 0.2, 9.5), {"spacing_margin_um_metal1": 0.28}, 0),
    "m1_wide_10.5_space_0.61": (beside("Metal1", 10.5, 0.61, 0.2, 12), {"spacing_margin_um_metal1": 0.01}, 0),

    # Metal2 to Metal5: 0.24 um beside a line wider than 0.39 um
    "m2_space_0.23": (beside("Metal2", 0.5, 0.23, 0.2, 5), {"spacing_margin_um_metal2": -0.01}, 1),
    "m2_space_0.25": (beside("Metal2", 0.5, 0.25, 0.2, 5), {"spacing_margin_um_metal2": 0.01}, 0),
    "m2_wide_0.39": (beside("Metal2", 0.39, 0.23, 0.2, 5), {"spacing_margin_um_metal2": "nothing"}, 0),
    "m3_space_0.23": (beside("Metal3", 0.5, 0.23, 0.2, 5), {"spacing_margin_um_metal3": -0.01}, 1),
    "m4_space_0.23": (beside("Metal4", 0.5, 0.23, 0.2, 5), {"spacing_margin_um_metal4": -0.01}, 1),
    "m5_space_0.23": (beside("Metal5", 0.5, 0.23, 0.2, 5), {"spacing_margin_um_metal5": -0.01}, 1),
    "m5_space_0.25": (beside("Metal5", 0.5, 0.25, 0.2, 5), {"spacing_margin_um_metal5": 0.01}, 0),
    "m5_wide_10.5_run_12": (beside("Metal5", 10.5, 0.5, 0.2, 12), {"spacing_margin_um_metal5": -0.1}, 1),
    # two wide lines face each other
    "m4_two_wide_0.23": (beside("Metal4", 1.0, 0.23, 1.0, 5), {"spacing_margin_um_metal4": -0.01}, 1),
    "m4_two_wide_2.0": (beside("Metal4", 1.0, 2.0, 1.0, 5), {"spacing_margin_um_metal4": 1.76}, 0),
    "m1_two_wide_10.5_run_12": (beside("Metal1", 10.5, 0.5, 10.5, 12), {"spacing_margin_um_metal1": -0.1}, 1),

    # TopMetal2: 5 um beside a line wider than 5 um over a run above 50 um, not within IND
    "tm2_space_4.9": (beside("TopMetal2", 6, 4.9, 2, 60), {"spacing_margin_um_topmetal2": -0.1}, 1),
    "tm2_space_5.1": (beside("TopMetal2", 6, 5.1, 2, 60), {"spacing_margin_um_topmetal2": 0.1}, 0),
    "tm2_two_wide_4.9": (beside("TopMetal2", 6, 4.9, 6, 60), {"spacing_margin_um_topmetal2": -0.1}, 1),
    "tm2_run_49": (beside("TopMetal2", 6, 4.9, 2, 49), {"spacing_margin_um_topmetal2": "nothing"}, 0),
    "tm2_wide_5": (beside("TopMetal2", 5, 4.9, 2, 60), {"spacing_margin_um_topmetal2": "nothing"}, 0),
    "tm2_in_ind": (draw(beside("TopMetal2", 6, 4.9, 2, 60), {"IND": [(-1, -1, 8, 61)]}),
                   {"spacing_margin_um_topmetal2": "nothing"}, 0),
    # two turns of a spiral, 7 um wide and 2.1 um apart: inside the marker they keep the rule, outside they break it
    "tm2_two_wide_2.1_in_ind": (draw(beside("TopMetal2", 7, 2.1, 7, 60), {"IND": [(-1, -1, 17.1, 61)]}),
                                {"spacing_margin_um_topmetal2": "nothing"}, 0),
    "tm2_two_wide_2.1": (beside("TopMetal2", 7, 2.1, 7, 60), {"spacing_margin_um_topmetal2": -2.9}, 1),

    # both rules broken at once
    "lu_and_m1": (draw({"Activ": [NPLUS]}, tie(21, 0, 22, 1), beside("Metal1", 0.5, 0.21, 0.2, 5)),
                  {"lu_b_worst_um": 21.0, "spacing_margin_um_metal1": -0.01}, 1),
}

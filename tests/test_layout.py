import sys
from types import SimpleNamespace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import core  # noqa: E402
import extract  # noqa: E402

PORTS = ["d", "s", "g", "vdd", "vss"]


def test_isolbox_sides_from_area_and_perimeter():
    # the default switch's isolbox, 9 um by 6.04 um
    w, l = extract.isolbox_sides(54.36e-12, 30.08e-6)
    assert w == pytest.approx(9e-6, abs=1e-12)
    assert l == pytest.approx(6.04e-6, abs=1e-12)
    assert extract.isolbox_sides(25e-12, 20e-6) == pytest.approx((5e-6, 5e-6), abs=1e-12)


@pytest.mark.parametrize("text, value", [("0.9562f", 0.9562e-15), ("12p", 12e-12), ("3", 3.0), ("1.5u", 1.5e-6)])
def test_number(text, value):
    assert extract.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1.2x", "", "f", "1.2.3f"])
def test_garbled_number_fails(text):
    with pytest.raises(extract.CannotRun):
        extract.number(text)


def test_terminal_vias_in_parallel_and_in_series():
    # 9/10 + 3 x 9/20 + 2.2/4
    info = {"vias": {"d": {1: 10, 2: 20, 3: 20, 4: 20, 5: 4}}}
    assert core.terminal_ohms(info, "d") == pytest.approx(2.8, abs=1e-12)


def test_terminal_with_a_level_of_no_vias_fails():
    with pytest.raises(RuntimeError):
        core.terminal_ohms({"vias": {"d": {1: 10, 5: 0}}}, "d")
    with pytest.raises(RuntimeError):
        core.terminal_ohms({"vias": {"d": {}}}, "d")


def test_finger_strips_and_landing_fall_on_their_own_terminal():
    vias = {1: 1, 5: 1}
    info = {"vias": {"d": vias, "s": vias}, "fingers": (2.5, 4), "bus": (2.0, 2.35),
            "rf": {"d": (0.0, 2.0, 0.0), "s": (3.64, 5.64, 0.0)}}
    base = 9.0 + 2.2
    strips = 0.110 * (2.5 / 0.21) / 2 / 2
    landing = 0.018 * (2.0 / 3 + 4.64 - 2.0) / 2.35
    assert core.terminal_ohms(info, "d") == pytest.approx(base + strips, abs=1e-12)
    assert core.terminal_ohms(info, "s") == pytest.approx(base + strips + landing, abs=1e-12)


def section_core(placed, columns, sections=None):
    return {"sections": sections or [{"name": "xa", "in": "rfa", "out": "rfb"}], "placed": placed,
            "columns": columns, "left": 0.0, "right": 300.0}


def test_path_through_one_bypass():
    info = {"vias": {"d": {5: 2}, "s": {5: 4}}}
    placed = [("xa/xbyp", "rietra_sw", {}, ["rfa", "rfb", "gs0", "vdd", "vss"], "above", info)]
    columns = {("xa/xbyp", "rfa"): {"x": 100.0, "width": 10.0, "length": 20.0, "tv2": 4, "track": 10.0},
               ("xa/xbyp", "rfb"): {"x": 120.0, "width": 5.0, "length": 10.0, "tv2": 2, "track": 10.0}}
    parts = core.path_resistance(section_core(placed, columns), PORTS)
    assert parts["tracks"] == pytest.approx(0.011 * (100 + 20 + 180) / 10, abs=1e-12)
    assert parts["columns"] == pytest.approx(0.018 * 2 + 1.1 / 4 + 0.018 * 2 + 1.1 / 2, abs=1e-12)
    assert parts["vias and device metal"] == pytest.approx(1.1 + 0.55, abs=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_path_through_a_stack_in_either_listed_order(order):
    first = {"vias": {"d": {5: 1}, "s": {5: 2}}}
    second = {"vias": {"d": {5: 4}, "s": {5: 8}}}
    switches = [("xa/xbyp/xsw1", "rietra_sw", {}, ["rfa", "xa/mid", "gs4", "vdd", "vss"], "above", first),
                ("xa/xbyp/xsw2", "rietra_sw", {}, ["xa/mid", "rfb", "gs4", "vdd", "vss"], "above", second)]
    column = {"width": 10.0, "length": 0.0, "tv2": 1, "track": 10.0}
    columns = {("xa/xbyp/xsw1", "rfa"): dict(column, x=10.0), ("xa/xbyp/xsw1", "xa/mid"): dict(column, x=20.0),
               ("xa/xbyp/xsw2", "xa/mid"): dict(column, x=60.0), ("xa/xbyp/xsw2", "rfb"): dict(column, x=70.0)}
    parts = core.path_resistance(section_core([switches[k] for k in order], columns), PORTS)
    assert parts["tracks"] == pytest.approx(0.011 * 300 / 10, abs=1e-12)
    assert parts["columns"] == pytest.approx(4 * 1.1, abs=1e-12)
    assert parts["vias and device metal"] == pytest.approx(2.2 + 1.1 + 0.55 + 0.275, abs=1e-12)


def test_path_counts_the_inductor_leads():
    info = {"vias": {"d": {5: 2}, "s": {5: 4}}}
    placed = [("xa/xbyp", "rietra_sw", {}, ["rfa", "rfb", "gs0", "vdd", "vss"], "above", info)]
    columns = {("xa/xbyp", "rfa"): {"x": 100.0, "width": 10.0, "length": 20.0, "tv2": 4, "track": 10.0},
               ("xa/xbyp", "rfb"): {"x": 120.0, "width": 5.0, "length": 10.0, "tv2": 2, "track": 10.0}}
    core_dict = section_core(placed, columns)
    # an inner lead with its TopVia2 field, and a port lead with none
    core_dict["leads"] = [{"length": 5.0, "width": 10.0, "vias": 20}, {"length": 10.0, "width": 7.0, "vias": 0}]
    parts = core.path_resistance(core_dict, PORTS)
    assert parts["inductor leads"] == pytest.approx(0.018 * 5 / 10 + 1.1 / 20 + 0.018 * 10 / 7, abs=1e-12)
    assert parts["tracks"] == pytest.approx(0.011 * (100 + 20 + 180) / 10, abs=1e-12)


def test_path_with_no_bypass_fails():
    info = {"vias": {"d": {5: 1}, "s": {5: 1}}}
    # a shunt switch (gate gp0) does not make the path
    placed = [("xa/xst", "rietra_sw", {}, ["rfa", "rfb", "gp0", "vdd", "vss"], "below", info)]
    with pytest.raises(RuntimeError):
        core.path_resistance(section_core(placed, {}), PORTS)


def test_extraction_names_nets_and_takes_unknown_nodes_as_ground(tmp_path):
    devices = [("M$1", "M", ["n1", "xa_xsw_gi", "$7", "xa_xsw_bi"], "sg13_lv_nmos", {"W": "20u", "L": "0.13u"}),
               ("R$2", "R", ["n1", "$7", "vss"], "rppd", {"w": "2u", "l": "1.79u", "m": "5"}),
               ("D$3", "D", ["xa_xsw_bi", "xa_xsw_nw", "vss"], "isolbox", {"a": "54.36p", "p": "30.08u"})]
    caps = [("n1", "a_1_2#", 2e-15), ("n1", "xa_xsw_bi", 1e-15), ("n1", "n1", 4e-15)]
    out = tmp_path / "core.spice"
    total, dropped = extract.write(devices, caps, ["n1", "vss"], {"xa_xsw_gi": 4}, str(out))
    text = out.read_text()
    assert "xM1 n1 xa_xsw_gi net7 xa_xsw_bi sg13_lv_nmos w=20u l=0.13u ng=4" in text
    assert "xR2 n1 net7 vss rppd w=2u l=1.79u m=5" in text
    assert "xD3 xa_xsw_bi xa_xsw_nw vss isolbox w=9e-06 l=6.04e-06" in text
    assert "cw0 n1 vss 2f" in text
    assert "cw1 n1 xa_xsw_bi 1f" in text
    assert "cw2" not in text
    assert total == pytest.approx(7e-15) and dropped == pytest.approx(4e-15)


def test_extraction_writes_the_inductor_as_the_kit_cell(tmp_path):
    devices = [("L$649", "L", ["rfa", "n0", "vss"], "inductor",
                {"w": "7u", "s": "2.097u", "d": "111.052u", "nr_r": "3"})]
    out = tmp_path / "core.spice"
    extract.write(devices, [("rfa", "vss", 3e-15)], ["rfa", "vss"], {}, str(out))
    text = out.read_text()
    assert "xL649 rfa n0 vss inductor2 w=7u s=2.097u d=111.052u nr_r=3" in text
    # the model comes from the configurations' spice include, not from the netlist
    assert ".subckt inductor2" not in text


def test_extraction_of_an_inductor_without_sizes_fails(tmp_path):
    devices = [("L$1", "L", ["a", "b", "vss"], "inductor", {"w": "7u", "s": "2.1u"})]
    with pytest.raises(extract.CannotRun):
        extract.write(devices, [], ["a"], {}, str(tmp_path / "x.spice"))


def test_deck_netlist_inductor_line(tmp_path):
    # the kit's writer puts the device number in front of the inductor's name
    cir = tmp_path / "core_extracted.cir"
    cir.write_text(".SUBCKT rietra_core rfa rfb vss\n"
                   "M$1 n0 g \\$7 b sg13_lv_nmos L=0.13u W=20u\n"
                   "649$649 rfa n0 vss inductor w=7u s=2.097u d=111.052u nr_r=3\n"
                   ".ENDS rietra_core\n")
    devices = extract.read_devices(str(cir))
    assert devices[0][:4] == ("M$1", "M", ["n0", "g", "$7", "b"], "sg13_lv_nmos")
    assert devices[1] == ("L$649", "L", ["rfa", "n0", "vss"], "inductor",
                          {"w": "7u", "s": "2.097u", "d": "111.052u", "nr_r": "3"})


def test_magic_copy_loses_the_spiral_but_not_the_leads(tmp_path):
    db = pytest.importorskip("klayout.db")
    layout = db.Layout()
    layout.dbu = 0.001
    top, coil = layout.create_cell("top"), layout.create_cell("inductor2")
    for layer in ((27, 0), (126, 0), (126, 2), (133, 0), (134, 0), (46, 21)):
        coil.shapes(layout.layer(*layer)).insert(db.DBox(0, 0, 10, 10))
    top.insert(db.DCellInstArray(coil.cell_index(), db.DTrans()))
    top.shapes(layout.layer(126, 0)).insert(db.DBox(10, 0, 20, 5))
    layout.write(str(tmp_path / "in.gds"))
    path, count = extract.without_spirals(str(tmp_path / "in.gds"), str(tmp_path))
    assert count == 1
    copy = db.Layout()
    copy.read(path)
    left = {(copy.get_info(i).layer, copy.get_info(i).datatype) for i in copy.layer_indexes()
            if not copy.cell("inductor2").shapes(i).is_empty()}
    assert left == {(27, 0), (46, 21)}
    assert copy.cell("top").shapes(copy.find_layer(126, 0)).size() == 1


def path_devices():
    return [("M$1", "M", ["n0", "xa_xbyp_gi", "n1", "xa_xbyp_bi"], "sg13_lv_nmos", {"W": "20u", "L": "0.13u"}),
            ("R$2", "R", ["n0", "xa_c", "vss"], "rppd", {"w": "2u", "l": "1.79u"}),
            ("R$3", "R", ["n1", "xb_c", "vss"], "rppd", {"w": "2u", "l": "1.79u"}),
            ("L$4", "L", ["rfa", "n0", "vss"], "inductor", {})]


def test_path_pieces_move_what_their_metal_reaches():
    pieces = [{"name": "Rpath_xla_lead", "a": "n0", "b": "n0__xla", "ohms": 0.1,
               "move": {"inductor": "xla", "port": "rfa"}},
              {"name": "Rpath_xla_port", "a": "rfa", "b": "rfa__xla", "ohms": 0.02,
               "move": {"inductor": "xla", "port": "rfa"}},
              {"name": "Rpath_xa_in", "a": "n0", "b": "n0__xa", "ohms": 0.2, "move": {"section": "xa"}},
              {"name": "Rpath_xa_xbyp_in", "a": "n0__xa", "b": "n0__xa_xbyp", "ohms": 0.4,
               "move": {"gate": "xa_xbyp_gi"}},
              {"name": "Rpath_xa_xbyp_out", "a": "n1", "b": "n1__xa_xbyp", "ohms": 0.5,
               "move": {"gate": "xa_xbyp_gi"}}]
    devices, lines = extract.place_path(path_devices(), pieces)
    nets = {name: nets for name, _, nets, _, _ in devices}
    assert nets["M$1"] == ["n0__xa_xbyp", "xa_xbyp_gi", "n1__xa_xbyp", "xa_xbyp_bi"]
    # the section's own resistor behind its input piece, the next section's left on the node
    assert nets["R$2"] == ["n0__xa", "xa_c", "vss"]
    assert nets["R$3"] == ["n1", "xb_c", "vss"]
    assert nets["L$4"] == ["rfa__xla", "n0__xla", "vss"]
    assert lines[0] == "Rpath_xla_lead n0 n0__xla 0.1 tc1=3.53e-3"
    assert lines[3] == "Rpath_xa_xbyp_in n0__xa n0__xa_xbyp 0.4 tc1=3.53e-3"


@pytest.mark.parametrize("move", [{"section": "xz"}, {"gate": "xz_gi"}, {"inductor": "xlz", "port": "rfz"}, None])
def test_path_piece_that_reaches_nothing_fails(move):
    piece = {"name": "Rpath_xz_in", "a": "n0", "b": "n0__xz", "ohms": 0.1, "move": move}
    with pytest.raises(extract.CannotRun):
        extract.place_path(path_devices(), [piece])


def test_path_pieces_add_up_to_the_kinds():
    info = {"vias": {"d": {5: 2}, "s": {5: 4}}}
    placed = [("xa/xbyp", "rietra_sw", {}, ["rfa", "rfb", "gs0", "vdd", "vss"], "above", info)]
    columns = {("xa/xbyp", "rfa"): {"x": 100.0, "width": 10.0, "length": 20.0, "tv2": 4, "track": 10.0},
               ("xa/xbyp", "rfb"): {"x": 120.0, "width": 5.0, "length": 10.0, "tv2": 2, "track": 10.0}}
    pieces = core.path_pieces(section_core(placed, columns), PORTS)
    assert [p["name"] for p in pieces] == ["Rpath_xa_in", "Rpath_xa_xbyp_in", "Rpath_xa_xbyp_out", "Rpath_end"]
    assert pieces[0]["ohms"] == pytest.approx(0.011 * 100 / 10, abs=1e-12)
    assert pieces[1]["move"] == {"gate": "xa_xbyp_gi"} and pieces[1]["a"] == "rfa__xa"
    assert sum(p["ohms"] for p in pieces) == pytest.approx(sum(core.path_resistance(
        section_core(placed, columns), PORTS).values()), abs=1e-12)


def test_extraction_of_a_transistor_whose_gate_names_no_switch_fails(tmp_path):
    devices = [("M$1", "M", ["a", "nowhere", "b", "c"], "sg13_lv_nmos", {"W": "1u", "L": "0.13u"})]
    with pytest.raises(extract.CannotRun):
        extract.write(devices, [], ["a"], {}, str(tmp_path / "x.spice"))


def test_extraction_without_the_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(extract, "KLVS", str(tmp_path / "nothing"))
    with pytest.raises(extract.CannotRun):
        extract.klayout_devices(str(tmp_path / "x.gds"), str(tmp_path))


# Floorplan helpers

def box(left=0.0):
    return SimpleNamespace(left=left)


def floor_section(above, below, joined=()):
    """A section whose devices are given as {name: [(net, x0, x1)]} for each row, each cell placed at 0."""
    section = {"name": "xa", "in": "rfa", "out": "rfb", "path_nets": {"rfa", "rfb"}, "joined": list(joined)}
    cells = {}
    for row, devices in (("above", above), ("below", below)):
        section[row] = [(name, "rppd", {}, [net for net, _, _ in columns]) for name, columns in devices.items()]
        section[row + "_nets"] = sorted({net for columns in devices.values() for net, _, _ in columns})
        for name, columns in devices.items():
            cells[name] = ({}, [(net, (x0, x1, 0.0)) for net, x0, x1 in columns], [], box(), 0.0, row == "above")
    ends = [x1 for columns in list(above.values()) + list(below.values()) for _, _, x1 in columns]
    section["rows"] = {"above": (0.0, max(ends)), "below": (0.0, max(ends))}
    section["x0"], section["x1"] = 0.0, max(ends)
    return section, cells


def test_second_column_as_wide_as_the_first_or_its_share():
    a, b = core.columns(0.0, 12.0, wide=True)
    assert a == (0.0, 12.0) and b == pytest.approx((13.64, 25.64))
    a, b = core.columns(0.0, 12.0, wide=True, share=1 / 3)
    assert b == pytest.approx((13.64, 17.64))
    # never under one via's column
    a, b = core.columns(0.0, 3.0, wide=True, share=1 / 3)
    assert b[1] - b[0] == pytest.approx(core.STUB)


def test_tracks_shared_by_nets_that_do_not_overlap():
    below = {"x1": [("p", 0.0, 2.4)], "x2": [("p", 7.6, 10.0), ("r", 5.0, 7.4)],
             "x3": [("q", 20.0, 22.4), ("q", 27.6, 30.0)], "x4": [("r", 22.6, 25.0)]}
    section, cells = floor_section({}, below)
    core.pack_tracks(section, cells)
    # p (0..10) first, r (5..25) overlaps it, q (20..30) starts 10 um after p ends
    assert section["below_track"] == {"p": 0, "r": 1, "q": 0}
    assert section["below_tracks"] == [30.0, 25.0]


def test_tracks_apart_when_nets_are_closer_than_the_space():
    below = {"x1": [("p", 0.0, 2.4)], "x2": [("q", 4.0, 6.4)]}
    section, cells = floor_section({}, below)
    core.pack_tracks(section, cells)
    # 1.6 um apart: under TM2.b and its margin, so two tracks
    assert section["below_track"] == {"p": 0, "q": 1}


def test_join_clear_of_every_column_and_both_spans_reach_it():
    above = {"x1": [("c", 0.0, 2.4)], "x2": [("c", 40.0, 42.4)]}
    below = {"x3": [("c", 10.0, 12.4)], "x4": [("d", 18.0, 20.4)]}
    section, cells = floor_section(above, below, joined=["c"])
    core.pack_tracks(section, cells)
    x = section["join_x"]["c"]
    for p0, p1 in ((0.0, 2.4), (40.0, 42.4), (10.0, 12.4), (18.0, 20.4)):
        assert x + core.STUB + core.TM1_SPACE <= p0 or x >= p1 + core.TM1_SPACE
    # the overlap (10..12.4) is taken; the nearest free place on the 0.25 um search grid is below it,
    # at most 10 - 2.4 - 1.64 = 5.96
    assert x == pytest.approx(5.75)
    assert section["rows"]["below"][1] == pytest.approx(42.4)


def test_join_with_no_place_fails():
    # columns 2.4 um wide at a 4 um pitch along the whole section and past its end
    below = {f"x{k}": [("c", 4.0 * k, 4.0 * k + 2.4)] for k in range(12)}
    above = {"y": [("c", 0.0, 2.4)]}
    section, cells = floor_section(above, below, joined=["c"])
    section["rows"] = {"above": (0.0, 10.0), "below": (0.0, 10.0)}
    section["x1"] = 10.0
    with pytest.raises(RuntimeError):
        core.pack_tracks(section, cells)


@pytest.mark.parametrize("upper_x, best", [(50.0, 50.0), (20.0, 20.0)])
def test_lower_row_moves_under_the_upper_columns_of_its_joined_net(upper_x, best):
    above = {"a1": [("c", upper_x, upper_x + 2.4)], "a2": [("e", 80.0, 82.4)]}
    below = {"b1": [("c", 0.0, 2.4)], "b2": [("f", 10.0, 12.4)]}
    section, cells = floor_section(above, below, joined=["c"])
    row, offset = core.shift_row(section, cells, {"above": 82.4, "below": 12.4})
    assert (row, offset) == ("below", best)
    assert cells["b1"][4] == pytest.approx(best) and cells["a1"][4] == 0.0


def test_parallel_units_their_own_block_the_rest_one_block():
    unit = {"w": 2e-6, "l": 1.79e-6}
    devices = [(f"xa/xr2_{k}", "rppd", unit, ["c", "m", "vss"]) for k in range(4)]
    devices += [("xa/xrl0_0", "rppd", unit, ["c", "t1", "vss"]), ("xa/xrl0_1", "rppd", unit, ["t1", "l0", "vss"]),
                ("xa/xrl1_0", "rppd", unit, ["c", "l1", "vss"])]
    order = core.row_order(devices)
    assert [(name, model) for name, model, _, _ in order] == [("xa/xr2_0_block", "units"),
                                                              ("xa/xrl0_0_block", "units")]
    assert len(order[0][2]["members"]) == 4 and len(order[1][2]["members"]) == 3

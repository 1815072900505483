import sys
from types import SimpleNamespace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import cells  # noqa: E402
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
    assert cells.terminal_ohms(info, "d") == pytest.approx(2.8, abs=1e-12)


def test_terminal_with_a_level_of_no_vias_fails():
    with pytest.raises(RuntimeError):
        cells.terminal_ohms({"vias": {"d": {1: 10, 5: 0}}}, "d")
    with pytest.raises(RuntimeError):
        cells.terminal_ohms({"vias": {"d": {}}}, "d")


def test_finger_strips_and_landing_fall_on_their_own_terminal():
    vias = {1: 1, 5: 1}
    info = {"vias": {"d": vias, "s": vias}, "fingers": (2.5, 4), "bus": (2.0, 2.35),
            "rf": {"d": (0.0, 2.0, 0.0), "s": (3.64, 5.64, 0.0)}}
    base = 9.0 + 2.2
    strips = 0.110 * (2.5 / 0.21) / 2 / 2
    landing = 0.018 * (2.0 / 3 + 4.64 - 2.0) / 2.35
    assert cells.terminal_ohms(info, "d") == pytest.approx(base + strips, abs=1e-12)
    assert cells.terminal_ohms(info, "s") == pytest.approx(base + strips + landing, abs=1e-12)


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
    placed = [("xa/xbyp", "rietra_sw", {}, ["n0", "n1", "gs0", "vdd", "vss"], "upper", info)]
    columns = {("xa/xbyp", "n0"): {"x": 100.0, "width": 10.0, "length": 20.0, "tv2": 4, "track": 10.0},
               ("xa/xbyp", "n1"): {"x": 120.0, "width": 5.0, "length": 10.0, "tv2": 2, "track": 10.0}}
    core_dict = section_core(placed, columns, [{"name": "xa", "in": "n0", "out": "n1"}])
    # an inner lead with its TopVia2 field, and a port lead with none, at each end
    leads = [{"length": 5.0, "width": 10.0, "vias": 20}, {"length": 10.0, "width": 7.0, "vias": 0}]
    core_dict["inductors"] = {
        "left": {"name": "xla", "nets": {"la": "rfa", "lb": "n0"}, "inner": "lb", "outer": "rfa", "leads": leads},
        "right": {"name": "xlb", "nets": {"la": "n1", "lb": "rfb"}, "inner": "la", "outer": "rfb", "leads": leads}}
    pieces = {p["name"]: p for p in core.path_pieces(core_dict, PORTS)}
    inner, outer = 0.018 * 5 / 10 + 1.1 / 20, 0.018 * 10 / 7
    assert pieces["Rpath_xla_lead"]["ohms"] == pytest.approx(inner, abs=1e-12)
    assert pieces["Rpath_xla_lead"]["move"] == {"inductor": "xla", "port": "rfa"}
    assert pieces["Rpath_xla_port"]["ohms"] == pytest.approx(outer, abs=1e-12)
    # the path row from the last column to the right end goes with the right inductor's inner lead
    assert pieces["Rpath_xlb_lead"]["ohms"] == pytest.approx(inner + 0.011 * 180 / 10, abs=1e-12)
    parts = core.path_resistance(core_dict, PORTS)
    assert parts["inductor leads"] == pytest.approx(2 * (inner + outer), abs=1e-12)
    assert parts["tracks"] == pytest.approx(0.011 * (100 + 20 + 180) / 10, abs=1e-12)


def test_series_arm_pieces_for_its_switches_and_single_resistors():
    sw = {"vias": {"d": {5: 2}, "s": {5: 4}}, "rf": {"d": (0.0, 1.0, 0.0), "s": (2.0, 3.0, 0.0)}}
    res = {"vias": {"a": {5: 5}, "b": {5: 10}}, "rf": {"a": (0.0, 10.0, 0.0), "b": (11.64, 15.0, 0.0)},
           "bus": (10.0, 2.0)}
    placed = [("xa/xr1", "rppd", {}, ["n0", "xa/c", "vss"], "upper", res),
              ("xa/xbyp", "rietra_sw", {}, ["n0", "n1", "gs0", "vdd", "vss"], "upper", sw),
              ("xa/xrep", "rietra_sw", {}, ["xa/c", "n1", "vdd", "vdd", "vss"], "upper", sw),
              ("xa/xr2", "rppd", {}, ["xa/c", "xa/m", "vss"], "lower", res)]
    column = {"width": 10.0, "length": 0.0, "tv2": 1, "track": 10.0}
    columns = {("xa/xr1", "n0"): dict(column, x=10.0), ("xa/xr1", "xa/c"): dict(column, x=20.0),
               ("xa/xbyp", "n0"): dict(column, x=40.0), ("xa/xbyp", "n1"): dict(column, x=50.0),
               ("xa/xrep", "xa/c"): dict(column, x=60.0), ("xa/xrep", "n1"): dict(column, x=70.0),
               ("xa/xr2", "xa/c"): dict(column, x=0.0), ("xa/xr2", "xa/m"): dict(column, x=5.0)}
    core_dict = section_core(placed, columns, [{"name": "xa", "in": "n0", "out": "n1"}])
    arms = {p["name"]: p for p in core.path_pieces(core_dict, PORTS) if p.get("arm")}
    assert sorted(arms) == ["Rpath_xa_xr1_c", "Rpath_xa_xr1_in", "Rpath_xa_xrep_c", "Rpath_xa_xrep_out"]
    # the resistor's input stands behind the section's input piece; the lower row's resistor is no arm
    assert arms["Rpath_xa_xr1_in"]["a"] == "n0__xa" and arms["Rpath_xa_xr1_in"]["b"] == "n0__xa_xr1"
    assert arms["Rpath_xa_xr1_in"]["move"] == {"resistor": ["n0", "xa_c"]}
    assert arms["Rpath_xa_xrep_out"]["move"] == {"gate": "xa_xrep_gi"}
    # the centre's track from each upper-row column to the middle of them (20 and 60)
    assert arms["Rpath_xa_xr1_c"]["parts"]["tracks"] == pytest.approx(0.011 * 20 / 10, abs=1e-12)
    landing = 0.018 * (10 / 3 + 13.32 - 10.0) / 2.0
    assert arms["Rpath_xa_xr1_c"]["parts"]["vias and device metal"] == pytest.approx(0.22 + landing, abs=1e-12)
    # the reference path's sum leaves the arms out
    assert sum(core.path_resistance(core_dict, PORTS).values()) == pytest.approx(
        sum(p["ohms"] for p in core.path_pieces(core_dict, PORTS) if not p.get("arm")), abs=1e-12)


def test_strapped_arm_pieces_run_on_the_strap_and_a_flipped_switch_swaps_its_terminals():
    sw = {"vias": {"d": {5: 2}, "s": {5: 4}}, "rf": {"d": (0.0, 1.0, 0.0), "s": (2.0, 3.0, 0.0)},
          "fingers": (2.5, 4), "bus": (2.0, 2.35)}
    res = {"vias": {"a": {5: 5}, "b": {5: 10}}, "rf": {"a": (0.0, 10.0, 0.0), "b": (11.64, 15.0, 0.0)},
           "bus": (10.0, 2.0)}
    placed = [("xa/xr1", "rppd", {}, ["n0", "xa/c", "vss"], "upper", res),
              ("xa/xbyp", "rietra_sw", {}, ["n0", "n1", "gs0", "vdd", "vss"], "upper", sw),
              ("xa/xrep", "rietra_sw", {}, ["xa/c", "n1", "vdd", "vdd", "vss"], "upper", sw)]
    column = {"width": 10.0, "length": 0.0, "tv2": 1, "track": 10.0}
    columns = {("xa/xr1", "n0"): dict(column, x=10.0), ("xa/xr1", "xa/c"): dict(column, x=20.0),
               ("xa/xbyp", "n0"): dict(column, x=40.0), ("xa/xbyp", "n1"): dict(column, x=50.0),
               ("xa/xrep", "n1"): dict(column, x=70.0)}
    core_dict = section_core(placed, columns, [{"name": "xa", "in": "n0", "out": "n1"}])
    core_dict["flipped"] = {"xa/xrep"}
    core_dict["straps"] = {("xa/xr1", "xa/c"): {"x": 20.0, "middle": 45.0, "tv2": 10, "height": 5.0, "riser": 0.0},
                           ("xa/xrep", "xa/c"): {"x": 70.0, "middle": 45.0, "tv2": 5, "height": 5.0, "riser": 0.01}}
    arms = {p["name"]: p for p in core.path_pieces(core_dict, PORTS) if p.get("arm")}
    strap = 0.011 * 25 / 5.0
    # no column and no track on a strapped terminal, and no landing along the device to a column
    assert arms["Rpath_xa_xr1_c"]["parts"] == pytest.approx(
        {"straps": 1.1 / 10 + strap, "vias and device metal": 2.2 / 10}, abs=1e-12)
    # the flipped replica: its drain's net (the centre) on the cell's source terminal
    strips = 0.110 * (2.5 / 0.21) / 2 / 2
    assert arms["Rpath_xa_xrep_c"]["parts"] == pytest.approx(
        {"straps": 1.1 / 5 + 0.01 + strap, "vias and device metal": 2.2 / 4 + strips}, abs=1e-12)
    assert arms["Rpath_xa_xrep_out"]["parts"]["vias and device metal"] == pytest.approx(2.2 / 2 + strips, abs=1e-12)
    assert arms["Rpath_xa_xrep_c"]["move"] == {"gate": "xa_xrep_gi"}


def test_strapped_terminal_has_no_landing_along_the_device():
    vias = {1: 1, 5: 1}
    info = {"vias": {"d": vias, "s": vias}, "fingers": (2.5, 4), "bus": (2.0, 2.35),
            "rf": {"d": (0.0, 2.0, 0.0), "s": (3.64, 5.64, 0.0)}}
    assert cells.terminal_ohms(info, "s", strapped=True) == pytest.approx(cells.terminal_ohms(info, "d"), abs=1e-12)


def test_table_straps_are_no_channel_arms():
    for name, (origin, tracks, arms, straps) in core.SECTIONS.items():
        assert not set(straps) & set(arms), name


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


def test_wiring_stays_on_a_node_that_the_pieces_leave_without_devices(tmp_path):
    devices = [("R$2", "R", ["n0__xa", "xa_c", "vss"], "rppd", {"w": "2u", "l": "1.79u"})]
    out = tmp_path / "core.spice"
    extract.write(devices, [("n0", "vss", 5e-15)], ["vss"], {}, str(out), ["Rpath_xa_in n0 n0__xa 0.2 tc1=3.53e-3"])
    assert "cw0 n0 vss 5f" in out.read_text()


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


# Floorplan

def test_second_column_as_wide_as_the_first_or_its_share():
    a, b = cells.columns(0.0, 12.0, wide=True)
    assert a == (0.0, 12.0) and b == pytest.approx((13.64, 25.64))
    a, b = cells.columns(0.0, 12.0, wide=True, share=1 / 3)
    assert b == pytest.approx((13.64, 17.64))
    # never under one via's column
    a, b = cells.columns(0.0, 3.0, wide=True, share=1 / 3)
    assert b[1] - b[0] == pytest.approx(cells.STUB)


@pytest.mark.parametrize("name, kind", [("xa8/xr1_17", "xr1"), ("xa8/xrep2", "xrep"), ("xa8/xbyp/xsw1", "xbyp"),
                                        ("xa05/xr1", "xr1"), ("xa4/xrl0_3", "xrl0"), ("xa4/xst/xrds1", "xst")])
def test_instance_kind_without_unit_or_chain_number(name, kind):
    assert core.kind(name) == kind


def bridged_tee():
    unit = {"w": 2e-6, "l": 1.79e-6}
    sw = {"w": 20e-6, "ng": 4}
    devices = [(f"xa/xr3a_{k}", "rppd", unit, ["n1", "xa/c", "vss"]) for k in range(3)]
    devices += [(f"xa/xr3b_{k}", "rppd", unit, ["xa/c", "n2", "vss"]) for k in range(3)]
    devices += [(f"xa/xr1_{k}", "rppd", unit, ["n1", "xa/b", "vss"]) for k in range(3)]
    devices += [("xa/xrep0", "rietra_sw", sw, ["xa/b", "xa/rep_1", "vdd", "vdd", "vss"]),
                ("xa/xrep1", "rietra_sw", sw, ["xa/rep_1", "n2", "vdd", "vdd", "vss"]),
                ("xa/xbyp", "rietra_sw", sw, ["n1", "n2", "gs4", "vdd", "vss"]),
                ("xa/xcph", "cap_cmim", unit, ["xa/c", "xa/m"]),
                ("xa/xst/xsw1", "rietra_sw", sw, ["xa/m", "xa/xst/mid", "gp4", "vdd", "vss"])]
    return {"name": "xa", "in": "n1", "out": "n2", "devices": devices}


def test_upper_row_input_side_replica_chain_bypass_output_side():
    section = bridged_tee()
    upper, lower = core.split_rows(section)
    # each side in netlist order, its unit resistors as one block
    assert [d[0] for d in upper] == ["xa/xr3a_0_block", "xa/xr1_0_block", "xa/xrep0", "xa/xbyp", "xa/xr3b_0_block",
                                     "xa/xrep1"]
    assert [d[0] for d in lower] == ["xa/xcph", "xa/xst/xsw1"]
    # only the bypass's columns stay as wide as the device
    assert section["path_nets"] == {"n1", "n2"}


def test_stacked_bypass_switches_side_by_side_and_its_inner_net_on_the_path_row():
    section = bridged_tee()
    sw = {"w": 20e-6, "ng": 4}
    rds = {"w": 0.5e-6, "l": 38e-6}
    section["devices"] = [d for d in section["devices"] if d[0] != "xa/xbyp"]
    section["devices"] += [("xa/xbyp/xsw1", "rietra_sw", sw, ["n1", "xa/xbyp/mid", "gs4", "vdd", "vss"]),
                           ("xa/xbyp/xsw2", "rietra_sw", sw, ["xa/xbyp/mid", "n2", "gs4", "vdd", "vss"]),
                           ("xa/xbyp/xrds1", "rppd", rds, ["n1", "xa/xbyp/mid", "vss"]),
                           ("xa/xbyp/xrds2", "rppd", rds, ["xa/xbyp/mid", "n2", "vss"])]
    upper, lower = core.split_rows(section)
    names = [d[0] for d in upper]
    assert names[names.index("xa/xbyp/xrds1"):names.index("xa/xbyp/xrds2") + 1] == \
        ["xa/xbyp/xrds1", "xa/xbyp/xsw1", "xa/xbyp/xsw2", "xa/xbyp/xrds2"]
    assert section["chain"] == ["n1", "xa/xbyp/mid", "n2"]


def test_path_device_left_out_of_the_upper_row_fails():
    section = bridged_tee()
    section["devices"].append(("xa/xshunt", "rppd", {"w": 2e-6, "l": 1.79e-6}, ["n1", "vss", "vss"]))
    with pytest.raises(core.Floorplan):
        core.split_rows(section)


def test_table_holds_every_section_in_path_order():
    netlist = cells.read_netlist(str(ROOT / "spice" / "rietra_core.spice"))
    sections = [instance for instance, nets, model, _ in netlist["rietra_core"][2] if model.startswith("rietra_")]
    assert sections == list(core.SECTIONS)
    origins = [entry[0] for entry in core.SECTIONS.values()]
    assert origins == sorted(origins) and origins[-1] < core.CORE_WIDTH


def test_parallel_units_their_own_block_the_rest_one_block():
    unit = {"w": 2e-6, "l": 1.79e-6}
    devices = [(f"xa/xr2_{k}", "rppd", unit, ["c", "m", "vss"]) for k in range(4)]
    devices += [("xa/xrl0_0", "rppd", unit, ["c", "t1", "vss"]), ("xa/xrl0_1", "rppd", unit, ["t1", "l0", "vss"]),
                ("xa/xrl1_0", "rppd", unit, ["c", "l1", "vss"])]
    order = core.row_order(devices)
    assert [(name, model) for name, model, _, _ in order] == [("xa/xr2_0_block", "units"),
                                                              ("xa/xrl0_0_block", "units")]
    assert len(order[0][2]["members"]) == 4 and len(order[1][2]["members"]) == 3


@pytest.fixture
def metal_tables():
    sheet, via = list(cells.SHEET), list(cells.VIA_OHM)
    yield
    cells.SHEET[:], cells.VIA_OHM[:] = sheet, via


def test_metal_variants_set_the_high_end_values(metal_tables):
    cells.use_metal("sheets")
    assert cells.SHEET[7] == 0.015 and cells.SHEET[1] == 0.135 and cells.VIA_OHM[1] == 9.0
    cells.use_metal("all")
    assert cells.VIA_OHM[1] == 20.0 and cells.VIA_OHM[6] == 2.2


def test_typical_metal_leaves_the_tables(metal_tables):
    cells.use_metal("typical")
    assert cells.SHEET[7] == 0.011 and cells.VIA_OHM[6] == 1.1


def test_unknown_metal_variant_fails(metal_tables):
    with pytest.raises(ValueError, match="typical, sheets or all"):
        cells.use_metal("low")

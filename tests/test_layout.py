import sys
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


def test_extraction_of_a_transistor_whose_gate_names_no_switch_fails(tmp_path):
    devices = [("M$1", "M", ["a", "nowhere", "b", "c"], "sg13_lv_nmos", {"W": "1u", "L": "0.13u"})]
    with pytest.raises(extract.CannotRun):
        extract.write(devices, [], ["a"], {}, str(tmp_path / "x.spice"))


def test_extraction_without_the_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(extract, "KLVS", str(tmp_path / "nothing"))
    with pytest.raises(extract.CannotRun):
        extract.klayout_devices(str(tmp_path / "x.gds"), str(tmp_path))

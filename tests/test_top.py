import re
import sys
from pathlib import Path

import pya
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import cells  # noqa: E402
import top  # noqa: E402


def test_macro_pins_are_the_schematics_ports_in_order():
    netlist = cells.read_netlist(str(ROOT / "spice" / "rietra.spice"))
    assert netlist["rietra"][0] == top.MACRO_PINS


@pytest.mark.parametrize("net, name", [("d0", "D[0]"), ("d4", "D[4]"), ("t40", "T4[0]"), ("t82", "T8[2]"),
                                       ("gs", "GS"), ("rfi", "RFI"), ("vss", "VSS")])
def test_pin_names_on_the_layout(net, name):
    assert top.pin_name(net) == name


def test_buses_of_the_stub():
    assert top.buses(top.MACRO_PINS) == [("RFI", 0), ("RFO", 0), ("D", 5), ("T4", 3), ("T8", 3), ("GS", 0),
                                         ("VDD", 0), ("VSS", 0)]


def test_verilog_stub_declares_every_pin_once():
    text = top.verilog_text("rietra", top.MACRO_PINS)
    assert "module rietra (" in text and text.rstrip().endswith("endmodule")
    assert re.search(r"input\s+wire \[4:0\] D\b", text)
    assert re.search(r"input\s+wire \[2:0\] T4\b", text)
    assert re.search(r"input\s+wire \[2:0\] T8\b", text)
    declared = re.findall(r"wire\s+(?:\[\d+:0\]\s+)?(\w+)", text)
    assert declared == ["RFI", "RFO", "D", "T4", "T8", "GS", "VDD", "VSS"]


def lef_rects(text):
    """{(section, layer): [rect]} of a LEF macro, section being a pin's name or OBS."""
    found, section, layer = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            section = words[1]
        elif words[:1] == ["OBS"]:
            section = "OBS"
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            found.setdefault((section, layer), []).append(tuple(float(w) for w in words[1:5]))
    return found


def test_lef_obstructs_every_metal_but_the_pins():
    pins = [("rfi", 6, pya.DBox(10, 0, 30, 10)), ("d0", 3, pya.DBox(50, 0, 50.4, 1)),
            ("vdd", 3, pya.DBox(60, 0, 66, 1))]
    text = top.lef_text("rietra", 100.0, 40.0, pins)
    assert "SIZE 100 BY 40 ;" in text
    rects = lef_rects(text)
    assert rects[("RFI", "TopMetal1")] == [(10, 0, 30, 10)]
    assert rects[("D[0]", "Metal3")] == [(50, 0, 50.4, 1)]
    assert "USE POWER ;" in text and "USE ANALOG ;" in text
    area = {layer: sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes)
            for (section, layer), boxes in rects.items() if section == "OBS"}
    assert set(area) == set(top.LEF_METALS)
    assert area["Metal1"] == pytest.approx(4000)
    assert area["TopMetal1"] == pytest.approx(4000 - 200)
    assert area["Metal3"] == pytest.approx(4000 - 0.4 - 6)

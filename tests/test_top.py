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


def labelled_cell():
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    for name, box in (("a", pya.DBox(0.37, 0.0, 0.63, 0.5)), ("vdd", pya.DBox(0.0, 9.1, 99.61, 11.1))):
        metal = cells.METAL[3 if name == "a" else 4][0]
        cell.shapes(layout.layer(metal, 0)).insert(box)
        cell.shapes(layout.layer(metal, 2)).insert(box)
        for purpose in (2, 25):
            cell.shapes(layout.layer(metal, purpose)).insert(pya.DText(name, box.center().x, box.center().y))
    return layout, cell


def test_pins_keep_their_sub_micron_boxes():
    layout, cell = labelled_cell()
    pins = top.read_pins(layout, cell)
    assert pins["a"][0] == 3 and pins["vdd"][0] == 4
    box = pins["a"][1]
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((0.37, 0.0, 0.63, 0.5))


def test_unlabel_takes_the_texts_and_keeps_the_metal():
    layout, cell = labelled_cell()
    top.unlabel(layout, [cell])
    assert top.read_pins(layout, cell) == {}
    assert sum(cell.shapes(index).size() for index in layout.layer_indexes()) == 4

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


def test_track_count_leaves_its_own_landings_out():
    # a 10 by 100 um TopMetal2 track, its first 20 um over its own TopMetal1 landing, then 30 um over Metal4
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rietra")
    landing = pya.DBox(0, 0, 10, 20)
    for number, box in ((cells.METAL[6], landing), (cells.METAL[4], pya.DBox(-5, 40, 15, 70)),
                        (cells.METAL[7], pya.DBox(0, 0, 10, 100))):
        cell.shapes(layout.layer(*number)).insert(box)
    track = {"name": "track_rfa", "block": "xdcin", "net": "rfa", "box": pya.DBox(0, 0, 10, 100),
             "own": [landing], "vias": [50, 40], "length": 80.0, "width": 10.0}
    counted = top.count_track(layout, cell, track)
    area, edge = top.TM2_SUBSTRATE
    metal4 = next(row for row in top.TM2_OVER if row[0] == "Metal4")
    assert counted["farad_parts"]["over Metal4"] == pytest.approx((300 * metal4[2] + 60 * metal4[3]) * 1e-18)
    # the far end's short edge is fringe to the substrate; the landing's end is the track's own net
    assert counted["farad_parts"]["over substrate"] == pytest.approx((500 * area + (100 + 10) * edge) * 1e-18)
    assert counted["ohms"] == pytest.approx(cells.VIA_OHM[6] * (1 / 50 + 1 / 40) + cells.SHEET[7] * 8)


def test_macro_extraction_puts_each_track_between_its_block_and_the_core():
    import extract_macro
    ports = ["rfi", "rfo", "vdd", "vss"]
    parts = [("xdcin", ["rfi", "rfa", "vss"], "rietra_dcblk", []),
             ("xcore", ["rfa", "rfb", "vdd", "vss"], "rietra_core", []),
             ("xdcout", ["rfo", "rfb", "vss"], "rietra_dcblk", []),
             ("xwa", ["rfa", "vss"], "cparasitic", ["c=9f"])]
    tracks = [{"name": "track_rfa", "block": "xdcin", "net": "rfa", "ohms": 0.25, "farads": 18e-15}]
    lines = extract_macro.join(ports, parts, tracks)
    assert "xdcin rfi rfa__xdcin vss rietra_dcblk" in lines
    assert "xcore rfa rfb vdd vss rietra_core" in lines
    assert "xdcout rfo rfb vss rietra_dcblk" in lines
    assert not any("cparasitic" in line for line in lines)
    assert "Rtrack_rfa rfa__xdcin rfa 0.25 tc1=3.53e-3" in lines
    assert "Ctrack_rfa_block rfa__xdcin vss 9f" in lines and "Ctrack_rfa_core rfa vss 9f" in lines


def test_macro_extraction_refuses_a_track_off_its_block():
    import extract_macro
    parts = [("xdcin", ["rfi", "rfx", "vss"], "rietra_dcblk", [])]
    tracks = [{"name": "track_rfa", "block": "xdcin", "net": "rfa", "ohms": 0.25, "farads": 18e-15}]
    with pytest.raises(extract_macro.CannotRun):
        extract_macro.join(["rfi", "vss"], parts, tracks)


def test_schematic_loads_must_be_the_counted_tracks(tmp_path):
    import extract_macro
    top = tmp_path / "rietra.spice"
    top.write_text(".subckt rietra rfi rfo vss\nxwa rfa vss cparasitic c=18.4f\nxwb rfb vss cparasitic c=8.6f\n.ends\n")
    tracks = [{"name": "track_rfa", "net": "rfa", "farads": 18.36e-15},
              {"name": "track_rfb", "net": "rfb", "farads": 8.63e-15}]
    extract_macro.check_loads(str(top), tracks)
    with pytest.raises(extract_macro.CannotRun, match="estimates 8.60 fF on rfb"):
        extract_macro.check_loads(str(top), [tracks[0], {**tracks[1], "farads": 12e-15}])
    with pytest.raises(extract_macro.CannotRun, match="tracks on"):
        extract_macro.check_loads(str(top), tracks[:1])

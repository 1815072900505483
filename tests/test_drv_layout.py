import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import cells  # noqa: E402
import drv  # noqa: E402


def copy_spice(tmp_path):
    for path in (ROOT / "spice").glob("*.spice"):
        shutil.copy(path, tmp_path / path.name)
    return tmp_path / "rietra_drv.spice"


def test_slices_follow_the_cores_gate_line_inputs():
    read = drv.read_drv(str(ROOT / "spice" / "rietra_drv.spice"))
    core = cells.read_netlist(str(ROOT / "spice" / "rietra_core.spice"))["rietra_core"][0]
    wanted = [p for p in core if p not in ("rfa", "rfb", "vdd", "vss")]
    assert [o for s in read["slices"] for o in s["outputs"]] == wanted
    assert [s["input"] for s in read["slices"]] == ["d0", "d1", "d2", "d3", "d4",
                                                     "t40", "t41", "t42", "t80", "t81", "t82"]
    assert read["gs"] == "gs"


def test_sizes_come_from_the_netlist():
    read = drv.read_drv(str(ROOT / "spice" / "rietra_drv.spice"))
    netlist = cells.read_netlist(str(ROOT / "spice" / "rietra_drv.spice"))
    rppd = [p for p in netlist["rietra_gsd"][2] if p[2] == "rppd"]
    assert [r["l"] for r in read["gsd"]["res"]] == [cells.parse_value(p[3]["l"]) for p in rppd]
    cap = next(p for p in netlist["rietra_gsd"][2] if p[2] == "sg13_lv_nmos")
    assert read["gsd"]["cap"]["w"] == cells.parse_value(cap[3]["w"])
    assert read["gsd"]["g3"] == {"a": "gs", "b": "dly"}
    assert read["gsd"]["g4"] == {"a": "db", "b": "na"}


def test_precharge_comes_from_the_netlist():
    read = drv.read_drv(str(ROOT / "spice" / "rietra_drv.spice"))
    netlist = cells.read_netlist(str(ROOT / "spice" / "rietra_drv.spice"))
    pre = next(p for p in netlist["rietra_gsd"][2] if p[2] == "sg13_lv_pmos")
    assert pre[1] == ["dly", "db", "vdd", "vdd"]
    assert (read["gsd"]["pre"]["w"], read["gsd"]["pre"]["l"]) == pytest.approx((2e-6, 0.13e-6))


@pytest.mark.parametrize("old, new", [
    # no precharge
    ("xpc dly db vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1\n", ""),
    # gate on dr: it would fight the RC while dly falls
    ("xpc dly db vdd", "xpc dly dr vdd"),
    # onto rm in place of dly
    ("xpc dly db vdd", "xpc rm db vdd"),
    # wider than the second inverter's PMOS, whose diffusion it shares
    ("xpc dly db vdd vdd sg13_lv_pmos w=2u", "xpc dly db vdd vdd sg13_lv_pmos w=4u"),
    # two fingers
    ("xpc dly db vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1", "xpc dly db vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2"),
])
def test_a_changed_precharge_is_refused(tmp_path, old, new):
    path = copy_spice(tmp_path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(drv.Drawing):
        drv.read_drv(str(path))


def test_changed_sizes_are_followed(tmp_path):
    path = copy_spice(tmp_path)
    text = path.read_text().replace("xmc vss dly vss vss sg13_lv_nmos w=10u l=8u",
                                    "xmc vss dly vss vss sg13_lv_nmos w=12u l=9u")
    path.write_text(text)
    cap = drv.read_drv(str(path))["gsd"]["cap"]
    assert (cap["w"], cap["l"]) == pytest.approx((12e-6, 9e-6))


def test_a_rewired_delay_is_refused(tmp_path):
    path = copy_spice(tmp_path)
    # the second NAND2 fed from dr in place of db
    text = path.read_text().replace("xny db na y vdd vss rietra_nand2", "xny dr na y vdd vss rietra_nand2")
    path.write_text(text)
    with pytest.raises(drv.Drawing):
        drv.read_drv(str(path))


def test_outputs_out_of_the_cores_order_are_refused(tmp_path):
    path = copy_spice(tmp_path)
    core = tmp_path / "rietra_core.spice"
    core.write_text(core.read_text().replace("gs0 gp0 gs1 gp1", "gp0 gs0 gs1 gp1", 1))
    with pytest.raises(drv.Drawing):
        drv.read_drv(str(path))


def drawn_pins(tmp_path):
    """Draw rietra_drv into tmp_path and read back its labelled pins: {name: (metal layer, box)}."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not shutil.which("klayout") or not kit.is_dir():
        pytest.skip("KLayout or the kit's KLayout technology is missing")
    gds = tmp_path / "rietra_drv.gds"
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "drv.py"), "-rd", f"out={gds}"], check=True,
                   env={**os.environ, "KLAYOUT_PATH": str(kit)}, capture_output=True)
    db = pytest.importorskip("klayout.db")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    pins = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25:
            continue
        shapes = db.Region(top.shapes(layout.layer(info.layer, 2)))
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = db.Point(shape.text.x, shape.text.y)
                box = next(p.bbox() for p in shapes.each() if p.bbox().contains(point))
                pins[shape.text.string] = (info.layer, box.to_dtype(layout.dbu))
    return pins, top.dbbox()


def test_drawn_pins_on_their_edges_in_the_cores_order(tmp_path):
    pins, box = drawn_pins(tmp_path)
    ports = cells.read_netlist(str(ROOT / "spice" / "rietra_drv.spice"))["rietra_drv"][0]
    assert set(pins) == set(ports)
    core = cells.read_netlist(str(ROOT / "spice" / "rietra_core.spice"))["rietra_core"][0]
    outputs = [p for p in core if p not in ("rfa", "rfb", "vdd", "vss")]
    # gate lines on Metal3 at the top edge, left to right in the core's order
    assert all(pins[p][0] == 30 and abs(pins[p][1].top - box.top) < 1e-6 for p in outputs)
    xs = [pins[p][1].center().x for p in outputs]
    assert xs == sorted(xs)
    # inputs on Metal3 at the bottom edge, supplies on Metal4
    inputs = [p for p in ports if p not in outputs and p not in ("vdd", "vss")]
    assert all(pins[p][0] == 30 and abs(pins[p][1].bottom - box.bottom) < 1e-6 for p in inputs)
    assert pins["vdd"][0] == 50 and pins["vss"][0] == 50
    assert min(pins["vdd"][1].height(), pins["vss"][1].height()) >= 2.0

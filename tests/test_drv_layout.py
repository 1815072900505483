import shutil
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

import re
from pathlib import Path

import numpy as np
import pytest

from rietra import model, session
from rietra.measure import CODES


# Verilog-A section against a known pad

def section_s21_db(tmp_path, card: str) -> tuple[float, float]:
    osdi = model.compile_model(tmp_path)
    deck = tmp_path / "pad.sp"
    deck.write_text("\n".join([
        "* one model section between 50 ohm ports", ".control", f"pre_osdi {osdi}", ".endc",
        f".model pad rietra_section {card}",
        "vctl ctl 0 dc 0", "vp1 in 0 dc 0 ac 1 portnum 1 z0 50", "vp2 out 0 dc 0 ac 1 portnum 2 z0 50",
        "npad in out ctl 0 0 0 0 pad", ".control", "sp lin 1 2.45g 2.45g", "wrdata pad.txt s_2_1 s_1_1", ".endc", ".end", ""]))
    model.run(deck.read_text(), tmp_path / "pad.log", tmp_path)
    data = np.loadtxt(tmp_path / "pad.txt", ndmin=2)
    return 20 * np.log10(abs(data[0, 1] + 1j * data[0, 2])), 20 * np.log10(abs(data[0, 4] + 1j * data[0, 5]))


def test_a_matched_pad_gives_its_loss(tmp_path):
    s21, s11 = section_s21_db(tmp_path, "loss0_db_t0=3 phase0_deg_t0=-1.5 s110_db_t0=-60 s220_db_t0=-60")
    assert s21 == pytest.approx(-3.0, abs=0.002)
    assert s11 < -50


def test_a_mismatched_state_keeps_its_loss_and_match(tmp_path):
    # A8's attenuation state at typ
    s21, s11 = section_s21_db(tmp_path, "loss0_db_t0=8.92 phase0_deg_t0=-3.18 s110_db_t0=-29.87 "
                                        "s110_deg_t0=-117.2 s220_db_t0=-28.88 s220_deg_t0=-117.8")
    assert s21 == pytest.approx(-8.92, abs=0.002)
    assert s11 == pytest.approx(-29.87, abs=0.01)


def test_a_state_outside_the_model_stops_the_run(tmp_path):
    # a matched pad with 20 degrees of lead needs an inductive shunt branch
    with pytest.raises(session.SimulationError, match="not a resistance with a capacitance"):
        section_s21_db(tmp_path, "loss0_db_t0=3 phase0_deg_t0=20 s110_db_t0=-60 s220_db_t0=-60")


def test_a_reactive_pad_keeps_its_loss(tmp_path):
    # 20 degrees of lag: series arms as reactive as they are resistive
    s21, s11 = section_s21_db(tmp_path, "loss0_db_t0=3 phase0_deg_t0=-20 s110_db_t0=-60 s220_db_t0=-60")
    assert s21 == pytest.approx(-3.0, abs=0.002)
    assert s11 < -50


# figures

def pairs(offset_db: float, code: int):
    core = {c: np.full(session.BAND.points, 0.5 + 0.1j) for c in CODES}
    model_s21 = {c: value.copy() for c, value in core.items()}
    model_s21[code] = model_s21[code] * 10 ** (offset_db / 20)
    return core, model_s21


@pytest.mark.parametrize("offset", [0.2, -0.35])
def test_worst_difference_keeps_its_sign_and_code(offset):
    values = model.figures(*pairs(offset, 13))
    assert values["s21_error_db"] == pytest.approx(abs(offset), abs=1e-9)
    assert values["s21_error_signed_db"] == pytest.approx(offset, abs=1e-9)
    assert values["s21_error_code"] == 13


def test_unequal_differences_in_both_orders():
    core, model_s21 = pairs(0.1, 3)
    model_s21[20] = model_s21[20] * 10 ** (-0.3 / 20)
    assert model.figures(core, model_s21)["s21_error_code"] == 20
    core, model_s21 = pairs(-0.3, 3)
    model_s21[20] = model_s21[20] * 10 ** (0.1 / 20)
    assert model.figures(core, model_s21)["s21_error_code"] == 3


def test_a_missing_code_fails():
    core, model_s21 = pairs(0.1, 3)
    del model_s21[31]
    with pytest.raises(ValueError):
        model.figures(core, model_s21)


# the core's chain and the attribution of its extraction

CASES = Path(__file__).parent / "cases" / "model"


def test_the_chain_follows_the_schematic():
    assert [stage.name for stage in model.CHAIN] == ["xla", "xa05", "xa8", "xa2", "xa4", "xa1", "xlb"]
    assert model.PATH == ("rfa", "n0", "n1", "n2", "n3", "n4", "n5", "rfb")
    assert [(stage.bit, stage.trim) for stage in model.SECTIONS] == [(0, None), (4, "t8"), (2, None), (3, "t4"),
                                                                      (1, None)]


def test_attribution_of_a_small_core():
    cuts = model.attribute((CASES / "core.spice").read_text())
    wiring = {name: round(cut.wiring_f * 1e15, 6) for name, cut in cuts.cuts.items()}
    # n1's 10 fF shared by A0.5 and A8, the 6 fF between A0.5 and A4 split in halves, 0.5 fF between gate lines out
    assert wiring == {"xla": 3.0, "xa05": 9.0, "xa8": 8.5, "xa2": 4.0, "xa4": 3.0, "xa1": 0.0, "xlb": 0.0}
    assert cuts.moved_f == pytest.approx(6e-15)
    assert cuts.fixed_f == pytest.approx(0.5e-15)
    assert {name: cut.path_ohm for name, cut in cuts.cuts.items() if cut.path_ohm} == {"xla": 0.5, "xa8": 1.0}
    # the bleed resistors stay out of every run, so a fault in them shows
    assert cuts.dropped == ["xr8", "xr9"]
    assert "cw5_a xa05_c n1 3e-15" in cuts.cuts["xa05"].lines
    assert "cw5_b xa4_c n3 3e-15" in cuts.cuts["xa4"].lines
    assert cuts.cuts["xa8"].nodesets == [".nodeset v(xa8_xbyp_bi)=0", ".nodeset v(xa8_xbyp_nw)=1.2"]
    text = model.cut_subckt(cuts.cuts["xa8"], cuts.ports)
    assert ".subckt cut_xa8 n1 n2 gs0 gp0" in text
    assert "xm2 n1__xa8 xa8_xbyp_gi n2__xa8 xa8_xbyp_bi" in text


def test_the_inductors_and_their_wiring_stand_in_the_model():
    cuts = model.attribute((CASES / "core.spice").read_text())
    subckt = model.model_subcircuit([], cuts)
    assert "rpath_xla_in rfa rfa__xla 0.5 tc1=3.53e-3" in subckt
    assert "xl1 rfa__xla n0 vss inductor2" in subckt
    assert "nxa8 n1 n2 d4 t80 t81 t82 vss rietra_a8_model" in subckt
    assert "nxa05 n0 n1 d0 vss vss vss vss rietra_a05_model" in subckt
    assert f"rbleeda rfa vss {model.BLEED_OHM:g}" in subckt


@pytest.mark.parametrize("old, new, message", [
    ("Rpath_xa8_in n1", "Rpath_xa9_in n1", "names no stage"),
    ("Rpath_xa8_out n2__xa8 n2 0.16", "Rpath_xa8_out n2__xa8 n2 ohms", "not a number"),
    ("Rpath_xa8_out n2__xa8 n2 0.16", "Rpath_xa8_out n2__xa8 n3 0.16", "outside xa8"),
    ("cw3 vss n1 10f", "cw3 vss n1 ten", "not a number"),
    ("xR6 n4 xa1_c", "xR6 xa4_c xa1_c", "reaches xa1 and xa4"),
    ("xR7 xa1_c n5", "xR7 xa1_c stray", "belongs to no stage"),
    ("xR2 n2 xa2_c vss rppd w=2u l=1.79u\nxR3 xa2_c n3 vss rppd w=2u l=1.79u\n", "", "no device of xa2"),
    (".subckt rietra_core", ".subckt rietra_top", "0 definitions of rietra_core"),
    (".ends rietra_core", "", "no .ends"),
])
def test_a_garbled_or_missing_core_fails(old, new, message):
    text = (CASES / "core.spice").read_text()
    assert old in text
    with pytest.raises(model.AttributionError, match=message):
        model.attribute(text.replace(old, new))


# S-parameters at the macro's pins

def two_port(s11, s21, s22, points=3):
    return np.tile(np.array([[s11, s21], [s21, s22]], dtype=complex), (points, 1, 1))


def test_a_thru_changes_nothing_and_two_pads_add():
    pad = two_port(0, 10 ** (-3 / 20), 0)
    assert np.allclose(model.cascade(two_port(0, 1, 0), pad), pad)
    assert np.allclose(model.db(model.cascade(pad, pad)[:, 1, 0]), -6.0)


def test_the_output_block_is_turned_round():
    # a block that reflects only on its outer side must reflect at both pins
    block = two_port(0.2, np.sqrt(1 - 0.04), 0.0)
    pins = model.at_pins(two_port(0, 1, 0), block)
    assert np.allclose(pins[:, 0, 0], 0.2) and np.allclose(pins[:, 1, 1], 0.2)


# compression

def test_the_law_follows_the_transistors():
    def core(low, high):
        return {f"transistors_c00_{model.tag(model.CHECK_DBM)}_db": low,
                f"transistors_c00_{model.tag(model.FIT_DBM)}_db": high}
    step = 10 ** ((model.FIT_DBM - model.CHECK_DBM) / 10)
    assert model.law_exponent(core(0.1, 0.1 * step), 0) == pytest.approx(2.0)
    assert model.law_exponent(core(0.05, 0.05 * step ** 2), 0) == pytest.approx(4.0)
    # a state that does not compress, or expands, takes the cubic
    assert model.law_exponent(core(-0.01, 0.02), 0) == 2.0
    assert model.law_exponent(core(0.02, 0.01), 0) == 2.0


def test_the_level_is_the_peak_the_section_sees():
    stage = model.SECTIONS[0]
    core = {f"{stage.name}_c00_{model.tag(model.FIT_DBM)}_db": -0.1,
            f"{stage.name}_c00_{model.tag(model.FIT_DBM)}_peak_v": 1.0,
            f"transistors_c00_{model.tag(model.CHECK_DBM)}_db": 0.0,
            f"transistors_c00_{model.tag(model.FIT_DBM)}_db": 0.0}
    # 1 V peak across 50 ohm is 10 mW, +10 dBm, for a matched section
    change, level, exponent = model.compression_parameters(stage, "reference", 0j, core, scale=0.5)
    assert (change, exponent) == (-0.05, 2.0)
    assert level == pytest.approx(10.0)


def test_each_section_takes_its_own_ratio():
    nets = {net: 1.0 for net in model.PATH}
    small = {"v(src)": 2.0, "v(rfo)": 1.0, **{model.probe(net): value for net, value in nets.items()}}
    amplitudes = {}
    for code, levels in model.COMPRESSION_RUNS.items():
        for level in levels:
            big = dict(small)
            if level != model.SMALL_DBM:
                # A8 alone loses 1 dB, and everything after it with it
                after = model.PATH[model.PATH.index("n2"):]
                big |= {model.probe(net): 10 ** (-1 / 20) for net in after} | {"v(rfo)": 10 ** (-1 / 20)}
            amplitudes[code, level] = big
    values = model.in_core(amplitudes)
    assert values[f"xa8_c00_{model.tag(model.FIT_DBM)}_db"] == pytest.approx(-1.0)
    assert values[f"xa2_c00_{model.tag(model.FIT_DBM)}_db"] == pytest.approx(0.0)
    assert values[f"transistors_c31_{model.tag(model.CHECK_DBM)}_db"] == pytest.approx(1.0)


def test_a_missing_or_short_sweep_fails(tmp_path):
    with pytest.raises(session.SimulationError):
        model.read_columns(tmp_path / "c00.txt", model.COMPARED)
    (tmp_path / "c00.txt").write_text("2.4e9 1 0 2.4e9 1 0\n")
    with pytest.raises(session.SimulationError):
        model.read_columns(tmp_path / "c00.txt", model.COMPARED)


# the model files at the macro's pins

def test_a_dc_block_tee_comes_back():
    from rietra import modelgen
    tee = {"r_outer": 0.02, "c_outer": 15e-12, "r_shunt": 0.0, "c_shunt": 71e-15, "r_inner": 3.5, "l_inner": 0.0}
    frequencies = session.BAND.frequencies_hz()
    s = modelgen.tee_s(tee, frequencies)
    back = modelgen.block_tee(s[model.CENTRE], frequencies[model.CENTRE])
    assert back == pytest.approx(tee, rel=1e-6, abs=1e-9)



def test_a_drawn_block_with_a_capacitive_inner_arm_keeps_its_s21():
    from rietra import modelgen
    w = 2 * np.pi * session.CENTRE_HZ
    z = {"outer": 0.024 - 3.67j, "shunt": -0.0017 - 604.7j, "inner": 0.069 - 0.64j}
    zmat = np.array([[z["outer"] + z["shunt"], z["shunt"]], [z["shunt"], z["inner"] + z["shunt"]]])
    s = (zmat - 50 * np.eye(2)) @ np.linalg.inv(zmat + 50 * np.eye(2))
    tee = modelgen.block_tee(s, session.CENTRE_HZ)
    # the inner arm's capacitance joins the outer arm's, and the shunt's few mohm below zero are no resistance
    assert tee["c_outer"] == pytest.approx(1 / (w * 4.31), rel=1e-3)
    assert tee["l_inner"] == 0 and tee["r_shunt"] == 0 and tee["r_inner"] == pytest.approx(0.069)
    again = modelgen.tee_s(tee, [session.CENTRE_HZ])[0]
    assert abs(model.db(again[1, 0]) - model.db(s[1, 0])) < 1e-4

def test_a_dc_block_that_is_no_tee_fails():
    from rietra import modelgen
    tee = {"r_outer": 0.02, "c_outer": 15e-12, "r_shunt": 0.0, "c_shunt": 71e-15, "r_inner": 3.5, "l_inner": 0.0}
    s = modelgen.tee_s(tee, [2.45e9])[0]
    with pytest.raises(modelgen.ModelError):
        modelgen.block_tee(s[::-1, ::-1], 2.45e9)


def test_the_committed_model_loads_and_its_trim_pins_act(tmp_path):
    osdi = model.compile_model(tmp_path)
    netlist = session.ROOT / "model" / "rietra_typ.spice"
    stated = float(re.search(r"Reference loss (\S+) dB", netlist.read_text()).group(1))
    lines = ["* the committed model at typical", ".control", f"pre_osdi {osdi}", ".endc", f".include {netlist}",
             "vh h 0 1.2", "vp1 rfi 0 dc 0 ac 1 portnum 1 z0 50", "vp2 rfo 0 dc 0 ac 1 portnum 2 z0 50",
             "vd4 d4 0 dc 0", "vt0 t0 0 dc 0", "vt1 t1 0 dc 0", "vt2 t2 0 dc 1.2",
             "xatt rfi rfo 0 0 0 0 d4 0 0 h t0 t1 t2 0 h 0 rietra_model", ".control"]
    for name, d4, trim in (("ref", 0, 4), ("a8", 1.2, 4), ("a8t7", 1.2, 7)):
        lines += [f"alter vd4 dc={d4}", *(f"alter vt{bit} dc={1.2 * ((trim >> bit) & 1)}" for bit in range(3)),
                  "sp lin 1 2.45g 2.45g", f"wrdata {name}.txt s_2_1"]
    lines += [".endc", ".end", ""]
    model.run("\n".join(lines), tmp_path / "user.log", tmp_path)
    loss = {name: -model.db(complex(*np.loadtxt(tmp_path / f"{name}.txt")[1:3])) for name in ("ref", "a8", "a8t7")}
    assert loss["ref"] == pytest.approx(stated, abs=0.005)
    assert loss["a8"] - loss["ref"] == pytest.approx(8.0, abs=0.3)
    # three codes up move the 8 dB step by some 0.03 dB each (the trim sweep in the design notes)
    assert 0.05 < loss["a8t7"] - loss["a8"] < 0.3


def test_a_schematic_core_gives_each_stage_its_instance():
    cuts = model.attribute(model.SCHEMATIC.read_text())
    assert [cut.lines[0].split()[0] for cut in cuts.cuts.values()] == [stage.name for stage in model.CHAIN]
    assert cuts.dropped == ["xbla", "xblb"] and cuts.moved_f == 0


def test_track_loads_follow_the_macro_top(tmp_path):
    from rietra import modelgen
    top = tmp_path / "rietra.spice"
    top.write_text(".subckt rietra rfi rfo vss\nxwa rfa vss cparasitic c=18.4f\nxwb rfb vss cparasitic c=8.6f\n.ends\n")
    assert modelgen.track_loads(top) == ["cwa rfa vss 18.4f", "cwb rfb vss 8.6f"]
    top.write_text("xwa rfa vss cparasitic 18.4f\n")
    with pytest.raises(modelgen.ModelError, match="not read"):
        modelgen.track_loads(top)


def test_the_compare_session_shunts_every_node_before_its_first_analysis(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    lines = model.compare_deck("", tmp_path / "rietra.osdi", 1.08, -40).splitlines()
    analyses = [k for k, line in enumerate(lines) if line.split()[:1] in (["op"], ["sp"], ["tran"])]
    assert lines.index(f"option rshunt={model.SHUNT_OHM:g}") < analyses[0]
    assert model.SHUNT_OHM >= 1e12
    # the core's gate lines still come from the drivers, as in the macro
    assert any(line.startswith("xdrv ") for line in lines)
    assert len([line for line in lines if line.startswith("wrdata states/c")]) == 32 + 7 * 3

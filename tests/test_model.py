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
        "npad in out ctl 0 pad", ".control", "sp lin 1 2.45g 2.45g", "wrdata pad.txt s_2_1 s_1_1", ".endc", ".end", ""]))
    model.run(deck.read_text(), tmp_path / "pad.log", tmp_path)
    data = np.loadtxt(tmp_path / "pad.txt", ndmin=2)
    return 20 * np.log10(abs(data[0, 1] + 1j * data[0, 2])), 20 * np.log10(abs(data[0, 4] + 1j * data[0, 5]))


def test_a_matched_pad_gives_its_loss(tmp_path):
    s21, s11 = section_s21_db(tmp_path, "loss0_db=3 phase0_deg=-1.5 s110_db=-60 s220_db=-60")
    assert s21 == pytest.approx(-3.0, abs=0.002)
    assert s11 < -50


def test_a_mismatched_state_keeps_its_loss_and_match(tmp_path):
    # A8's attenuation state at typ
    s21, s11 = section_s21_db(tmp_path, "loss0_db=8.92 phase0_deg=-3.18 s110_db=-29.87 s110_deg=-117.2 "
                                        "s220_db=-28.88 s220_deg=-117.8")
    assert s21 == pytest.approx(-8.92, abs=0.002)
    assert s11 == pytest.approx(-29.87, abs=0.01)


def test_a_state_outside_the_model_stops_the_run(tmp_path):
    # a matched pad with 20 degrees of lag needs series arms as reactive as they are resistive
    with pytest.raises(session.SimulationError, match="outside the model"):
        section_s21_db(tmp_path, "loss0_db=3 phase0_deg=-20 s110_db=-60 s220_db=-60")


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


# compression search output

def test_compression_is_read_with_its_sign():
    assert model.read_compression("x\ncompression_db = -0.0866\ncompression_dbm = 15\n") == (-0.0866, 15.0)


@pytest.mark.parametrize("log", ["compression_db = -0.1\n",
                                 "compression_db = -0.1\ncompression_dbm = 15\ncompression_dbm = 15\n",
                                 "compression_db = nothing\ncompression_dbm = 15\n", ""])
def test_missing_doubled_or_garbled_compression_fails(log):
    with pytest.raises(session.SimulationError):
        model.read_compression(log)


def test_a_missing_or_short_sweep_fails(tmp_path):
    with pytest.raises(session.SimulationError):
        model.read_pair(tmp_path / "c00.txt")
    (tmp_path / "c00.txt").write_text("2.4e9 1 0 2.4e9 1 0\n")
    with pytest.raises(session.SimulationError):
        model.read_pair(tmp_path / "c00.txt")

import numpy as np
import pytest

from rietra import session, walk
from rietra.transient import WaveformError

STOP_S = walk.STOP_S
CARRIER_V = 0.08
BLOCKER_V = 0.8
LOW_PRODUCT_HZ, HIGH_PRODUCT_HZ = walk.PRODUCTS_HZ

# signed step error of each walked code in dB, positive where the state is too deep
CARRIER_DB = {1: 0.0, 2: 0.05, 4: -0.2, 8: 0.0, 16: 0.3, 15: 0.0, 31: -0.1}
# the blocker's own steps, deliberately unlike the carrier's
BLOCKER_DB = {1: -0.3, 2: 0.0, 4: 0.4, 8: -0.6, 16: 0.0, 15: 0.2, 31: 0.5}


def uneven_time(seed=3):
    """Time points as a transient run takes them: steps of 5 to 20 ps."""
    steps = np.random.default_rng(seed).uniform(5e-12, 20e-12, int(STOP_S / 9e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < STOP_S], STOP_S)


def peaks(reference_v, planted):
    return np.array([reference_v * 10 ** (-(0.5 * code + planted.get(code, 0.0)) / 20) for code in walk.WALK])


def synthetic_output(time, carrier=None, blocker=None, drift_slot=None, drift_db=0.0):
    """Both tones per slot at their own peaks and phases, with third-order products, harmonics, a DC ramp,
    a larger swing before the window that must not count, and optionally a carrier drifting across one window."""
    carrier = peaks(CARRIER_V, CARRIER_DB) if carrier is None else carrier
    blocker = peaks(BLOCKER_V, BLOCKER_DB) if blocker is None else blocker
    voltage = np.zeros_like(time)
    for slot in range(len(walk.WALK)):
        change = walk.LEAD_S + slot * walk.SLOT_S
        inside = (time >= (change if slot else 0.0)) & (time < change + walk.SLOT_S)
        t = time[inside]
        since = t - change
        c, b = carrier[slot], blocker[slot]
        if slot == drift_slot:
            c = c * 10 ** (drift_db / 20 * (since - walk.SETTLE_S) / walk.WINDOW_S)
        voltage[inside] = (c * np.sin(2 * np.pi * walk.CARRIER_HZ * t + 0.7 * slot)
                           + b * np.sin(2 * np.pi * walk.BLOCKER_HZ * t - 1.1 * slot)
                           + 0.01 * b * np.sin(2 * np.pi * LOW_PRODUCT_HZ * t + 0.3)
                           + 0.002 * b * np.sin(2 * np.pi * HIGH_PRODUCT_HZ * t)
                           + 0.05 * c * np.sin(2 * np.pi * 3 * walk.CARRIER_HZ * t)
                           + 0.02 * b * np.sin(2 * np.pi * 2 * walk.BLOCKER_HZ * t)
                           + 2e-3 + 1e-3 * since / walk.SLOT_S)
        early = since < 0.8 * walk.SETTLE_S
        voltage[np.flatnonzero(inside)[early]] *= 1.5
    voltage[-1] = voltage[-2]
    return voltage


def write_waveform(path, time, voltage):
    rows = "".join(f" {t:.12e} {v:.12e} \n" for t, v in zip(time, voltage))
    path.write_text(" time v(rfo) \n" + rows)
    return path


@pytest.fixture(scope="module")
def record():
    time = uneven_time()
    return time, synthetic_output(time)


def test_sources_offer_their_powers():
    assert walk.source_peak_v(-10.0) == pytest.approx(0.2)
    assert walk.source_peak_v(10.0) == pytest.approx(2.0)
    assert walk.output_dbm(0.1) == pytest.approx(-10.0)


def test_window_holds_five_beats_of_every_tone():
    assert walk.WINDOW_S == pytest.approx(100e-9)
    for frequency in walk.TONES_HZ:
        assert walk.WINDOW_S * frequency == pytest.approx(round(walk.WINDOW_S * frequency), abs=1e-6)
    assert sorted(walk.PRODUCTS_HZ) == pytest.approx([2.35e9, 2.50e9])


def test_windows_start_after_each_code_change():
    assert walk.LEAD_S == pytest.approx(60e-9)
    for slot, (start, stop) in enumerate(walk.windows()):
        assert start == pytest.approx(walk.LEAD_S + slot * walk.SLOT_S + 20e-9)
        assert stop == pytest.approx(start + 100e-9)
        assert stop < walk.LEAD_S + (slot + 1) * walk.SLOT_S
    assert stop < walk.STOP_S


def test_window_must_fit_its_slot():
    with pytest.raises(ValueError, match="do not fit"):
        walk.windows(slot_s=110e-9)


@pytest.mark.parametrize("window_s", [99e-9, 100.2e-9])
def test_window_of_no_whole_number_of_periods_fails(window_s, record):
    with pytest.raises(ValueError, match="not a whole number"):
        walk.windows(window_s=window_s, slot_s=200e-9)
    with pytest.raises(ValueError, match="not a whole number"):
        walk.fit_window(*record, 20e-9, 20e-9 + window_s)


@pytest.mark.parametrize("bit", range(5))
def test_code_levels_walk_the_codes(bit):
    pwl = walk.code_levels(bit, 1.08)
    numbers = np.array(pwl.removeprefix("pwl(").removesuffix(")").split(), dtype=float)
    time, level = numbers[0::2], numbers[1::2]
    assert time[0] == 0.0
    for slot, code in enumerate(walk.WALK):
        middle = walk.LEAD_S + (slot + 0.5) * walk.SLOT_S
        assert np.interp(middle, time, level) == pytest.approx(1.08 * ((code >> bit) & 1))
    assert np.max(np.diff(time)[np.diff(level) != 0]) == pytest.approx(walk.EDGE_S)
    changes = walk.LEAD_S + walk.SLOT_S * np.arange(1, len(walk.WALK))
    np.testing.assert_allclose(time[1:], np.stack([changes, changes + walk.EDGE_S], axis=1).ravel(), rtol=1e-5)


def test_tones_of_every_slot_recovered(record):
    phasors, beats = walk.slot_fits(*record)
    amplitudes = np.abs(phasors)
    np.testing.assert_allclose(amplitudes[:, 0], peaks(CARRIER_V, CARRIER_DB), rtol=2e-4)
    np.testing.assert_allclose(amplitudes[:, 1], peaks(BLOCKER_V, BLOCKER_DB), rtol=2e-4)
    np.testing.assert_allclose(amplitudes[:, 2], 0.01 * peaks(BLOCKER_V, BLOCKER_DB), rtol=2e-3)
    np.testing.assert_allclose(amplitudes[:, 3], 0.002 * peaks(BLOCKER_V, BLOCKER_DB), rtol=1e-2)
    # the carrier is a sine at 0.7 rad per slot, which is -90 degrees from a cosine at the window's start
    start = np.array([start for start, _ in walk.windows()])
    expected = 0.7 * np.arange(len(walk.WALK)) + 2 * np.pi * walk.CARRIER_HZ * start - np.pi / 2
    np.testing.assert_allclose(np.angle(phasors[:, 0] * np.exp(-1j * expected)), 0, atol=1e-3)
    # both beats are referred to the window's start, so they match the window's phasor
    for beat in (0, 1):
        np.testing.assert_allclose(np.abs(beats[:, beat, 0]), np.abs(phasors[:, 0]), rtol=2e-4)
        np.testing.assert_allclose(np.angle(beats[:, beat, 0] / phasors[:, 0]), 0, atol=1e-3)


def test_figures_of_a_known_walk(tmp_path, record):
    path = write_waveform(tmp_path / "rfo.txt", *record)
    values = walk.figures(*walk.slot_fits(*walk.read_waveform(path, STOP_S)))
    assert values["error_db"] == pytest.approx(0.3, abs=2e-3)
    assert values["error_signed_db"] == pytest.approx(0.3, abs=2e-3)
    assert values["error_code"] == 16
    for code, planted in CARRIER_DB.items():
        assert values[f"step_c{code:02d}_db"] == pytest.approx(0.5 * code + planted, abs=2e-3)
    assert values["il_ref_db"] == pytest.approx(-10 - walk.output_dbm(CARRIER_V), abs=2e-3)
    assert values["blocker_error_signed_db"] == pytest.approx(-0.6, abs=2e-3)
    assert values["blocker_error_code"] == 8
    assert values["blocker_il_ref_db"] == pytest.approx(10 - walk.output_dbm(BLOCKER_V), abs=2e-3)
    # the largest product is the lower one, 40 dB under the blocker at code 0
    assert values["im3_dbm"] == pytest.approx(walk.output_dbm(0.01 * BLOCKER_V), abs=0.02)
    assert values["im3_code"] == 0
    assert abs(values["drift_db"]) < 1e-3


@pytest.mark.parametrize("planted, signed, code", [({4: 0.3, 31: -0.4}, -0.4, 31), ({4: -0.4, 31: 0.3}, -0.4, 4),
                                                   ({4: 0.4, 31: -0.3}, 0.4, 4), ({4: -0.3, 31: 0.4}, 0.4, 31)])
def test_worst_code_in_either_order(planted, signed, code):
    time = uneven_time()
    values = walk.figures(*walk.slot_fits(time, synthetic_output(time, carrier=peaks(CARRIER_V, planted))))
    assert values["error_signed_db"] == pytest.approx(signed, abs=2e-3)
    assert values["error_db"] == pytest.approx(abs(signed), abs=2e-3)
    assert values["error_code"] == code


@pytest.mark.parametrize("drift_db", [0.2, -0.2])
def test_carrier_drifting_across_its_window_fails(drift_db):
    time = uneven_time()
    fits = walk.slot_fits(time, synthetic_output(time, drift_slot=4, drift_db=drift_db))
    with pytest.raises(ValueError, match="still moves .* code 8"):
        walk.figures(*fits)


@pytest.mark.parametrize("drift_db", [0.03, -0.03])
def test_small_drift_reads_at_the_window_centre(drift_db):
    time = uneven_time()
    phasors, beats = walk.slot_fits(time, synthetic_output(time, drift_slot=4, drift_db=drift_db))
    middle = peaks(CARRIER_V, CARRIER_DB)[4] * 10 ** (drift_db / 2 / 20)
    assert np.abs(phasors[4, 0]) == pytest.approx(middle, rel=2e-4)
    # from the middle of the first beat to the middle of the last, four fifths of the window
    assert walk.figures(phasors, beats)["drift_db"] == pytest.approx(0.8 * drift_db, abs=1e-3)


def test_window_of_no_whole_number_of_beats_fails(record):
    with pytest.raises(ValueError, match="beats"):
        walk.fit_window(*record, 20e-9, 60e-9, beat_s=40e-9 / 1.5)


def test_walk_errors_refuse_what_they_cannot_judge():
    carrier = peaks(CARRIER_V, CARRIER_DB)
    with pytest.raises(ValueError):
        walk.walk_errors(carrier[:-1])
    with pytest.raises(ValueError):
        walk.walk_errors(np.where(np.arange(carrier.size) == 3, 0.0, carrier))
    with pytest.raises(ValueError):
        walk.walk_errors(carrier, codes=(1, 0, 2, 4, 8, 16, 15, 31))


def test_gap_in_the_record_fails(record):
    time, voltage = record
    start, _ = walk.windows()[2]
    keep = (time < start + 5e-9) | (time > start + 5.1e-9)
    with pytest.raises(ValueError, match="gap"):
        walk.slot_fits(time[keep], voltage[keep])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError, match="not found"):
        walk.read_waveform(tmp_path / "rfo.txt", STOP_S)


@pytest.mark.parametrize("text, message", [
    (" time v(rfo) \n 0 0.1 \n 1e-11 oops \n 2e-11 0.1 \n 3e-11 0.1 \n", "not a number"),
    (" time v(rfo) \n 0 0.1 \n 1e-11 nan \n 2e-11 0.1 \n 3e-11 0.1 \n", "not a finite"),
    (" time v(rfo) \n 0 0.1 \n 1e-11 0.1 0.2 \n 2e-11 0.1 \n 3e-11 0.1 \n", "2 numbers|3 numbers"),
    (" time v(rfo) \n 0 0.1 \n 2e-11 0.1 \n 1e-11 0.1 \n 3e-11 0.1 \n", "backwards"),
    (" time v(rfi) \n 0 0.1 \n 1e-11 0.1 \n 2e-11 0.1 \n 3e-11 0.1 \n", "no column v\\(rfo\\)"),
    ("", "empty"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "rfo.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        walk.read_waveform(path, 3e-11)


def test_waveform_cut_at_a_line_end_fails(tmp_path, record):
    time, voltage = record
    keep = time < 0.9 * STOP_S
    path = write_waveform(tmp_path / "rfo.txt", time[keep], voltage[keep])
    with pytest.raises(ValueError, match="covers"):
        walk.read_waveform(path, STOP_S)


def test_waveform_cut_inside_a_line_fails(tmp_path, record):
    path = write_waveform(tmp_path / "rfo.txt", *record)
    text = path.read_text()
    path.write_text(text[:-9])
    with pytest.raises(WaveformError, match="cut"):
        walk.read_waveform(path, STOP_S)


def test_deck_trims_then_walks_at_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    lines = walk.deck(1.08, 105.0).splitlines()
    assert sum(line.startswith("sp lin") for line in lines) == len(walk.TRIM_STATES)
    shell = lines.index("shell python3 -m rietra.sparams trim")
    source = lines.index("source trim_corner.cmd")
    tran = next(i for i, line in enumerate(lines) if line.startswith("tran "))
    assert max(i for i, line in enumerate(lines) if line.startswith("sp lin")) < shell < source < tran
    assert "alter vdd dc=1.08" in lines[shell:tran]
    assert lines[tran - 2] == "option temp=105"
    assert [f"alter vd{bit} dc=0" for bit in range(5)] == [line for line in lines[source:tran]
                                                           if line.startswith("alter vd") and "vdd" not in line]
    assert float(lines[tran].split()[2]) == pytest.approx(STOP_S)


def test_deck_puts_both_tones_on_the_input(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    lines = walk.deck(1.2, 25.0).splitlines()
    port = next(line for line in lines if line.startswith("vp1 "))
    blocker = next(line for line in lines if line.startswith("vblocker "))
    assert port.split()[1:3] == ["rfi", "blocker"] and "sin(0 0.2 2.45e+09)" in port and "z0 50" in port
    assert blocker.split()[1:3] == ["blocker", "0"] and "sin(0 2 2.4e+09)" in blocker


def run_main(monkeypatch, tmp_path, capsys, waveform):
    """main() with ngspice replaced by a writer of the trim codes and the given waveform."""
    for name, value in (("DIR", tmp_path), ("VDD", "1.2"), ("TEMP", "25"), ("HEADER", "header.spice"),
                        ("NETLIST", "cells.spice")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))

    def simulate(deck, log, folder):
        (folder / "trim.txt").write_text("t4 = 4\nt8 = 3\n")
        if waveform is not None:
            write_waveform(folder / walk.WAVEFORM, *waveform)

    monkeypatch.setattr(session, "run", simulate)
    try:
        walk.main(["walk"])
        code = 0
    except SystemExit as stop:
        code = stop.code
    out, err = capsys.readouterr()
    return code, out, err


def test_main_prints_the_figures(monkeypatch, tmp_path, capsys, record):
    code, out, err = run_main(monkeypatch, tmp_path, capsys, record)
    assert code == 0, err
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert figures["t8"] == "3"
    assert float(figures["error_db"]) == pytest.approx(0.3, abs=2e-3)


def test_main_without_a_waveform_fails(monkeypatch, tmp_path, capsys):
    code, out, err = run_main(monkeypatch, tmp_path, capsys, None)
    assert code != 0
    assert "rfo.txt: file not found" in err
    assert "error_db" not in out


def test_main_with_a_cut_waveform_fails(monkeypatch, tmp_path, capsys, record):
    time, voltage = record
    keep = time < 0.5 * STOP_S
    code, out, err = run_main(monkeypatch, tmp_path, capsys, (time[keep], voltage[keep]))
    assert code != 0
    assert "covers" in err
    assert "error_db" not in out


def test_second_order_products_above_the_carrier_read_as_no_drift(record):
    time, voltage = record
    products = (0.05 * np.sin(2 * np.pi * 2 * walk.BLOCKER_HZ * time + 0.4)
                + 0.03 * np.sin(2 * np.pi * (walk.BLOCKER_HZ + walk.CARRIER_HZ) * time))
    values = walk.figures(*walk.slot_fits(time, voltage + products))
    assert abs(values["drift_db"]) < 1e-3
    assert values["error_signed_db"] == pytest.approx(0.3, abs=2e-3)

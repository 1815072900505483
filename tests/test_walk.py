import re

import numpy as np
import pytest

from rietra import walk
from rietra.session import SimulationError

STOP_S = len(walk.WALK) * walk.SLOT_S
PEAK_V = 0.08

# signed error of each walked code in dB, positive where the state is too deep
PLANTED_DB = {1: 0.0, 2: 0.05, 4: -0.2, 8: 0.0, 16: 0.3, 15: 0.0, 31: -0.1}


def uneven_time(seed=3):
    """A simulator-like time grid: steps of 5 to 20 ps."""
    steps = np.random.default_rng(seed).uniform(5e-12, 20e-12, int(STOP_S / 9e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < STOP_S], STOP_S)


def slot_peaks(planted=PLANTED_DB):
    return np.array([PEAK_V * 10 ** (-(0.5 * code + planted.get(code, 0.0)) / 20) for code in walk.WALK])


def synthetic_output(time, peaks):
    """Each slot at its own peak and phase, with a DC offset, a drift, a third harmonic and a first-part glitch."""
    voltage = np.zeros_like(time)
    omega = 2 * np.pi * walk.CARRIER_HZ
    for slot, peak in enumerate(peaks):
        inside = (time >= slot * walk.SLOT_S) & (time < (slot + 1) * walk.SLOT_S)
        t = time[inside]
        phase = 0.7 * slot
        voltage[inside] = (peak * np.sin(omega * t + phase) + 0.05 * peak * np.sin(3 * omega * t)
                           + 2e-3 + 1e-3 * (t - slot * walk.SLOT_S) / walk.SLOT_S)
        # a larger swing early in the slot, before its window, must not count
        early = inside & (time < slot * walk.SLOT_S + 40e-9)
        voltage[early] *= 1.5
    voltage[-1] = voltage[-2]
    return voltage


def write_waveform(path, time, voltage):
    np.savetxt(path, np.column_stack([time, voltage]))
    return path


def test_source_offers_minus_10_dbm():
    assert walk.source_peak_v(-10.0) == pytest.approx(0.2)


def test_windows_hold_whole_periods_at_the_end_of_each_slot():
    for slot, (start, stop) in enumerate(walk.windows()):
        assert (stop - start) * walk.CARRIER_HZ == pytest.approx(walk.WINDOW_PERIODS)
        assert slot * walk.SLOT_S + 80e-9 < start < stop < (slot + 1) * walk.SLOT_S


def test_window_must_fit_its_slot():
    with pytest.raises(ValueError, match="does not fit"):
        walk.windows(slot_s=30e-9)


@pytest.mark.parametrize("bit", range(5))
def test_code_levels_walk_the_codes(bit):
    pwl = walk.code_levels(bit)
    assert pwl.startswith(f"pwl(0 {{vsup*d{bit}}} ")
    numbers = pwl[4:-1].replace(f"{{vsup*d{bit}}}", "0").replace("{vsup}", "1").split()
    time, level = np.array(numbers[0::2], float), np.array(numbers[1::2], float)
    for slot, code in enumerate(walk.WALK):
        middle = (slot + 0.5) * walk.SLOT_S
        assert np.interp(middle, time, level) == (code >> bit) & 1
    assert np.max(np.diff(time)[np.diff(level) != 0]) == pytest.approx(walk.EDGE_S)


def test_amplitude_of_a_known_sine():
    time = uneven_time()
    peaks = slot_peaks()
    voltage = synthetic_output(time, peaks)
    np.testing.assert_allclose(walk.slot_amplitudes(time, voltage), peaks, rtol=1e-6)


def test_walk_errors_and_figures(tmp_path):
    path = write_waveform(tmp_path / "rfo.txt", uneven_time(), synthetic_output(uneven_time(), slot_peaks()))
    time, voltage = walk.read_waveform(path, STOP_S)
    values = walk.figures(walk.slot_amplitudes(time, voltage))
    assert values["error_db"] == pytest.approx(0.3, abs=1e-5)
    assert values["error_signed_db"] == pytest.approx(0.3, abs=1e-5)
    assert values["error_code"] == 16
    assert values["step_c04_db"] == pytest.approx(1.8, abs=1e-5)
    assert values["step_c31_db"] == pytest.approx(15.4, abs=1e-5)
    assert values["il_ref_db"] == pytest.approx(-10 - 10 * np.log10(PEAK_V**2 / 100 / 1e-3), abs=1e-4)


@pytest.mark.parametrize("planted, signed", [({4: 0.3, 31: -0.4}, -0.4), ({4: -0.4, 31: 0.3}, -0.4),
                                             ({4: 0.4, 31: -0.3}, 0.4)])
def test_worst_code_in_either_order(planted, signed):
    steps, errors = walk.walk_errors(slot_peaks(planted))
    assert steps[0] == 0.0
    assert walk.figures(slot_peaks(planted))["error_signed_db"] == pytest.approx(signed)


def test_walk_errors_refuse_what_they_cannot_judge():
    peaks = slot_peaks()
    with pytest.raises(ValueError):
        walk.walk_errors(peaks[:-1])
    with pytest.raises(ValueError):
        walk.walk_errors(np.where(np.arange(peaks.size) == 3, 0.0, peaks))
    with pytest.raises(ValueError):
        walk.walk_errors(peaks, codes=(1, 0, 2, 4, 8, 16, 15, 31))


def test_sparse_window_fails():
    time = uneven_time()
    voltage = synthetic_output(time, slot_peaks())
    start, stop = walk.windows()[2]
    keep = (time < start + 5e-9) | (time > start + 6e-9)
    with pytest.raises(ValueError, match="gap"):
        walk.slot_amplitudes(time[keep], voltage[keep])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(SimulationError, match="no waveform"):
        walk.read_waveform(tmp_path / "rfo.txt", STOP_S)


@pytest.mark.parametrize("text, message", [
    ("0 0.1\n1e-11 oops\n", "not a table"),
    ("0 0.1 0.2\n1e-11 0.1 0.2\n", "two columns"),
    ("0 0.1\n1e-11 nan\n", "not finite"),
    ("0 0.1\n2e-11 0.1\n1e-11 0.1\n", "does not rise"),
    ("", "is empty"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "rfo.txt"
    path.write_text(text)
    with pytest.raises(SimulationError, match=message):
        walk.read_waveform(path, 1e-11)


def test_cut_waveform_fails(tmp_path):
    time = uneven_time()
    keep = time < 0.9 * STOP_S
    path = write_waveform(tmp_path / "rfo.txt", time[keep], synthetic_output(time, slot_peaks())[keep])
    with pytest.raises(SimulationError, match="covers"):
        walk.read_waveform(path, STOP_S)


def test_deck_trims_then_walks_at_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    lines = walk.deck(1.08, 105.0).splitlines()
    resets = [i for i, line in enumerate(lines) if line == "reset"]
    assert all(lines[i + 1].startswith("option temp=") for i in resets)
    assert sum("sp lin" in line for line in lines) == 1 + 2 * len(walk.TRIM_CODES)
    source = lines.index("source trim.cmd")
    tran = next(i for i, line in enumerate(lines) if line.startswith("tran "))
    assert lines.index("shell python3 -m rietra.sparams trim") < source < resets[-1] < tran
    assert lines[resets[-1] + 1] == "option temp=105"
    assert "alterparam vsup=1.08" in lines[source:tran]
    assert [f"alterparam d{bit}=0" for bit in range(5)] == [line for line in lines[source:tran]
                                                             if re.match(r"alterparam d\d=", line)]

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rietra import transition as transition_module
from rietra.settle import MeasurementError
from rietra.transient import WaveformError
from rietra.transition import CARRIER_HZ, transition

REPO = Path(__file__).resolve().parent.parent
EDGE_S = 20e-9
STOP_S = 100e-9
SOURCE_V = 0.4  # open circuit, so 0.2 V peak into a matched load
BEFORE_DB = 6.7
AFTER_DB = 10.7
TAU_S = 2e-9


def simulator_time(stop_s=STOP_S, step_s=8e-12, seed=3):
    rng = np.random.default_rng(seed)
    time = np.concatenate([[0.0], np.cumsum(step_s * rng.uniform(0.5, 1.0, size=int(2 * stop_s / step_s)))])
    return np.append(time[time < stop_s], stop_s)


def waveforms(time, glitch_db=None, before_db=BEFORE_DB, after_db=AFTER_DB):
    """Control, source and output of a change from before_db to after_db at EDGE_S, approached as exp(-t / tau),
    with the loss held at glitch_db from 1 to 2 ns after the edge."""
    control = np.clip((time - EDGE_S + 50e-12) / 100e-12, 0, 1) * 1.2
    after = np.clip(time - EDGE_S, 0, None)
    loss = np.where(time < EDGE_S, before_db, after_db + (before_db - after_db) * np.exp(-after / TAU_S))
    if glitch_db is not None:
        loss = np.where((after > 1e-9) & (after < 2e-9), glitch_db, loss)
    carrier = np.sin(2 * np.pi * CARRIER_HZ * time)
    return control, SOURCE_V * carrier, SOURCE_V / 2 * 10 ** (-loss / 20) * carrier


def settle_time(tolerance_db=0.1):
    return TAU_S * np.log((AFTER_DB - BEFORE_DB) / tolerance_db)


@pytest.mark.parametrize("glitch_db, excursion_db", [(3.0, -3.7), (13.0, 2.3), (None, 0.0)],
                         ids=["below the lower state", "above the higher state", "none"])
def test_known_excursion(glitch_db, excursion_db):
    time = simulator_time()
    result = transition(time, *waveforms(time, glitch_db))
    assert result.before_db == pytest.approx(BEFORE_DB, abs=0.002)
    assert result.after_db == pytest.approx(AFTER_DB, abs=0.002)
    assert result.excursion_db == pytest.approx(excursion_db, abs=0.01)
    if glitch_db is not None:
        assert result.excursion_s - EDGE_S == pytest.approx(1.5e-9, abs=0.5e-9)


def test_settling_from_the_edge():
    time = simulator_time()
    result = transition(time, *waveforms(time))
    assert result.edge_s == pytest.approx(EDGE_S, abs=1e-12)
    # one carrier period of resolution
    assert result.settle_s == pytest.approx(settle_time(), abs=1 / CARRIER_HZ)


def test_falling_step_reads_negative():
    time = simulator_time()
    result = transition(time, *waveforms(time, before_db=AFTER_DB, after_db=BEFORE_DB))
    assert result.after_db - result.before_db == pytest.approx(BEFORE_DB - AFTER_DB, abs=0.004)
    assert result.excursion_db == pytest.approx(0.0, abs=0.01)


def test_no_change_rejected():
    time = simulator_time()
    with pytest.raises(MeasurementError, match="does not change"):
        transition(time, *waveforms(time, after_db=BEFORE_DB))


def write_record(folder, names=("v(ctl)", "v(src)", "v(rfo)")):
    time = simulator_time()
    path = folder / "transition.txt"
    rows = "".join(" " + " ".join(f"{value:.10e}" for value in row) + " \n" for row in zip(time, *waveforms(time, 3.0)))
    path.write_text(" time " + " ".join(names) + "\n" + rows)
    return path


def test_figures_of_the_datasheet_record(tmp_path):
    write_record(tmp_path)
    figures = {name: float(value) for name, value in (line.split(" = ") for line in transition_module.figures(tmp_path))}
    assert figures["step_db"] == pytest.approx(AFTER_DB - BEFORE_DB, abs=0.004)
    assert figures["excursion_signed_db"] == pytest.approx(-3.7, abs=0.01)
    assert figures["excursion_db"] == pytest.approx(3.7, abs=0.01)


def cut_record(folder):
    path = write_record(folder)
    path.write_text(path.read_text()[:-5])


@pytest.mark.parametrize("prepare, message", [
    (lambda folder: None, "transition.txt: file not found"),
    (cut_record, "file cut"),
    (lambda folder: write_record(folder, ("v(ctl)", "v(rfi)", "v(rfo)")), "no column v(src)"),
], ids=["missing", "cut", "wrong column"])
def test_bad_datasheet_record_fails(tmp_path, prepare, message):
    prepare(tmp_path)
    with pytest.raises(WaveformError, match=re.escape(message)):
        transition_module.figures(tmp_path)


# Glitch-safe changes: the arriving bits in at the edge, the leaving ones out one interval later

INTERVAL_S = 30e-9
SUPPLY_V = 1.2


def two_stage_loss(time, before_db, plateau_db, after_db, interval_s=INTERVAL_S):
    """Loss that goes from before_db to plateau_db at EDGE_S and on to after_db interval_s later, each stage
    approached as exp(-t / tau)."""
    first = np.clip(time - EDGE_S, 0, None)
    second = np.clip(time - EDGE_S - interval_s, 0, None)
    loss = before_db + (plateau_db - before_db) * (1 - np.exp(-first / TAU_S))
    return loss + (after_db - plateau_db) * (1 - np.exp(-second / TAU_S)) * (time > EDGE_S + interval_s)


def step(time, at_s, start_v, stop_v, edge_s=100e-12):
    return start_v + (stop_v - start_v) * np.clip((time - at_s) / edge_s, 0, 1)


def pins_and_lines(time, before, after, interval_s=INTERVAL_S, bit_delays=None):
    """D pins, series and shunt lines of every bit: D moves at EDGE_S, an arriving bit's lines at once and a
    leaving bit's lines interval_s later, or after its own delay from bit_delays."""
    bit_delays = bit_delays or {}
    pins, series, shunt = [], [], []
    for bit in range(5):
        old, new = before >> bit & 1, after >> bit & 1
        pins.append(step(time, EDGE_S, old * SUPPLY_V, new * SUPPLY_V))
        moves = EDGE_S + (bit_delays.get(bit, interval_s) if old and not new else 0.3e-9)
        series.append(step(time, moves, (1 - old) * SUPPLY_V, (1 - new) * SUPPLY_V))
        shunt.append(step(time, moves, old * SUPPLY_V, new * SUPPLY_V))
    return pins, series, shunt


def write_change(folder, before, after, loss, name=None, interval_s=INTERVAL_S, code_0_until_s=None):
    time = simulator_time(stop_s=140e-9)
    control = np.clip((time - EDGE_S + 50e-12) / 100e-12, 0, 1) * SUPPLY_V
    carrier = np.sin(2 * np.pi * CARRIER_HZ * time)
    pins, series, shunt = pins_and_lines(time, before, after, interval_s)
    if code_0_until_s is not None:
        # every pin low and every bit out up to then, as when the first code came only shortly before the edge
        early = time < code_0_until_s
        pins = [np.where(early, 0.0, pin) for pin in pins]
        series = [np.where(early, SUPPLY_V, line) for line in series]
        shunt = [np.where(early, 0.0, line) for line in shunt]
    columns = [control, SOURCE_V * carrier, SOURCE_V / 2 * 10 ** (-loss(time) / 20) * carrier, *pins, *series, *shunt]
    names = ["v(ctl)", "v(src)", "v(rfo)", *transition_module.PINS, *transition_module.SERIES_LINES, *transition_module.SHUNT_LINES]
    rows = "".join(" " + " ".join(f"{value:.10e}" for value in row) + " \n" for row in zip(time, *columns))
    path = folder / (name or transition_module.record_name(before, after))
    path.write_text(" time " + " ".join(names) + "\n" + rows)
    return path


# nominal 0.5 dB steps on 3.5 dB of reference loss
def loss_db(code):
    return 3.5 + 0.5 * code


def glitch_safe_loss(before, after, interval_s=INTERVAL_S):
    return lambda time: two_stage_loss(time, loss_db(before), loss_db(before | after), loss_db(after), interval_s)


def test_crossing_in_either_direction_and_none_on_a_flat_line():
    time = simulator_time()
    assert transition_module.crossing(time, step(time, 40e-9, 0, 1.2), 0, rising=True) == pytest.approx(40.05e-9, abs=1e-12)
    assert transition_module.crossing(time, step(time, 40e-9, 1.2, 0), 0, rising=False) == pytest.approx(40.05e-9, abs=1e-12)
    assert transition_module.crossing(time, step(time, 40e-9, 1.2, 0), 0, rising=True) is None
    assert transition_module.crossing(time, step(time, 40e-9, 0, 1.2), 50e-9, rising=True) is None
    assert transition_module.crossing(time, np.full_like(time, 1.2) + 1e-6 * np.sin(time * 1e10), 0, rising=True) is None


@pytest.mark.parametrize("delays, shortest", [({0: 30e-9, 1: 25e-9}, 25e-9), ({0: 25e-9, 1: 30e-9}, 25e-9)],
                         ids=["bit 1 first", "bit 0 first"])
def test_interval_is_the_shortest_over_the_leaving_bits(delays, shortest):
    time = simulator_time()
    gap, moves = transition_module.interval(time, *pins_and_lines(time, 3, 4, bit_delays=delays), 3, 4)
    assert gap == pytest.approx(shortest, abs=2e-12)
    assert moves == pytest.approx(EDGE_S + shortest + 50e-12, abs=2e-12)


def test_interval_of_a_direct_change():
    time = simulator_time()
    gap, _ = transition_module.interval(time, *pins_and_lines(time, 8, 16, interval_s=0.3e-9), 8, 16)
    assert gap == pytest.approx(0.3e-9, abs=2e-12)


def test_interval_without_a_leaving_bit_or_moving_line_fails():
    time = simulator_time()
    with pytest.raises(MeasurementError, match="no bit leaves"):
        transition_module.interval(time, *pins_and_lines(time, 0, 31), 0, 31)
    pins, series, shunt = pins_and_lines(time, 8, 16)
    series[3], shunt[3] = series[3][0] + 0 * time, shunt[3][0] + 0 * time
    with pytest.raises(MeasurementError, match="lines of bit 3 do not move"):
        transition_module.interval(time, pins, series, shunt, 8, 16)
    with pytest.raises(MeasurementError, match="D3 does not fall"):
        transition_module.interval(time, *pins_and_lines(time, 0, 16), 8, 16)


def test_fall_overshoot_and_arrival_of_a_glitch_safe_change(tmp_path):
    write_change(tmp_path, 8, 16, glitch_safe_loss(8, 16))
    values = transition_module.change_figures(tmp_path, 8, 16, glitch_safe=True)
    assert values["fall_db"] == pytest.approx(0.0, abs=0.01)
    # up to code 24 first, 4 dB above code 16
    assert values["overshoot_db"] == pytest.approx(4.0, abs=0.01)
    assert values["interval_ns"] == pytest.approx(30.0, abs=0.01)
    # within 0.1 dB of the plateau after tau ln(8 dB / 0.1 dB), to a period
    assert values["arrival_ns"] == pytest.approx(TAU_S * np.log(8 / 0.1) * 1e9, abs=0.5)
    assert values["margin_ns"] == pytest.approx(30.05 - values["arrival_ns"], abs=0.01)
    # from the plateau, 4 dB above the final state
    assert values["settle_ns"] == pytest.approx(30 + TAU_S * np.log(4 / 0.1) * 1e9, abs=0.5)


def test_leaving_bits_first_read_as_a_fall(tmp_path):
    # the leaving bit out at the edge and the arriving one 30 ns later, as with the delay on the wrong edge
    write_change(tmp_path, 8, 16, lambda time: two_stage_loss(time, loss_db(8), loss_db(0), loss_db(16)))
    values = transition_module.change_figures(tmp_path, 8, 16, glitch_safe=False)
    assert values["fall_db"] == pytest.approx(4.0, abs=0.01)
    assert values["overshoot_db"] == pytest.approx(0.0, abs=0.01)
    assert "margin_ns" not in values


def test_arrival_still_moving_leaves_no_margin(tmp_path):
    write_change(tmp_path, 8, 16, glitch_safe_loss(8, 16, interval_s=5e-9), interval_s=5e-9)
    values = transition_module.change_figures(tmp_path, 8, 16, glitch_safe=True)
    # no more than the guard before the lines move, and a period
    assert values["margin_ns"] < transition_module.GUARD_S * 1e9 + 0.5


def test_leaving_lines_moving_at_once_leave_a_negative_margin(tmp_path):
    # the arriving bit in 30 ns after the leaving one is out, which the edge's own lines give no window to read
    write_change(tmp_path, 8, 16, lambda time: two_stage_loss(time, loss_db(8), loss_db(0), loss_db(16)),
                 interval_s=0.3e-9)
    values = transition_module.change_figures(tmp_path, 8, 16, glitch_safe=True)
    assert values["arrival_ns"] == pytest.approx(values["settle_ns"])
    assert values["margin_ns"] < -30
    assert values["fall_db"] == pytest.approx(4.0, abs=0.01)


def write_bench(folder, interval_s=INTERVAL_S):
    for before, after in transition_module.CHANGES:
        write_change(folder, before, after, glitch_safe_loss(before, after, interval_s), interval_s=interval_s)
    write_change(folder, 8, 16, glitch_safe_loss(8, 16, interval_s), interval_s=interval_s, code_0_until_s=3e-9,
                 name=transition_module.record_name(8, 16, transition_module.HELD_NS))


def test_held_change_is_read_from_after_its_first_code(tmp_path):
    write_change(tmp_path, 8, 16, glitch_safe_loss(8, 16), code_0_until_s=3e-9, name="transition_8_16_held40.txt")
    values = transition_module.change_figures(tmp_path, 8, 16, glitch_safe=True, held_ns=40)
    assert values["interval_ns"] == pytest.approx(30.0, abs=0.01)
    # read whole, bit 3 starts and ends low and does not fall
    (tmp_path / "transition.txt").write_text((tmp_path / "transition_8_16_held40.txt").read_text())
    with pytest.raises(MeasurementError, match="D3 does not fall"):
        transition_module.change_figures(tmp_path, 8, 16, glitch_safe=True)


def run_bench_post(folder, *arguments):
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1", SIGNOFF_DIR=str(folder))
    env.pop("PYTHONPATH", None)
    return subprocess.run([sys.executable, "-m", "rietra.transition", *arguments], cwd=REPO, env=env,
                          capture_output=True, text=True, timeout=300)


def test_bench_post_prints_every_change_and_the_worst(tmp_path):
    write_bench(tmp_path)
    done = run_bench_post(tmp_path, "gs")
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert figures["c15_c16_overshoot_db"] == pytest.approx(7.5, abs=0.01)
    assert figures["c31_c00_step_db"] == pytest.approx(-15.5, abs=0.01)
    assert figures["overshoot_db"] == pytest.approx(7.5, abs=0.01)
    assert figures["fall_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["interval_ns"] == pytest.approx(30.0, abs=0.01)
    # 31 to 0 has the largest step to settle from, 15.5 dB
    assert figures["settle_ns"] == pytest.approx(30 + TAU_S * np.log(15.5 / 0.1) * 1e9, abs=0.5)
    assert "c31_c00_margin_ns" not in figures and 20 < figures["margin_ns"] < 30
    assert figures["c08_c16_held40_interval_ns"] == pytest.approx(30.0, abs=0.01)
    assert figures["excursion_signed_db"] == pytest.approx(4.0, abs=0.01)


def test_bench_post_of_the_direct_mode_prints_no_margin(tmp_path):
    write_bench(tmp_path)
    done = run_bench_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "margin_ns" not in done.stdout and "fall_db = " in done.stdout


@pytest.mark.parametrize("change, message", [
    (lambda folder: (folder / "transition_31_0.txt").unlink(), "transition_31_0.txt: file not found"),
    (lambda folder: write_change(folder, 7, 8, glitch_safe_loss(7, 8), name="transition_15_16.txt"),
     "D3 does not fall from code 15 to code 16"),
], ids=["record missing", "record of another change"])
def test_bench_post_with_a_bad_record_fails(tmp_path, change, message):
    write_bench(tmp_path)
    change(tmp_path)
    done = run_bench_post(tmp_path, "gs")
    assert done.returncode != 0
    assert re.search(message, done.stderr), done.stderr
    assert "fall_db" not in done.stdout


def test_bench_post_refuses_an_unknown_mode(tmp_path):
    done = run_bench_post(tmp_path, "fast")
    assert done.returncode == 2 and "usage" in done.stderr


def test_carrier_envelope_reads_the_carrier_beside_a_kick():
    time = simulator_time()
    carrier = 0.03 * np.sin(2 * np.pi * CARRIER_HZ * time + 0.4)
    # 1 mV in 0.2 ns, decaying in 2 ns, as the control lines' edges couple into the path
    since = np.clip(time - EDGE_S, 0, None)
    kick = 1e-3 * (1 - np.exp(-since / 0.2e-9)) * np.exp(-since / 2e-9)
    centres, amplitude = transition_module.carrier_envelope(time, carrier + kick, CARRIER_HZ, 10e-9, 60e-9)
    plain = transition_module.envelope(time, carrier + kick, CARRIER_HZ, 10e-9, 60e-9)[1]
    # half what a plain one-period DFT reads
    assert np.max(np.abs(20 * np.log10(amplitude / 0.03))) < 0.035
    assert np.max(np.abs(20 * np.log10(plain / 0.03))) > 0.065
    assert centres[0] == pytest.approx(10e-9 + 1 / CARRIER_HZ * 99 / 100, abs=1e-15)
    twice = transition_module.carrier_envelope(time, 2 * carrier + 0.01, CARRIER_HZ, 10e-9, 60e-9)[1]
    assert twice == pytest.approx(0.06, rel=1e-4)


def test_carrier_envelope_stays_between_the_amplitudes_under_it():
    time = simulator_time()
    amplitude = np.where(time < 30e-9, 0.03, 0.015)
    centres, read = transition_module.carrier_envelope(time, amplitude * np.sin(2 * np.pi * CARRIER_HZ * time),
                                                       CARRIER_HZ, 10e-9, 60e-9)
    assert read.max() < 0.03 * (1 + 1e-3) and read.min() > 0.015 * (1 - 1e-3)
    assert read[np.argmin(np.abs(centres - 30e-9))] == pytest.approx(0.0225, rel=0.05)


def test_carrier_envelope_of_a_short_record_fails():
    time = simulator_time()
    with pytest.raises(WaveformError, match="no 2 whole periods"):
        transition_module.carrier_envelope(time, np.sin(2 * np.pi * CARRIER_HZ * time), CARRIER_HZ, 10e-9,
                                           10e-9 + 1.5 / CARRIER_HZ)


def test_a_bit_that_never_came_in_leaves_no_interval(tmp_path):
    # bit 3's lines stand out from the start: its D rose and fell before its delayed rise reached them
    time = simulator_time()
    pins, series, shunt = pins_and_lines(time, 8, 16)
    series[3], shunt[3] = np.full_like(time, SUPPLY_V), np.zeros_like(time)
    gap, moves = transition_module.interval(time, pins, series, shunt, 8, 16)
    assert gap == pytest.approx(0.0) and moves == pytest.approx(EDGE_S + 50e-12, abs=2e-12)
    # a line stuck in, or stuck half way, is still no reading
    series[3] = np.zeros_like(time)
    with pytest.raises(MeasurementError, match="lines of bit 3 do not move"):
        transition_module.interval(time, pins, series, shunt, 8, 16)

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rietra.settle import CARRIER_HZ, MeasurementError, rising_edge, settling
from rietra.transient import WaveformError

REPO = Path(__file__).resolve().parent.parent
EDGE_START_S = 20e-9
EDGE_S = 100e-12
STOP_S = 320e-9
STEP_DB = 15.5
TAU_S = 10e-9


def simulator_time(stop_s=STOP_S, step_s=8e-12, seed=5):
    rng = np.random.default_rng(seed)
    steps = step_s * rng.uniform(0.5, 1.0, size=int(2 * stop_s / step_s))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop_s], stop_s)


def control(time, rising=True):
    ramp = np.clip((time - EDGE_START_S) / EDGE_S, 0, 1) * 1.2
    return ramp if rising else 1.2 - ramp


def carrier(time, overshoot=5.0, tau_s=TAU_S, step_db=STEP_DB):
    """Carrier whose amplitude drops by step_db at the edge and approaches it as 1 + k exp(-t / tau)."""
    edge = EDGE_START_S + EDGE_S / 2
    after = np.clip(time - edge, 0, None)
    envelope = np.where(time < edge, 1.0, 10 ** (-step_db / 20) * (1 + overshoot * np.exp(-after / tau_s)))
    return 0.2 * envelope * np.sin(2 * np.pi * CARRIER_HZ * time)


def settle_time(overshoot, tau_s=TAU_S):
    """Time for 1 + k exp(-t / tau) to come within 0.1 dB of 1."""
    limit = 10 ** (0.1 / 20) - 1 if overshoot > 0 else 1 - 10 ** (-0.1 / 20)
    return tau_s * np.log(abs(overshoot) / limit)


def write_wrdata(path, time, columns):
    header = " time " + " ".join(columns) + "\n"
    rows = "".join(" " + " ".join(f"{value:.10e}" for value in row) + " \n"
                   for row in zip(time, *columns.values()))
    path.write_text(header + rows)


def run_post(folder):
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1", SIGNOFF_DIR=str(folder))
    env.pop("PYTHONPATH", None)
    return subprocess.run([sys.executable, "-m", "rietra.settle"], cwd=REPO, env=env,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("overshoot", [5.0, -0.9])
def test_known_settling(overshoot):
    time = simulator_time()
    result = settling(time, control(time), carrier(time, overshoot=overshoot))
    assert result.edge_s == pytest.approx(EDGE_START_S + EDGE_S / 2, abs=1e-12)
    # one carrier period of resolution
    assert result.settle_s == pytest.approx(settle_time(overshoot), abs=1 / CARRIER_HZ)
    assert result.step_db == pytest.approx(STEP_DB, abs=0.01)


def test_slower_settling_reads_longer():
    time = simulator_time()
    fast = settling(time, control(time), carrier(time, tau_s=TAU_S))
    slow = settling(time, control(time), carrier(time, tau_s=2 * TAU_S))
    assert slow.settle_s == pytest.approx(2 * fast.settle_s, abs=2 / CARRIER_HZ)


def test_edge_is_the_control_midpoint():
    time = simulator_time()
    assert rising_edge(time, control(time)) == pytest.approx(EDGE_START_S + EDGE_S / 2, abs=1e-12)
    assert rising_edge(time, 0.3 + control(time)) == pytest.approx(EDGE_START_S + EDGE_S / 2, abs=1e-12)


def test_falling_control_rejected():
    time = simulator_time()
    with pytest.raises(MeasurementError, match="does not rise"):
        settling(time, control(time, rising=False), carrier(time))


def test_second_edge_rejected():
    time = simulator_time()
    pulse = control(time) - np.where(time > 100e-9, 1.2, 0.0) + np.where(time > 150e-9, 1.2, 0.0)
    with pytest.raises(MeasurementError, match="more than once"):
        settling(time, pulse, carrier(time))


def test_unsettled_end_rejected():
    time = simulator_time()
    with pytest.raises(MeasurementError, match="still moves"):
        settling(time, control(time), carrier(time, tau_s=100e-9))


def test_no_change_rejected():
    time = simulator_time()
    with pytest.raises(MeasurementError, match="does not change"):
        settling(time, control(time), carrier(time, overshoot=0.0, step_db=0.0))


def test_early_edge_rejected():
    time = simulator_time()
    with pytest.raises(WaveformError, match="before it"):
        settling(time, control(time + 15e-9), carrier(time))


def write_record(folder, output="v(rfo)"):
    time = simulator_time()
    path = folder / "settle.txt"
    write_wrdata(path, time, {"v(ctl)": control(time), output: carrier(time)})
    return path


def garbled_record(folder):
    path = write_record(folder)
    lines = path.read_text().splitlines(keepends=True)
    lines[1000] = " 8.0e-09 1.2 x\n"
    path.write_text("".join(lines))


def test_post_prints_figures(tmp_path):
    write_record(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["settle_ns"]) == pytest.approx(settle_time(5.0) * 1e9, abs=0.5)
    assert float(figures["step_db"]) == pytest.approx(STEP_DB, abs=0.01)


@pytest.mark.parametrize("prepare, message", [
    (lambda folder: None, "settle.txt: file not found"),
    (garbled_record, "not a number"),
    (lambda folder: write_record(folder, output="v(rfi)"), "no column v(rfo)"),
], ids=["missing", "garbled", "wrong column"])
def test_post_bad_record_fails(tmp_path, prepare, message):
    prepare(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    assert "settle_ns" not in done.stdout

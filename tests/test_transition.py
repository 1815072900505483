import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rietra.settle import MeasurementError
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


def run_post(folder):
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1", SIGNOFF_DIR=str(folder))
    env.pop("PYTHONPATH", None)
    return subprocess.run([sys.executable, "-m", "rietra.transition"], cwd=REPO, env=env, capture_output=True,
                          text=True, timeout=120)


def test_post_prints_figures(tmp_path):
    write_record(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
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
def test_post_bad_record_fails(tmp_path, prepare, message):
    prepare(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    assert "excursion_db" not in done.stdout

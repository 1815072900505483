import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rietra.tees import bridged_tee_s21, bridged_tee_values
from rietra.touchstone import write_s2p
from rietra.trim import trim, trim_section

REPO = Path(__file__).resolve().parent.parent
FREQ_HZ = np.linspace(2.4e9, 2.5e9, 11)
SLOPE = (FREQ_HZ - FREQ_HZ[0]) / (FREQ_HZ[-1] - FREQ_HZ[0])

# step error of trim code c: per_code * (c - best) plus a tilt over the band
A4 = dict(step_db=4.0, best=5, per_code=0.1, tilt=-0.04 + 0.06 * SLOPE)
A8 = dict(step_db=8.0, best=2, per_code=0.15, tilt=0.05 - 0.06 * SLOPE)


def s21_ref():
    loss_db = 1.0 + 0.3 * SLOPE
    return 10 ** (-loss_db / 20) * np.exp(-2j * np.pi * FREQ_HZ * 20e-12)


def s21_section(step_db, best, per_code, tilt):
    rows = []
    for code in range(8):
        actual_db = step_db + per_code * (code - best) + tilt
        r1 = np.array([bridged_tee_values(step)[0] for step in actual_db])
        rows.append(s21_ref() * bridged_tee_s21(r1))
    return np.array(rows)


def write_state(path, s21):
    s = np.zeros((FREQ_HZ.size, 2, 2), dtype=complex)
    s[:, 1, 0] = s21
    # S12 is the reference S21 in every file, so reading it finds no step at all
    s[:, 0, 1] = s21_ref()
    write_s2p(path, FREQ_HZ, s)


@pytest.fixture
def trim_folder(tmp_path):
    write_state(tmp_path / "ref.s2p", s21_ref())
    for name, section in (("a4", A4), ("a8", A8)):
        for code, s21 in enumerate(s21_section(**section)):
            write_state(tmp_path / f"{name}_t{code}.s2p", s21)
    return tmp_path


def run_trim(*args):
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    env.pop("PYTHONPATH", None)
    return subprocess.run(
        [sys.executable, "-m", "rietra.trim", *map(str, args)],
        cwd=REPO, env=env, capture_output=True, text=True, timeout=60,
    )


def test_trim_arrays():
    result = trim(s21_ref(), s21_section(**A4), s21_section(**A8))
    assert result["t4"].code == 5
    assert result["t8"].code == 2
    assert result["t4"].errors_db.shape == (8, FREQ_HZ.size)
    np.testing.assert_allclose(result["t4"].worst_db, [0.54, 0.44, 0.34, 0.24, 0.14, 0.04, 0.12, 0.22], atol=1e-9)
    assert result["t4"].error_db == pytest.approx(-0.04, abs=1e-9)
    assert result["t8"].error_db == pytest.approx(0.05, abs=1e-9)


def test_tie_goes_to_lower_code():
    ref = np.ones(3)
    step = np.full((8, 3), 10 ** (-4.0 / 20))
    step[6] *= 10 ** (-0.2 / 20)
    step[3] *= 10 ** (0.2 / 20)
    step[[0, 1, 2, 4, 5, 7]] *= 10 ** (-0.5 / 20)
    assert trim_section(ref, step, 4.0).code == 3


def test_command_finds_known_codes(trim_folder):
    run = run_trim(trim_folder)
    assert run.returncode == 0, run.stderr
    values = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert values["t4"] == "5"
    assert values["t8"] == "2"
    assert float(values["a4_error_db"]) == pytest.approx(-0.04, abs=1e-4)
    assert float(values["a8_error_db"]) == pytest.approx(0.05, abs=1e-4)


def test_command_fails_on_missing_code(trim_folder):
    (trim_folder / "a8_t3.s2p").unlink()
    run = run_trim(trim_folder)
    assert run.returncode != 0
    assert "a8_t3.s2p" in run.stderr
    assert "t8 =" not in run.stdout


def test_command_fails_on_wrong_grid(trim_folder):
    run = run_trim(trim_folder, "--points", 21)
    assert run.returncode != 0
    assert "expected 21" in run.stderr

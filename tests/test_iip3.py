import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rietra.iip3 import HIGH_HZ, LOW_HZ, MeasurementError, two_tone
from rietra.transient import WaveformError, read_wrdata

REPO = Path(__file__).resolve().parent.parent
STOP_S = 60e-9
WINDOW = (20e-9, 60e-9)
IIP3_DBM = 20.0


def simulator_time(stop_s=STOP_S, step_s=2e-12, seed=3):
    """Uneven steps between 0.5 and 1 of step_s, as a transient run takes them."""
    rng = np.random.default_rng(seed)
    steps = step_s * rng.uniform(0.5, 1.0, size=int(2 * stop_s / step_s))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop_s], stop_s)


def peak_v(available_dbm):
    """Peak voltage across a matched 50 ohm port at this available power."""
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (available_dbm / 10))


def cubic_two_tone(pin_dbm=-10.0, iip3_dbm=IIP3_DBM, gain=0.7):
    """Source voltage and output of y = gain * (u - c u^3), u the port voltage."""
    time = simulator_time()
    port = peak_v(pin_dbm) * (np.sin(2 * np.pi * LOW_HZ * time) + np.sin(2 * np.pi * HIGH_HZ * time))
    # IM3 equals the linear tone when 3/4 c B^2 = 1, B the port peak at IIP3
    c = 4 / (3 * peak_v(iip3_dbm) ** 2)
    return time, 2 * port, gain * (port - c * port**3)


def tones(time, amplitudes):
    return sum(a * np.cos(2 * np.pi * f * time) for f, a in amplitudes.items())


def write_wrdata(path, time, source, output):
    rows = "".join(f" {t:.10e} {s:.10e} {o:.10e} \n" for t, s, o in zip(time, source, output))
    path.write_text(" time              v(src)            v(rfo)           \n" + rows)


def run_post(folder):
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1", SIGNOFF_DIR=str(folder))
    env.pop("PYTHONPATH", None)
    return subprocess.run([sys.executable, "-m", "rietra.iip3"], cwd=REPO, env=env,
                          capture_output=True, text=True, timeout=120)


def test_cubic_known_iip3():
    result = two_tone(*cubic_two_tone(), *WINDOW)
    assert result.pin_dbm == pytest.approx(-10.0, abs=0.01)
    assert result.im3_dbm - result.fundamental_dbm == pytest.approx(-60.0, abs=0.1)
    assert result.iip3_dbm == pytest.approx(IIP3_DBM, abs=0.1)


def test_level_does_not_move_iip3():
    low = two_tone(*cubic_two_tone(pin_dbm=-10.0), *WINDOW)
    high = two_tone(*cubic_two_tone(pin_dbm=-4.0), *WINDOW)
    assert (high.im3_dbm - low.im3_dbm) / (high.pin_dbm - low.pin_dbm) == pytest.approx(3.0, abs=0.05)
    assert high.iip3_dbm == pytest.approx(low.iip3_dbm, abs=0.1)


def test_source_is_open_circuit_voltage():
    time, source, output = cubic_two_tone()
    # The port voltage taken for the open-circuit one reads the input 6 dB low.
    as_port = two_tone(time, source / 2, output, *WINDOW)
    assert as_port.iip3_dbm == pytest.approx(IIP3_DBM - 6.02, abs=0.1)
    # Output scale is a loss, and leaves IIP3 where it was.
    louder = two_tone(time, source, 2 * output, *WINDOW)
    assert louder.iip3_dbm == pytest.approx(IIP3_DBM, abs=0.1)


def test_tone_order_does_not_matter():
    time, source, output = cubic_two_tone()
    forward = two_tone(time, source, output, *WINDOW, low_hz=LOW_HZ, high_hz=HIGH_HZ)
    backward = two_tone(time, source, output, *WINDOW, low_hz=HIGH_HZ, high_hz=LOW_HZ)
    assert backward == forward


@pytest.mark.parametrize("strong_hz, weak_hz", [
    (2 * LOW_HZ - HIGH_HZ, 2 * HIGH_HZ - LOW_HZ),
    (2 * HIGH_HZ - LOW_HZ, 2 * LOW_HZ - HIGH_HZ),
])
def test_stronger_product_is_taken(strong_hz, weak_hz):
    time = simulator_time()
    source = tones(time, {LOW_HZ: 2 * peak_v(-10), HIGH_HZ: 2 * peak_v(-10)})
    fundamental = 0.1
    output = tones(time, {LOW_HZ: fundamental, HIGH_HZ: fundamental,
                          strong_hz: fundamental * 10 ** (-50 / 20), weak_hz: fundamental * 10 ** (-70 / 20)})
    result = two_tone(time, source, output, *WINDOW)
    assert result.im3_dbm - result.fundamental_dbm == pytest.approx(-50.0, abs=0.05)
    assert result.iip3_dbm == pytest.approx(-10.0 + 25.0, abs=0.05)


def test_weaker_fundamental_is_taken():
    time = simulator_time()
    source = tones(time, {LOW_HZ: 2 * peak_v(-10), HIGH_HZ: 2 * peak_v(-10)})
    output = tones(time, {LOW_HZ: 0.1, HIGH_HZ: 0.05, 2 * LOW_HZ - HIGH_HZ: 1e-4})
    result = two_tone(time, source, output, *WINDOW)
    assert result.im3_dbm - result.fundamental_dbm == pytest.approx(-20 * np.log10(500), abs=0.05)
    assert result.iip3_dbm == pytest.approx(-10.0 + 10 * np.log10(500), abs=0.05)


def test_linear_output_has_no_iip3():
    time, source, _ = cubic_two_tone()
    with pytest.raises(MeasurementError, match="floor"):
        two_tone(time, source, 0.7 * source / 2, *WINDOW)


def test_unequal_source_tones_rejected():
    time = simulator_time()
    source = tones(time, {LOW_HZ: 2 * peak_v(-10), HIGH_HZ: 2 * peak_v(-9)})
    with pytest.raises(MeasurementError, match="tones differ"):
        two_tone(time, source, source, *WINDOW)


def test_half_period_window_rejected():
    # 2.425 GHz runs 48.5 cycles in 20 ns, so the tones need 40 ns.
    with pytest.raises(ValueError, match="not on the"):
        two_tone(*cubic_two_tone(), 40e-9, 60e-9)


def test_window_outside_record_rejected():
    with pytest.raises(WaveformError, match="outside the record"):
        two_tone(*cubic_two_tone(), 30e-9, 70e-9)


def test_post_prints_figures(tmp_path):
    write_wrdata(tmp_path / "iip3_low.txt", *cubic_two_tone(pin_dbm=-10.0))
    write_wrdata(tmp_path / "iip3_high.txt", *cubic_two_tone(pin_dbm=0.0))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["iip3_dbm"]) == pytest.approx(IIP3_DBM, abs=0.1)
    assert float(figures["im3_slope"]) == pytest.approx(3.0, abs=0.1)


def test_post_missing_file_fails(tmp_path):
    write_wrdata(tmp_path / "iip3_low.txt", *cubic_two_tone())
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "iip3_high.txt: file not found" in done.stderr
    assert "iip3_dbm" not in done.stdout


def replace_line(text, index, line):
    lines = text.splitlines(keepends=True)
    lines[index] = line
    return "".join(lines)


@pytest.mark.parametrize("damage, message", [
    (lambda text: replace_line(text, 500, " 1.0e-O9 0.1 0.2\n"), "not a number"),
    (lambda text: replace_line(text, 500, " 1.0e-09 0.1\n"), "2 numbers, expected 3"),
    (lambda text: replace_line(text, 500, " 1.0e-09 nan 0.2\n"), "not a finite number"),
    (lambda text: text[: len(text) // 2], "file cut"),
    (lambda text: text.split("\n", 1)[1], "header"),
    (lambda text: "", "empty file"),
])
def test_post_damaged_file_fails(tmp_path, damage, message):
    write_wrdata(tmp_path / "iip3_low.txt", *cubic_two_tone())
    write_wrdata(tmp_path / "iip3_high.txt", *cubic_two_tone(pin_dbm=0.0))
    path = tmp_path / "iip3_low.txt"
    path.write_text(damage(path.read_text()))
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    assert "iip3_dbm" not in done.stdout


def test_post_short_record_fails(tmp_path):
    time, source, output = cubic_two_tone()
    keep = time <= 45e-9
    for level in ("low", "high"):
        write_wrdata(tmp_path / f"iip3_{level}.txt", time[keep], source[keep], output[keep])
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "shorter than" in done.stderr


def test_post_without_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "rietra.iip3"], cwd=REPO, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_reader_keeps_last_of_repeated_time(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text(" time v(a)\n 0 0\n 1 1\n 1 2\n 2 3\n 3 4\n")
    columns = read_wrdata(path, ("v(a)",))
    np.testing.assert_array_equal(columns["time"], [0, 1, 2, 3])
    np.testing.assert_array_equal(columns["v(a)"], [0, 2, 3, 4])

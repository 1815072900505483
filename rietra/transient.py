"""Transient waveforms from ngspice wrdata files, and carrier amplitudes taken from them."""

from __future__ import annotations

import math
import sys
from pathlib import Path
from typing import Callable, Sequence

import numpy as np
from scipy.interpolate import CubicSpline

from . import session

LOAD_OHM = 50.0


class WaveformError(ValueError):
    """A waveform file that is missing, cut or garbled, or too short for its window."""


def run_post(name: str, measure: Callable[[Path], Sequence[str]]) -> int:
    """Run a bench's post script in its signoff run folder: print the figures, or the error and fail."""
    try:
        folder = session.run_folder()
    except session.SimulationError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2
    try:
        figures = measure(folder)
    except ValueError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures))
    return 0


def read_wrdata(path, names: Sequence[str]) -> dict[str, np.ndarray]:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: file not found")
    text = path.read_text(errors="replace")
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    header = lines[0].split()
    if header[0] != "time":
        raise WaveformError(f"{path}: first line is not a header starting with 'time'")
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} in the header")

    # A file cut inside its last number still has a full row, so the line end is checked.
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: last line has no line end, file cut")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} numbers, expected {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: not a finite number in {line.strip()!r}")
        rows.append(row)
    if len(rows) < 4:
        raise WaveformError(f"{path}: {len(rows)} data rows, too few for a waveform")

    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    # ngspice repeats a time point at some breakpoints, so keep the last of each
    keep = np.append(np.diff(time) > 0, True)
    columns = {name: data[keep, header.index(name)] for name in names}
    columns["time"] = time[keep]
    return columns


def resample(time, values, start: float, stop: float, points: int) -> np.ndarray:
    """Values at points uniform instants from start, stop excluded, by cubic spline."""
    time = np.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1]:
        raise WaveformError(
            f"window {start:.4g} to {stop:.4g} s lies outside the record {time[0]:.4g} to {time[-1]:.4g} s"
        )
    instants = start + (stop - start) * np.arange(points) / points
    return CubicSpline(time, values)(instants)


def spectrum(time, values, start: float, stop: float, highest_hz: float,
             points_per_period: int = 50) -> tuple[np.ndarray, np.ndarray]:
    """Frequencies and peak amplitudes of the FFT over [start, stop), resampled uniformly."""
    points = int(math.ceil(highest_hz * (stop - start) * points_per_period / 2)) * 2
    amplitudes = np.abs(np.fft.rfft(resample(time, values, start, stop, points))) * 2 / points
    amplitudes[0] /= 2
    return np.fft.rfftfreq(points, (stop - start) / points), amplitudes


def bin_of(frequencies, frequency_hz: float) -> int:
    """Index of the bin that a tone falls on, which must be a whole number of cycles."""
    spacing = frequencies[1] - frequencies[0]
    index = frequency_hz / spacing
    if abs(index - round(index)) > 1e-6 * max(index, 1.0) or round(index) >= len(frequencies):
        raise ValueError(f"{frequency_hz:g} Hz is not on the {spacing:g} Hz grid of the window")
    return int(round(index))


def amplitude_per_period(time, values, frequency_hz: float, start: float, stop: float,
                         points_per_period: int = 50) -> tuple[np.ndarray, np.ndarray]:
    """Peak amplitude at the carrier over each whole period from start, and the end of each period."""
    period = 1 / frequency_hz
    count = int(math.floor((stop - start) / period))
    if count < 1:
        raise WaveformError(f"{start:.4g} to {stop:.4g} s holds no whole period of {frequency_hz:g} Hz")
    samples = resample(time, values, start, start + count * period, count * points_per_period)
    phase = 2 * np.pi * np.arange(points_per_period) / points_per_period
    rows = samples.reshape(count, points_per_period)
    amplitudes = np.abs(rows @ np.exp(-1j * phase)) * 2 / points_per_period
    return start + period * np.arange(1, count + 1), amplitudes


def dbm(peak_v, load_ohm: float = LOAD_OHM):
    """Power of a sine of the given peak voltage in the load, in dBm."""
    return 10 * np.log10(np.asarray(peak_v, dtype=float) ** 2 / (2 * load_ohm) / 1e-3)

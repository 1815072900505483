"""Settling time of a code change, from the settle bench's waveform."""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .transient import WaveformError, amplitude_per_period, read_wrdata, run_post

CARRIER_HZ = 2.45e9
TOLERANCE_DB = 0.1
BEFORE_S = 10e-9
FINAL_S = 20e-9
# The last two FINAL_S windows must agree this well, or the run ends before the final value.
DRIFT_DB = 0.02
WAVEFORM = "settle.txt"


class MeasurementError(ValueError):
    """A settle record from which no settling time can be read."""


@dataclass(frozen=True)
class Settling:
    edge_s: float  # 50% point of the control input
    settle_s: float  # from the edge until the amplitude stays within tolerance
    step_db: float  # attenuation change, before the edge against the end of the run
    drift_db: float  # last FINAL_S window against the one before it


def rising_edge(time, control) -> float:
    """Time of the one rising 50% crossing of the control input."""
    time = np.asarray(time, dtype=float)
    control = np.asarray(control, dtype=float)
    low, high = control[0], control[-1]
    if high - low < 0.5 * (control.max() - control.min()) or high <= low:
        raise MeasurementError("control input does not rise from its start to its end")
    middle = (low + high) / 2
    above = control >= middle
    crossings = np.flatnonzero(~above[:-1] & above[1:])
    if crossings.size != 1 or np.any(above[:-1] & ~above[1:]):
        raise MeasurementError("control input crosses its 50% point more than once")
    i = crossings[0]
    return float(time[i] + (middle - control[i]) * (time[i + 1] - time[i]) / (control[i + 1] - control[i]))


def settling(time, control, output, carrier_hz: float = CARRIER_HZ) -> Settling:
    edge = rising_edge(time, control)
    start = edge - BEFORE_S
    if start < time[0]:
        raise WaveformError(f"the edge at {edge:.4g} s leaves less than {BEFORE_S:g} s before it")
    ends, amplitude = amplitude_per_period(time, output, carrier_hz, start, time[-1])
    level_db = 20 * np.log10(amplitude)

    before = level_db[ends <= edge]
    final_window = ends > ends[-1] - FINAL_S
    earlier_window = (ends > ends[-1] - 2 * FINAL_S) & ~final_window
    if not before.size or not earlier_window.any():
        raise WaveformError("record too short for the windows before the edge and at its end")
    final_db = float(np.mean(level_db[final_window]))
    drift_db = final_db - float(np.mean(level_db[earlier_window]))
    if abs(drift_db) > DRIFT_DB:
        raise MeasurementError(
            f"amplitude still moves {drift_db:+.3f} dB over the last {2 * FINAL_S:g} s, so the run ends before its final value"
        )

    outside = np.flatnonzero(np.abs(level_db - final_db) > TOLERANCE_DB)
    if not outside.size or ends[outside[-1]] <= edge:
        raise MeasurementError("output amplitude does not change at the edge")
    return Settling(edge, float(ends[outside[-1]] - edge), float(np.mean(before)) - final_db, drift_db)


def figures(folder: Path) -> list[str]:
    columns = read_wrdata(folder / WAVEFORM, ("v(ctl)", "v(rfo)"))
    result = settling(columns["time"], columns["v(ctl)"], columns["v(rfo)"])
    return [f"settle_ns = {result.settle_s * 1e9:.2f}",
            f"step_db = {result.step_db:.3f}",
            f"final_drift_db = {result.drift_db:.4f}"]


if __name__ == "__main__":
    sys.exit(run_post("settle", figures))

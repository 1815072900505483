"""Attenuation through a code change, from the transition bench's waveform."""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .settle import BEFORE_S, CARRIER_HZ, FINAL_S, MeasurementError, rising_edge, settling
from .transient import WaveformError, read_wrdata, resample, run_post

WAVEFORM = "transition.txt"
POINTS_PER_PERIOD = 50


@dataclass(frozen=True)
class Transition:
    edge_s: float  # 50% point of the control input
    before_db: float  # attenuation before the edge
    after_db: float  # attenuation over the last FINAL_S
    excursion_db: float  # beyond the higher state (+) or below the lower one (-); 0 inside both
    excursion_s: float  # where it is largest
    settle_s: float  # from the edge until the attenuation stays within 0.1 dB of its final value
    time_s: np.ndarray  # window centres from BEFORE_S ahead of the edge
    attenuation_db: np.ndarray


def envelope(time, values, frequency_hz: float, start: float, stop: float,
             points_per_period: int = POINTS_PER_PERIOD) -> tuple[np.ndarray, np.ndarray]:
    """Peak amplitude at the carrier in a window of one period that slides by a sample, at the window centres."""
    step = 1 / (frequency_hz * points_per_period)
    count = int(math.floor((stop - start) / step))
    # The last instant may round past the end of the record.
    if start + count * step > stop:
        count -= 1
    if count < points_per_period:
        raise WaveformError(f"{start:.4g} to {stop:.4g} s holds no whole period of {frequency_hz:g} Hz")
    instants = start + step * np.arange(count)
    samples = resample(time, values, start, start + count * step, count)
    phasors = np.concatenate([[0], np.cumsum(samples * np.exp(-2j * np.pi * frequency_hz * instants))])
    sums = phasors[points_per_period:] - phasors[:-points_per_period]
    return instants[:sums.size] + step * (points_per_period - 1) / 2, np.abs(sums) * 2 / points_per_period


def attenuation(time, source, output, frequency_hz: float, start: float, stop: float) -> tuple[np.ndarray, np.ndarray]:
    """Loss from the source's available power to the load, in dB: the state's insertion loss, |S21| in dB,
    because source and load are both 50 ohm."""
    centres, open_circuit = envelope(time, source, frequency_hz, start, stop)
    _, load = envelope(time, output, frequency_hz, start, stop)
    if np.any(load <= 0) or np.any(open_circuit <= 0):
        raise MeasurementError("no carrier at the source or at the load")
    return centres, 20 * np.log10(open_circuit / 2 / load)


def transition(time, control, source, output, carrier_hz: float = CARRIER_HZ) -> Transition:
    time = np.asarray(time, dtype=float)
    edge = rising_edge(time, control)
    # settling() checks the record's length, the drift at its end and that the state changes
    settled = settling(time, control, output, carrier_hz)
    period = 1 / carrier_hz
    centres, loss = attenuation(time, source, output, carrier_hz, edge - BEFORE_S, time[-1])
    before = loss[centres <= edge - period / 2]
    final = loss[centres >= centres[-1] - FINAL_S]
    before_db, after_db = float(np.mean(before)), float(np.mean(final))
    during = centres > edge - period / 2
    above = loss[during] - max(before_db, after_db)
    below = min(before_db, after_db) - loss[during]
    beyond = np.maximum(above, below)
    at = int(np.argmax(beyond))
    excursion = max(float(beyond[at]), 0.0)
    return Transition(edge, before_db, after_db, excursion if above[at] >= below[at] else -excursion,
                      float(centres[during][at]), settled.settle_s, centres, loss)


def figures(folder: Path) -> list[str]:
    columns = read_wrdata(folder / WAVEFORM, ("v(ctl)", "v(src)", "v(rfo)"))
    result = transition(columns["time"], columns["v(ctl)"], columns["v(src)"], columns["v(rfo)"])
    return [f"attenuation_before_db = {result.before_db:.4f}",
            f"attenuation_after_db = {result.after_db:.4f}",
            f"step_db = {result.after_db - result.before_db:.4f}",
            f"excursion_db = {abs(result.excursion_db):.4f}",
            f"excursion_signed_db = {result.excursion_db:+.4f}",
            f"settle_ns = {result.settle_s * 1e9:.2f}"]


if __name__ == "__main__":
    sys.exit(run_post("transition", figures))

"""Two-tone IIP3 from the iip3 bench's waveforms."""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .transient import WaveformError, bin_of, dbm, read_wrdata, run_post, spectrum

LOW_HZ = 2.425e9
HIGH_HZ = 2.475e9
# Both tones run whole cycles only in a multiple of 1/gcd(f1, f2), 40 ns here.
WINDOW_S = 1 / math.gcd(int(LOW_HZ), int(HIGH_HZ))
SETTLE_S = 10e-9
FLOOR_MARGIN_DB = 20.0
TONE_BALANCE_DB = 0.1
LEVELS = ("low", "high")


class MeasurementError(ValueError):
    """A two-tone record from which no IIP3 can be read."""


@dataclass(frozen=True)
class TwoTone:
    pin_dbm: float  # available power per tone
    fundamental_dbm: float  # weaker output tone
    im3_dbm: float  # stronger third-order product
    floor_dbm: float
    iip3_dbm: float


def two_tone(time, source, output, start: float, stop: float,
             low_hz: float = LOW_HZ, high_hz: float = HIGH_HZ) -> TwoTone:
    """IIP3 per tone, input referred, from the source's open-circuit voltage and the 50 ohm output."""
    low_hz, high_hz = sorted((low_hz, high_hz))
    products = (2 * low_hz - high_hz, 2 * high_hz - low_hz)
    highest = products[1] * 1.2
    frequencies, source_peak = spectrum(time, source, start, stop, highest)
    _, output_peak = spectrum(time, output, start, stop, highest)

    # open-circuit voltage: half of it reaches a matched port
    available = dbm(source_peak[[bin_of(frequencies, f) for f in (low_hz, high_hz)]] / 2)
    if abs(available[0] - available[1]) > TONE_BALANCE_DB:
        raise MeasurementError(f"source tones differ: {available[0]:.2f} and {available[1]:.2f} dBm")
    fundamental = dbm(output_peak[[bin_of(frequencies, f) for f in (low_hz, high_hz)]])
    im3 = dbm(output_peak[[bin_of(frequencies, f) for f in products]])

    # Odd-order products fall on odd multiples of half the spacing, so the
    # even bins near the tones hold only the numerical floor.
    spacing = high_hz - low_hz
    near = (frequencies > products[0] - 4 * spacing) & (frequencies < products[1] + 4 * spacing)
    even = np.abs(frequencies / spacing - np.round(frequencies / spacing)) < 1e-6
    floor = float(dbm(np.median(output_peak[near & even])))
    if im3.max() < floor + FLOOR_MARGIN_DB:
        raise MeasurementError(
            f"IM3 at {im3.max():.1f} dBm is within {FLOOR_MARGIN_DB:g} dB of the floor at {floor:.1f} dBm"
        )

    pin = float(np.mean(available))
    weaker, stronger = float(fundamental.min()), float(im3.max())
    return TwoTone(pin, weaker, stronger, floor, pin + (weaker - stronger) / 2)


def measure_file(path) -> TwoTone:
    columns = read_wrdata(path, ("v(src)", "v(rfo)"))
    time = columns["time"]
    stop = time[-1]
    start = stop - WINDOW_S
    if start < SETTLE_S:
        raise WaveformError(f"{path}: record ends at {stop:.4g} s, shorter than {SETTLE_S + WINDOW_S:.4g} s")
    return two_tone(time, columns["v(src)"], columns["v(rfo)"], start, stop)


def figures(folder: Path) -> list[str]:
    low, high = (measure_file(folder / f"iip3_{level}.txt") for level in LEVELS)
    slope = (high.im3_dbm - low.im3_dbm) / (high.pin_dbm - low.pin_dbm)
    return [f"iip3_dbm = {low.iip3_dbm:.2f}",
            f"pin_dbm = {low.pin_dbm:.2f}",
            f"im3_dbc = {low.im3_dbm - low.fundamental_dbm:.2f}",
            f"iip3_high_dbm = {high.iip3_dbm:.2f}",
            f"im3_slope = {slope:.2f}"]


if __name__ == "__main__":
    sys.exit(run_post("iip3", figures))

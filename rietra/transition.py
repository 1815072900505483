"""Attenuation through code changes, from the transition benches' waveforms."""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal import fftconvolve

from .settle import BEFORE_S, CARRIER_HZ, FINAL_S, TOLERANCE_DB, MeasurementError, rising_edge, settling
from .transient import WaveformError, read_wrdata, resample, run_post

# 8 to 16 keeps the bench's first record name, which the datasheet plots.
WAVEFORM = "transition.txt"
CHANGES = ((7, 8), (15, 16), (8, 16), (31, 0))
# Glitch-safe mode only: 8 to 16 with code 8 in for this many ns after code 0, so that bit 3 leaves soon after it
# came; the record is read from HELD_FROM_S ahead of the last edge.
HELD_NS = 40
HELD_FROM_S = 15e-9
BITS = 5
PINS = tuple(f"v(d{bit})" for bit in range(BITS))
SERIES_LINES = tuple(f"v(xdut.gs{bit})" for bit in range(BITS))
SHUNT_LINES = tuple(f"v(xdut.gp{bit})" for bit in range(BITS))
POINTS_PER_PERIOD = 50
# The leaving bits' lines start to move, and kick the RF path, some tenths of a ns before they cross half way at
# slow, so the arriving bits' settling is read against the level this much earlier.
GUARD_S = 1e-9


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
    fall_db: float  # largest fall below the lower state, 0 if none
    overshoot_db: float  # largest rise above the higher state, 0 if none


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


def carrier_envelope(time, values, frequency_hz: float, start: float, stop: float,
                     points_per_period: int = POINTS_PER_PERIOD, periods: int = 2) -> tuple[np.ndarray, np.ndarray]:
    """Peak amplitude at the carrier under a Hann window of two periods that slides by a sample, at the window
    centres. The window is exact on a steady carrier, rejects a level exactly and a slow baseband change
    strongly, and never reads above the largest amplitude under it."""
    step = 1 / (frequency_hz * points_per_period)
    length = periods * points_per_period
    count = int(math.floor((stop - start) / step))
    if start + count * step > stop:
        count -= 1
    if count < length:
        raise WaveformError(f"{start:.4g} to {stop:.4g} s holds no {periods} whole periods of {frequency_hz:g} Hz")
    instants = start + step * np.arange(count)
    samples = resample(time, values, start, start + count * step, count)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)
    sums = fftconvolve(samples * np.exp(-2j * np.pi * frequency_hz * instants), window[::-1], mode="valid")
    return instants[:sums.size] + step * (length - 1) / 2, 2 * np.abs(sums) / window.sum()


def attenuation(time, source, output, frequency_hz: float, start: float, stop: float) -> tuple[np.ndarray, np.ndarray]:
    """Loss from the source's available power to the load, in dB: the state's insertion loss, |S21| in dB,
    because source and load are both 50 ohm.

    The control lines' edges couple a kick of about a millivolt into the path, which a plain one-period DFT reads
    as up to 0.12 dB of attenuation at the fast corner, so the carrier is taken under a Hann window instead."""
    centres, open_circuit = carrier_envelope(time, source, frequency_hz, start, stop)
    _, load = carrier_envelope(time, output, frequency_hz, start, stop)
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
                      float(centres[during][at]), settled.settle_s, centres, loss,
                      max(float(below.max()), 0.0), max(float(above.max()), 0.0))


def record_name(before: int, after: int, held_ns: int = 0) -> str:
    if held_ns:
        return f"transition_{before}_{after}_held{held_ns}.txt"
    return WAVEFORM if (before, after) == (8, 16) else f"transition_{before}_{after}.txt"


def crossing(time, values, after_s: float, rising: bool) -> float | None:
    """First crossing in the given direction after after_s of the level half way between the waveform's value at
    after_s and its last; None if there is none, or if the waveform ends within half its swing of where it stood
    at after_s."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    later = time >= after_s
    if not later.any():
        return None
    start, end = values[later][0], values[-1]
    if abs(end - start) < 0.5 * (values.max() - values.min()) or end == start:
        return None
    middle = (start + end) / 2
    above = values >= middle
    edges = ~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:]
    found = np.flatnonzero(edges & (time[1:] > after_s))
    if not found.size:
        return None
    i = found[0]
    return float(time[i] + (middle - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i]))


def out_at(time, series, shunt, at_s: float) -> bool:
    """Whether a bit's lines stand out (series line high, shunt line low, past half their swing) at at_s and stay
    so to the record's end."""
    after = np.asarray(time) >= at_s
    series, shunt = np.asarray(series)[after], np.asarray(shunt)[after]
    swing = max(series.max(), shunt.max())
    return bool(swing > 0 and np.all(series > swing / 2) and np.all(shunt < swing / 2))


def interval(time, pins, series, shunt, before: int, after: int) -> tuple[float, float]:
    """Time from a leaving bit's falling D to the first of its two gate lines crossing half way (the series line
    rises and the shunt line falls as the bit goes out), the shortest over the leaving bits, and the instant
    where the first line moves."""
    leaving = [bit for bit in range(BITS) if before >> bit & 1 and not after >> bit & 1]
    if not leaving:
        raise MeasurementError(f"no bit leaves from code {before} to code {after}")
    shortest, first = math.inf, math.inf
    for bit in leaving:
        fall = crossing(time, pins[bit], time[0], rising=False)
        if pins[bit][-1] >= pins[bit][0] or fall is None:
            raise MeasurementError(f"D{bit} does not fall from code {before} to code {after}")
        moves = [found for found in (crossing(time, series[bit], fall, rising=True),
                                     crossing(time, shunt[bit], fall, rising=False)) if found is not None]
        if not moves and out_at(time, series[bit], shunt[bit], fall):
            # the bit had not come in when its D fell (a code held too briefly for a rising delay): no interval
            moves = [fall]
        if not moves:
            raise MeasurementError(f"the gate lines of bit {bit} do not move from code {before} to code {after}")
        shortest, first = min(shortest, min(moves) - fall), min(first, min(moves))
    return shortest, first


def arrival(change: Transition, moves_s: float, tolerance_db: float = TOLERANCE_DB,
            guard_s: float = GUARD_S) -> float:
    """Time from the edge until the attenuation stays within tolerance of its level guard_s before the leaving
    bits' lines move: the arriving bits' settling. Where the lines move sooner than that, the arriving bits
    can't be told apart from the leaving ones, and the change's own settling stands for theirs."""
    ahead = (change.time_s > change.edge_s) & (change.time_s <= moves_s - guard_s)
    if not ahead.any():
        return change.settle_s
    times, loss = change.time_s[ahead], change.attenuation_db[ahead]
    outside = np.flatnonzero(np.abs(loss - loss[-1]) > tolerance_db)
    return float(times[outside[-1]] - change.edge_s) if outside.size else 0.0


def figures(folder: Path) -> list[str]:
    columns = read_wrdata(folder / WAVEFORM, ("v(ctl)", "v(src)", "v(rfo)"))
    result = transition(columns["time"], columns["v(ctl)"], columns["v(src)"], columns["v(rfo)"])
    return [f"attenuation_before_db = {result.before_db:.4f}",
            f"attenuation_after_db = {result.after_db:.4f}",
            f"step_db = {result.after_db - result.before_db:.4f}",
            f"excursion_db = {abs(result.excursion_db):.4f}",
            f"excursion_signed_db = {result.excursion_db:+.4f}",
            f"settle_ns = {result.settle_s * 1e9:.2f}"]


def change_figures(folder: Path, before: int, after: int, glitch_safe: bool, held_ns: int = 0) -> dict[str, float]:
    """Figures of one recorded change, with the interval and, in glitch-safe mode where bits both arrive and
    leave, the arriving bits' settling before the leaving ones move. A change whose first code was held only
    held_ns is read from HELD_FROM_S ahead of its edge, after the change into that code."""
    columns = read_wrdata(folder / record_name(before, after, held_ns),
                          ("v(ctl)", "v(src)", "v(rfo)", *PINS, *SERIES_LINES, *SHUNT_LINES))
    if held_ns:
        if held_ns * 1e-9 <= HELD_FROM_S:
            raise MeasurementError(f"a code held {held_ns} ns leaves no {HELD_FROM_S * 1e9:g} ns ahead of the edge")
        keep = columns["time"] >= rising_edge(columns["time"], columns["v(ctl)"]) - HELD_FROM_S
        columns = {name: values[keep] for name, values in columns.items()}
    time = columns["time"]
    change = transition(time, columns["v(ctl)"], columns["v(src)"], columns["v(rfo)"])
    gap, moves = interval(time, [columns[name] for name in PINS], [columns[name] for name in SERIES_LINES],
                          [columns[name] for name in SHUNT_LINES], before, after)
    values = {"step_db": change.after_db - change.before_db, "fall_db": change.fall_db,
              "overshoot_db": change.overshoot_db, "excursion_signed_db": change.excursion_db,
              "settle_ns": change.settle_s * 1e9, "interval_ns": gap * 1e9}
    if glitch_safe and after & ~before:
        settled = arrival(change, moves)
        values |= {"arrival_ns": settled * 1e9, "margin_ns": (moves - change.edge_s - settled) * 1e9}
    return values


def bench_figures(folder: Path, glitch_safe: bool) -> list[str]:
    """Every change's figures, then the worst of them: the largest fall below the lower state, the longest
    settling, the largest overshoot, the shortest interval and, in glitch-safe mode, the least margin of the
    interval over the arriving bits' settling. Glitch-safe mode adds 8 to 16 after code 8 was held HELD_NS."""
    runs = [(before, after, 0) for before, after in CHANGES] + ([(8, 16, HELD_NS)] if glitch_safe else [])
    changes = {run: change_figures(folder, *run[:2], glitch_safe, run[2]) for run in runs}
    lines = [f"c{before:02d}_c{after:02d}{f'_held{held}' if held else ''}_{name} = {value:.4f}"
             for (before, after, held), values in changes.items() for name, value in values.items()]
    every = list(changes.values())
    lines += [f"fall_db = {max(values['fall_db'] for values in every):.4f}",
              f"settle_ns = {max(values['settle_ns'] for values in every):.2f}",
              f"overshoot_db = {max(values['overshoot_db'] for values in every):.4f}",
              f"interval_ns = {min(values['interval_ns'] for values in every):.3f}"]
    if glitch_safe:
        lines.append(f"margin_ns = {min(values['margin_ns'] for values in every if 'margin_ns' in values):.3f}")
    # the datasheet checks its 8 to 16 plot against this figure of the run
    lines.append(f"excursion_signed_db = {changes[8, 16, 0]['excursion_signed_db']:+.4f}")
    return lines


def main(argv: list[str]) -> int:
    if argv[1:] not in ([], ["gs"]):
        print("usage: python3 -m rietra.transition [gs]", file=sys.stderr)
        return 2
    return run_post("transition", lambda folder: bench_figures(folder, glitch_safe=argv[1:] == ["gs"]))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

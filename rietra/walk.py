"""Function bench: trim, then one transient of the whole macro walked through eight codes under a blocker."""

from __future__ import annotations

import resource
import sys
from pathlib import Path
from typing import Sequence

import numpy as np

from . import session
from .measure import nominal_db, worst
from .touchstone import TouchstoneError
from .transient import read_wrdata, resample
from .trim import TRIM_STATES, TRIM_SUPPLY, TRIM_TEMPERATURE

WALK = (0, 1, 2, 4, 8, 16, 15, 31)
CARRIER_HZ = session.CENTRE_HZ
BLOCKER_HZ = 2.40e9
CARRIER_DBM = -10.0
BLOCKER_DBM = 10.0
PRODUCTS_HZ = (2 * BLOCKER_HZ - CARRIER_HZ, 2 * CARRIER_HZ - BLOCKER_HZ)
TONES_HZ = (CARRIER_HZ, BLOCKER_HZ, *PRODUCTS_HZ)

# Five beats of the two tones, so that every tone and product makes whole periods in the window.
BEAT_S = 1 / abs(CARRIER_HZ - BLOCKER_HZ)
WINDOW_S = 5 * BEAT_S
SETTLE_S = 20e-9
GUARD_S = 1e-9
SLOT_S = SETTLE_S + WINDOW_S + GUARD_S
# The first slot also holds the start of both tones and of the RF path's bias, which settle for some 60 ns at
# ff, 1.08 V, 105 C, so every code change comes this much later.
LEAD_S = 3 * BEAT_S
STOP_S = LEAD_S + len(WALK) * SLOT_S
EDGE_S = 100e-12
MAX_STEP_S = 20e-12
SAMPLE_S = 10e-12
# The record may step at most a tenth of the shortest period, where the spline is good to 0.004 dB.
GAP_PERIODS = 0.1
# The carrier may change this much from the first to the last beat of a window before the slot must grow.
DRIFT_DB = 0.05
LOAD_OHM = 50.0
WAVEFORM = "walk/rfo.txt"


def source_peak_v(available_dbm: float, z0: float = LOAD_OHM) -> float:
    """Open-circuit peak voltage of a source behind z0 that offers the given power."""
    return 2.0 * np.sqrt(2.0 * z0 * 1e-3 * 10 ** (available_dbm / 10))


def output_dbm(peak_v, load_ohm: float = LOAD_OHM):
    return 10 * np.log10(np.asarray(peak_v) ** 2 / (2 * load_ohm) / 1e-3)


def code_levels(bit: int, supply: float, codes: Sequence[int] = WALK, slot_s: float = SLOT_S,
                edge_s: float = EDGE_S, lead_s: float = LEAD_S) -> str:
    """PWL of one D pin through the codes, one slot each."""
    level = supply * ((codes[0] >> bit) & 1)
    points = [(0.0, level)]
    for slot, code in enumerate(codes[1:], start=1):
        points.append((lead_s + slot * slot_s, level))
        level = supply * ((code >> bit) & 1)
        points.append((lead_s + slot * slot_s + edge_s, level))
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def whole_periods(length_s: float, frequencies_hz: Sequence[float] = TONES_HZ) -> None:
    for frequency in frequencies_hz:
        cycles = frequency * length_s
        if abs(cycles - round(cycles)) > 1e-6 * cycles:
            raise ValueError(f"a window of {length_s:g} s holds {cycles:.6g} periods of {frequency:g} Hz, "
                             "not a whole number")


def windows(codes: Sequence[int] = WALK, slot_s: float = SLOT_S, settle_s: float = SETTLE_S,
            window_s: float = WINDOW_S, guard_s: float = GUARD_S,
            lead_s: float = LEAD_S) -> list[tuple[float, float]]:
    """Measurement window of each code's slot, settle_s after its code change; the first code starts at lead_s."""
    if settle_s + window_s + guard_s > slot_s * (1 + 1e-9):
        raise ValueError(f"{settle_s:g} s of settling and a {window_s:g} s window do not fit in a {slot_s:g} s slot")
    whole_periods(window_s)
    changes = [lead_s + slot * slot_s for slot in range(len(codes))]
    return [(change + settle_s, change + settle_s + window_s) for change in changes]


def deck(supply: float, temperature: float) -> str:
    lines = [session.macro_header("rietra walk"), "vdd vdd 0 dc 1.2"]
    lines += [session.pin_source(name) for name in session.PIN_NAMES if name.startswith("t")]

    # control pins through kit buffers on the macro's supply
    for bit in range(5):
        lines += [session.pin_source(f"d{bit}", f"a{bit}", code_levels(bit, supply)),
                  f"xbuf{bit} d{bit} a{bit} vdd 0 sg13g2_buf_1"]

    # A port source is a sine behind its own z0 in a transient, and port 2 is the 50 ohm load.
    # The blocker sits in series with port 1 and is a short in the S-parameter sweeps.
    lines += [f"vp1 rfi blocker dc 0 ac 1 sin(0 {source_peak_v(CARRIER_DBM):.6g} {CARRIER_HZ:g}) "
              f"portnum 1 z0 {LOAD_OHM:g}",
              f"vblocker blocker 0 dc 0 sin(0 {source_peak_v(BLOCKER_DBM):.6g} {BLOCKER_HZ:g})",
              f"vp2 rfo 0 dc 0 ac 1 portnum 2 z0 {LOAD_OHM:g}",
              "xdut rfi rfo d0 d1 d2 d3 d4 t40 t41 t42 t80 t81 t82 vdd 0 rietra",
              ".control"]

    # trim point: corner process at 25 C and 1.2 V, as in the sparams bench
    for name, code, t4, t8 in TRIM_STATES:
        lines += session.state_alter("trim", name, code, TRIM_TEMPERATURE, TRIM_SUPPLY, t4, t8)
    lines += ["shell python3 -m rietra.sparams trim"]

    # walk at the corner from code 0
    lines += [f"alter vdd dc={supply:g}", "source trim_corner.cmd", *session.alter_pins(supply, code=WALK[0]),
              f"option temp={temperature:g}",
              "save v(rfo)",
              f"tran {MAX_STEP_S:g} {STOP_S:.6g} 0 {MAX_STEP_S:g}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {WAVEFORM} v(rfo)",
              "rusage all",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_waveform(path: Path, stop_s: float) -> tuple[np.ndarray, np.ndarray]:
    """Time and output voltage from the walk's wrdata file, checked to run from 0 to stop_s."""
    columns = read_wrdata(path, ("v(rfo)",))
    time = columns["time"]
    if time[0] > 0 or time[-1] < stop_s * (1 - 1e-9):
        raise ValueError(f"{path}: covers {time[0]:g} to {time[-1]:g} s, expected 0 to {stop_s:g} s")
    return time, columns["v(rfo)"]


def tone_phasors(samples, start_s: float, stop_s: float, frequencies_hz: Sequence[float] = TONES_HZ) -> np.ndarray:
    """Phasor of each tone over uniform samples of [start_s, stop_s), by least squares with a DC ramp."""
    whole_periods(stop_s - start_s, frequencies_hz)
    points = len(samples)
    instants = (stop_s - start_s) * np.arange(points) / points
    columns = [np.ones(points), instants / (stop_s - start_s) - 0.5]
    for frequency in frequencies_hz:
        columns += [np.cos(2 * np.pi * frequency * instants), np.sin(2 * np.pi * frequency * instants)]
    fit, *_ = np.linalg.lstsq(np.stack(columns, axis=1), samples, rcond=None)
    return fit[2::2] - 1j * fit[3::2]


def fit_window(time, voltage, start_s: float, stop_s: float, frequencies_hz: Sequence[float] = TONES_HZ,
               sample_s: float = SAMPLE_S, beat_s: float = BEAT_S) -> tuple[np.ndarray, np.ndarray]:
    """Phasors of each tone over one window of whole beats, and over its first and its last beat.

    The phasors of the first and last beat (2 x tone) show an envelope that still moves.
    """
    whole_periods(stop_s - start_s, frequencies_hz)
    beats = (stop_s - start_s) / beat_s
    if abs(beats - round(beats)) > 1e-6 * beats or round(beats) < 2:
        raise ValueError(f"a window of {stop_s - start_s:g} s holds {beats:.6g} beats of {beat_s:g} s, "
                         "not a whole number of two or more")
    inside = (time >= start_s) & (time <= stop_s)
    gaps = np.diff(np.concatenate(([start_s], time[inside], [stop_s])))
    limit = GAP_PERIODS / max(frequencies_hz)
    if gaps.max() > limit:
        raise ValueError(f"a gap of {gaps.max():g} s between {start_s:g} and {stop_s:g} s, above {limit:g} s")

    # Uniform samples over whole periods keep every tone, product and harmonic of the two input tones,
    # all on the 50 MHz grid, orthogonal to the others, which unevenly spaced simulator points do not.
    per_beat = int(round(beat_s / sample_s))
    points = per_beat * int(round(beats))
    near = (time >= start_s - 1e-9) & (time <= stop_s + 1e-9)
    samples = resample(time[near], voltage[near], start_s, stop_s, points)
    whole = tone_phasors(samples, start_s, stop_s, frequencies_hz)

    # First and last beat: every tone makes whole periods in a beat, so both phasors refer to the window's start.
    first = tone_phasors(samples[:per_beat], start_s, start_s + beat_s, frequencies_hz)
    last = tone_phasors(samples[-per_beat:], stop_s - beat_s, stop_s, frequencies_hz)
    return whole, np.stack([first, last])


def slot_fits(time, voltage, codes: Sequence[int] = WALK, **window_options) -> tuple[np.ndarray, np.ndarray]:
    """Tone phasors of every slot (slot x tone), and of each window's first and last beat (slot x beat x tone)."""
    fits = [fit_window(time, voltage, start, stop) for start, stop in windows(codes, **window_options)]
    return np.array([whole for whole, _ in fits]), np.array([beats for _, beats in fits])


def walk_errors(amplitudes, codes: Sequence[int] = WALK) -> tuple[np.ndarray, np.ndarray]:
    """Attenuation of each slot relative to the code-0 slot, and its error against the nominal step."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.shape != (len(codes),) or codes[0] != 0:
        raise ValueError(f"{amplitudes.shape} amplitudes for codes {list(codes)}, the first of which must be 0")
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes <= 0):
        raise ValueError(f"amplitudes must be positive and finite, got {amplitudes}")
    steps = 20 * np.log10(amplitudes[0] / amplitudes)
    return steps, steps - np.array([nominal_db(code) for code in codes])


def figures(phasors, beats, codes: Sequence[int] = WALK) -> dict[str, float]:
    """Step errors of the wanted carrier, with the blocker's own steps and the third-order products beside them."""
    amplitudes = np.abs(np.asarray(phasors))
    carrier, blocker, products = amplitudes[:, 0], amplitudes[:, 1], amplitudes[:, 2:]
    steps, errors = walk_errors(carrier, codes)
    error, signed = worst(errors[1:])
    blocker_errors = walk_errors(blocker, codes)[1]
    blocker_error, blocker_signed = worst(blocker_errors[1:])

    # Last beat against the first; a large change means the slot is too short for settling.
    beats = np.abs(np.asarray(beats))
    drifts = 20 * np.log10(beats[:, 1, :2] / beats[:, 0, :2])
    drift, drift_signed = worst(drifts[:, 0])
    if drift > DRIFT_DB:
        code = codes[int(np.argmax(np.abs(drifts[:, 0])))]
        raise ValueError(f"the carrier still moves {drift_signed:+.3f} dB across the window of code {code}, "
                         f"above {DRIFT_DB:g} dB: the slot must grow")

    im3 = output_dbm(products.max(axis=1))
    values = {"error_db": error, "error_signed_db": signed,
              "error_code": codes[1 + int(np.argmax(np.abs(errors[1:])))],
              "il_ref_db": CARRIER_DBM - float(output_dbm(carrier[0]))}
    values.update({f"step_c{code:02d}_db": float(step) for code, step in zip(codes[1:], steps[1:])})
    values.update({"drift_db": drift_signed,
                   "blocker_error_db": blocker_error, "blocker_error_signed_db": blocker_signed,
                   "blocker_error_code": codes[1 + int(np.argmax(np.abs(blocker_errors[1:])))],
                   "blocker_il_ref_db": BLOCKER_DBM - float(output_dbm(blocker[0])),
                   "blocker_drift_db": worst(drifts[:, 1])[1],
                   "im3_dbm": float(im3.max()), "im3_code": codes[int(np.argmax(im3))]})
    return values


def main(argv: list[str]) -> None:
    folder = session.run_folder()
    try:
        for name in ("trim", "walk"):
            (folder / name).mkdir(exist_ok=True)
        for name in ("trim_corner.cmd", "trim.txt", WAVEFORM):
            (folder / name).unlink(missing_ok=True)
        session.run(deck(session.corner_supply(), session.corner_temperature()), folder / "session.log", folder)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        codes = folder / "trim.txt"
        if not codes.is_file():
            raise session.SimulationError("the trim step in the session gave no codes; see session.log")
        print(codes.read_text(), end="")
        time, voltage = read_waveform(folder / WAVEFORM, STOP_S)
        values = figures(*slot_fits(time, voltage))
    except (session.SimulationError, TouchstoneError, ValueError) as error:
        session.fail(str(error))
    values["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)

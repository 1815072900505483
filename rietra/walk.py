"""Function bench: trim, then one transient of the whole macro walked through eight codes."""

from __future__ import annotations

import resource
import sys
from pathlib import Path
from typing import Sequence

import numpy as np

from . import session
from .measure import nominal_db, worst
from .sparams import MID_SCALE, TRIM_TEMPERATURE
from .touchstone import TouchstoneError
from .trim import SECTIONS, TRIM_CODES, file_stem

WALK = (0, 1, 2, 4, 8, 16, 15, 31)
CARRIER_HZ = session.CENTRE_HZ
SLOT_S = 120e-9
EDGE_S = 100e-12
MAX_STEP_S = 20e-12
WINDOW_PERIODS = 80
GUARD_S = 1e-9
AVAILABLE_DBM = -10.0
LOAD_OHM = 50.0
WAVEFORM = "walk/rfo.txt"


def source_peak_v(available_dbm: float = AVAILABLE_DBM, z0: float = LOAD_OHM) -> float:
    """Open-circuit peak voltage of a source behind z0 that offers the given power."""
    return 2.0 * np.sqrt(2.0 * z0 * 1e-3 * 10 ** (available_dbm / 10))


def code_levels(bit: int, codes: Sequence[int] = WALK, slot_s: float = SLOT_S, edge_s: float = EDGE_S) -> str:
    """PWL of one D pin: the first slot's level is a parameter, every later one a multiple of vsup."""
    points = [f"0 {{vsup*d{bit}}}"]
    level = f"{{vsup*d{bit}}}"
    for slot, code in enumerate(codes[1:], start=1):
        points.append(f"{slot * slot_s:.6g} {level}")
        level = "{vsup}" if (code >> bit) & 1 else "0"
        points.append(f"{slot * slot_s + edge_s:.6g} {level}")
    return f"pwl({' '.join(points)})"


def windows(codes: Sequence[int] = WALK, slot_s: float = SLOT_S, periods: int = WINDOW_PERIODS,
            guard_s: float = GUARD_S, frequency_hz: float = CARRIER_HZ) -> list[tuple[float, float]]:
    """Measurement window at the end of each code's slot, a whole number of carrier periods long."""
    length = periods / frequency_hz
    if length + guard_s >= slot_s:
        raise ValueError(f"a window of {periods} periods does not fit in a {slot_s:g} s slot")
    return [((slot + 1) * slot_s - guard_s - length, (slot + 1) * slot_s - guard_s) for slot in range(len(codes))]


def deck(supply: float, temperature: float) -> str:
    stop_s = len(WALK) * SLOT_S
    trim_pins = {f"{section.trim}{bit}": (MID_SCALE >> bit) & 1 for section in SECTIONS for bit in range(3)}
    start = " ".join(f"d{bit}=0" for bit in range(5))
    trims = " ".join(f"{name}={high}" for name, high in trim_pins.items())
    lines = [session.macro_header("rietra walk"),
             ".param vsup=1.2",
             f".param {start} {trims}",
             "vdd vdd 0 {vsup}"]
    lines += [f"v{name} {name} 0 {{vsup*{name}}}" for name in trim_pins]

    # control pins through kit buffers on the macro's supply
    for bit in range(5):
        lines += [f"vd{bit} a{bit} 0 {code_levels(bit)}", f"xbuf{bit} d{bit} a{bit} vdd 0 sg13g2_buf_1"]

    # A port source is a sine behind its own z0 in a transient, and port 2 is the 50 ohm load.
    lines += [f"vp1 rfi 0 dc 0 ac 1 sin(0 {source_peak_v():.6g} {CARRIER_HZ:g}) portnum 1 z0 {LOAD_OHM:g}",
              f"vp2 rfo 0 dc 0 ac 1 portnum 2 z0 {LOAD_OHM:g}",
              "xdut rfi rfo d0 d1 d2 d3 d4 t40 t41 t42 t80 t81 t82 vdd 0 rietra",
              ".control"]

    # trim point: corner process at 25 C and 1.2 V, as in the sparams bench
    lines += session.state("trim", "ref", 0, TRIM_TEMPERATURE, MID_SCALE, MID_SCALE)
    for code in TRIM_CODES:
        lines += session.state("trim", file_stem(SECTIONS[0], code), 8, TRIM_TEMPERATURE, t4=code)
    for code in TRIM_CODES:
        lines += session.state("trim", file_stem(SECTIONS[1], code), 16, TRIM_TEMPERATURE, t8=code)
    lines += ["shell python3 -m rietra.sparams trim", "source trim.cmd"]

    # walk at the corner, starting from code 0
    lines += [f"alterparam vsup={supply:g}", *session.pin_parameters(0), "reset", f"option temp={temperature:g}",
              "save v(rfo)",
              f"tran {MAX_STEP_S:g} {stop_s:g} 0 {MAX_STEP_S:g}",
              f"wrdata {WAVEFORM} v(rfo)",
              "rusage all",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_waveform(path: Path, stop_s: float) -> tuple[np.ndarray, np.ndarray]:
    """Time and voltage from a wrdata file of one node, checked to run to stop_s."""
    if not path.is_file():
        raise session.SimulationError(f"{path}: ngspice wrote no waveform")
    if path.stat().st_size == 0:
        raise session.SimulationError(f"{path}: is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise session.SimulationError(f"{path}: not a table of numbers ({error})") from None
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 2:
        raise session.SimulationError(f"{path}: {data.shape} numbers, expected two columns of time and voltage")
    time, voltage = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)):
        raise session.SimulationError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise session.SimulationError(f"{path}: time does not rise throughout")
    if time[0] > 0 or time[-1] < stop_s * (1 - 1e-9):
        raise session.SimulationError(f"{path}: covers {time[0]:g} to {time[-1]:g} s, expected 0 to {stop_s:g} s")
    return time, voltage


def amplitude(time, voltage, start_s: float, stop_s: float, frequency_hz: float = CARRIER_HZ,
              harmonics: int = 3) -> float:
    """Peak amplitude at the carrier between start_s and stop_s, by least squares."""
    inside = (time >= start_s) & (time <= stop_s)
    period = 1.0 / frequency_hz
    count = int(np.count_nonzero(inside))
    if count < 8 * (stop_s - start_s) / period:
        raise ValueError(f"{count} samples from {start_s:g} to {stop_s:g} s, fewer than 8 a period")
    t = time[inside]
    gaps = np.diff(np.concatenate(([start_s], t, [stop_s])))
    if gaps.max() > period / 4:
        raise ValueError(f"a gap of {gaps.max():g} s between {start_s:g} and {stop_s:g} s")

    # DC, a slow drift and the first harmonics
    centred = t - 0.5 * (start_s + stop_s)
    columns = [np.ones_like(t), centred / (stop_s - start_s)]
    for k in range(1, harmonics + 1):
        phase = 2 * np.pi * k * frequency_hz * centred
        columns += [np.cos(phase), np.sin(phase)]
    fit, *_ = np.linalg.lstsq(np.stack(columns, axis=1), voltage[inside], rcond=None)
    return float(np.hypot(fit[2], fit[3]))


def slot_amplitudes(time, voltage, codes: Sequence[int] = WALK, **window_options) -> np.ndarray:
    return np.array([amplitude(time, voltage, start, stop) for start, stop in windows(codes, **window_options)])


def walk_errors(amplitudes, codes: Sequence[int] = WALK) -> tuple[np.ndarray, np.ndarray]:
    """Attenuation of each slot relative to the code-0 slot, and its error against the nominal step."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.shape != (len(codes),) or codes[0] != 0:
        raise ValueError(f"{amplitudes.shape} amplitudes for codes {list(codes)}, the first of which must be 0")
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes <= 0):
        raise ValueError(f"amplitudes must be positive and finite, got {amplitudes}")
    steps = 20 * np.log10(amplitudes[0] / amplitudes)
    return steps, steps - np.array([nominal_db(code) for code in codes])


def figures(amplitudes, codes: Sequence[int] = WALK) -> dict[str, float]:
    steps, errors = walk_errors(amplitudes, codes)
    error, signed = worst(errors[1:])
    output_dbm = 10 * np.log10(amplitudes[0] ** 2 / (2 * LOAD_OHM) / 1e-3)
    values = {"error_db": error, "error_signed_db": signed,
              "error_code": codes[1 + int(np.argmax(np.abs(errors[1:])))],
              "il_ref_db": AVAILABLE_DBM - output_dbm}
    values.update({f"step_c{code:02d}_db": float(step) for code, step in zip(codes[1:], steps[1:])})
    return values


def main(argv: list[str]) -> None:
    folder = session.run_folder()
    try:
        for name in ("trim", "walk"):
            (folder / name).mkdir(exist_ok=True)
        for name in ("trim.cmd", "trim.txt", WAVEFORM):
            (folder / name).unlink(missing_ok=True)
        session.run(deck(session.corner_supply(), session.corner_temperature()), folder / "session.log", folder)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        codes = folder / "trim.txt"
        if not codes.is_file():
            raise session.SimulationError("the trim step in the session gave no codes; see session.log")
        print(codes.read_text(), end="")
        time, voltage = read_waveform(folder / WAVEFORM, len(WALK) * SLOT_S)
        values = figures(slot_amplitudes(time, voltage))
    except (session.SimulationError, TouchstoneError, ValueError) as error:
        session.fail(str(error))
    values["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)

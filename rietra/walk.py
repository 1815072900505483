"""Function bench: trim, then one transient of the whole macro walked through eight codes under a blocker,
loaded through rietra_ctrl, in direct or glitch-safe mode."""

from __future__ import annotations

import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Collection, Sequence

import numpy as np

from . import session
from .measure import BITS, CODES, nominal_db, worst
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
# In glitch-safe mode a leaving bit goes out one interval after its D falls, 27 to 33 ns over the corners, and a
# change settles to 0.1 dB within 39 to 52 ns (transition_gs bench).
SETTLE_GS_S = 70e-9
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
SMALL = "small"
PINS = tuple(f"v(d{bit})" for bit in range(BITS))

# Control: rietra_ctrl under Icarus in d_cosim, on the pins of its port table
RTL = session.ROOT / "rtl" / "rietra_ctrl.sv"
LOGIC = "rietra_ctrl.vvp"
CIRCUIT = "walk.cir"
# ivlng maps one input vector onto the module's input ports in their order, each port MSB first.
CONTROL_INPUTS = ("sclk", "sdi", "le", "ps", "p4", "p3", "p2", "p1", "p0", "rst_n")
RESET_CODE = 31
# codes shifted in with PS low; the others come on P with PS high
SERIAL_CODES = frozenset({1, 4, 16, 15})
# RST_N low from, to
RESET_S = (1e-9, 3e-9)
# The first code is latched just after the reset, so that it settles with the tones and the bias. Latched at
# LEAD_S instead, code 0 still rose 0.05 dB across its window at typ, and every step read 0.02 dB low.
LOAD_S = 5e-9
BIT_S = 10e-9
# The logic runs as RTL with no gate delay, so the bridges and d_cosim get delays short against the 100 ps edges,
# and every control edge comes this much earlier, so that D still moves at the code change.
BRIDGE_S = 10e-12
LOGIC_S = 10e-12
LATENCY_S = BRIDGE_S + LOGIC_S
# D must read its new code this long after LE rises, and the old one up to it.
SWITCH_S = 0.5e-9


@dataclass(frozen=True)
class Mode:
    """Direct or glitch-safe code changes (the GS pin), the settling that each window waits out, and the
    session's own time limit."""
    glitch_safe: bool
    settle_s: float
    minutes: float

    @property
    def slot_s(self) -> float:
        return self.settle_s + WINDOW_S + GUARD_S

    @property
    def stop_s(self) -> float:
        return LEAD_S + len(WALK) * self.slot_s


# With the drivers drawn and extracted, and every bench of CI sharing the machine, the direct walk ran past 11
# minutes and the glitch-safe one took 15 to 16.5 (CI run of 25 December 2026, commit 513a9c5). Each session's
# own limit sits 4 minutes under its bench's (24 and 30 minutes).
DIRECT = Mode(False, SETTLE_S, 20)
GLITCH_SAFE = Mode(True, SETTLE_GS_S, 26)
MODES = {"": DIRECT, "gs": GLITCH_SAFE}


def source_peak_v(available_dbm: float, z0: float = LOAD_OHM) -> float:
    """Open-circuit peak voltage of a source behind z0 that offers the given power."""
    return 2.0 * np.sqrt(2.0 * z0 * 1e-3 * 10 ** (available_dbm / 10))


def output_dbm(peak_v, load_ohm: float = LOAD_OHM):
    return 10 * np.log10(np.asarray(peak_v) ** 2 / (2 * load_ohm) / 1e-3)


def whole_periods(length_s: float, frequencies_hz: Sequence[float] = TONES_HZ) -> None:
    for frequency in frequencies_hz:
        cycles = frequency * length_s
        if abs(cycles - round(cycles)) > 1e-6 * cycles:
            raise ValueError(f"a window of {length_s:g} s holds {cycles:.6g} periods of {frequency:g} Hz, "
                             "not a whole number")


def slot_starts(codes: Sequence[int] = WALK, slot_s: float = SLOT_S, lead_s: float = LEAD_S) -> list[float]:
    """Start of each code's slot, from which its window counts: lead_s for the first, then one a slot."""
    return [lead_s + slot * slot_s for slot in range(len(codes))]


def latches(codes: Sequence[int] = WALK, slot_s: float = SLOT_S, lead_s: float = LEAD_S,
            load_s: float = LOAD_S) -> list[float]:
    """Instants where LE rises: the first code at load_s, within the lead, and every other at its slot's start."""
    if not 0 < load_s <= lead_s:
        raise ValueError(f"the first code is latched at {load_s:g} s, outside the lead of {lead_s:g} s")
    return [load_s, *slot_starts(codes, slot_s, lead_s)[1:]]


def windows(codes: Sequence[int] = WALK, slot_s: float = SLOT_S, settle_s: float = SETTLE_S,
            window_s: float = WINDOW_S, guard_s: float = GUARD_S,
            lead_s: float = LEAD_S) -> list[tuple[float, float]]:
    """Measurement window of each code's slot, settle_s after the slot's start; the first slot starts at lead_s."""
    if settle_s + window_s + guard_s > slot_s * (1 + 1e-9):
        raise ValueError(f"{settle_s:g} s of settling and a {window_s:g} s window do not fit in a {slot_s:g} s slot")
    whole_periods(window_s)
    return [(start + settle_s, start + settle_s + window_s) for start in slot_starts(codes, slot_s, lead_s)]


def serial_bits(code: int) -> tuple[int, ...]:
    """SDI levels that shift one code in, D4 first."""
    if code not in CODES:
        raise ValueError(f"code {code!r} is not a {BITS}-bit code")
    return tuple((code >> bit) & 1 for bit in reversed(range(BITS)))


def control_events(codes: Sequence[int] = WALK, serial: Collection[int] = SERIAL_CODES, slot_s: float = SLOT_S,
                   lead_s: float = LEAD_S, load_s: float = LOAD_S, reset_s: tuple[float, float] = RESET_S,
                   bit_s: float = BIT_S) -> dict[str, list[tuple[float, int]]]:
    """Level of each control input from time 0, as (instant, level) pairs, that latches each code at its latch.

    RST_N is pulsed low before the first latch, and LE rises at each latch. A serial code is shifted in during
    the slot before, its last SCLK edge one bit before LE; P and PS take the next code's levels one bit after
    the LE before, and P keeps the last parallel code through a serial one.
    """
    instants = latches(codes, slot_s, lead_s, load_s)
    if not 0 < reset_s[0] < reset_s[1] < instants[0]:
        raise ValueError(f"the reset from {reset_s[0]:g} to {reset_s[1]:g} s does not end before the first latch")
    levels = {name: [] for name in CONTROL_INPUTS}

    def set_level(name: str, time: float, level: int) -> None:
        if levels[name] and time <= levels[name][-1][0]:
            raise ValueError(f"{name} changes at {time:g} s, not after its change at {levels[name][-1][0]:g} s")
        levels[name].append((time, level))

    # RST_N starts high: the logic's registers hold x until an event, and a reset low from time 0 is no edge.
    set_level("rst_n", 0.0, 1)
    set_level("rst_n", reset_s[0], 0)
    set_level("rst_n", reset_s[1], 1)
    for name in ("sclk", "sdi", "le"):
        set_level(name, 0.0, 0)

    parallel = 0
    for slot, (code, latch) in enumerate(zip(codes, instants)):
        prepare = instants[slot - 1] + bit_s if slot else 0.0
        if code not in serial:
            parallel = code
        set_level("ps", prepare, int(code not in serial))
        for bit in range(BITS):
            set_level(f"p{bit}", prepare, (parallel >> bit) & 1)
        if code in serial:
            first = latch - (BITS + 0.5) * bit_s
            if first < max(prepare, reset_s[1]):
                raise ValueError(f"the serial frame of code {code} starts at {first:g} s, before the reset "
                                 "is released or P and PS are set")
            for index, bit in enumerate(serial_bits(code)):
                rise = latch - (BITS - index) * bit_s
                set_level("sdi", rise - bit_s / 2, bit)
                set_level("sclk", rise, 1)
                set_level("sclk", rise + bit_s / 2, 0)
        set_level("le", latch, 1)
        set_level("le", latch + bit_s / 2, 0)

    # a level set again to its value is no edge
    return {name: [event for index, event in enumerate(events) if index == 0 or event[1] != events[index - 1][1]]
            for name, events in levels.items()}


def control_pwl(events: Sequence[tuple[float, int]], supply: float, edge_s: float = EDGE_S,
                latency_s: float = LATENCY_S) -> str:
    """PWL of one control input: each edge centred latency_s before its instant."""
    level = supply * events[0][1]
    points = [(0.0, level)]
    for time, high in events[1:]:
        middle = time - latency_s
        if middle - edge_s / 2 <= points[-1][0]:
            raise ValueError(f"an edge at {time:g} s overlaps the one before or time 0")
        points.append((middle - edge_s / 2, level))
        level = supply * high
        points.append((middle + edge_s / 2, level))
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def rf_lines(mode: Mode = DIRECT) -> list[str]:
    # A port source is a sine behind its own z0 in a transient, and port 2 is the 50 ohm load.
    # The blocker sits in series with port 1 and is a short in the S-parameter sweeps.
    return [f"vp1 rfi blocker dc 0 ac 1 sin(0 {source_peak_v(CARRIER_DBM):.6g} {CARRIER_HZ:g}) "
            f"portnum 1 z0 {LOAD_OHM:g}",
            f"vblocker blocker 0 dc 0 sin(0 {source_peak_v(BLOCKER_DBM):.6g} {BLOCKER_HZ:g})",
            f"vp2 rfo 0 dc 0 ac 1 portnum 2 z0 {LOAD_OHM:g}",
            f"xdut rfi rfo d0 d1 d2 d3 d4 t40 t41 t42 t80 t81 t82 {'vdd' if mode.glitch_safe else '0'} vdd 0 rietra"]


def walk_circuit(supply: float, mode: Mode = DIRECT) -> str:
    """The macro at the corner supply, its D pins driven by rietra_ctrl through kit buffers."""
    lines = [session.macro_header("rietra walk through rietra_ctrl"), f"vdd vdd 0 dc {supply:g}"]
    lines += [session.pin_source(name) for name in session.PIN_NAMES if name.startswith("t")]

    # control inputs
    for name, events in control_events(slot_s=mode.slot_s).items():
        lines.append(f"vcontrol_{name} {name} 0 {control_pwl(events, supply)}")
    inputs = " ".join(CONTROL_INPUTS)
    logic_inputs = " ".join(f"{name}_logic" for name in CONTROL_INPUTS)
    outputs = " ".join(f"d{bit}_logic" for bit in reversed(range(BITS)))
    buffers = " ".join(f"a{bit}" for bit in reversed(range(BITS)))
    # Both input thresholds sit at half the supply: inputs between them would read X, and 0 to X is a rising
    # edge. The output bridges give the buffers the 100 ps edges that the PWL pins had.
    lines += [f"ainput [{inputs}] [{logic_inputs}] control_input",
              f".model control_input adc_bridge in_low={supply / 2:g} in_high={supply / 2:g} "
              f"rise_delay={BRIDGE_S:g} fall_delay={BRIDGE_S:g}",
              f"actrl [{logic_inputs}] [{outputs}] control",
              f'.model control d_cosim simulation="ivlng" sim_args=["{LOGIC}"] delay={LOGIC_S:g}',
              f"aoutput [{outputs}] [{buffers}] control_output",
              f".model control_output dac_bridge out_low=0 out_high={supply:g} out_undef={supply / 2:g} "
              f"t_rise={EDGE_S:g} t_fall={EDGE_S:g}"]

    # D pins through kit buffers on the macro's supply
    lines += [f"xbuf{bit} d{bit} a{bit} vdd 0 sg13g2_buf_1" for bit in range(BITS)]
    lines += [*rf_lines(mode), ".end", ""]
    return "\n".join(lines)


def deck(supply: float, temperature: float, mode: Mode = DIRECT) -> str:
    """Trim with static pins, then load the walk circuit and walk it at the corner."""
    lines = [session.macro_header("rietra walk"), "vdd vdd 0 dc 1.2"]
    lines += [session.pin_source(name) for name in session.PIN_NAMES if name.startswith("t")]

    # control pins through kit buffers on the macro's supply
    for bit in range(BITS):
        lines += [session.pin_source(f"d{bit}", f"a{bit}"), f"xbuf{bit} d{bit} a{bit} vdd 0 sg13g2_buf_1"]
    lines += [*rf_lines(mode), ".control"]

    # trim point: corner process at 25 C and 1.2 V, as in the sparams bench
    for name, code, t4, t8 in TRIM_STATES:
        lines += session.state_alter("trim", name, code, TRIM_TEMPERATURE, TRIM_SUPPLY, t4, t8)
    lines += ["shell python3 -m rietra.sparams trim"]

    # small-signal S-parameters of the walked states with the chosen codes, at the corner, for the blocker's shift
    lines += [f"alter vdd dc={supply:g}", "source trim_corner.cmd"]
    for code in WALK:
        lines += session.state_alter(SMALL, f"c{code:02d}", code, temperature, supply)

    # d_cosim gives no output at an operating point, so the trim keeps static pins and the walk is a circuit of
    # its own, loaded in place of the trim's. An XSPICE device lowers trtol from 7 to 1 for the whole circuit,
    # which doubled the time points in a trial; xtrtol keeps the time-step control of the walk with PWL pins.
    lines += ["remcirc", f"source {CIRCUIT}", "source trim_corner.cmd", "set xtrtol=7",
              f"option temp={temperature:g}",
              f"save v(rfo) {' '.join(PINS)}",
              f"tran {MAX_STEP_S:g} {mode.stop_s:.6g} 0 {MAX_STEP_S:g}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {WAVEFORM} v(rfo) {' '.join(PINS)}",
              "rusage all",
              ".endc", ".end", ""]
    return "\n".join(lines)


def compile_logic(folder: Path) -> None:
    """Compile rietra_ctrl from its source for ivlng, in the run folder."""
    # The RTL carries no timescale, and ivlng steps the logic in its unit, 1 s by default, which would never advance.
    (folder / "rietra_ctrl.cmd").write_text("+timescale+1ps/1ps\n")
    command = ["iverilog", "-g2012", "-Wall", "-s", "rietra_ctrl", "-c", "rietra_ctrl.cmd", "-o", LOGIC, str(RTL)]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise session.SimulationError("iverilog is not installed") from None
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / LOGIC).is_file():
        raise session.SimulationError(f"iverilog failed (exit {done.returncode}): {(done.stdout + done.stderr)[-400:]}")


def read_waveform(path: Path, stop_s: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Time, output voltage and the five D pins (bit 0 first) from the walk's wrdata file, from 0 to stop_s."""
    columns = read_wrdata(path, ("v(rfo)", *PINS))
    time = columns["time"]
    if time[0] > 0 or time[-1] < stop_s * (1 - 1e-9):
        raise ValueError(f"{path}: covers {time[0]:g} to {time[-1]:g} s, expected 0 to {stop_s:g} s")
    return time, columns["v(rfo)"], np.stack([columns[name] for name in PINS])


def pin_codes(pins, supply: float) -> np.ndarray:
    """Code on the D pins (bit 0 first) at each sample, or -1 where a pin is between 10% and 90% of the supply."""
    pins = np.asarray(pins, dtype=float)
    if pins.ndim != 2 or pins.shape[0] != BITS:
        raise ValueError(f"{pins.shape} D levels, expected {BITS} pins")
    high = pins > 0.9 * supply
    valid = high | (pins < 0.1 * supply)
    codes = (high * (1 << np.arange(BITS))[:, None]).sum(axis=0)
    return np.where(valid.all(axis=0), codes, -1)


def check_codes(time, pins, supply: float, codes: Sequence[int] = WALK, stop_s: float = STOP_S,
                reset_s: tuple[float, float] = RESET_S, switch_s: float = SWITCH_S, **latch_options) -> float:
    """Check that D holds the reset code from the reset to the first latch, and each code from switch_s after
    its latch to the next; return the longest time from a latch until D reads its new code."""
    read = pin_codes(pins, supply)
    time = np.asarray(time, dtype=float)
    instants = latches(codes, **latch_options)
    spans = [(reset_s[0] + switch_s, instants[0], RESET_CODE)]
    spans += [(start + switch_s, stop, code) for start, stop, code in zip(instants, [*instants[1:], stop_s], codes)]
    for start, stop, code in spans:
        inside = (time >= start) & (time < stop)
        if not inside.any():
            raise ValueError(f"no sample of D between {start:g} and {stop:g} s")
        wrong = inside & (read != code)
        if wrong.any():
            first = int(np.argmax(wrong))
            raise ValueError(f"D reads {read[first]} at {time[first]:g} s, expected code {code} from {start:g} s")
    latest = 0.0
    for latch, code in zip(instants, codes):
        after = (time >= latch) & (time < latch + switch_s)
        # first sample after the last one that does not read the new code
        late = np.flatnonzero(after & (read != code))
        latest = max(latest, (time[late[-1] + 1] - latch) if late.size else 0.0)
    return latest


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


def small_signal_steps(s21, codes: Sequence[int] = WALK) -> np.ndarray:
    """Step of each walked state relative to code 0 from its small-signal S21 at the carrier."""
    return walk_errors(np.abs(np.asarray(s21, dtype=complex)), codes)[0]


def blocker_shifts(walked_steps, small_s21, codes: Sequence[int] = WALK) -> dict[str, float]:
    """Walked step under the blocker less the same state's small-signal step, worst over the codes, and the
    reference state's small-signal loss."""
    small = small_signal_steps(small_s21, codes)
    walked_steps = np.asarray(walked_steps, dtype=float)
    if walked_steps.shape != small.shape:
        raise ValueError(f"{walked_steps.shape} walked steps against {small.shape} small-signal ones")
    shifts = walked_steps[1:] - small[1:]
    shift, signed = worst(shifts)
    return {"il_ref_sparams_db": float(-20 * np.log10(abs(complex(np.asarray(small_s21)[0])))),
            "shift_db": shift, "shift_signed_db": signed, "shift_code": codes[1 + int(np.argmax(np.abs(shifts)))]}


def read_small_signal(folder: Path, codes: Sequence[int] = WALK) -> np.ndarray:
    """S21 at the carrier of each walked state, from the session's small-signal sweeps."""
    centre = int(np.argmin(np.abs(session.BAND.frequencies_hz() - CARRIER_HZ)))
    if abs(session.BAND.frequencies_hz()[centre] - CARRIER_HZ) > 1.0:
        raise ValueError(f"the band's grid holds no point at the carrier, {CARRIER_HZ:g} Hz")
    return np.array([session.read_sweep(folder / f"c{code:02d}.txt")[centre, 1, 0] for code in codes])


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
    mode = MODES.get(" ".join(argv[1:]))
    if mode is None:
        session.fail("usage: python3 -m rietra.walk [gs]")
    folder = session.run_folder()
    try:
        # The trim and the walk are two circuits, and each could draw a mismatch sample of its own.
        if os.environ.get("SIGNOFF_SEED"):
            raise ValueError("the walk runs no mismatch sample: its trim and walk circuits could draw apart")
        supply = session.corner_supply()
        for name in ("trim", SMALL, "walk"):
            (folder / name).mkdir(exist_ok=True)
        for name in ("trim_corner.cmd", "trim.txt", WAVEFORM, LOGIC, CIRCUIT,
                     *(f"{SMALL}/c{code:02d}.txt" for code in WALK)):
            (folder / name).unlink(missing_ok=True)
        compile_logic(folder)
        (folder / CIRCUIT).write_text(walk_circuit(supply, mode))
        session.run(deck(supply, session.corner_temperature(), mode), folder / "session.log", folder,
                    minutes=mode.minutes)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        codes = folder / "trim.txt"
        if not codes.is_file():
            raise session.SimulationError("the trim step in the session gave no codes; see session.log")
        print(codes.read_text(), end="")
        time, voltage, pins = read_waveform(folder / WAVEFORM, mode.stop_s)
        switch = check_codes(time, pins, supply, stop_s=mode.stop_s, slot_s=mode.slot_s)
        values = figures(*slot_fits(time, voltage, slot_s=mode.slot_s, settle_s=mode.settle_s))
        walked = [0.0, *(values[f"step_c{code:02d}_db"] for code in WALK[1:])]
        shifts = blocker_shifts(walked, read_small_signal(folder / SMALL))
        # printed beside the reference state's loss under the blocker
        names = list(values)
        after = names.index("il_ref_db") + 1
        values = {**{name: values[name] for name in names[:after]}, **shifts,
                  **{name: values[name] for name in names[after:]}}
    except (session.SimulationError, TouchstoneError, ValueError) as error:
        session.fail(str(error))
    values["switch_ps"] = switch * 1e12
    values["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)

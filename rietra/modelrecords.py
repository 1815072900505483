"""Long records on the model: compression and IIP3 in every state, and a walk over all 32 codes under a blocker.

No row reads this bench. `make model-records` runs it once and writes its figures into the design notes.
"""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from . import session, walk
from .measure import CODES, nominal_db, worst
from .model import TRIM_CODE, compare, compile_model, compression_error, fresh, model_compression, parameters, run
from .transient import read_wrdata, resample

LEVELS_DBM = (-10.0, 10.0, 15.0)
TONE_HZ = session.CENTRE_HZ
TWO_TONES_HZ = (2.425e9, 2.475e9)
PRODUCTS_HZ = (2 * TWO_TONES_HZ[0] - TWO_TONES_HZ[1], 2 * TWO_TONES_HZ[1] - TWO_TONES_HZ[0])
TWO_TONE_DBM = 10.0
# The model's slowest time constant is its arms' capacitance into 50 ohm, about 1 ns.
SETTLE_S = 10e-9
TONE_WINDOW_S = 8 / TONE_HZ
# 40 ns holds whole periods of both tones and both products, all on the 25 MHz grid
TWO_TONE_WINDOW_S = 40e-9
STEP_S = 1 / (TONE_HZ * 50)
WALK_CODES = tuple(CODES)
BLOCKERS_DBM = (-10.0, 0.0, 5.0, 10.0, 15.0)
TRIM_PINS = "t40 t41 t42 t80 t81 t82"


def blocker_tag(level: float) -> str:
    """A blocker level in a figure's name: m10 is -10 dBm, p5 is +5 dBm."""
    return f"{'m' if level < 0 else 'p'}{abs(level):g}"


def macro(osdi: Path, model: str, title: str) -> list[str]:
    """The model of the core between the macro's own DC blocks, fed through 50 ohm and loaded by 50 ohm."""
    return [f"* {title}", ".control", f"pre_osdi {osdi}", ".endc",
            f".include {session.environment('HEADER')}", f".include {session.environment('NETLIST')}", model,
            "rsource source rfi 50", "xdcin rfi rfa 0 rietra_dcblk",
            f"xmodel rfa rfb d0 d1 d2 d3 d4 {TRIM_PINS} 0 rietra_model_core",
            "xdcout rfo rfb 0 rietra_dcblk", "rload rfo 0 50"]


def trim_sources(supply: float) -> list[str]:
    """The trim pins at code 4."""
    return [f"v{pin} {pin} 0 dc {supply * ((TRIM_CODE >> bit) & 1):g}"
            for pin, bit in zip(TRIM_PINS.split(), (0, 1, 2, 0, 1, 2))]


def header(osdi: Path, model: str, supply: float) -> list[str]:
    return [*macro(osdi, model, "rietra model records"), *(f"vd{bit} d{bit} 0 dc 0" for bit in range(5)),
            *trim_sources(supply)]


def pins(supply: float, code: int) -> list[str]:
    return [f"alter vd{bit} dc={supply * ((code >> bit) & 1):g}" for bit in range(5)]


def tone_deck(osdi: Path, model: str, supply: float) -> str:
    """One tone at each level in every state, and two tones in every state."""
    lines = [*header(osdi, model, supply),
             f"vtone source second dc 0 sin(0 {walk.source_peak_v(LEVELS_DBM[0]):.6g} {TONE_HZ:g})",
             "vsecond second 0 dc 0 sin(0 0 2.475g)", ".control", "set wr_singlescale", "set wr_vecnames",
             "save v(rfo)"]
    for code in CODES:
        lines += pins(supply, code)
        for level in LEVELS_DBM:
            lines += [f"alter @vtone[sin] = [ 0 {walk.source_peak_v(level):.6g} {TONE_HZ:g} ]",
                      f"alter @vsecond[sin] = [ 0 0 {TWO_TONES_HZ[1]:g} ]",
                      f"tran {STEP_S:.6g} {SETTLE_S + TONE_WINDOW_S + 2 * STEP_S:.6g} 0 {STEP_S:.6g}",
                      f"wrdata records/tone_c{code:02d}_{level:+g}.txt v(rfo)", "destroy all"]
        peak = walk.source_peak_v(TWO_TONE_DBM)
        lines += [f"alter @vtone[sin] = [ 0 {peak:.6g} {TWO_TONES_HZ[0]:g} ]",
                  f"alter @vsecond[sin] = [ 0 {peak:.6g} {TWO_TONES_HZ[1]:g} ]",
                  f"tran {STEP_S:.6g} {SETTLE_S + TWO_TONE_WINDOW_S + 2 * STEP_S:.6g} 0 {STEP_S:.6g}",
                  f"wrdata records/two_c{code:02d}.txt v(rfo)", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def code_pwl(bit: int, supply: float, codes=WALK_CODES) -> str:
    """One control pin of the model through the codes, changing at the walk's instants."""
    level = supply * ((codes[0] >> bit) & 1)
    points = [(0.0, level)]
    # each code changes a settling time ahead of its measurement window
    changes = [start - walk.SETTLE_S for start, _ in walk.windows(codes)]
    for change, code in zip(changes[1:], codes[1:]):
        points.append((change, level))
        level = supply * ((code >> bit) & 1)
        points.append((change + walk.EDGE_S, level))
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def walk_deck(osdi: Path, model: str, supply: float, blocker_dbm: float) -> str:
    """The walk's carrier and blocker through every code in turn, on the model."""
    lines = [*macro(osdi, model, "rietra model walk"),
             *(f"vd{bit} d{bit} 0 dc 0 {code_pwl(bit, supply)}" for bit in range(5)), *trim_sources(supply),
             f"vcarrier source blocker dc 0 sin(0 {walk.source_peak_v(walk.CARRIER_DBM):.6g} {walk.CARRIER_HZ:g})",
             f"vblocker blocker 0 dc 0 sin(0 {walk.source_peak_v(blocker_dbm):.6g} {walk.BLOCKER_HZ:g})",
             ".control", "set wr_singlescale", "set wr_vecnames", "save v(rfo)"]
    stop = walk.LEAD_S + len(WALK_CODES) * walk.SLOT_S
    lines += [f"tran {walk.MAX_STEP_S:g} {stop + 2 * walk.MAX_STEP_S:.6g} 0 {walk.MAX_STEP_S:g}",
              f"wrdata records/walk_{blocker_dbm:+g}.txt v(rfo)"]
    return "\n".join(lines + [".endc", ".end", ""])


def phasors(path: Path, start_s: float, stop_s: float, frequencies_hz) -> np.ndarray:
    columns = read_wrdata(path, ("v(rfo)",))
    time, voltage = columns["time"], columns["v(rfo)"]
    if time[-1] < stop_s:
        raise ValueError(f"{path}: ends at {time[-1]:g} s, before {stop_s:g} s")
    points = int(round((stop_s - start_s) / walk.SAMPLE_S))
    near = (time >= start_s - 1e-9) & (time <= stop_s + 1e-9)
    return walk.tone_phasors(resample(time[near], voltage[near], start_s, stop_s, points), start_s, stop_s,
                             frequencies_hz)


def tone_figures(folder: Path) -> dict[str, float]:
    """Change of S21 at each level against the smallest, and IIP3 from the two tones, in every state."""
    values = {}
    start, stop = SETTLE_S, SETTLE_S + TONE_WINDOW_S
    for code in CODES:
        gains = {level: walk.output_dbm(abs(phasors(folder / f"tone_c{code:02d}_{level:+g}.txt", start, stop,
                                                    (TONE_HZ,))[0])) - level for level in LEVELS_DBM}
        values[f"gain_c{code:02d}_db"] = float(gains[LEVELS_DBM[0]])
        for level in LEVELS_DBM[1:]:
            values[f"compression{level:g}_c{code:02d}_db"] = float(gains[LEVELS_DBM[0]] - gains[level])
        tones = phasors(folder / f"two_c{code:02d}.txt", SETTLE_S, SETTLE_S + TWO_TONE_WINDOW_S,
                        (*TWO_TONES_HZ, *PRODUCTS_HZ))
        wanted, products = walk.output_dbm(np.abs(tones[:2])).min(), walk.output_dbm(np.abs(tones[2:])).max()
        values[f"iip3_c{code:02d}_dbm"] = float(TWO_TONE_DBM + (wanted - products) / 2)
    return values


def walk_figures(path: Path, small: dict[str, float]) -> dict[str, float]:
    """Step error of every walked code, and its shift by the blocker against the small-signal step."""
    stop = walk.LEAD_S + len(WALK_CODES) * walk.SLOT_S
    columns = read_wrdata(path, ("v(rfo)",))
    walked = walk.figures(*walk.slot_fits(columns["time"], columns["v(rfo)"], WALK_CODES), WALK_CODES)
    if columns["time"][-1] < stop:
        raise ValueError(f"the walk ends at {columns['time'][-1]:g} s, before {stop:g} s")
    values = {"walk_error_db": walked["error_db"], "walk_error_signed_db": walked["error_signed_db"]}
    shifts = []
    for code in WALK_CODES[1:]:
        step = walked[f"step_c{code:02d}_db"]
        shift = step - (small["gain_c00_db"] - small[f"gain_c{code:02d}_db"])
        values[f"walk_step_error_c{code:02d}_db"] = step - nominal_db(code)
        values[f"blocker_shift_c{code:02d}_db"] = shift
        shifts.append(shift)
    values["blocker_shift_db"], values["blocker_shift_signed_db"] = worst(shifts)
    return values


def main(argv: list[str]) -> None:
    folder = session.run_folder()
    supply, temperature = session.corner_supply(), session.corner_temperature()
    try:
        fresh(folder, "sections", "states", "tones", "records")
        osdi = compile_model(folder)
        model, values = parameters(folder, osdi, supply, temperature)

        # the model's agreement with the core in this run, as the records' footing
        values |= compare(folder, model, osdi, supply, temperature)
        values |= model_compression(folder, model, osdi, supply)
        values |= compression_error(values)
        run(tone_deck(osdi, model, supply), folder / "tones.log", folder, minutes=20)
        values |= tone_figures(folder / "records")
        for blocker in BLOCKERS_DBM:
            run(walk_deck(osdi, model, supply, blocker), folder / f"walk_{blocker:+g}.log", folder)
            walked = walk_figures(folder / "records" / f"walk_{blocker:+g}.txt", values)
            if blocker == walk.BLOCKER_DBM:
                values |= walked
            tag = blocker_tag(blocker)
            values |= {f"blocker_{tag}_walk_error_db": walked["walk_error_db"],
                       f"blocker_{tag}_shift_db": walked["blocker_shift_db"],
                       f"blocker_{tag}_shift_signed_db": walked["blocker_shift_signed_db"]}
    except (session.SimulationError, ValueError) as error:
        session.fail(str(error))
    compressions = [values[f"compression{LEVELS_DBM[-1]:g}_c{code:02d}_db"] for code in CODES]
    values["compression_db"], values["compression_signed_db"] = worst(compressions)
    values["iip3_min_dbm"] = min(values[f"iip3_c{code:02d}_dbm"] for code in CODES)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)

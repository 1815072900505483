"""Accuracy bench: trim at the corner's process, then S-parameters of all 32 states."""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from . import session
from .measure import CODES, db, phase_error_deg, state_errors, worst
from .trim import (MID_SCALE, SECTIONS, TRIM_STATES, TRIM_SUPPLY, TRIM_TEMPERATURE, read_trim_set,
                   trim)
from .touchstone import TouchstoneError


def trimmed_session(title: str) -> list[str]:
    """The macro between two 50 ohm ports, the trim sweeps at the corner's process, 25 C and 1.2 V, and the
    choice of codes, which leaves trim_point.cmd and trim_corner.cmd in the run folder."""
    lines = [session.macro_header(title),
             "vdd vdd 0 dc 1.2",
             session.static_pins(),
             "vp1 rfi 0 dc 0 ac 1 portnum 1 z0 50",
             "vp2 rfo 0 dc 0 ac 1 portnum 2 z0 50",
             "xdut rfi rfo d0 d1 d2 d3 d4 t40 t41 t42 t80 t81 t82 0 vdd 0 rietra",
             ".control"]
    for name, code, t4, t8 in TRIM_STATES:
        lines += session.state_alter("trim", name, code, TRIM_TEMPERATURE, TRIM_SUPPLY, t4, t8)
    return lines + ["shell python3 -m rietra.sparams trim"]


def deck(supply: float, temperature: float) -> str:
    lines = trimmed_session("rietra sparams") + ["source trim_point.cmd"]

    # every state at the trim point with the chosen codes, for the trim residue
    for code in CODES:
        lines += session.state_alter("residue", f"c{code:02d}", code, TRIM_TEMPERATURE, TRIM_SUPPLY)

    # every state at the corner, trimmed and at mid scale
    lines += [f"alter vdd dc={supply:g}", "source trim_corner.cmd"]
    for code in CODES:
        lines += session.state_alter("trimmed", f"c{code:02d}", code, temperature, supply)
    for code in CODES:
        lines += session.state_alter("untrimmed", f"c{code:02d}", code, temperature, supply, MID_SCALE, MID_SCALE)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def choose_trim(folder: Path) -> None:
    """Run inside the session: convert the trim sweeps, pick the codes, hand them back to ngspice."""
    trim_folder = folder / "trim"
    for name, *_ in TRIM_STATES:
        session.to_touchstone(trim_folder / f"{name}.txt", trim_folder / f"{name}.s2p")
    chosen = trim(*read_trim_set(trim_folder))
    codes = {section.trim: chosen[section.trim].code for section in SECTIONS}
    for name, supply in (("trim_point", TRIM_SUPPLY), ("trim_corner", session.corner_supply())):
        lines = ["*ng_script", *session.alter_pins(supply, t4=codes["t4"], t8=codes["t8"])]
        (folder / f"{name}.cmd").write_text("\n".join(lines) + "\n")
    (folder / "trim.txt").write_text("".join(f"{section.trim} = {chosen[section.trim].code}\n" for section in SECTIONS))


def read_states(folder: Path) -> dict[int, np.ndarray]:
    return {code: session.to_touchstone(folder / f"c{code:02d}.txt", folder / f"c{code:02d}.s2p") for code in CODES}


def errors_of(states: dict[int, np.ndarray]) -> np.ndarray:
    return state_errors(states[0][:, 1, 0], {code: s[:, 1, 0] for code, s in states.items()})


def figures(trimmed, untrimmed, residue) -> dict[str, float]:
    s21 = {code: s[:, 1, 0] for code, s in trimmed.items()}
    errors = errors_of(trimmed)
    at_trim = errors_of(residue)
    error, signed = worst(errors)
    bits, bits_signed = worst(errors[[8, 16]])
    tees, tees_signed = worst(errors[1:8])
    loose, loose_signed = worst(errors_of(untrimmed))
    left, left_signed = worst(at_trim)
    drift, drift_signed = worst(errors - at_trim)
    centre = int(np.argmin(np.abs(session.BAND.frequencies_hz() - session.CENTRE_HZ)))
    phases = [phase_error_deg(s21[0][centre], s21[code][centre]) for code in CODES]
    phase, phase_signed = worst(phases)
    code_at = int(np.unravel_index(np.argmax(np.abs(errors)), errors.shape)[0])
    return {
        "error_db": error, "error_signed_db": signed, "error_code": code_at,
        "error_untrimmed_db": loose, "error_untrimmed_signed_db": loose_signed,
        "bit_error_db": bits, "bit_error_signed_db": bits_signed,
        "tee_error_db": tees, "tee_error_signed_db": tees_signed,
        "residue_db": left, "residue_signed_db": left_signed, "drift_db": drift, "drift_signed_db": drift_signed,
        "il_ref_db": float(np.max(-db(s21[0]))),
        "il_max_db": float(max(np.max(-db(s)) for s in s21.values())),
        "rl_in_db": float(min(np.min(-db(s[:, 0, 0])) for s in trimmed.values())),
        "rl_out_db": float(min(np.min(-db(s[:, 1, 1])) for s in trimmed.values())),
        "phase_error_deg": phase, "phase_signed_deg": phase_signed,
    }


def table(trimmed: dict[int, np.ndarray], codes: str) -> str:
    """The 32 states at band centre, with each state's worst error over the band."""
    centre = int(np.argmin(np.abs(session.BAND.frequencies_hz() - session.CENTRE_HZ)))
    errors = errors_of(trimmed)
    s21_ref = trimmed[0][:, 1, 0]
    rows = [f"Trim codes: {codes.strip().replace(chr(10), ', ')}.", "",
            "| code | nominal dB | attenuation dB | worst error dB | phase deg | RL in dB | RL out dB |",
            "|---:|---:|---:|---:|---:|---:|---:|"]
    for code, s in trimmed.items():
        attenuation = db(s21_ref[centre]) - db(s[centre, 1, 0])
        rows.append(f"| {code} | {0.5 * code:.1f} | {attenuation:.3f} | {worst(errors[code])[1]:+.3f} | "
                    f"{phase_error_deg(s21_ref[centre], s[centre, 1, 0]):+.2f} | "
                    f"{np.min(-db(s[:, 0, 0])):.1f} | {np.min(-db(s[:, 1, 1])):.1f} |")
    return "\n".join(rows) + "\n"


def main(argv: list[str]) -> None:
    folder = session.run_folder()
    try:
        if argv[1:] == ["trim"]:
            choose_trim(folder)
            return
        for name in ("trim", "residue", "trimmed", "untrimmed"):
            (folder / name).mkdir(exist_ok=True)
        session.run(deck(session.corner_supply(), session.corner_temperature()), folder / "session.log", folder)
        codes = (folder / "trim.txt")
        if not codes.is_file():
            raise session.SimulationError("the trim step in the session gave no codes; see session.log")
        print(codes.read_text(), end="")
        states = {name: read_states(folder / name) for name in ("trimmed", "untrimmed", "residue")}
        values = figures(*states.values())
        (folder / "table.md").write_text(table(states["trimmed"], codes.read_text()))
    except (session.SimulationError, TouchstoneError, ValueError) as error:
        session.fail(str(error))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)

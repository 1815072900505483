"""Trim sweep: reference loss and the A4 and A8 steps at every trim code."""

from __future__ import annotations

import sys

import numpy as np

from . import session
from .measure import db
from .trim import TRIM_CODES
from .touchstone import TouchstoneError


def deck(supply: float, temperature: float) -> str:
    lines = [session.macro_header("rietra trim sweep"),
             f"vdd vdd 0 dc {supply:g}",
             session.static_pins(),
             "vp1 rfi 0 dc 0 ac 1 portnum 1 z0 50",
             "vp2 rfo 0 dc 0 ac 1 portnum 2 z0 50",
             "xdut rfi rfo d0 d1 d2 d3 d4 t40 t41 t42 t80 t81 t82 0 vdd 0 rietra",
             ".control"]
    for trim in TRIM_CODES:
        for code in (0, 8, 16):
            lines += session.state_alter("sweep", f"c{code:02d}_t{trim}", code, temperature, supply, trim, trim)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main() -> None:
    folder = session.run_folder()
    supply, temperature = session.corner_supply(), session.corner_temperature()
    try:
        (folder / "sweep").mkdir(exist_ok=True)
        session.run(deck(supply, temperature), folder / "session.log", folder)
        centre = int(np.argmin(np.abs(session.BAND.frequencies_hz() - session.CENTRE_HZ)))
        s21 = {(code, trim): session.to_touchstone(folder / "sweep" / f"c{code:02d}_t{trim}.txt",
                                                   folder / "sweep" / f"c{code:02d}_t{trim}.s2p")[centre, 1, 0]
               for trim in TRIM_CODES for code in (0, 8, 16)}
    except (session.SimulationError, TouchstoneError, ValueError) as error:
        session.fail(str(error))

    reference = np.array([-db(s21[0, trim]) for trim in TRIM_CODES])
    steps = {code: np.array([db(s21[0, trim]) - db(s21[code, trim]) for trim in TRIM_CODES]) for code in (8, 16)}
    print("| T | reference loss dB | A4 step dB | A8 step dB |")
    print("|---:|---:|---:|---:|")
    for trim in TRIM_CODES:
        print(f"| {trim} | {reference[trim]:.4f} | {steps[8][trim]:.4f} | {steps[16][trim]:.4f} |")
    print(f"reference_spread_db = {np.ptp(reference):.5f}")
    for code, name in ((8, "a4"), (16, "a8")):
        rise = np.diff(steps[code])
        print(f"{name}_rises = {int(np.all(rise > 0))}")
        print(f"{name}_lsb_min_db = {rise.min():.4f}")
        print(f"{name}_lsb_max_db = {rise.max():.4f}")
        print(f"{name}_range_db = {steps[code][-1] - steps[code][0]:.4f}")


if __name__ == "__main__":
    main()

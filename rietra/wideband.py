"""Touchstone views of the macro: trim as the accuracy bench does, then S-parameters of all 32 states from
0.1 to 6 GHz, for out-of-band blocker and stability work. No row reads it; make touchstone collects the files."""

from __future__ import annotations

import sys
from pathlib import Path

from . import session, sparams
from .measure import CODES
from .touchstone import Grid, TouchstoneError, read_s2p

# 10 MHz steps
WIDE = Grid(0.1e9, 6.0e9, 591)
FOLDER = "wide"


def deck(supply: float, temperature: float) -> str:
    # production trim at the corner's process, 25 C and 1.2 V, by the accuracy bench's own step
    lines = sparams.trimmed_session("rietra touchstone") + [f"alter vdd dc={supply:g}", "source trim_corner.cmd"]
    for code in CODES:
        lines += session.state_alter(FOLDER, f"c{code:02d}", code, temperature, supply, grid=WIDE)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def header(corner: str, supply: float, temperature: float, codes: str, code: int) -> str:
    trims = ", ".join(line.replace(" ", "") for line in codes.split("\n") if line)
    return "\n".join([
        f"! rietra, code {code} ({0.5 * code:.1f} dB), corner {corner}: {supply:g} V, {temperature:g} C, {trims}",
        "! from the macro's netlist as signed off (extracted where drawn), written by python3 -m rietra.wideband",
        ""])


def main() -> None:
    folder = session.run_folder()
    try:
        for name in ("trim", FOLDER):
            (folder / name).mkdir(exist_ok=True)
        supply, temperature = session.corner_supply(), session.corner_temperature()
        session.run(deck(supply, temperature), folder / "session.log", folder, minutes=15)
        codes = folder / "trim.txt"
        if not codes.is_file():
            raise session.SimulationError("the trim step in the session gave no codes; see session.log")
        corner = session.environment("CORNER")
        for code in CODES:
            s2p = folder / FOLDER / f"rietra_{corner}_c{code:02d}.s2p"
            session.to_touchstone(folder / FOLDER / f"c{code:02d}.txt", s2p, WIDE)
            s2p.write_text(header(corner, supply, temperature, codes.read_text(), code) + s2p.read_text())
            read_s2p(s2p, *WIDE)
    except (session.SimulationError, TouchstoneError, ValueError) as error:
        session.fail(str(error))
    print(codes.read_text(), end="")
    print(f"states = {len(CODES)}")


if __name__ == "__main__":
    main()

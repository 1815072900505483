"""One ngspice session of the macro, driven from the signoff environment."""

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from .touchstone import Grid, read_s2p, write_s2p

ROOT = Path(__file__).resolve().parent.parent
BAND = Grid(2.4e9, 2.5e9, 11)
CENTRE_HZ = 2.45e9
PORTS = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")


class SimulationError(RuntimeError):
    """ngspice stopped, or left out a result that the bench needs."""


def environment(name: str) -> str:
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise SimulationError(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def run_folder() -> Path:
    return Path(environment("DIR"))


def corner_supply() -> float:
    return float(environment("VDD"))


def corner_temperature() -> float:
    return float(environment("TEMP"))


def macro_header(title: str) -> str:
    """Models, cells and the macro top, with a supply and pins set by parameters."""
    return f"""* {title}
.include {environment("HEADER")}
.include {environment("NETLIST")}
.include {ROOT}/spice/rietra.spice
"""


PIN_NAMES = [f"d{bit}" for bit in range(5)] + [f"{section}{bit}" for section in ("t4", "t8") for bit in range(3)]


def pin_source(name: str, node: str | None = None, waveform: str = "") -> str:
    """One control pin as a DC source at code 0 and trim 4 on 1.2 V, which alter_pins changes in place."""
    # A waveform after the DC level drives the pin in a transient only: the S-parameter sweeps' operating
    # points take the DC level, and the transient's own operating point the waveform's first point.
    level = 1.2 if name in ("t42", "t82") else 0
    return f"v{name} {node or name} 0 dc {level} {waveform}".rstrip()


def static_pins() -> str:
    """Every control pin as a plain DC source on its own node."""
    return "\n".join(pin_source(name) for name in PIN_NAMES) + "\n"


def alter_pins(supply: float, code: int | None = None, t4: int | None = None, t8: int | None = None) -> list[str]:
    """alter lines for the pins given; a pin left out keeps its level."""
    levels = {}
    if code is not None:
        levels |= {f"d{bit}": (code >> bit) & 1 for bit in range(5)}
    for name, trim in (("t4", t4), ("t8", t8)):
        if trim is not None:
            levels |= {f"{name}{bit}": (trim >> bit) & 1 for bit in range(3)}
    return [f"alter v{name} dc={supply * high:g}" for name, high in levels.items()]


def state_alter(folder: str, name: str, code: int, temperature: float, supply: float, t4=None, t8=None,
                grid: Grid = BAND) -> list[str]:
    """One state without a reset, so ngspice does not read the netlist again: sources are altered in place."""
    return [*alter_pins(supply, code, t4, t8), f"option temp={temperature:g}", *sweep(folder, name, grid)]


def sweep(folder: str, name: str, grid: Grid = BAND) -> list[str]:
    """An S-parameter sweep over the grid, written for read_sweep."""
    return [f"sp lin {grid.points} {grid.start_hz:g} {grid.stop_hz:g}", f"wrdata {folder}/{name}.txt {' '.join(PORTS)}"]


def run(deck: str, log: Path, cwd: Path, minutes: float = 8) -> str:
    path = cwd / "session.sp"
    path.write_text(deck)
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=cwd, env=env, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice had not finished after {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines() if line.lstrip().lower().startswith(("error", "fatal")) or "too small" in line]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed (exit {done.returncode}): {bad[:2] or text[-400:]}; see {log}")
    return text


def read_sweep(path: Path, grid: Grid = BAND) -> np.ndarray:
    """S (n, 2, 2) from a wrdata file of the four ports, on the grid."""
    if not path.is_file():
        raise SimulationError(f"{path}: ngspice wrote no sweep")
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (grid.points, 3 * len(PORTS)):
        raise SimulationError(f"{path}: {data.shape} numbers, expected ({grid.points}, {3 * len(PORTS)})")
    freq = data[:, 0]
    if not np.allclose(freq, grid.frequencies_hz(), rtol=1e-9, atol=1.0):
        raise SimulationError(f"{path}: frequencies are not the sweep's grid")
    values = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(len(PORTS))]
    s11, s21, s12, s22 = values
    return np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)


def to_touchstone(sweep_path: Path, s2p_path: Path, grid: Grid = BAND) -> np.ndarray:
    """Write the sweep as a Touchstone file and read it back through the checked reader."""
    write_s2p(s2p_path, grid.frequencies_hz(), read_sweep(sweep_path, grid))
    return read_s2p(s2p_path, *grid)[1]


def fail(message: str) -> None:
    print(f"{Path(sys.argv[0]).name}: error: {message}", file=sys.stderr)
    sys.exit(1)

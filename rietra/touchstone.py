"""Two-port Touchstone v1 files, read with the checks a measurement needs."""

from __future__ import annotations

import math
from pathlib import Path
from typing import NamedTuple, Sequence

import numpy as np
import skrf

Z0_OHM = 50.0
NUMBERS_PER_LINE = 9


class TouchstoneError(ValueError):
    """A Touchstone file that is missing, cut, garbled or on the wrong grid."""


class Grid(NamedTuple):
    """Linear frequency grid a file must hold."""

    start_hz: float
    stop_hz: float
    points: int

    def frequencies_hz(self) -> np.ndarray:
        return np.linspace(self.start_hz, self.stop_hz, self.points)


def write_s2p(path, freq_hz, s) -> None:
    freq_hz = np.asarray(freq_hz, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or s.shape[0] != freq_hz.size:
        raise ValueError(f"s must have shape ({freq_hz.size}, 2, 2), got {s.shape}")
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq_hz, unit="hz"), s=s, z0=Z0_OHM)
    network.frequency.unit = "ghz"
    network.write_touchstone(str(path), form="ri", skrf_comment=False)


def read_s2p(path, f_start_hz: float, f_stop_hz: float, points: int):
    path = Path(path)
    if not path.is_file():
        raise TouchstoneError(f"{path}: file not found")
    text = path.read_bytes().decode("latin-1")
    _check_text(path, text)

    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError(f"{path}: not readable as Touchstone: {error}") from error
    if network.nports != 2:
        raise TouchstoneError(f"{path}: {network.nports} ports, expected 2")
    if not np.allclose(network.z0, Z0_OHM, rtol=0, atol=1e-9):
        raise TouchstoneError(f"{path}: reference impedance is not {Z0_OHM:g} ohm")

    freq_hz = np.array(network.f, dtype=float)
    _check_grid(path, freq_hz, Grid(f_start_hz, f_stop_hz, points))
    return freq_hz, np.array(network.s, dtype=complex)


def read_set(folder, names: Sequence[str], grid) -> dict[str, np.ndarray]:
    """Read folder/<name>.s2p for every name; the points are grid.frequencies_hz()."""
    folder = Path(folder)
    grid = Grid(*grid)
    if not folder.is_dir():
        raise TouchstoneError(f"{folder}: folder not found")
    missing = [f"{name}.s2p" for name in names if not (folder / f"{name}.s2p").is_file()]
    if missing:
        raise TouchstoneError(f"{folder}: missing {', '.join(missing)}")
    return {name: read_s2p(folder / f"{name}.s2p", *grid)[1] for name in names}


def _check_text(path: Path, text: str) -> None:
    lines = text.splitlines()
    option_seen = False
    data_lines = 0
    last_data_index = None
    for index, raw in enumerate(lines):
        line = raw.split("!", 1)[0].strip()
        where = f"{path}:{index + 1}"
        if not line:
            continue
        if line.startswith("#"):
            if option_seen or data_lines:
                raise TouchstoneError(f"{where}: option line out of place")
            _check_option_line(where, line)
            option_seen = True
            continue
        if line.startswith("["):
            raise TouchstoneError(f"{where}: keyword line, only Touchstone v1 is read")
        # Require the option line: without it v1 defaults to GHz MA, so a file
        # that lost its header would still parse as the wrong data.
        if not option_seen:
            raise TouchstoneError(f"{where}: data before the option line")
        fields = line.split()
        if len(fields) != NUMBERS_PER_LINE:
            raise TouchstoneError(
                f"{where}: {len(fields)} numbers on a data line, expected {NUMBERS_PER_LINE}"
            )
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise TouchstoneError(f"{where}: not a number: {field!r}") from None
            if not math.isfinite(value):
                raise TouchstoneError(f"{where}: not a finite number: {field!r}")
        data_lines += 1
        last_data_index = index
    if not option_seen:
        raise TouchstoneError(f"{path}: no option line")
    if not data_lines:
        raise TouchstoneError(f"{path}: no data")
    # Reject a last data line without a line end: a file cut inside its last
    # number still shows nine numbers, and the missing line end is the only trace.
    if last_data_index == len(lines) - 1 and not text.endswith(("\n", "\r")):
        raise TouchstoneError(f"{path}:{last_data_index + 1}: last data line has no line end, file cut")


def _check_option_line(where: str, line: str) -> None:
    fields = line[1:].upper().split()
    if "R" in fields:
        position = fields.index("R")
        try:
            reference = float(fields[position + 1])
        except (IndexError, ValueError):
            raise TouchstoneError(f"{where}: option line has no reference impedance after R") from None
        if reference != Z0_OHM:
            raise TouchstoneError(f"{where}: reference impedance {reference:g} ohm, expected {Z0_OHM:g}")


def _check_grid(path: Path, freq_hz: np.ndarray, grid: Grid) -> None:
    if freq_hz.size != grid.points:
        raise TouchstoneError(f"{path}: {freq_hz.size} points, expected {grid.points}")
    expected = grid.frequencies_hz()
    tolerance = np.maximum(1.0, 1e-6 * np.abs(expected))
    off = np.flatnonzero(np.abs(freq_hz - expected) > tolerance)
    if off.size:
        first = off[0]
        raise TouchstoneError(
            f"{path}: point {first} at {freq_hz[first]:.9g} Hz, expected {expected[first]:.9g} Hz "
            f"(grid {grid.start_hz:.9g} to {grid.stop_hz:.9g} Hz, {grid.points} points)"
        )

"""Production trim of the 4 dB and 8 dB sections from measured S21."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from .measure import LSB_DB, db, worst
from .touchstone import Grid, read_set

TRIM_CODES = range(8)
MID_SCALE = 4
TRIM_SUPPLY = 1.2
TRIM_TEMPERATURE = 25.0
BAND = Grid(2.4e9, 2.5e9, 11)
REFERENCE = "ref"
TIE_DB = 1e-9


@dataclass(frozen=True)
class Section:
    name: str
    trim: str
    step_db: float

    @property
    def code(self) -> int:
        """Attenuation code with this section's bit alone."""
        return round(self.step_db / LSB_DB)


SECTIONS = (Section("a4", "t4", 4.0), Section("a8", "t8", 8.0))


@dataclass(frozen=True)
class SectionTrim:
    code: int
    errors_db: np.ndarray  # trim code x freq, signed
    worst_db: np.ndarray  # largest magnitude per trim code
    error_db: float  # signed worst error of the chosen code


def file_stem(section: Section, code: int) -> str:
    return f"{section.name}_t{code}"


# The states that the trim measures at the trim point, in order: name, attenuation code, T4 and T8.
# A trim code left as None keeps the level of the state before, as a pin that is not set again does.
TRIM_STATES = ((REFERENCE, 0, MID_SCALE, MID_SCALE),
               *((file_stem(SECTIONS[0], code), SECTIONS[0].code, code, None) for code in TRIM_CODES),
               *((file_stem(SECTIONS[1], code), SECTIONS[1].code, None, code) for code in TRIM_CODES))


def section_errors(s21_ref, s21_by_trim, step_db: float) -> np.ndarray:
    """Error against the nominal step in dB, one row per trim code."""
    s21_ref = np.asarray(s21_ref)
    s21_by_trim = np.asarray(s21_by_trim)
    if s21_ref.ndim != 1 or s21_by_trim.shape != (len(TRIM_CODES), s21_ref.size):
        raise ValueError(
            f"expected S21 of shape ({len(TRIM_CODES)}, {s21_ref.size}), got {s21_by_trim.shape}"
        )
    return db(s21_ref) - db(s21_by_trim) - step_db


def trim_section(s21_ref, s21_by_trim, step_db: float) -> SectionTrim:
    errors = section_errors(s21_ref, s21_by_trim, step_db)
    worst_by_code = [worst(row) for row in errors]
    magnitudes = np.array([magnitude for magnitude, _ in worst_by_code])
    # Treat worst errors within TIE_DB as equal and take the lower code: the
    # same error reached through different dB arithmetic differs in the last bits.
    code = int(np.flatnonzero(magnitudes <= magnitudes.min() + TIE_DB)[0])
    return SectionTrim(code, errors, magnitudes, worst_by_code[code][1])


def trim(s21_ref, s21_a4, s21_a8) -> dict[str, SectionTrim]:
    """Best trim code of each section, keyed "t4" and "t8"."""
    by_section = {"a4": s21_a4, "a8": s21_a8}
    return {
        section.trim: trim_section(s21_ref, by_section[section.name], section.step_db)
        for section in SECTIONS
    }


def read_trim_set(folder, grid=BAND):
    """S21 of ref and of every a4/a8 trim code from folder, as (ref, a4, a8)."""
    names = [REFERENCE] + [file_stem(section, code) for section in SECTIONS for code in TRIM_CODES]
    s = read_set(folder, names, grid)
    s21 = {name: s[name][:, 1, 0] for name in names}
    by_section = [
        np.array([s21[file_stem(section, code)] for code in TRIM_CODES]) for section in SECTIONS
    ]
    return s21[REFERENCE], *by_section


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m rietra.trim",
        description="Choose the T4 and T8 trim codes from measured two-port files.",
    )
    parser.add_argument("folder", help="folder holding ref.s2p, a4_t0.s2p .. a4_t7.s2p, a8_t0.s2p .. a8_t7.s2p")
    parser.add_argument("--start", type=float, default=BAND.start_hz, help="first frequency in Hz")
    parser.add_argument("--stop", type=float, default=BAND.stop_hz, help="last frequency in Hz")
    parser.add_argument("--points", type=int, default=BAND.points, help="number of frequency points")
    args = parser.parse_args(argv)
    if args.points < 1:
        parser.error("--points must be at least 1")
    if args.stop < args.start:
        parser.error("--stop must not be below --start")

    try:
        s21_ref, s21_a4, s21_a8 = read_trim_set(args.folder, Grid(args.start, args.stop, args.points))
        result = trim(s21_ref, s21_a4, s21_a8)
    except ValueError as error:
        print(f"rietra.trim: error: {error}", file=sys.stderr)
        return 1

    for section in SECTIONS:
        chosen = result[section.trim]
        print(f"{section.trim} = {chosen.code}")
        print(f"{section.name}_error_db = {chosen.error_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Helpers shared by the benches: dB, worst-case errors, state errors, phase."""

from __future__ import annotations

from typing import Mapping

import numpy as np

BITS = 5
CODES = range(2**BITS)
LSB_DB = 0.5


def db(x):
    return 20.0 * np.log10(np.abs(x))


def worst(errors) -> tuple[float, float]:
    """Largest magnitude of signed errors, and the signed value where it occurs."""
    errors = np.asarray(errors, dtype=float).ravel()
    if errors.size == 0:
        raise ValueError("no errors to take the worst of")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors hold a value that is not finite")
    index = int(np.argmax(np.abs(errors)))
    return float(abs(errors[index])), float(errors[index])


def nominal_db(code: int) -> float:
    if int(code) != code or code not in CODES:
        raise ValueError(f"code {code!r} is not a {BITS}-bit code")
    return LSB_DB * int(code)


def state_errors(s21_ref, s21_by_code: Mapping[int, np.ndarray]) -> np.ndarray:
    """Attenuation of every state relative to code 0, minus nominal, in dB (code x freq)."""
    missing = [code for code in CODES if code not in s21_by_code]
    extra = [code for code in s21_by_code if code not in CODES]
    if missing or extra:
        raise ValueError(f"codes missing {missing}, codes not 5-bit {extra}")
    ref_db = db(np.asarray(s21_ref))
    errors = []
    for code in CODES:
        state = np.asarray(s21_by_code[code])
        if state.shape != ref_db.shape:
            raise ValueError(f"code {code}: shape {state.shape}, reference {ref_db.shape}")
        errors.append(ref_db - db(state) - nominal_db(code))
    return np.array(errors)


def phase_error_deg(s21_ref, s21_state):
    """Phase of a state relative to the reference, wrapped into (-180, 180]."""
    phase = np.angle(np.asarray(s21_state) / np.asarray(s21_ref), deg=True)
    phase = np.where(phase <= -180.0, phase + 360.0, phase)
    return float(phase) if np.ndim(phase) == 0 else phase

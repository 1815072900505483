import numpy as np
import pytest

from rietra import session
from rietra.sparams import figures


def states(errors_db: dict[int, float]) -> dict[int, np.ndarray]:
    """Well matched states on the band grid, each off its step by the given error."""
    points = session.BAND.points
    out = {}
    for code in range(32):
        s = np.full((points, 2, 2), 0.01, dtype=complex)
        loss_db = 2.0 + 0.5 * code + errors_db.get(code, 0.0)
        s[:, 1, 0] = s[:, 0, 1] = 10 ** (-loss_db / 20)
        out[code] = s
    return out


def test_tee_error_reads_codes_1_to_7_only():
    trimmed = states({7: 0.07, 8: -0.3, 24: 0.2})
    values = figures(trimmed, trimmed, trimmed)
    assert values["tee_error_db"] == pytest.approx(0.07)
    assert values["bit_error_db"] == pytest.approx(0.3)
    assert values["bit_error_signed_db"] == pytest.approx(-0.3)
    assert values["error_db"] == pytest.approx(0.3)
    assert values["error_code"] == 8


def test_drift_is_corner_against_trim_point():
    values = figures(states({5: -0.04}), states({}), states({5: 0.05}))
    assert values["residue_db"] == pytest.approx(0.05)
    assert values["drift_signed_db"] == pytest.approx(-0.09)
    assert values["tee_error_signed_db"] == pytest.approx(-0.04)

import numpy as np
import pytest

from rietra.measure import db, nominal_db, phase_error_deg, state_errors, worst


@pytest.mark.parametrize("errors", [[0.3, -0.6], [-0.6, 0.3]])
def test_worst_keeps_sign(errors):
    assert worst(errors) == (pytest.approx(0.6), pytest.approx(-0.6))


def test_worst_any_shape():
    assert worst(np.array([[0.1, 0.2], [0.7, -0.3]])) == (pytest.approx(0.7), pytest.approx(0.7))


@pytest.mark.parametrize("errors", [[], [0.1, np.nan]])
def test_worst_refuses_what_it_cannot_judge(errors):
    with pytest.raises(ValueError):
        worst(errors)


def test_db():
    assert db(0.1) == pytest.approx(-20.0)
    assert db(-2j) == pytest.approx(20 * np.log10(2))


def test_nominal_db():
    assert nominal_db(0) == 0.0
    assert nominal_db(8) == 4.0
    assert nominal_db(31) == 15.5
    for code in (-1, 32, 2.5):
        with pytest.raises(ValueError):
            nominal_db(code)


def test_state_errors():
    ref = np.array([0.9, 0.8])
    by_code = {code: ref * 10 ** (-0.5 * code / 20) for code in range(32)}
    # code 3 is 0.1 dB too deep at the first frequency, code 20 0.2 dB short at the second
    by_code[3] = by_code[3] * np.array([10 ** (-0.1 / 20), 1.0])
    by_code[20] = by_code[20] * np.array([1.0, 10 ** (0.2 / 20)])
    errors = state_errors(ref, by_code)
    expected = np.zeros((32, 2))
    expected[3, 0] = 0.1
    expected[20, 1] = -0.2
    np.testing.assert_allclose(errors, expected, atol=1e-12)


def test_state_errors_needs_every_code():
    by_code = {code: np.ones(2) for code in range(31)}
    with pytest.raises(ValueError, match="31"):
        state_errors(np.ones(2), by_code)


@pytest.mark.parametrize(
    "ref_deg, state_deg, expected",
    [(10, 40, 30), (40, 10, -30), (170, -170, 20), (-170, 170, -20), (0, 180, 180), (0, -180, 180)],
)
def test_phase_error_deg(ref_deg, state_deg, expected):
    ref = 0.9 * np.exp(1j * np.radians(ref_deg))
    state = 0.3 * np.exp(1j * np.radians(state_deg))
    assert phase_error_deg(ref, state) == pytest.approx(expected, abs=1e-9)

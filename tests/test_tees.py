import numpy as np
import pytest

from rietra.measure import db
from rietra.tees import bridged_tee_s, bridged_tee_s21, bridged_tee_values, tee_s

Z0 = 50.0

# R1*R2 is 2484 and 2496 ohm^2, near Z0^2, so nodal analysis lands within
# 0.02 dB of the matched closed form; 0.05 dB still catches R1 doubled (4.5 dB off).
BRIDGED_TEES = [(108.0, 23.0, 10.0), (39.0, 64.0, 5.0)]
TOLERANCE_DB = 0.05


def closed_form_db(r1):
    # Lumped-Element Circuits, section 12.2.3, Table 12.3
    return 20 * np.log10(1 + r1 / Z0)


@pytest.mark.parametrize("r1, r2, attenuation_db", BRIDGED_TEES)
def test_bridged_tee_matches_closed_form(r1, r2, attenuation_db):
    s = bridged_tee_s(r1, r2)
    loss_db = -db(s[1, 0])
    assert loss_db == pytest.approx(closed_form_db(r1), abs=TOLERANCE_DB)
    assert loss_db == pytest.approx(attenuation_db, abs=TOLERANCE_DB)
    assert abs(s[0, 0]) < 0.01
    assert abs(s[1, 1]) < 0.01
    assert s[0, 1] == pytest.approx(s[1, 0])


@pytest.mark.parametrize("r1, r2, attenuation_db", BRIDGED_TEES)
def test_tolerance_catches_wrong_formula(r1, r2, attenuation_db):
    loss_db = -db(bridged_tee_s(r1, r2)[1, 0])
    assert abs(loss_db - closed_form_db(2 * r1)) > 10 * TOLERANCE_DB
    assert abs(-db(bridged_tee_s(2 * r1, r2)[1, 0]) - closed_form_db(r1)) > 10 * TOLERANCE_DB
    assert abs(-loss_db - closed_form_db(r1)) > 10 * TOLERANCE_DB


def test_matched_bridged_tee_is_exact():
    r1, r2 = bridged_tee_values(4.0)
    s = bridged_tee_s(r1, r2)
    assert r1 * r2 == pytest.approx(Z0**2)
    assert s[1, 0].real == pytest.approx(bridged_tee_s21(r1), rel=1e-12)
    assert -db(s[1, 0]) == pytest.approx(4.0, abs=1e-9)
    assert abs(s[0, 0]) < 1e-12


def test_tee_against_design_equations():
    # matched tee: series Z0 (K-1)/(K+1), shunt 2 Z0 K/(K^2-1), K = 10^(dB/20)
    k = 10 ** (10.0 / 20)
    s = tee_s(Z0 * (k - 1) / (k + 1), 2 * Z0 * k / (k**2 - 1))
    assert -db(s[1, 0]) == pytest.approx(10.0, abs=1e-9)
    assert abs(s[0, 0]) < 1e-12
    assert s[1, 0].real > 0


def test_bridged_tee_without_bridge_is_a_tee():
    np.testing.assert_allclose(bridged_tee_s(1e15, 35.0, r3=26.0), tee_s(26.0, 35.0), atol=1e-12)

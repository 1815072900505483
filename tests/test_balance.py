import math

import pytest

from rietra import balance

SECTION = """* test section
.subckt demo in out gs gp vdd vss
xbyp in out gs vdd vss rietra_sw w=619u ng=124
xr1 in out vss rppd w=1u l=0.75u
.ends demo
"""


def write(tmp_path, text=SECTION):
    path = tmp_path / "demo.spice"
    path.write_text(text)
    return path


def s21_series(ohms):
    return 100 / (100 + ohms)


def test_s21_of_a_series_and_a_shunt_resistor():
    assert balance.s21([("in", "out", 100.0)]) == pytest.approx(0.5)
    assert balance.s21([("in", "out", 1e-6), ("out", "vss", 25.0)]) == pytest.approx(0.5, rel=1e-6)


def test_step_and_derivatives_of_a_known_section(tmp_path):
    elements = balance.read_section(write(tmp_path), "demo")
    r1 = 260 * 0.75 + 35
    ref, att = s21_series(1 / (1 + 1 / r1)), s21_series(r1)
    assert balance.step_db(elements) == pytest.approx(20 * math.log10(ref / att))

    step, ron, sheet = balance.derivatives(elements)
    # analytic derivatives: only the bypass moves with on-resistance, only the sheet part of R1 with rsh
    parallel = 1 / (1 + 1 / r1)
    d_ref_d_ron = -20 / math.log(10) * (parallel**2 / 1) / (100 + parallel)
    assert ron == pytest.approx(d_ref_d_ron, rel=1e-3)
    sheet_part = 260 * 0.75
    d_ref = -20 / math.log(10) * (parallel**2 / r1**2) * sheet_part / (100 + parallel)
    d_att = -20 / math.log(10) * sheet_part / (100 + r1)
    assert sheet == pytest.approx(d_ref - d_att, rel=1e-3)


def test_derivative_signs_do_not_swap(tmp_path):
    _, ron, sheet = balance.derivatives(balance.read_section(write(tmp_path), "demo"))
    assert ron < 0 < sheet


def test_missing_section_fails(tmp_path):
    with pytest.raises(ValueError, match="no subcircuit"):
        balance.read_section(write(tmp_path), "other")


def test_unknown_device_fails(tmp_path):
    text = SECTION.replace("rppd w=1u l=0.75u", "nokit_res w=1u l=0.75u")
    with pytest.raises(ValueError, match="no linear model"):
        balance.step_db(balance.read_section(write(tmp_path, text), "demo"))


def test_garbled_size_fails(tmp_path):
    text = SECTION.replace("w=1u", "w=1x")
    with pytest.raises(ValueError, match="not a number"):
        balance.step_db(balance.read_section(write(tmp_path, text), "demo"))

from pathlib import Path

import numpy as np
import pytest

from rietra.touchstone import Grid, TouchstoneError, read_s2p, read_set, write_s2p

CASES = Path(__file__).parent / "cases"
BAND = (2.4e9, 2.5e9, 11)


def test_round_trip(tmp_path):
    freq_hz = np.linspace(2.4e9, 2.5e9, 11)
    rng = np.random.default_rng(1)
    s = rng.normal(size=(11, 2, 2)) + 1j * rng.normal(size=(11, 2, 2))
    path = tmp_path / "round_trip.s2p"
    write_s2p(path, freq_hz, s)
    assert path.read_text().splitlines()[0].split()[:4] == ["#", "GHz", "S", "RI"]
    freq_read, s_read = read_s2p(path, *BAND)
    np.testing.assert_allclose(freq_read, freq_hz, rtol=1e-12)
    np.testing.assert_allclose(s_read, s, rtol=1e-12)


def test_good_case_values():
    freq_hz, s = read_s2p(CASES / "good.s2p", *BAND)
    assert freq_hz[3] == pytest.approx(2.43e9)
    assert s[3, 0, 0] == pytest.approx(0.03 + 0.02j)
    assert s[3, 1, 0] == pytest.approx(0.5 + 0.03j)
    assert s[3, 0, 1] == pytest.approx(0.4 - 0.03j)
    assert s[3, 1, 1] == pytest.approx(-0.02 + 0.03j)


@pytest.mark.parametrize(
    "case, message",
    [
        ("cut_mid_line.s2p", "4 numbers"),
        ("cut_in_last_number.s2p", "no line end"),
        ("cut_at_line.s2p", "7 points, expected 11"),
        ("garbled.s2p", "not a number"),
        ("wrong_stop.s2p", "expected 2.41e\\+09 Hz"),
        ("no_option_line.s2p", "option line"),
        ("missing.s2p", "not found"),
    ],
)
def test_bad_case_rejected(case, message):
    with pytest.raises(TouchstoneError, match=message):
        read_s2p(CASES / case, *BAND)


@pytest.mark.parametrize(
    "grid",
    [(2.4e9, 2.5e9, 21), (2.4e9, 2.5e9, 10), (2.4e9 + 10e3, 2.5e9, 11), (2.4e9, 2.5e9 - 10e3, 11)],
)
def test_wrong_grid_rejected(grid):
    with pytest.raises(TouchstoneError):
        read_s2p(CASES / "good.s2p", *grid)


def test_error_is_a_value_error():
    assert issubclass(TouchstoneError, ValueError)


def test_wrong_reference_rejected(tmp_path):
    path = tmp_path / "r75.s2p"
    path.write_text((CASES / "good.s2p").read_text().replace("R 50", "R 75"))
    with pytest.raises(TouchstoneError, match="75"):
        read_s2p(path, *BAND)


def test_long_line_rejected(tmp_path):
    path = tmp_path / "long.s2p"
    path.write_text((CASES / "good.s2p").read_text().replace("0.0300\n", "0.0300 0.0\n", 1))
    with pytest.raises(TouchstoneError, match="10 numbers"):
        read_s2p(path, *BAND)


def test_read_set(tmp_path):
    freq_hz = Grid(*BAND).frequencies_hz()
    for gain, name in enumerate(["one", "two"], start=1):
        write_s2p(tmp_path / f"{name}.s2p", freq_hz, np.full((11, 2, 2), 0.1 * gain))
    s = read_set(tmp_path, ["one", "two"], BAND)
    assert s["two"][0, 1, 0] == pytest.approx(0.2)


def test_read_set_missing_file(tmp_path):
    write_s2p(tmp_path / "one.s2p", Grid(*BAND).frequencies_hz(), np.zeros((11, 2, 2)))
    with pytest.raises(TouchstoneError, match="two.s2p"):
        read_set(tmp_path, ["one", "two"], BAND)

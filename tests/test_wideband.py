import pytest

from rietra import wideband


@pytest.fixture(autouse=True)
def signoff_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")


def test_every_state_is_swept_over_the_wide_grid():
    lines = wideband.deck(1.08, 105).splitlines()
    sweeps = [line for line in lines if line.startswith("sp lin 591 1e+08 6e+09")]
    assert len(sweeps) == 32
    assert lines.index("source trim_corner.cmd") < lines.index(sweeps[0])


def test_header_names_corner_code_and_trim():
    text = wideband.header("slow", 1.08, 105, "t4 = 3\nt8 = 4\n", 31)
    assert text.startswith("! rietra, code 31 (15.5 dB), corner slow: 1.08 V, 105 C, t4=3, t8=4")
    assert all(line.startswith("!") for line in text.splitlines())

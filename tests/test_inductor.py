import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

MODEL = Path(__file__).resolve().parent.parent / "spice" / "inductor2.spice"
FREQUENCY_HZ = 2.45e9

# the kit's inductor PCells show these estimates for their default sizes
KIT_DEFAULTS = [
    ("inductor2", dict(w="2u", s="2.1u", d="15.48u", nr_r=1), 33.303e-12),
    ("inductor3", dict(w="2u", s="2.1u", d="25.84u", nr_r=2), 221.5e-12),
]


def impedance(tmp_path, sizes, far_end="0", frequency_hz=100e6):
    """Z seen at la, with lb tied to far_end (or left on a 1 Tohm leak with far_end "open")."""
    params = " ".join(f"{key}={value}" for key, value in sizes.items())
    deck = tmp_path / "ind.sp"
    deck.write_text(f"""* inductor model alone
.include {MODEL}
iin 0 la dc 0 ac 1
xl la {far_end} 0 inductor2 {params}
rleak open 0 1e12
.control
ac lin 1 {frequency_hz:g} {frequency_hz:g}
wrdata {tmp_path}/z.txt v(la)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    data = np.loadtxt(tmp_path / "z.txt", ndmin=2)
    return complex(data[0, 1], data[0, 2])


def series_part(tmp_path, sizes):
    """R and L of the spiral at 100 MHz, where its terminal capacitance shunts it by under 0.01%.
    The model holds its resistance at the 2.45 GHz value at every frequency."""
    z = impedance(tmp_path, sizes)
    return z.real, z.imag / (2 * math.pi * 100e6)


def capacitance(tmp_path, sizes):
    z = impedance(tmp_path, sizes, far_end="open")
    return -1 / (2 * math.pi * 100e6 * z.imag)


def skin_ohms(sheet, thick, squares):
    depth = math.sqrt(sheet * thick / (math.pi * FREQUENCY_HZ * 4e-7 * math.pi))
    return sheet * squares * thick / (depth * (1 - math.exp(-thick / depth)))


def by_hand(turns=3, width=7e-6, space=2.1e-6, inside=111e-6):
    """L, R at 2.45 GHz and 27 C, and C of the core's inductor, worked out apart from the model."""
    outside = inside + 2 * turns * width + 2 * (turns - 1) * space
    d_avg, fill = (inside + outside) / 2, (outside - inside) / (outside + inside)
    henry = 2.25 * 4e-7 * math.pi * turns**2 * d_avg / (1 + 3.55 * fill)
    length = turns * 8 * math.tan(math.pi / 8) * d_avg
    spiral = skin_ohms(0.011, 3e-6, length / width)
    # two TopMetal1 leads and turns - 1 underpasses, 2 * turns arrays of 3 x 3 TopVia2 at 7 um
    under = skin_ohms(0.018, 2e-6, 2 * (turns * (width + space) + 28.9e-6) / width + 4.4 * (turns - 1))
    vias = 2 * turns * 1.1 / 9
    outline = 8 * math.tan(math.pi / 8) * (inside + outside)
    farad = 3.233e-6 * length * width + 31.175e-12 * outline
    return henry, spiral + under + vias, farad


@pytest.mark.parametrize("name, sizes, kit_henry", KIT_DEFAULTS)
def test_inductance_agrees_with_the_kit_estimate(tmp_path, name, sizes, kit_henry):
    _, henry = series_part(tmp_path, sizes)
    assert henry == pytest.approx(kit_henry, rel=0.08), name


def test_core_inductor_by_hand(tmp_path):
    henry, ohms, farad = by_hand()
    sizes = dict(w="7u", s="2.1u", d="111u", nr_r=3)
    r, l = series_part(tmp_path, sizes)
    assert l == pytest.approx(henry, rel=0.01)
    # ngspice's nominal temperature is 27 C, where the temperature coefficient adds nothing
    assert r == pytest.approx(ohms, rel=0.01)
    assert capacitance(tmp_path, sizes) == pytest.approx(farad, rel=0.01)
    assert 2.0e-9 < l < 2.2e-9 and 5.3 < r < 6.0 and 50e-15 < farad < 65e-15


def test_more_turns_more_inductance(tmp_path):
    _, two = series_part(tmp_path, dict(w="7u", s="2.1u", d="111u", nr_r=2))
    _, three = series_part(tmp_path, dict(w="7u", s="2.1u", d="111u", nr_r=3))
    assert 1.8 < three / two < 2.6

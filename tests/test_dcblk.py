import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import dcblk  # noqa: E402

BLOCK = """* test block
.subckt rietra_dcblk a b vss
xc1 a b cap_cmim w=50u l=50u
xc2 a b cap_cmim w=50u l=50u
{extra}
.ends rietra_dcblk
"""


def test_the_schematic_is_four_squares_from_top_plate_a_to_b():
    assert dcblk.read_block() == [(50.0, 50.0)] * 4


@pytest.mark.parametrize("extra", [
    "xbot b vss cparasitic c=71f",          # an estimated load, which the extraction now carries
    "xr a b vss rppd w=1u l=1u",
    "xc3 b a cap_cmim w=50u l=50u",         # top plate on b
    "xc3 a b cap_cmim w=40u l=40u",         # squares of two sizes
])
def test_anything_but_equal_squares_from_a_to_b_is_refused(tmp_path, extra):
    path = tmp_path / "rietra_dcblk.spice"
    path.write_text(BLOCK.format(extra=extra))
    with pytest.raises(RuntimeError):
        dcblk.read_block(str(path))


def test_squares_fill_whole_rows():
    assert dcblk.COLUMNS == 2
    assert len(dcblk.read_block()) % dcblk.COLUMNS == 0

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tests.cases.rule_cases import CASES, LAYERS

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
FIGURES = ["lu_b_worst_um"] + [f"spacing_margin_um_{key}" for key in
                               ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2")]
LINE = re.compile(r"^(\w+)(?: = (\S+?),? .*|: nothing to check, .*)$")


def write_gds(path, shapes, cell_names=("top",)):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in cell_names]
    for layer, boxes in shapes.items():
        index = layout.layer(*LAYERS[layer])
        for box in boxes:
            cells[0].shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *args, python=sys.executable):
    return subprocess.run([python, str(SCRIPT), str(path), *args], capture_output=True, text=True)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in FIGURES:
            found[match.group(1)] = "nothing" if match.group(2) is None else float(match.group(2))
    return found


@pytest.mark.parametrize("name", CASES)
def test_case(tmp_path, name):
    shapes, expected, code = CASES[name]
    result = run(write_gds(tmp_path / f"{name}.gds", shapes))
    assert result.returncode == code, result.stdout + result.stderr
    found = figures(result.stdout)
    assert sorted(found) == sorted(FIGURES), result.stdout
    for figure in FIGURES:
        want = expected.get(figure, "nothing")
        if isinstance(want, str) or math.isinf(want):
            assert found[figure] == want, result.stdout
        else:
            assert found[figure] == pytest.approx(want, abs=0.002), result.stdout
    assert result.stdout.splitlines()[-1] == ("result: pass" if code == 0 else "result: fail")


@pytest.mark.parametrize("name, location", [("lu_tie_at_21um", (0.0, 0.5)), ("m1_space_0.21", (0.605, 2.5))])
def test_location_of_worst(tmp_path, name, location):
    result = run(write_gds(tmp_path / "case.gds", CASES[name][0]))
    point = re.search(r"at \((\S+), (\S+)\)", result.stdout)
    assert point, result.stdout
    assert (float(point.group(1)), float(point.group(2))) == pytest.approx(location, abs=0.002)


def test_tie_in_placed_child_cell(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("top"), layout.create_cell("tie")
    top.shapes(layout.layer(*LAYERS["Activ"])).insert(db.DBox(0, 0, 1, 1))
    for layer in ("Activ", "pSD"):
        child.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(0, 0, 1, 1))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(21, 0))))
    path = tmp_path / "placed.gds"
    layout.write(str(path))
    result = run(path)
    assert result.returncode == 1
    assert figures(result.stdout)["lu_b_worst_um"] == pytest.approx(21.0, abs=0.002)


def cannot_run(result):
    assert result.returncode == 2, result.stdout + result.stderr
    assert "cannot run" in result.stderr
    assert "result:" not in result.stdout


def test_missing_gds(tmp_path):
    cannot_run(run(tmp_path / "missing.gds"))


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    cannot_run(run(path))


def test_truncated_gds(tmp_path):
    path = write_gds(tmp_path / "whole.gds", CASES["lu_tie_at_19um"][0])
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:-40])
    cannot_run(run(cut))


def test_no_such_cell(tmp_path):
    cannot_run(run(write_gds(tmp_path / "case.gds", CASES["lu_tie_at_19um"][0]), "nocell"))


def test_two_top_cells_need_a_name(tmp_path):
    path = write_gds(tmp_path / "two.gds", CASES["lu_tie_at_21um"][0], ("top", "other"))
    cannot_run(run(path))
    named = run(path, "top")
    assert named.returncode == 1
    assert figures(named.stdout)["lu_b_worst_um"] == pytest.approx(21.0, abs=0.002)


@pytest.mark.skipif(not os.environ.get("PYTHON_EXE"), reason="PYTHON_EXE is not set")
@pytest.mark.parametrize("name", ["lu_tie_at_19um", "m2_space_0.23"])
def test_runs_under_python_exe(tmp_path, name):
    shapes, expected, code = CASES[name]
    result = run(write_gds(tmp_path / "case.gds", shapes), python=os.environ["PYTHON_EXE"])
    assert result.returncode == code, result.stdout + result.stderr
    for figure, want in expected.items():
        assert figures(result.stdout)[figure] == pytest.approx(want, abs=0.002)

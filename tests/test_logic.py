import os
import subprocess
import sys
from pathlib import Path

import pytest

from rietra.logic import BenchError, summary

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "logic"


def test_summary_reads_each_count():
    text = (CASES / "good.log").read_text()
    assert summary(text, "failures") == 3
    assert summary(text, "checks") == 1380
    assert summary(text, "reset_unknowns") == 10


@pytest.mark.parametrize("case, name", [("missing", "failures"), ("garbled", "failures"), ("doubled", "failures")])
def test_summary_fails_on_a_bad_line(case, name):
    with pytest.raises(BenchError):
        summary((CASES / f"{case}.log").read_text(), name)


def test_garbled_line_spoils_only_its_own_count():
    text = (CASES / "garbled.log").read_text()
    assert summary(text, "checks") == 1380
    assert summary(text, "reset_unknowns") == 10


def test_benches_pass_on_the_rtl(tmp_path):
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    env.pop("SIGNOFF_DIR", None)
    done = subprocess.run([sys.executable, "-m", "rietra.logic", str(tmp_path)], cwd=REPO, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert summary(done.stdout, "failures") == 0
    assert summary(done.stdout, "reset_unknowns") == 0
    assert summary(done.stdout, "checks") > 1000

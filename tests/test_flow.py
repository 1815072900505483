import shutil
from pathlib import Path

import pytest

from rietra import flow
from rietra.flow import Folders, ReportError, parse_route_drc, parse_timing, read_route_violations, read_timing

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def timing_text():
    return (CASES / "timing.rpt").read_text()


def write(tmp_path, text, name="timing.rpt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_timing_known_answer():
    timing = read_timing(CASES / "timing.rpt")
    assert timing.worst("max") == pytest.approx(1.9834)
    assert timing.worst("min") == pytest.approx(0.1245)
    assert timing.worst("max", "slow") == pytest.approx(1.9834)
    assert timing.worst("max", "fast") == pytest.approx(2.4699)
    assert timing.worst("min", "slow") == pytest.approx(0.3698)
    assert timing.worst("min", "fast") == pytest.approx(0.1245)
    assert timing.worst("max", checks=("recovery",)) == pytest.approx(1.9834)
    assert timing.worst("min", checks=("removal",)) == pytest.approx(3.0744)
    assert timing.worst("max", checks=("setup",)) == pytest.approx(7.4408)
    assert timing.worst("max", scope="shift_to_latch") == pytest.approx(9.1093)
    assert timing.worst("min", scope="shift_to_latch") == pytest.approx(10.1274)
    hold = min(timing.paths("min"), key=lambda p: p.slack_ns)
    assert (hold.corner, hold.check, hold.endpoint) == ("fast", "output_hold", "d[3] (output port clocked by le)")


def test_negative_slack_keeps_its_sign():
    timing = read_timing(CASES / "timing_violated.rpt")
    assert timing.worst("max") == pytest.approx(-0.4210)
    assert timing.worst("max", "fast") == pytest.approx(-0.4210)
    assert timing.worst("max", "slow") == pytest.approx(1.9834)
    assert timing.worst("min") == pytest.approx(0.1245)


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        read_timing(tmp_path / "timing.rpt")


def test_cut_timing_report_fails():
    text = timing_text()
    with pytest.raises(ReportError):
        parse_timing(text[: len(text) // 2])


def test_cut_inside_a_path_fails():
    text = timing_text()
    cut = text.index("slack (MET)")
    with pytest.raises(ReportError, match="no slack line"):
        parse_timing(text[:cut - 20] + "\n== end\n")


def test_slack_sign_against_its_mark_fails():
    text = timing_text().replace("1.9834   slack (MET)", "-1.9834   slack (MET)", 1)
    with pytest.raises(ReportError, match="marked MET"):
        parse_timing(text)


def test_missing_section_fails():
    text = timing_text().replace("== fast min shift_to_latch", "== fast min shift_latch")
    with pytest.raises(ReportError, match="'fast min shift_to_latch' is missing"):
        parse_timing(text)


def test_section_without_paths_fails():
    text = timing_text()
    start = text.index("== slow max shift_to_latch")
    stop = text.index("== slow min")
    text = text[:start] + "== slow max shift_to_latch\nNo paths found.\n\n" + text[stop:]
    with pytest.raises(ReportError, match="holds no path"):
        parse_timing(text)


def test_untimed_recovery_fails(tmp_path):
    text = timing_text().replace("library recovery time", "library setup time")
    with pytest.raises(ReportError, match="no recovery check at slow"):
        read_timing(write(tmp_path, text))


def test_unconstrained_endpoints_fail(tmp_path):
    warning = "Warning: There are 5 unconstrained endpoints.\n  d[0]\n"
    text = timing_text().replace("== check_setup\n", "== check_setup\n" + warning)
    with pytest.raises(ReportError, match="unconstrained"):
        read_timing(write(tmp_path, text))


def test_path_of_the_wrong_corner_fails():
    text = timing_text().replace("Corner: fast", "Corner: slow", 1)
    with pytest.raises(ReportError, match="at corner slow"):
        parse_timing(text)


def test_route_known_count():
    assert read_route_violations(CASES / "route_drc.rpt", CASES / "route.json") == 3


def test_route_clean():
    assert read_route_violations(CASES / "route_drc_clean.rpt", CASES / "route_clean.json") == 0


def test_cut_route_report_fails():
    with pytest.raises(ReportError, match="cut"):
        parse_route_drc((CASES / "route_drc_cut.rpt").read_text())


def test_garbled_route_line_fails():
    text = (CASES / "route_drc.rpt").read_text().replace("\tbbox = (36.1000, 50.6750)", "\tbbox = (36.1000 50.67")
    with pytest.raises(ReportError, match="not understood"):
        parse_route_drc(text)


def test_route_count_against_metrics_fails():
    with pytest.raises(ReportError, match="lists 3 violations"):
        read_route_violations(CASES / "route_drc.rpt", CASES / "route_clean.json")


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        read_route_violations(tmp_path / "5_route_drc.rpt", CASES / "route_clean.json")


def test_figures_from_a_run_folder(tmp_path):
    folders = Folders(tmp_path)
    for folder in (folders.reports, folders.logs):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "timing_violated.rpt", folders.reports / "timing_routed.rpt")
    shutil.copy(CASES / "route_drc.rpt", folders.reports / "5_route_drc.rpt")
    shutil.copy(CASES / "route.json", folders.logs / "5_2_route.json")
    shutil.copy(CASES / "finish.json", folders.logs / "6_report.json")
    lines = flow.figures(folders)
    assert "setup_slack_ns = -0.4210" in lines
    assert "hold_slack_ns = 0.1245" in lines
    assert "route_violations = 3" in lines
    assert "setup_slack_slow_ns = 1.9834" in lines
    assert "cells = 52" in lines


def test_flow_that_cannot_start_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "no_flow"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() == 1
    captured = capsys.readouterr()
    assert "_slack_ns" not in captured.out
    assert "no OpenROAD-flow-scripts Makefile" in captured.err

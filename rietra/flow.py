"""rietra_ctrl through OpenROAD-flow-scripts on ihp-sg13g2, with its routed timing and route figures.

The flow runs in $SIGNOFF_DIR/orfs, or in build/flow/orfs outside signoff, and starts afresh each time. The
figures are the worst slack over the slow and fast corners with the 5% derate of flow/rietra_ctrl.sdc, and the
violations left by the detailed router.
"""

from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
FLOW = REPO / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "rietra_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
DELAYS = ("max", "min")
SHIFT_TO_LATCH = "shift_to_latch"
# The check of each path, by the line above its required time.
CHECKS = {
    "library setup time": "setup",
    "library hold time": "hold",
    "library recovery time": "recovery",
    "library removal time": "removal",
}
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
TAIL_LINES = 30


class ReportError(ValueError):
    """A report of the flow that is missing, cut or garbled."""


@dataclass(frozen=True)
class TimedPath:
    corner: str
    delay: str  # max or min
    group: str
    check: str  # setup, hold, recovery, removal, output_setup, output_hold
    startpoint: str
    endpoint: str
    slack_ns: float


@dataclass(frozen=True)
class Timing:
    sections: dict[str, list[TimedPath]]
    warnings: list[str]  # check_setup's lines

    def paths(self, delay: str, corner: str | None = None, scope: str = "") -> list[TimedPath]:
        corners = CORNERS if corner is None else (corner,)
        return [p for c in corners for p in self.sections[section_title(c, delay, scope)]]

    def worst(self, delay: str, corner: str | None = None, checks=None, scope: str = "") -> float:
        slacks = [p.slack_ns for p in self.paths(delay, corner, scope) if checks is None or p.check in checks]
        if not slacks:
            raise ReportError(f"no {delay} path of {checks or 'any check'} at {corner or 'any corner'}")
        return min(slacks)


def section_title(corner: str, delay: str, scope: str = "") -> str:
    return f"{corner} {delay} {scope}".strip()


def parse_path(lines: list[str], corner: str, delay: str) -> TimedPath:
    fields = {}
    check = None
    slack = None
    for line in lines:
        for key in ("Startpoint", "Endpoint", "Path Group", "Path Type", "Corner"):
            if line.startswith(key + ":"):
                fields[key] = line.split(":", 1)[1].strip()
        for words, name in CHECKS.items():
            if line.rstrip().endswith(words):
                check = name
        if line.rstrip().endswith("output external delay"):
            check = "output_setup" if delay == "max" else "output_hold"
        match = SLACK.match(line)
        if match:
            if slack is not None:
                raise ReportError(f"two slack lines in the path to {fields.get('Endpoint')}")
            slack = (float(match.group(1)), match.group(2))
    missing = [k for k in ("Startpoint", "Endpoint", "Path Group", "Path Type", "Corner") if k not in fields]
    if missing:
        raise ReportError(f"a path at {corner} {delay} lacks {', '.join(missing)}")
    where = f"the path to {fields['Endpoint']} ({corner} {delay})"
    if fields["Path Type"] != delay or fields["Corner"] != corner:
        raise ReportError(f"{where} is of type {fields['Path Type']} at corner {fields['Corner']}")
    if check is None:
        raise ReportError(f"{where} names no setup, hold, recovery, removal or output check")
    if slack is None:
        raise ReportError(f"{where} has no slack line")
    value, state = slack
    if (state == "MET") != (value >= 0):
        raise ReportError(f"{where}: slack {value} is marked {state}")
    return TimedPath(corner, delay, fields["Path Group"], check, fields["Startpoint"], fields["Endpoint"], value)


def parse_timing(text: str) -> Timing:
    """Paths and check_setup's warnings of the report that flow/timing.tcl writes."""
    blocks: dict[str, list[str]] = {}
    title = None
    for line in text.splitlines():
        if line.startswith("== "):
            title = line[3:].strip()
            if title in blocks:
                raise ReportError(f"section '{title}' appears twice")
            blocks[title] = []
        elif title is None:
            if line.strip():
                raise ReportError(f"text before the first section: {line.strip()!r}")
        else:
            blocks[title].append(line)
    if "end" not in blocks:
        raise ReportError("the report has no end mark, so it is cut")
    if blocks["end"] and any(line.strip() for line in blocks["end"]):
        raise ReportError("text after the end mark")

    sections = {}
    for corner in CORNERS:
        for delay in DELAYS:
            for scope in ("", SHIFT_TO_LATCH):
                name = section_title(corner, delay, scope)
                if name not in blocks:
                    raise ReportError(f"section '{name}' is missing")
                sections[name] = parse_section(blocks[name], corner, delay)
                if not sections[name]:
                    raise ReportError(f"section '{name}' holds no path")
    if "check_setup" not in blocks:
        raise ReportError("section 'check_setup' is missing")
    warnings = [line.strip() for line in blocks["check_setup"] if line.strip()]
    return Timing(sections, warnings)


def parse_section(lines: list[str], corner: str, delay: str) -> list[TimedPath]:
    paths, current = [], None
    for line in lines:
        if line.startswith("Startpoint:"):
            if current is not None:
                paths.append(parse_path(current, corner, delay))
            current = [line]
        elif current is not None:
            current.append(line)
        elif line.strip() and line.strip() != "No paths found.":
            raise ReportError(f"text before the first path at {corner} {delay}: {line.strip()!r}")
    if current is not None:
        paths.append(parse_path(current, corner, delay))
    return paths


def read_timing(path: Path) -> Timing:
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    timing = parse_timing(path.read_text())
    for corner in CORNERS:
        for delay, checks in (("max", ("setup", "recovery")), ("min", ("hold", "removal"))):
            found = {p.check for p in timing.paths(delay, corner)}
            for check in checks:
                if check not in found:
                    raise ReportError(f"{path}: no {check} check at {corner}")
    if timing.warnings:
        raise ReportError(f"{path}: check_setup found unconstrained or unclocked paths: {timing.warnings[0]}")
    return timing


VIOLATION = re.compile(r"^violation type: (.+)$")
SOURCES = re.compile(r"^\s+srcs:")
BOX = re.compile(r"^\s+bbox = \(\s*-?\d+(\.\d+)?,\s*-?\d+(\.\d+)?\) - \(\s*-?\d+(\.\d+)?,\s*-?\d+(\.\d+)?\) on Layer \S+$")


def parse_route_drc(text: str) -> int:
    """The number of violations in the detailed router's report (empty when there are none)."""
    count, box_seen = 0, True
    for number, line in enumerate(text.splitlines(), 1):
        if VIOLATION.match(line):
            if not box_seen:
                raise ReportError(f"line {number}: the violation above has no bbox")
            count, box_seen = count + 1, False
        elif BOX.match(line) and count:
            box_seen = True
        elif SOURCES.match(line) and count:
            continue
        elif line.strip():
            raise ReportError(f"line {number} of the route report is not understood: {line.strip()!r}")
    if not box_seen:
        raise ReportError("the last violation has no bbox, so the report is cut")
    return count


def read_route_violations(report: Path, metrics: Path) -> int:
    """Violations in the router's report, which must agree with the count in its metrics."""
    for path in (report, metrics):
        if not path.is_file():
            raise ReportError(f"{path} is missing")
    count = parse_route_drc(report.read_text())
    try:
        logged = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{metrics}: no violation count ({error})") from error
    if not isinstance(logged, int) or logged != count:
        raise ReportError(f"{report} lists {count} violations, {metrics} counts {logged!r}")
    return count


def read_cells(metrics: Path) -> tuple[int, float, float]:
    """Standard cells, their area and the die area, in um2."""
    if not metrics.is_file():
        raise ReportError(f"{metrics} is missing")
    try:
        data = json.loads(metrics.read_text())
        return (int(data["finish__design__instance__count__stdcell"]),
                float(data["finish__design__instance__area__stdcell"]),
                float(data["finish__design__die__area"]))
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{metrics}: no cell count or area ({error})") from error


@dataclass(frozen=True)
class Folders:
    work: Path

    def _at(self, kind: str) -> Path:
        return self.work / kind / PLATFORM / DESIGN / VARIANT

    @property
    def results(self) -> Path:
        return self._at("results")

    @property
    def reports(self) -> Path:
        return self._at("reports")

    @property
    def logs(self) -> Path:
        return self._at("logs")


def make(flow_home: Path, work: Path, log: Path, *arguments: str) -> None:
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=1", *arguments]
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env["FLOW_HOME"] = str(flow_home)
    with log.open("w") as out:
        status = subprocess.run(command, cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-TAIL_LINES:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise RuntimeError(f"'{' '.join(arguments)}' of the flow failed with status {status}; log in {log}")


def run_flow(run_dir: Path) -> Folders:
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise RuntimeError(f"no OpenROAD-flow-scripts Makefile in {flow_home}")
    work = run_dir / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    make(flow_home, work, run_dir / "flow.log", "finish")
    make(flow_home, work, run_dir / "timing.log", "run", f"RUN_SCRIPT={FLOW / 'timing.tcl'}",
         "RUN_LOG_NAME_STEM=timing_routed")
    return Folders(work)


def figures(folders: Folders) -> list[str]:
    timing = read_timing(folders.reports / "timing_routed.rpt")
    violations = read_route_violations(folders.reports / "5_route_drc.rpt", folders.logs / "5_2_route.json")
    cells, cell_area, die_area = read_cells(folders.logs / "6_report.json")
    lines = [
        "note: slack is the worst over the slow corner (max RC) and the fast corner (min RC), routed, 5% derate;"
        " setup includes recovery and output paths, hold includes removal and output paths",
        f"setup_slack_ns = {timing.worst('max'):.4f}",
        f"hold_slack_ns = {timing.worst('min'):.4f}",
        f"route_violations = {violations}",
        f"recovery_slack_ns = {timing.worst('max', checks=('recovery',)):.4f}",
        f"removal_slack_ns = {timing.worst('min', checks=('removal',)):.4f}",
    ]
    for corner in CORNERS:
        lines.append(f"setup_slack_{corner}_ns = {timing.worst('max', corner):.4f}")
        lines.append(f"hold_slack_{corner}_ns = {timing.worst('min', corner):.4f}")
    lines += [
        f"shift_to_latch_setup_slack_ns = {timing.worst('max', scope=SHIFT_TO_LATCH):.4f}",
        f"shift_to_latch_hold_slack_ns = {timing.worst('min', scope=SHIFT_TO_LATCH):.4f}",
        f"cells = {cells}",
        f"cell_area_um2 = {cell_area:.1f}",
        f"die_area_um2 = {die_area:.0f}",
    ]
    return lines


def main() -> int:
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    run_dir = Path(signoff_dir) if signoff_dir else REPO / "build" / "flow"
    run_dir = run_dir.resolve()
    start = time.monotonic()
    try:
        lines = figures(run_flow(run_dir))
    except (ReportError, RuntimeError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"note: flow and timing took {time.monotonic() - start:.0f} s in {run_dir}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

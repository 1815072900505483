"""Plots and the state table of the datasheet, from a signoff run of the macro and the datasheet's bench runs.

Each plot reads and checks all of its inputs before it is drawn. A plot whose input is missing, cut, garbled or
from a failed run is not drawn (its file stays as it was), the others are, and the command exits 1 naming it.
"""

from __future__ import annotations

import argparse
import csv
import datetime
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import record, settle, transition, walk
from .measure import CODES, db, nominal_db, phase_error_deg, state_errors, worst
from .modelrecords import BLOCKERS_DBM, blocker_tag
from .session import BAND, CENTRE_HZ
from .touchstone import read_set
from .transient import read_wrdata
from .trim import MID_SCALE

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python3 -m rietra.datasheet"
LIMITS = ROOT / "signoff" / "rietra.limits.toml"
CORNERS = ("typ", "slow", "fast", "slow_cold", "crossed")
STATES = [f"c{code:02d}" for code in CODES]
COMPRESSION_LEVELS_DBM = tuple(-10 + 2.5 * step for step in range(11))
# Figures are printed with six significant digits, times in ns with two decimals.
RELATIVE = 2e-5

# rows of the specification whose printed figures the plots redraw, checked against spec/values.csv
SPARAMS_ROWS = ("accuracy", "accuracy_untrimmed", "phase", "return_loss_in", "return_loss_out")
SETTLE_ROWS = ("settle",)
# benches that simulate no circuit, and the bench that compares the Verilog-A model with the drawn blocks
LOGIC_BENCHES = ("logic", "flow")
MODEL_BENCH = "model"

SIZE_IN = (6.0, 3.5)
DPI = 100
FOOTER_IN = 0.22
STYLE = {"font.size": 7, "axes.titlesize": 7.5, "axes.labelsize": 7, "legend.fontsize": 6.5, "xtick.labelsize": 6.5,
         "ytick.labelsize": 6.5, "lines.linewidth": 1.0}
COLOURS = {"typ": "black", "slow": "tab:blue", "fast": "tab:red", "slow_cold": "tab:cyan", "crossed": "tab:orange"}


class DatasheetError(ValueError):
    """An input from which no plot or table can be made."""


@dataclass(frozen=True)
class Source:
    folder: Path  # as given on the command line
    date: str
    view: str

    def footer(self) -> str:
        return f"made by {COMMAND} from {self.folder}, run {self.date}, {self.view}"


@dataclass(frozen=True)
class Sweeps:
    """The 32 states at one corner; a figure over the band is its worst."""
    trim: tuple[int, int]
    trimmed_db: np.ndarray  # signed worst error of each state
    untrimmed_db: np.ndarray
    phase_deg: np.ndarray  # at band centre
    return_in_db: np.ndarray
    return_out_db: np.ndarray


@dataclass(frozen=True)
class Settling:
    settle_ns: float  # as the run's post printed it
    time_ns: np.ndarray  # after the control edge
    attenuation_db: np.ndarray  # against the level before the edge
    final_db: float


# Reading

def date_of(logs: list[Path]) -> str:
    """Time of the newest of the logs."""
    if not logs:
        raise DatasheetError("no run logs to date the plot by")
    stamp = datetime.datetime.fromtimestamp(max(log.stat().st_mtime for log in logs), datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def deck_figures(log: Path) -> dict[str, float]:
    """The 'name = number' lines of a deck's ngspice log, which must show no error. ngspice's own lines such as
    'Stack = 0 bytes.' hold more than one word after the equals sign and are passed over."""
    if not log.is_file():
        raise DatasheetError(f"{log}: not found; did the run fail?")
    figures = {}
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        words = line.strip().lower()
        if words.startswith(("error", "fatal")) or "timestep too small" in words:
            raise DatasheetError(f"{log}:{number}: the run failed: {line.strip()!r}")
        match = record.FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{log}:{number}: not a figure: {line.strip()!r}")
        figures[match[1]] = value
    return figures


def command_figures(log: Path) -> dict[str, float]:
    """The figures of a command bench's log, which must show no error."""
    figures = record.read_figures(log)
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        if "error:" in line.lower():
            raise DatasheetError(f"{log}:{number}: the run failed: {line.strip()!r}")
    return figures


def wanted(figures: dict[str, float], names, where: Path) -> None:
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{where}: no {', '.join(missing)}; did the run fail?")


def agree(value: float, printed: float, absolute: float = 1e-6) -> bool:
    return abs(value - printed) <= RELATIVE * abs(printed) + absolute


def limits() -> dict[str, dict]:
    """The specification's rows by name."""
    return {row["name"]: row for row in tomllib.loads(LIMITS.read_text()).get("spec", [])}


def limit(rows: dict[str, dict], name: str, bound: str) -> float:
    if name not in rows or bound not in rows[name]:
        raise DatasheetError(f"{LIMITS}: no {bound} on the row {name}")
    return float(rows[name][bound])


def accepted(folder: Path, rows: dict[str, dict], names, corner: str, figures: dict[str, dict[str, float]]) -> None:
    """signoff wrote each row's value at the corner into values.csv, equal to the figure that the run printed."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    with path.open(newline="") as stream:
        values = {(line["row"], line["where"]): line["value"] for line in csv.DictReader(stream)}
    for name in names:
        bench, figure = rows[name]["figure"].split(".")
        if (name, corner) not in values:
            raise DatasheetError(f"{path}: no value of {name} at {corner}; did the run fail?")
        try:
            value = float(values[name, corner])
        except ValueError:
            raise DatasheetError(f"{path}: {name} at {corner} is {values[name, corner]!r}, not a number") from None
        if not agree(value, figures[bench][figure], 0.006):
            raise DatasheetError(f"{path}: {name} at {corner} is {value:g}, but the run printed "
                                 f"{figures[bench][figure]:g}")


def read_sweeps(run: Path) -> Sweeps:
    """The 32 trimmed and mid-scale states of one sparams run, checked against the figures that the run printed."""
    log = run / "command.log"
    figures = command_figures(log)
    wanted(figures, ("t4", "t8", "error_db", "error_untrimmed_db", "phase_error_deg", "rl_in_db", "rl_out_db"), log)
    codes = record.read_figures(run / "trim.txt")
    wanted(codes, ("t4", "t8"), run / "trim.txt")
    if (codes["t4"], codes["t8"]) != (figures["t4"], figures["t8"]):
        raise DatasheetError(f"{run}: trim.txt and command.log give different trim codes")
    trimmed = read_set(run / "trimmed", STATES, BAND)
    untrimmed = read_set(run / "untrimmed", STATES, BAND)

    def errors(states):
        return state_errors(states["c00"][:, 1, 0], {code: states[f"c{code:02d}"][:, 1, 0] for code in CODES})

    centre = int(np.argmin(np.abs(BAND.frequencies_hz() - CENTRE_HZ)))
    after, before = errors(trimmed), errors(untrimmed)
    sweeps = Sweeps(
        trim=(int(codes["t4"]), int(codes["t8"])),
        trimmed_db=np.array([worst(row)[1] for row in after]),
        untrimmed_db=np.array([worst(row)[1] for row in before]),
        phase_deg=np.array([phase_error_deg(trimmed["c00"][centre, 1, 0], trimmed[name][centre, 1, 0])
                            for name in STATES]),
        return_in_db=np.array([np.min(-db(trimmed[name][:, 0, 0])) for name in STATES]),
        return_out_db=np.array([np.min(-db(trimmed[name][:, 1, 1])) for name in STATES]))
    for figure, value in (("error_db", worst(after)[0]), ("error_untrimmed_db", worst(before)[0]),
                          ("phase_error_deg", worst(sweeps.phase_deg)[0]),
                          ("rl_in_db", sweeps.return_in_db.min()), ("rl_out_db", sweeps.return_out_db.min())):
        if not agree(value, figures[figure]):
            raise DatasheetError(f"{run}: the sweeps give {figure} {value:.6g}, but the run printed "
                                 f"{figures[figure]:.6g}; the files are not the run's")
    return sweeps


def settle_trace(time, control, output, carrier_hz: float = settle.CARRIER_HZ):
    """Time after the control edge, attenuation against the level before the edge, and its final value."""
    edge = settle.rising_edge(time, control)
    start = edge - settle.BEFORE_S
    if start < time[0]:
        raise DatasheetError(f"the edge at {edge:.4g} s leaves less than {settle.BEFORE_S:g} s before it")
    centres, amplitude = transition.envelope(time, output, carrier_hz, start, time[-1])
    level_db = 20 * np.log10(amplitude)
    before = level_db[centres <= edge - 0.5 / carrier_hz]
    final = level_db[centres >= centres[-1] - settle.FINAL_S]
    attenuation = np.mean(before) - level_db
    return (centres - edge) * 1e9, attenuation, float(np.mean(before) - np.mean(final))


def read_settling(run: Path) -> Settling:
    """A settle run's waveform, measured again and checked against the settling time that its post printed."""
    deck_figures(run / "run.log")
    post = record.read_figures(run / "post.log")
    wanted(post, ("settle_ns",), run / "post.log")
    columns = read_wrdata(run / settle.WAVEFORM, ("v(ctl)", "v(rfo)"))
    again = settle.settling(columns["time"], columns["v(ctl)"], columns["v(rfo)"])
    if not agree(again.settle_s * 1e9, post["settle_ns"], 0.006):
        raise DatasheetError(f"{run}: the waveform settles in {again.settle_s * 1e9:.2f} ns, but the run printed "
                             f"{post['settle_ns']:g} ns; the file is not the run's")
    time_ns, attenuation, final = settle_trace(columns["time"], columns["v(ctl)"], columns["v(rfo)"])
    return Settling(post["settle_ns"], time_ns, attenuation, final)


def same_circuit(reference: Path, run: Path) -> None:
    """The run simulated the same macro as the signoff run, so that both stand for one circuit and one view."""
    if not reference.is_file():
        raise DatasheetError(f"{reference}: not found")
    path = run / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"{path}: not found; did the run fail?")
    cells, others = record.subcircuits(reference), record.subcircuits(path)
    if "rietra_core" not in others:
        raise DatasheetError(f"{path}: no rietra_core")
    changed = sorted(name for name in cells.keys() & others.keys() if cells[name] != others[name])
    if changed:
        raise DatasheetError(f"{path}: {', '.join(changed)} differ from the signoff run's {reference}; "
                             "run both on the same circuit")


def compression_levels(figures: dict[str, float], log: Path) -> dict[float, float]:
    """Change of gain from the small-signal gain at each level, from the gain_<tag>_db lines (m7p5 is -7.5 dBm)."""
    wanted(figures, ("gain_small_db",), log)
    changes = {}
    for name, value in figures.items():
        match = re.fullmatch(r"gain_([mp])(\d+)(?:p(\d))?_db", name)
        if match:
            level = (-1 if match[1] == "m" else 1) * (int(match[2]) + int(match[3] or 0) / 10)
            changes[level] = value - figures["gain_small_db"]
    missing = [f"{level:+g} dBm" for level in COMPRESSION_LEVELS_DBM if level not in changes]
    if missing:
        raise DatasheetError(f"{log}: no gain at {', '.join(missing)}; did the run stop?")
    return dict(sorted(changes.items()))


def bench_run(runs: Path, bench: str, signoff: Path) -> Path:
    """A datasheet bench's run at typ, on the circuit of the signoff run."""
    run = runs / bench / "spec" / bench / "typ"
    if not run.is_dir():
        raise DatasheetError(f"{run}: not found; make datasheet runs it")
    same_circuit(signoff / "spec" / "sparams" / "typ" / "cells.spice", run)
    return run


# Table

def signed(value: float) -> str:
    text = f"{value:+.3f}"
    return "+0.000" if text == "-0.000" else text


def states_table(sweeps: dict[str, Sweeps], source: Source) -> str:
    """Every state's worst error over the band, signed, after trim and at mid scale, at every corner."""
    lines = [record.paragraph(
                 f"Generated by `{COMMAND}` from {source.folder}, run {source.date}, on the {source.view}. Each "
                 "figure is a state's attenuation against the reference state less its nominal step, signed, in dB, "
                 "at the frequency from 2.4 to 2.5 GHz where its magnitude is largest. Trimmed is with the codes "
                 f"that the trim chose at the corner's process; mid scale is with both trim codes at {MID_SCALE}."),
             "",
             "| code | nominal dB | " + " | ".join(f"{corner} trimmed | {corner} mid scale" for corner in sweeps) + " |",
             "|---:|---:|" + "---:|---:|" * len(sweeps)]
    for code in CODES:
        cells = [f"{signed(state.trimmed_db[code])} | {signed(state.untrimmed_db[code])}" for state in sweeps.values()]
        lines.append(f"| {code} | {nominal_db(code):.1f} | " + " | ".join(cells) + " |")
    trims = [f"{state.trim[0]}, {state.trim[1]} | {MID_SCALE}, {MID_SCALE}" for state in sweeps.values()]
    lines.append("| trim codes t4, t8 | | " + " | ".join(trims) + " |")
    return "\n".join(lines) + "\n"


def blocks_view(view: str) -> str:
    """The run's blocks in the table's words; view is the run's own, from record.view."""
    return ("extracted macro" if "rietra_drv and rietra_dcblk" in view and "schematics" not in view
            else "extracted core" if view.startswith("extracted") else "schematic")


def row_view(row: dict, netlist: str, blocks: str) -> str:
    """The view that a row's figure comes from: the logic's RTL and flow, the model against the blocks, or the
    blocks as the run simulated them."""
    bench = row.get("figure", "").split(".")[0]
    if not bench:
        raise DatasheetError(f"row {row.get('name')}: no figure, so no bench")
    if bench in LOGIC_BENCHES:
        return "RTL and flow"
    # signoff calls a row schematic when any cell is, a kit buffer too, and configured when every cell is the
    # configuration's own; blocks tells which those are
    drawn = blocks if netlist in ("configured", "schematic") else netlist
    return f"Verilog-A model against the {drawn}" if bench == MODEL_BENCH else drawn


def rows_table(folder: Path, rows: dict[str, dict], view: str) -> str:
    """Every row of the specification at every corner, as signoff printed it, with its view."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: not found; did signoff run?")
    with path.open(newline="") as stream:
        values = list(csv.DictReader(stream))
    logs = sorted((folder / "spec").glob("*/*/*.log"))
    by_row: dict[str, dict[str, list[float]]] = {}
    views: dict[str, set[str]] = {}
    blocks = blocks_view(view)
    for value in values:
        corner = value["where"].split(" sample ")[0]
        if corner not in CORNERS:
            raise DatasheetError(f"{path}: row {value['row']} at {value['where']!r}, not a corner")
        try:
            number = float(value["value"])
        except ValueError:
            raise DatasheetError(f"{path}: row {value['row']}: {value['value']!r} is not a number") from None
        by_row.setdefault(value["row"], {}).setdefault(corner, []).append(number)
        if value["row"] in rows:
            views.setdefault(value["row"], set()).add(row_view(rows[value["row"]], value["netlist"], blocks))
    missing = [name for name in rows if name not in by_row]
    lines = [record.paragraph(
                 f"Generated by `{COMMAND}` from {folder}, run {date_of(logs)}. A cell with a range holds the "
                 "fixed-seed mismatch samples of that corner; an empty cell is a corner that the row does not name."),
             "", "| row | limit | unit | " + " | ".join(CORNERS) + " | view |",
             "|---|---|---|" + "---:|" * len(CORNERS) + "---|"]
    for name, row in rows.items():
        bounds = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
        limit_text = " and ".join(bound for bound in bounds if bound) or "printed"
        if row.get("stretch"):
            limit_text += ", stretch"
        if name in missing:
            lines.append(f"| {name} | {limit_text} | {row.get('unit', '')} | " + " | " * (len(CORNERS) - 1)
                         + " | not measured |")
            continue
        cells = []
        for corner in CORNERS:
            numbers = by_row[name].get(corner, [])
            cells.append("" if not numbers else f"{numbers[0]:.4g}" if len(numbers) == 1
                         else f"{min(numbers):.4g} to {max(numbers):.4g}")
        lines.append(f"| {name} | {limit_text} | {row.get('unit', '')} | " + " | ".join(cells) + " | "
                     + ", ".join(sorted(views[name])) + " |")
    return "\n".join(lines) + "\n"


# Plots

def figure(source: Source, columns: int = 1):
    """A figure on the Agg canvas with one row of axes, and the footer that names its run."""
    canvas = Figure(figsize=SIZE_IN, dpi=DPI, layout="constrained")
    FigureCanvasAgg(canvas)
    axes = canvas.subplots(1, columns, squeeze=False)[0]
    canvas.get_layout_engine().set(rect=(0, FOOTER_IN / SIZE_IN[1], 1, 1 - FOOTER_IN / SIZE_IN[1]))
    footer = canvas.text(0.01, 0.015, source.footer(), fontsize=6, color="0.3", ha="left", va="bottom")
    # A long folder name shrinks the footer, so that it stays on one line. Text widths move in whole pixels.
    while footer.get_window_extent(canvas.canvas.get_renderer()).width > 0.97 * SIZE_IN[0] * DPI:
        footer.set_fontsize(footer.get_fontsize() - 0.25)
    for axis in axes:
        axis.grid(True, color="0.88", linewidth=0.5)
    return canvas, list(axes)


def save(canvas, plots: Path, name: str) -> Path:
    path = plots / f"{name}.png"
    canvas.savefig(path, dpi=DPI, metadata={"Software": None})
    return path


def limit_lines(axis, values, label: str) -> None:
    for number, value in enumerate(values):
        axis.axhline(value, color="tab:red", linestyle="--", linewidth=0.9, label=None if number else label)


def by_code(axis, values: dict[str, np.ndarray]) -> None:
    for corner, series in values.items():
        axis.plot(list(CODES), series, marker="o", markersize=2, color=COLOURS[corner], label=corner)
    axis.set_xlim(-0.5, 31.5)
    axis.set_xticks(range(0, 32, 4))
    axis.set_xlabel("code")


def two_panels(canvas, left, right, title: str) -> None:
    right.sharey(left)
    right.tick_params(labelleft=False)
    canvas.suptitle(title, fontsize=8)


def plot_error(sweeps: dict[str, Sweeps], source: Source, rows, plots: Path) -> Path:
    bound = limit(rows, "accuracy", "max")
    canvas, (left, right) = figure(source, 2)
    by_code(left, {corner: state.trimmed_db for corner, state in sweeps.items()})
    by_code(right, {corner: state.untrimmed_db for corner, state in sweeps.items()})
    for axis in (left, right):
        limit_lines(axis, (bound, -bound), f"limit ±{bound:g} dB")
    left.set_ylim(-1.2 * bound, 1.2 * bound)
    left.set_title("after trim")
    right.set_title(f"before trim, both trim codes at mid scale ({MID_SCALE})")
    left.set_ylabel("worst error over 2.4 to 2.5 GHz, dB")
    left.legend(ncols=3, loc="lower left")
    two_panels(canvas, left, right, "Attenuation error of every state against its nominal step")
    return save(canvas, plots, "error")


def plot_phase(sweeps: dict[str, Sweeps], source: Source, rows, plots: Path) -> Path:
    bound = limit(rows, "phase", "max")
    canvas, (axis,) = figure(source)
    by_code(axis, {corner: state.phase_deg for corner, state in sweeps.items()})
    limit_lines(axis, (bound, -bound), f"limit ±{bound:g} deg")
    axis.set_ylim(-1.25 * bound, 1.25 * bound)
    axis.set_ylabel("phase against code 0, deg")
    axis.set_title("Relative phase of every state at 2.45 GHz, after trim")
    axis.legend(ncols=6, loc="lower center")
    return save(canvas, plots, "phase")


def plot_return_loss(sweeps: dict[str, Sweeps], source: Source, rows, plots: Path) -> Path:
    bound = limit(rows, "return_loss_in", "min")
    if limit(rows, "return_loss_out", "min") != bound:
        raise DatasheetError(f"{LIMITS}: the input and output return loss rows have different limits")
    canvas, (left, right) = figure(source, 2)
    by_code(left, {corner: state.return_in_db for corner, state in sweeps.items()})
    by_code(right, {corner: state.return_out_db for corner, state in sweeps.items()})
    highest = max(max(state.return_in_db.max(), state.return_out_db.max()) for state in sweeps.values())
    for axis, title in ((left, "input"), (right, "output")):
        limit_lines(axis, (bound,), f"limit {bound:g} dB")
        axis.axhspan(0, bound, color="tab:red", alpha=0.07, linewidth=0)
        axis.set_title(title)
    left.set_ylim(0, 5 * math.ceil(highest / 5 + 0.2))
    left.set_ylabel("worst return loss over 2.4 to 2.5 GHz, dB")
    left.legend(ncols=3, loc="lower left")
    two_panels(canvas, left, right, "Return loss of every state, after trim")
    return save(canvas, plots, "return_loss")


def plot_settle(settling: dict[str, Settling], source: Source, plots: Path) -> Path:
    canvas, (left, right) = figure(source, 2)
    for corner, trace in settling.items():
        near = trace.time_ns <= 40
        left.plot(trace.time_ns[near], trace.attenuation_db[near], color=COLOURS[corner], label=corner)
        right.plot(trace.time_ns, trace.attenuation_db - trace.final_db, color=COLOURS[corner],
                   label=f"{corner}: {trace.settle_ns:.1f} ns")
    band = settle.TOLERANCE_DB
    right.axhspan(-band, band, color="tab:green", alpha=0.15, linewidth=0, label="band")
    left.set_xlim(-5, 40)
    left.set_ylabel("attenuation against code 0, dB")
    left.set_title("code 0 to code 31")
    left.legend(loc="lower right")
    right.set_xlim(0, 60)
    right.set_ylim(-0.5, 0.5)
    right.set_ylabel("attenuation less its final value, dB")
    right.set_title("approach to the final value")
    right.legend(loc="upper right", ncols=2, title=f"time to stay within ±{band:g} dB", title_fontsize=6.5)
    for axis in (left, right):
        axis.set_xlabel("time after the control edge, ns")
    canvas.suptitle("Settling at 2.45 GHz, -10 dBm carrier", fontsize=8)
    return save(canvas, plots, "settle")


def plot_compression(changes: dict[float, float], small_signal_db: float, source: Source, plots: Path) -> Path:
    canvas, (axis,) = figure(source)
    levels, values = list(changes), list(changes.values())
    axis.plot(levels, values, marker="o", markersize=3, color="black", label="reference state (code 0), typ")
    limit_lines(axis, (-1.0,), "1 dB compression")
    axis.set_xlabel("available input power, dBm")
    axis.set_ylabel("change of gain from -20 dBm, dB")
    axis.set_xlim(levels[0] - 1, levels[-1] + 1)
    axis.set_ylim(-1.3, 0.2)
    axis.set_title("Compression at 2.45 GHz, transient on transistors")
    # The bench's gain is from the source's open-circuit voltage, 6.02 dB below the insertion gain.
    loss = -small_signal_db - 20 * math.log10(2)
    axis.text(0.02, 0.06, f"small-signal insertion loss {loss:.2f} dB; change at {levels[-1]:+g} dBm "
              f"{values[-1]:+.2f} dB.\nThe sweep stops at {levels[-1]:+g} dBm: above about +16 dBm the kit's "
              "isolbox diodes stop the simulator.", transform=axis.transAxes, fontsize=6.5)
    axis.legend(loc="upper right")
    return save(canvas, plots, "compression")


def plot_blocker(blocker: dict[float, tuple[float, float]], source: Source, rows, plots: Path) -> Path:
    bound = limit(rows, "function", "max")
    canvas, (axis,) = figure(source)
    levels = list(blocker)
    axis.plot(levels, [error for error, _ in blocker.values()], marker="o", markersize=3, color="black",
              label="worst step error of codes 1 to 31")
    axis.plot(levels, [abs(shift) for _, shift in blocker.values()], marker="s", markersize=3, color="tab:blue",
              label="worst shift of a step from its small-signal value")
    limit_lines(axis, (bound,), f"limit {bound:g} dB")
    axis.set_ylim(0, 1.2 * bound)
    axis.set_xlabel(f"blocker at {walk.BLOCKER_HZ / 1e9:g} GHz, available power, dBm")
    axis.set_ylabel("largest magnitude over the codes, dB")
    axis.set_title(f"Step error under a blocker, Verilog-A model, typ; carrier {walk.CARRIER_DBM:g} dBm at "
                   f"{walk.CARRIER_HZ / 1e9:g} GHz")
    axis.legend(loc="upper left")
    return save(canvas, plots, "blocker")


# the datasheet's transition benches: direct mode and glitch-safe mode
TRANSITION_MODES = {"transition": ("GS low, direct", "black"), "transition_gs": ("GS high, glitch-safe", "tab:blue")}


def plot_transition(changes: dict[str, transition.Transition], source: Source, plots: Path) -> Path:
    canvas, (axis,) = figure(source)
    levels = []
    notes = []
    for bench, change in changes.items():
        words, colour = TRANSITION_MODES[bench]
        time_ns = (change.time_s - change.edge_s) * 1e9
        axis.plot(time_ns, change.attenuation_db, color=colour, label=words)
        at = int(np.argmin(np.abs(change.time_s - change.excursion_s)))
        axis.plot(time_ns[at], change.attenuation_db[at], marker="o", markersize=4, markerfacecolor="none",
                  color=colour, linestyle="none")
        levels += [change.before_db, change.after_db, change.attenuation_db.min(), change.attenuation_db.max()]
        notes.append(f"{words}: {change.fall_db:.2f} dB below code 8, {change.overshoot_db:.2f} dB above code 16, "
                     f"within 0.1 dB after {change.settle_s * 1e9:.1f} ns")
    change = next(iter(changes.values()))
    for level, words in ((change.before_db, "code 8 (4 dB)"), (change.after_db, "code 16 (8 dB)")):
        axis.axhline(level, color="0.5", linestyle=":", linewidth=0.9)
        axis.text(69, level, words, fontsize=6.5, ha="right", va="bottom", color="0.3")
    span = max(levels) - min(levels)
    axis.set_xlim(-3, 70)
    axis.set_ylim(min(levels) - 0.1 * span, max(levels) + 0.2 * span)
    axis.set_xlabel("time after the control edge, ns")
    axis.set_ylabel("insertion loss, dB")
    axis.set_title("Code 8 to code 16 (D3 falls as D4 rises) at 2.45 GHz, -10 dBm carrier, typ; circles mark "
                   "the largest excursion")
    axis.text(0.98, 0.97, "\n".join(notes), transform=axis.transAxes, ha="right", va="top", fontsize=6.5)
    axis.legend(loc="center right")
    return save(canvas, plots, "transition")


# Plot groups, each from its own runs

def signoff_plots(folder: Path, view: str, rows, plots: Path, table: Path | None) -> list[Path]:
    """Error, phase and return loss of every state from the sparams runs, and the states table."""
    sweeps = {corner: read_sweeps(folder / "spec" / "sparams" / corner) for corner in CORNERS}
    for corner in CORNERS:
        accepted(folder, rows, SPARAMS_ROWS, corner,
                 {"sparams": record.read_figures(folder / "spec" / "sparams" / corner / "command.log")})
    source = Source(folder, date_of([folder / "spec" / "sparams" / corner / "command.log" for corner in CORNERS]),
                    view)
    text = states_table(sweeps, source)
    project = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "rietra.toml").read_text()).get("spec", [])}
    every_row = rows_table(folder, rows | project, view)
    if table:
        record.write_block(table, "states", text, generator=COMMAND)
        record.write_block(table, "rows", every_row, generator=COMMAND)
    else:
        print(every_row + "\n" + text, end="")
    return [*([table] if table else []), plot_error(sweeps, source, rows, plots),
            plot_phase(sweeps, source, rows, plots), plot_return_loss(sweeps, source, rows, plots)]


def settle_plots(folder: Path, view: str, rows, plots: Path) -> list[Path]:
    runs = {corner: folder / "spec" / "settle" / corner for corner in CORNERS}
    settling = {corner: read_settling(run) for corner, run in runs.items()}
    for corner, run in runs.items():
        accepted(folder, rows, SETTLE_ROWS, corner, {"settle": record.read_figures(run / "post.log")})
    source = Source(folder, date_of([run / name for run in runs.values() for name in ("run.log", "post.log")]), view)
    return [plot_settle(settling, source, plots)]


def blocker_plots(runs: Path, signoff: Path, view: str, rows, plots: Path) -> list[Path]:
    log = bench_run(runs, "model_records", signoff) / "command.log"
    figures = command_figures(log)
    names = {level: (f"blocker_{blocker_tag(level)}_walk_error_db", f"blocker_{blocker_tag(level)}_shift_signed_db")
             for level in BLOCKERS_DBM}
    wanted(figures, [name for pair in names.values() for name in pair], log)
    blocker = {level: (figures[error], figures[shift]) for level, (error, shift) in names.items()}
    source = Source(runs / "model_records", date_of([log]), f"Verilog-A model of the {view}")
    return [plot_blocker(blocker, source, rows, plots)]


def compression_plots(runs: Path, signoff: Path, view: str, plots: Path) -> list[Path]:
    log = bench_run(runs, "compression", signoff) / "run.log"
    figures = deck_figures(log)
    changes = compression_levels(figures, log)
    source = Source(runs / "compression", date_of([log]), view)
    return [plot_compression(changes, figures["gain_small_db"], source, plots)]


def transition_plots(runs: Path, signoff: Path, view: str, plots: Path) -> list[Path]:
    """Code 8 to 16 in both modes, each checked against the excursion that its run's post printed."""
    changes, logs = {}, []
    for bench in TRANSITION_MODES:
        run = bench_run(runs, bench, signoff)
        deck_figures(run / "run.log")
        post = record.read_figures(run / "post.log")
        wanted(post, ("excursion_signed_db", "settle_ns"), run / "post.log")
        columns = read_wrdata(run / transition.WAVEFORM, ("v(ctl)", "v(src)", "v(rfo)"))
        change = transition.transition(columns["time"], columns["v(ctl)"], columns["v(src)"], columns["v(rfo)"])
        if not agree(change.excursion_db, post["excursion_signed_db"], 1e-4):
            raise DatasheetError(f"{run}: the waveform gives an excursion of {change.excursion_db:+.4f} dB, but "
                                 f"the run printed {post['excursion_signed_db']:+.4f} dB; the file is not the run's")
        changes[bench] = change
        logs += [run / "run.log", run / "post.log"]
    source = Source(runs, date_of(logs), view)
    return [plot_transition(changes, source, plots)]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("--signoff", type=Path, required=True, help="a signoff run folder of the macro")
    parser.add_argument("--runs", type=Path, required=True,
                        help="folder of the model_records, compression, transition and transition_gs runs, each in its own "
                        "folder")
    parser.add_argument("--plots", type=Path, required=True, help="folder for the PNG plots")
    parser.add_argument("--table", type=Path, help="document whose states block takes the table; else stdout")
    args = parser.parse_args(argv)

    try:
        rows = limits()
        view = record.view(args.signoff)
        args.plots.mkdir(parents=True, exist_ok=True)
    except (ValueError, OSError) as error:
        print(f"{COMMAND}: error: {error}", file=sys.stderr)
        return 1
    groups = {
        "error, phase and return_loss plots and the states table":
            lambda: signoff_plots(args.signoff, view, rows, args.plots, args.table),
        "settle plot": lambda: settle_plots(args.signoff, view, rows, args.plots),
        "blocker plot": lambda: blocker_plots(args.runs, args.signoff, view, rows, args.plots),
        "compression plot": lambda: compression_plots(args.runs, args.signoff, view, args.plots),
        "transition plot": lambda: transition_plots(args.runs, args.signoff, view, args.plots),
    }
    failed = 0
    with matplotlib.rc_context(STYLE):
        for name, make in groups.items():
            try:
                for path in make():
                    print(f"{COMMAND}: wrote {path}", file=sys.stderr)
            except (ValueError, OSError) as error:
                print(f"{COMMAND}: error: {name} not made, left as it was: {error}", file=sys.stderr)
                failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

"""Records of runs outside CI, written into marked blocks of the design notes.

`make crossings` and `make mismatch` run signoff sim into their own folders, then call this module, which reads
each run's printed figures and rewrites its block of doc/design.md.
"""

from __future__ import annotations

import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .modelrecords import BLOCKERS_DBM, blocker_tag

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$")
# a command bench's log, and a plain deck's
RUN_LOGS = ("command.log", "run.log")


class RecordError(ValueError):
    """A run folder, log or document from which no record can be written."""


@dataclass(frozen=True)
class Figure:
    bench: str
    name: str  # largest magnitude, or the figure itself
    signed: str | None  # the signed worst value printed beside it
    label: str
    unit: str
    budget: str  # from the architecture's budgets, where it sets one
    limit: str  # the specification's
    over: float | None = None  # worse above this
    under: float | None = None  # worse below this


CROSSING_FIGURES = (
    Figure("sparams", "error_db", "error_signed_db", "error after trim, any state", "dB", "0.40", "0.5", over=0.40),
    Figure("sparams", "tee_error_db", "tee_error_signed_db", "error of codes 1 to 7, untrimmed tees", "dB", "0.08",
           "0.08", over=0.08),
    Figure("sparams", "bit_error_db", "bit_error_signed_db", "error of the 4 dB and 8 dB states", "dB", "", "0.5",
           over=0.5),
    Figure("sparams", "il_ref_db", None, "reference insertion loss", "dB", "4.2", "4.5", over=4.2),
    Figure("sparams", "rl_in_db", None, "input return loss, worst state", "dB", "15", "10", under=15),
    Figure("sparams", "rl_out_db", None, "output return loss, worst state", "dB", "15", "10", under=15),
    Figure("sparams", "phase_error_deg", "phase_signed_deg", "relative phase at 2.45 GHz", "deg", "4", "8", over=4),
    Figure("walk", "error_db", "error_signed_db", "step error under a +10 dBm blocker", "dB", "0.40", "0.5",
           over=0.40),
    Figure("walk", "shift_db", "shift_signed_db", "shift of a walked step by the blocker, against its small-signal "
           "step at 2.45 GHz", "dB", "0.10", "", over=0.10),
    Figure("walk", "il_ref_db", None, "reference state's loss of the carrier under the blocker", "dB", "", ""),
    Figure("walk", "il_ref_sparams_db", None, "the same without the blocker (small-signal, same session)", "dB", "",
           ""),
)
MISMATCH_FIGURES = CROSSING_FIGURES[:3]


def read_figures(log: Path) -> dict[str, float]:
    """Every 'name = number' line of a bench's command log; any other line with ' = ' is an error."""
    if not log.is_file():
        raise RecordError(f"{log}: not found; did the run fail?")
    figures = {}
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        if " = " not in line:
            continue
        match = FIGURE.match(line.strip())
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RecordError(f"{log}:{number}: not a figure: {line.strip()!r}")
        figures[match[1]] = value
    return figures


def run_figures(folder: Path, bench: str, run: str, wanted: tuple[Figure, ...]) -> dict[str, float]:
    log = folder / "spec" / bench / run / "command.log"
    figures = read_figures(log)
    missing = [name for figure in wanted if figure.bench == bench
               for name in (figure.name, figure.signed) if name and name not in figures]
    if missing:
        raise RecordError(f"{log}: no {', '.join(missing)}; did the run fail?")
    return figures


def view(folder: Path) -> str:
    """The netlist that signoff says every analog row of the run simulated; the logic's rows run none."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"{path}: not found; did signoff sim run?")
    with path.open(newline="") as stream:
        views = {row["netlist"] for row in csv.DictReader(stream)} - {"configured"}
    if len(views) != 1:
        raise RecordError(f"{path}: the rows were simulated on {sorted(views) or 'nothing'}, expected one view")
    # signoff calls a run schematic when any of its cells is, so a run on the drawn core says so here; the
    # logic's runs simulate no core
    netlists = sorted((folder / "spec").glob("*/*/cells.spice"))
    cores = set(core_kinds(netlists)) - {None}
    if cores == {"extracted layout"}:
        return f"extracted layout of {drawn_blocks(netlists)}"
    return views.pop()


def netlists_of(runs: dict[str, Path]) -> list[Path]:
    return [netlist for run in runs.values() for netlist in sorted((run / "spec").glob("*/*/cells.spice"))]


def drawn_blocks(netlists) -> str:
    """The macro's blocks as the runs simulated them: the core by our extraction, and the drivers and DC blocks
    each as drawn and extracted (a subcircuit other than spice/'s) or as their schematic."""
    sources = spice_subcircuits()
    drawn, schematic = ["rietra_core"], []
    for name in ("rietra_drv", "rietra_dcblk"):
        seen = {subcircuits(netlist).get(name) for netlist in netlists} - {None}
        if not seen:
            continue
        (drawn if seen != {sources.get(name)} else schematic).append(name)
    text = ", ".join(drawn[:-1]) + (" and " if len(drawn) > 1 else "") + drawn[-1]
    return text + (f" ({' and '.join(schematic)} as schematics)" if schematic else "")


def subcircuits(path: Path) -> dict[str, tuple[str, ...]]:
    """Each .subckt of a netlist by name, as its sorted lines with continuations joined and spacing and case evened
    out: signoff joins continuation lines and moves .nodeset lines when it copies a cell."""
    lines = []
    for line in path.read_text(errors="replace").lower().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if lines:
                lines[-1] += " " + " ".join(words)[1:].strip()
            continue
        lines.append(" ".join(words))
    blocks, name = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1:
            name = words[1]
            blocks[name] = []
        if name:
            blocks[name].append(" ".join(line.split()))
        if words[0] == ".ends":
            name = None
    return {name: wiring_merged(body) for name, body in blocks.items()}


def wiring_merged(body: list[str]) -> tuple[str, ...]:
    """A subcircuit's sorted lines with our extraction's wiring capacitors (cwN a b value) summed by node pair:
    Magic splits the same capacitance into different pieces from one run to the next."""
    lines, wiring = [], {}
    for line in body:
        words = line.split()
        if len(words) == 4 and re.fullmatch(r"cw\d+", words[0]) and words[3].endswith("f"):
            pair = tuple(sorted(words[1:3]))
            wiring[pair] = wiring.get(pair, 0.0) + float(words[3][:-1])
        else:
            lines.append(line)
    lines += [f"cw {a} {b} {farad:.4f}f" for (a, b), farad in wiring.items()]
    return tuple(sorted(lines))


def spice_subcircuits() -> dict[str, tuple[str, ...]]:
    """Every subcircuit that spice/ holds now."""
    sources = {}
    for source in sorted((ROOT / "spice").glob("*.spice")):
        sources |= subcircuits(source)
    return sources


def extracted_core() -> tuple[str, ...] | None:
    """rietra_core as our own extraction of the drawn core holds it now, if it has been built."""
    path = ROOT / "build" / "own" / "rietra_core.spice"
    return subcircuits(path).get("rietra_core") if path.is_file() else None


def unnamed(lines) -> tuple[str, ...]:
    """A subcircuit's lines without their elements' names, in order: Magic's extraction may name the same
    elements differently from one run to the next."""
    return tuple(sorted(line.split(None, 1)[-1] for line in lines))


def extracted_blocks() -> dict[str, tuple[str, ...] | None]:
    """The drivers' and DC block's present extractions by signoff (make layout writes them)."""
    blocks = {}
    for name in ("rietra_drv", "rietra_dcblk"):
        path = ROOT / "build" / "extracted" / f"{name}.spice"
        blocks[name] = subcircuits(path).get(name) if path.is_file() else None
    return blocks


def same_circuit(*folders: Path) -> None:
    """Every run in the folders simulated the same subcircuits as spice/ holds now, so no edit fell between them."""
    netlists = sorted(netlist for folder in folders for netlist in (folder / "spec").glob("*/*/cells.spice"))
    if not netlists:
        raise RecordError(f"{', '.join(map(str, folders))}: no run at all")
    for netlist in netlists:
        if not any((netlist.parent / name).is_file() for name in RUN_LOGS):
            raise RecordError(f"{netlist.parent}: run log not found; did the run fail?")
    for log in (log for folder in folders for name in RUN_LOGS for log in (folder / "spec").glob(f"*/*/{name}")):
        if not (log.parent / "cells.spice").is_file():
            raise RecordError(f"{log.parent}: a run without its netlist")
    sources = spice_subcircuits()
    drawn = {name: unnamed(lines) if lines else None
             for name, lines in {"rietra_core": extracted_core(), **extracted_blocks()}.items()}
    seen = {}
    for netlist in netlists:
        for name, lines in subcircuits(netlist).items():
            lines = unnamed(lines)
            first = seen.setdefault(name, (netlist, lines))
            if first[1] != lines:
                raise RecordError(f"{name} differs between {first[0]} and {netlist}: the circuit changed between "
                                  "the runs, so run them again")
            if name in sources and unnamed(sources[name]) != lines and lines != drawn.get(name):
                raise RecordError(f"{name} of {netlist} differs from spice/ and from its present extraction: the "
                                  "circuit changed after the runs, so run them again")


def provenance() -> str:
    """The commit checked out, and whether spice/ differed from it."""
    def git(*words: str) -> str:
        done = subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True)
        if done.returncode != 0:
            raise RecordError(f"git {' '.join(words)}: {done.stderr.strip()}")
        return done.stdout.strip()

    changed = sorted({line[3:].split("/")[0] for line in git("status", "--porcelain", "--", "spice", "va").splitlines()})
    return f"commit {git('rev-parse', '--short', 'HEAD')}" + (
        f" with uncommitted changes in {' and '.join(name + '/' for name in changed)}" if changed else "")


def run_date(*folders: Path) -> str:
    """Time of the last run log in the folders."""
    logs = sorted((log for folder in folders for name in RUN_LOGS for log in (folder / "spec").glob(f"*/*/{name}")),
                  key=lambda path: path.stat().st_mtime)
    if not logs:
        raise RecordError(f"{', '.join(map(str, folders))}: no run logs")
    stamp = datetime.datetime.fromtimestamp(logs[-1].stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def load_corners(config: Path) -> dict[str, dict]:
    """Corners of a configuration and of the files that it includes."""
    path = config if config.is_absolute() else ROOT / config
    if not path.is_file():
        raise RecordError(f"{config}: not found")
    settings = tomllib.loads(path.read_text())
    corners = {corner["name"]: corner for corner in settings.get("corner", [])}
    includes = settings.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        corners |= load_corners(Path(include))
    return corners


def paragraph(text: str) -> str:
    return textwrap.fill(text, width=115, break_on_hyphens=False)


def corner_words(corner: dict) -> str:
    passives = f", passives {corner['res']}" if "res" in corner else ""
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C{passives}"


def worse(figure: Figure, value: float) -> bool:
    return (figure.over is not None and value > figure.over) or (figure.under is not None and value < figure.under)


def cell(figure: Figure, figures: dict[str, float]) -> str:
    value = figures[figure.name]
    text = f"{value:.3f}"
    if figure.signed:
        text += f" ({figures[figure.signed]:+.3f})"
    return f"**{text}**" if worse(figure, value) else text


def crossings_block(folders: dict[str, Path], corners: dict[str, dict], sparams: list[str], walk: list[str],
                    command: str) -> str:
    views = {view(folder) for folder in folders.values()}
    if len(views) != 1:
        raise RecordError(f"the sparams and walk runs simulated different views: {sorted(views)}")
    same_circuit(*folders.values())
    unknown = [name for name in sparams + walk if name not in corners]
    if unknown:
        raise RecordError(f"no corner {', '.join(unknown)} in the configuration")
    runs = {}
    for name in dict.fromkeys(sparams + walk):
        runs[name] = {}
        if name in sparams:
            runs[name] |= {f"sparams.{key}": value for key, value in
                           run_figures(folders["sparams"], "sparams", name, CROSSING_FIGURES).items()}
        if name in walk:
            runs[name] |= {f"walk.{key}": value for key, value in
                           run_figures(folders["walk"], "walk", name, CROSSING_FIGURES).items()}

    lines = ["## Crossings outside CI", "",
             paragraph(f"This section is generated by rietra.record from `{command}`, run "
                       f"{run_date(*folders.values())}, on the {views.pop()} of {provenance()}. Edit the generator, "
                       "not the text: the next run rewrites it."), "",
             paragraph("The crossings are the conditions of Corners and trim in the architecture that no CI corner "
                       "holds. Each figure is the largest magnitude over states and band, with the signed worst "
                       "value in brackets; bold marks a figure outside its budget."), "",
             "| figure | unit | budget | limit | " + " | ".join(corner_words(corners[name]) for name in runs) + " |",
             "|---|---|---:|---:|" + "---:|" * len(runs)]
    for figure in CROSSING_FIGURES:
        key = f"{figure.bench}.{figure.name}"
        values = [cell(figure, {name.split(".", 1)[1]: value for name, value in run.items()
                                if name.startswith(figure.bench + ".")})
                  if key in run else "not run" for run in runs.values()]
        lines.append(f"| {figure.label} ({key}) | {figure.unit} | {figure.budget or '-'} | {figure.limit} | "
                     + " | ".join(values) + " |")
    for name, run in runs.items():
        if "walk.t4" in run and "sparams.t4" in run and (run["walk.t4"], run["walk.t8"]) != (run["sparams.t4"],
                                                                                           run["sparams.t8"]):
            raise RecordError(f"at {name} the walk trimmed to t4 = {run['walk.t4']:g}, t8 = {run['walk.t8']:g} and "
                              f"sparams to t4 = {run['sparams.t4']:g}, t8 = {run['sparams.t8']:g}")
    trims = [f"t4 = {run['sparams.t4']:g}, t8 = {run['sparams.t8']:g}" if "sparams.t4" in run else "not run"
             for run in runs.values()]
    lines.append("| trim codes chosen (sparams) | | | | " + " | ".join(trims) + " |")
    return "\n".join(lines) + "\n"


def mismatch_block(folder: Path, corners: dict[str, dict], names: list[str], samples: int, command: str) -> str:
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise RecordError(f"no corner {', '.join(unknown)} in the configuration")
    same_circuit(folder)
    lines = ["## Mismatch", "",
             paragraph(f"This section is generated by rietra.record from `{command}`, run {run_date(folder)}, on "
                       f"the {view(folder)} of {provenance()}, with {samples} fixed-seed mismatch samples a corner, "
                       "each trimmed on its own. Edit the generator, not the text: the next run rewrites it."), "",
             paragraph("Worst is the largest magnitude over the samples, with its signed value and its sample; mean "
                       "and standard deviation are over the samples' magnitudes. Nominal is the run without "
                       "mismatch."), "",
             "| corner | figure | nominal | worst | sample | mean | standard deviation |",
             "|---|---|---:|---:|---:|---:|---:|"]
    for name in names:
        nominal = run_figures(folder, "sparams", name, MISMATCH_FIGURES)
        draws = [run_figures(folder, "sparams", f"{name}_sample_{sample}", MISMATCH_FIGURES)
                 for sample in range(1, samples + 1)]
        extra = sorted((folder / "spec" / "sparams").glob(f"{name}_sample_*"))
        if len(extra) != samples:
            raise RecordError(f"{folder}: {len(extra)} sample runs at {name}, expected {samples}")
        for figure in MISMATCH_FIGURES:
            values = np.array([draw[figure.name] for draw in draws])
            at = int(np.argmax(values))
            lines.append(f"| {corner_words(corners[name])} | {figure.label} ({figure.name}), {figure.unit} | "
                         f"{nominal[figure.name]:.3f} | {values[at]:.3f} ({draws[at][figure.signed]:+.3f}) | "
                         f"{at + 1} | {values.mean():.3f} | {values.std(ddof=1):.4f} |")
        for trim in ("t4", "t8"):
            if any(trim not in draw for draw in [nominal, *draws]):
                raise RecordError(f"a run at {name} printed no {trim}")
            codes = [int(draw[trim]) for draw in draws]
            lines.append(f"| {corner_words(corners[name])} | trim code {trim} | {nominal[trim]:g} | "
                         f"{min(codes)} to {max(codes)} | | {np.mean(codes):.2f} | {np.std(codes, ddof=1):.2f} |")
    return "\n".join(lines) + "\n"


def core_kinds(netlists) -> list[str | None]:
    """What each run's rietra_core is: spice/'s schematic, the present extraction, another circuit, or none."""
    schematic, extracted = spice_subcircuits().get("rietra_core"), extracted_core()
    kinds = []
    for netlist in netlists:
        core = subcircuits(netlist).get("rietra_core")
        kinds.append(None if core is None else "schematic" if core == schematic
                     else "extracted layout" if core == extracted else "other")
    return kinds


def core_view(folder: Path) -> str:
    """The view of rietra_core in a run that judged no row: spice/'s schematic or the present extraction."""
    netlists = sorted((folder / "spec").glob("*/*/cells.spice"))
    if not netlists:
        raise RecordError(f"{folder}: no run with a netlist")
    views = set()
    for netlist, kind in zip(netlists, core_kinds(netlists)):
        if kind is None:
            raise RecordError(f"{netlist}: no rietra_core")
        if kind == "other":
            raise RecordError(f"{netlist}: rietra_core is neither spice/'s nor the present extraction; run again")
        views.add(kind)
    if len(views) != 1:
        raise RecordError(f"{folder}: runs on {sorted(views)}, expected one view")
    return views.pop()


def model_block(folder: Path, corners: dict[str, dict], name: str, command: str) -> str:
    """Compression, IIP3 and the blocker walk of every state, from the model records bench."""
    if name not in corners:
        raise RecordError(f"no corner {name} in the configuration")
    same_circuit(folder)
    figures = read_figures(folder / "spec" / "model_records" / name / "command.log")
    codes = range(32)
    blockers = [blocker_tag(level) for level in BLOCKERS_DBM]
    wanted = ["s21_error_db", "s21_error_code", "transistors_c00_p10_db", "transistors_c00_p15_db", "model_c00_p10_db",
              "model_c00_p15_db"]
    wanted += [f"{figure}_c{code:02d}_{unit}" for code in codes
               for figure, unit in (("gain", "db"), ("compression10", "db"), ("compression15", "db"), ("iip3", "dbm"))]
    wanted += [f"{figure}_c{code:02d}_db" for code in codes[1:] for figure in ("walk_step_error", "blocker_shift")]
    wanted += [f"blocker_{tag}_{figure}" for tag in blockers
               for figure in ("walk_error_db", "shift_db", "shift_signed_db")]
    missing = [figure for figure in wanted if figure not in figures]
    if missing:
        raise RecordError(f"{folder}: no {', '.join(missing[:4])}; did the run fail?")
    lines = ["## Model records", "",
             paragraph(f"This section is generated by rietra.record from `{command}`, run {run_date(folder)}, at "
                       f"{corner_words(corners[name])}, with the Verilog-A model whose parameters the same run took "
                       "from the sections cut from the drawn core's extraction, with their wiring and path metal, and "
                       "whose compression it fitted to the transistor core at 2.45 GHz, on the "
                       f"{core_view(folder)} of {provenance()}. Edit the generator, not the text: the next run "
                       "rewrites it."), "",
             paragraph("Every figure here is the model's: the model of the core between the macro's own DC blocks "
                       "and 50 ohm ports, at trim code 4. In the same run the model's S21 was within "
                       f"{figures['s21_error_db']:.3f} dB of the core's in every state (worst at code "
                       f"{figures['s21_error_code']:g}). Compression is the fall of gain at 2.45 GHz from -10 dBm to "
                       "the level named. IIP3 comes from two tones of +10 dBm at 2.425 and 2.475 GHz. The walk steps "
                       "through all 32 codes with the walk's carrier (-10 dBm at 2.45 GHz) and a blocker at "
                       "2.40 GHz; its step error is against the nominal step, and the shift is the step under the "
                       "blocker less the model's small-signal step. The table of codes is at a +10 dBm blocker. The "
                       "transistor core compresses the reference state by "
                       f"{figures['transistors_c00_p10_db']:.3f} dB at +10 dBm and "
                       f"{figures['transistors_c00_p15_db']:.3f} dB at +15 dBm in the same run, the model by "
                       f"{figures['model_c00_p10_db']:.3f} and {figures['model_c00_p15_db']:.3f} dB."), "",
             "| code | gain, dB | compression at +10 dBm, dB | compression at +15 dBm, dB | IIP3, dBm | "
             "walk step error, dB | shift by the blocker, dB |",
             "|---:|---:|---:|---:|---:|---:|---:|"]
    for code in codes:
        walked = (f"{figures[f'walk_step_error_c{code:02d}_db']:+.3f} | {figures[f'blocker_shift_c{code:02d}_db']:+.3f}"
                  if code else "reference | reference")
        lines.append(f"| {code} | {figures[f'gain_c{code:02d}_db']:.3f} | "
                     f"{figures[f'compression10_c{code:02d}_db']:+.3f} | "
                     f"{figures[f'compression15_c{code:02d}_db']:+.3f} | "
                     f"{figures[f'iip3_c{code:02d}_dbm']:.1f} | {walked} |")
    lines += ["", "| blocker, dBm | walk error, all codes, dB | largest shift by the blocker, dB |",
              "|---:|---:|---:|"]
    for level, tag in zip(BLOCKERS_DBM, blockers):
        lines.append(f"| {f'{level:+g}' if level else '0'} | {figures[f'blocker_{tag}_walk_error_db']:.3f} | "
                     f"{figures[f'blocker_{tag}_shift_signed_db']:+.3f} |")
    return "\n".join(lines) + "\n"


# The metal variants of `make metal`, each a copy of the project whose inductor model and layout script take
# the kit's Magic values of that style
METAL_VARIANTS = {
    "typical": "typical sheet and via resistances",
    "sheets": "high-end sheet resistances, typical vias",
    "all": "high-end sheet and via resistances",
}


def metal_block(folder: Path, corners: dict[str, dict], names: list[str], command: str) -> str:
    """Reference loss of each metal variant at the corners named, from their sparams runs under folder."""
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise RecordError(f"no corner {', '.join(unknown)} in the configuration")
    runs = {variant: folder / variant / "sparams" for variant in METAL_VARIANTS}
    for variant, run in runs.items():
        # each copy simulates its own extraction, which differs from the project's in the path's resistors only
        own = folder / variant / "tree" / "build" / "own" / "rietra_core.spice"
        if not own.is_file():
            raise RecordError(f"{own}: not found; did the copy's make layout fail?")
        extracted = subcircuits(own).get("rietra_core")
        netlists = sorted((run / "spec").glob("sparams/*/cells.spice"))
        if not netlists or any(subcircuits(netlist).get("rietra_core") != extracted for netlist in netlists):
            raise RecordError(f"{run}: the runs did not all simulate {own}; run again")
    wanted = (Figure("sparams", "il_ref_db", None, "", "dB", "", ""),)
    lines = ["## Loss with high-end metal", "",
             paragraph(f"This section is generated by rietra.record from `{command}`, run {run_date(*runs.values())}, "
                       f"on the extracted layout of {drawn_blocks(netlists_of(runs))} of "
                       f"{provenance()}. Edit the generator, not the text: the next run rewrites it."), "",
             paragraph("The kit's corner libraries carry no metal corner, so every row of the sign-off simulates "
                       "typical metal. Each variant below is a copy of the project in which the inductor model and "
                       "the layout script's path pieces take the values of one style of the kit's Magic extraction "
                       "rules; the first row is the same copy with typical values. Figures are the reference "
                       "insertion loss, worst over 2.4 to 2.5 GHz, after the same trim as the accuracy rows."), "",
             "| metal | " + " | ".join(f"{corner_words(corners[name])}, dB" for name in names) + " |",
             "|---|" + "---:|" * len(names)]
    for variant, words in METAL_VARIANTS.items():
        losses = [run_figures(runs[variant], "sparams", name, wanted)["il_ref_db"] for name in names]
        lines.append(f"| {words} | " + " | ".join(f"{loss:.3f}" for loss in losses) + " |")
    return "\n".join(lines) + "\n"


SUPPLY_FIGURES = (("idd0_ua", "code 0, GS low"), ("idd31_ua", "code 31, GS low"), ("idd0_gs_ua", "code 0, GS high"),
                  ("idd31_gs_ua", "code 31, GS high"))


def deck_figures(log: Path, names: tuple[str, ...]) -> dict[str, float]:
    """The named 'name = number' lines that a plain deck echoes into its run log, each exactly once."""
    if not log.is_file():
        raise RecordError(f"{log}: not found; did the run fail?")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            if match[1] in figures:
                raise RecordError(f"{log}: {match[1]} printed twice")
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise RecordError(f"{log}: not a figure: {line.strip()!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise RecordError(f"{log}: no {', '.join(missing)}; did the run fail?")
    return figures


def supply_block(folder: Path, corners: dict[str, dict], names: list[str], command: str) -> str:
    """Static supply current of both modes at each corner named, from the idd bench's runs."""
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise RecordError(f"no corner {', '.join(unknown)} in the configuration")
    same_circuit(folder)
    wanted = tuple(name for name, _ in SUPPLY_FIGURES)
    runs = {name: deck_figures(folder / "spec" / "idd" / name / "run.log", wanted) for name in names}
    lines = ["## Static supply current", "",
             paragraph(f"This section is generated by rietra.record from `{command}`, run {run_date(folder)}, "
                       f"on the {view(folder)} of {provenance()}. Edit the generator, not the text: the next run "
                       "rewrites it."), "",
             paragraph("The idd bench holds each state 600 ns and reads the supply current over the last 100 ns, "
                       "with the RF ports terminated and the control pins driven to the rails. Currents are in uA."),
             "", "| corner | " + " | ".join(words for _, words in SUPPLY_FIGURES) + " |",
             "|---|" + "---:|" * len(SUPPLY_FIGURES)]
    for name, figures in runs.items():
        lines.append(f"| {corner_words(corners[name])} | "
                     + " | ".join(f"{figures[key]:.3f}" for key, _ in SUPPLY_FIGURES) + " |")
    return "\n".join(lines) + "\n"


def markers(name: str, generator: str | None = None) -> tuple[str, str]:
    """The lines around a block, naming the command that writes it (by default this module's)."""
    return (f"<!-- begin {name}: generated by {generator or f'python3 -m rietra.record {name}'} -->",
            f"<!-- end {name} -->")


def write_block(document: Path, name: str, block: str, generator: str | None = None) -> None:
    """Replace the text between the block's markers, or add both markers and the block at the end."""
    if not document.is_file():
        raise RecordError(f"{document}: not found")
    text = document.read_text()
    begin, end = markers(name, generator)
    counts = text.count(begin), text.count(end)
    if counts == (0, 0):
        text = text.rstrip("\n") + f"\n\n{begin}\n{block}{end}\n"
    elif counts == (1, 1) and text.index(begin) < text.index(end):
        head, rest = text.split(begin)
        text = f"{head}{begin}\n{block}{end}{rest.split(end, 1)[1]}"
    else:
        raise RecordError(f"{document}: the markers of {name} appear {counts[0]} and {counts[1]} times, "
                          "or out of order; mend them by hand")
    document.write_text(text)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rietra.record")
    parser.add_argument("--document", type=Path, default=ROOT / "doc" / "design.md")
    parser.add_argument("--command", required=True, help="the command that made the runs, for the record")
    parts = parser.add_subparsers(dest="record", required=True)
    crossings = parts.add_parser("crossings", help="sparams and walk at the crossings")
    crossings.add_argument("--config", type=Path, required=True)
    crossings.add_argument("--sparams", type=Path, required=True, help="signoff sim folder of the sparams runs")
    crossings.add_argument("--walk", type=Path, required=True, help="signoff sim folder of the walk runs")
    crossings.add_argument("--sparams-corners", required=True)
    crossings.add_argument("--walk-corners", required=True)
    mismatch = parts.add_parser("mismatch", help="sparams with mismatch samples")
    mismatch.add_argument("--config", type=Path, required=True)
    mismatch.add_argument("--sparams", type=Path, required=True, help="signoff sim folder of the sparams runs")
    mismatch.add_argument("--corners", required=True)
    mismatch.add_argument("--samples", type=int, required=True)
    model = parts.add_parser("model", help="compression, IIP3 and the blocker walk on the model")
    model.add_argument("--config", type=Path, required=True)
    model.add_argument("--runs", type=Path, required=True, help="signoff sim folder of the model records run")
    model.add_argument("--corner", required=True)
    metal = parts.add_parser("metal", help="reference loss with high-end metal")
    metal.add_argument("--config", type=Path, required=True)
    metal.add_argument("--runs", type=Path, required=True, help="folder of the variants' copies and runs")
    metal.add_argument("--corners", required=True)
    supply = parts.add_parser("supply", help="static supply current in both modes")
    supply.add_argument("--config", type=Path, required=True)
    supply.add_argument("--runs", type=Path, required=True, help="signoff sim folder of the idd runs")
    supply.add_argument("--corners", required=True)
    args = parser.parse_args(argv)

    try:
        corners = load_corners(args.config)
        if args.record == "crossings":
            block = crossings_block({"sparams": args.sparams, "walk": args.walk}, corners,
                                    args.sparams_corners.split(","), args.walk_corners.split(","), args.command)
        elif args.record == "model":
            block = model_block(args.runs, corners, args.corner, args.command)
        elif args.record == "metal":
            block = metal_block(args.runs, corners, args.corners.split(","), args.command)
        elif args.record == "supply":
            block = supply_block(args.runs, corners, args.corners.split(","), args.command)
        else:
            if args.samples < 2:
                raise RecordError("a spread needs two or more samples")
            block = mismatch_block(args.sparams, corners, args.corners.split(","), args.samples, args.command)
        write_block(args.document, args.record, block)
    except (RecordError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"rietra.record: error: {error}", file=sys.stderr)
        return 1
    print(block, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The model at the macro's pins for each corner, written from the model bench's runs (make model).

Each file holds the five sections' parameters at its corner, the port inductors and the wiring that the bench
took from the drawn core, the bleed resistors, and the DC blocks as their equivalent tee at 2.45 GHz, so that a
deck needs the compiled va/rietra.va and nothing from the kit.
"""

from __future__ import annotations

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import record, session
from .measure import db
from .model import CENTRE, COMPARED, DC_BLOCK, cascade, read_columns, spice_number

CORNERS = ("typ", "slow", "fast", "slow_cold", "crossed")
PINS = "rfi rfo d0 d1 d2 d3 d4 t40 t41 t42 t80 t81 t82 gs vdd vss"
# figures of the bench that each file states at its top
STATED = ("s21_error_db", "phase_error_deg", "s21_error_trims_db", "compression_error_db", "il_ref_model_db")
# The tee stands for the DC block over the band within this much, or the file is not written.
BLOCK_TOLERANCE_DB = 0.01


class ModelError(RuntimeError):
    pass


def block_tee(s: np.ndarray, frequency_hz: float, z0: float = 50.0) -> dict[str, float]:
    """Series resistance and capacitance of the outer arm, the shunt branch's resistance and capacitance, and
    the inner arm's resistance and inductance (the path metal), of a DC block's tee from S (2, 2) at a frequency.

    A drawn block's inner arm can come out capacitive, less so than the outer arm; its capacitance then joins the
    outer arm's in series, so that the shunt node keeps its DC path to the core, and the tee still holds S21
    within 1e-5 dB.
    """
    unit = np.eye(2)
    z = z0 * (unit + s) @ np.linalg.inv(unit - s)
    w = 2 * np.pi * frequency_hz
    outer, shunt, inner = z[0, 0] - z[0, 1], z[0, 1], z[1, 1] - z[0, 1]
    if outer.imag < inner.imag < 0:
        outer, inner = outer + 1j * inner.imag, complex(inner.real)
    if outer.imag >= 0 or shunt.imag >= 0:
        raise ModelError(f"the DC block is not a series and a shunt capacitance ({outer:.4g}, {shunt:.4g} ohm)")
    # A drawn block's shunt arm comes out a few mohm either side of zero against some 600 ohm of reactance, so
    # a resistance is negative only beyond 1e-5 of its arm's impedance.
    if any(arm.real < -max(1e-3, 1e-5 * abs(arm)) for arm in (outer, shunt, inner)):
        raise ModelError(f"the DC block's tee has a negative resistance ({outer:.4g}, {shunt:.4g}, {inner:.4g} ohm)")
    return {"r_outer": max(outer.real, 0.0), "c_outer": -1 / (w * outer.imag),
            "r_shunt": max(shunt.real, 0.0), "c_shunt": -1 / (w * shunt.imag),
            "r_inner": max(inner.real, 0.0), "l_inner": max(inner.imag, 0.0) / w}


def tee_s(tee: dict[str, float], frequencies_hz: np.ndarray, z0: float = 50.0) -> np.ndarray:
    """S (freq, 2, 2) of the tee."""
    w = 2 * np.pi * np.asarray(frequencies_hz)
    outer = tee["r_outer"] + 1 / (1j * w * tee["c_outer"])
    shunt = tee["r_shunt"] + 1 / (1j * w * tee["c_shunt"])
    inner = tee["r_inner"] + 1j * w * tee["l_inner"]
    z = np.stack([np.stack([outer + shunt, shunt], -1), np.stack([shunt, inner + shunt], -1)], -2)
    unit = np.eye(2)
    return (z - z0 * unit) @ np.linalg.inv(z + z0 * unit)


def chain(name: str, a: str, b: str, elements: list[tuple[str, float, float]]) -> list[str]:
    """Elements in series from a to b, each (letter, value, smallest kept); with none kept, a short."""
    kept = [(letter, value) for letter, value, smallest in elements if value >= smallest]
    if not kept:
        return [f"v{name} {a} {b} dc 0"]
    nodes = [a] + [f"{name}{k}" for k in range(1, len(kept))] + [b]
    return [f"{letter}{name} {nodes[k]} {nodes[k + 1]} {value:.6g}" for k, (letter, value) in enumerate(kept)]


def block_subckt(tee: dict[str, float]) -> str:
    """The tee as a subcircuit; a resistance under 1 mohm or an inductance under 1 pH is left out."""
    return "\n".join([
        "* DC block, port a outside and b on the core: its equivalent tee at 2.45 GHz at this corner",
        ".subckt rietra_model_dcblk a b vss",
        *chain("out", "a", "m", [("r", tee["r_outer"], 1e-3), ("c", tee["c_outer"], 0.0)]),
        *chain("sh", "m", "vss", [("r", tee["r_shunt"], 1e-3), ("c", tee["c_shunt"], 0.0)]),
        *chain("in", "m", "b", [("r", tee["r_inner"], 1e-3), ("l", tee["l_inner"], 1e-12)]),
        ".ends rietra_model_dcblk", ""])


def inductor_subckt() -> str:
    """Our model of the kit's inductor2 cell, as spice/inductor2.spice holds it."""
    text = (session.ROOT / "spice" / "inductor2.spice").read_text()
    found = re.search(r"^\.subckt inductor2 .*?^\.ends inductor2\s*$", text, re.M | re.S)
    if not found:
        raise ModelError("spice/inductor2.spice holds no inductor2 subcircuit")
    return found.group(0) + "\n"


def at_temperature(text: str, temperature: float) -> str:
    """Every element with a temperature coefficient held at the corner's temperature, as the sections are."""
    return re.sub(r"^(\S.*\btc1=\S+.*?)\s*$", lambda found: f"{found.group(1)} temp={temperature:g}", text, flags=re.M)


def read_figures(log: Path) -> dict[str, float]:
    """The bench's figures, with those that each file states."""
    try:
        figures = record.read_figures(log)
    except record.RecordError as error:
        raise ModelError(str(error)) from None
    missing = [name for name in STATED if name not in figures]
    if missing:
        raise ModelError(f"{log}: no {', '.join(missing)}; did the run fail?")
    return figures


def corner_words(corner: dict) -> str:
    passives = f", res, cap and hbt {corner['res']}" if "res" in corner else ""
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C{passives}"


def commit() -> str:
    done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=session.ROOT,
                          capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def corner_file(name: str, corner: dict, run: Path, revision: str) -> str:
    """One corner's model netlist at the macro's pins."""
    model = (run / "rietra_model.spice").read_text()
    figures = read_figures(run / "command.log")
    block, = read_columns(run / "states" / "dcblk.txt", DC_BLOCK)
    frequencies = session.BAND.frequencies_hz()
    tee = block_tee(block[CENTRE], frequencies[CENTRE])
    off = float(np.abs(db(tee_s(tee, frequencies)[:, 1, 0]) - db(block[:, 1, 0])).max())
    if off > BLOCK_TOLERANCE_DB:
        raise ModelError(f"{name}: the DC block's tee is {off:.3g} dB from the block in the band")
    reference = reference_loss(read_columns(run / "states" / "c00.txt", COMPARED)[1], block)
    return "\n".join([
        f"* rietra_model: the Rietra macro's Verilog-A model at its pins, corner {name} ({corner_words(corner)})",
        "* Generated by make model (python3 -m rietra.modelgen) from the model bench's run at this corner, on commit",
        f"* {revision}, with the drawn core's extraction (build/own/rietra_core.spice). Edit the generator, not this",
        "* file: the next make model rewrites it. Every element holds its value at the corner's temperature, whatever",
        "* the simulator's temperature.",
        "*",
        f"* rietra_model {PINS}",
        "* Pins as the macro's: D high is a bit in, T4 and T8 the trim codes (high is a leg in), VDD draws nothing.",
        "* The model needs va/rietra.va compiled by OpenVAF and loaded with pre_osdi. Parameters are taken at",
        "* 2.45 GHz; in the bench's run at this corner, over 2.4 to 2.5 GHz and all 32 states at trim code 4, the",
        f"* model is within {figures['s21_error_db']:.3f} dB and {figures['phase_error_deg']:.2f} deg of the extracted "
        f"core in S21, alone and between the DC blocks,",
        f"* within {figures['s21_error_trims_db']:.3f} dB at every trim code in the 4 and 8 dB states, and its "
        f"reference state's compression at +10",
        f"* and +15 dBm is within {figures['compression_error_db']:.3f} dB of the transistors'. Reference loss "
        f"{reference:.2f} dB at 2.45 GHz with the tracks' loads.",
        "",
        at_temperature(inductor_subckt(), corner["temp"]),
        block_subckt(tee),
        at_temperature(model, corner["temp"]),
        f".subckt rietra_model {PINS}",
        "xdcin rfi rfa vss rietra_model_dcblk",
        "xcore rfa rfb d0 d1 d2 d3 d4 t40 t41 t42 t80 t81 t82 vss rietra_model_core",
        "xdcout rfo rfb vss rietra_model_dcblk",
        "* the top tracks' estimated loads, as spice/rietra.spice carries them",
        *track_loads(),
        "* keeps VDD a node of the model, which draws no supply current",
        "rvdd vdd vss 1e12",
        "* GS sets only the timing of a code change, which the static model does not carry",
        "rgs gs vss 1e12",
        ".ends rietra_model", ""])


def shunt_s(capacitance: float, frequencies_hz: np.ndarray, z0: float = 50.0) -> np.ndarray:
    """S (freq, 2, 2) of a capacitance to ground between two ports."""
    y = 1j * 2 * np.pi * np.asarray(frequencies_hz) * capacitance * z0
    s11, s21 = -y / (2 + y), 2 / (2 + y)
    return np.stack([np.stack([s11, s21], -1), np.stack([s21, s11], -1)], -2)


def reference_loss(core: np.ndarray, block: np.ndarray) -> float:
    """Loss at 2.45 GHz of the model's reference state at the macro's pins: the DC blocks, the tracks' loads
    on rfa and rfb, and the model's core, from the bench's S of the core and of one block."""
    frequencies = session.BAND.frequencies_hz()
    loads = {words[1]: spice_number(words[3]) for words in (line.split() for line in track_loads())}
    s = block
    for net, stage in (("rfa", None), (None, core), ("rfb", None)):
        s = cascade(s, stage if stage is not None else shunt_s(loads.get(net, 0.0), frequencies))
    s = cascade(s, block[:, ::-1, ::-1])
    return float(-db(s[CENTRE, 1, 0]))


def track_loads(path: Path = session.ROOT / "spice" / "rietra.spice") -> list[str]:
    """The macro top's estimated loads (cparasitic lines of spice/rietra.spice) as plain capacitors."""
    lines = []
    for line in path.read_text().splitlines():
        if re.search(r"\scparasitic(\s|$)", line):
            match = re.fullmatch(r"x(\S+) (\S+) (\S+) cparasitic c=(\S+)", line.strip())
            if not match:
                raise ModelError(f"{path}: an estimated load not read: {line.strip()!r}")
            lines.append(f"c{match[1]} {match[2]} {match[3]} {match[4]}")
    return lines


def main(argv: list[str]) -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", type=Path, required=True, help="signoff sim folder of the model bench's runs")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--limits", type=Path, default=session.ROOT / "signoff" / "rietra.limits.toml")
    args = parser.parse_args(argv)
    corners = {corner["name"]: corner for corner in tomllib.loads(args.limits.read_text())["corner"]}
    revision = commit()
    try:
        texts = {}
        for name in CORNERS:
            if name not in corners:
                raise ModelError(f"no corner {name} in {args.limits}")
            run = args.runs / "spec" / "model" / name
            if not (run / "rietra_model.spice").is_file():
                raise ModelError(f"{run}: no model; did the run fail?")
            texts[name] = corner_file(name, corners[name], run, revision)
    except (ModelError, session.SimulationError) as error:
        print(f"modelgen: error: {error}", file=sys.stderr)
        sys.exit(1)
    args.out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (args.out / f"rietra_{name}.spice").write_text(text)
        print(f"wrote {args.out / f'rietra_{name}.spice'}")


if __name__ == "__main__":
    main(sys.argv[1:])

"""Model bench: each section alone gives the Verilog-A model its parameters, then model and core in all 32 states."""

from __future__ import annotations

import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import session
from .measure import CODES, db, phase_error_deg, worst

SOURCE = session.ROOT / "va" / "rietra.va"
CENTRE = (session.BAND.points - 1) // 2
TRIM_CODE = 4
# Both bleed resistors of the core, from its netlist's 10 kohm. A fault in them is what the model must show.
BLEED_OHM = 10e3


@dataclass(frozen=True)
class Section:
    name: str
    bit: int
    trim: str | None = None

    @property
    def pins(self) -> str:
        lines = f"gs{self.bit} gp{self.bit}"
        return lines + (f" tl{self.trim[1]}0 tl{self.trim[1]}1 tl{self.trim[1]}2" if self.trim else "")


# in the core's order from rfa to rfb
SECTIONS = (Section("rietra_a05", 0), Section("rietra_a8", 4, "t8"), Section("rietra_a2", 2),
            Section("rietra_a4", 3, "t4"), Section("rietra_a1", 1))
STATES = ("reference", "attenuation")
PARAMETERS = ("loss{}_db", "phase{}_deg", "s11{}_db", "s11{}_deg", "s22{}_db", "s22{}_deg")

# Compression: the level at which a state's S21 has moved by STEP_DB, searched between the bracket's ends.
# Above about +16 dBm the kit's isolbox diodes stop ngspice, so the bracket ends at +15 dBm, and a state that
# has not moved by STEP_DB there is described by its change at the top.
STEP_DB = 0.1
SMALL_DBM = -10.0
BRACKET_DBM = (0.0, 15.0)
BISECTIONS = 4
POINTS_PER_PERIOD = 50
PERIODS = 8
# The floating gates and wells pump with a time constant near 15 ns, so the gain is read at the end of 48 ns.
STOP_S = 48e-9


def driven_pins() -> list[str]:
    """Control pins, and the driver block that turns them into gate lines."""
    return [session.static_pins(),
            "xdrv d0 d1 d2 d3 d4 t40 t41 t42 t80 t81 t82 gs0 gp0 gs1 gp1 gs2 gp2 gs3 gp3 gs4 gp4 "
            "tl40 tl41 tl42 tl80 tl81 tl82 vdd 0 rietra_drv"]


def ports(first: str, second: str) -> list[str]:
    return [f"vp1 {first} 0 dc 0 ac 1 portnum 1 z0 50", f"vp2 {second} 0 dc 0 ac 1 portnum 2 z0 50"]


def section_includes(section: Section) -> list[str]:
    """The corner's models and the section's own schematic with its switches and the driver block."""
    spice = session.ROOT / "spice"
    return [f".include {session.environment('HEADER')}",
            *(f".include {spice / name}.spice" for name in ("rietra_sw", "rietra_stack", section.name, "rietra_drv"))]


def section_deck(section: Section, supply: float, temperature: float) -> str:
    """One section alone between 50 ohm ports, from its own schematic, in both states."""
    lines = [f"* rietra model: {section.name} alone", *section_includes(section),
             f"vdd vdd 0 dc {supply:g}", *driven_pins(), *ports("in", "out"),
             f"xsection in out {section.pins} vdd 0 {section.name}",
             ".control", f"option temp={temperature:g}",
             *session.alter_pins(supply, t4=TRIM_CODE, t8=TRIM_CODE)]
    for state, code in zip(STATES, (0, 1 << section.bit)):
        lines += [*session.alter_pins(supply, code=code), *session.sweep("sections", f"{section.name}_{state}")]
    return "\n".join(lines + [".endc", ".end", ""])


def compression_deck(section: Section, state: str, supply: float, temperature: float) -> str:
    """Transient level search of one state of one section, which echoes its change of S21 and the level."""
    code = 0 if state == STATES[0] else 1 << section.bit
    levels = {f"d{bit}": (code >> bit) & 1 for bit in range(5)}
    levels |= {f"t{trim}{bit}": (TRIM_CODE >> bit) & 1 for trim in (4, 8) for bit in range(3)}
    lines = [f"* rietra model: {section.name} compression, {state} state", *section_includes(section),
             f"vdd vdd 0 dc {supply:g}",
             *(f"v{name} {name} 0 dc {supply * high:g}" for name, high in levels.items()),
             driven_pins()[1],
             f".param level_dbm={SMALL_DBM:g}",
             ".param amp={2*sqrt(2*50*pwr(10,level_dbm/10)/1000)}",
             f"vsrc src 0 dc 0 sin(0 {{amp}} {session.CENTRE_HZ:g})", "rsrc src in 50", "rload out 0 50",
             f"xsection in out {section.pins} vdd 0 {section.name}",
             ".control", f"option temp={temperature:g}", "save v(src) v(out)",
             "define dftamp(x, tt, f, i0, i1) 2*sqrt(mean(x[i0,i1]*cos(2*pi*f*tt[i0,i1]))^2 + "
             "mean(x[i0,i1]*sin(2*pi*f*tt[i0,i1]))^2)"]

    def gain(level: str, into: str) -> list[str]:
        return [f"alterparam level_dbm = {level}", "reset",
                f"tran {1 / (session.CENTRE_HZ * POINTS_PER_PERIOD):.6g} {STOP_S:g}",
                "linearize v(src) v(out)",
                "let i1 = length(time) - 2", f"let i0 = i1 - {POINTS_PER_PERIOD * PERIODS} + 1",
                f"let {into} = db(dftamp(v(out), time, {session.CENTRE_HZ:g}, i0, i1)"
                f"/dftamp(v(src), time, {session.CENTRE_HZ:g}, i0, i1))",
                f"set {into} = \"$&{into}\"", "destroy all"]

    # small signal, then the top of the bracket
    low, high = BRACKET_DBM
    lines += gain(f"{SMALL_DBM:g}", "small")
    lines += gain(f"{high:g}", "top")
    lines += ["let change = $top - $small", "set change = \"$&change\"",
              f"set low = {low:g}", f"set high = {high:g}", "set level = $high",
              f"if abs($change) > {STEP_DB:g}"]

    # bisection on the size of the change, either sign
    lines += [f"repeat {BISECTIONS}", "let middle = ($low + $high)/2", "set middle = \"$&middle\""]
    lines += gain("$middle", "probe")
    lines += ["let moved = $probe - $small",
              f"if abs(moved) > {STEP_DB:g}", "set high = $middle", "set level = $middle",
              "set change = \"$&moved\"", "else", "set low = $middle", "end", "end", "end",
              "echo \"compression_db = $change\"", "echo \"compression_dbm = $level\"",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_compression(log: str) -> tuple[float, float]:
    """The change of S21 and its level, each echoed once by the compression deck."""
    values = {}
    for line in log.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in ("compression_db", "compression_dbm"):
            if name.strip() in values:
                raise session.SimulationError(f"{name.strip()} printed twice")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise session.SimulationError(f"{line.strip()!r}: not a number") from None
    if len(values) != 2:
        raise session.SimulationError("the compression search printed no result")
    return values["compression_db"], values["compression_dbm"]


def state_parameters(s: np.ndarray) -> tuple[float, ...]:
    """Loss, phase and both matches of one state at the band's centre, from S (freq, 2, 2)."""
    s11, s21, s22 = s[CENTRE, 0, 0], s[CENTRE, 1, 0], s[CENTRE, 1, 1]
    return (-float(db(s21)), float(np.angle(s21, deg=True)), float(db(s11)), float(np.angle(s11, deg=True)),
            float(db(s22)), float(np.angle(s22, deg=True)))


def model_card(section: Section, states: dict[str, np.ndarray], compression: dict[str, tuple[float, float]]) -> str:
    values = []
    for index, state in enumerate(STATES):
        values += [f"{name.format(index)}={value:.6g}"
                   for name, value in zip(PARAMETERS, state_parameters(states[state]))]
        values += [f"cmp{index}_db={compression[state][0]:.6g}", f"cmp{index}_dbm={compression[state][1]:.6g}"]
    return f".model {section.name}_model rietra_section " + " ".join(values)


def core_inductors() -> list[str]:
    """The core's two port inductors, as spice/rietra_core.spice gives them (rfa to n0, n5 to rfb)."""
    lines = [line.split() for line in (session.ROOT / "spice" / "rietra_core.spice").read_text().splitlines()]
    found = [" ".join(words) for words in lines if len(words) > 4 and words[4] == "inductor2"]
    if [line.split()[1:3] for line in found] != [["rfa", "n0"], ["n5", "rfb"]]:
        raise session.SimulationError("spice/rietra_core.spice: expected inductor2 from rfa to n0 and from n5 to rfb")
    return found


def model_subcircuit(cards: list[str]) -> str:
    """The core as its two port inductors and five model sections in cascade, with its bleed resistors."""
    nodes = [f"n{k}" for k in range(len(SECTIONS) + 1)]
    lines = [*cards, ".subckt rietra_model rfa rfb d0 d1 d2 d3 d4 vss", *core_inductors(),
             f"rbleeda rfa vss {BLEED_OHM:g}", f"rbleedb rfb vss {BLEED_OHM:g}"]
    for index, section in enumerate(SECTIONS):
        lines.append(f"n{section.name} {nodes[index]} {nodes[index + 1]} d{section.bit} vss {section.name}_model")
    return "\n".join(lines + [".ends rietra_model", ""])


def compare_deck(model: str, osdi: Path, supply: float, temperature: float) -> str:
    """The core from the signoff netlist and the model side by side, in all 32 states."""
    lines = ["* rietra model against the core",
             ".control", f"pre_osdi {osdi}", ".endc",
             f".include {session.environment('HEADER')}", f".include {session.environment('NETLIST')}",
             model, f"vdd vdd 0 dc {supply:g}", *driven_pins(),
             "xcore rfa rfb gs0 gp0 gs1 gp1 gs2 gp2 gs3 gp3 gs4 gp4 tl40 tl41 tl42 tl80 tl81 tl82 vdd 0 rietra_core",
             *ports("rfa", "rfb"),
             "vm1 ma 0 dc 0 ac 1 portnum 3 z0 50", "vm2 mb 0 dc 0 ac 1 portnum 4 z0 50",
             "xmodel ma mb d0 d1 d2 d3 d4 0 rietra_model",
             ".control", f"option temp={temperature:g}",
             *session.alter_pins(supply, t4=TRIM_CODE, t8=TRIM_CODE)]
    for code in CODES:
        lines += [*session.alter_pins(supply, code=code), f"sp lin {session.BAND.points} "
                  f"{session.BAND.start_hz:g} {session.BAND.stop_hz:g}",
                  f"wrdata states/c{code:02d}.txt s_2_1 s_4_3"]
    return "\n".join(lines + [".endc", ".end", ""])


def read_pair(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """S21 of the core and of the model on the band's grid."""
    if not path.is_file():
        raise session.SimulationError(f"{path}: ngspice wrote no sweep")
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (session.BAND.points, 6):
        raise session.SimulationError(f"{path}: {data.shape} numbers, expected ({session.BAND.points}, 6)")
    if not np.allclose(data[:, 0], session.BAND.frequencies_hz(), rtol=1e-9, atol=1.0):
        raise session.SimulationError(f"{path}: frequencies are not the band's grid")
    return data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def figures(core: dict[int, np.ndarray], model: dict[int, np.ndarray]) -> dict[str, float]:
    """Largest S21 difference of model against core over states and band, with its phase beside it."""
    if sorted(core) != list(CODES) or sorted(model) != list(CODES):
        raise ValueError("the core and the model must both hold all 32 codes")
    errors = np.array([db(model[code]) - db(core[code]) for code in CODES])
    phases = np.array([phase_error_deg(core[code], model[code]) for code in CODES])
    error, signed = worst(errors)
    phase, phase_signed = worst(phases)
    return {"s21_error_db": error, "s21_error_signed_db": signed,
            "s21_error_code": int(np.unravel_index(np.argmax(np.abs(errors)), errors.shape)[0]),
            "phase_error_deg": phase, "phase_error_signed_deg": phase_signed}


def run(deck: str, log: Path, folder: Path, minutes: float = 8) -> str:
    """An ngspice session that uses the model: a state outside the model stops it with its own message."""
    failure = None
    try:
        text = session.run(deck, log, folder, minutes)
    except session.SimulationError as error:
        failure = error
        text = log.read_text(errors="replace") if log.is_file() else ""
    stops = [line.strip() for line in text.splitlines() if "rietra_section:" in line]
    if stops:
        raise session.SimulationError(f"{stops[0]}; see {log}")
    if failure:
        raise failure
    return text


def compile_model(folder: Path) -> Path:
    osdi = folder / "rietra.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode != 0 or not osdi.is_file():
        raise session.SimulationError(f"openvaf failed on {SOURCE}: {(done.stdout + done.stderr)[-400:]}")
    return osdi


def parameters(folder: Path, supply: float, temperature: float) -> str:
    """Every section alone in both states, in AC and by its level search, as the model's subcircuit."""
    cards = []
    for section in SECTIONS:
        session.run(section_deck(section, supply, temperature), folder / f"{section.name}.log", folder)
        states = {state: session.read_sweep(folder / "sections" / f"{section.name}_{state}.txt") for state in STATES}
        compression = {}
        for state in STATES:
            log = session.run(compression_deck(section, state, supply, temperature),
                              folder / f"{section.name}_{state}_compression.log", folder)
            compression[state] = read_compression(log)
        cards.append(model_card(section, states, compression))
    model = model_subcircuit(cards)
    (folder / "rietra_model.spice").write_text(model)
    return model


def compare(folder: Path, model: str, osdi: Path, supply: float, temperature: float) -> dict[str, float]:
    """Model and core side by side in all 32 states, and their largest difference."""
    run(compare_deck(model, osdi, supply, temperature), folder / "compare.log", folder)
    pairs = {code: read_pair(folder / "states" / f"c{code:02d}.txt") for code in CODES}
    return figures({code: pair[0] for code, pair in pairs.items()}, {code: pair[1] for code, pair in pairs.items()})


def fresh(folder: Path, *names: str) -> None:
    for name in names:
        (folder / name).mkdir(exist_ok=True)
        for old in (folder / name).iterdir():
            old.unlink()


def main(argv: list[str]) -> None:
    folder = session.run_folder()
    supply, temperature = session.corner_supply(), session.corner_temperature()
    try:
        fresh(folder, "sections", "states")
        osdi = compile_model(folder)
        model = parameters(folder, supply, temperature)
        values = compare(folder, model, osdi, supply, temperature)
    except (session.SimulationError, ValueError) as error:
        session.fail(str(error))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)

"""Model bench: each section of the drawn core gives the Verilog-A model its parameters, then model and core in all
32 states, alone and between the macro's DC blocks.

The section runs are cut from the extracted core that the bench is given: each section's devices, its wiring
capacitance, its path resistance and its share of the capacitance on the path nets. Their compression comes from
the transistor core at the macro's pins, section by section at the level each sees there.
"""

from __future__ import annotations

import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import session
from .measure import CODES, db, phase_error_deg, worst
from .transient import WaveformError, read_wrdata, resample

SOURCE = session.ROOT / "va" / "rietra.va"
SCHEMATIC = session.ROOT / "spice" / "rietra_core.spice"
CENTRE = (session.BAND.points - 1) // 2
TRIM_CODE = 4
TRIM_CODES = range(8)
# Both bleed resistors of the core, as the schematic's 10 kohm. The section runs never take them from the
# extraction, so a fault in them is what the model must show.
BLEED_OHM = 10e3
Z0 = 50.0

STATES = ("reference", "attenuation")
PARAMETERS = ("loss{}_db", "phase{}_deg", "s11{}_db", "s11{}_deg", "s22{}_db", "s22{}_deg")

# Compression: the transistor core at the macro's pins, reference state (code 0) and every section attenuating
# (code 31), at a small level and at the levels of the rows. Above about +16 dBm the kit's isolbox diodes stop
# ngspice. The gain is read over the last 8 periods of 48 ns, as the p1db bench reads it; the floating gates
# and wells are still pumping then, so the fit is to less than the transistors' steady compression.
SMALL_DBM = -10.0
FIT_DBM = 15.0
CHECK_DBM = 10.0
COMPRESSION_RUNS = {0: (SMALL_DBM, CHECK_DBM, FIT_DBM), 31: (SMALL_DBM, CHECK_DBM, FIT_DBM)}
CODE_OF_STATE = {"reference": 0, "attenuation": 31}
# Runs of the model at the fitting level that scale the sections' changes onto the transistors' own
FIT_RUNS = 2
POINTS_PER_PERIOD = 50
PERIODS = 8
STOP_S = 48e-9


class AttributionError(ValueError):
    """The extracted core can't be cut into its sections."""


# The core's chain, from its schematic

@dataclass(frozen=True)
class Stage:
    """One instance on the core's RF path, between two path nets."""
    name: str
    cell: str
    first: str
    second: str
    bit: int | None = None
    trim: str | None = None

    @property
    def section(self) -> bool:
        return self.bit is not None

    @property
    def card(self) -> str:
        return f"{self.cell}_model"


def subckt_lines(text: str, name: str) -> tuple[list[str], list[str]]:
    """The ports and the lines (lower case, continuations joined) of one subcircuit of a netlist."""
    lines: list[str] = []
    for raw in text.lower().splitlines():
        raw = raw.split(";")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise AttributionError(f"{len(starts)} definitions of {name}, expected one")
    ends = [k for k in range(starts[0] + 1, len(lines)) if lines[k].split()[0] == ".ends"]
    if not ends:
        raise AttributionError(f"{name} has no .ends")
    ports = [word for word in lines[starts[0]].split()[2:] if "=" not in word]
    return ports, lines[starts[0] + 1:ends[0]]


def instance_nodes(words: list[str]) -> tuple[list[str], str]:
    """Nodes and subcircuit of an x line: the last word before the first parameter names the subcircuit."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise AttributionError(f"cannot read the instance {' '.join(words)!r}")
    return plain[:-1], plain[-1]


def core_chain(text: str) -> tuple[Stage, ...]:
    """The stages of rietra_core from rfa to rfb: port inductors and sections, with their bits and trims."""
    _, lines = subckt_lines(text, "rietra_core")
    stages = {}
    for line in lines:
        words = line.split()
        if not words[0].startswith("x"):
            continue
        nodes, cell = instance_nodes(words)
        if cell != "inductor2" and not cell.startswith("rietra_a"):
            continue
        bits = {int(found.group(1)) for node in nodes if (found := re.fullmatch(r"gs(\d)", node))}
        trims = {found.group(1) for node in nodes if (found := re.fullmatch(r"tl(\d)0", node))}
        if cell.startswith("rietra_a") and len(bits) != 1:
            raise AttributionError(f"{words[0]}: no single gate line gs<bit>")
        stages[nodes[0]] = Stage(words[0], cell, nodes[0], nodes[1], bits.pop() if bits else None,
                                 f"t{trims.pop()}" if trims else None)
    chain, net = [], "rfa"
    while net != "rfb":
        if net not in stages or len(chain) > len(stages):
            raise AttributionError(f"the core's path breaks at {net}")
        chain.append(stages[net])
        net = stages[net].second
    if len(chain) != len(stages):
        raise AttributionError("a stage of the core lies off the path from rfa to rfb")
    return tuple(chain)


def chain_path(chain: tuple[Stage, ...]) -> list[str]:
    """The path nets from rfa to rfb."""
    return [chain[0].first] + [stage.second for stage in chain]


CHAIN = core_chain(SCHEMATIC.read_text())
SECTIONS = tuple(stage for stage in CHAIN if stage.section)
PATH = tuple(chain_path(CHAIN))


# Attribution of the extracted core to its stages

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}


def spice_number(text: str) -> float:
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not found:
        raise AttributionError(f"{text!r} is not a number")
    return float(found.group(1)) * SCALE.get(found.group(2) or "", 1.0)


@dataclass
class Cut:
    """One stage's part of the extracted core."""
    stage: Stage
    lines: list[str] = field(default_factory=list)
    nodesets: list[str] = field(default_factory=list)
    wiring_f: float = 0.0
    path_ohm: float = 0.0


@dataclass
class Attribution:
    ports: list[str]
    cuts: dict[str, Cut]
    dropped: list[str]
    moved_f: float
    fixed_f: float


def attribute(text: str, chain: tuple[Stage, ...] = CHAIN) -> Attribution:
    """Cut the extracted rietra_core of a netlist into its stages.

    A net belongs to a stage when its name starts with the stage's instance and '_', or when a path resistor of
    that stage (Rpath_<instance>_<suffix>) reaches it. A device belongs to the stage whose nets it reaches. The
    bleed resistors on rfa and rfb belong to no stage and are left out. Capacitance on a path net to a fixed net
    is shared equally between the stages on either side of it, and capacitance between the nets of two stages
    that no one run holds is split in halves, each from its own net to its stage's path net nearest the other.
    """
    path = chain_path(chain)
    ports, lines = subckt_lines(text, "rietra_core")
    fixed = set(ports) - set(path)
    missing = [net for net in (path[0], path[-1]) if net not in ports]
    if missing:
        raise AttributionError(f"rietra_core has no port {', '.join(missing)}")
    names = [stage.name for stage in chain]
    cuts = {stage.name: Cut(stage) for stage in chain}
    owner: dict[str, str] = {}

    def prefix_owner(net: str) -> str | None:
        found = [name for name in names if net.startswith(name + "_")]
        return max(found, key=len) if found else None

    def claim(net: str, name: str) -> None:
        other = owner.get(net) or prefix_owner(net)
        if other and other != name:
            raise AttributionError(f"net {net} belongs to both {other} and {name}")
        owner[net] = name

    # path resistors first, since they name the nets that their stage's devices moved onto
    elements, nodesets = [], []
    for line in lines:
        words = line.split()
        if words[0] == ".nodeset":
            nodesets += re.findall(r"v\(\s*([^)\s]+)\s*\)\s*=\s*([^\s]+)", line)
            continue
        if words[0].startswith("."):
            raise AttributionError(f"cannot read {line!r} in rietra_core")
        elements.append(words)
    for words in elements:
        if not words[0].startswith("rpath_"):
            continue
        found = [name for name in names if words[0].startswith(f"rpath_{name}_")]
        if not found or len(words) < 4:
            raise AttributionError(f"{words[0]}: a path resistor names no stage of the core ({', '.join(names)})")
        name = max(found, key=len)
        stage = cuts[name].stage
        value = spice_number(words[3])
        if value <= 0:
            raise AttributionError(f"{words[0]}: {words[3]} is not a resistance")
        for net in words[1:3]:
            if net in path and net not in (stage.first, stage.second):
                raise AttributionError(f"{words[0]} reaches {net}, outside {name}")
            if net in fixed:
                raise AttributionError(f"{words[0]} reaches the fixed net {net}")
            if net not in path:
                claim(net, name)
        cuts[name].path_ohm += value

    def net_owner(net: str) -> str | None:
        return owner.get(net) or prefix_owner(net)

    index = {name: k for k, name in enumerate(names)}

    def position(net: str) -> float:
        """Where a net lies along the path: path nets at whole numbers, a stage's own nets between its two."""
        if net in path:
            return float(path.index(net))
        return index[net_owner(net)] + 0.5

    def near_end(name: str, toward: float) -> str:
        stage = cuts[name].stage
        return stage.first if toward < index[name] + 0.5 else stage.second

    moved = fixed_only = 0.0
    dropped = []
    for words in elements:
        letter = words[0][0]
        if letter == "x":
            nodes, cell = instance_nodes(words)
        elif letter in "rcl":
            nodes, cell = words[1:3], ""
        else:
            raise AttributionError(f"cannot attribute the element {words[0]} (only x, r, c and l lines)")
        unknown = [net for net in nodes if net not in path and net not in fixed and not net_owner(net)]
        if unknown:
            raise AttributionError(f"{words[0]}: net {unknown[0]} belongs to no stage of the core")
        owners = {net_owner(net) for net in nodes if net not in path and net not in fixed}
        on_path = sorted({path.index(net) for net in nodes if net in path})
        line = " ".join(words)
        if words[0].startswith("rpath_"):
            name = max((n for n in names if words[0].startswith(f"rpath_{n}_")), key=len)
            cuts[name].lines.append(line)
            continue
        if letter == "c":
            value = spice_number(words[3])
            a, b = nodes
            if a in fixed and b in fixed:
                fixed_only += value
                continue
            holders = [name for name in names if all(
                net in fixed or net_owner(net) == name or net in (cuts[name].stage.first, cuts[name].stage.second)
                for net in (a, b))]
            if holders:
                share = value / len(holders)
                for k, name in enumerate(holders):
                    suffix = f"_{k}" if len(holders) > 1 else ""
                    cuts[name].lines.append(f"{words[0]}{suffix} {a} {b} {share:.6g}")
                    cuts[name].wiring_f += share
                continue
            # coupling between stages that no one run holds
            moved += value
            for net, other in ((a, b), (b, a)):
                if net in fixed:
                    continue
                name = net_owner(net)
                if name is None:
                    toward = position(other)
                    first = path.index(net)
                    name = names[first - 1] if toward < first or first == len(names) else names[first]
                far = other if other in fixed else near_end(name, position(other))
                cuts[name].lines.append(f"{words[0]}_{'a' if net == a else 'b'} {net} {far} {value / 2:.6g}")
                cuts[name].wiring_f += value / 2
            continue
        if len(owners) > 1:
            raise AttributionError(f"{words[0]} reaches {' and '.join(sorted(owners))}")
        if owners:
            name = owners.pop()
            stage = cuts[name].stage
            outside = [path[k] for k in on_path if path[k] not in (stage.first, stage.second)]
            if outside:
                raise AttributionError(f"{words[0]} of {name} reaches {outside[0]}, outside {name}")
            cuts[name].lines.append(line)
            continue
        if cell == "inductor2" and len(on_path) == 2 and on_path[1] == on_path[0] + 1:
            cuts[names[on_path[0]]].lines.append(line)
            continue
        if words[0] in cuts and cell == cuts[words[0]].stage.cell:
            # a schematic netlist, where the stage is still its own instance
            cuts[words[0]].lines.append(line)
            continue
        if on_path in ([0], [len(path) - 1]):
            # the bleed resistors at the core's ports
            dropped.append(words[0])
            continue
        raise AttributionError(f"{words[0]}: cannot attribute a device on {', '.join(nodes)}")

    for net, value in nodesets:
        name = net_owner(net)
        if name:
            cuts[name].nodesets.append(f".nodeset v({net})={value}")
    for name, cut in cuts.items():
        if not any(not line.startswith(("c", "rpath_")) for line in cut.lines):
            raise AttributionError(f"no device of {name} in the extracted core")
    return Attribution(ports, cuts, dropped, moved, fixed_only)


def cut_subckt(cut: Cut, ports: list[str]) -> str:
    """A stage's cut as a subcircuit between its two path nets, with the core's fixed nets as further ports."""
    stage = cut.stage
    fixed = [port for port in ports if port not in (PATH[0], PATH[-1])]
    return "\n".join([f"* {stage.name} of the extracted core: {len(cut.lines)} elements, "
                      f"{cut.wiring_f * 1e15:.1f} fF of wiring, {cut.path_ohm:.3f} ohm of path",
                      f".subckt cut_{stage.name} {stage.first} {stage.second} {' '.join(fixed)}",
                      *cut.nodesets, *cut.lines, f".ends cut_{stage.name}", ""])


# Section runs

def driven_pins() -> list[str]:
    """Control pins, and the driver block that turns them into gate lines."""
    return [session.static_pins(),
            "xdrv d0 d1 d2 d3 d4 t40 t41 t42 t80 t81 t82 0 gs0 gp0 gs1 gp1 gs2 gp2 gs3 gp3 gs4 gp4 "
            "tl40 tl41 tl42 tl80 tl81 tl82 vdd 0 rietra_drv"]


def ports(first: str, second: str, number: int = 1) -> list[str]:
    return [f"vp{number} {first} 0 dc 0 ac 1 portnum {number} z0 {Z0:g}",
            f"vp{number + 1} {second} 0 dc 0 ac 1 portnum {number + 1} z0 {Z0:g}"]


def fixed_nets(core_ports: list[str]) -> str:
    """The core's fixed nets as the driven deck names them, with vss on ground."""
    return " ".join("0" if port == "vss" else port for port in core_ports if port not in (PATH[0], PATH[-1]))


def trims_of(stage: Stage) -> range:
    return TRIM_CODES if stage.trim else range(1)


def section_deck(stage: Stage, cut_file: Path, core_ports: list[str], supply: float, temperature: float) -> str:
    """One section cut from the extracted core between 50 ohm ports, in both states at each trim code."""
    lines = [f"* rietra model: {stage.name} cut from the extracted core",
             f".include {session.environment('HEADER')}", f".include {session.environment('NETLIST')}",
             f".include {cut_file}", f"vdd vdd 0 dc {supply:g}", *driven_pins(), *ports("in", "out"),
             f"xsection in out {fixed_nets(core_ports)} cut_{stage.name}",
             ".control", f"option temp={temperature:g}"]
    for trim in trims_of(stage):
        lines += session.alter_pins(supply, t4=trim if stage.trim else TRIM_CODE, t8=trim if stage.trim else TRIM_CODE)
        for state, code in zip(STATES, (0, 1 << stage.bit)):
            lines += [*session.alter_pins(supply, code=code), *session.sweep("sections", sweep_name(stage, state, trim))]
    return "\n".join(lines + [".endc", ".end", ""])


def sweep_name(stage: Stage, state: str, trim: int) -> str:
    return f"{stage.name}_{state}_t{trim}"


def state_parameters(s: np.ndarray) -> tuple[float, ...]:
    """Loss, phase and both matches of one state at the band's centre, from S (freq, 2, 2)."""
    s11, s21, s22 = s[CENTRE, 0, 0], s[CENTRE, 1, 0], s[CENTRE, 1, 1]
    return (-float(db(s21)), float(np.angle(s21, deg=True)), float(db(s11)), float(np.angle(s11, deg=True)),
            float(db(s22)), float(np.angle(s22, deg=True)))


def model_card(stage: Stage, sweeps: dict[tuple[str, int], np.ndarray],
               compression: dict[str, tuple[float, float, float]], vth: float) -> str:
    """The section's .model card: both states at each of its trim codes, and its compression."""
    values = [f"vth={vth:.6g}"]
    for index, state in enumerate(STATES):
        for trim in trims_of(stage):
            values += [f"{name.format(index)}_t{trim}={value:.6g}"
                       for name, value in zip(PARAMETERS, state_parameters(sweeps[state, trim]))]
        change, level, exponent = compression[state]
        values += [f"cmp{index}_db={change:.6g}", f"cmp{index}_dbm={level:.6g}", f"cmp{index}_exp={exponent:.6g}"]
    lines, line = [], f".model {stage.card} rietra_section"
    for value in values:
        if len(line) + len(value) > 110:
            lines.append(line)
            line = "+"
        line += " " + value
    return "\n".join(lines + [line])


def model_subcircuit(cards: list[str], attribution: Attribution) -> str:
    """The core as its port inductors and five model sections in cascade, with its bleed resistors."""
    lines = [*cards, ".subckt rietra_model_core rfa rfb d0 d1 d2 d3 d4 t40 t41 t42 t80 t81 t82 vss",
             f"rbleeda {PATH[0]} vss {BLEED_OHM:g}", f"rbleedb {PATH[-1]} vss {BLEED_OHM:g}"]
    fixed = set(attribution.ports) - set(PATH)
    for stage in CHAIN:
        if stage.section:
            trim = " ".join(f"{stage.trim}{bit}" for bit in range(3)) if stage.trim else "vss vss vss"
            lines.append(f"n{stage.name} {stage.first} {stage.second} d{stage.bit} {trim} vss {stage.card}")
            continue
        # a port inductor with its own wiring, and every fixed net on vss
        cut = attribution.cuts[stage.name]
        lines.append(f"* {stage.name}: {cut.wiring_f * 1e15:.1f} fF of wiring, {cut.path_ohm:.3f} ohm of path")
        for line in cut.lines:
            words = line.split()
            count = len(instance_nodes(words)[0]) if words[0].startswith("x") else 2
            words[1:1 + count] = ["vss" if net in fixed else net for net in words[1:1 + count]]
            lines.append(" ".join(words))
    return "\n".join(lines + [".ends rietra_model_core", ""])


# Compression of the sections as they sit in the transistor core

def transistor_compression_deck(supply: float, temperature: float) -> str:
    """The macro of the transistor core, fed through 50 ohm, at each code and level of COMPRESSION_RUNS."""
    probes = " ".join(probe(net) for net in PATH)
    lines = ["* rietra model: compression of the sections in the core",
             f".include {session.environment('HEADER')}", f".include {session.environment('NETLIST')}",
             f".include {session.ROOT / 'spice' / 'rietra.spice'}",
             f"vdd vdd 0 dc {supply:g}", session.static_pins(),
             f"vsrc src 0 dc 0 sin(0 {source_peak(SMALL_DBM):.6g} {session.CENTRE_HZ:g})",
             "rsrc src rfi 50", "rload rfo 0 50",
             "xdut rfi rfo d0 d1 d2 d3 d4 t40 t41 t42 t80 t81 t82 0 vdd 0 rietra",
             ".control", f"option temp={temperature:g}", "set wr_singlescale", "set wr_vecnames",
             f"save v(src) v(rfo) {probes}", *session.alter_pins(supply, t4=TRIM_CODE, t8=TRIM_CODE)]
    for code, levels in COMPRESSION_RUNS.items():
        lines += session.alter_pins(supply, code=code)
        for level in levels:
            lines += [f"alter @vsrc[sin] = [ 0 {source_peak(level):.6g} {session.CENTRE_HZ:g} ]",
                      f"tran {1 / (session.CENTRE_HZ * POINTS_PER_PERIOD):.6g} {STOP_S:g}",
                      f"wrdata tones/{tone_name(code, level)}.txt v(src) v(rfo) {probes}", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def probe(net: str) -> str:
    """A path net of the macro's core: its ports are the macro's own nets."""
    return f"v(xdut.{net})" if net in (PATH[0], PATH[-1]) else f"v(xdut.xcore.{net})"


def source_peak(level_dbm: float) -> float:
    """Peak of the open-circuit source that gives an available power into 50 ohm."""
    return 2 * np.sqrt(2 * Z0 * 1e-3 * 10 ** (level_dbm / 10))


def tone_name(code: int, level: float) -> str:
    return f"c{code:02d}_{level:+g}"


def carrier_amplitudes(path: Path, names: list[str]) -> dict[str, float]:
    """Peak amplitude at 2.45 GHz of each vector over the last PERIODS periods of the run."""
    try:
        columns = read_wrdata(path, names)
    except WaveformError as error:
        raise session.SimulationError(str(error)) from None
    stop = columns["time"][-1]
    if stop < STOP_S * (1 - 1e-6):
        raise session.SimulationError(f"{path}: ends at {stop:g} s, before {STOP_S:g} s")
    start = stop - PERIODS / session.CENTRE_HZ
    points = PERIODS * POINTS_PER_PERIOD
    turn = np.exp(-2j * np.pi * np.arange(points) / POINTS_PER_PERIOD)
    return {name: float(2 * abs(np.mean(resample(columns["time"], columns[name], start, stop, points) * turn)))
            for name in names}


def in_core(amplitudes: dict[tuple[int, float], dict[str, float]]) -> dict[str, float]:
    """Each section's change of gain in the core, and the peak at its input, from the carrier at every node.

    The change of the macro's gain is the sum of the changes of the ratio of the carrier at each path net to the
    one before it, so each section's share is the change of its own ratio between the small level and the level.
    """
    values = {}
    for code, levels in COMPRESSION_RUNS.items():
        small = amplitudes[code, SMALL_DBM]
        for level in levels[1:]:
            big = amplitudes[code, level]
            gain = db(big["v(rfo)"] / big["v(src)"]) - db(small["v(rfo)"] / small["v(src)"])
            values[f"transistors_c{code:02d}_{tag(level)}_db"] = float(-gain)
            for stage in SECTIONS:
                first, second = probe(stage.first), probe(stage.second)
                change = db(big[second] / big[first]) - db(small[second] / small[first])
                values[f"{stage.name}_c{code:02d}_{tag(level)}_db"] = float(change)
                values[f"{stage.name}_c{code:02d}_{tag(level)}_peak_v"] = big[first]
    return values


def tag(level: float) -> str:
    return f"{'m' if level < 0 else 'p'}{abs(level):g}"


def law_exponent(core: dict[str, float], code: int) -> float:
    """The exponent e of the compression law g V |V|^e, from the transistors' compression at both levels.

    The change of gain grows as the power to e/2, so e is twice the slope of log change against log power; it
    is held between the cubic (2) and 8, and a run that does not compress at both levels takes the cubic.
    """
    low = core[f"transistors_c{code:02d}_{tag(CHECK_DBM)}_db"]
    high = core[f"transistors_c{code:02d}_{tag(FIT_DBM)}_db"]
    if low <= 0 or high <= low:
        return 2.0
    return float(np.clip(2 * np.log10(high / low) / ((FIT_DBM - CHECK_DBM) / 10), 2.0, 8.0))


def compression_parameters(stage: Stage, state: str, s11: complex, core: dict[str, float],
                           scale: float = 1.0) -> tuple[float, float, float]:
    """Change of S21, the available power into the section alone that gives the peak it sees in the core, and
    the law's exponent, for one state of one section.

    A section alone between z0 ports at an available power P has a peak of sqrt(2 z0 P) |1 + S11| at its input.
    The change of the carrier's ratio across a section in the core also holds the change of its neighbours'
    impedance, so the changes are scaled together onto the transistors' own change at the macro's pins.
    """
    code = CODE_OF_STATE[state]
    change = core[f"{stage.name}_c{code:02d}_{tag(FIT_DBM)}_db"] * scale
    peak = core[f"{stage.name}_c{code:02d}_{tag(FIT_DBM)}_peak_v"]
    power = peak ** 2 / (2 * Z0 * abs(1 + s11) ** 2)
    return change, float(10 * np.log10(power / 1e-3)), law_exponent(core, code)


# Model against core

def compare_deck(model: str, osdi: Path, supply: float, temperature: float) -> str:
    """The core from the signoff netlist (ports 1 and 2) and the model (ports 3 and 4) side by side in all 32
    states, and one of the macro's DC blocks alone (port 5 on its outer side, port 6 on the core's)."""
    core = "gs0 gp0 gs1 gp1 gs2 gp2 gs3 gp3 gs4 gp4 tl40 tl41 tl42 tl80 tl81 tl82 vdd 0 rietra_core"
    lines = ["* rietra model against the core",
             ".control", f"pre_osdi {osdi}", ".endc",
             f".include {session.environment('HEADER')}", f".include {session.environment('NETLIST')}",
             model, f"vdd vdd 0 dc {supply:g}", *driven_pins(),
             f"xcore rfa rfb {core}", *ports("rfa", "rfb", 1),
             "xmodel ma mb d0 d1 d2 d3 d4 t40 t41 t42 t80 t81 t82 0 rietra_model_core", *ports("ma", "mb", 3),
             "xdcblk da db 0 rietra_dcblk", *ports("da", "db", 5),
             # A 1 Tohm shunt on every node, so that the operating points converge at slow_cold. With GS low and
             # a bit out, both NMOS of the glitch-safe delay's first NAND are off, and at ss, -40 C only their
             # leakage sets the node between them: without the shunt the drivers' gmin stepping fails in some
             # states beside the core's isolboxes. The shunt moves S21 by less than 1e-6 dB.
             ".control", f"option rshunt={SHUNT_OHM:g}", f"option temp={temperature:g}",
             *session.alter_pins(supply, t4=TRIM_CODE, t8=TRIM_CODE)]
    sweep = f"sp lin {session.BAND.points} {session.BAND.start_hz:g} {session.BAND.stop_hz:g}"
    for code in CODES:
        lines += [*session.alter_pins(supply, code=code), sweep,
                  f"wrdata states/c{code:02d}.txt {' '.join(COMPARED)}"]
    lines += [f"wrdata states/dcblk.txt {' '.join(DC_BLOCK)}"]
    # the trimmed states at every other trim code of both trimmed sections
    for trim in TRIM_CODES:
        if trim == TRIM_CODE:
            continue
        lines += session.alter_pins(supply, t4=trim, t8=trim)
        for code in TRIMMED_CODES:
            lines += [*session.alter_pins(supply, code=code), sweep,
                      f"wrdata states/c{code:02d}_t{trim}.txt {' '.join(COMPARED)}"]
    return "\n".join(lines + [".endc", ".end", ""])


# A4 alone, A8 alone and both, the states that the trim pins move
TRIMMED_CODES = (8, 16, 24)
SHUNT_OHM = 1e12

# S of the core (ports 1, 2) and of the model (ports 3, 4), each as S11, S21, S12, S22; and of the DC block
COMPARED = ("s_1_1", "s_2_1", "s_1_2", "s_2_2", "s_3_3", "s_4_3", "s_3_4", "s_4_4")
DC_BLOCK = ("s_5_5", "s_6_5", "s_5_6", "s_6_6")


def read_columns(path: Path, names: tuple[str, ...]) -> list[np.ndarray]:
    """S (freq, 2, 2) for each group of four columns of a wrdata file on the band's grid."""
    if not path.is_file():
        raise session.SimulationError(f"{path}: ngspice wrote no sweep")
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (session.BAND.points, 3 * len(names)):
        raise session.SimulationError(f"{path}: {data.shape} numbers, expected "
                                      f"({session.BAND.points}, {3 * len(names)})")
    for k in range(len(names)):
        if not np.allclose(data[:, 3 * k], session.BAND.frequencies_hz(), rtol=1e-9, atol=1.0):
            raise session.SimulationError(f"{path}: frequencies are not the band's grid")
    values = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(len(names))]
    return [np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)
            for s11, s21, s12, s22 in zip(*[iter(values)] * 4)]


def cascade(first: np.ndarray, second: np.ndarray) -> np.ndarray:
    """S (freq, 2, 2) of two two-ports in cascade, port 2 of the first on port 1 of the second."""
    loop = 1 - first[:, 1, 1] * second[:, 0, 0]
    s11 = first[:, 0, 0] + first[:, 0, 1] * second[:, 0, 0] * first[:, 1, 0] / loop
    s12 = first[:, 0, 1] * second[:, 0, 1] / loop
    s21 = first[:, 1, 0] * second[:, 1, 0] / loop
    s22 = second[:, 1, 1] + second[:, 1, 0] * first[:, 1, 1] * second[:, 0, 1] / loop
    return np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)


def at_pins(core: np.ndarray, block: np.ndarray) -> np.ndarray:
    """A core between the macro's two DC blocks: the block at RFO is turned round, its outer side at RFO."""
    return cascade(cascade(block, core), block[:, ::-1, ::-1])


def figures(core: dict[int, np.ndarray], model: dict[int, np.ndarray], view: str = "") -> dict[str, float]:
    """Largest S21 difference of model against core over states and band, and the largest phase difference."""
    if sorted(core) != list(CODES) or sorted(model) != list(CODES):
        raise ValueError("the core and the model must both hold all 32 codes")
    errors = np.array([db(model[code]) - db(core[code]) for code in CODES])
    phases = np.array([phase_error_deg(core[code], model[code]) for code in CODES])
    error, signed = worst(errors)
    phase, phase_signed = worst(phases)
    view = f"_{view}" if view else ""
    return {f"s21_error{view}_db": error, f"s21_error{view}_signed_db": signed,
            f"s21_error{view}_code": int(np.unravel_index(np.argmax(np.abs(errors)), errors.shape)[0]),
            f"phase_error{view}_deg": phase, f"phase_error{view}_signed_deg": phase_signed,
            f"phase_error{view}_code": int(np.unravel_index(np.argmax(np.abs(phases)), phases.shape)[0])}


def both_figures(core: dict[int, np.ndarray], model: dict[int, np.ndarray], block: np.ndarray) -> dict[str, float]:
    """The worse of the core alone and at the macro's pins, with both beside it, and the match at the pins."""
    core_pins = {code: at_pins(s, block) for code, s in core.items()}
    model_pins = {code: at_pins(s, block) for code, s in model.items()}
    alone = figures({c: s[:, 1, 0] for c, s in core.items()}, {c: s[:, 1, 0] for c, s in model.items()}, "core")
    pins = figures({c: s[:, 1, 0] for c, s in core_pins.items()}, {c: s[:, 1, 0] for c, s in model_pins.items()},
                   "pins")
    values = alone | pins
    for name, unit in (("s21_error", "db"), ("phase_error", "deg")):
        view = "core" if alone[f"{name}_core_{unit}"] >= pins[f"{name}_pins_{unit}"] else "pins"
        values[f"{name}_{unit}"] = values[f"{name}_{view}_{unit}"]
        values[f"{name}_signed_{unit}"] = values[f"{name}_{view}_signed_{unit}"]
        values[f"{name}_code"] = values[f"{name}_{view}_code"]
    values["il_ref_core_db"] = float(-db(core_pins[0][CENTRE, 1, 0]))
    values["il_ref_model_db"] = float(-db(model_pins[0][CENTRE, 1, 0]))
    for port, name in ((0, "in"), (1, "out")):
        values[f"rl_{name}_core_db"] = float(min(-db(s[:, port, port]).min() for s in core_pins.values()))
        values[f"rl_{name}_model_db"] = float(min(-db(s[:, port, port]).min() for s in model_pins.values()))
    return values


# Runs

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


def netlist_attribution() -> Attribution:
    try:
        return attribute(Path(session.environment("NETLIST")).read_text())
    except AttributionError as error:
        raise session.SimulationError(f"{session.environment('NETLIST')}: {error}") from None


def parameters(folder: Path, osdi: Path, supply: float, temperature: float) -> tuple[str, dict[str, float]]:
    """Every section cut from the extracted core, in AC at each trim code and in the transistor core at high
    level, as the model's subcircuit; with the figures of the attribution and the transistors' compression."""
    attribution = netlist_attribution()
    values = {"devices_left_out": float(len(attribution.dropped)), "coupling_moved_ff": attribution.moved_f * 1e15,
              "fixed_wiring_left_out_ff": attribution.fixed_f * 1e15}
    for name, cut in attribution.cuts.items():
        values[f"wiring_{name}_ff"] = cut.wiring_f * 1e15
        values[f"path_{name}_ohm"] = cut.path_ohm
    for name in attribution.dropped:
        print(f"left out of the section runs: {name}")

    # the transistors' core at high level, section by section
    run(transistor_compression_deck(supply, temperature), folder / "compression.log", folder)
    names = ["v(src)", "v(rfo)", *(probe(net) for net in PATH)]
    amplitudes = {(code, level): carrier_amplitudes(folder / "tones" / f"{tone_name(code, level)}.txt", names)
                  for code, levels in COMPRESSION_RUNS.items() for level in levels}
    core = in_core(amplitudes)
    values |= {name: value for name, value in core.items() if not name.endswith("_peak_v")}
    values |= {f"law_exponent_c{code:02d}": law_exponent(core, code) for code in COMPRESSION_RUNS}

    sweeps = {}
    for stage in SECTIONS:
        cut_file = folder / "sections" / f"cut_{stage.name}.spice"
        cut_file.write_text(cut_subckt(attribution.cuts[stage.name], attribution.ports))
        session.run(section_deck(stage, cut_file, attribution.ports, supply, temperature),
                    folder / f"{stage.name}.log", folder)
        sweeps[stage.name] = {(state, trim): session.read_sweep(
            folder / "sections" / f"{sweep_name(stage, state, trim)}.txt") for state in STATES for trim in trims_of(stage)}

    def subcircuit(scales: dict[str, float]) -> str:
        cards = []
        for stage in SECTIONS:
            own = sweeps[stage.name]
            compression = {state: compression_parameters(stage, state, own[state, TRIM_CODE if stage.trim else 0][
                CENTRE, 0, 0], core, scales[state]) for state in STATES}
            cards.append(model_card(stage, own, compression, supply / 2))
        return model_subcircuit(cards, attribution)

    # scale each state's changes so that the model's compression at the fitting level is the transistors'
    scales = {state: 1.0 for state in STATES}
    for attempt in range(FIT_RUNS):
        drops = model_compression(folder, subcircuit(scales), osdi, supply, (FIT_DBM,))
        for state, code in CODE_OF_STATE.items():
            wanted, got = core[f"transistors_c{code:02d}_{tag(FIT_DBM)}_db"], drops[f"model_c{code:02d}_{tag(FIT_DBM)}_db"]
            if wanted * got > 0:
                scales[state] *= wanted / got
    values |= {f"compression_scale_{state}": scale for state, scale in scales.items()}
    model = subcircuit(scales)
    (folder / "rietra_model.spice").write_text(model)
    return model, values


def compare(folder: Path, model: str, osdi: Path, supply: float, temperature: float) -> dict[str, float]:
    """Model and core side by side in all 32 states, alone and at the macro's pins, and their differences."""
    run(compare_deck(model, osdi, supply, temperature), folder / "compare.log", folder)
    pairs = {code: read_columns(folder / "states" / f"c{code:02d}.txt", COMPARED) for code in CODES}
    block, = read_columns(folder / "states" / "dcblk.txt", DC_BLOCK)
    values = both_figures({code: pair[0] for code, pair in pairs.items()},
                          {code: pair[1] for code, pair in pairs.items()}, block)
    # every trim code, alone: the model's trim pins against the core's
    errors = []
    for trim in TRIM_CODES:
        for code in TRIMMED_CODES:
            core, model_s = (pairs[code] if trim == TRIM_CODE else
                             read_columns(folder / "states" / f"c{code:02d}_t{trim}.txt", COMPARED))
            errors.append(db(model_s[:, 1, 0]) - db(core[:, 1, 0]))
    values["s21_error_trims_db"], values["s21_error_trims_signed_db"] = worst(errors)
    return values


def model_compression_deck(model: str, osdi: Path, supply: float, levels: tuple[float, ...]) -> str:
    """The model between the macro's DC blocks, at the codes of the transistor run, small and at each level."""
    lines = ["* rietra model: compression of the model", ".control", f"pre_osdi {osdi}", ".endc",
             f".include {session.environment('HEADER')}", f".include {session.environment('NETLIST')}", model,
             session.static_pins(),
             f"vsrc src 0 dc 0 sin(0 {source_peak(SMALL_DBM):.6g} {session.CENTRE_HZ:g})",
             "rsrc src rfi 50", "xdcin rfi rfa 0 rietra_dcblk",
             "xmodel rfa rfb d0 d1 d2 d3 d4 t40 t41 t42 t80 t81 t82 0 rietra_model_core",
             "xdcout rfo rfb 0 rietra_dcblk", "rload rfo 0 50",
             ".control", "set wr_singlescale", "set wr_vecnames", "save v(src) v(rfo)",
             *session.alter_pins(supply, t4=TRIM_CODE, t8=TRIM_CODE)]
    for code in COMPRESSION_RUNS:
        lines += session.alter_pins(supply, code=code)
        for level in (SMALL_DBM, *levels):
            lines += [f"alter @vsrc[sin] = [ 0 {source_peak(level):.6g} {session.CENTRE_HZ:g} ]",
                      f"tran {1 / (session.CENTRE_HZ * POINTS_PER_PERIOD):.6g} {STOP_S:g} 0 "
                      f"{1 / (session.CENTRE_HZ * POINTS_PER_PERIOD):.6g}",
                      f"wrdata tones/model_{tone_name(code, level)}.txt v(src) v(rfo)", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def model_compression(folder: Path, model: str, osdi: Path, supply: float,
                      levels: tuple[float, ...] = (CHECK_DBM, FIT_DBM)) -> dict[str, float]:
    """The model's compression at the transistor run's codes and the levels given."""
    run(model_compression_deck(model, osdi, supply, levels), folder / "model_compression.log", folder)
    values = {}
    for code in COMPRESSION_RUNS:
        small = carrier_amplitudes(folder / "tones" / f"model_{tone_name(code, SMALL_DBM)}.txt", ["v(src)", "v(rfo)"])
        for level in levels:
            big = carrier_amplitudes(folder / "tones" / f"model_{tone_name(code, level)}.txt", ["v(src)", "v(rfo)"])
            values[f"model_c{code:02d}_{tag(level)}_db"] = float(db(small["v(rfo)"] / small["v(src)"])
                                                                  - db(big["v(rfo)"] / big["v(src)"]))
    return values


def compression_error(values: dict[str, float]) -> dict[str, float]:
    """The largest difference of the model's compression in the reference state from the transistors'."""
    differences = [values[f"model_c00_{tag(level)}_db"] - values[f"transistors_c00_{tag(level)}_db"]
                   for level in (CHECK_DBM, FIT_DBM)]
    error, signed = worst(differences)
    return {"compression_error_db": error, "compression_error_signed_db": signed}


def fresh(folder: Path, *names: str) -> None:
    for name in names:
        (folder / name).mkdir(exist_ok=True)
        for old in (folder / name).iterdir():
            old.unlink()


def main(argv: list[str]) -> None:
    folder = session.run_folder()
    supply, temperature = session.corner_supply(), session.corner_temperature()
    try:
        fresh(folder, "sections", "states", "tones")
        osdi = compile_model(folder)
        model, values = parameters(folder, osdi, supply, temperature)
        values |= compare(folder, model, osdi, supply, temperature)
        values |= model_compression(folder, model, osdi, supply)
        values |= compression_error(values)
    except (session.SimulationError, ValueError) as error:
        session.fail(str(error))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)

"""Linear balance of a section: its step's derivatives to the log of on-resistance and of rppd sheet
resistance, from the sizes in its netlist, at typical.

    python3 -m rietra.balance [SPICE_FOLDER]
"""

from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .session import ROOT

Z0 = 50.0
# Typical figures: sg13_lv_nmos at l=0.13u and 1.2 V of gate drive (619 ohm um, from an S-parameter run of a
# 150 um rietra_sw at 2.45 GHz, 4.13 ohm), and rppd sheet and contact resistance of the kit's res_typ corner.
RON_OHM_UM = 619.0
SHEET_OHM = 260.0
CONTACT_OHM_UM = 35.0
# the trim codes stay at mid scale, leg 2 alone
TRIM_PINS = {"t0": False, "t1": False, "t2": True}
SECTIONS = ("rietra_a05", "rietra_a1", "rietra_a2", "rietra_a4", "rietra_a8")


@dataclass
class Element:
    name: str
    nodes: list[str]
    model: str
    values: dict[str, str]


def si(text: str) -> float:
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}[match[2]]
    return float(match[1]) * scale


def read_section(path: Path, name: str) -> list[Element]:
    elements, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and words[1] == name:
            inside = True
        elif words[0] == ".ends":
            inside = False
        elif inside:
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            elements.append(Element(words[0], plain[:-1], plain[-1], values))
    if not elements:
        raise ValueError(f"{path}: no subcircuit {name}")
    return elements


def switch_on(gate: str, state: str) -> bool:
    if gate == "vdd":
        return True
    if gate in TRIM_PINS:
        return TRIM_PINS[gate]
    return {"gs": state == "ref", "gp": state == "att"}[gate]


def branches(elements: list[Element], state: str, ron_scale: float, sheet_scale: float):
    """Resistive branches (node, node, ohms) of one state; capacitors and off switches are open."""
    def rppd(values):
        width, length = si(values["w"]) * 1e6, si(values["l"]) * 1e6
        return (SHEET_OHM * sheet_scale * length + CONTACT_OHM_UM) / width

    def ron(values):
        return RON_OHM_UM * ron_scale / (si(values["w"]) * 1e6)

    out = []
    for element in elements:
        if element.model == "rppd":
            out.append((*element.nodes[:2], rppd(element.values)))
        elif element.model == "rietra_sw" and switch_on(element.nodes[2], state):
            out.append((*element.nodes[:2], ron(element.values)))
        elif element.model == "rietra_stack":
            top, bottom, gate = element.nodes[:3]
            rds = rppd({"w": element.values["rds_w"], "l": element.values["rds_l"]})
            device = 1 / (1 / ron(element.values) + 1 / rds) if switch_on(gate, state) else rds
            out.append((top, bottom, 2 * device))
        elif element.model not in ("rietra_sw", "cap_cmim"):
            raise ValueError(f"{element.name}: no linear model of {element.model}")
    return out


def s21(branch_list) -> float:
    """S21 between 50 ohm ports at in and out, with vss as ground."""
    nodes = sorted({node for a, b, _ in branch_list for node in (a, b)} - {"vss"})
    index = {node: k for k, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    current = np.zeros(len(nodes))
    for a, b, ohms in branch_list:
        g = 1 / ohms
        for x, y in ((a, b), (b, a)):
            if x != "vss":
                conductance[index[x], index[x]] += g
                if y != "vss":
                    conductance[index[x], index[y]] -= g
    for port in ("in", "out"):
        conductance[index[port], index[port]] += 1 / Z0
    current[index["in"]] = 1 / Z0
    voltage = np.linalg.solve(conductance, current)
    return 2 * voltage[index["out"]]


def step_db(elements, ron_scale=1.0, sheet_scale=1.0) -> float:
    ref = s21(branches(elements, "ref", ron_scale, sheet_scale))
    att = s21(branches(elements, "att", ron_scale, sheet_scale))
    return 20 * math.log10(ref / att)


def derivatives(elements, delta: float = 0.01) -> tuple[float, float, float]:
    """Step in dB, and its derivatives to ln(on-resistance) and ln(sheet resistance), in dB."""
    up, down = math.exp(delta), math.exp(-delta)
    ron = (step_db(elements, ron_scale=up) - step_db(elements, ron_scale=down)) / (2 * delta)
    sheet = (step_db(elements, sheet_scale=up) - step_db(elements, sheet_scale=down)) / (2 * delta)
    return step_db(elements), ron, sheet


def main(argv: list[str]) -> None:
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "spice"
    print("| section | step dB | d step / d ln Ron, dB | d step / d ln rsh, dB |")
    print("|---|---|---|---|")
    for name in SECTIONS:
        step, ron, sheet = derivatives(read_section(folder / f"{name}.spice", name))
        print(f"| {name} | {step:.3f} | {ron:+.3f} | {sheet:+.3f} |")


if __name__ == "__main__":
    main(sys.argv)

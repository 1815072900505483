"""Types out rietra_a4.spice and rietra_a8.spice: every resistor of the bridged tees is the one unit rppd,
repeated, so that the layout can place them common-centroid. Run from the project root: python3 spice/units.py"""

from __future__ import annotations

from pathlib import Path

UNIT = "rppd w=2u l=1.79u"
UNIT_OHM = 250.0

A4 = dict(name="rietra_a4", step=4, arms=5, bridge=24, shunt=5, legs=((0, "series", 3), (1, "series", 2), (2, "parallel", 1)),
          leg_switches=(5, 10, 20), replica=(57.12, 12, 2), bypass="rietra_sw w=150u ng=30", bypass_ohm="4.1 ohm, one device",
          stack=(26, 5), cph=22)
A8 = dict(name="rietra_a8", step=8, arms=5, bridge=11, shunt=12, legs=((0, "series", 2), (1, "parallel", 1), (2, "parallel", 2)),
          leg_switches=(10, 20, 40), replica=(39.87, 9, 3), bypass="rietra_stack w=155u ng=31 rds_w=0.5u rds_l=38u",
          bypass_ohm="8 ohm, a stack of two so that a +10 dBm blocker cannot turn its off devices on", stack=(113.85, 23), cph=36)


def chain(name: str, node: str, first: str, last: str, count: int, device: str) -> list[str]:
    """count devices in series from first to last; instance k is x{name}{k}, inner node k is {node}_k."""
    nodes = [first, *(f"{node}_{k}" for k in range(1, count)), last]
    return [f"x{name}{k} {nodes[k]} {nodes[k + 1]} {device}" for k in range(count)]


def units(prefix: str, first: str, last: str, count: int, how: str = "parallel") -> list[str]:
    if how == "parallel":
        return [f"x{prefix}_{k} {first} {last} vss {UNIT}" for k in range(count)]
    return chain(f"{prefix}_", prefix, first, last, count, f"vss {UNIT}")


def replica(width: float, fingers: int, count: int) -> list[str]:
    return chain("rep", "rep", "b", "out", count, f"vdd vdd vss rietra_sw w={width}u ng={fingers}")


def ohms(count: int, how: str = "parallel") -> float:
    return UNIT_OHM / count if how == "parallel" else UNIT_OHM * count


def section(p: dict) -> str:
    replica_w, replica_ng, replica_count = p["replica"]
    stack_w, stack_ng = p["stack"]
    leg_ohms = "/".join(f"{ohms(n, how):.0f}" for _, how, n in p["legs"])
    lines = [f"* {p['name']}: {p['step']} dB switched bridged tee with trim leg",
             "* Typed out by spice/units.py from the unit resistor and the counts there; edit that script, not this file.",
             "",
             f".subckt {p['name']} in out gs gp t0 t1 t2 vdd vss",
             f"* 50 ohm arms, {p['arms']} units each",
             *units("r3a", "in", "c", p["arms"]), *units("r3b", "c", "out", p["arms"]),
             f"* bridge, {p['bridge']} units ({ohms(p['bridge']):.1f} ohm) and an always-on replica that tracks the bypass",
             *units("r1", "in", "b", p["bridge"]),
             f"* replica as {replica_count} devices in series, because a single one compressed the attenuation state",
             "* under a +10 dBm blocker (the bridge's swing across one on device)",
             *replica(replica_w, replica_ng, replica_count),
             f"* bypass, {p['bypass_ohm']}",
             f"xbyp in out gs vdd vss {p['bypass']}",
             f"* shunt, {p['shunt']} units ({ohms(p['shunt']):.1f} ohm) above the stack",
             *units("r2", "c", "m", p["shunt"]),
             "* phase correction across the shunt resistor",
             f"xcph c m cap_cmim w={p['cph']}u l={p['cph']}u",
             f"* trim leg, {leg_ohms} ohm from the same unit, code 4 typical"]
    for (bit, how, count), width in zip(p["legs"], p["leg_switches"]):
        lines += units(f"rl{bit}", "c", f"l{bit}", count, how)
        lines.append(f"xsl{bit} l{bit} m t{bit} vdd vss rietra_sw w={width}u ng={max(1, round(width / 5))}")
    lines += ["* stack, its drain-source resistors close the reference-state shunt arm",
              f"xst m vss gp vdd vss rietra_stack w={stack_w}u ng={stack_ng} rds_w=0.5u rds_l=3.8u",
              f".ends {p['name']}", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    for parameters in (A4, A8):
        Path("spice", f"{parameters['name']}.spice").write_text(section(parameters))

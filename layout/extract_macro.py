"""Our own extraction of the assembled macro, rietra: the blocks' extractions joined as the schematic top joins
them, with the two top-level RF tracks written where they are drawn.

- rietra_core is our own extraction (layout/extract.py), since Magic can't extract its isolbox and inductors.
- rietra_drv and rietra_dcblk are signoff's extractions (`signoff extract`, build/extracted/CELL.spice).
- Each TopMetal2 track from a DC block's b landing to the core's RF port, as layout/top.py counts it, is one
  resistor from the block's node NET__BLOCK to the core's port NET, with half of its capacitance to vss at
  each end. What lies under a track is the core's and the drivers' control and supply wiring, which the drivers
  hold at AC ground, so its capacitance goes to vss.

The top's other wiring (the control channel and the supplies, on Metal3 and Metal4) is not counted: it carries
no RF and holds the static control levels.

Run as: python3 layout/extract_macro.py SCHEMATIC TRACKS CORE DRV DCBLK OUT
  SCHEMATIC: the schematic top, whose subcircuit rietra gives the ports and instances
  TRACKS: layout/top.py's count of the tracks (build/own/rietra.tracks.json)
  CORE, DRV, DCBLK: the blocks' extracted netlists
"""

import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

BLOCKS = ("rietra_core", "rietra_drv", "rietra_dcblk")


class CannotRun(Exception):
    pass


def logical_lines(path):
    lines = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def read_top(path, name="rietra"):
    """Ports and instances of one subcircuit: (ports, [(instance, nets, model, params)])."""
    ports, parts, inside = None, [], False
    for line in logical_lines(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif key == ".ends" and inside:
            inside = False
        elif inside and key.startswith("x"):
            nets = [w for w in words[1:] if "=" not in w]
            params = [w for w in words[1:] if "=" in w]
            parts.append((words[0], nets[:-1], nets[-1], params))
    if ports is None:
        raise CannotRun(f"{path} has no subcircuit {name}")
    return ports, parts


def block_text(path, name):
    """The subcircuit of one block's extracted netlist, as written."""
    if not os.path.exists(path):
        raise CannotRun(f"{path} is missing")
    text = open(path).read()
    if f".subckt {name} " not in text or f".ends {name}" not in text:
        raise CannotRun(f"{path} holds no subcircuit {name}")
    return text.rstrip("\n")


def join(ports, parts, tracks):
    """The top subcircuit's lines: the schematic's instances of the blocks, each track between its block and the
    core. Estimated loads of the schematic (cparasitic) are left out, since the tracks stand in their place."""
    lines = [f".subckt rietra {' '.join(ports)}"]
    by_block = {track["block"]: track for track in tracks}
    vss = ports[-1]
    used = set()
    for instance, nets, model, params in parts:
        if model == "cparasitic":
            continue
        if model not in BLOCKS:
            raise CannotRun(f"{instance}: the top holds a {model}, which is no drawn block")
        nets = list(nets)
        track = by_block.get(instance)
        if track is not None:
            if track["net"] not in nets:
                raise CannotRun(f"{instance} does not reach {track['net']}, where {track['name']} runs")
            far = f"{track['net']}__{instance}"
            nets = [far if net == track["net"] else net for net in nets]
            used.add(instance)
        lines.append(" ".join([instance] + nets + [model] + list(params)))
    missing = set(by_block) - used
    if missing:
        raise CannotRun(f"the tracks name {', '.join(sorted(missing))}, which the top does not hold")
    for track in tracks:
        near, far = track["net"], f"{track['net']}__{track['block']}"
        half = track["farads"] / 2 * 1e15
        # aluminium TC1, as for the core's path pieces
        lines.append(f"R{track['name']} {far} {near} {track['ohms']:.4g} tc1=3.53e-3")
        lines.append(f"C{track['name']}_block {far} {vss} {half:.4g}f")
        lines.append(f"C{track['name']}_core {near} {vss} {half:.4g}f")
    lines.append(".ends rietra")
    return lines


def check_loads(path, tracks, tolerance_f=0.1e-15):
    """The schematic top's estimated loads (cparasitic) must be the tracks as counted, net by net."""
    loads = {}
    for line in logical_lines(path):
        words = line.split()
        if len(words) >= 5 and words[3] == "cparasitic" and words[4].startswith("c="):
            value = words[4][2:]
            scale = {"f": 1e-15, "p": 1e-12}.get(value[-1], 1.0)
            loads[words[1]] = float(value.rstrip("fp")) * scale
    counted = {track["net"]: track["farads"] for track in tracks}
    if set(loads) != set(counted):
        raise CannotRun(f"{path} estimates loads on {sorted(loads)}, the drawing has tracks on {sorted(counted)}")
    for net, farads in counted.items():
        if abs(loads[net] - farads) > tolerance_f:
            raise CannotRun(f"{path} estimates {loads[net] * 1e15:.2f} fF on {net}, where the drawing counts "
                            f"{farads * 1e15:.2f} fF: update its estimated load")


def main(argv):
    if len(argv) != 7:
        print(__doc__.split("Run as:")[1].strip(), file=sys.stderr)
        return 2
    schematic, tracks_file, core, drv, dcblk, out = argv[1:]
    try:
        ports, parts = read_top(schematic)
        if not os.path.exists(tracks_file):
            raise CannotRun(f"{tracks_file} is missing: layout/top.py writes it (make macro)")
        with open(tracks_file) as handle:
            tracks = json.load(handle)
        # the macro's rows simulate spice/rietra.spice, whose loads must follow the drawing
        check_loads(os.path.join(ROOT, "spice", "rietra.spice"), tracks)
        blocks = [block_text(path, name) for path, name in zip((core, drv, dcblk), BLOCKS)]
        top = join(ports, parts, tracks)
    except CannotRun as error:
        print(f"extract_macro: cannot run: {error}", file=sys.stderr)
        return 2
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as handle:
        handle.write("* rietra, own extraction: the blocks' extractions and the top-level RF tracks\n")
        handle.write("\n\n".join(blocks + ["\n".join(top)]) + "\n")
    print(f"wrote {out}: " + ", ".join(f"{t['name']} {t['ohms']:.3f} ohm {t['farads'] * 1e15:.2f} fF"
                                       for t in tracks))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

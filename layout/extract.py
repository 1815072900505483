"""Our own extraction of rietra_core: devices from the kit's KLayout LVS deck, wiring capacitance from Magic, and
the RF path's metal and via resistance as the layout script counts it.

Magic's IHP technology has no isolbox device, so signoff's extraction stops at the isolated switches. The kit's
KLayout deck extracts the isolbox (with its N-well ring joined, layout/isolbox_ring.lvs) but gives no wiring
capacitance. Both read a copy of the core in which every net is named by a label, so that Magic's capacitances
land on KLayout's nets by name.

The series inductors come from the kit's deck too, as the kit's inductor2, whose model the signoff configurations
load (spice/inductor2.spice). The model holds the spiral's capacitance to the substrate, so Magic reads a copy
without the spirals' metal: it would add that capacitance again, and join the two terminals through the spiral.

Neither tool gives the path's resistance, so the layout script counts it from squares and vias, piece by piece,
into a file beside the named copy. Each piece is one resistor named Rpath_INSTANCE_SUFFIX, where INSTANCE is the
section or inductor whose share it is, and the devices that its metal reaches move onto its far node, NET__OWNER.

Run as: python3 layout/extract.py build/own/rietra_core.gds build/own/rietra_core.spice
"""

import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

KLVS = os.path.join(ROOT, "build", "klvs")
# IND marker, and TopMetal1, TopVia2 and TopMetal2 of every purpose
IND = (27, 0)
SPIRAL = (126, 133, 134)
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "magic",
                       "ihp-sg13g2.magicrc")
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class CannotRun(Exception):
    pass


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", text)
    try:
        return float(found.group(1)) * SCALE[found.group(2)]
    except (AttributeError, ValueError):
        raise CannotRun(f"cannot read the value {text!r}")


def run(command, log, cwd):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    return done.returncode


def klayout_devices(gds, work):
    """The kit deck's extracted netlist of the named copy, as (name, letter, nets, model, parameters)."""
    netlist = os.path.join(KLVS, "cdl", "rietra_core.spice")
    deck = os.path.join(KLVS, "deck", "run_lvs.py")
    for path in (netlist, deck):
        if not os.path.exists(path):
            raise CannotRun(f"{path} is missing: run make klvs-deck first")
    run([os.environ.get("PYTHON_EXE", "python3"), deck, f"--layout={gds}", f"--netlist={netlist}",
         "--topcell=rietra_core", f"--run_dir={work}"], os.path.join(work, "klayout.log"), work)
    cir = os.path.join(work, "rietra_core_extracted.cir")
    if not os.path.exists(cir):
        raise CannotRun(f"the kit's deck wrote no netlist; see {work}/klayout.log")
    return read_devices(cir)


def read_devices(cir):
    """The devices of the kit deck's netlist, as (name, letter, nets, model, parameters)."""
    lines = []
    for raw in open(cir):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    devices = []
    for line in lines:
        words = line.replace("\\$", "$").split()
        if words[0].startswith(".") or "$" not in words[0]:
            continue
        nets = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        if nets[-1] == "inductor":
            # the deck's writer has no letter for the inductor and puts the device's number first
            devices.append(("L$" + words[0].split("$", 1)[1], "L", nets[:-1], nets[-1], params))
        elif words[0][0] in "MRCD":
            devices.append((words[0], words[0][0], nets[:-1], nets[-1], params))
    if not devices:
        raise CannotRun(f"{cir} holds no device")
    return devices


def without_spirals(gds, work):
    """A copy of the named GDS for Magic with the metal of every cell that holds an IND marker taken out."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(gds)
    marker = layout.find_layer(*IND)
    spirals = [] if marker is None else [cell for cell in layout.each_cell() if not cell.shapes(marker).is_empty()]
    for cell in spirals:
        for index in layout.layer_indexes():
            if layout.get_info(index).layer in SPIRAL:
                cell.shapes(index).clear()
    path = os.path.join(work, "magic.gds")
    # without context, no reader makes the inductor cell again from the kit's PCell, spiral and all
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)
    return path, len(spirals)


def magic_capacitance(gds, work):
    """Magic's wiring capacitances of the named copy: [(net, net, farad)]."""
    script = os.path.join(work, "extract.tcl")
    with open(script, "w") as out:
        out.write(f"""gds readonly true
gds read {gds}
load rietra_core
select top cell
flatten rietra_core_flat
load rietra_core_flat
extract style ngspice()
extract do local
extract all
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o {work}/magic.spice
quit -noprompt
""")
    run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script], os.path.join(work, "magic.log"), work)
    path = os.path.join(work, "magic.spice")
    if not os.path.exists(path):
        raise CannotRun(f"Magic wrote no netlist; see {work}/magic.log")
    caps = []
    for line in open(path):
        if line.startswith("C"):
            words = line.split()
            caps.append((words[1], words[2], number(words[3].rstrip("F"))))
    if not caps:
        raise CannotRun(f"{path} holds no capacitance")
    return caps


def isolbox_sides(area, perimeter):
    """Width and length of a rectangle from its area and perimeter."""
    half = perimeter / 2
    root = math.sqrt(max(half * half - 4 * area, 0.0))
    return (half + root) / 2, (half - root) / 2


def place_path(devices, pieces):
    """The drawn path's metal and via resistance where it is drawn: each piece (from core.py) becomes one resistor
    from node a to node b, and what its metal reaches moves onto b. Returns the devices and the resistor lines."""
    devices = [(name, letter, list(nets), model, params) for name, letter, nets, model, params in devices]
    first = {name: tuple(nets) for name, _, nets, _, _ in devices}
    # each inductor by the port that it reaches, before any of its terminals moves
    coils = {}
    lines = []
    for piece in pieces:
        move = piece["move"]
        if move is None:
            raise CannotRun(f"{piece['name']}: the layout script gives no place for this piece of the path")
        a, b = piece["a"], piece["b"]
        moved = 0
        for name, letter, nets, model, params in devices:
            if "section" in move:
                # every device of the section on that net, named by the section's own inner nets or gates
                mine = any(net.startswith(move["section"] + "_") for net in nets if net != a)
                where = [k for k, net in enumerate(nets) if net == a] if mine else []
            elif "gate" in move:
                # the switch's drain or source on that net
                where = [k for k in (0, 2) if nets[k] == a] if letter == "M" and nets[1] == move["gate"] else []
            elif "resistor" in move:
                # the resistor between those two nets, as the deck extracted it
                mine = letter == "R" and set(first[name][:2]) == set(move["resistor"])
                where = [k for k in (0, 1) if nets[k] == a] if mine else []
            else:
                if move["inductor"] not in coils and letter == "L" and move["port"] in nets[:2]:
                    coils[move["inductor"]] = name
                where = [k for k in (0, 1) if nets[k] == a] if coils.get(move["inductor"]) == name else []
            for k in where:
                nets[k] = b
                moved += 1
        if not moved:
            raise CannotRun(f"{piece['name']}: no device of its own on {a} in the kit deck's netlist")
        # aluminium TC1, as the kit gives for its Rparasitic
        lines.append(f"{piece['name']} {a} {b} {piece['ohms']:.4g} tc1=3.53e-3")
    return devices, lines


def write(devices, caps, ports, fingers, out, path=()):
    def net(name):
        return "net" + name[1:] if name.startswith("$") else name

    names = {net(n) for _, _, nets, _, _ in devices for n in nets}
    # a node that the path's pieces have left without devices keeps its wiring
    names |= {node for line in path for node in line.split()[1:3]}
    lines = [f".subckt rietra_core {' '.join(ports)}"]
    for name, letter, nets, model, params in devices:
        nets = [net(n) for n in nets]
        gate = nets[1]
        nets = " ".join(nets)
        tag = name.replace("$", "")
        if letter == "M":
            ng = fingers.get(gate)
            if ng is None:
                raise CannotRun(f"{name}: its gate {gate} names no switch of the netlist")
            lines.append(f"x{tag} {nets} {model} w={params['W']} l={params['L']} ng={ng}")
        elif letter in "RC":
            # the deck merges equal parallel devices into one with m copies
            copies = int(round(float(params.get("m", "1"))))
            lines.append(f"x{tag} {nets} {model} w={params['w']} l={params['l']}" + (f" m={copies}" if copies > 1 else ""))
        elif letter == "D" and model.lower() == "isolbox":
            w, l = isolbox_sides(number(params["a"]), number(params["p"]))
            lines.append(f"x{tag} {nets} isolbox w={w:.6g} l={l:.6g}")
        elif letter == "L":
            sizes = [params.get(key) for key in ("w", "s", "d", "nr_r")]
            if None in sizes:
                raise CannotRun(f"{name}: the inductor has no w, s, d or nr_r")
            w, s, d, turns = sizes
            lines.append(f"x{tag} {nets} inductor2 w={w} s={s} d={d} nr_r={int(round(number(turns)))}")
        else:
            raise CannotRun(f"{name}: no rule for a {model}")
    total = lumped = dropped = 0.0
    for k, (a, b, farad) in enumerate(caps):
        # a node that only Magic knows (an unnamed piece inside a cell) is taken as ground
        a, b = (n if n in names else "vss" for n in (a, b))
        total += farad
        if a == b:
            dropped += farad
            continue
        if "vss" in (a, b):
            lumped += farad
        lines.append(f"cw{k} {a} {b} {farad * 1e15:.6g}f")
    # The kit's isolbox diodes also admit an operating point near -8.5 V on the p-well, so each well starts
    # where the schematic's rietra_sw starts it.
    lines += [f".nodeset v({net(nets[0])})=0 v({net(nets[1])})=1.2"
              for _, letter, nets, model, _ in devices if letter == "D" and model.lower() == "isolbox"]
    lines += list(path)
    lines.append(".ends rietra_core")
    with open(out, "w") as handle:
        handle.write("* rietra_core, own extraction: kit KLayout deck devices, Magic wiring capacitance\n")
        handle.write("\n".join(lines) + "\n")
    return total, dropped


def main():
    gds, out = sys.argv[1], sys.argv[2]
    work = os.path.join(os.path.dirname(os.path.abspath(out)), "work")
    os.makedirs(work, exist_ok=True)
    try:
        import klayout.db  # noqa: F401  (the deck runs in KLayout; this checks the interpreter)
        from cells import read_netlist, flatten
        netlist = read_netlist(os.path.join(ROOT, "spice", "rietra_core.spice"))
        ports = netlist["rietra_core"][0]
        # fingers of each switch, by the name of its gate's inner net
        fingers = {}
        for instance, nets, model, params in netlist["rietra_core"][2]:
            if model in netlist and model != "rietra_sw":
                for path, leaf, sizes, _ in flatten(netlist, model, nets, {}, instance + "/", []):
                    if leaf == "rietra_sw":
                        fingers[(path + "/gi").replace("/", "_")] = int(round(sizes["ng"]))
        devices = klayout_devices(os.path.abspath(gds), work)
        inductors = [nets for _, letter, nets, _, _ in devices if letter == "L"]
        stripped, spirals = without_spirals(os.path.abspath(gds), work)
        if inductors and not spirals:
            raise CannotRun(f"the kit's deck found {len(inductors)} inductors, but {gds} has no cell with an "
                            f"IND marker to take out of Magic's copy")
        caps = magic_capacitance(stripped, work)
        # Magic must see both terminals of every inductor as nets of their own
        nodes = {node for a, b, _ in caps for node in (a, b)}
        for nets in inductors:
            missing = [net for net in nets[:2] if net not in nodes]
            if missing:
                raise CannotRun(f"Magic's netlist has no net {', '.join(missing)} at an inductor's terminal; "
                                f"see {work}/magic.log")
        pieces_file = os.path.splitext(os.path.abspath(gds))[0] + ".path.json"
        if not os.path.exists(pieces_file):
            raise CannotRun(f"{pieces_file} is missing: the layout script writes it beside the named copy")
        with open(pieces_file) as handle:
            pieces = json.load(handle)
        devices, path = place_path(devices, pieces)
        total, dropped = write(devices, caps, ports, fingers, out, path)
    except CannotRun as error:
        print(f"extract: cannot run: {error}", file=sys.stderr)
        return 2
    print(f"wrote {out}: {len(devices)} devices ({len(inductors)} inductors, their spirals left to the model), "
          f"{len(caps)} capacitances, {total * 1e15:.1f} fF of wiring "
          f"({dropped * 1e15:.1f} fF inside one net left out), {len(path)} pieces of path resistance, "
          f"{sum(piece['ohms'] for piece in pieces):.3f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Unmatched nets and devices of a KLayout LVS database, for make klvs."""

import sys

import klayout.db as db

SHOWN = 30

lvs = db.LayoutVsSchematic()
lvs.read(sys.argv[1])
xref = lvs.xref()
match = db.NetlistCrossReference.Match
for circuits in xref.each_circuit_pair():
    layout, schematic = circuits.first(), circuits.second()
    print(f"circuit {layout.name if layout else '-'} / {schematic.name if schematic else '-'}: {circuits.status()}")
    for kind, pairs in (("net", xref.each_net_pair(circuits)), ("device", xref.each_device_pair(circuits))):
        unmatched = [pair for pair in pairs if pair.status() != match]
        for pair in unmatched[:SHOWN]:
            names = [item.expanded_name() if item else "-" for item in (pair.first(), pair.second())]
            print(f"  {kind} layout {names[0]} / schematic {names[1]}")
        if len(unmatched) > SHOWN:
            print(f"  ... and {len(unmatched) - SHOWN} more unmatched {kind}s")

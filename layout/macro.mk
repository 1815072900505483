# Layout targets of the macro: the DC block

DCBLK := build/gds/rietra_dcblk.gds

.PHONY: dcblk

# every bench of the macro simulates the extracted DC block too
DRAWN += $(DCBLK)

# make layout draws the DC block as well, which signoff/rietra_dcblk.toml signs off
layout: $(DCBLK)
dcblk: $(DCBLK)

$(DCBLK): layout/dcblk.py layout/cells.py spice/rietra_dcblk.spice
	$(KLAYOUT) -r layout/dcblk.py -rd out=$@

# Layout target of the control-line drivers

.PHONY: layout-drv

layout-drv: build/gds/rietra_drv.gds

# every bench of the macro simulates the drivers as signoff extracts them from this GDS
layout: build/gds/rietra_drv.gds
DRAWN += build/gds/rietra_drv.gds

build/gds/rietra_drv.gds: layout/drv.py layout/cells.py $(SPICE)
	$(KLAYOUT) -r layout/drv.py -rd out=$@

# Layout targets of the macro: the DC block, the top cell with its LEF abstract and Verilog stub, the top cell's
# match in the kit's KLayout LVS deck, our own rule checks on it, and its picture

DCBLK := build/gds/rietra_dcblk.gds
MACRO := build/gds/rietra.gds
MACRO_LEF := build/lef/rietra.lef
MACRO_V := build/rtl/rietra.v

.PHONY: dcblk macro macro-views klvs-macro rules-macro macro-png signoff-dcblk signoff-macro

# every bench of the macro simulates the extracted DC block too
DRAWN += $(DCBLK)

# make layout draws the DC block and the macro as well, which signoff/rietra_dcblk.toml and
# signoff/rietra_macro.toml sign off
layout: $(DCBLK) $(MACRO)
dcblk: $(DCBLK)
macro: $(MACRO)

$(DCBLK): layout/dcblk.py layout/cells.py spice/rietra_dcblk.spice
	$(KLAYOUT) -r layout/dcblk.py -rd out=$@

$(MACRO) $(MACRO_LEF) $(MACRO_V) &: layout/top.py layout/cells.py layout/core.py build/gds/rietra_core.gds \
		build/gds/rietra_drv.gds $(DCBLK) spice/rietra_core.spice spice/rietra_drv.spice
	$(KLAYOUT) -r layout/top.py -rd core=build/gds/rietra_core.gds -rd drv=build/gds/rietra_drv.gds \
	  -rd dcblk=$(DCBLK) -rd out=$(MACRO) -rd lef=$(MACRO_LEF) -rd verilog=$(MACRO_V)

# the committed LEF abstract and Verilog stub, which signoff/rietra_macro.toml compares with the built ones
macro-views: $(MACRO_LEF) $(MACRO_V)
	cp $(MACRO_LEF) lef/rietra.lef
	cp $(MACRO_V) rtl/rietra.v

# The kit's KLayout LVS deck on the macro, as make klvs on the core. The deck reads the macro's pins by their
# labels, whose buses are D[0] and so on, so the copy it reads has rietra's pins d0, t40, t80 ... renamed to
# them; spice/rietra.spice keeps its names.
klvs-macro: $(MACRO) klvs-deck $(KLVS)/cdl/rietra_macro.spice
	rm -rf $(KLVS)/rietra
	$(PYTHON_EXE) $(KLVS)/deck/run_lvs.py --layout=$(MACRO) --netlist=$(KLVS)/cdl/rietra_macro.spice \
	  --topcell=rietra --top_lvl_pins --run_dir=$(KLVS)/rietra > $(KLVS)/rietra.log 2>&1 || true
	@if grep -q "Congratulations! Netlists match" $(KLVS)/rietra/rietra.log; then \
	  echo "klvs: rietra matches its schematic"; \
	else \
	  $(PYTHON_EXE) layout/xref.py $(KLVS)/rietra/rietra.lvsdb || tail -5 $(KLVS)/rietra.log; \
	  echo "klvs: rietra does not match its schematic (log in $(KLVS)/rietra.log)"; exit 1; \
	fi

# each rename runs twice, since one match takes the space that the next name starts with
$(KLVS)/cdl/rietra_macro.spice: $(patsubst spice/%,$(KLVS)/cdl/%,$(SPICE)) layout/macro.mk
	{ for cell in rietra_core rietra_drv rietra_dcblk; do echo ".include $$cell.spice"; done; \
	  sed -E -e 's/(\s)d([0-4])(\s|$$)/\1D[\2]\3/g' -e 's/(\s)t([48])([0-2])(\s|$$)/\1T\2[\3]\4/g' \
	    -e 's/(\s)d([0-4])(\s|$$)/\1D[\2]\3/g' -e 's/(\s)t([48])([0-2])(\s|$$)/\1T\2[\3]\4/g' \
	    $(KLVS)/cdl/rietra.spice; } > $@

rules-macro: $(MACRO) $(BIN)/python
	$(BIN)/python layout/rules.py $< rietra

macro-png: doc/macro.png

doc/macro.png: $(MACRO) layout/png.py
	$(KLAYOUT) -r layout/png.py -rd gds=$< -rd png=$@ -rd width=1200 -rd height=400

# the sign-off of the DC block, and of the macro's top cell (its DRC and LEF; its lvs and pex stop on the
# isolbox and the inductors as the core's do, and make klvs-macro stands in for the lvs)
signoff-dcblk: $(BIN)/python $(DCBLK)
	PATH=$(abspath $(BIN)):$$PATH signoff run signoff/rietra_dcblk.toml

signoff-macro: $(BIN)/python $(MACRO)
	PATH=$(abspath $(BIN)):$$PATH signoff run signoff/rietra_macro.toml

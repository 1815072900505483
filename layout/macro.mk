# Layout targets of the macro: the DC block, the top cell with its LEF abstract and Verilog stub, the top cell's
# match in the kit's KLayout LVS deck, our own rule checks on it, and its picture

DCBLK := build/gds/rietra_dcblk.gds
MACRO := build/gds/rietra.gds
MACRO_LEF := build/lef/rietra.lef
MACRO_V := build/rtl/rietra.v
MACRO_TRACKS := build/own/rietra.tracks.json
MACRO_OWN := build/own/rietra.spice
MACRO_SCHEMATIC := build/macro/rietra.spice

# The macro's pins d0, t40, t80 ... as the layout names them, D[0], T4[0], T8[0] ... Each rename runs twice,
# since one match takes the space that the next name starts with.
PIN_RENAMES := -e 's/(\s)d([0-4])(\s|$$)/\1D[\2]\3/g' -e 's/(\s)t([48])([0-2])(\s|$$)/\1T\2[\3]\4/g' \
  -e 's/(\s)d([0-4])(\s|$$)/\1D[\2]\3/g' -e 's/(\s)t([48])([0-2])(\s|$$)/\1T\2[\3]\4/g'

.PHONY: dcblk macro macro-views klvs-macro rules-macro macro-png signoff-dcblk signoff-macro

# every bench of the macro simulates the extracted DC block too
DRAWN += $(DCBLK)

# make layout draws the DC block and the macro as well, with our own extraction of the macro and the schematic
# with the layout's pin names, which signoff/rietra_dcblk.toml and signoff/rietra_macro.toml sign off
layout: $(DCBLK) $(MACRO) $(MACRO_OWN) $(MACRO_SCHEMATIC)
dcblk: $(DCBLK)
macro: $(MACRO) $(MACRO_OWN) $(MACRO_SCHEMATIC)

$(DCBLK): layout/dcblk.py layout/cells.py spice/rietra_dcblk.spice
	$(KLAYOUT) -r layout/dcblk.py -rd out=$@

$(MACRO) $(MACRO_LEF) $(MACRO_V) $(MACRO_TRACKS) &: layout/top.py layout/cells.py layout/core.py build/gds/rietra_core.gds \
		build/gds/rietra_drv.gds $(DCBLK) spice/rietra_core.spice spice/rietra_drv.spice
	$(KLAYOUT) -r layout/top.py -rd core=build/gds/rietra_core.gds -rd drv=build/gds/rietra_drv.gds \
	  -rd dcblk=$(DCBLK) -rd out=$(MACRO) -rd lef=$(MACRO_LEF) -rd verilog=$(MACRO_V) -rd tracks=$(MACRO_TRACKS)

# the committed LEF abstract and Verilog stub, which signoff/rietra_macro.toml compares with the built ones
macro-views: $(MACRO_LEF) $(MACRO_V)
	cp $(MACRO_LEF) lef/rietra.lef
	cp $(MACRO_V) rtl/rietra.v

# The kit's KLayout LVS deck on the macro, as make klvs on the core. The deck reads the macro's pins by their
# labels, whose buses are D[0] and so on, so the copy it reads has rietra's pins renamed to them;
# spice/rietra.spice keeps its names.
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

$(KLVS)/cdl/rietra_macro.spice: $(patsubst spice/%,$(KLVS)/cdl/%,$(SPICE)) layout/macro.mk
	{ for cell in rietra_core rietra_drv rietra_dcblk; do echo ".include $$cell.spice"; done; \
	  sed -E $(PIN_RENAMES) $(KLVS)/cdl/rietra.spice; } > $@

# The schematic top with the layout's pin names, which signoff/rietra_macro.toml compares with the LEF: a copy
# of spice/rietra.spice with the renames above, not a netlist of its own. The tracks' estimated loads are left
# out, as in the kit-deck copies: the drawn macro's lvs refuses them as ideal elements, and its own extraction
# carries the tracks as drawn.
$(MACRO_SCHEMATIC): spice/rietra.spice layout/macro.mk
	@mkdir -p $(@D)
	sed -E $(PIN_RENAMES) -e '/\scparasitic(\s|$$)/d' $< > $@

# Our own extraction of the macro: the core's own, signoff's of the drivers and DC blocks, and the top-level RF
# tracks as layout/top.py counts them; its ports are the layout's pin names, as signoff/rietra_macro.toml's
# schematic has them
build/extracted/rietra_drv.spice: build/gds/rietra_drv.gds signoff/rietra_drv.toml $(BIN)/python
	PATH=$(abspath $(BIN)):$$PATH signoff extract signoff/rietra_drv.toml rietra_drv

build/extracted/rietra_dcblk.spice: $(DCBLK) signoff/rietra_dcblk.toml $(BIN)/python
	PATH=$(abspath $(BIN)):$$PATH signoff extract signoff/rietra_dcblk.toml rietra_dcblk

$(MACRO_OWN): layout/extract_macro.py $(MACRO_SCHEMATIC) $(MACRO_TRACKS) build/own/rietra_core.spice \
		build/extracted/rietra_drv.spice build/extracted/rietra_dcblk.spice
	$(PYTHON_EXE) layout/extract_macro.py $(MACRO_SCHEMATIC) $(MACRO_TRACKS) build/own/rietra_core.spice \
	  build/extracted/rietra_drv.spice build/extracted/rietra_dcblk.spice $@

rules-macro: $(MACRO) $(BIN)/python
	$(BIN)/python layout/rules.py $< rietra

macro-png: doc/macro.png

doc/macro.png: $(MACRO) layout/png.py
	$(KLAYOUT) -r layout/png.py -rd gds=$< -rd png=$@ -rd width=1200 -rd height=400

# the sign-off of the DC block, and of the macro's top cell (its lvs stops on the isolbox as the core's does, and
# make klvs-macro stands in)
signoff-dcblk: $(BIN)/python $(DCBLK)
	PATH=$(abspath $(BIN)):$$PATH signoff run signoff/rietra_dcblk.toml

signoff-macro: $(BIN)/python $(MACRO) $(MACRO_OWN) $(MACRO_SCHEMATIC)
	PATH=$(abspath $(BIN)):$$PATH signoff run signoff/rietra_macro.toml

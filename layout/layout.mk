# Layout targets of the drawn core

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3
KLAYOUT := KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz
KIT_LVS := $(KLAYOUT_PATH)/tech/lvs
SPICE := $(wildcard spice/*.spice)
KLVS := build/klvs
# metal resistance that the path's pieces are counted with: typical, sheets or all at their high end (make metal)
METAL ?= typical

.PHONY: layout layout-sw layout-png rules klvs klvs-deck

layout: build/gds/rietra_core.gds build/own/rietra_core.spice

# the GDS, and a copy with every net named and the path's pieces for our own extraction
build/gds/rietra_core.gds build/own/rietra_core.gds build/own/rietra_core.path.json &: layout/core.py layout/cells.py $(SPICE)
	$(KLAYOUT) -r layout/core.py -rd cell=rietra_core -rd out=build/gds/rietra_core.gds \
	  -rd labelled=build/own/rietra_core.gds -rd metal=$(METAL)

# Magic's IHP technology has no isolbox, so signoff extracts nothing from the core: our own extraction takes
# the devices from the kit's KLayout deck, the wiring capacitance from Magic and the path's resistance from
# the layout script
build/own/rietra_core.spice: build/own/rietra_core.gds build/own/rietra_core.path.json layout/extract.py $(patsubst spice/%,$(KLVS)/cdl/%,$(SPICE)) $(KLVS)/deck/run_lvs.py
	$(PYTHON_EXE) layout/extract.py $< $@

# one switch, for the trial configuration layout/trial/rietra_sw.toml
layout-sw: build/gds/rietra_sw.gds

build/gds/rietra_sw.gds: layout/core.py layout/cells.py $(SPICE)
	$(KLAYOUT) -r layout/core.py -rd cell=rietra_sw -rd out=$@

layout-png: doc/layout.png

doc/layout.png: build/gds/rietra_core.gds layout/png.py
	$(KLAYOUT) -r layout/png.py -rd gds=$< -rd png=$@ -rd width=1200 -rd height=320

# our own measure of LU.b and the wide-metal spacing rules
rules: build/gds/rietra_core.gds $(BIN)/python
	$(BIN)/python layout/rules.py $< rietra_core

# The kit's KLayout LVS deck stands in for signoff's lvs, which can't read the isolbox. It reads device lines
# by their CDL letters, so the netlist is copied with M, R, C and D for the kit's devices and L for our
# inductor model (as the kit's inductor2), and the estimated wire loads and the model's own file are left out.
# The deck is copied with the isolbox ring's connections and the inductor's net names and class added.
klvs-deck: $(patsubst spice/%,$(KLVS)/cdl/%,$(SPICE)) $(KLVS)/deck/run_lvs.py

klvs: build/gds/rietra_core.gds klvs-deck
	rm -rf $(KLVS)/rietra_core
	$(PYTHON_EXE) $(KLVS)/deck/run_lvs.py --layout=$< --netlist=$(KLVS)/cdl/rietra_core.spice \
	  --topcell=rietra_core --top_lvl_pins --run_dir=$(KLVS)/rietra_core > $(KLVS)/rietra_core.log 2>&1 || true
	@if grep -q "Congratulations! Netlists match" $(KLVS)/rietra_core/rietra_core.log; then \
	  echo "klvs: rietra_core matches its schematic"; \
	else \
	  $(PYTHON_EXE) layout/xref.py $(KLVS)/rietra_core/rietra_core.lvsdb || tail -5 $(KLVS)/rietra_core.log; \
	  echo "klvs: rietra_core does not match its schematic (log in $(KLVS)/rietra_core.log)"; exit 1; \
	fi

$(KLVS)/cdl/%.spice: spice/%.spice layout/layout.mk
	@mkdir -p $(@D)
	sed -E -e 's/^x(\S+)(.*\s)sg13_lv_nmos(\s|$$)/M\1\2sg13_lv_nmos\3/' \
	  -e 's/^x(\S+)(.*\s)sg13_lv_pmos(\s|$$)/M\1\2sg13_lv_pmos\3/' \
	  -e 's/^x(\S+)(.*\s)rppd(\s|$$)/R\1\2rppd\3/' \
	  -e 's/^x(\S+)(.*\s)cap_cmim(\s|$$)/C\1\2cap_cmim\3/' \
	  -e 's/^x(\S+)(.*\s)isolbox(\s|$$)/D\1\2isolbox\3/' \
	  -e 's/^x(\S+)(.*\s)inductor2(\s|$$)/L\1\2inductor2\3/' \
	  -e '/\scparasitic(\s|$$)/d' $< > $@

$(KLVS)/deck/run_lvs.py: layout/isolbox_ring.lvs layout/inductor.lvs
	rm -rf $(KLVS)/deck
	mkdir -p $(KLVS)
	cp -r $(KIT_LVS) $(KLVS)/deck
	cat layout/isolbox_ring.lvs >> $(KLVS)/deck/rule_decks/diode_connections.lvs
	cat layout/inductor.lvs >> $(KLVS)/deck/rule_decks/ind_derivations.lvs

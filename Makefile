# Rietra: build, bench and sign-off targets

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CONFIG := signoff/rietra.toml
SPARAMS := build/signoff/rietra.sim.sparams/spec/sparams/typ
SIM := PATH=$(abspath $(BIN)):$$PATH signoff sim
RECORD := $(BIN)/python -m rietra.record
CROSSINGS := signoff/crossings/rietra_crossings.toml
MISMATCH_SAMPLES := 50
# every bench of the macro simulates the drawn core as our own extraction
DRAWN := build/gds/rietra_core.gds build/own/rietra_core.spice

.PHONY: all table test signoff pending trim-sweep crossings mismatch metal model model-records touchstone supply glitch-schematic clean

include layout/layout.mk
include layout/drv.mk
include layout/macro.mk
include rtl/logic.mk
include flow/flow.mk
include benches/datasheet.mk

all: table

$(BIN)/python: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# 32-state table at typical on the drawn core: trim, then every state
table: $(BIN)/python $(DRAWN)
	PATH=$(abspath $(BIN)):$$PATH signoff sim $(CONFIG) sparams --corner typ --samples 0
	cat $(SPARAMS)/table.md

test: $(BIN)/python
	$(BIN)/python -m pytest -q tests

signoff: $(BIN)/python $(DRAWN)
	PATH=$(abspath $(BIN)):$$PATH signoff run $(CONFIG)

# reference loss and A4, A8 steps at every trim code, typical
trim-sweep: $(BIN)/python $(DRAWN)
	PATH=$(abspath $(BIN)):$$PATH signoff sim $(CONFIG) trim_sweep --corner typ --samples 0
	grep '^|' build/signoff/rietra.sim.trim_sweep/spec/trim_sweep/typ/command.log

# Crossings outside CI, recorded in doc/design.md.
# signoff sim exits 1 when a figure misses its row's limit, which the record must still show, so its status is
# ignored here. A run that failed leaves no figures in the emptied folder, and the record then fails.
crossings: $(BIN)/python $(DRAWN)
	rm -rf build/crossings
	-$(SIM) $(CROSSINGS) sparams --corner ff_low_hot,ff_wcs --samples 0 -j 2 --out build/crossings/sparams
	-$(SIM) $(CROSSINGS) walk --corner ff_low_hot --samples 0 -j 1 --out build/crossings/walk
	$(RECORD) --command "make crossings" crossings --config $(CROSSINGS) \
		--sparams build/crossings/sparams --walk build/crossings/walk \
		--sparams-corners ff_low_hot,ff_wcs --walk-corners ff_low_hot

# sparams with fixed-seed mismatch samples at typ and slow, recorded in doc/design.md
mismatch: $(BIN)/python $(DRAWN)
	rm -rf build/mismatch
	-$(SIM) $(CONFIG) sparams --corner typ,slow --samples $(MISMATCH_SAMPLES) -j 2 --out build/mismatch
	$(RECORD) --command "make mismatch" mismatch --config $(CONFIG) --sparams build/mismatch \
		--corners typ,slow --samples $(MISMATCH_SAMPLES)

# Reference loss with the kit's high-end metal, recorded in doc/design.md. No corner library moves the metal, so
# each variant runs in a copy of the project's files, whose layout script counts the path's pieces with the
# variant's values (METAL) and whose inductor model takes them as its defaults. The model line is checked first,
# because a sed that no longer matched would leave the copy at typical metal without a word.
METAL_VARIANTS := typical sheets all
METAL_INDUCTOR := rsh_tm2=0.011 rsh_tm1=0.018 r_tv2=1.1
METAL_sheets := rsh_tm2=0.015 rsh_tm1=0.021 r_tv2=1.1
METAL_all := rsh_tm2=0.015 rsh_tm1=0.021 r_tv2=2.2

metal: $(BIN)/python
	rm -rf build/metal
	set -e; for variant in $(METAL_VARIANTS); do \
	  copy=build/metal/$$variant/tree; mkdir -p $$copy; \
	  git ls-files -z | tar --null -T - -cf - | tar -xf - -C $$copy; \
	  grep -q '$(METAL_INDUCTOR)$$' $$copy/spice/inductor2.spice; \
	  case $$variant in \
	    sheets) sed -i 's/$(METAL_INDUCTOR)$$/$(METAL_sheets)/' $$copy/spice/inductor2.spice ;; \
	    all) sed -i 's/$(METAL_INDUCTOR)$$/$(METAL_all)/' $$copy/spice/inductor2.spice ;; \
	  esac; \
	  $(MAKE) -C $$copy layout METAL=$$variant > build/metal/$$variant/layout.log; \
	  grep -A4 '^RF path resistance' build/metal/$$variant/layout.log; \
	  (cd $$copy && $(SIM) signoff/rietra.toml sparams --corner typ,crossed --samples 0 -j 2 \
	    --out $(abspath build/metal)/$$variant/sparams > ../sparams.log 2>&1) || true; \
	done
	$(RECORD) --command "make metal" metal --config $(CONFIG) --runs build/metal --corners typ,crossed

# The model at the macro's pins at every corner, written into model/ from the model bench's runs, and the
# Verilog-A model compiled for use outside the benches (the bench compiles its own copy)
MODEL_CORNERS := typ,slow,fast,slow_cold,crossed
model: $(BIN)/python $(DRAWN) build/va/rietra.osdi
	rm -rf build/model
	$(SIM) $(CONFIG) model --corner $(MODEL_CORNERS) --samples 0 -j 2 --out build/model
	$(BIN)/python -m rietra.modelgen --runs build/model --out model

build/va/rietra.osdi: va/rietra.va
	mkdir -p build/va
	openvaf $< -o $@

# Long records on the model, recorded in doc/design.md.
# The bench fails when a run fails, and the record then finds no figures.
model-records: $(BIN)/python $(DRAWN)
	rm -rf build/model_records
	-$(SIM) $(CONFIG) model_records --corner typ --samples 0 -j 1 --out build/model_records
	$(RECORD) --command "make model-records" model --config $(CONFIG) --runs build/model_records --corner typ
	@echo "reference state's compression, transistors and model, dB:"
	@grep -E '^((transistors|model)_c00_p1[05]_db|compression_error_db) ' \
		build/model_records/spec/model_records/typ/command.log

# Static supply current of both modes over supply and temperature, recorded in doc/design.md
SUPPLY_CORNERS := typ,slow,fast,slow_cold,crossed,ff_low_hot,ff_hot
supply: $(BIN)/python $(DRAWN)
	rm -rf build/supply
	-$(SIM) $(CROSSINGS) idd --corner $(SUPPLY_CORNERS) --samples 0 -j 2 --out build/supply
	$(RECORD) --command "make supply" supply --config $(CROSSINGS) --runs build/supply --corners $(SUPPLY_CORNERS)

# The glitch-safe rows at typ with every block as its schematic, for the planted fault
# tests/faults/gs_rising_delay.patch: its slip moves an inverter, which the drivers' drawing script refuses to
# draw, so the fault is run where the slip would be made, on the schematic.
glitch-schematic: $(BIN)/python
	$(SIM) $(CONFIG) transition_gs --corner typ --schematic --samples 0 -j 1 --out build/glitch_schematic

# Touchstone files of all 32 states, trimmed, at every corner, 0.1 to 6 GHz, in build/touchstone (not committed)
TOUCHSTONE_CORNERS := typ,slow,fast,slow_cold,crossed
touchstone: $(BIN)/python $(DRAWN)
	rm -rf build/touchstone build/touchstone_runs
	$(SIM) $(CONFIG) touchstone --corner $(TOUCHSTONE_CORNERS) --samples 0 -j 2 --out build/touchstone_runs
	mkdir -p build/touchstone
	cp build/touchstone_runs/spec/touchstone/*/wide/rietra_*.s2p build/touchstone/
	@echo "touchstone: $$(ls build/touchstone | wc -l) files in build/touchstone"

pending:
	cat signoff/pending

clean:
	rm -rf build spec

# Datasheet plots and states table, included by the top Makefile

DATASHEET_SIGNOFF ?= build/signoff/rietra
DATASHEET_RUNS := build/datasheet
DATASHEET_PLOTS := doc/plots
DATASHEET_TABLE ?= doc/datasheet.md

.PHONY: datasheet datasheet-pins

# The status of each run is ignored here so that the plots of the other runs are still drawn. The generator reads
# every run again, draws no plot from a run that failed, and then exits 1.
datasheet: $(BIN)/python $(DRAWN)
	rm -rf $(DATASHEET_RUNS)
	-$(SIM) $(CONFIG) model_records --corner typ -j 1 --out $(DATASHEET_RUNS)/model_records
	-$(SIM) $(CONFIG) transition --corner typ -j 1 --out $(DATASHEET_RUNS)/transition
	-$(SIM) $(CONFIG) transition_gs --corner typ -j 1 --out $(DATASHEET_RUNS)/transition_gs
	-$(SIM) $(CONFIG) compression --corner typ -j 1 --out $(DATASHEET_RUNS)/compression
	$(BIN)/python -m rietra.datasheet --signoff $(DATASHEET_SIGNOFF) --runs $(DATASHEET_RUNS) \
		--plots $(DATASHEET_PLOTS) $(if $(DATASHEET_TABLE),--table $(DATASHEET_TABLE))

# The control pins' input capacitance and switching threshold at the five corners, typed into the datasheet's
# table of the control pins
datasheet-pins: $(BIN)/python $(DRAWN)
	rm -rf $(DATASHEET_RUNS)/pins
	$(SIM) $(CONFIG) pins --corner typ,slow,fast,slow_cold,crossed --samples 0 -j 1 --out $(DATASHEET_RUNS)/pins
	grep -h '_ff = \|_v = ' $(DATASHEET_RUNS)/pins/spec/pins/*/run.log

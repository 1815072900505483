# Datasheet plots and states table, included by the top Makefile

DATASHEET_SIGNOFF ?= build/signoff/rietra
DATASHEET_RUNS := build/datasheet
DATASHEET_PLOTS := doc/plots
DATASHEET_TABLE ?= doc/datasheet.md

.PHONY: datasheet

# The status of each run is ignored here so that the plots of the other runs are still drawn. The generator reads
# every run again, draws no plot from a run that failed, and then exits 1.
datasheet: $(BIN)/python $(DRAWN)
	rm -rf $(DATASHEET_RUNS)
	-$(SIM) $(CONFIG) model_records --corner typ -j 1 --out $(DATASHEET_RUNS)/model_records
	-$(SIM) $(CONFIG) transition --corner typ -j 1 --out $(DATASHEET_RUNS)/transition
	-$(SIM) $(CONFIG) compression --corner typ -j 1 --out $(DATASHEET_RUNS)/compression
	$(BIN)/python -m rietra.datasheet --signoff $(DATASHEET_SIGNOFF) --runs $(DATASHEET_RUNS) \
		--plots $(DATASHEET_PLOTS) $(if $(DATASHEET_TABLE),--table $(DATASHEET_TABLE))

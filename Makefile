# Rietra: build, bench and sign-off targets

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CONFIG := signoff/rietra.toml
SPARAMS := build/signoff/rietra.sim.sparams/spec/sparams/typ

.PHONY: all table test signoff pending trim-sweep clean

include layout/layout.mk

all: table

$(BIN)/python: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# 32-state table at typical: trim, then every state
table: $(BIN)/python
	PATH=$(abspath $(BIN)):$$PATH signoff sim $(CONFIG) sparams --corner typ --samples 0
	cat $(SPARAMS)/table.md

test: $(BIN)/python
	$(BIN)/python -m pytest -q tests

signoff: $(BIN)/python
	PATH=$(abspath $(BIN)):$$PATH signoff run $(CONFIG)

# reference loss and A4, A8 steps at every trim code, typical
trim-sweep: $(BIN)/python
	PATH=$(abspath $(BIN)):$$PATH signoff sim $(CONFIG) trim_sweep --corner typ --samples 0
	grep '^|' build/signoff/rietra.sim.trim_sweep/spec/trim_sweep/typ/command.log

pending:
	cat signoff/pending

clean:
	rm -rf build spec

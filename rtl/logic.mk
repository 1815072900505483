# Control logic: the self-checking bench and the reset test of rietra_ctrl under Icarus

.PHONY: logic

logic: $(BIN)/python
	$(BIN)/python -m rietra.logic build/logic

# Stock OpenROAD flow of rietra_ctrl on ihp-sg13g2, with its routed timing at slow and fast (build/flow)

PYTHON ?= python3

.PHONY: flow

flow:
	$(PYTHON) -m rietra.flow

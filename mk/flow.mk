# badro_ctl: the stock OpenROAD flow, routed, with its violations and slack

PYTHON ?= python3

.PHONY: flow

flow: ctl
	$(PYTHON) benches/flow.py build/flow

# badro_ctl: RTL to a SPICE netlist of kit cells

PYTHON ?= python3
YOSYS ?= yosys

CTL_V     := build/ctl/badro_ctl.v
CTL_SPICE := build/spice/badro_ctl.spice

.PHONY: ctl ctl-test

ctl: $(CTL_SPICE)

$(CTL_V): rtl/badro_ctl.sv scripts/synth_ctl.tcl
	@mkdir -p $(@D)
	OUT=$@ $(YOSYS) -q -l build/ctl/synth.log -c scripts/synth_ctl.tcl

$(CTL_SPICE): $(CTL_V) scripts/ctl_spice.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/ctl_spice.py $< $@

ctl-test:
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_ctl_spice.py

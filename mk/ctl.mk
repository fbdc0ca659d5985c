# badro_ctl: RTL to a SPICE netlist of kit cells

PYTHON ?= python3
YOSYS ?= yosys

CTL_V     := build/ctl/badro_ctl.v
CTL_SPICE := build/spice/badro_ctl.spice
LOGIC_DIR := build/logic

.PHONY: ctl ctl-test logic

ctl: $(CTL_SPICE)

$(CTL_V): rtl/badro_ctl.sv scripts/synth_ctl.tcl
	@mkdir -p $(@D)
	OUT=$@ $(YOSYS) -q -l build/ctl/synth.log -c scripts/synth_ctl.tcl

$(CTL_SPICE): $(CTL_V) scripts/ctl_spice.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/ctl_spice.py $< $@

ctl-test:
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_ctl_spice.py

# The counter's testbenches on the RTL and on the gates of the netlist, as signoff runs them.
logic: $(CTL_SPICE)
	@mkdir -p $(LOGIC_DIR)
	SIGNOFF_DIR=$(LOGIC_DIR) SIGNOFF_NETLIST=$(CTL_SPICE) $(PYTHON) benches/logic.py

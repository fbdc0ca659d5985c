# BADRO build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/badro.toml

include mk/ctl.mk

.PHONY: all netlists tables test typical signoff check clean

all: netlists

# The ramp netlist is committed; signoff's rebuilt check compares it with this fresh copy.
netlists: ctl build/spice/badro_ramp.spice

build/spice/badro_ramp.spice: scripts/gen_ramp.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/gen_ramp.py $@

tables:
	$(PYTHON) tables/mos_sweep.py
	$(PYTHON) tables/stage_delay.py
	$(PYTHON) tables/switch_sweep.py
	$(PYTHON) tables/plot_gmid.py tables/mos_gmid.csv doc/gmid_ic.png

test: netlists
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -q -p no:cacheprovider tests

# The whole circuit at typical: frequency, supply current and a waveform plot.
typical: netlists
	$(SIGNOFF) sim $(CONFIG) osc --corner tt
	$(SIGNOFF) sim $(CONFIG) current --corner tt
	$(SIGNOFF) sim $(CONFIG) wave --corner tt
	$(PYTHON) scripts/plot_wave.py build/signoff/badro.sim.wave/spec/wave/tt/wave.dat doc/waveform.png

signoff: netlists
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# What CI runs: build from source, the tests, the whole sign-off, and the open items.
check: netlists
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -q -p no:cacheprovider tests
	$(SIGNOFF) run $(CONFIG)
	@echo "== signoff/pending"
	@cat signoff/pending

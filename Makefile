# BADRO build, tests and sign-off

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/badro.toml
LAYOUT_ENV := build/layout-venv
VENV := build/venv
LAYOUT_CELLS := badro_bias badro_mirror badro_ramp badro_comp badro_latch

include mk/ctl.mk
include mk/flow.mk
include mk/datasheet.mk

.PHONY: all netlists layout layout-plot tables test typical crossings trim-mismatch signoff check clean

all: netlists

# The ramp netlist is committed; signoff's rebuilt check compares it with this fresh copy.
netlists: ctl build/spice/badro_ramp.spice

build/spice/badro_ramp.spice: scripts/gen_ramp.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/gen_ramp.py $@

# LAYOUT
# The drawing script needs KLayout's module for the kit's PCells, so its environment keeps the
# system site packages of $(PYTHON_EXE) and adds gdstk.
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

$(LAYOUT_ENV)/installed: layout/requirements.txt
	rm -rf $(LAYOUT_ENV)
	$(PYTHON_EXE) -m venv --system-site-packages $(LAYOUT_ENV)
	$(LAYOUT_ENV)/bin/python -m pip install -q -r $<
	touch $@

build/layout/badro_%.gds: layout/draw_%.py layout/drawing.py $(LAYOUT_ENV)/installed
	$(LAYOUT_ENV)/bin/python layout/draw_$*.py $@

# The ramp takes its sizes from the script that types out its netlist.
build/layout/badro_ramp.gds: scripts/gen_ramp.py

layout-plot: layout
	$(LAYOUT_ENV)/bin/python layout/plot_layout.py build/layout/badro_bias.gds doc/layout_bias.png
	$(LAYOUT_ENV)/bin/python layout/plot_layout.py build/layout/badro_comp.gds doc/layout_comp.png 900 600
	$(LAYOUT_ENV)/bin/python layout/plot_layout.py build/layout/badro_mirror.gds doc/layout_mirror.png 700 1050
	$(LAYOUT_ENV)/bin/python layout/plot_layout.py build/layout/badro_ramp.gds doc/layout_ramp.png 600 1500
	$(LAYOUT_ENV)/bin/python layout/plot_layout.py build/layout/badro_latch.gds doc/layout_latch.png 700 700

tables:
	$(PYTHON) tables/mos_sweep.py
	$(PYTHON) tables/stage_delay.py
	$(PYTHON) tables/switch_sweep.py
	$(PYTHON) tables/plot_gmid.py tables/mos_gmid.csv doc/gmid_ic.png

test: netlists
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -q -p no:cacheprovider tests

# PYTHON PACKAGES
# The plots and the command benches need numpy and matplotlib, which a Debian system Python will
# not take from pip, so they go into a virtual environment of their own.
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r $<
	touch $@

# The whole circuit at typical: frequency, supply current and a waveform plot.
typical: netlists layout $(VENV)/installed
	$(SIGNOFF) sim $(CONFIG) osc --corner tt
	$(SIGNOFF) sim $(CONFIG) current --corner tt
	$(VENV)/bin/python scripts/plot_wave.py build/signoff/badro.sim.osc/spec/osc/tt/wave.dat doc/waveform.png

# Outside CI: each block's shortest bench at the crossing corners (doc/crossings.md), and the
# one-shot trim at slow and fast under 30 fixed-seed mismatch samples (README).
CROSSINGS := ss_cold_lo,ss_cold_hi,ff_hot_lo,ss_passive_best,ff_passive_worst,sf_cold_lo,sf_hot_lo,fs_cold_lo,fs_hot_lo

CROSSING_BENCHES ?= startup mirror ramp comp osc
CROSSING_OUT ?= build/crossings

crossings: netlists layout
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 3 --out $(CROSSING_OUT)

trim-mismatch: netlists layout
	$(SIGNOFF) sim benches/trim_mismatch.toml trim --corner slow,fast -j 3 --out build/trim-mismatch

# The macro's configuration and the five drawn cells' run side by side: the cells' few runs fill
# the cores that the macro's longest runs and its planted faults leave idle. Each configuration's
# output is printed whole when it ends.
SIGNOFF_CELLS := bias mirror ramp comp latch
SIGNOFF_RUNS := $(addprefix signoff-,badro $(SIGNOFF_CELLS))

.PHONY: $(SIGNOFF_RUNS)

signoff: netlists layout
	$(MAKE) --no-print-directory -j $(words $(SIGNOFF_RUNS)) --output-sync=target $(SIGNOFF_RUNS)

# signoff's own make calls (the flow, the planted faults' builds) start clean, outside this one's
# job server.
$(SIGNOFF_RUNS): signoff-%:
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(SIGNOFF) run signoff/$*.toml

clean:
	rm -rf build

# What CI runs: build from source, the tests, the whole sign-off, and the open items.
check: test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

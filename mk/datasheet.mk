# Datasheet curves, outside CI: sweeps of the signed-off decks and two waveform benches

DATASHEET        := build/datasheet
DATASHEET_CONFIG := benches/datasheet.toml
DATASHEET_JOBS   ?= 3
DATASHEET_SIM     = $(SIGNOFF) sim $(DATASHEET_CONFIG) -j $(DATASHEET_JOBS)
SHEET_TEMPS      := -20,5,27,55,85

.PHONY: datasheet datasheet-runs datasheet-plots

datasheet: datasheet-runs
	$(PYTHON) scripts/plot_datasheet.py $(DATASHEET) doc
	$(PYTHON) scripts/plot_budget.py $(DATASHEET)/model/spec/model doc/model_budget.png

# Each corner runs at the code that its one-shot trim at 27 C and 1.2 V chose.
datasheet-runs: netlists layout
	$(DATASHEET_SIM) sheet_osc --corner tt --at code=26 --at temp=$(SHEET_TEMPS) --at vdd=1.08,1.2,1.32 --out $(DATASHEET)/freq_tt
	$(DATASHEET_SIM) sheet_osc --corner slow --at code=7 --at temp=$(SHEET_TEMPS) --at vdd=1.08,1.2,1.32 --out $(DATASHEET)/freq_slow
	$(DATASHEET_SIM) sheet_osc --corner fast --at code=51 --at temp=$(SHEET_TEMPS) --at vdd=1.08,1.2,1.32 --out $(DATASHEET)/freq_fast
	$(DATASHEET_SIM) sheet_osc --corner tt --at code=0,8,16,26,32,40,48,56,63 --out $(DATASHEET)/freq_code
	$(DATASHEET_SIM) sheet_current --corner tt,slow,fast --at code=26 --at temp=-20,27,85 --at vdd=1.08,1.32 --out $(DATASHEET)/current
	$(DATASHEET_SIM) wake_wave --corner tt,slow,fast --at code=26 --out $(DATASHEET)/wake
	$(DATASHEET_SIM) supply_step --corner tt,slow,fast --at code=26 --at vdd=1.2 --out $(DATASHEET)/supply_step
	$(DATASHEET_SIM) supply_step --corner tt --at code=26 --at vdd=1.2 --at phase=0.25,0.5,0.75 --out $(DATASHEET)/supply_phase
	$(SIGNOFF) sim $(CONFIG) model --corner tt,slow,fast --samples 0 -j $(DATASHEET_JOBS) --out $(DATASHEET)/model
	$(DATASHEET_SIM) resistor_noise --corner tt,slow,fast --out $(DATASHEET)/resistor_noise

# The plots alone, from the runs already under build/datasheet.
datasheet-plots:
	$(PYTHON) scripts/plot_datasheet.py $(DATASHEET) doc
	$(PYTHON) scripts/plot_budget.py $(DATASHEET)/model/spec/model doc/model_budget.png

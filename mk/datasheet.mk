# -----------------------------------------------------------------------------
# datasheet.mk    Datasheet runs and curves, outside CI
# -----------------------------------------------------------------------------

DATASHEET_RUNS := build/datasheet
DATASHEET_JOBS ?= 1
DATASHEET_TEMPS := -40,-15,10,35,60,85

.PHONY: datasheet-runs datasheet-plots

# Span against temperature at the three process corners, the sweep and the
# wake-up waveform at the CI corners, 30 mismatch samples at 0.15 V, and the
# noise runs of the jitter estimate
datasheet-runs: all
	$(SIGNOFF) sim signoff/weimod.toml sweep --corner tt,ss_cold,ff_hot --samples 0 \
	    --at temp=$(DATASHEET_TEMPS) -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/temperature
	$(SIGNOFF) sim signoff/weimod.toml sweep wake --corner tt,ss_cold,ff_hot --samples 0 \
	    -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/corners
	$(SIGNOFF) sim signoff/weimod.toml offtime --corner tt --samples 30 \
	    -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/spread
	$(SIGNOFF) sim signoff/weimod.toml noise --corner tt,ss_cold,ff_hot \
	    -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/noise
	git rev-parse --short HEAD > $(DATASHEET_RUNS)/commit

# The curves, from the runs above
datasheet-plots: venv
	$(VENV_PY) scripts/datasheet_plots.py $(DATASHEET_RUNS) doc

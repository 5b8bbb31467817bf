# -----------------------------------------------------------------------------
# Makefile    Weimod netlists, controller, simulation and tests
# -----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
SIGNOFF  ?= signoff
VENV     := build/venv
VENV_PY  := $(VENV)/bin/python

CELLS       := weimod_mirror weimod_steer weimod_tcap weimod_comp weimod_drv
NETLIST_DIR := build/netlist
NETLISTS    := $(CELLS:%=$(NETLIST_DIR)/%.spice)
XSCHEMRC    := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SIM_DIR     := build/signoff/weimod.sim.sweep/spec/sweep/tt
PLOT_DIR    := build/plots

.PHONY: all netlist venv sim plots test signoff range clean
all: netlist ctrl

include mk/ctrl.mk
include mk/layout.mk
include mk/datasheet.mk
include mk/flow.mk

# =============================================================================
# Leaf-cell netlists
# =============================================================================

netlist: $(NETLISTS)

# xschem keeps its state in ~/.xschem and stops without it, so the folder is
# made first, also under an empty HOME.
$(NETLIST_DIR)/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(NETLIST_DIR) "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(NETLIST_DIR) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*" >&2; rm -f $@; exit 1; }

# =============================================================================
# Python packages
# =============================================================================

# The plots and tests import packages that a fresh machine lacks, so they are
# installed from requirements.txt into a virtual environment under build/.
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV_PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# =============================================================================
# Main job and tests
# =============================================================================

# Off-time sweep at tt, its table and its plot
sim: all venv
	$(SIGNOFF) sim signoff/weimod.toml sweep --corner tt --samples 0
	@mkdir -p $(PLOT_DIR)
	$(VENV_PY) scripts/plot_sweep.py $(SIM_DIR)/sweep.txt $(PLOT_DIR)/offtime_tt.png \
	    --run "signoff sim signoff/weimod.toml sweep --corner tt, drawn core cells extracted"

# The datasheet's plot, from the run of make sim
plots: sim
	cp $(PLOT_DIR)/offtime_tt.png doc/offtime_tt.png

test: all venv
	$(VENV_PY) -m pytest -q -p no:cacheprovider tests

signoff: all
	$(SIGNOFF) run signoff/weimod.toml

# =============================================================================
# Whole specified range, outside CI
# =============================================================================

# Every process corner at both supply ends and both temperature ends, and the
# passives crossed against the transistors, then 30 mismatch samples of the
# sweep at the two lowest-span and the two highest-span points of the nominal
# run (design notes, 34: 51.1 and 51.2 mV, 94.1 and 93.0 mV, extracted core).
RANGE_CONFIG  := signoff/range/weimod_range.toml
RANGE_CORNERS := $(shell sed -n 's/^name *= *"\(.*\)"/\1/p' $(RANGE_CONFIG) | paste -sd, -)
RANGE_ENDS    := ff_1v98_cold,ff_1v62_cold,ss_1v62_hot,ss_1v98_hot
RANGE_JOBS    ?= 2

range: all
	$(SIGNOFF) sim $(RANGE_CONFIG) sweep offtime wake --samples 0 -j $(RANGE_JOBS) \
	    --corner tt,ss_cold,ff_hot,$(RANGE_CORNERS) --out build/range/nominal
	$(SIGNOFF) sim $(RANGE_CONFIG) sweep --corner $(RANGE_ENDS) --samples 30 -j $(RANGE_JOBS) \
	    --out build/range/mismatch

# =============================================================================
# Comparator offset budget and ramp coupling, outside CI
# =============================================================================

# Figures only, so signoff run leaves both benches out. The budget runs on
# the extracted comparator, or on its schematic with BUDGET_VIEW=--schematic.
.PHONY: budgets
BUDGET_VIEW ?=

budgets: all
	$(SIGNOFF) sim signoff/weimod_comp.toml offset_budget --corner tt,ss_cold,ff_hot \
	    --samples 0 $(BUDGET_VIEW) --out build/budgets/offset
	$(SIGNOFF) sim signoff/weimod_mirror.toml ramp_coupling --corner tt \
	    --samples 0 --out build/budgets/coupling

# =============================================================================
# Model sweep and typical values, outside CI
# =============================================================================

# The model bench at each CI corner, then a summary of the model's off-time
# from 0 to vdd in 1 mV steps, its parameters from that corner's block runs.
.PHONY: model-sweep model-typical
MODEL_CORNERS  := tt ss_cold ff_hot
MODEL_DIR      := build/model
TYPICAL_PARAMS := model/weimod_core_tt.params
TYPICAL_RUN    ?= the tt run of the model bench at commit $(shell git rev-parse --short HEAD)

model-sweep: all
	@mkdir -p $(MODEL_DIR)
	@for corner in $(MODEL_CORNERS); do \
	    echo "model bench at $$corner"; \
	    $(SIGNOFF) sim signoff/weimod.toml model --corner $$corner --samples 0 -j 1 \
	        --out $(MODEL_DIR)/$$corner > $(MODEL_DIR)/$$corner.log 2>&1 \
	        || { cat $(MODEL_DIR)/$$corner.log; exit 1; }; \
	done
	$(PYTHON) scripts/model_summary.py \
	    $(foreach corner,$(MODEL_CORNERS),$(MODEL_DIR)/$(corner)/spec/model/$(corner)/model_sweep.txt)

# The model's typical values from the parameter file of the model bench at
# tt, which is committed beside the model. The controller benches run on them.
model-typical: all
	@mkdir -p $(MODEL_DIR)
	$(SIGNOFF) sim signoff/weimod.toml model --corner tt --samples 0 -j 1 \
	    --out $(MODEL_DIR)/tt > $(MODEL_DIR)/tt.log 2>&1 || { cat $(MODEL_DIR)/tt.log; exit 1; }
	cp $(MODEL_DIR)/tt/spec/model/tt/weimod_core_model.params $(TYPICAL_PARAMS)
	$(PYTHON) scripts/model_typical.py $(TYPICAL_PARAMS) --run "$(TYPICAL_RUN)"

clean:
	rm -rf build

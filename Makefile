# -----------------------------------------------------------------------------
# Makefile    Weimod netlists, controller, simulation and tests
# -----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
SIGNOFF  ?= signoff

CELLS       := weimod_mirror weimod_steer weimod_tcap weimod_comp weimod_drv
NETLIST_DIR := build/netlist
NETLISTS    := $(CELLS:%=$(NETLIST_DIR)/%.spice)
XSCHEMRC    := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SIM_DIR     := build/signoff/weimod.sim.sweep/spec/sweep/tt

.PHONY: all netlist sim test signoff clean
all: netlist ctrl

include mk/ctrl.mk
include mk/layout.mk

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
# Main job and tests
# =============================================================================

# Off-time sweep at tt, its table and its plot
sim: all
	$(SIGNOFF) sim signoff/weimod.toml sweep --corner tt --samples 0
	$(PYTHON) scripts/plot_sweep.py $(SIM_DIR)/sweep.txt doc/offtime_tt.png \
	    --run "signoff sim signoff/weimod.toml sweep --corner tt, schematic"

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/weimod.toml

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# ctrl.mk    Cycle controller synthesis and gate netlist
# -----------------------------------------------------------------------------

CTRL_BUILD      := build/ctrl
CTRL_LIBERTY    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: ctrl
ctrl: $(CTRL_BUILD)/weimod_ctrl.v $(CTRL_BUILD)/weimod_ctrl.spice

# Mapped netlist
# PDK_ROOT is passed explicitly because a make variable set with ?= is not
# exported, and the Yosys script reads it from the environment.
$(CTRL_BUILD)/weimod_ctrl.v: rtl/weimod_ctrl.sv synth/weimod_ctrl.ys $(CTRL_LIBERTY)
	@mkdir -p $(CTRL_BUILD)
	PDK_ROOT='$(PDK_ROOT)' yosys -q -l $(CTRL_BUILD)/weimod_ctrl_yosys.log -s synth/weimod_ctrl.ys

# Gate netlist for ngspice
$(CTRL_BUILD)/weimod_ctrl.spice: $(CTRL_BUILD)/weimod_ctrl.v scripts/gate_netlist.py $(CTRL_CELL_SPICE)
	python3 scripts/gate_netlist.py $< $(CTRL_CELL_SPICE) > $@.tmp
	mv $@.tmp $@

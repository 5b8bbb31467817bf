# -----------------------------------------------------------------------------
# ctrl.mk    Cycle controller, routed netlist and logic view
# -----------------------------------------------------------------------------

CTRL_BUILD      := build/ctrl
CTRL_CELL_V     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CTRL_CELL_MODEL := $(CTRL_CELL_V)/primitives.v $(CTRL_CELL_V)/sky130_fd_sc_hd.v
CTRL_ROUTED     := build/flow/work/results/sky130hd/weimod_ctrl/base/6_final.v
CTRL_FLOW_SRC   := rtl/weimod_ctrl.sv flow/run_flow.py flow/config.mk flow/weimod_ctrl.sdc \
                   flow/conb_padding.tcl flow/corner_slack.tcl flow/async_delay.tcl

.PHONY: ctrl
ctrl: $(CTRL_BUILD)/weimod_ctrl_routed.v $(CTRL_BUILD)/weimod_ctrl.vvp $(CTRL_BUILD)/pdpulse_driver.vvp \
      $(CTRL_BUILD)/pdpulse_low_driver.vvp

# Routed netlist
$(CTRL_BUILD)/weimod_ctrl_routed.v: $(CTRL_FLOW_SRC)
	@mkdir -p $(CTRL_BUILD)
	$(FLOW_RUN) > $(CTRL_BUILD)/flow.log 2>&1 || { cat $(CTRL_BUILD)/flow.log; exit 1; }
	cp $(CTRL_ROUTED) $@

# Logic view for the whole-circuit benches
# ngspice runs the routed netlist in Icarus through d_cosim, each cell with
# the kit's functional model and 1 ns of delay.
$(CTRL_BUILD)/weimod_ctrl.vvp: rtl/weimod_ctrl_cosim.sv $(CTRL_BUILD)/weimod_ctrl_routed.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s weimod_ctrl_cosim -o $@ $^ $(CTRL_CELL_MODEL)

# Controller with the pdpulse bench's timer and pulse, and with the
# pdpulse_low bench's, whose timer samples gate on clk (SYNC_TIMER) and whose
# pulse is placed by the clock (PD_EDGE)
$(CTRL_BUILD)/pdpulse_driver.vvp: benches/pdpulse_driver.sv $(CTRL_BUILD)/weimod_ctrl_routed.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s pdpulse_driver -o $@ $^ $(CTRL_CELL_MODEL)

$(CTRL_BUILD)/pdpulse_low_driver.vvp: benches/pdpulse_driver.sv $(CTRL_BUILD)/weimod_ctrl_routed.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -DSYNC_TIMER -DPD_EDGE=9 -s pdpulse_driver -o $@ $^ $(CTRL_CELL_MODEL)

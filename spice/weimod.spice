* ----------------------------------------------------------------------------
* weimod.spice   Weimod whole circuit, analog macro and controller
* ----------------------------------------------------------------------------

.subckt weimod vdd vss vctrl ibias vref pd clk ton_end gate ready tmax

xcore vdd vss vctrl ibias vref pd rst trip weimod_core

* controller inputs, one cell input each
xlclk  clk     vss vss vdd vdd clk_b     sky130_fd_sc_hd__inv_1
xlton  ton_end vss vss vdd vdd ton_end_b sky130_fd_sc_hd__inv_1
xltrip trip    vss vss vdd vdd trip_b    sky130_fd_sc_hd__inv_1
xlpd   pd      vss vss vdd vdd pd_b      sky130_fd_sc_hd__inv_1

* controller logic
* The routed netlist runs in Icarus, each cell with the kit's functional
* model, 1 ns for each flip-flop and no gate delay. Its outputs leave through kit buffers, so that
* rst reaches the core with a cell's own edge and drive.
ain   [clk ton_end trip pd] [clk_d ton_end_d trip_d pd_d] weimod_logic_in
alog  [clk_d ton_end_d trip_d pd_d] [gate_d rst_d ready_d tmax_d] weimod_ctrl_logic
aout  [gate_d rst_d ready_d tmax_d] [gate_a rst_a ready_a tmax_a] weimod_logic_out
xogate  gate_a  vss vss vdd vdd gate  sky130_fd_sc_hd__buf_2
xorst   rst_a   vss vss vdd vdd rst   sky130_fd_sc_hd__buf_2
xoready ready_a vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
xotmax  tmax_a  vss vss vdd vdd tmax  sky130_fd_sc_hd__buf_2

* estimated wire loads
cwrst  rst  vss 10f
cwtrip trip vss 10f

.ends weimod

.model weimod_logic_in  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model weimod_logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)
.model weimod_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/weimod_ctrl.vvp"]

* ----------------------------------------------------------------------------
* model_blocks.spice   weimod_core with its ramp node on a source
* ----------------------------------------------------------------------------

.include benches/common.spice
.include benches/trip_load.spice

* digital inputs through kit buffers
vpd  pd_src  0 0
vrst rst_src 0 pwl(0 0 1 0)
xbpd  pd_src  0 0 vdd vdd pd  sky130_fd_sc_hd__buf_2
xbrst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

* The bench writes weimod_core_ramp from spice/weimod_core.spice at each run,
* with the ramp node brought out as a ninth pin. i(vramp) is the charge
* current into the source.
xdut  vdd 0 vctrl ibias vref pd rst trip ramp weimod_core_ramp
vramp ramp 0 pwl(0 0 1 0)

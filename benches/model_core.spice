* ----------------------------------------------------------------------------
* model_core.spice   weimod_core as the off-time benches drive it
* ----------------------------------------------------------------------------

.include spice/weimod_core.spice
.include benches/common.spice
.include benches/trip_load.spice

* digital inputs through kit buffers
* The reset rises again at trst, so that the fall of trip is seen.
vpd  pd_src  0 0
vrst rst_src 0 pwl(0 {vdd} 300n {vdd} 301n 0 {trst} 0 {trst + 1n} {vdd})
xbpd  pd_src  0 0 vdd vdd pd  sky130_fd_sc_hd__buf_2
xbrst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

xdut vdd 0 vctrl ibias vref pd rst trip weimod_core

* supply.sp   Active and power-down supply current, weimod_core
* ----------------------------------------------------------------------------

.param vdd=1.8 vc=0.15
.include spice/weimod_core.spice
.include benches/common.spice
.include benches/trip_load.spice

* macro supply on its own source
vmacro vdda 0 {vdd}

* off-time cycles of 250 ns with 100 ns resets, then power-down from 3 us
vpd  pd_src  0 pwl(0 0 3u 0 3.001u {vdd})
vrst rst_src 0 pulse({vdd} 0 100n 1n 1n 250n 350n 8)
xbpd  pd_src  0 0 vdd vdd pd  sky130_fd_sc_hd__buf_2
xbrst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

xdut vdda 0 vctrl ibias vref pd rst trip weimod_core

.control
set num_threads=1
save i(vmacro)
tran 1n 8u 0 5n
meas tran iactive avg i(vmacro) from=100n to=2.9u
meas tran ipd avg i(vmacro) from=7u to=8u
let iactive_ua = -iactive * 1e6
let ipd_na = -ipd * 1e9
print iactive_ua ipd_na
.endc
.end

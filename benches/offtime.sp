* offtime.sp   Off-time at VCTRL 0.15 V and 1.1 V, weimod_core
* ----------------------------------------------------------------------------

.param vdd=1.8 vc=0.15
.include spice/weimod_core.spice
.include benches/common.spice
.include benches/trip_load.spice
.csparam half={vdd/2}

* digital inputs through kit buffers
vpd  pd_src  0 0
vrst rst_src 0 pwl(0 {vdd} 300n {vdd} 301n 0)
xbpd  pd_src  0 0 vdd vdd pd  sky130_fd_sc_hd__buf_2
xbrst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

xdut vdd 0 vctrl ibias vref pd rst trip weimod_core

.control
set num_threads=1
save v(rst) v(trip)

* floor
alter vvctrl dc = 0.15
tran 0.2n 1u 0 1n
meas tran rst_fall when v(rst)=$&half fall=1
meas tran trip_low when v(trip)=$&half rise=1
let t015_ns = (trip_low - rst_fall) * 1e9
print t015_ns

* plateau
* The window runs past the controller's 8 us guard, so that any off-time
* the controller would wait for is measured.
alter vvctrl dc = 1.1
tran 1n 8.5u 0 4n
meas tran rst_fall when v(rst)=$&half fall=1
meas tran trip_high when v(trip)=$&half rise=1
let t110_us = (trip_high - rst_fall) * 1e6
print t110_us
.endc
.end

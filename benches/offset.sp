* offset.sp   Comparator input offset, weimod_comp
* ----------------------------------------------------------------------------

.param vdd=1.8 vc=0.15
.include benches/common.spice
.include benches/trip_load.spice
.csparam half={vdd/2}

* digital input through a kit buffer
vpd pd_src 0 0
xbpd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* input ramp, 2 mV/us up and down through 1 kOhm
vinp inp_src 0 pwl(0 0.46 5u 0.46 45u 0.54 50u 0.54 90u 0.46)
rinp inp_src inp 1k

* comparator with its own bias units
* x and ramp of the mirror are left open, so their units carry no current.
xmirror vdd 0 ibias pd pdb vbp vbc x ramp icmp weimod_mirror
xcomp   vdd 0 inp vref icmp pd pdb cmpout weimod_comp
xdrv    vdd 0 cmpout trip weimod_drv

.control
set num_threads=1
save v(inp) v(trip)
tran 20n 90u 0 50n

* trip points
* The rising and falling trips are averaged, so comparator delay and
* hysteresis cancel to first order.
meas tran vin_up find v(inp) when v(trip)=$&half rise=1
meas tran vin_down find v(inp) when v(trip)=$&half fall=1
let vos_mv = ((vin_up + vin_down) / 2 - 0.5) * 1e3
let hysteresis_mv = (vin_up - vin_down) * 1e3
print vos_mv hysteresis_mv
.endc
.end

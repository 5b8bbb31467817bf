* comp.sp   Trip delay on a 3 V/us ramp, weimod_comp
* ----------------------------------------------------------------------------

.param vdd=1.8
.include benches/trip_load.spice
.csparam half={vdd/2}

* supply
vdd vdd 0 {vdd}

* reference, 0.5 V behind 1 kOhm
vvref vref_src 0 0.5
rvref vref_src vref 1k

* icmp of four mirror units (0.89 uA) from a pfet mirror
iicmp nicmp 0 0.89u
xicmpdiode nicmp nicmp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xicmp      icmp  nicmp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pd low and pdb high through kit buffers
vpd  pd_src  0 0
vpdb pdb_src 0 {vdd}
xbpd  pd_src  0 0 vdd vdd pd  sky130_fd_sc_hd__buf_2
xbpdb pdb_src 0 0 vdd vdd pdb sky130_fd_sc_hd__buf_2

* ramp at 3 V/us through 1 kOhm, crossing 0.5 V at 1.1 us
vinp inp_src 0 pwl(0 0.2 1u 0.2 1.3u 1.1)
rinp inp_src inp 1k

xcomp vdd 0 inp vref icmp pd pdb cmpout weimod_comp

* trip driver stand-in, kit inverters near weimod_drv's two stages
xinv1 cmpout 0 0 vdd vdd mid  sky130_fd_sc_hd__inv_1
xinv2 mid    0 0 vdd vdd trip sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(inp) v(vref) v(cmpout) v(trip)
tran 0.1n 1.4u 0 0.2n
meas tran cross_at when v(inp)=v(vref) rise=1
meas tran out_at when v(cmpout)=$&half rise=1
meas tran trip_at when v(trip)=$&half rise=1
let delay_ns = (trip_at - cross_at) * 1e9
let comparator_ns = (out_at - cross_at) * 1e9
print delay_ns comparator_ns
.endc
.end

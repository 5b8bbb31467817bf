* steer.sp   Diversion of I1 by vctrl, weimod_steer
* ----------------------------------------------------------------------------

.param vdd=1.8
.csparam vfloor=0.15

* supply
vdd vdd 0 {vdd}

* I1 of 30 units (6.67 uA) from a pfet mirror
ii1 ni1 0 6.67u
xi1diode ni1 ni1 vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xi1      x   ni1 vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* vbc from the mirror's vbc diode at one unit current
ivbc vbc 0 0.222u
xvbc vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ramp held at the trip level
vramp ramp 0 0.5

* vctrl through the error amplifier's 10 kOhm, 10 mV/us
vvctrl vctrl_src 0 pwl(0 0 5u 0 125u 1.2)
rvctrl vctrl_src vctrl 10k

xdut vdd 0 vctrl vbc x ramp weimod_steer

.control
set num_threads=1
save v(vctrl) i(vramp)
tran 20n 125u 0 50n
let iramp = i(vramp)
meas tran iramp_floor find iramp when v(vctrl)=$&vfloor
meas tran full when iramp=2.22n fall=1
meas tran vfull find v(vctrl) at=full
let vfull_v = vfull
let floor_ua = iramp_floor * 1e6
print vfull_v floor_ua
.endc
.end

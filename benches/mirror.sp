* mirror.sp   I1 to I2 ratio, weimod_mirror
* ----------------------------------------------------------------------------

.param vdd=1.8 vc=0

* supply and the bias branch of the core benches; vctrl and vref are left
* unconnected here
.include benches/common.spice

* pd through a kit buffer, released after 1 us
vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xbpd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* x into the steering cascode (W/L 60/1), ramp at mid-swing
xcasc xs vbc x vdd sky130_fd_pr__pfet_01v8 L=1 W=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
vx   xs   0 0.25
vramp ramp 0 0.25

* comparator bias diode
xicmp icmp icmp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xdut vdd 0 ibias pd pdb vbp vbc x ramp icmp weimod_mirror

.control
set num_threads=1
save i(vx) i(vramp)
tran 10n 20u 0 20n
meas tran i1 avg i(vx) from=15u to=20u
meas tran i2 avg i(vramp) from=15u to=20u
let i1_ua = i1 * 1e6
let i2_ua = i2 * 1e6
let ratio = i1 / i2
print i1_ua i2_ua ratio
.endc
.end

* noise.sp   Charge-current and comparator noise for the jitter estimate
* ----------------------------------------------------------------------------

.param vdd=1.8 vc=0.15
.include benches/common.spice
.include benches/trip_load.spice
.csparam half={vdd/2}

vpd pd_src 0 0
xbpd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* charge current into a held ramp
* The ramp sits at 0.25 V, mid-way to vref. hsense turns the current of
* vhold into a voltage (1 V per A) for the noise analysis.
xmirror vdd 0 ibias pd pdb vbp vbc x ramp icmp weimod_mirror
xsteer  vdd 0 vctrl vbc x ramp weimod_steer
vhold   ramp 0 0.25
hsense  isense 0 vhold 1

* comparator held at its trip point
* A DC servo with a time constant of 1e9 s sets inp where cmpout sits at
* vdd/2, and is open at every frequency of the noise analysis. For the delay
* runs its gain is set to 0 and vstim ramps inp through the trip.
xcomp   vdd 0 inp vref icmp pd pdb cmpout weimod_comp
xdrv    vdd 0 cmpout trip weimod_drv
eerror  error 0 half_ref cmpout 1
vhalf   half_ref 0 {vdd/2}
rservo  error slow 1e9
cservo  slow 0 1
eservo  base 0 slow 0 1
vcenter centred base 0.5
vstim   inp_src centred pwl(0 0 1 0) ac 1
rinp    inp_src inp 1k

* ramp capacitor alone, charged by 1 uA from 0.1 us
xtcap   0 rst_cap cap weimod_tcap
vrstcap rst_cap 0 0
icharge 0 cap pwl(0 0 100n 0 101n 1u)

.control
set num_threads=1

* capacitance of weimod_tcap
tran 1n 1.1u 0 2n
meas tran v_start find v(cap) at=200n
meas tran v_end find v(cap) at=1u
let cap_pf = 1u * 800n / (v_end - v_start) * 1e12
print cap_pf
set cap_pf = "$&cap_pf"

* charge current and its noise at 0.15 V and 1.1 V
alter vvctrl dc = 0.15
op
let icharge015_ua = i(vhold) * 1e6
print icharge015_ua
set icharge015_ua = "$&icharge015_ua"
noise v(isense) vstim dec 20 100 10g
setplot noise1
wrdata noise_charge015.txt onoise_spectrum
setplot const

alter vvctrl dc = 1.1
op
let icharge110_ua = i(vhold) * 1e6
print icharge110_ua
set icharge110_ua = "$&icharge110_ua"
noise v(isense) vstim dec 20 100 10g
setplot noise3
wrdata noise_charge110.txt onoise_spectrum
setplot const

* comparator output noise at its trip point
noise v(cmpout) vstim dec 20 100 10g
setplot noise5
wrdata noise_comparator.txt onoise_spectrum inoise_spectrum
setplot const

* comparator delay at the ramp slopes of 0.15 V and 1.1 V
* Vectors of earlier plots are out of reach after a new analysis, so the
* figures travel as variables or are printed at once.
alter eservo gain = 0
let slope015 = $icharge015_ua * 1e-6 / ($cap_pf * 1e-12)
let slope110 = $icharge110_ua * 1e-6 / ($cap_pf * 1e-12)
let rampslope015_vus = slope015 * 1e-6
let rampslope110_vus = slope110 * 1e-6
print rampslope015_vus rampslope110_vus
let span015 = 0.3 / slope015
let span110 = 0.3 / slope110

alter @vstim[pwl] = [ 0 -0.05 $&span015 0.25 ]
tran 0.1n $&span015 0 0.2n
meas tran cross015 when v(inp)=v(vref) rise=1
meas tran out015 when v(cmpout)=$&half rise=1
let delay015_ns = (out015 - cross015) * 1e9
print delay015_ns

alter @vstim[pwl] = [ 0 -0.05 $&span110 0.25 ]
tran 1n $&span110 0 2n
meas tran cross110 when v(inp)=v(vref) rise=1
meas tran out110 when v(cmpout)=$&half rise=1
let delay110_ns = (out110 - cross110) * 1e9
print delay110_ns
.endc
.end

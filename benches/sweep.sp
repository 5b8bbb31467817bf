* sweep.sp   Off-time against VCTRL, weimod_core
* ----------------------------------------------------------------------------

.param vdd=1.8 vc=0.15
.include spice/weimod_core.spice
.include benches/common.spice
.include benches/trip_load.spice
.csparam half={vdd/2}
.csparam supply={vdd}

* digital inputs through kit buffers
vpd  pd_src  0 0
vrst rst_src 0 pwl(0 {vdd} 50n {vdd} 51n 0)
xbpd  pd_src  0 0 vdd vdd pd  sky130_fd_sc_hd__buf_2
xbrst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

xdut vdd 0 vctrl ibias vref pd rst trip weimod_core

* saturation voltage replicas
* Drawn cells come back from extraction with renumbered devices, so Vdsat of
* an I1 unit, of the comparator tail and of one ramp-side pair unit is read
* from bench copies that follow the terminals of the real ones.
etopg topg 0 xdut.vbp 0 1
etopd topd 0 xdut.x 0 1
xtop topd topg vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
etailg tailg 0 xdut.xcomp.vbt 0 1
etaild taild 0 xdut.xcomp.tail 0 1
xtail taild tailg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
epairg pairg 0 xdut.ramp 0 1
epaird paird 0 xdut.xcomp.o1 0 1
epairs pairs 0 xdut.xcomp.tail 0 1
xpair paird pairg pairs vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
save v(rst) v(trip) v(vref) v(xdut.ramp) v(xdut.x) v(xdut.xcomp.tail) v(xdut.xcomp.o1)
save @m.xtop.msky130_fd_pr__pfet_01v8[vdsat] @m.xtail.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xpair.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save v(ibias) v(nsinks) @m.xnsink.msky130_fd_pr__nfet_01v8[vdsat] @m.xncas.msky130_fd_pr__nfet_01v8[vdsat]
echo "vctrl toff" > sweep.txt

* headroom at the trip, VCTRL 0.15 V
alter vvctrl dc = 0.15
tran 0.5n 0.5u 0 2n
meas tran rst_fall when v(rst)=$&half fall=1
meas tran trip_at when v(trip)=$&half rise=1
meas tran ramp_at when v(xdut.ramp)=v(vref) rise=1
meas tran vtail find v(xdut.xcomp.tail) at=$&ramp_at
meas tran vx find v(xdut.x) at=$&ramp_at
meas tran dsat_tail find @m.xtail.msky130_fd_pr__pfet_01v8[vdsat] at=$&ramp_at
meas tran dsat_top find @m.xtop.msky130_fd_pr__pfet_01v8[vdsat] at=$&ramp_at
let tail_margin_mv = (supply - vtail - abs(dsat_tail)) * 1e3
let top_margin_mv = (supply - vx - abs(dsat_top)) * 1e3
let comp_delay_ns = (trip_at - ramp_at) * 1e9
print tail_margin_mv top_margin_mv comp_delay_ns

* pair saturation and ramp slope
meas tran slope_start_0 when v(xdut.ramp)=0.05 rise=1
meas tran slope_start_1 when v(xdut.ramp)=0.07 rise=1
meas tran slope_end_0 when v(xdut.ramp)=0.47 rise=1
meas tran slope_end_1 when v(xdut.ramp)=0.49 rise=1
let slope_change_pct = ((slope_start_1 - slope_start_0) / (slope_end_1 - slope_end_0) - 1) * 100
let pair_vsd = v(xdut.xcomp.tail) - v(xdut.xcomp.o1)
let pair_excess = (pair_vsd - abs(@m.xpair.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
meas tran pair_margin_mv min pair_excess from=$&slope_start_0 to=$&ramp_at
print pair_margin_mv slope_change_pct

* bias sink headroom at the trip
meas tran vpin find v(ibias) at=$&ramp_at
meas tran vsink find v(nsinks) at=$&ramp_at
meas tran dsat_sink find @m.xnsink.msky130_fd_pr__nfet_01v8[vdsat] at=$&ramp_at
meas tran dsat_cas find @m.xncas.msky130_fd_pr__nfet_01v8[vdsat] at=$&ramp_at
let sink_margin_mv = (vsink - dsat_sink) * 1e3
let sink_cascode_margin_mv = (vpin - vsink - dsat_cas) * 1e3
let ibias_pin_v = vpin
print sink_margin_mv sink_cascode_margin_mv ibias_pin_v
set previous = "200e-9"
destroy all

* floor, 10 mV steps, plateau
let points = 98
let k = 0
while k < points
  if k = 0
    let level = 0
  else
    if k = points - 1
      let level = supply
    else
      let level = 0.15 + 0.01 * (k - 1)
    end
  end
  set level = "$&level"
  alter vvctrl dc = $level
  let stop = 3 * $previous + 0.6u
  if stop > 7u
    let stop = 7u
  end
  set stop = "$&stop"
  tran 0.5n $stop 0 4n
  let trip_at = -1
  meas tran trip_at when v(trip)=$&half rise=1
  if trip_at < 0
    tran 0.5n 7u 0 4n
    let trip_at = -1
    meas tran trip_at when v(trip)=$&half rise=1
  end
  meas tran rst_fall when v(rst)=$&half fall=1
  if trip_at > 0
    let toff = trip_at - rst_fall
    set previous = "$&toff"
  else
    let toff = -1
  end
  echo "$level $&toff" >> sweep.txt
  let k = k + 1
  destroy all
end

* ramp run on past the trip at VCTRL = vdd
alter vvctrl dc = $&supply
tran 1n 10u 0 10n
wrdata rundown.txt v(xdut.ramp)
.endc
.end

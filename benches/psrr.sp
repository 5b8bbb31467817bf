* psrr.sp   Off-time shift for a 100 mV supply step mid-ramp, weimod_core
* ----------------------------------------------------------------------------

.param vdd=1.8 vc=0.9 tstep=10u dstep=0
.include spice/weimod_core.spice
.include benches/common.spice
.include benches/trip_load.spice
.csparam half={vdd/2}

* macro supply, stepped by dstep at tstep
vmacro vdda 0 pwl(0 {vdd} {tstep} {vdd} {tstep+10n} {vdd+dstep})

vpd  pd_src  0 0
vrst rst_src 0 pwl(0 {vdd} 50n {vdd} 51n 0)
xbpd  pd_src  0 0 vdd vdd pd  sky130_fd_sc_hd__buf_2
xbrst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

xdut vdda 0 vctrl ibias vref pd rst trip weimod_core

.control
set num_threads=1
save v(rst) v(trip)

* VCTRL for an off-time of about 1 us
let level = 0.85
let toff = 0
while level < 1.05
  alter vvctrl dc = $&level
  tran 0.5n 3u 0 4n
  let trip_at = -1
  meas tran trip_at when v(trip)=$&half rise=1
  meas tran rst_fall when v(rst)=$&half fall=1
  if trip_at > 0
    let toff = trip_at - rst_fall
    if toff > 1u
      break
    end
  end
  let level = level + 2m
end
let tmid = rst_fall + toff / 2
let level_mv = level * 1e3
let toff_ns = toff * 1e9
print level_mv toff_ns
set level = "$&level"
set tmid = "$&tmid"
set toff = "$&toff"

* same point, supply stepped mid-ramp
alterparam vc = $level
alterparam tstep = $tmid
alterparam dstep = 0.1
reset
tran 0.5n 3u 0 4n
meas tran step_fall when v(rst)=$&half fall=1
meas tran step_trip when v(trip)=$&half rise=1
let shift_pct = abs(step_trip - step_fall - $toff) / $toff * 100
print shift_pct
.endc
.end

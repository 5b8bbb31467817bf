* loop.sp   Off-time cycles at VCTRL 0.15 V and 1.1 V, weimod
* ----------------------------------------------------------------------------

.param vdd=1.8 vc=0.15
.include spice/weimod_core.spice
.include spice/weimod.spice
.include benches/common.spice
.include benches/ontime.spice
.csparam supply={vdd}

* clock, edges written in the control section
vclk clk_src 0 0
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* power-down release at 0.2 us
vpd  pd_src 0 pwl(0 {vdd} 200n {vdd} 201n 0)
xbpd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

xdut vdd 0 vctrl ibias vref pd clk ton_end gate ready tmax weimod
xontime clk gate ton_end vdd 0 ontime

.control
set num_threads=1
save v(gate) v(vctrl) v(xdut.trip)

* 20 MHz clock, phase-modulated at 0.7 MHz
* The clock is a PWL rather than a behavioural source so that every edge is
* a breakpoint. The modulation (11 % peak deviation) walks the trip across
* the clock period from cycle to cycle.
let edges = 1220
let index = vector(edges)
let at = index / 40e6
let pass = 0
while pass < 8
  let at = (index / 2 + 0.25 - 0.5 * sin(2 * pi * 0.7e6 * at)) / 20e6
  let pass = pass + 1
end
let high = supply * (1 - (index - 2 * floor(index / 2)))
let wave = vector(4 * edges)
let k = 0
while k < edges
  let wave[4 * k]     = at[k]
  let wave[4 * k + 1] = supply - high[k]
  let wave[4 * k + 2] = at[k] + 0.2n
  let wave[4 * k + 3] = high[k]
  let k = k + 1
end
alter @vclk[pwl] = wave

* VCTRL steps from 0.15 V to 1.1 V at 5.0 us
* The wake-up count holds the first off-time until about 1.7 us, so the step
* leaves room for eight cycles at 0.15 V after it at ss_cold.
alter @vvctrl[pwl] = [ 0 0.15 5.0u 0.15 5.01u 1.1 ]

* The time step is capped at 1 ns, as in the wake bench (design notes, 19).
tran 0.1n 30u 0 1n
wrdata loop.txt v(gate) v(vctrl) v(xdut.trip)
rusage totalcputime
.endc
.end

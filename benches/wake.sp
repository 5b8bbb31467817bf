* wake.sp   Wake-up from power-down at VCTRL 0.15 V, weimod
* ----------------------------------------------------------------------------

.param vdd=1.8 vc=0.15
.include spice/weimod_core.spice
.include spice/weimod.spice
.include benches/common.spice
.include benches/ontime.spice

* 20 MHz clock and power-down release at 0.5 us
vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
vpd  pd_src  0 pwl(0 {vdd} 500n {vdd} 501n 0)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbpd  pd_src  0 0 vdd vdd pd  sky130_fd_sc_hd__buf_2

xdut vdd 0 vctrl ibias vref pd clk ton_end gate ready tmax weimod
xontime clk gate ton_end vdd 0 ontime

.control
set num_threads=1
save v(gate) v(pd) v(xdut.trip) v(ready)
* The time step is capped at 1 ns: at fs, 1.62 V, 85 C with a 2 ns cap the
* off flip-flop's slave latch flipped with its clock low, 0.7 ns before the
* trip that should have cleared it (design notes, 19).
tran 0.1n 4.5u 0 1n
wrdata wake.txt v(gate) v(pd) v(xdut.trip) v(ready)
.endc
.end

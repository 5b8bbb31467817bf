* pdpulse_low.sp   A pd pulse inside an on-time at VCTRL 0.15 V, weimod
* ----------------------------------------------------------------------------
* As pdpulse.sp, at the shortest off-time. The driver places the 30 ns pulse
* 10 ns after edge 10 of the first off-time after the pd release (PD_EDGE in
* mk/ctrl.mk), so the next wake-up ends 40 clocks after that off-time started
* and gate rises again just after the edge where the user's timer registers
* the ton_end of the on-time that the pulse cut short (design review, R16).
* That ton_end must do nothing: every later on-time lasts the full 2 us.

.param vdd=1.8 vc=0.15
.include spice/weimod_core.spice
.include spice/weimod.spice
.include benches/common.spice

* 20 MHz clock
vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* whole circuit, as in pdpulse.sp
xcore vdd 0 vctrl ibias vref pd rst trip weimod_core
xlclk  clk  0 0 vdd vdd clk_b  sky130_fd_sc_hd__inv_1
xltrip trip 0 0 vdd vdd trip_b sky130_fd_sc_hd__inv_1
ain  [clk trip] [clk_d trip_d] weimod_logic_in
alog [clk_d trip_d] [gate_d rst_d ready_d tmax_d ton_end_d pd_d] pdpulse_low_logic
aout [gate_d rst_d ready_d tmax_d ton_end_d pd_d] [gate_a rst_a ready_a tmax_a ton_end_a pd_a] weimod_logic_out
xogate  gate_a    0 0 vdd vdd gate    sky130_fd_sc_hd__buf_2
xorst   rst_a     0 0 vdd vdd rst     sky130_fd_sc_hd__buf_2
xoready ready_a   0 0 vdd vdd ready   sky130_fd_sc_hd__buf_2
xotmax  tmax_a    0 0 vdd vdd tmax    sky130_fd_sc_hd__buf_2
xbton   ton_end_a 0 0 vdd vdd ton_end sky130_fd_sc_hd__buf_2
xbpd    pd_a      0 0 vdd vdd pd      sky130_fd_sc_hd__buf_2
cwrst  rst  0 10f
cwtrip trip 0 10f
.model pdpulse_low_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/pdpulse_low_driver.vvp"]

* The pulse ends near 2.2 us and the cut on-time would start near 3.9 us;
* three full on-times follow by 10.5 us.
.control
set num_threads=1
save v(gate) v(pd) v(ton_end)
tran 0.1n 11u 0 1n
wrdata pdpulse_low.txt v(gate) v(pd) v(ton_end)
.endc
.end

* pdpulse_low.sp   A pd pulse inside an on-time at VCTRL 0.15 V, weimod
* ----------------------------------------------------------------------------
* As pdpulse.sp, at the shortest off-time, with a user's timer that samples
* gate on clk and reloads at the first edge that sees it at 1 (SYNC_TIMER in
* mk/ctrl.mk). The driver places the 30 ns pulse 10 ns after edge 9 of the
* first off-time after the pd release (PD_EDGE), so the next wake-up ends 39
* clocks after that off-time started. gate then rises again just before the
* edge where the timer reloads, and there the timer registers the ton_end of
* the on-time that the pulse cut short, with gate already 1 (design review,
* R21). That ton_end must do nothing: every later on-time lasts the full
* 2 us.

.param vdd=1.8 vc=0.15
.include spice/weimod_core.spice
.include spice/weimod.spice
.include benches/common.spice
.include benches/pdpulse_circuit.spice

* controller with the timer and the pulse
.model pdpulse_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/pdpulse_low_driver.vvp"]

* The pulse ends near 2.2 us and the next on-time starts near 3.8 us;
* three full on-times follow by 10.5 us.
.control
set num_threads=1
save v(gate) v(pd) v(ton_end)
tran 0.1n 11u 0 1n
wrdata pdpulse_low.txt v(gate) v(pd) v(ton_end)
.endc
.end

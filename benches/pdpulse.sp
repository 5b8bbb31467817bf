* pdpulse.sp   A pd pulse inside an on-time at VCTRL 1.1 V, weimod
* ----------------------------------------------------------------------------

.param vdd=1.8 vc=1.1
.include spice/weimod_core.spice
.include spice/weimod.spice
.include benches/common.spice
.include benches/pdpulse_circuit.spice

* controller with the timer and the pulse
.model pdpulse_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/pdpulse_driver.vvp"]

.control
set num_threads=1
save v(gate) v(pd) v(ton_end)
tran 0.1n 27u 0 1n
wrdata pdpulse.txt v(gate) v(pd) v(ton_end)
.endc
.end

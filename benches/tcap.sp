* tcap.sp   Reset of the timing capacitor, weimod_tcap
* ----------------------------------------------------------------------------

.param vdd=1.8
.csparam half={vdd/2}

* supply
vdd vdd 0 {vdd}

* ramp current of I1 and I2 at VCTRL 0 (31 units), from a pfet mirror
iramp nramp 0 6.9u
xdiode  nramp nramp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=62 nf=1 ad=17.98 as=17.98 pd=124.58 ps=124.58
xsource ramp  nramp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=62 nf=1 ad=17.98 as=17.98 pd=124.58 ps=124.58

* rst through a kit buffer, 100 ns once the ramp has reached the rail
vrst rst_src 0 pwl(0 0 700n 0 701n {vdd} 800n {vdd} 801n 0)
xbrst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

xdut 0 rst ramp weimod_tcap

.control
set num_threads=1
save v(rst) v(ramp)
tran 0.1n 900n 0 0.2n
meas tran rst_rise when v(rst)=$&half rise=1
meas tran ramp_clear when v(ramp)=5m fall=1
meas tran ramp_held find v(ramp) at=795n
let clear_ns = (ramp_clear - rst_rise) * 1e9
let residual_mv = ramp_held * 1e3
print clear_ns residual_mv
.endc
.end

* ----------------------------------------------------------------------------
* model_ramp.spice   Ramp node and comparator, blocks wired as the core
* ----------------------------------------------------------------------------

.include benches/common.spice
.include benches/trip_load.spice

* digital inputs through kit buffers
* The reset rises again at trst, so that the fall of trip is seen.
vpd  pd_src  0 0
vrst rst_src 0 pwl(0 {vdd} 300n {vdd} 301n 0 {trst} 0 {trst + 1n} {vdd})
xbpd  pd_src  0 0 vdd vdd pd  sky130_fd_sc_hd__buf_2
xbrst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

* blocks wired as in weimod_core
xmirror vdd 0 ibias pd pdb vbp vbc x ramp icmp weimod_mirror
xsteer  vdd 0 vctrl vbc x ramp weimod_steer
xtcap   0 rst ramp weimod_tcap
xcomp   vdd 0 ramp vref icmp pd pdb cmpout weimod_comp
xdrv    vdd 0 cmpout trip weimod_drv

* the core's estimated wire loads
cwramp  ramp  0 30f
cwx     x     0 20f
cwvbc   vbc   0 20f
cwicmp  icmp  0 10f
cwtrip  trip  0 10f

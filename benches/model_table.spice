* ----------------------------------------------------------------------------
* model_table.spice   Charge current circuit, ramp held at mid-ramp
* ----------------------------------------------------------------------------

.include benches/common.spice
.include benches/trip_load.spice

* digital inputs through kit buffers
vpd  pd_src  0 0
xbpd pd_src  0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* blocks wired as in weimod_core
xmirror vdd 0 ibias pd pdb vbp vbc x ramp icmp weimod_mirror
xsteer  vdd 0 vctrl vbc x ramp weimod_steer
xcomp   vdd 0 ramp vref icmp pd pdb cmpout weimod_comp
xdrv    vdd 0 cmpout trip weimod_drv

* the core's estimated wire loads
cwx     x     0 20f
cwvbc   vbc   0 20f
cwicmp  icmp  0 10f
cwtrip  trip  0 10f

* ramp held; i(vhold) is the charge current
vhold ramp 0 0.25

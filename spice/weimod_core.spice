* ----------------------------------------------------------------------------
* weimod_core.spice   Weimod analog macro, leaf cells and wire loads
* ----------------------------------------------------------------------------

.subckt weimod_core vdd vss vctrl ibias vref pd rst trip

* leaf cells
xmirror vdd vss ibias pd pdb vbp vbc x ramp icmp weimod_mirror
xsteer  vdd vss vctrl vbc x ramp weimod_steer
xtcap   vss rst ramp weimod_tcap
xcomp   vdd vss ramp vref icmp pd pdb cmpout weimod_comp
xdrv    vdd vss cmpout trip weimod_drv

* estimated wire loads between blocks
cwramp  ramp  vss 30f
cwx     x     vss 20f
cwvbc   vbc   vss 20f
cwicmp  icmp  vss 10f
cwtrip  trip  vss 10f

.ends weimod_core

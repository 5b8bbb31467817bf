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
* Worst-case estimates until the core is drawn and extracted as one. The ramp
* runs about 150 um from the steering cell past the mirror to the capacitor
* and comparator, shielded by vss on the metal above and below, at about
* 0.6 fF/um. cmpout crosses from the comparator to the driver, and vref runs
* from its pin along the macro's edge to the comparator.
cwramp   ramp   vss 100f
cwcmpout cmpout vss 20f
cwvref   vref   vss 50f
cwx      x      vss 20f
cwvbc    vbc    vss 20f
cwicmp   icmp   vss 10f
cwtrip   trip   vss 10f

.ends weimod_core

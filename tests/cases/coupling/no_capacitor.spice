* no_capacitor.spice   Devices only, as from an extraction without parasitics
.subckt cell vdd vss ramp vbc
X0 ramp vbc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
X1 vss vss ramp vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends cell

* ramp_bare.spice   Wiring capacitance on every net but the ramp
.subckt cell vdd vss ramp vbc
X0 ramp vbc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
C0 vbc vdd 1.2e-14
C1 vdd vss 3e-13
.ends cell

* garbled.spice   A capacitor written without its name
.subckt cell vdd vss ramp
C0 ramp vdd 1e-16
vss ramp 2e-15
.ends cell

* bad_value.spice   A capacitance that is not a number
.subckt cell vdd vss ramp
C0 ramp vdd 1e-16
C1 ramp vss two
.ends cell

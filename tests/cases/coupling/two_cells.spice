* two_cells.spice   Two subcircuits in one netlist
.subckt first vdd vss ramp
C0 ramp vdd 1e-16
.ends first
.subckt second vdd vss ramp
C0 ramp vss 1e-15
.ends second

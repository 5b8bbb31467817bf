* ramp_small.spice   Shielded ramp with a resistive piece
.subckt cell vdd vss ramp vbp y
X0 vdd vbp y vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X1 ramp vbc y vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
R0 ramp ramp__1 12.5
C0 ramp vss 4.5e-15
C1 vss ramp__1 2f
C2 ramp vdd 0.25fF
C3 vbp ramp
+ 1.5e-16
C4 ramp__1 y 0.0003p
C5 vdd vss 3.0e-13
C6 vbp vdd 1e-13
.ends cell

* ----------------------------------------------------------------------------
* ontime.spice   Bench on-time, ton_end two clocks after gate
* ----------------------------------------------------------------------------

.subckt ontime clk gate ton_end vdd vss

* gate samples, held clear while gate is low
xfirst  clk gate   gate vss vss vdd vdd first  sky130_fd_sc_hd__dfrtp_1
xsecond clk first  gate vss vss vdd vdd second sky130_fd_sc_hd__dfrtp_1
xthird  clk second gate vss vss vdd vdd third  sky130_fd_sc_hd__dfrtp_1

* one-cycle pulse
xpulse third second vss vss vdd vdd ton_end sky130_fd_sc_hd__and2b_1

.ends ontime

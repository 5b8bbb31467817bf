* ----------------------------------------------------------------------------
* trip_load.spice   Core trip load, one cell input and wire
* ----------------------------------------------------------------------------

xtripload trip 0 0 vdd vdd trip_b sky130_fd_sc_hd__inv_1
ctripwire trip 0 20f

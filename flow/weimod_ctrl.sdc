# -----------------------------------------------------------------------------
# weimod_ctrl.sdc    Controller timing constraints
# -----------------------------------------------------------------------------

# Clock
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Synchronous input
# ton_end comes from a register of the user's logic on clk. Its minimum delay
# is taken as 0 because the skew between that logic and this block is unknown.
set_input_delay -clock clk -max 10 [get_ports ton_end]
set_input_delay -clock clk -min 0 [get_ports ton_end]

# Synchronous outputs
set_output_delay -clock clk -max 10 [get_ports {ready tmax}]
set_output_delay -clock clk -min 0 [get_ports {ready tmax}]

# Asynchronous inputs
# trip (from the comparator) and pd arrive at any phase of clk. They reach the
# flops only at a synchroniser's first stage or at an asynchronous set or
# clear, so their hold and removal checks are cut, and a 5 ns bound takes the
# place of the setup and recovery checks. The zero input delay only gives the
# bound a start.
set_input_delay -clock clk 0 [get_ports {trip pd}]
set_max_delay 5 -ignore_clock_latency -from [get_ports {trip pd}]
set_false_path -hold -from [get_ports {trip pd}]

# Analog outputs
# gate and rst drive the core's switches, which no clock captures, so they
# keep no hold check and a 5 ns bound holds their paths from the clock. pd
# reaches gate through logic alone, so the bound from pd above times that
# path. Paths that pass through an asynchronous set or clear to a flop's
# output (trip to gate and rst through off, pd through armed, and pd to rst
# through its synchroniser and off) are left out of the flow's own timing,
# because OpenSTA leaves set and clear arcs out by default. async_delay.tcl
# reports their delays after the flow with those arcs turned on.
set_max_delay 5 -to [get_ports {gate rst}]

* ----------------------------------------------------------------------------
* pdpulse_circuit.spice   Whole circuit of the pd-pulse benches
* ----------------------------------------------------------------------------
* As spice/weimod.spice, with the user's on-time timer and the pd pulse in
* the controller's logic simulation, because one ngspice run holds one
* Icarus simulation. Each deck defines pdpulse_logic on its own driver. pd
* reaches the core through a kit buffer. The bridges are the whole circuit's
* own.

* 20 MHz clock
vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* whole circuit
xcore vdd 0 vctrl ibias vref pd rst trip weimod_core
xlclk  clk  0 0 vdd vdd clk_b  sky130_fd_sc_hd__inv_1
xltrip trip 0 0 vdd vdd trip_b sky130_fd_sc_hd__inv_1
ain  [clk trip] [clk_d trip_d] weimod_logic_in
alog [clk_d trip_d] [gate_d rst_d ready_d tmax_d ton_end_d pd_d] pdpulse_logic
aout [gate_d rst_d ready_d tmax_d ton_end_d pd_d] [gate_a rst_a ready_a tmax_a ton_end_a pd_a] weimod_logic_out
xogate  gate_a    0 0 vdd vdd gate    sky130_fd_sc_hd__buf_2
xorst   rst_a     0 0 vdd vdd rst     sky130_fd_sc_hd__buf_2
xoready ready_a   0 0 vdd vdd ready   sky130_fd_sc_hd__buf_2
xotmax  tmax_a    0 0 vdd vdd tmax    sky130_fd_sc_hd__buf_2
xbton   ton_end_a 0 0 vdd vdd ton_end sky130_fd_sc_hd__buf_2
xbpd    pd_a      0 0 vdd vdd pd      sky130_fd_sc_hd__buf_2
cwrst  rst  0 10f
cwtrip trip 0 10f

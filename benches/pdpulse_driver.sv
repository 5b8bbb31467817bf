// -----------------------------------------------------------------------------
// pdpulse_driver.sv    Controller, on-time timer and pd pulse in one
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The user's on-time timer sends a one-cycle ton_end 40 clocks (2 us) after
// every rise of gate, and keeps counting when gate falls early. With
// SYNC_TIMER it samples gate on clk instead, reloads at the first edge that
// sees it at 1, and still registers at that edge the ton_end of a count that
// runs out there. pd is released at 0.2 us, and a 30 ns pd pulse inside the
// first on-time starts 10 ns after a clock edge, so no edge falls inside it:
// the first edge at least 0.3 us into that on-time, or, with PD_EDGE
// defined, edge PD_EDGE after the one that starts the first off-time (rst
// falls). The latter places the pulse by the clock whatever the off-time,
// because the next wake-up then ends PD_EDGE + 30 clocks after that first
// off-time started. With PD_EDGE at 10 gate rises again just after the edge
// where the first timer registers the ton_end of the cut on-time (design
// review, R16), and with PD_EDGE at 9 just before the edge where the
// synchronous timer does (design review, R21). These are the worst
// positions of the logic bench ctrlcase at off-times of 180 and 199 ns.
// One ngspice run holds one Icarus simulation, so the routed controller runs
// in the same one and the timer and the pulse reach it directly. The kit's
// cell models give only flops a delay, and pd forces gate low through logic
// alone, so the controller takes pd 1 ns late, for that path's 0.4 to 1.2 ns
// in the flow's timing. Otherwise gate would fall as pd rises, and the
// measurement could not see the pulse start inside an on-time.
module pdpulse_driver (
    input  logic [0:1] in,     // clk, trip
    output logic [0:5] out     // gate, rst, ready, tmax, ton_end, pd
);

    localparam int TIMER = 40;

    logic clk, trip, gate, rst, ready, tmax;
    logic ton_end = 1'b0, pd = 1'b1;
    wire  pd_in;
    int unsigned left = 0;

    assign clk  = in[0];
    assign trip = in[1];
    assign out  = {gate, rst, ready, tmax, ton_end, pd};

    assign #1 pd_in = pd;

    weimod_ctrl routed (.clk, .ton_end, .trip, .pd(pd_in), .gate, .rst, .ready, .tmax);

    // Timer
`ifdef SYNC_TIMER
    logic gate_sampled = 1'b0;

    always @(posedge clk) begin
        ton_end <= #1 (left == 1);
        if (gate && !gate_sampled) left = TIMER - 1;
        else if (left != 0)        left = left - 1;
        gate_sampled = gate;
    end
`else
    always @(posedge gate) left = TIMER;

    always @(posedge clk) begin
        ton_end <= #1 (left == 1);
        if (left != 0) left = left - 1;
    end
`endif

    // Power-down release and pulse
    initial begin
        #200 pd = 1'b0;
`ifdef PD_EDGE
        @(negedge rst);
        repeat (`PD_EDGE) @(posedge clk);
`else
        @(posedge gate);
        #300;
        @(posedge clk);
`endif
        #10 pd = 1'b1;
        #30 pd = 1'b0;
    end

endmodule

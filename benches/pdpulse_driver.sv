// -----------------------------------------------------------------------------
// pdpulse_driver.sv    Controller, on-time timer and pd pulse in one
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The user's on-time timer sends a one-cycle ton_end 40 clocks (2 us) after
// every rise of gate, and keeps counting when gate falls early. pd is
// released at 0.2 us, and 0.3 us into the first on-time a 30 ns pd pulse
// starts 10 ns after a clock edge, so no edge falls inside it.
// One ngspice run holds one Icarus simulation, so the routed controller runs
// in the same one and the timer and the pulse reach it directly.
module pdpulse_driver (
    input  logic [0:1] in,     // clk, trip
    output logic [0:5] out     // gate, rst, ready, tmax, ton_end, pd
);

    localparam int TIMER = 40;

    logic clk, trip, gate, rst, ready, tmax;
    logic ton_end = 1'b0, pd = 1'b1;
    int unsigned left = 0;

    assign clk  = in[0];
    assign trip = in[1];
    assign out  = {gate, rst, ready, tmax, ton_end, pd};

    weimod_ctrl routed (.clk, .ton_end, .trip, .pd, .gate, .rst, .ready, .tmax);

    // Timer
    always @(posedge gate) left = TIMER;

    always @(posedge clk) begin
        ton_end <= #1 (left == 1);
        if (left != 0) left = left - 1;
    end

    // Power-down release and pulse
    initial begin
        #200 pd = 1'b0;
        @(posedge gate);
        #300;
        @(posedge clk);
        #10 pd = 1'b1;
        #30 pd = 1'b0;
    end

endmodule

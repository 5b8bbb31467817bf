// -----------------------------------------------------------------------------
// ctrlcase.sv    A pd pulse inside an on-time, weimod_ctrl in Icarus
// -----------------------------------------------------------------------------
// The ramp is modelled: trip rises 4.7 us after rst falls (VCTRL 1.1 V) and
// falls 5 ns after rst rises. The user's on-time timer sends a one-cycle
// ton_end 40 clocks (2 us) after every rise of gate, whatever gate does in
// between. A pd pulse 0.3 us into the first on-time, 30 ns long and between
// two clock edges, starts an off-time, so the timer's ton_end for that on-time
// arrives while gate is 0.
// That ton_end must do nothing: every later on-time lasts the full 2 us.
//
// Printed figures:
//   short_ontimes  on-times after the pd pulse that end before 2 us
//   ontimes        on-times after the pd pulse that were checked
//   stale_seen     ton_end pulses sampled while gate was 0
//   stray_rises    rises of gate with trip at 0, that is not ending an off-time
//   pd_acted       1 if gate was 0 and rst 1 5 ns into the pd pulse

`timescale 1ns / 1ps

module ctrlcase;

    localparam real PERIOD_NS = 50.0;
    localparam real TOFF_NS   = 4700.0;
    localparam int  TIMER     = 40;

    logic clk = 1'b0, ton_end = 1'b0, trip = 1'b0, pd = 1'b1;
    wire  gate, rst, ready, tmax;

    weimod_ctrl dut (.clk, .ton_end, .trip, .pd, .gate, .rst, .ready, .tmax);

    always #(PERIOD_NS / 2) clk = !clk;

    // Ramp and comparator
    always @(negedge rst) begin : ramp
        #(TOFF_NS);
        if (!rst) trip = 1'b1;
    end
    always @(posedge rst) #5 trip = 1'b0;

    // User's on-time timer: one count per gate rise, kept running when gate
    // falls early
    int unsigned timer_left = 0;
    always @(posedge gate) timer_left = TIMER;
    always @(posedge clk) begin
        ton_end <= #1 (timer_left == 1);
        if (timer_left != 0) timer_left = timer_left - 1;
    end

    // Checks
    int   short_ontimes = 0, ontimes = 0, stale_seen = 0, stray_rises = 0;
    bit   cut_done = 1'b0, pd_acted = 1'b0;
    realtime rose_at;

    always @(posedge gate) begin
        rose_at = $realtime;
        if (!trip) stray_rises = stray_rises + 1;
    end
    always @(negedge gate) begin
        if (cut_done && !pd) begin
            ontimes = ontimes + 1;
            if ($realtime - rose_at < TIMER * PERIOD_NS) short_ontimes = short_ontimes + 1;
        end
    end
    always @(posedge clk) if (ton_end && !gate && !pd) stale_seen = stale_seen + 1;

    initial begin
        #210 pd = 1'b0;
        wait (gate === 1'b1);
        #300;
        // 30 ns pulse from 10 ns after a clock edge, so no edge falls inside
        @(posedge clk);
        #10 pd = 1'b1;
        #5  pd_acted = (gate === 1'b0) && (rst === 1'b1);
        #25 pd = 1'b0;
        cut_done = 1'b1;
        #60000;
        if (ontimes < 5) $fatal(1, "only %0d on-times after the pd pulse", ontimes);
        $display("short_ontimes = %0d", short_ontimes);
        $display("ontimes = %0d", ontimes);
        $display("stale_seen = %0d", stale_seen);
        $display("stray_rises = %0d", stray_rises);
        $display("pd_acted = %0d", pd_acted);
        $finish;
    end

    initial begin
        #100000 $fatal(1, "time-out");
    end

endmodule

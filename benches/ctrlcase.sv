// -----------------------------------------------------------------------------
// ctrlcase.sv    A pd pulse inside an on-time, weimod_ctrl in Icarus
// -----------------------------------------------------------------------------
// The ramp is modelled: trip rises a set off-time after rst falls and falls
// 5 ns after rst rises. The user's on-time timer sends a one-cycle ton_end
// 40 clocks (2 us) after every rise of gate, whatever gate does in between.
// A 30 ns pd pulse inside the first on-time after a wake-up starts a new
// wake-up, so the timer's ton_end for that on-time arrives later: in the
// wake-up or the next off-time, while gate is 0, or, when the next off-time
// is short, just after gate rises again, registered at an edge where gate was
// still 0 (design review, R16). Either way it must do nothing: every later
// on-time lasts the full 2 us.
//
// Cases: the pulse starts 10 ns after the first clock edge of that on-time
// and then every 25 ns (half a clock) up to 1985 ns later, 80 positions in
// all, at modelled off-times of 180 ns and 199 ns (VCTRL 0.15 V at tt and at
// ss_cold), 400 ns (the low end of the span) and 4.7 us (VCTRL 1.1 V). Each
// case starts from power-down with the timer cleared and checks the three
// on-times after the pulse. A case that does not reach them stops the run
// with an error.
//
// Printed figures:
//   short_ontimes     on-times after a pd pulse that end before 2 us, all cases
//   short_<T>ns       the same at the modelled off-time T
//   ontimes           on-times after the pd pulses that were checked
//   stale_seen        ton_end pulses after a pd pulse that the timer registered
//                     at an edge where gate was 0
//   stale_after_rise  those of them sampled after gate had risen again
//   stray_rises       rises of gate with trip at 0, that is not ending an off-time
//   pd_acted          1 if gate was 0 and rst 1 5 ns into every pd pulse
//   cases             cases completed
// A line "short at" gives the off-time and pulse position of each short
// on-time.

`timescale 1ns / 1ps

module ctrlcase;

    localparam real PERIOD_NS = 50.0;
    localparam int  TIMER     = 40;
    localparam int  POSITIONS = 80;
    localparam real STEP_NS   = 25.0;
    localparam int  CHECKED   = 3;
    localparam int  OFFTIMES  = 4;

    // Modelled off-times, a variable because Icarus takes no array parameter
    real offtimes_ns [OFFTIMES] = '{180.0, 199.0, 400.0, 4700.0};

    logic clk = 1'b0, ton_end = 1'b0, trip = 1'b0, pd = 1'b1;
    wire  gate, rst, ready, tmax;

    weimod_ctrl dut (.clk, .ton_end, .trip, .pd, .gate, .rst, .ready, .tmax);

    // Clock, rising at 25 ns and then every 50 ns
    always #(PERIOD_NS / 2) clk = !clk;

    function automatic real edge_at_or_after(input real at);
        return PERIOD_NS / 2 + PERIOD_NS * $ceil((at - PERIOD_NS / 2) / PERIOD_NS);
    endfunction

    // Ramp and comparator
    // Each fall of rst starts a ramp of its own, which trips only if rst has
    // stayed low since.
    real         toff_ns = 180.0;
    int unsigned ramp_id = 0;

    task automatic ramp(input int unsigned id);
        #(toff_ns);
        if (!rst && ramp_id == id) trip = 1'b1;
    endtask

    always @(negedge rst) begin
        ramp_id = ramp_id + 1;
        fork
            ramp(ramp_id);
        join_none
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
    // They count from the end of each case's pd pulse until the case ends.
    int  short_ontimes = 0, ontimes = 0, stale_seen = 0, stale_after_rise = 0;
    int  stray_rises = 0, cases = 0;
    int  short_at [OFFTIMES] = '{0, 0, 0, 0};
    int  offtime_index = 0, checked = 0;
    bit  measuring = 1'b0, pd_acted = 1'b1;
    bit  gate_at_edge = 1'b0;
    realtime rose_at = 0, pulse_into = 0;

    always @(posedge gate) begin
        rose_at = $realtime;
        if (!trip) stray_rises = stray_rises + 1;
    end
    always @(negedge gate) begin
        if (measuring && !pd) begin
            checked = checked + 1;
            ontimes = ontimes + 1;
            if ($realtime - rose_at < TIMER * PERIOD_NS) begin
                short_ontimes = short_ontimes + 1;
                short_at[offtime_index] = short_at[offtime_index] + 1;
                $display("short at toff %0.0f ns, pulse %0.1f ns into the on-time: %0.1f ns",
                         offtimes_ns[offtime_index], pulse_into, $realtime - rose_at);
            end
        end
    end

    // A ton_end sampled at this edge was registered at the edge before, so
    // gate_at_edge holds gate as it was at the edge that produced it.
    always @(posedge clk) begin
        if (measuring && ton_end && !gate_at_edge) begin
            stale_seen = stale_seen + 1;
            if (gate) stale_after_rise = stale_after_rise + 1;
        end
        gate_at_edge = gate;
    end

    // One case
    task automatic run_case(input int index, input int place);
        realtime first_edge, pulse_at;

        offtime_index = index;
        toff_ns       = offtimes_ns[index];
        checked       = 0;
        fork
            begin
                // Power-down for 10 clocks clears the controller, then the
                // timer
                pd = 1'b1;
                repeat (10) @(posedge clk);
                timer_left = 0;
                @(posedge clk);
                #10 pd = 1'b0;

                // Pulse inside the first on-time after the wake-up
                wait (gate === 1'b1);
                first_edge = edge_at_or_after(rose_at);
                pulse_at   = first_edge + 10 + STEP_NS * place;
                pulse_into = pulse_at - rose_at;
                #(pulse_at - $realtime) pd = 1'b1;
                #5 pd_acted = pd_acted && (gate === 1'b0) && (rst === 1'b1);
                #25 pd = 1'b0;

                measuring = 1'b1;
                wait (checked >= CHECKED);
            end
            begin
                #(4 * 1500 + (CHECKED + 2) * (toff_ns + 2100));
                $fatal(1, "case toff %0.0f ns, position %0d: %0d of %0d on-times",
                       toff_ns, place, checked, CHECKED);
            end
        join_any
        disable fork;
        measuring = 1'b0;
        cases = cases + 1;
    endtask

    initial begin
        for (int index = 0; index < OFFTIMES; index++)
            for (int place = 0; place < POSITIONS; place++)
                run_case(index, place);

        if (cases != OFFTIMES * POSITIONS || ontimes != cases * CHECKED)
            $fatal(1, "%0d cases and %0d on-times checked", cases, ontimes);
        $display("short_ontimes = %0d", short_ontimes);
        for (int index = 0; index < OFFTIMES; index++)
            $display("short_%0.0fns = %0d", offtimes_ns[index], short_at[index]);
        $display("ontimes = %0d", ontimes);
        $display("stale_seen = %0d", stale_seen);
        $display("stale_after_rise = %0d", stale_after_rise);
        $display("stray_rises = %0d", stray_rises);
        $display("pd_acted = %0d", pd_acted);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule

// -----------------------------------------------------------------------------
// ctrlcase.sv    A pd pulse inside an on-time, weimod_ctrl in Icarus
// -----------------------------------------------------------------------------
// The ramp is modelled: trip rises a set off-time after rst falls and falls
// 5 ns after rst rises. The user's on-time timer sends a one-cycle ton_end
// 40 clocks (2 us) after each on-time starts, whatever gate does in between.
// Two such timers take turns:
//   async  reloads on the rise of gate itself
//   sync   samples gate at each clock edge and reloads at the first edge that
//          sees it at 1
// A 30 ns pd pulse inside the first on-time after a wake-up starts a new
// wake-up, so the timer's ton_end for that on-time arrives later: in the
// wake-up or the next off-time, while gate is 0, or, when the next off-time
// is short, just after gate rises again. The async timer then registers it
// at an edge where gate was still 0 (design review, R16), the sync timer at
// the edge where it reloads, with gate already 1 (design review, R21).
// Either way it must do nothing: every later on-time lasts the full 2 us.
//
// Cases: the pulse starts 10 ns after the first clock edge of that on-time
// and then every 25 ns (half a clock) up to 1985 ns later, 80 positions in
// all, at modelled off-times of 180 ns and 199 ns (VCTRL 0.15 V at tt and at
// ss_cold), 400 ns (the low end of the span) and 4.7 us (VCTRL 1.1 V), with
// each timer. Each case starts from power-down with both timers cleared and
// checks the three on-times after the pulse. A case that does not reach them
// stops the run with an error.
//
// Printed figures, for each timer T (async, sync):
//   T_short_ontimes     on-times after a pd pulse that end before 2 us
//   T_short_<O>ns       the same at the modelled off-time O
//   T_stale_seen        ton_end pulses after a pd pulse that belong to an
//                       earlier on-time than the one in progress
//   T_stale_after_rise  those of them sampled after gate had risen again
//   T_stale_gate_high   those of them registered at an edge where gate was
//                       already 1 again
// and for both:
//   ontimes             on-times after the pd pulses that were checked
//   stray_rises         rises of gate with trip at 0, that is not ending an off-time
//   pd_acted            1 if gate was 0 and rst 1 5 ns into every pd pulse
//   cases               cases completed
// A line "short at" gives the timer, off-time and pulse position of each
// short on-time.

`timescale 1ns / 1ps

module ctrlcase;

    localparam real PERIOD_NS = 50.0;
    localparam int  TIMER     = 40;
    localparam int  POSITIONS = 80;
    localparam real STEP_NS   = 25.0;
    localparam int  CHECKED   = 3;
    localparam int  OFFTIMES  = 4;
    localparam int  TIMERS    = 2;

    // Modelled off-times and timer names, variables because Icarus takes no
    // array parameter
    real   offtimes_ns [OFFTIMES] = '{180.0, 199.0, 400.0, 4700.0};
    string timer_names [TIMERS]   = '{"async", "sync"};

    logic clk = 1'b0, trip = 1'b0, pd = 1'b1;
    wire  ton_end, gate, rst, ready, tmax;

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

    // On-times, numbered by the rises of gate
    int      ontime_id = 0, stray_rises = 0;
    realtime rose_at   = 0;

    // ========================================================================
    // User's on-time timers
    // ========================================================================

    // Each keeps counting when gate falls early, and remembers which on-time
    // its count and its ton_end belong to.
    int timer_index = 0;

    logic        async_ton_end = 1'b0, sync_ton_end = 1'b0;
    int unsigned async_left = 0, sync_left = 0;
    int          async_owner = 0, sync_owner = 0;
    int          async_ton_owner = 0, sync_ton_owner = 0;
    logic        sync_gate = 1'b0;

    assign ton_end = timer_index == 0 ? async_ton_end : sync_ton_end;

    // Reload on the rise of gate, in the block that numbers the on-times
    always @(posedge gate) begin
        ontime_id = ontime_id + 1;
        rose_at   = $realtime;
        if (!trip) stray_rises = stray_rises + 1;
        async_left  = TIMER;
        async_owner = ontime_id;
    end
    always @(posedge clk) begin
        async_ton_end   <= #1 (async_left == 1);
        async_ton_owner <= #1 async_owner;
        if (async_left != 0) async_left = async_left - 1;
    end

    // Reload at the first edge that sees gate at 1, one count short because
    // that edge is already one clock into the on-time. The ton_end of the
    // count that runs out at that edge is still registered.
    always @(posedge clk) begin
        sync_ton_end   <= #1 (sync_left == 1);
        sync_ton_owner <= #1 sync_owner;
        if (gate && !sync_gate) begin
            sync_left  = TIMER - 1;
            sync_owner = ontime_id;
        end else if (sync_left != 0) begin
            sync_left = sync_left - 1;
        end
        sync_gate = gate;
    end

    // ========================================================================
    // Checks
    // ========================================================================

    // They count from the end of each case's pd pulse until the case ends.
    int  short_ontimes [TIMERS] = '{0, 0};
    int  stale_seen [TIMERS] = '{0, 0}, stale_after_rise [TIMERS] = '{0, 0};
    int  stale_gate_high [TIMERS] = '{0, 0};
    int  async_short_at [OFFTIMES] = '{0, 0, 0, 0}, sync_short_at [OFFTIMES] = '{0, 0, 0, 0};
    int  ontimes = 0, cases = 0;
    int  offtime_index = 0, checked = 0;
    bit  measuring = 1'b0, pd_acted = 1'b1, gate_at_edge = 1'b0;
    realtime pulse_into = 0;


    always @(negedge gate) begin
        if (measuring && !pd) begin
            checked = checked + 1;
            ontimes = ontimes + 1;
            if ($realtime - rose_at < TIMER * PERIOD_NS) begin
                short_ontimes[timer_index] = short_ontimes[timer_index] + 1;
                if (timer_index == 0) async_short_at[offtime_index] = async_short_at[offtime_index] + 1;
                else                  sync_short_at[offtime_index]  = sync_short_at[offtime_index] + 1;
                $display("short at %s timer, toff %0.0f ns, pulse %0.1f ns into the on-time: %0.1f ns",
                         timer_names[timer_index], offtimes_ns[offtime_index], pulse_into,
                         $realtime - rose_at);
            end
        end
    end

    // A ton_end sampled at this edge was registered at the edge before, with
    // the owner of its count, and gate_at_edge holds gate as it was there.
    // The count of an on-time that pd cut has an owner below the on-time in
    // progress.
    always @(posedge clk) begin
        if (measuring && ton_end) begin
            if ((timer_index == 0 ? async_ton_owner : sync_ton_owner) != ontime_id || !gate) begin
                stale_seen[timer_index] = stale_seen[timer_index] + 1;
                if (gate) stale_after_rise[timer_index] = stale_after_rise[timer_index] + 1;
                if (gate_at_edge) stale_gate_high[timer_index] = stale_gate_high[timer_index] + 1;
            end
        end
        gate_at_edge = gate;
    end

    // ========================================================================
    // Cases
    // ========================================================================

    task automatic run_case(input int timer, input int index, input int place);
        realtime first_edge, pulse_at;

        timer_index   = timer;
        offtime_index = index;
        toff_ns       = offtimes_ns[index];
        checked       = 0;
        fork
            begin
                // Power-down for 10 clocks clears the controller, then the
                // timers
                pd = 1'b1;
                repeat (10) @(posedge clk);
                async_left = 0;
                sync_left  = 0;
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
                #(4 * 1500 + (CHECKED + 2) * (toff_ns + 2150));
                $fatal(1, "case %s timer, toff %0.0f ns, position %0d: %0d of %0d on-times",
                       timer_names[timer], toff_ns, place, checked, CHECKED);
            end
        join_any
        disable fork;
        measuring = 1'b0;
        cases = cases + 1;
    endtask

    initial begin
        for (int timer = 0; timer < TIMERS; timer++)
            for (int index = 0; index < OFFTIMES; index++)
                for (int place = 0; place < POSITIONS; place++)
                    run_case(timer, index, place);

        if (cases != TIMERS * OFFTIMES * POSITIONS || ontimes != cases * CHECKED)
            $fatal(1, "%0d cases and %0d on-times checked", cases, ontimes);
        for (int timer = 0; timer < TIMERS; timer++)
            $display("%s_short_ontimes = %0d", timer_names[timer], short_ontimes[timer]);
        for (int index = 0; index < OFFTIMES; index++)
            $display("async_short_%0.0fns = %0d", offtimes_ns[index], async_short_at[index]);
        for (int index = 0; index < OFFTIMES; index++)
            $display("sync_short_%0.0fns = %0d", offtimes_ns[index], sync_short_at[index]);
        for (int timer = 0; timer < TIMERS; timer++) begin
            $display("%s_stale_seen = %0d", timer_names[timer], stale_seen[timer]);
            $display("%s_stale_after_rise = %0d", timer_names[timer], stale_after_rise[timer]);
            $display("%s_stale_gate_high = %0d", timer_names[timer], stale_gate_high[timer]);
        end
        $display("ontimes = %0d", ontimes);
        $display("stray_rises = %0d", stray_rises);
        $display("pd_acted = %0d", pd_acted);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule

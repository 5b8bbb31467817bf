// -----------------------------------------------------------------------------
// ctrl.sv    Self-checking testbench of weimod_ctrl with the core model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl;

    localparam real PERIOD_NS   = 50.0;
    localparam int  WAKE_CLOCKS = 28;
    localparam int  MIN_CLOCKS  = 2;
    localparam int  MAX_CLOCKS  = 160;
    localparam int  TIMER       = 40;
    // Outputs settle this long after the event that moves them. It covers
    // two of the one-nanosecond flop delays given to the cell models in the
    // netlist run, as pd passes pd_sync on its way to off.
    localparam real SETTLE_NS   = 3.0;

`ifdef NETLIST
    localparam string PREFIX = "netlist_";
`else
    localparam string PREFIX = "";
`endif

    logic clk = 1'b0, ton_end = 1'b0, pd;
    logic bench_trip = 1'b0, drive_trip = 1'b0;
    logic clk_run = 1'b1;
    real  vctrl = 0.15;
    wire  trip, core_trip, gate, rst, ready, tmax;

    // ========================================================================
    // Circuit
    // ========================================================================

    weimod_ctrl dut (.clk, .ton_end, .trip, .pd, .gate, .rst, .ready, .tmax);

    weimod_core_model core (.vctrl, .pd, .rst, .trip(core_trip));

    // The cases that need a trip the model cannot make (a trip placed to a
    // few hundred ps, a trip inside the minimum off-time, a ramp that never
    // trips) drive trip from the testbench. Its trip falls 3 ns after rst
    // rises, as the core's does.
    assign trip = drive_trip ? bench_trip : core_trip;

    always @(posedge rst) #3 bench_trip = 1'b0;

    // Clock, stopped low while clk_run is 0
    always #(PERIOD_NS / 2) clk = clk_run ? !clk : 1'b0;

    // ========================================================================
    // Checks
    // ========================================================================

    int failures = 0, checks = 0, unknown = 0;

    task automatic fail(input string what);
        failures = failures + 1;
        $display("check failed at %0.3f ns: %s", $realtime, what);
    endtask

    task automatic check(input bit good, input string what);
        checks = checks + 1;
        if (!good) fail(what);
    endtask

    task automatic expect_outputs(input logic want_gate, want_rst, want_ready, want_tmax,
                                  input string what);
        check({gate, rst, ready, tmax} === {want_gate, want_rst, want_ready, want_tmax},
              $sformatf("%s: gate rst ready tmax %b%b%b%b, expected %b%b%b%b", what,
                        gate, rst, ready, tmax, want_gate, want_rst, want_ready, want_tmax));
    endtask

    // Unknown outputs, at every clock edge and every output change once pd,
    // asserted at time 0, has had SETTLE_NS to act
    // The reduction is used because Icarus 13 gives $isunknown of a
    // concatenation of nets as 1 when every bit is known.
    function automatic bit known_outputs();
        return (^{gate, rst, ready, tmax}) !== 1'bx;
    endfunction

    always @(posedge clk)
        if (!known_outputs()) begin
            unknown = unknown + 1;
            $display("unknown output at a clock edge at %0.3f ns", $realtime);
        end

    always @(gate or rst or ready or tmax)
        if ($realtime >= SETTLE_NS && !known_outputs()) begin
            unknown = unknown + 1;
            $display("unknown output at %0.3f ns: gate rst ready tmax %b%b%b%b",
                     $realtime, gate, rst, ready, tmax);
        end

    // Trip to gate, asynchronous
    realtime trip_rose = 0;
    always @(posedge trip) trip_rose = $realtime;

    int      gate_rises = 0;
    realtime gate_rose  = 0;
    always @(posedge gate) begin
        gate_rises = gate_rises + 1;
        gate_rose  = $realtime;
    end

    // ========================================================================
    // Stimulus helpers
    // ========================================================================

    task automatic edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    // ton_end high for the clock edge after the next one
    task automatic send_ton_end();
        @(posedge clk);
        #1 ton_end = 1'b1;
        @(posedge clk);
        #1 ton_end = 1'b0;
    endtask

    // Release of pd, then the wake-up count. The first off-time must start,
    // and ready rise, at edge WAKE_CLOCKS + 2 after the release: two edges of
    // synchroniser and then the count. Every edge before keeps gate 0, rst 1
    // and ready 0, with ton_end offered at two of them.
    // With trip_edge set, a 20 ns trip pulse from the testbench straddles that
    // edge, as the comparator's can while its bias settles. It is seen at the
    // start condition two edges later, so only a pulse at edge WAKE_CLOCKS
    // delays the first off-time, and ready with it, by one edge.
    task automatic wake_up(input string what, input bit offer_ton_end = 1'b1,
                           input int trip_edge = 0);
        int rises, last_edge;
        rises     = gate_rises;
        last_edge = WAKE_CLOCKS + 2;
        if (trip_edge == WAKE_CLOCKS) last_edge = last_edge + 1;
        for (int edge_index = 1; edge_index <= last_edge; edge_index++) begin
            @(posedge clk);
            expect_outputs(0, 1, 0, 0, $sformatf("%s, edge %0d of the wake-up", what, edge_index));
            if (edge_index == trip_edge - 1) begin
                drive_trip = 1'b1;
                fork
                    #(PERIOD_NS - 10) bench_trip = 1'b1;
                    #(PERIOD_NS + 10) bench_trip = 1'b0;
                join_none
            end
            if (offer_ton_end) #1 ton_end = (edge_index == 4 || edge_index == WAKE_CLOCKS);
        end
        drive_trip = 1'b0;
        #(SETTLE_NS);
        expect_outputs(0, 0, 1, 0, $sformatf("%s, first off-time at the end of the wake-up", what));
        check(gate_rises == rises, $sformatf("%s, gate held through the wake-up", what));
    endtask

    // Wait for the off-time that is running to end on a trip
    task automatic trip_ends_offtime(input string what);
        wait (trip === 1'b1);
        #(SETTLE_NS);
        expect_outputs(1, 1, 1, 0, $sformatf("%s, gate and rst rise with trip", what));
        check(gate_rose >= trip_rose && gate_rose - trip_rose <= SETTLE_NS,
              $sformatf("%s, gate rose %0.3f ns after trip", what, gate_rose - trip_rose));
    endtask

    // One off-time started by ton_end and ended by the model
    task automatic model_cycle(input string what);
        int rises;
        edges(4);
        send_ton_end();
        #(SETTLE_NS - 1);
        expect_outputs(0, 0, 1, 0, $sformatf("%s, off-time starts at ton_end", what));
        rises = gate_rises;
        trip_ends_offtime(what);
        check(gate_rises == rises + 1, $sformatf("%s, one gate rise", what));
        edges(6);
        expect_outputs(1, 1, 1, 0, $sformatf("%s, on-time held without ton_end", what));
    endtask

    // pd pulse of the given length, starting the given time after an edge
    task automatic pd_pulse(input real after_ns, input real length_ns, input string what);
        @(posedge clk);
        #(after_ns) pd = 1'b1;
        #5;
        expect_outputs(0, 1, 0, 0, $sformatf("%s, 5 ns into the pd pulse", what));
        #(length_ns - 5) pd = 1'b0;
    endtask

    // ========================================================================
    // Cases
    // ========================================================================

    // Off-time started by the bench's trip driver, from a settled on-time
    task automatic start_off_time(input string what, output realtime start);
        drive_trip = 1'b1;
        edges(4);
        send_ton_end();
        start = $realtime - 1;
        #(SETTLE_NS - 1);
        expect_outputs(0, 0, 1, 0, {what, ", off-time starts"});
    endtask

    // Trip across the clock phase
    // trip rises PHASE after the fourth edge of an off-time. The next
    // ton_end is registered at the first edge after the trip, or one edge
    // later when trip lands within 5 ns of that edge, so that gate is
    // already 1 at the edge that registers it (gate follows trip by a flop's
    // delay in the netlist run), and it is sampled at the edge after that,
    // inside the rst hold. The next off-time must wait for two edges of rst
    // and a synchronised trip of 0: edge 3 after the trip, or edge 4 when
    // trip was still high at the first edge after it.
    task automatic trip_phase(input real phase_ns);
        realtime start, trip_at, first_edge, ton_at, restart;
        bit      high_at_edge;
        int      rises;
        string   what;

        what = $sformatf("trip %0.1f ns after an edge", phase_ns);
        start_off_time(what, start);

        rises      = gate_rises;
        trip_at    = start + 3 * PERIOD_NS + phase_ns;
        first_edge = start + 4 * PERIOD_NS;
        ton_at     = first_edge + (phase_ns <= PERIOD_NS - 5 ? 0 : PERIOD_NS) + 1;
        fork
            #(ton_at - $realtime) ton_end = 1'b1;
            #(ton_at + PERIOD_NS - $realtime) ton_end = 1'b0;
        join_none
        fork
            begin
                #(trip_at - $realtime) bench_trip = 1'b1;
                #(SETTLE_NS);
                expect_outputs(1, 1, 1, 0, {what, ", gate and rst rise with trip"});
            end
            begin
                #(first_edge - 0.01 - $realtime) high_at_edge = trip;
            end
        join

        restart = first_edge + (2 + high_at_edge) * PERIOD_NS;
        for (realtime at = first_edge + PERIOD_NS; at < restart; at += PERIOD_NS) begin
            #(at + SETTLE_NS - $realtime);
            expect_outputs(1, 1, 1, 0, $sformatf("%s, rst held at edge %0.0f after the trip",
                                                 what, (at - first_edge) / PERIOD_NS + 1));
        end
        #(restart + SETTLE_NS - $realtime);
        expect_outputs(0, 0, 1, 0, $sformatf("%s, kept ton_end starts the off-time at edge %0d",
                                             what, 3 + high_at_edge));
        check(gate_rises == rises + 1, {what, ", one gate rise"});

        bench_trip = 1'b1;
        wait (gate === 1'b1);
        #(SETTLE_NS);
        drive_trip = 1'b0;
        edges(2);
    endtask

    // ton_end registered while gate was 0 (design review, R16)
    // trip rises PHASE after the fourth edge of an off-time, and a ton_end
    // registered at that edge, while gate was still 0, is sampled at the
    // first edge after the trip, while gate is 1. It must be discarded: no
    // off-time starts at the end of the rst hold or after it.
    task automatic ton_end_before_trip(input real phase_ns);
        realtime start, first_edge;
        int      rises;
        string   what;

        what = $sformatf("ton_end registered before a trip %0.1f ns after an edge", phase_ns);
        start_off_time(what, start);

        rises      = gate_rises;
        first_edge = start + 4 * PERIOD_NS;
        fork
            #(start + 3 * PERIOD_NS + phase_ns - $realtime) bench_trip = 1'b1;
            #(start + 3 * PERIOD_NS + 1 - $realtime) ton_end = 1'b1;
            #(first_edge + 1 - $realtime) ton_end = 1'b0;
        join
        for (int edge_index = 1; edge_index <= 4; edge_index++) begin
            #(first_edge + edge_index * PERIOD_NS + SETTLE_NS - $realtime);
            expect_outputs(1, 1, 1, 0, $sformatf("%s, on-time held at edge %0d after the trip",
                                                 what, edge_index + 1));
        end
        check(gate_rises == rises + 1, {what, ", one gate rise"});
        drive_trip = 1'b0;
        wait (gate === 1'b1);
        edges(2);
    endtask

    // Minimum off-time
    // A trip inside the first two clocks of an off-time is held, and gate and
    // rst rise at edge 2 of the off-time.
    task automatic minimum_guard(input real trip_ns);
        realtime start;
        string   what;

        what = $sformatf("trip %0.1f ns into the off-time", trip_ns);
        drive_trip = 1'b1;
        edges(4);
        @(posedge clk);
        #1 ton_end = 1'b1;
        @(posedge clk);
        start = $realtime;
        fork
            #(trip_ns) bench_trip = 1'b1;
            #1 ton_end = 1'b0;
        join

        if (trip_ns + SETTLE_NS < MIN_CLOCKS * PERIOD_NS) begin
            #(start + trip_ns + SETTLE_NS - $realtime);
            expect_outputs(0, 0, 1, 0, {what, ", held after the trip"});
        end
        for (int edge_index = 1; edge_index <= MIN_CLOCKS; edge_index++) begin
            if (start + edge_index * PERIOD_NS - 0.01 > $realtime) begin
                #(start + edge_index * PERIOD_NS - 0.01 - $realtime);
                expect_outputs(0, 0, 1, 0, $sformatf("%s, held before edge %0d", what, edge_index));
            end
        end
        #(start + MIN_CLOCKS * PERIOD_NS + SETTLE_NS - $realtime);
        expect_outputs(1, 1, 1, 0, {what, ", ends at the minimum"});
        drive_trip = 1'b0;
        edges(2);
    endtask

    // Maximum off-time
    // The ramp never trips. Gate and rst rise at edge MAX_CLOCKS of the
    // off-time with tmax, and tmax holds until the next off-time starts.
    task automatic maximum_guard();
        drive_trip = 1'b1;
        bench_trip = 1'b0;
        edges(4);
        send_ton_end();
        for (int edge_index = 1; edge_index <= MAX_CLOCKS; edge_index++) begin
            @(posedge clk);
            expect_outputs(0, 0, 1, 0, $sformatf("ramp without trip, edge %0d", edge_index));
        end
        #(SETTLE_NS);
        expect_outputs(1, 1, 1, 1, "ramp without trip, guard ends the off-time");
        edges(8);
        expect_outputs(1, 1, 1, 1, "ramp without trip, tmax held through the on-time");
        drive_trip = 1'b0;

        send_ton_end();
        #(SETTLE_NS - 1);
        expect_outputs(0, 0, 1, 0, "next off-time after the guard, tmax cleared");
        trip_ends_offtime("next off-time after the guard");
    endtask

    // On-time timer of the user
    // One count per gate rise, kept running when gate falls early
    bit          timer_enabled = 1'b0;
    int unsigned timer_left    = 0;
    int          stale_seen    = 0;

    always @(posedge gate) if (timer_enabled) timer_left = TIMER;
    always @(posedge clk) begin
        if (timer_enabled) begin
            if (ton_end && !gate && !pd) stale_seen = stale_seen + 1;
            ton_end <= #1 (timer_left == 1);
            if (timer_left != 0) timer_left = timer_left - 1;
        end
    end

    // pd pulse inside an on-time (design review, 11)
    // VCTRL 1.1 V, the timer ends each on-time 40 clocks after gate rises,
    // and a 30 ns pd pulse lands 0.3 us into an on-time. The timer's ton_end
    // for that on-time arrives in the off-time after the wake-up and must be
    // discarded, so every later on-time lasts the full 40 clocks.
    task automatic pd_pulse_in_ontime();
        vctrl = 1.1;
        edges(4);
        send_ton_end();
        #(SETTLE_NS);
        wait (gate === 1'b1);
        timer_enabled = 1'b1;
        timer_left = TIMER;
        edges(6);
        check(gate === 1'b1 && ready === 1'b1, "pd pulse sequence, pulse lands in an on-time");
        pd_pulse(10, 30, "pd pulse inside an on-time");
        wake_up("after the pd pulse inside an on-time", 1'b0);
        for (int cycle = 1; cycle <= 3; cycle++) begin
            wait (gate === 1'b1);
            @(negedge gate);
            check($realtime - gate_rose >= TIMER * PERIOD_NS - 1,
                  $sformatf("on-time %0d after the pd pulse lasts %0.1f ns, cut short",
                            cycle, $realtime - gate_rose));
            check($realtime - gate_rose <= (TIMER + 1) * PERIOD_NS + SETTLE_NS,
                  $sformatf("on-time %0d after the pd pulse lasts %0.1f ns, too long",
                            cycle, $realtime - gate_rose));
        end
        check(stale_seen >= 1, "the pd-pulse sequence delivered no ton_end while gate was 0");
        timer_enabled = 1'b0;
        #1 ton_end = 1'b0;
        wait (gate === 1'b1);
        edges(4);
        vctrl = 0.15;
    endtask

    // Stopped clock in power-down
    // pd acts and releases with no clock, and the count starts when the
    // clock returns.
    task automatic stopped_clock_powerdown();
        @(posedge clk);
        #10 clk_run = 1'b0;
        #100 pd = 1'b1;
        #5;
        expect_outputs(0, 1, 0, 0, "stopped clock, pd asserted");
        #1000 pd = 1'b0;
        #1000;
        expect_outputs(0, 1, 0, 0, "stopped clock, pd released");
        clk_run = 1'b1;
        wake_up("clock restarted after power-down");
        trip_ends_offtime("clock restarted after power-down");
    endtask

    // Stopped clock during an off-time
    // Once the minimum has passed, trip ends the off-time with no clock, and
    // nothing more happens until the clock returns.
    task automatic stopped_clock_offtime();
        vctrl = 1.1;
        edges(4);
        send_ton_end();
        edges(MIN_CLOCKS + 1);
        #10 clk_run = 1'b0;
        #5 ton_end = 1'b1;
        expect_outputs(0, 0, 1, 0, "stopped clock, off-time running");
        wait (trip === 1'b1);
        #(SETTLE_NS);
        expect_outputs(1, 1, 1, 0, "stopped clock, trip ends the off-time");
        #2000;
        expect_outputs(1, 1, 1, 0, "stopped clock, on-time held");
        ton_end = 1'b0;
        clk_run = 1'b1;
        edges(6);
        expect_outputs(1, 1, 1, 0, "clock restarted in an on-time");
        vctrl = 0.15;
        model_cycle("clock restarted in an on-time");
    endtask

    // ========================================================================
    // Sequence
    // ========================================================================

    initial begin
        // Reset from pd asserted at time 0 with every flop unknown
        // pd is set with a nonblocking assignment so that its rise from x is
        // an event that every flop sees.
        pd <= 1'b1;
        #(SETTLE_NS);
        expect_outputs(0, 1, 0, 0, "power-down from time 0");
        #(310 - SETTLE_NS) pd = 1'b0;
        wake_up("wake-up from time 0");
        trip_ends_offtime("first off-time after wake-up");
        edges(10);
        expect_outputs(1, 1, 1, 0, "no off-time from a ton_end offered during the wake-up");

        // Off-time cycles on the model
        for (int cycle = 0; cycle < 3; cycle++) model_cycle("cycle at VCTRL 0.15 V");
        vctrl = 1.1;
        for (int cycle = 0; cycle < 2; cycle++) model_cycle("cycle at VCTRL 1.1 V");
        vctrl = 0.15;

        // Trip across the clock phase
        trip_phase(0.2);
        trip_phase(0.4);
        trip_phase(10);
        trip_phase(25);
        trip_phase(40);
        trip_phase(49.6);
        trip_phase(49.8);
        ton_end_before_trip(10);
        ton_end_before_trip(40);

        // Guards
        minimum_guard(0.3);
        minimum_guard(10);
        minimum_guard(PERIOD_NS + 25);
        minimum_guard(2 * PERIOD_NS - 0.2);
        maximum_guard();

        // pd pulses between clock edges
        pd_pulse(10, 30, "pd pulse inside an on-time");
        wake_up("after a pd pulse inside an on-time");
        trip_ends_offtime("after a pd pulse inside an on-time");

        vctrl = 1.1;
        edges(4);
        send_ton_end();
        edges(8);
        pd_pulse(20, 20, "pd pulse inside an off-time");
        vctrl = 0.15;
        wake_up("after a pd pulse inside an off-time");
        trip_ends_offtime("after a pd pulse inside an off-time");

        // Trip pulses during the wake-up
        for (int trip_edge = WAKE_CLOCKS - 1; trip_edge <= WAKE_CLOCKS + 1; trip_edge++) begin
            pd_pulse(10, 30, $sformatf("pd pulse before a trip pulse at edge %0d", trip_edge));
            wake_up($sformatf("trip pulse at edge %0d of the wake-up", trip_edge), 1'b1, trip_edge);
            trip_ends_offtime($sformatf("trip pulse at edge %0d of the wake-up", trip_edge));
        end

        pd_pulse(10, 20, "pd pulse before the wake-up count");
        edges(12);
        pd_pulse(30, 15, "pd pulse inside the wake-up count");
        wake_up("after a pd pulse inside the wake-up count");
        trip_ends_offtime("after a pd pulse inside the wake-up count");

        // tmax cleared by power-down
        drive_trip = 1'b1;
        bench_trip = 1'b0;
        edges(4);
        send_ton_end();
        edges(MAX_CLOCKS + 2);
        expect_outputs(1, 1, 1, 1, "second ramp without trip");
        drive_trip = 1'b0;
        pd_pulse(10, 30, "pd pulse with tmax set");
        wake_up("after a pd pulse with tmax set");
        trip_ends_offtime("after a pd pulse with tmax set");

        // Stopped clock
        stopped_clock_powerdown();
        stopped_clock_offtime();

        // pd pulse inside an on-time (design review, 11)
        pd_pulse_in_ontime();

        model_cycle("last cycle");

        if (checks < 500) fail($sformatf("only %0d checks ran", checks));
        $display("%0schecks = %0d", PREFIX, checks);
        $display("%0sfailures = %0d", PREFIX, failures);
        $display("%0sunknown = %0d", PREFIX, unknown);
        $finish;
    end

    initial begin
        #400000 $fatal(1, "time-out");
    end

endmodule

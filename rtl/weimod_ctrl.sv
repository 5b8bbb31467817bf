// -----------------------------------------------------------------------------
// weimod_ctrl.sv    Weimod off-time cycle controller
// -----------------------------------------------------------------------------

module weimod_ctrl #(
    // Wake-up count, clocks from the pd synchroniser's release to the first
    // off-time. With the two synchroniser edges the first off-time starts
    // 1.45 to 1.5 us after pd falls. On transistors that off-time was within
    // 0.12 % of the settled one at VCTRL 0.15 V at tt, ss_cold, ff_hot and
    // at sf, 1.62 V, -40 C, the slowest point of the earlier wake-up runs.
    parameter int WAKE_CLOCKS = 28,
    // Off-time guard, 8.0 us. The slowest plateau at ss_cold, extracted,
    // with VCTRL at vdd was 6.06 us in 30 mismatch samples (sigma 0.17 us),
    // so the guard sits 32 % above it and acts only on a failed ramp.
    parameter int MAX_CLOCKS  = 160
) (
    input  logic clk,
    input  logic ton_end,
    input  logic trip,
    // pd must be held at 1 while vdd rises, because no flop has another reset.
    input  logic pd,
    output logic gate,
    output logic rst,
    output logic ready,
    output logic tmax
);

    localparam int WAKE_BITS = $clog2(WAKE_CLOCKS + 1);
    localparam int MAX_BITS  = $clog2(MAX_CLOCKS + 1);

    logic pd_meta, pd_sync;
    logic trip_meta, trip_sync;
    logic hold_first, hold_done;
    logic off, off_clear, off_next;
    logic pending, start, idle;
    logic gate_seen, gate_before, first_ontime, ton_taken;
    logic [WAKE_BITS-1:0] wake_left;
    logic wake_end, armed;
    logic min_first, min_done;
    logic [MAX_BITS-1:0] off_count;
    logic timeout;

    // Power-down synchroniser
    // The release of pd can fall near a clock edge while pd_meta shifts in 0,
    // so pd_meta may go metastable. That is the one exception to clean async
    // release in this block, and pd_sync gives it a full period to settle.
    always_ff @(posedge clk or posedge pd)
        if (pd) {pd_meta, pd_sync} <= 2'b11;
        else    {pd_meta, pd_sync} <= {1'b0, pd_meta};

    // Trip synchroniser
    always_ff @(posedge clk)
        {trip_meta, trip_sync} <= {trip, trip_meta};

    // Wake-up count
    // Every pd pulse reloads the count asynchronously, so even a pulse
    // shorter than a clock restarts the whole wake-up. The last step waits
    // until the first off-time can start, because the comparator can pulse
    // trip while its bias settles, and ready must not rise without it.
    assign wake_end = !pd_sync && wake_left == 1 && hold_done && !trip_sync;

    always_ff @(posedge clk or posedge pd)
        if (pd)                                       wake_left <= WAKE_BITS'(WAKE_CLOCKS);
        else if ((!pd_sync && wake_left > 1) || wake_end) wake_left <= wake_left - 1'b1;

    always_ff @(posedge clk or posedge pd)
        if (pd) ready <= 1'b0;
        else    ready <= ready | wake_end;

    // Gate enable
    // armed follows ready one edge late. At the edge where ready rises the
    // first off-time starts too, and a gate taken from ready could pulse
    // while the two flops switch. One edge later off is held at 1 by the
    // minimum off-time, so armed can rise without a hazard.
    always_ff @(posedge clk or posedge pd)
        if (pd) armed <= 1'b0;
        else    armed <= ready;

    // Start condition
    // pd forces gate low through the gate itself, not through a flop's
    // clear, and armed, which pd clears, holds it low once pd has fallen.
    // So gate cannot pulse at power-down, whichever of armed and off clears
    // first (design notes, 31). rst takes pd the same way, so the capacitor
    // is held discharged within the 5 ns bound and not only once pd_sync's
    // set has cleared off.
    assign idle     = !off;
    assign gate     = idle & armed & !pd;
    assign rst      = !off | pd;
    assign start    = idle & hold_done & !trip_sync & (ready | wake_end) & (pending | ton_taken);
    assign off_next = (off & !timeout) | start;

    // Off-time
    // trip ends the off-time through the clear, without a clock edge, once
    // the minimum off-time has passed. The clear is taken from pd_sync rather
    // than pd, so that pd's release reaches it at a clock edge. Every release
    // of the clear sees off_next at 0, because trip falls well inside the rst
    // hold and pd_sync and min_done only fall at a clock edge.
    assign off_clear = (trip & min_done) | pd_sync;

    always_ff @(posedge clk or posedge off_clear)
        if (off_clear) off <= 1'b0;
        else           off <= off_next;

    // Minimum off-time, two clocks
    // A trip before min_done is held off the clear and acts when min_done
    // rises. min_done comes straight from a flop, and neither it nor trip
    // falls while off is 1, so the clear cannot pulse.
    always_ff @(posedge clk) begin
        min_first <= off;
        min_done  <= off & min_first;
    end

    // Maximum off-time
    // off can fall just before an edge, so the count and min_first may
    // settle late at that edge. Neither matters then, because off stays 0
    // through the rst hold and both clear at the next edge.
    always_ff @(posedge clk)
        if (!off) off_count <= '0;
        else      off_count <= off_count + 1'b1;

    assign timeout = off && off_count == MAX_CLOCKS - 1;

    // Guard flag, held until the next off-time starts or pd
    always_ff @(posedge clk or posedge pd)
        if (pd)           tmax <= 1'b0;
        else if (timeout) tmax <= 1'b1;
        else if (start)   tmax <= 1'b0;

    // rst hold count
    // hold_first samples rst as it will be after the edge, which rises
    // asynchronously with trip, so hold_first and hold_done form its
    // two-flop synchroniser. Both clear at the start edge to avoid a stale
    // count after an off-time shorter than two periods.
    always_ff @(posedge clk) begin
        hold_first <= !off_next;
        hold_done  <= hold_first & !off_next;
    end

    // ton_end qualification
    // The user's logic registers ton_end at one edge and this block samples
    // it at the next. A ton_end is taken only if gate is 1 at the edge that
    // samples it and was 1 at the edge that registered it, which gate_seen
    // holds. Otherwise the ton_end of an on-time that a pd pulse cut short,
    // registered by the user's timer just before trip raised gate again,
    // would end the new on-time after the rst hold (design notes, 30).
    // gate rises with trip at any phase, so gate_seen can go metastable at
    // an edge just after a trip. That is safe. It is read a full period
    // later, at the next edge, where hold_done still holds start at 0, so
    // only pending takes it in, through ton_end; and either value it settles
    // to is right, because a ton_end registered as gate rose was registered
    // before the user's logic could see that on-time. pd clears gate_seen,
    // and gate stays 0 until armed rises, so pd's release is clean.
    always_ff @(posedge clk or posedge pd)
        if (pd) {gate_seen, gate_before} <= 2'b00;
        else    {gate_seen, gate_before} <= {gate, gate_seen};

    // First on-time after a wake-up
    // A timer that samples gate on clk reloads at the first edge that sees
    // gate at 1, and can register there the ton_end of the on-time that a pd
    // pulse cut, which gate_seen lets through. Only the first on-time after a
    // wake-up can follow a cut one, so in it ton_end also needs gate at the
    // edge before, held by gate_before (design notes, 38). gate_before takes
    // gate_seen a period after it may have gone metastable, as a second
    // synchroniser stage. In every other on-time a ton_end registered at its
    // first edge is kept through the rst hold and must not be dropped.
    // first_ontime clears at the start that ends that on-time, the first one
    // with ready already 1, and only at an edge, so pd's release is clean.
    always_ff @(posedge clk or posedge pd)
        if (pd)                 first_ontime <= 1'b1;
        else if (start & ready) first_ontime <= 1'b0;

    assign ton_taken = ton_end & gate & gate_seen & (gate_before | !first_ontime);

    // Kept ton_end and wake-up request
    // pd sets pending, which replaces any kept ton_end by the request for the
    // first off-time after wake-up. pending sees gate only through
    // gate_seen, which is still 0 at an edge that trip straddles, so a trip
    // cannot leave pending metastable.
    always_ff @(posedge clk or posedge pd)
        if (pd) pending <= 1'b1;
        else    pending <= !start & (pending | ton_taken);

endmodule

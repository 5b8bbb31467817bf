// -----------------------------------------------------------------------------
// weimod_ctrl.sv    Weimod off-time cycle controller
// -----------------------------------------------------------------------------

module weimod_ctrl (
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

    logic pd_meta, pd_sync, pd_hold;
    logic trip_meta, trip_sync;
    logic hold_first, hold_done;
    logic off, off_clear, off_next;
    logic pending, start, idle;

    // Power-down synchroniser
    // The release of pd can fall near a clock edge while pd_meta shifts in 0,
    // so pd_meta may go metastable. That is the one exception to clean async
    // release in this block, and pd_sync gives it a full period to settle.
    always_ff @(posedge clk or posedge pd)
        if (pd) {pd_meta, pd_sync, pd_hold} <= 3'b111;
        else    {pd_meta, pd_sync, pd_hold} <= {1'b0, pd_meta, pd_sync};

    // Trip synchroniser
    always_ff @(posedge clk)
        {trip_meta, trip_sync} <= {trip, trip_meta};

    // Start condition
    // pd_hold keeps gate low for the edge after pd_sync falls, which is the
    // first edge at which off can set (its clear is still released then).
    // The first off-time after wake-up thus follows power-down with no gate
    // pulse between them. idle is gate without pd_hold.
    assign idle     = !(off | pd_sync);
    assign gate     = idle & !pd_hold;
    assign rst      = !off;
    assign start    = idle & hold_done & !trip_sync & (pending | ton_end);
    assign off_next = off | start;

    // Off-time
    // trip ends the off-time through the clear, without a clock edge. The
    // clear is taken from pd_sync rather than pd, so off can only fall after
    // pd_sync has forced gate low and gate cannot pulse at power-down. Every
    // release of the clear sees off_next at 0, because trip falls well inside
    // the rst hold and pd_sync only falls at a clock edge.
    assign off_clear = trip | pd_sync;

    always_ff @(posedge clk or posedge off_clear)
        if (off_clear) off <= 1'b0;
        else           off <= off_next;

    // rst hold count
    // hold_first samples rst as it will be after the edge, which rises
    // asynchronously with trip, so hold_first and hold_done form its
    // two-flop synchroniser. Both clear at the start edge to avoid a stale
    // count after an off-time shorter than two periods.
    always_ff @(posedge clk) begin
        hold_first <= !off_next;
        hold_done  <= hold_first & !off_next;
    end

    // Kept ton_end and wake-up request
    // pd sets pending, which replaces any kept ton_end by the request for the
    // first off-time after wake-up. A ton_end that coincides with trip can
    // leave pending metastable, which is harmless because hold_done masks it
    // for the next two edges.
    always_ff @(posedge clk or posedge pd)
        if (pd) pending <= 1'b1;
        else    pending <= !start & (pending | (ton_end & gate));

    // Reserved outputs
    assign ready = 1'b0;
    assign tmax  = 1'b0;

endmodule

// =============================================================================
// model_sweep.sv   Off-time of the weimod_core model against VCTRL
// =============================================================================

`timescale 1ns / 1ps

// Icarus takes only a literal for a string parameter of an instance, so the
// parameter file comes in as a macro (-DMODEL_PARAMS=\"FILE\").
`ifndef MODEL_PARAMS
`define MODEL_PARAMS ""
`endif

module weimod_model_sweep;

    localparam real STEP       = 1e-3;
    localparam real HOLD_NS    = 100.0;
    localparam real TIMEOUT_NS = 20000.0;

    real   vctrl;
    logic  pd, rst, trip;
    real   released, toff;
    int    file, steps;
    string result;

    weimod_core_model #(.PARAMS(`MODEL_PARAMS)) dut (.vctrl(vctrl), .pd(pd), .rst(rst), .trip(trip));

    // One off-time per level: reset held, released, trip or time-out. A level
    // without a trip is written as -1.
    initial begin
        if (!$value$plusargs("result=%s", result) || !$value$plusargs("steps=%d", steps))
            $fatal(1, "usage: vvp -n SIM +result=FILE +steps=COUNT");
        file = $fopen(result, "w");
        if (file == 0) $fatal(1, "cannot write %s", result);
        pd  = 1'b0;
        rst = 1'b1;
        for (int k = 0; k <= steps; k++) begin
            vctrl = k * STEP;
            rst = 1'b1;
            #(HOLD_NS);
            if (trip !== 1'b0) $fatal(1, "trip is %b after the reset at %f V", trip, vctrl);
            rst = 1'b0;
            released = $realtime;
            fork : wait_trip
                begin @(posedge trip); disable wait_trip; end
                begin #(TIMEOUT_NS);   disable wait_trip; end
            join
            toff = (trip === 1'b1) ? ($realtime - released) * 1e-9 : -1.0;
            $fdisplay(file, "%.6f %.6e", vctrl, toff);
        end
        $fclose(file);
        $finish;
    end

endmodule

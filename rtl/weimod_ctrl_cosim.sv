// -----------------------------------------------------------------------------
// weimod_ctrl_cosim.sv    Routed controller with vector ports for ngspice
// -----------------------------------------------------------------------------

// ngspice's d_cosim joins a node list to one port vector, first node to the
// vector's left end, so both vectors are declared from 0 upwards.
module weimod_ctrl_cosim (
    input  logic [0:3] in,     // clk, ton_end, trip, pd
    output logic [0:3] out     // gate, rst, ready, tmax
);

    weimod_ctrl routed (
        .clk     (in[0]),
        .ton_end (in[1]),
        .trip    (in[2]),
        .pd      (in[3]),
        .gate    (out[0]),
        .rst     (out[1]),
        .ready   (out[2]),
        .tmax    (out[3])
    );

endmodule

// Reset, power-down and a VCTRL step on the core model
`timescale 1ns / 1ps

module reset_case;

    real  vctrl;
    logic pd, rst, trip;
    int   failures = 0;
    real  released, toff;

    weimod_core_model #(.PARAMS(`CASE_PARAMS)) dut (.vctrl(vctrl), .pd(pd), .rst(rst), .trip(trip));

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("failed at %0t: %s", $time, what);
        end
    endtask

    // params_step.txt: 200 ns ramp at 5 uA, 22.985 ns delay at 2.5 V/us
    initial begin
        vctrl = 0.15; pd = 1'b0; rst = 1'b1;
        #1 check(trip === 1'b0, "trip defined at start");

        // off-time, then the fall of trip 3 ns after rst
        #99 rst = 1'b0; released = $realtime;
        @(posedge trip) toff = $realtime - released;
        check(toff > 222.98 && toff < 222.99, $sformatf("off-time %f ns", toff));
        #10 rst = 1'b1;
        #2.9 check(trip === 1'b1, "trip held before trip_fall");
        #0.2 check(trip === 1'b0, "trip falls 3 ns after rst");

        // a reset mid-ramp starts the ramp again
        #100 rst = 1'b0;
        #150 rst = 1'b1;
        #10  rst = 1'b0; released = $realtime;
        @(posedge trip) toff = $realtime - released;
        check(toff > 222.98 && toff < 222.99, $sformatf("off-time after a restart %f ns", toff));

        // power-down holds the ramp and forces trip low
        rst = 1'b1; #100;
        pd = 1'b1; rst = 1'b0;
        #1000 check(trip === 1'b0, "no trip in power-down");
        pd = 1'b0; released = $realtime;
        @(posedge trip) toff = $realtime - released;
        check(toff > 222.98 && toff < 222.99, $sformatf("off-time after power-down %f ns", toff));
        #10 pd = 1'b1;
        #3.1 check(trip === 1'b0, "trip falls after pd");

        // twice the current for the second half of the ramp: 100 + 50 ns,
        // then the delay at 5 V/us, held at the table's end value of 20 ns
        pd = 1'b0; rst = 1'b1; vctrl = 0.15;
        #100 rst = 1'b0; released = $realtime;
        #100 vctrl = 1.0;
        @(posedge trip) toff = $realtime - released;
        check(toff > 169.99 && toff < 170.01, $sformatf("off-time with a VCTRL step %f ns", toff));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// =============================================================================
// weimod_core.sv   Real-number model of the weimod_core macro
// =============================================================================

`timescale 1ns / 1ps

module weimod_core_model #(parameter string PARAMS = "") (
    input  real  vctrl,   // V at the macro's pin
    input  logic pd,      // 1 powers down: trip 0, ramp held at 0
    input  logic rst,     // 1 holds the ramp at 0
    output logic trip
);

    localparam int  MAX_POINTS = 1024;
    localparam int  MAX_LEVELS = 16;
    localparam int  MAX_SLOPES = 16;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    real vref;                                  // V, comparator reference
    real start_volts;                           // V, ramp at the rst edge
    real trip_fall;                             // s, rst edge to the fall of trip
    real level_volts [MAX_LEVELS];              // V, ramp levels of the tables
    real level_farads[MAX_LEVELS];              // F, ramp node at each level
    real table_volts [MAX_POINTS];              // V, VCTRL
    real table_amps  [MAX_POINTS * MAX_LEVELS]; // A, charge current, VCTRL by level
    real delay_slopes[MAX_SLOPES];              // V/s, ramp slope at vref
    real delay_times [MAX_SLOPES];              // s, comparator and driver delay
    int  level_points;
    int  table_points;
    int  delay_points;

    real row_amps  [MAX_LEVELS];                // A, table row being read
    real level_amps[MAX_LEVELS];                // A, at each level for the present VCTRL
    real ramp;                                  // V, timing capacitor

    function automatic void add_level(input real volts, input real farads);
        if (table_points > 0)
            $fatal(1, "weimod_core_model: ramp level %f V after the current table", volts);
        if (level_points == MAX_LEVELS)
            $fatal(1, "weimod_core_model: more than %0d ramp levels", MAX_LEVELS);
        if (level_points > 0 && volts <= level_volts[level_points - 1])
            $fatal(1, "weimod_core_model: ramp levels not rising at %f V", volts);
        if (farads <= 0.0)
            $fatal(1, "weimod_core_model: no capacitance at %f V", volts);
        level_volts[level_points]  = volts;
        level_farads[level_points] = farads;
        level_points++;
    endfunction

    // A row of the current table is staged in row_amps, one value a level.
    function automatic void add_current(input real volts);
        if (level_points == 0)
            $fatal(1, "weimod_core_model: current at %f V before the ramp levels", volts);
        if (table_points == MAX_POINTS)
            $fatal(1, "weimod_core_model: more than %0d current points", MAX_POINTS);
        if (table_points > 0 && volts <= table_volts[table_points - 1])
            $fatal(1, "weimod_core_model: current table not rising at %f V", volts);
        table_volts[table_points] = volts;
        for (int k = 0; k < level_points; k++)
            table_amps[table_points * MAX_LEVELS + k] = row_amps[k];
        table_points++;
    endfunction

    function automatic void add_delay(input real slope, input real delay);
        if (delay_points == MAX_SLOPES)
            $fatal(1, "weimod_core_model: more than %0d delay points", MAX_SLOPES);
        if (delay_points > 0 && slope <= delay_slopes[delay_points - 1])
            $fatal(1, "weimod_core_model: delay table not rising at %g V/s", slope);
        delay_slopes[delay_points] = slope;
        delay_times[delay_points]  = delay;
        delay_points++;
    endfunction

    // Typical values, generated from the tt run of the model bench
    `include "weimod_core_typical.svh"

    task automatic read_params(input string path);
        int    file, count;
        string key;
        real   first, second;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "weimod_core_model: cannot open %s", path);
        while ($fscanf(file, "%s", key) == 1) begin
            if (key == "#") begin
                while ($fgetc(file) != "\n" && !$feof(file));
                continue;
            end
            if (key == "current") begin
                count = $fscanf(file, "%f", first);
                for (int k = 0; k < level_points; k++)
                    count += $fscanf(file, "%f", row_amps[k]);
                if (count != level_points + 1 || level_points == 0)
                    $fatal(1, "weimod_core_model: %s: bad line for current", path);
                add_current(first);
                continue;
            end
            count = (key == "level" || key == "delay")
                  ? $fscanf(file, "%f %f", first, second)
                  : $fscanf(file, "%f", first) + 1;
            if (count != 2)
                $fatal(1, "weimod_core_model: %s: bad line for %s", path, key);
            if      (key == "vref")        vref        = first;
            else if (key == "start_volts") start_volts = first;
            else if (key == "trip_fall")   trip_fall   = first;
            else if (key == "level")       add_level(first, second);
            else if (key == "delay")       add_delay(first, second);
            else $fatal(1, "weimod_core_model: %s: unknown key %s", path, key);
        end
        $fclose(file);
    endtask

    initial begin
        vref = 0.0; start_volts = 0.0; trip_fall = 0.0;
        level_points = 0;
        table_points = 0;
        delay_points = 0;
        if (PARAMS == "")
            typical();
        else
            read_params(PARAMS);
        if (vref <= 0.0 || level_points < 1 || table_points < 2 || delay_points < 1)
            $fatal(1, "weimod_core_model: incomplete parameters in '%s'", PARAMS);
    end

    // -------------------------------------------------------------------------
    // Charge current and ramp capacitance
    // -------------------------------------------------------------------------

    // I2 + I1 - I_M1 with I1 = 30 I2. Past V_T, M1 takes I1 by its square law,
    // so the current falls as (VCTRL - V_T)^2. Once M1 takes all of I1 the
    // ramp runs on I2 alone, the plateau. Near full diversion the I1 cascode
    // turns off as the ramp rises, so the current is tabled against VCTRL and
    // the ramp, linear in both, and held beyond the table.
    function automatic void set_currents(input real volts);
        int  low, high, middle;
        real fraction;
        low  = 0;
        high = table_points - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (table_volts[middle] <= volts) low = middle;
            else                              high = middle;
        end
        fraction = (volts - table_volts[low]) / (table_volts[high] - table_volts[low]);
        if (fraction < 0.0) fraction = 0.0;
        if (fraction > 1.0) fraction = 1.0;
        for (int k = 0; k < level_points; k++)
            level_amps[k] = table_amps[low * MAX_LEVELS + k] + fraction
                          * (table_amps[high * MAX_LEVELS + k] - table_amps[low * MAX_LEVELS + k]);
    endfunction

    // Piece k runs from level k - 1 to level k. Pieces 0 and level_points lie
    // outside the table and hold the end values.
    function automatic int piece_of(input real volts);
        int k = 0;
        while (k < level_points && volts >= level_volts[k]) k++;
        return k;
    endfunction

    function automatic real at_level(input int k, input bit farads);
        if (k < 0)             k = 0;
        if (k >= level_points) k = level_points - 1;
        return farads ? level_farads[k] : level_amps[k];
    endfunction

    function automatic real along(input int piece, input real volts, input bit farads);
        real low, high;
        if (piece == 0 || piece == level_points)
            return at_level(piece - (piece == level_points), farads);
        low  = at_level(piece - 1, farads);
        high = at_level(piece, farads);
        return low + (volts - level_volts[piece - 1]) * (high - low)
             / (level_volts[piece] - level_volts[piece - 1]);
    endfunction

    // Time from first to last inside one piece, where C and I are both linear
    // in the ramp. The closed form loses digits as dI/dV goes to zero, so
    // Simpson's rule takes over there. A current at or under zero never gets
    // there and gives an infinite time.
    localparam real NEVER = 1e30;

    function automatic real piece_time(input int piece, input real first, input real last);
        real c_first, i_first, c_last, i_last, c_middle, i_middle, width, dc, di;
        width    = last - first;
        c_first  = along(piece, first, 1'b1);
        i_first  = along(piece, first, 1'b0);
        c_last   = along(piece, last, 1'b1);
        i_last   = along(piece, last, 1'b0);
        if (width <= 0.0)
            return 0.0;
        if (i_first <= 0.0 || i_last <= 0.0)
            return NEVER;
        dc = (c_last - c_first) / width;
        di = (i_last - i_first) / width;
        if ($abs(di * width) < 1e-3 * i_first) begin
            c_middle = 0.5 * (c_first + c_last);
            i_middle = 0.5 * (i_first + i_last);
            return width / 6.0 * (c_first / i_first + 4.0 * c_middle / i_middle + c_last / i_last);
        end
        return dc / di * width + (c_first - dc * i_first / di) / di * $ln(i_last / i_first);
    endfunction

    // C dV/dt = I(VCTRL, V), time from first to last at the present VCTRL
    function automatic real ramp_time(input real first, input real last);
        real total = 0.0, stop;
        int  piece;
        while (first < last && total < NEVER) begin
            piece = piece_of(first);
            stop  = (piece < level_points && level_volts[piece] < last) ? level_volts[piece] : last;
            total += piece_time(piece, first, stop);
            first = stop;
        end
        return total;
    endfunction

    // The ramp a time span later, by whole pieces and then by bisection
    function automatic real ramp_after(input real first, input real span);
        real stop, taken, low, high, middle;
        int  piece;
        forever begin
            piece = piece_of(first);
            if (piece == level_points)
                return (along(piece, first, 1'b0) > 0.0)
                     ? first + span * along(piece, first, 1'b0) / along(piece, first, 1'b1)
                     : first;
            stop  = level_volts[piece];
            taken = piece_time(piece, first, stop);
            if (taken >= NEVER)
                return first;
            if (taken > span)
                break;
            span  -= taken;
            first  = stop;
        end
        low  = first;
        high = stop;
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (piece_time(piece, first, middle) < span) low  = middle;
            else                                         high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // -------------------------------------------------------------------------
    // Comparator and driver delay
    // -------------------------------------------------------------------------

    // The overdrive grows with the ramp and the first stage integrates it, so
    // the delay grows as the ramp slows, nearly as 1/sqrt(slope). Linear in
    // 1/sqrt(slope) between the measured slopes, held beyond them.
    function automatic real comparator_delay(input real slope);
        real x, x_low, x_high;
        if (slope <= delay_slopes[0])
            return delay_times[0];
        if (slope >= delay_slopes[delay_points - 1])
            return delay_times[delay_points - 1];
        for (int k = 1; k < delay_points; k++)
            if (slope <= delay_slopes[k]) begin
                x      = 1.0 / $sqrt(slope);
                x_low  = 1.0 / $sqrt(delay_slopes[k - 1]);
                x_high = 1.0 / $sqrt(delay_slopes[k]);
                return delay_times[k - 1]
                     + (x - x_low) * (delay_times[k] - delay_times[k - 1]) / (x_high - x_low);
            end
        return delay_times[delay_points - 1];
    endfunction

    // -------------------------------------------------------------------------
    // Ramp and trip
    // -------------------------------------------------------------------------

    initial begin
        trip = 1'b0;
        ramp = 0.0;
    end

    // The ramp is advanced in closed form from one change of vctrl to the
    // next, so there is no time step. The bias settling after a pd release is
    // not modelled, because the controller holds rst through its wake-up.
    always begin : ramp_run
        real since, remaining, slope;
        bit  crossed;
        wait (rst === 1'b0 && pd === 1'b0);

        // The fall of rst leaves a charge on the ramp, so the ramp starts
        // from start_volts at the edge.
        ramp    = start_volts;
        crossed = 1'b0;
        while (!crossed) begin
            set_currents(vctrl);
            since     = $realtime;
            remaining = (vref > ramp) ? ramp_time(ramp, vref) : 0.0;
            if (remaining < NEVER) begin
                fork
                    #(remaining * 1e9) crossed = 1'b1;
                    @(vctrl);
                join_any
                disable fork;
            end else
                @(vctrl);
            if (!crossed)
                ramp = ramp_after(ramp, ($realtime - since) * 1e-9);
        end

        // trip after the comparator's delay at this slope
        ramp  = vref;
        slope = along(piece_of(vref), vref, 1'b0) / along(piece_of(vref), vref, 1'b1);
        #(comparator_delay(slope) * 1e9) trip = 1'b1;
        wait (rst !== 1'b0 || pd !== 1'b0);
    end

    // reset and power-down
    always @(posedge rst or posedge pd) begin
        disable ramp_run;
        ramp = 0.0;
        if (trip === 1'b1)
            #(trip_fall * 1e9) trip = 1'b0;
    end

endmodule

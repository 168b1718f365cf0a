// ============================================================================
//  logic_tb.sv    self-checking testbench of cal_ctrl around the channel model
// ============================================================================
`timescale 1ps/1fs

// The bench current into INR sets the dark trip code of each case: the
// channel trips at the fractional code TRIP, so the search must end on
// ceil(TRIP) - 1. Clock and stimulus sit half a picosecond off the model's
// steps, so that no event shares a time slot with a model step.
module logic_tb;

    import channel_params::*;

    localparam int  PERIOD         = 50000;
    localparam real TRANSIMPEDANCE = R_LOAD * A_POST;
    localparam real THRESHOLD      = 5.0e-6;
    localparam real BANK_STEP      = 1.5e-6;
    localparam real QUANTISATION   = 0.25e-6;
    localparam int  NOMINAL_CODE   = 36;
    localparam int  SEARCH_EDGES   = 24;
    localparam int  STORED_EDGES   = 12;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       cal_skip = 1'b0;
    logic       reuse = 1'b0;
    logic [1:0] thr = 2'b00;
    logic       cmp;
    logic       pd;
    logic       hyst_en;
    logic [9:0] dac;
    logic [1:0] bank;
    logic       armed;
    logic [5:0] code;
    logic       cal_fail;
    logic       stop;
    real        i_det = 0.0;
    real        i_inr = 0.0;

    int  quantisation_failures = 0;
    int  sequence_failures = 0;
    int  cases = 0;
    real error_low = 1.0;
    real error_high = -1.0;
    int  stop_edges = 0;
    time last_change = 0;
    time en_rise = 0;
    int  arm_edges = 0;
    int  dac_changes = 0;

    gratia_receiver receiver (.*);

    initial begin
        #0.5;
        forever #(PERIOD / 2) clk = !clk;
    end

    // quantisation misses are counted apart from the sequence
    task automatic fail(input string message, input bit quantisation = 1'b0);
        if (quantisation)
            quantisation_failures++;
        else
            sequence_failures++;
        $display("FAIL at %0d ns: %s", $time / 1000, message);
    endtask

    // ========================================================================
    //  Monitors
    // ========================================================================

    always @(posedge stop) stop_edges++;

    // arming waits a full cycle after the last DAC, bank or HYST_EN change
    always @(dac or bank or hyst_en) begin
        if (armed)
            fail("DAC, bank or HYST_EN changed while ARMED");
        last_change = $time;
    end

    always @(posedge armed)
        if ($time - last_change < PERIOD - 1000)
            fail($sformatf("ARMED rose %0d ps after a DAC, bank or HYST_EN change", $time - last_change));

    always @(posedge pd)
        if (armed)
            fail("PD rose while ARMED was high");

    // EN rises 10 ns after a clock edge, and ARMED on an edge
    always @(posedge en) begin
        en_rise     = $time;
        arm_edges   = 0;
        dac_changes = 0;
    end

    always @(posedge armed) arm_edges = int'(($time - en_rise) / PERIOD) + 1;

    always @(dac) dac_changes++;

    // ========================================================================
    //  Stimulus
    // ========================================================================

    function automatic real inr_for_trip(input real trip);
        return I_OFFSET + I_PEDESTAL - V_OFFSET_SEARCH / TRANSIMPEDANCE - I_LSB * trip;
    endfunction

    `include "detector_return.svh"

    function automatic real target(input logic [1:0] setting);
        return THRESHOLD + BANK_STEP * setting;
    endfunction

    // input current at the first STOP edge of a slow ramp over the target
    // plus or minus 1 uA
    task automatic armed_trip(input real centre, output real trip, output bit found);
        found = 1'b0;
        trip  = 0.0;
        for (int step = 0; step <= 1000; step++) begin
            i_det = centre - 1.0e-6 + 2.0e-9 * step;
            #1000;
            if (stop && !found) begin
                trip  = i_det;
                found = 1'b1;
            end
        end
        i_det = 0.0;
    endtask

    task automatic wake();
        @(posedge clk);
        #10000 en = 1'b1;
        repeat (30) @(posedge clk);
    endtask

    task automatic sleep();
        #10000 en = 1'b0;
        #1000;
        if (armed)
            fail("ARMED still high 1 ns after EN fell");
        repeat (4) @(posedge clk);
        if (!pd)
            fail("PD low four cycles after EN fell");
    endtask

    // a wake at dark trip code TRIP that EN ends 14 edges in, mid-search
    task automatic dropped_search(input real trip);
        cases++;
        i_inr = inr_for_trip(trip);
        cal_skip = 1'b0;
        @(posedge clk);
        #10000 en = 1'b1;
        repeat (14) @(posedge clk);
        sleep();
    endtask

    // One wake at dark trip code TRIP and threshold setting thr. A valid code
    // must arm with the sum, a code of 0 or above 53 must fail the
    // calibration; either must stay dark, the bank must carry the setting,
    // and a return must give one STOP edge only if armed.
    task automatic calibrate(input real trip, input bit skip, input bit measure, input string name);
        int  edges;
        int  expected;
        int  result;
        real error;
        real trip_current;
        bit  found;
        bit  invalid;

        cases++;
        result   = int'($ceil(trip)) - 1;
        invalid  = !skip && (result == 0 || result > 53);
        expected = skip ? NOMINAL_CODE : invalid ? 63 : result + 10;
        i_inr    = inr_for_trip(trip);
        cal_skip = skip;
        edges    = stop_edges;
        wake();

        if (cal_fail !== invalid)
            fail($sformatf("%s: CAL_FAIL %b, expected %b", name, cal_fail, invalid));
        if (code !== expected)
            fail($sformatf("%s: CODE %0d, expected %0d", name, code, expected));
        if (armed !== !invalid)
            fail($sformatf("%s: ARMED %b, expected %b", name, armed, !invalid));
        if (bank !== thr)
            fail($sformatf("%s: bank %b, expected %b", name, bank, thr));
        repeat (10) @(posedge clk);
        if (stop_edges != edges)
            fail($sformatf("%s: %0d STOP edges with a dark input", name, stop_edges - edges));

        if (measure) begin
            armed_trip(target(thr), trip_current, found);
            error = trip_current - target(thr);
            if (!found)
                fail($sformatf("%s: no STOP edge on the ramp to %.1f uA", name, target(thr) * 1e6 + 1.0));
            else if (error > QUANTISATION || error < -QUANTISATION)
                fail($sformatf("%s: armed error %.3f uA", name, error * 1e6), 1'b1);
            if (found) begin
                error_low  = error < error_low ? error : error_low;
                error_high = error > error_high ? error : error_high;
            end
            $display("THR %b  trip %.3f  code %0d  armed error %.4f uA", thr, trip, code, error * 1e6);
        end else begin
            edges = stop_edges;
            return_pulse(target(thr) + 5.0e-6);
            repeat (2) @(posedge clk);
            if (stop_edges - edges != (invalid ? 0 : 1))
                fail($sformatf("%s: %0d STOP edges for a %.1f uA return", name, stop_edges - edges,
                               target(thr) * 1e6 + 5.0));
        end
        sleep();
    endtask

    // One stored-code wake at dark trip code TRIP with REUSE high. The wake
    // must arm with expected, after a search or straight from the store,
    // stay dark, and give one STOP edge for a return, or with measure, trip
    // within the quantisation of the setting's target.
    task automatic reuse_wake(input real trip, input int expected, input bit searches, input bit measure,
                              input string name);
        int  edges;
        real trip_current;
        bit  found;

        cases++;
        i_inr    = inr_for_trip(trip);
        cal_skip = 1'b0;
        reuse    = 1'b1;
        edges    = stop_edges;
        wake();

        if (cal_fail !== 1'b0 || armed !== 1'b1)
            fail($sformatf("%s: ARMED %b and CAL_FAIL %b", name, armed, cal_fail));
        if (code !== expected)
            fail($sformatf("%s: CODE %0d, expected %0d", name, code, expected));
        if (bank !== thr)
            fail($sformatf("%s: bank %b, expected %b", name, bank, thr));
        if (arm_edges != (searches ? SEARCH_EDGES : STORED_EDGES))
            fail($sformatf("%s: ARMED on edge %0d after EN, expected %0d", name, arm_edges,
                           searches ? SEARCH_EDGES : STORED_EDGES));

        // a search sets at least six trials, the stored code one load
        // after the first trial
        if (searches ? dac_changes < 7 : dac_changes > 2)
            fail($sformatf("%s: %0d DAC changes, %s", name, dac_changes,
                           searches ? "a search expected" : "no search expected"));
        repeat (10) @(posedge clk);
        if (stop_edges != edges)
            fail($sformatf("%s: %0d STOP edges with a dark input", name, stop_edges - edges));

        if (measure) begin
            armed_trip(target(thr), trip_current, found);
            if (!found || trip_current - target(thr) > QUANTISATION || trip_current - target(thr) < -QUANTISATION)
                fail($sformatf("%s: trip %.3f uA, expected %.2f uA", name, trip_current * 1e6, target(thr) * 1e6));
            $display("%s: THR %b  code %0d  trip %.4f uA", name, thr, code, trip_current * 1e6);
        end else begin
            edges = stop_edges;
            return_pulse(target(thr) + 5.0e-6);
            repeat (2) @(posedge clk);
            if (stop_edges - edges != 1)
                fail($sformatf("%s: %0d STOP edges for a %.1f uA return", name, stop_edges - edges,
                               target(thr) * 1e6 + 5.0));
        end
        reuse = 1'b0;
        sleep();
    endtask

    task automatic reset_pulse();
        @(posedge clk);
        #20000 rst_n = 1'b0;
        #1000;
        if (!pd || armed || code !== 6'd0)
            fail("outputs not in reset with RST_N low");
        repeat (2) @(posedge clk);
        #15000 rst_n = 1'b1;
    endtask

    // ========================================================================
    //  Cases
    // ========================================================================

    initial begin
        automatic int trip_codes[6] = '{0, 1, 53, 54, 58, 63};
        real trip;
        bit  found;

        repeat (3) @(posedge clk);
        #10000 rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // quantisation over one LSB at each setting
        for (int setting = 0; setting < 4; setting++) begin
            thr = 2'(setting);
            for (int step = 0; step < 20; step++)
                calibrate(27.025 + 0.05 * step, 1'b0, 1'b1, $sformatf("THR %0d offset step %0d", setting, step));
        end
        thr = 2'b00;

        // overflow of the sum
        foreach (trip_codes[index])
            calibrate(trip_codes[index] + 0.5, 1'b0, 1'b0, $sformatf("trip code %0d", trip_codes[index]));

        // nominal code, also at the highest setting
        calibrate(27.5, 1'b1, 1'b0, "CAL_SKIP");
        thr = 2'b11;
        calibrate(27.5, 1'b1, 1'b0, "CAL_SKIP at THR 11");
        thr = 2'b00;

        // THR changed while armed waits for the next wake
        cases++;
        i_inr = inr_for_trip(26.5);
        cal_skip = 1'b0;
        wake();
        thr = 2'b11;
        repeat (4) @(posedge clk);
        if (bank !== 2'b00)
            fail($sformatf("THR changed while armed: bank %b, expected 00", bank));
        armed_trip(target(2'b00), trip, found);
        if (!found || trip - target(2'b00) > QUANTISATION || trip - target(2'b00) < -QUANTISATION)
            fail($sformatf("THR changed while armed: trip %.3f uA, expected %.1f uA", trip * 1e6, target(2'b00) * 1e6));
        sleep();
        calibrate(26.5, 1'b0, 1'b1, "wake after THR changed");
        thr = 2'b00;

        // EN dropped mid-search, then a full wake
        dropped_search(30.5);
        calibrate(30.5, 1'b0, 1'b0, "wake after a dropped search");

        // EN dropped while armed, between clock edges
        cases++;
        i_inr = inr_for_trip(22.5);
        wake();
        if (!armed)
            fail("EN while armed: not armed");
        #7000;
        sleep();

        // Stored-code wakes. After RST_N a REUSE wake searches and stores
        // its trip code, which later REUSE wakes load in 12 edges.
        reset_pulse();
        reuse_wake(25.5, 35, 1'b1, 1'b0, "REUSE after RST_N");
        reuse_wake(25.5, 35, 1'b0, 1'b0, "REUSE after a good search");

        // THR changed between REUSE wakes
        thr = 2'b01;
        reuse_wake(25.5, 35, 1'b0, 1'b1, "REUSE at THR 01");
        thr = 2'b11;
        reuse_wake(25.5, 35, 1'b0, 1'b1, "REUSE at THR 11");
        thr = 2'b00;

        // a CAL_FAIL empties the store
        calibrate(58.5, 1'b0, 1'b0, "trip code 58 before REUSE");
        reuse_wake(28.5, 38, 1'b1, 1'b0, "REUSE after CAL_FAIL");

        // EN dropped mid-search keeps the last good code
        dropped_search(33.5);
        reuse_wake(28.5, 38, 1'b0, 1'b0, "REUSE after a dropped search");

        // CAL_SKIP wins over REUSE
        reuse = 1'b1;
        calibrate(28.5, 1'b1, 1'b0, "CAL_SKIP with REUSE");
        if (arm_edges != STORED_EDGES)
            fail($sformatf("CAL_SKIP with REUSE: ARMED on edge %0d after EN, expected %0d", arm_edges, STORED_EDGES));
        reuse = 1'b0;

        $display("cases = %0d", cases);
        $display("error_low_ua = %.4f", error_low * 1e6);
        $display("error_high_ua = %.4f", error_high * 1e6);
        $display("quantisation_failures = %0d", quantisation_failures);
        $display("sequence_failures = %0d", sequence_failures);
        $display("failures = %0d", quantisation_failures + sequence_failures);
        $finish;
    end

endmodule

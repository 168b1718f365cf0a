// ============================================================================
//  cal_ctrl_tb.sv    directed self-checking testbench for cal_ctrl
// ============================================================================

`timescale 1ns / 1ps

module cal_ctrl_tb;

    // edges are counted from the first rising edge that sees en
    localparam real PERIOD        = 50.0;
    localparam real CMP_SETTLE    = 60.0;
    localparam int  WAKE_EDGE     = 2;
    localparam int  ARM_EDGE      = 23;
    localparam int  ARM_EDGE_SKIP = 11;

    // ========================================================================
    //  Stimulus and behavioural comparator
    // ========================================================================

    logic clk      = 1'b0;
    logic clock_on = 1'b1;
    logic rst_n;
    logic en       = 1'b0;
    logic cal_skip = 1'b0;
    logic reuse    = 1'b0;
    logic [1:0] thr = 2'b00;
    logic [1:0] thr_at_wake = 2'b00;
    real  dark_trip = 26.5;

    always #(PERIOD / 2) if (clock_on) clk = !clk;

    wire       pd;
    wire       hyst_en;
    wire [9:0] dac;
    wire [1:0] bank;
    wire       armed;
    wire [5:0] code;
    wire       cal_fail;
    wire       cmp;

    // The trip level sits half an LSB above the trip code, so the search
    // must return the trip code itself. The comparator settles in 1.2
    // cycles, so a decision taken before the 1.5-cycle sample sees the
    // previous trial.
    wire  settled;
    logic near_rising = 1'b0;

    assign #(CMP_SETTLE) settled = (real'(code) < dark_trip);

    // cmp is x within 5 ns of a rising edge, so a rising-edge sample turns
    // into an unknown code
    always @(negedge clk) begin
        #(PERIOD / 2 - 5.0) near_rising = 1'b1;
        #10.0               near_rising = 1'b0;
    end

    assign cmp = near_rising ? 1'bx : settled;

    cal_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .cal_skip (cal_skip),
        .reuse    (reuse),
        .cmp      (cmp),
        .thr      (thr),
        .pd       (pd),
        .hyst_en  (hyst_en),
        .dac      (dac),
        .bank     (bank),
        .armed    (armed),
        .code     (code),
        .cal_fail (cal_fail)
    );

    // ========================================================================
    //  Bookkeeping
    // ========================================================================

    int passed = 0;
    int failed = 0;
    int offset = 10;
    bit wrong_bank = 1'b0;
    bit no_store = 1'b0;

    // trip code that the logic should hold, -1 for none
    int store = -1;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    function automatic logic [9:0] segments(input logic [5:0] value);
        logic [9:0] lines;
        lines[2:0] = value[2:0];
        for (int k = 0; k < 7; k++)
            lines[3 + k] = (value[5:3] > k);
        return lines;
    endfunction

    // ========================================================================
    //  Monitors
    // ========================================================================

    realtime first_edge;
    realtime last_setting = 0;
    realtime last_load    = 0;
    realtime armed_rise;
    realtime hyst_rise;
    realtime bank_rise;
    realtime pd_fall;
    int      dac_changes     = 0;
    int      unknown_outputs = 0;
    int      decode_errors   = 0;
    int      bank_errors     = 0;
    int      arming_errors   = 0;
    int      sleep_errors    = 0;
    bit      watching        = 1'b0;

    // $isunknown misreads concatenations of nets in Icarus, so the
    // reduction is used instead
    function automatic bit unknown(input logic [21:0] outputs);
        return (^outputs) === 1'bx;
    endfunction

    function automatic int cycles_after_first(input realtime when);
        return int'((when - first_edge) / PERIOD);
    endfunction

    // armed must be one full cycle clear of every DAC, bank or hysteresis
    // change
    always @(dac or bank or hyst_en) begin
        last_setting = $realtime;
        if (armed && $realtime - armed_rise < PERIOD)
            arming_errors++;
    end

    always @(posedge armed) begin
        armed_rise = $realtime;
        if ($realtime - last_setting < PERIOD)
            arming_errors++;
    end

    always @(dac) begin
        last_load = $realtime;
        dac_changes++;
    end
    always @(posedge hyst_en) hyst_rise = $realtime;
    always @(bank)            if (bank !== 2'b00) bank_rise = $realtime;
    always @(negedge pd)      pd_fall   = $realtime;

    always @(posedge pd)
        if (armed !== 1'b0)
            sleep_errors++;

    always @(negedge clk)
        if (watching) begin
            if (unknown({pd, hyst_en, dac, bank, armed, code, cal_fail}))
                unknown_outputs++;
            if (dac !== segments(code))
                decode_errors++;
            if (bank !== (hyst_en ? thr_at_wake : 2'b00))
                bank_errors++;
        end

    // ========================================================================
    //  Sequences
    // ========================================================================

    task automatic check_reset_state(input string when);
        check(pd === 1'b1 && hyst_en === 1'b0 && armed === 1'b0 &&
              dac === '0 && bank === '0 && code === '0 && cal_fail === 1'b0,
              $sformatf("outputs not in the reset state %s", when));
    endtask

    // raise en at the given phase after a rising edge
    task automatic wake(input real phase);
        armed_rise  = -1;
        hyst_rise   = -1;
        bank_rise   = -1;
        pd_fall     = -1;
        dac_changes = 0;
        thr_at_wake = wrong_bank ? ~thr : thr;
        @(posedge clk);
        #(phase) en = 1'b1;
        @(posedge clk);
        first_edge = $realtime;
    endtask

    // drop en at the given phase and check the order of armed and pd
    task automatic sleep(input real phase);
        realtime fall;
        @(posedge clk);
        #(phase) en = 1'b0;
        fall = $realtime;
        #0.001;
        check(armed === 1'b0, "armed still high after en fell");
        check(pd === 1'b0, "pd rose together with en falling");
        @(posedge pd);
        check($realtime - fall > PERIOD && $realtime - fall < 2 * PERIOD,
              "pd did not rise on the second edge after en fell");
        repeat (2) @(posedge clk);
        #1 check_reset_state("after en low for two cycles");
    endtask

    // pulse rst_n low with en low; the store must empty
    task automatic reset_pulse(input real phase);
        @(posedge clk);
        #(phase) rst_n = 1'b0;
        #1 check_reset_state("with rst_n low");
        store = -1;
        repeat (2) @(posedge clk);
        #(phase) rst_n = 1'b1;
    endtask

    // With reuse high and a code stored, the wake loads the stored code
    // and skips the search like CAL_SKIP; otherwise it searches trip.
    task automatic calibrate(input int trip, input bit skip, input real phase);
        bit fail;
        bit stored;
        bit searched;
        int expected;
        int arm_edge;

        stored   = reuse && !skip && store >= 0;
        searched = !skip && !stored;
        fail     = searched && (trip == 0 || trip + 10 > 63);
        expected = skip ? 36 : fail ? 63 : (stored ? store : trip) + offset;
        arm_edge = searched ? ARM_EDGE : ARM_EDGE_SKIP;

        dark_trip = trip + 0.5;
        cal_skip  = skip;
        wake(phase);
        repeat (ARM_EDGE + 4) @(posedge clk);
        #1;

        check(pd === 1'b0 && cycles_after_first(pd_fall) == WAKE_EDGE,
              $sformatf("trip %0d: pd did not fall on edge %0d", trip, WAKE_EDGE));
        check(code === 6'(expected),
              $sformatf("trip %0d skip %0b: code %0d, expected %0d",
                        trip, skip, code, expected));
        check(cal_fail === fail,
              $sformatf("trip %0d: cal_fail %b, expected %b", trip, cal_fail, fail));
        check(hyst_en === 1'b1 && cycles_after_first(hyst_rise) == arm_edge - 1,
              $sformatf("trip %0d: hyst_en not raised on edge %0d", trip, arm_edge - 1));
        check(bank === thr_at_wake,
              $sformatf("trip %0d: bank %b, expected %b", trip, bank, thr_at_wake));
        if (thr_at_wake != 2'b00)
            check(bank_rise == hyst_rise,
                  $sformatf("trip %0d: bank rose at %t, hyst_en at %t", trip, bank_rise, hyst_rise));
        if (fail) begin
            check(armed === 1'b0 && armed_rise < 0,
                  $sformatf("trip %0d: armed despite cal_fail", trip));
        end else begin
            check(armed === 1'b1 && cycles_after_first(armed_rise) == arm_edge,
                  $sformatf("trip %0d skip %0b: armed on edge %0d, expected %0d",
                            trip, skip, cycles_after_first(armed_rise), arm_edge));
            check(cycles_after_first(last_load) == arm_edge - 2,
                  $sformatf("trip %0d: code not loaded on edge %0d", trip, arm_edge - 2));
        end

        // a wake without a search moves the DAC twice at most: to the
        // first trial and to the loaded code
        if (searched)
            check(dac_changes > 2,
                  $sformatf("trip %0d reuse %0b: %0d DAC changes, a search expected", trip, reuse, dac_changes));
        else
            check(dac_changes <= 2,
                  $sformatf("trip %0d reuse %0b: %0d DAC changes, no search expected", trip, reuse, dac_changes));
        if (searched && !no_store)
            store = fail ? -1 : trip;
    endtask

    // ========================================================================
    //  Cases
    // ========================================================================

    int  trips[7]  = '{0, 1, 26, 53, 54, 58, 63};
    real phases[7] = '{3.0, 11.0, 24.0, 26.0, 37.0, 44.0, 49.5};

    initial begin
        logic [21:0] held;

        $timeformat(-9, 1, " ns", 0);
        if ($test$plusargs("wrong_sum"))
            offset = 11;
        if ($test$plusargs("wrong_bank"))
            wrong_bank = 1'b1;
        if ($test$plusargs("no_store"))
            no_store = 1'b1;

        // rst_n resets without a clock edge
        #1 rst_n = 1'b0;
        #1 check(!unknown({pd, hyst_en, dac, bank, armed, code, cal_fail}),
                 "unknown output with rst_n low before the first clock edge");
        check_reset_state("with rst_n low before the first clock edge");
        repeat (2) @(posedge clk);
        #1;
        check(!unknown({pd, hyst_en, dac, armed, code, cal_fail}),
              "unknown output after en low for two cycles");
        check_reset_state("at start");
        watching = 1'b1;
        #13 rst_n = 1'b1;

        // dark trip codes across the range and both failure limits
        foreach (trips[i]) begin
            calibrate(trips[i], 1'b0, phases[i]);
            sleep(phases[6 - i]);
        end

        // nominal code without a search
        calibrate(60, 1'b1, 7.0);
        sleep(30.0);

        // state holds with the clock stopped
        calibrate(26, 1'b0, 15.0);
        held = {pd, hyst_en, dac, bank, armed, code, cal_fail};
        clock_on = 1'b0;
        #(40 * PERIOD);
        check({pd, hyst_en, dac, bank, armed, code, cal_fail} === held,
              "outputs moved while the clock was stopped");
        clock_on = 1'b1;
        sleep(20.0);

        // en dropped in the middle of a search, then a full calibration
        dark_trip = 40.5;
        wake(5.0);
        repeat (12) @(posedge clk);
        sleep(12.0);
        calibrate(40, 1'b0, 33.0);
        sleep(8.0);

        // each threshold setting, with a search and with CAL_SKIP
        for (int setting = 1; setting < 4; setting++) begin
            thr = 2'(setting);
            calibrate(20 + setting, 1'b0, 9.0 * setting);
            sleep(14.0);
            calibrate(20, 1'b1, 4.0 * setting);
            sleep(27.0);
        end

        // THR changed while armed holds until the next wake
        thr = 2'b01;
        calibrate(30, 1'b0, 18.0);
        thr = 2'b10;
        repeat (5) @(posedge clk);
        #1 check(bank === 2'b01, "bank followed THR while armed");
        sleep(21.0);
        calibrate(30, 1'b0, 18.0);
        check(bank === 2'b10, "bank did not take THR at the next wake");
        sleep(6.0);

        // a setting with a failed calibration still sets the bank
        thr = 2'b11;
        calibrate(58, 1'b0, 22.0);
        sleep(6.0);
        thr = 2'b00;

        // Stored-code wakes. Each wake after the first runs at another dark
        // trip code, so a search in place of the stored code is seen.
        reuse = 1'b1;
        reset_pulse(17.0);
        calibrate(25, 1'b0, 13.0);
        sleep(9.0);
        calibrate(12, 1'b0, 31.0);
        sleep(24.0);

        // THR changed between stored-code wakes
        thr = 2'b01;
        calibrate(44, 1'b0, 2.0);
        sleep(19.0);
        thr = 2'b11;
        calibrate(7, 1'b0, 46.0);
        sleep(33.0);
        thr = 2'b00;

        // a failed search empties the store
        reuse = 1'b0;
        calibrate(58, 1'b0, 10.0);
        sleep(15.0);
        reuse = 1'b1;
        calibrate(33, 1'b0, 21.0);
        sleep(36.0);

        // en dropped in a search keeps the last good code
        reuse = 1'b0;
        dark_trip = 17.5;
        wake(8.0);
        repeat (12) @(posedge clk);
        sleep(12.0);
        reuse = 1'b1;
        calibrate(17, 1'b0, 27.0);
        sleep(5.0);

        // CAL_SKIP wins over reuse and leaves the store alone
        calibrate(17, 1'b1, 38.0);
        sleep(11.0);
        calibrate(48, 1'b0, 4.0);

        // rst_n while armed drops armed at once, and with en still high the
        // release wakes the logic into a search
        @(posedge clk);
        #(7.0) rst_n = 1'b0;
        #0.001 check(armed === 1'b0, "armed still high after rst_n fell");
        #1 check_reset_state("with rst_n low while en is high");
        store = -1;
        repeat (3) @(posedge clk);
        en = 1'b0;
        #(11.0) rst_n = 1'b1;
        calibrate(48, 1'b0, 29.0);
        sleep(42.0);
        reuse = 1'b0;

        check(unknown_outputs == 0,
              $sformatf("%0d clock cycles with an unknown output", unknown_outputs));
        check(decode_errors == 0,
              $sformatf("%0d clock cycles with dac not matching code", decode_errors));
        check(bank_errors == 0,
              $sformatf("%0d clock cycles with bank not matching THR and hyst_en", bank_errors));
        check(arming_errors == 0,
              $sformatf("armed rose within one cycle of a setting change %0d times",
                        arming_errors));
        check(sleep_errors == 0,
              $sformatf("pd rose while armed %0d times", sleep_errors));

        if (failed > 0)
            $fatal(1, "cal_ctrl testbench failed");
        $finish;
    end

    initial begin
        #(400_000);
        failed++;
        $fatal(1, "testbench timed out");
    end

    // printed after $finish or $fatal so that it stays the last line
    final $display("%0d passed, %0d failed", passed, failed);

endmodule

// ============================================================================
//  reset_tb.sv    unknown outputs of cal_ctrl after reset
// ============================================================================
`timescale 1ns/1ps

// Every flop starts unknown, and RST_N held low is the reset. It clears the
// synchroniser and the stored code before the first clock edge, and the
// synchroniser's output clears the rest. From there on, through a search,
// arming, a sleep, a REUSE wake and a CAL_SKIP wake, every output bit is
// checked at both clock edges, and each bit that is ever unknown counts once.
module reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en = 1'b0;
    logic       cal_skip = 1'b0;
    logic       reuse = 1'b0;
    logic       cmp = 1'b0;
    logic [1:0] thr = 2'b10;
    logic       pd;
    logic       hyst_en;
    logic [9:0] dac;
    logic [1:0] bank;
    logic       armed;
    logic [5:0] code;
    logic       cal_fail;
    logic [21:0] unknown = '0;
    logic       checking = 1'b0;

    cal_ctrl control (.*);

    always #25 clk = !clk;

    // the comparator trips below code 29
    always @(dac) cmp = (dac[0] + 2 * dac[1] + 4 * dac[2] + 8 * $countones(dac[9:3])) < 29;

    function automatic logic [21:0] unknown_bits(input logic [21:0] value);
        for (int index = 0; index < 22; index++)
            unknown_bits[index] = $isunknown(value[index]);
    endfunction

    always @(clk) if (checking)
        unknown = unknown | unknown_bits({pd, hyst_en, dac, bank, armed, code, cal_fail});

    initial begin
        #1 rst_n = 1'b0;
        #1 checking = 1'b1;
        unknown = unknown_bits({pd, hyst_en, dac, bank, armed, code, cal_fail});
        repeat (3) @(posedge clk);
        #10 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        en = 1'b1;
        repeat (40) @(posedge clk);
        en = 1'b0;
        repeat (4) @(posedge clk);
        reuse = 1'b1;
        en = 1'b1;
        repeat (20) @(posedge clk);
        en = 1'b0;
        repeat (4) @(posedge clk);
        reuse = 1'b0;
        cal_skip = 1'b1;
        thr = 2'b01;
        en = 1'b1;
        repeat (20) @(posedge clk);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule

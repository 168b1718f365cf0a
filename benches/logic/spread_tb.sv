// ============================================================================
//  spread_tb.sv    calibration codes of the noisy channel model
// ============================================================================
`timescale 1ps/1fs

// CALIBRATIONS wakes of the channel at its own offset, each a full search
// with the model's noise on, and the code of each written out.
module spread_tb;

    localparam int PERIOD       = 50000;
    localparam int CALIBRATIONS = 200;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       cal_skip = 1'b0;
    logic       reuse = 1'b0;
    logic [1:0] thr = 2'b00;
    real        i_det = 0.0;
    real        i_inr = 0.0;
    logic       pd;
    logic       hyst_en;
    logic [9:0] dac;
    logic [1:0] bank;
    logic       armed;
    logic [5:0] code;
    logic       cal_fail;
    logic       cmp;
    logic       stop;

    gratia_receiver receiver (.*);

    initial begin
        #0.5;
        forever #(PERIOD / 2) clk = !clk;
    end

    initial begin
        repeat (3) @(posedge clk);
        #10000 rst_n = 1'b1;
        for (int index = 0; index < CALIBRATIONS; index++) begin
            #10000 en = 1'b1;
            repeat (28) @(posedge clk);
            $display("code = %0d armed = %0b cal_fail = %0b", code, armed, cal_fail);
            #10000 en = 1'b0;
            repeat (4) @(posedge clk);
        end
        $finish;
    end

endmodule

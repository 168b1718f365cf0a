// ============================================================================
//  stop_width_tb.sv    STOP's width in the calibrated channel model
// ============================================================================
`timescale 1ps/1fs

// One search after RST_N, then one return at each of peaks, SPACING
// apart. Every STOP edge is written with its time after a line that gives
// the return's peak and start. Clock and stimulus sit half a picosecond off
// the model's steps.
module stop_width_tb;

    localparam int PERIOD  = 50000;
    localparam int SPACING = 100000;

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
    real        peaks [3] = '{10.0e-6, 100.0e-6, 206.0e-6};
    bit         recording = 1'b0;
    int         file;

    gratia_receiver receiver (.*);

    initial begin
        #0.5;
        forever #(PERIOD / 2) clk = !clk;
    end

    always @(stop)
        if (recording)
            $fdisplay(file, "stop %.1f %0d", $realtime, stop);

    `include "detector_return.svh"

    initial begin
        string path;
        if (!$value$plusargs("out=%s", path))
            path = "stop_width.dat";
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("stop_width_tb: cannot write %s", path);
            $fatal(1);
        end

        // wake and search
        @(posedge clk);
        #10000 rst_n = 1'b1;
        @(posedge clk);
        #10000 en = 1'b1;
        repeat (26) @(posedge clk);
        if (armed !== 1'b1 || cal_fail !== 1'b0 || stop !== 1'b0) begin
            $display("stop_width_tb: not armed and dark after the search (ARMED %b, CAL_FAIL %b, STOP %b)",
                     armed, cal_fail, stop);
            $fatal(1);
        end
        $display("code = %0d", code);

        // returns
        recording = 1'b1;
        foreach (peaks[index]) begin
            #(SPACING / 2);
            $fdisplay(file, "return %.6e %.1f", peaks[index], $realtime);
            return_pulse(peaks[index]);
            #(SPACING / 2);
        end
        recording = 1'b0;
        $fclose(file);
        $finish;
    end

endmodule

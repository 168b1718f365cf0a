// ============================================================================
//  bandwidth_tb.sv    impulse response of the channel model
// ============================================================================
`timescale 1ps/1fs

// Armed at code 36 as in the transistor ac bench. After 60 ns of settling
// one step carries CHARGE into the detector, and VP - VN less its settled
// value is written every step for 40 ns.
module bandwidth_tb;

    localparam real CHARGE     = 1.0e-15;
    localparam int  SETTLE_PS  = 60000;
    localparam int  RECORD_PS  = 40000;

    real        i_det;
    real        i_inr;
    logic       pd;
    logic       hyst_en;
    logic [9:0] dac;
    logic [1:0] bank;
    logic       cmp;
    real        v_decision;
    real        v_first;
    real        baseline;
    int         file;

    gratia_channel channel (
        .i_det      (i_det),
        .i_inr      (i_inr),
        .pd         (pd),
        .hyst_en    (hyst_en),
        .dac        (dac),
        .bank       (bank),
        .cmp        (cmp),
        .v_decision (v_decision),
        .v_first    (v_first)
    );

    initial begin
        string path;
        if (!$value$plusargs("out=%s", path))
            path = "impulse.dat";
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("bandwidth_tb: cannot write %s", path);
            $fatal(1);
        end

        i_det   = 0.0;
        i_inr   = 0.0;
        pd      = 1'b0;
        hyst_en = 1'b1;
        dac     = 10'b0001111100;
        bank    = 2'b00;

        // 0.5 ps after a model step, so every change lands between steps
        #(SETTLE_PS + 0.5);
        baseline = v_decision;
        $fdisplay(file, "time vd");
        i_det = CHARGE / 1.0e-12;
        #1 i_det = 0.0;
        for (int step = 0; step < RECORD_PS; step++) begin
            $fdisplay(file, "%.6e %.9e", step * 1.0e-12, (v_decision - baseline) / CHARGE);
            #1;
        end
        $fclose(file);
        $finish;
    end

endmodule

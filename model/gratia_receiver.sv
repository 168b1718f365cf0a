// ============================================================================
//  gratia_receiver.sv    channel model with its calibration logic
// ============================================================================
`timescale 1ps/1fs

module gratia_receiver (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cal_skip,
    input  logic       reuse,
    input  logic [1:0] thr,
    input  real        i_det,
    input  real        i_inr,
    output logic       pd,
    output logic       hyst_en,
    output logic [9:0] dac,
    output logic [1:0] bank,
    output logic       armed,
    output logic [5:0] code,
    output logic       cal_fail,
    output logic       cmp,
    output logic       stop
);

    real v_decision;
    real v_first;

    cal_ctrl control (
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

    assign stop = cmp & armed;

endmodule

// ============================================================================
//  cal_ctrl_cosim.sv    cal_ctrl packed into d_cosim port vectors
// ============================================================================

// d_cosim maps its first listed node to the most significant bit, so the
// vectors read in the same order as the node lists of cal_logic.
module cal_ctrl_cosim (
    input  logic [7:0]  inputs,
    output logic [21:0] outputs
);

    logic       clk;
    logic       en;
    logic       cal_skip;
    logic       cmp;
    logic [1:0] thr;
    logic       rst_n;
    logic       reuse;
    logic       pd;
    logic       hyst_en;
    logic [9:0] dac;
    logic [1:0] bank;
    logic       armed;
    logic [5:0] code;
    logic       cal_fail;

    assign {clk, en, cal_skip, cmp, thr[1], thr[0], rst_n, reuse} = inputs;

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

    // d_cosim holds every output at zero through the operating point, so pd
    // leaves inverted and cal_logic inverts it back. The analog blocks are
    // then powered down from time zero.
    assign outputs = {!pd, hyst_en,
                      dac[0], dac[1], dac[2], dac[3], dac[4],
                      dac[5], dac[6], dac[7], dac[8], dac[9],
                      bank[0], bank[1],
                      armed,
                      code[0], code[1], code[2], code[3], code[4], code[5],
                      cal_fail};

endmodule

// ============================================================================
//  gratia_channel.sv    real-number model of the receiver channel
// ============================================================================
`timescale 1ps/1fs

// Every parameter is in SI units and is fitted to block runs at one corner
// (channel_params, written by gratia/model.py). The state equations step at
// STEP_PS with semi-implicit Euler, each state taking the values already
// updated in the same step, so both simulators give the same record.
module gratia_channel
    import channel_params::*;
#(
    parameter int STEP_PS = 1
) (
    input  real        i_det,      // detector current into the detector model
    input  real        i_inr,      // bench current into INR
    input  logic       pd,
    input  logic       hyst_en,
    input  logic [9:0] dac,
    input  logic [1:0] bank,
    output logic       cmp,
    output real        v_decision, // VP - VN
    output real        v_first     // comparator first stage
);

    localparam real STEP = STEP_PS * 1.0e-12;

    // ========================================================================
    //  State
    // ========================================================================

    real v_det,  v_in,  v_gate,  v_out;   // main TIA
    real v_ddet, v_inr, v_gater, v_outr;  // replica TIA and dummy detector
    real v_post, v_error, v_pin;          // postamp and comparator input
    real v_stage;                         // comparator first stage
    real i_m1, i_m1r, i_pin, i_dac, tau_first, v_trip_fall;
    real noise_i, noise_v;
    int unsigned random_state;
    logic decision;

    // ========================================================================
    //  Noise
    // ========================================================================

    // xorshift32 and Box-Muller, so that the sequence is the same in both
    // simulators for one seed
    function automatic real uniform();
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 17);
        random_state = random_state ^ (random_state << 5);
        return (real'(random_state) + 1.0) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(6.283185307179586 * uniform());
    endfunction

    // ========================================================================
    //  DAC
    // ========================================================================

    // seven segments of 8 units above a binary part of 1, 2 and 4 units,
    // and the threshold bank's two lines
    function automatic real dac_current(input logic [9:0] lines, input logic half, input logic [1:0] added);
        int units;
        units = lines[0] + 2 * lines[1] + 4 * lines[2];
        for (int segment = 3; segment < 10; segment++)
            units += 8 * lines[segment];
        return I_LSB * units + (half ? I_HALF : 0.0) - I_PEDESTAL
               + (added[0] ? I_BANK_LOW : 0.0) + (added[1] ? I_BANK_HIGH : 0.0);
    endfunction

    // ========================================================================
    //  Step
    // ========================================================================

    // power-down discharges every node
    task automatic clear();
        v_det  = 0.0; v_in  = 0.0; v_gate  = 0.0; v_out  = 0.0;
        v_ddet = 0.0; v_inr = 0.0; v_gater = 0.0; v_outr = 0.0;
        v_post = 0.0; v_error = 0.0; v_pin = 0.0; v_stage = 0.0;
        decision = 1'b0;
    endtask

    initial begin
        random_state = NOISE_SEED;
        clear();
    end

    always #(STEP_PS) begin
        if (pd) begin
            clear();
        end else begin
            noise_i = NOISE_ON ? NOISE_CURRENT * $sqrt(0.5 / STEP) * gaussian() : 0.0;
            noise_v = NOISE_ON ? NOISE_VOLTAGE * $sqrt(0.5 / STEP) * gaussian() : 0.0;
            i_dac   = dac_current(dac, hyst_en, bank);

            // detector into the RGC input, booster and MOS load
            v_det  += STEP / C_DET * (i_det + I_OFFSET + noise_i - (v_det - v_in) / R_DET);
            i_m1    = GM_M1 * (v_gate - v_in) + G_M1 * (v_out - v_in);
            v_in   += STEP / C_IN * ((v_det - v_in) / R_DET + i_m1);
            v_gate += STEP / TAU_BOOST * (-A_BOOST * v_in - v_gate);
            i_m1    = GM_M1 * (v_gate - v_in) + G_M1 * (v_out - v_in);
            v_out  += STEP / C_LOAD * (-v_out / R_LOAD - i_m1);

            // replica with its dummy detector, fed by the DAC
            v_ddet  += STEP / C_DET * ((v_inr - v_ddet) / R_DET);
            i_m1r    = GM_M1 * (v_gater - v_inr) + G_M1 * (v_outr - v_inr);
            v_inr   += STEP / C_IN * (i_dac + i_inr - (v_inr - v_ddet) / R_DET + i_m1r);
            v_gater += STEP / TAU_BOOST * (-A_BOOST * v_inr - v_gater);
            i_m1r    = GM_M1 * (v_gater - v_inr) + G_M1 * (v_outr - v_inr);
            v_outr  += STEP / C_LOAD * (-v_outr / R_LOAD - i_m1r);

            // postamp behind its output impedance, loaded by the comparator
            v_post  += STEP / TAU_POST * (A_POST * (v_out - v_outr) - v_post);
            i_pin    = (v_post + v_error - v_pin) / R_COMPARATOR;
            v_error += STEP / C_POST * (-v_error / R_POST - i_pin);
            i_pin    = (v_post + v_error - v_pin) / R_COMPARATOR;
            v_pin   += STEP / C_COMPARATOR * i_pin;

            // comparator first stage, band-limited while hysteresis is off
            tau_first = hyst_en ? TAU_ARMED : TAU_SEARCH;
            v_stage  += STEP / tau_first * (A_FIRST * (v_post + v_error + noise_v
                                             - (hyst_en ? V_OFFSET_ARMED : V_OFFSET_SEARCH)) - v_stage);

            // hysteresis lowers the falling trip point only
            v_trip_fall = hyst_en ? -A_FIRST * V_HYSTERESIS : 0.0;
            if (!decision && v_stage > 0.0)
                decision = 1'b1;
            else if (decision && v_stage < v_trip_fall)
                decision = 1'b0;
        end

        cmp        = decision;
        v_decision = v_post + v_error;
        v_first    = v_stage;
    end

endmodule

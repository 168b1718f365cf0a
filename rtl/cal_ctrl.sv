// ============================================================================
//  cal_ctrl.sv    threshold calibration sequencer and DAC decoder
// ============================================================================

module cal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cal_skip,
    input  logic       reuse,
    input  logic       cmp,
    input  logic [1:0] thr,
    output logic       pd,
    output logic       hyst_en,
    output logic [9:0] dac,
    output logic [1:0] bank,
    output logic       armed,
    output logic [5:0] code,
    output logic       cal_fail
);

    localparam logic [2:0] WAKE_LAST    = 3'd5;
    localparam logic [5:0] FIRST_TRIAL  = 6'd32;
    localparam logic [5:0] NOMINAL_CODE = 6'd36;
    localparam logic [5:0] FAIL_CODE    = 6'd63;
    localparam logic [6:0] OFFSET       = 7'd10;
    localparam logic [6:0] FULL_SCALE   = 7'd63;

    typedef enum logic [2:0] {
        IDLE,
        WAKE,
        SEARCH,
        LOAD,
        HYST,
        ARM,
        DONE
    } state_t;

    // where LOAD takes its trip code from
    typedef enum logic [1:0] {
        FROM_SEARCH,
        FROM_NOMINAL,
        FROM_STORE
    } source_t;

    // thermometer segments of 8 units above a 3-bit binary part
    function automatic logic [9:0] segments(input logic [5:0] value);
        logic [6:0] thermometer;
        thermometer = ~(7'h7f << value[5:3]);
        segments    = {thermometer, value[2:0]};
    endfunction

    // ========================================================================
    //  Enable synchroniser
    // ========================================================================

    // en_sync low is the asynchronous reset of every flop of the wake.
    // rst_n clears the synchroniser too, so that a power-on reset needs no
    // clock.
    logic en_meta;
    logic en_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // ========================================================================
    //  Comparator sample
    // ========================================================================

    // Sampled on the falling edge so that a metastable sample has half a
    // cycle to resolve before the bit is decided.
    logic sample;

    always_ff @(negedge clk or negedge en_sync) begin
        if (!en_sync)
            sample <= 1'b0;
        else
            sample <= cmp;
    end

    // ========================================================================
    //  Sequencer
    // ========================================================================

    state_t     state,       state_next;
    logic [2:0] wake_count,  wake_count_next;
    logic [5:0] result,      result_next;
    logic [5:0] trial_bit,   trial_bit_next;
    logic       second_half, second_half_next;
    source_t    source,      source_next;
    logic [1:0] setting,     setting_next;
    logic [5:0] code_next;
    logic       awake,       awake_next;
    logic       hyst_next;
    logic       armed_held,  armed_next;
    logic       fail_next;
    logic [5:0] decided;
    logic [6:0] sum;
    logic [5:0] offset_code;
    logic [5:0] stored;
    logic       stored_valid;
    logic       store_write;
    logic       store_drop;

    assign decided     = sample ? (result | trial_bit) : result;
    assign sum         = {1'b0, result} + OFFSET;
    assign offset_code = sum[5:0];

    always_comb begin
        state_next       = state;
        wake_count_next  = wake_count;
        result_next      = result;
        trial_bit_next   = trial_bit;
        second_half_next = second_half;
        source_next      = source;
        setting_next     = setting;
        code_next        = code;
        awake_next       = awake;
        hyst_next        = hyst_en;
        armed_next       = armed_held;
        fail_next        = cal_fail;
        store_write      = 1'b0;
        store_drop       = 1'b0;

        case (state)
            // THR is held from the first edge of each wake, so a change
            // while armed waits for the next wake. It is not synchronised
            // and must be steady from EN rising to that edge.
            IDLE: begin
                state_next      = WAKE;
                setting_next    = thr;
                awake_next      = 1'b1;
                code_next       = FIRST_TRIAL;
                wake_count_next = '0;
            end

            // CAL_SKIP wins over REUSE, and REUSE with nothing stored
            // searches
            WAKE: begin
                if (wake_count == WAKE_LAST) begin
                    if (cal_skip) begin
                        state_next  = LOAD;
                        source_next = FROM_NOMINAL;
                        result_next = '0;
                    end else if (reuse && stored_valid) begin
                        state_next  = LOAD;
                        source_next = FROM_STORE;
                        result_next = stored;
                    end else begin
                        state_next  = SEARCH;
                        source_next = FROM_SEARCH;
                        result_next = '0;
                    end
                    trial_bit_next   = 6'b100000;
                    second_half_next = 1'b0;
                end else begin
                    wake_count_next = wake_count + 3'd1;
                end
            end

            // trial on the first edge, decision on the second
            SEARCH: begin
                second_half_next = !second_half;
                if (second_half) begin
                    result_next    = decided;
                    trial_bit_next = trial_bit >> 1;
                    code_next      = decided | (trial_bit >> 1);
                    if (trial_bit == 6'd1)
                        state_next = LOAD;
                end
            end

            // Trip codes of 0 and above 53 cannot take the offset. Only a
            // good search writes the store, and a failed one empties it,
            // so the next REUSE wake searches again.
            LOAD: begin
                state_next = HYST;
                if (source == FROM_NOMINAL) begin
                    code_next = NOMINAL_CODE;
                end else if (result == '0 || sum > FULL_SCALE) begin
                    code_next  = FAIL_CODE;
                    fail_next  = 1'b1;
                    store_drop = 1'b1;
                end else begin
                    code_next   = offset_code;
                    store_write = (source == FROM_SEARCH);
                end
            end

            HYST: begin
                state_next = ARM;
                hyst_next  = 1'b1;
            end

            ARM: begin
                state_next = DONE;
                armed_next = !cal_fail;
            end

            default: ;
        endcase
    end

    always_ff @(posedge clk or negedge en_sync) begin
        if (!en_sync) begin
            state       <= IDLE;
            wake_count  <= '0;
            result      <= '0;
            trial_bit   <= '0;
            second_half <= 1'b0;
            source      <= FROM_SEARCH;
            setting     <= '0;
            code        <= '0;
            dac         <= '0;
            bank        <= '0;
            awake       <= 1'b0;
            hyst_en     <= 1'b0;
            armed_held  <= 1'b0;
            cal_fail    <= 1'b0;
        end else begin
            state       <= state_next;
            wake_count  <= wake_count_next;
            result      <= result_next;
            trial_bit   <= trial_bit_next;
            second_half <= second_half_next;
            source      <= source_next;
            setting     <= setting_next;
            code        <= code_next;
            dac         <= segments(code_next);
            bank        <= hyst_next ? setting_next : 2'b00;
            awake       <= awake_next;
            hyst_en     <= hyst_next;
            armed_held  <= armed_next;
            cal_fail    <= fail_next;
        end
    end

    // ========================================================================
    //  Stored trip code
    // ========================================================================

    // Kept through EN low and power-down, and cleared only by rst_n.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stored       <= '0;
            stored_valid <= 1'b0;
        end else if (store_write) begin
            stored       <= result;
            stored_valid <= 1'b1;
        end else if (store_drop) begin
            stored_valid <= 1'b0;
        end
    end

    // ========================================================================
    //  Arm and sleep
    // ========================================================================

    // Raw en and rst_n gate armed, so that it falls before the synchroniser
    // or the reset lets pd rise.
    assign armed = armed_held & en & rst_n;

    // Every flop resets to zero, so a model built with zeroed flops (the
    // d_cosim library) comes up in the reset state with pd high.
    assign pd = !awake;

endmodule

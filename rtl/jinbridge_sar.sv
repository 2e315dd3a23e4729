module jinbridge_sar #(
    parameter int PAIRS = 8
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        DECISION,
    output logic        SAMPLE,
    output logic        SAMPLE_TOP,
    output logic        LATCH_SET,
    output logic [13:0] DAC_P,
    output logic [13:0] DAC_N,
    output logic [3:0]  TRIMP,
    output logic [3:0]  TRIMN,
    output logic [9:0]  CODE,
    output logic        VALID,
    output logic        CAL_DONE,
    output logic [4:0]  TRIM,
    output logic        CAL_VALID
);

    localparam int PAIR_BITS = (PAIRS > 1) ? $clog2(PAIRS) : 1;
    localparam int SUM_BITS = $clog2(128 * PAIRS) + 2;

    // A pair reads one quarter unit low on average, because each raw result is truncated, and a
    // trial bit is kept down to half a search step (0.7 quarter unit a pair) below the balance, so
    // the search ends on the code nearest the balance instead of the last heavy one. The threshold
    // is ceil(1.7 * PAIRS) quarter units.
    localparam logic signed [SUM_BITS-1:0] THRESHOLD = SUM_BITS'((17 * PAIRS + 9) / 10);

    localparam logic [4:0] WAIT_LAST = 5'd31;
    localparam logic [4:0] SETTLE_LAST = 5'd31;
    localparam logic [3:0] SAMPLE_LAST = 4'd4;
    localparam logic [3:0] TRIAL_FIRST = 4'd5;
    localparam logic [3:0] CONVERT_LAST = 4'd15;
    localparam logic [3:0] CALIBRATE_LAST = 4'd12;

    // plate codes, bit i drives plate i to VREF
    // plate 9 parks the sampled plates at midscale until the input gates close, so no plate
    // moves by more than half the full scale while a reset gate holds its top plate
    // The N side samples one LSB-array unit below midscale (plates 0 to 3 at VREF). Equal
    // sampling codes and complementary trial codes put the balance at 511.5 + Vdiff/LSB, and the
    // missing unit moves it to 512 + Vdiff/LSB. Taking the unit from N rather than adding one on
    // P keeps both bridge nodes to a 16-unit step at the first trial.
    localparam logic [13:0] SAMPLING_CODE_P = 14'b000_0_10000_10000;
    localparam logic [13:0] SAMPLING_CODE_N = 14'b000_0_10000_01111;
    localparam logic [13:0] STEP_RESET_CODE = 14'b000_0_00001_00000;
    localparam logic [13:0] STEP_CODE = 14'b111_0_00000_11111;
    localparam logic [13:0] RESOLVE_BASE_CODE = 14'b000_0_10000_00000;
    localparam logic [6:0] RESOLVE_START = 7'd64;

    // The DAC holds the first calibration conversion's reset codes from reset through the bias
    // wait, so the step into calibration moves no charge while the top plates are held at VCMT.
    localparam logic [13:0] WAIT_CODE_P = STEP_RESET_CODE;
    localparam logic [13:0] WAIT_CODE_N = RESOLVE_BASE_CODE | 14'b000_0_00000_10000;  // raw 64

    typedef enum logic [1:0] {
        BIAS_WAIT,
        CALIBRATE,
        SETTLE,
        CONVERT
    } mode_t;

    // reset release synchroniser
    logic [1:0] release_sync;
    logic       reset_n;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) release_sync <= 2'b00;
        else release_sync <= {release_sync[0], 1'b1};
    end

    assign reset_n = release_sync[1];

    // sequencer state
    mode_t                       mode, mode_next;
    logic [4:0]                  wait_count, wait_count_next;
    logic [3:0]                  period, period_next;
    logic                        side, side_next;
    logic [PAIR_BITS-1:0]        pair, pair_next;
    logic [2:0]                  trial, trial_next;
    logic signed [SUM_BITS-1:0]  sum, sum_next;
    logic [9:0]                  result, result_next;

    // registered outputs
    logic        sample_window, sample_next, sample_late;
    logic        top_window, top_window_next;
    logic        top_cut;
    logic        latch_window, latch_window_next;
    logic [13:0] dac_p_next, dac_n_next;
    logic [3:0]  trimp_next, trimn_next;
    logic [9:0]  code_next;
    logic        valid_next;
    logic        cal_valid_next;
    logic        cal_done_next;
    logic [4:0]  trim_next;

    function automatic logic [13:0] resolve_code(input logic [6:0] raw);
        // raw bits 6..2 on plates 4..0, bits 1 and 0 on the half and quarter plates 11 and 12
        resolve_code = RESOLVE_BASE_CODE;
        resolve_code[4:0] = raw[6:2];
        resolve_code[11] = raw[1];
        resolve_code[12] = raw[0];
    endfunction

    function automatic logic [3:0] trim_n_of(input logic [4:0] code);
        trim_n_of = (code[4:1] == 4'd15) ? 4'd15 : code[4:1] + {3'b000, code[0]};
    endfunction

    always_comb begin
        logic       trial_period;
        logic [3:0] bit_index;
        logic       keep;
        logic       trial_done;
        logic       keep_trim;
        logic [9:0] trial_code;
        logic [6:0] raw;
        logic [2:0] raw_index;
        logic       last_calibration_period;

        mode_next = mode;
        wait_count_next = wait_count;
        period_next = period;
        side_next = side;
        pair_next = pair;
        trial_next = trial;
        sum_next = sum;
        result_next = result;
        code_next = CODE;
        valid_next = 1'b0;
        cal_valid_next = 1'b0;
        cal_done_next = CAL_DONE;
        trim_next = TRIM;
        trial_done = 1'b0;
        keep_trim = 1'b0;
        trial_code = '0;
        raw = '0;
        raw_index = '0;

        // decision of the trial that ends at this edge
        trial_period = 1'b0;
        bit_index = 4'd0;
        keep = 1'b0;
        if (mode == CONVERT && period >= TRIAL_FIRST && period < CONVERT_LAST) begin
            trial_period = 1'b1;
            bit_index = CONVERT_LAST - 4'd1 - period;
            keep = !DECISION;
        end else if (mode == CALIBRATE && period >= TRIAL_FIRST && period < CALIBRATE_LAST) begin
            trial_period = 1'b1;
            bit_index = CALIBRATE_LAST - 4'd1 - period;
            // side 0 resolves on N, which needs more charge while TOPP is above TOPN
            keep = side ? !DECISION : DECISION;
        end
        if (trial_period) result_next[bit_index] = keep;

        // sequence
        case (mode)
            BIAS_WAIT: begin
                wait_count_next = wait_count + 5'd1;
                if (wait_count == WAIT_LAST) begin
                    mode_next = CALIBRATE;
                    period_next = 4'd0;
                    side_next = 1'b0;
                    pair_next = '0;
                    trial_next = 3'd4;
                    sum_next = '0;
                    result_next = '0;
                    trim_next = 5'b10000;
                end
            end

            CALIBRATE: begin
                if (period == CALIBRATE_LAST - 4'd1) begin
                    code_next = {2'b00, side, result_next[6:0]};
                    cal_valid_next = 1'b1;
                end
                if (period == CALIBRATE_LAST) begin
                    sum_next = sum + SUM_BITS'(result[6:0]) - SUM_BITS'(64);
                    period_next = 4'd0;
                    result_next = '0;
                    side_next = !side;
                    trial_done = side && (pair == PAIR_BITS'(PAIRS - 1));
                    if (side) pair_next = pair + 1'b1;
                    if (trial_done) begin
                        keep_trim = (sum_next + THRESHOLD) > 0;
                        trim_next[trial] = keep_trim;
                        pair_next = '0;
                        sum_next = '0;
                        if (trial == 3'd0) begin
                            mode_next = SETTLE;
                            wait_count_next = 5'd0;
                        end else begin
                            trial_next = trial - 3'd1;
                            trim_next[trial-3'd1] = 1'b1;
                        end
                    end
                end else begin
                    period_next = period + 4'd1;
                end
            end

            // The N side's step from its calibration reset code to the sampling code draws about
            // 2 pC from VCMT at the next top-plate reset, however early the plates step, so the
            // top plates reset at the sampling codes for 32 periods before conversions start.
            SETTLE: begin
                wait_count_next = wait_count + 5'd1;
                if (wait_count == SETTLE_LAST) begin
                    mode_next = CONVERT;
                    cal_done_next = 1'b1;
                end
            end

            CONVERT: begin
                if (period == CONVERT_LAST - 4'd1) begin
                    code_next = result_next;
                    valid_next = 1'b1;
                end
                if (period == CONVERT_LAST) result_next = '0;
                period_next = period + 4'd1;
            end

            default: mode_next = BIAS_WAIT;
        endcase

        // outputs for the period that starts at this edge
        sample_next = (mode_next == CONVERT) && (period_next <= SAMPLE_LAST);
        // The top plates sit at VCMT through the bias wait instead of floating from power-up.
        // SAMPLE_TOP stays low in reset and in the first period of the wait, because the reset
        // gates' bootstrap capacitor charges only while it is low.
        if (mode_next == BIAS_WAIT) top_window_next = wait_count != 5'd0;
        else if (mode_next == SETTLE) top_window_next = 1'b1;
        else top_window_next = period_next <= SAMPLE_LAST;
        latch_window_next = 1'b0;
        dac_p_next = SAMPLING_CODE_P;
        dac_n_next = SAMPLING_CODE_N;
        last_calibration_period = (mode_next == CALIBRATE) && (period_next == CALIBRATE_LAST) && side_next
                                  && (pair_next == PAIR_BITS'(PAIRS - 1)) && (trial_next == 3'd0);

        // The latch also fires in the last sampling period, and its decision is dropped. Its
        // EQUALIZE then holds the preamplifier balanced across the dac step of the first trial,
        // as every decision does for the trial after it.
        case (mode_next)
            CONVERT: begin
                if (period_next == SAMPLE_LAST) latch_window_next = 1'b1;
                if (period_next >= TRIAL_FIRST) begin
                    trial_code = result_next;
                    if (period_next < CONVERT_LAST) begin
                        trial_code[CONVERT_LAST-4'd1-period_next] = 1'b1;
                        latch_window_next = 1'b1;
                    end
                    // plates 10 to 13 stay at VSS once sampling is over
                    dac_p_next = {4'b0000, trial_code};
                    dac_n_next = {4'b0000, ~trial_code};
                end
            end

            CALIBRATE: begin
                if (period_next <= SAMPLE_LAST) begin
                    latch_window_next = period_next == SAMPLE_LAST;
                    dac_p_next = side_next ? resolve_code(RESOLVE_START) : STEP_RESET_CODE;
                    dac_n_next = side_next ? STEP_RESET_CODE : resolve_code(RESOLVE_START);
                end else begin
                    raw = result_next[6:0];
                    if (period_next < CALIBRATE_LAST) begin
                        raw_index = 3'(CALIBRATE_LAST - 4'd1 - period_next);
                        raw[raw_index] = 1'b1;
                        latch_window_next = 1'b1;
                    end
                    dac_p_next = side_next ? resolve_code(raw) : STEP_CODE;
                    dac_n_next = side_next ? STEP_CODE : resolve_code(raw);
                end
                // the raw result is already registered, so the plates may leave early
                if (last_calibration_period) begin
                    dac_p_next = SAMPLING_CODE_P;
                    dac_n_next = SAMPLING_CODE_N;
                end
            end

            BIAS_WAIT: begin
                dac_p_next = WAIT_CODE_P;
                dac_n_next = WAIT_CODE_N;
            end

            default: ;
        endcase

        trimp_next = trim_next[4:1];
        trimn_next = trim_n_of(trim_next);
    end

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            mode <= BIAS_WAIT;
            wait_count <= '0;
            period <= '0;
            side <= 1'b0;
            pair <= '0;
            trial <= '0;
            sum <= '0;
            result <= '0;
            sample_window <= 1'b0;
            top_window <= 1'b0;
            latch_window <= 1'b0;
            DAC_P <= WAIT_CODE_P;
            DAC_N <= WAIT_CODE_N;
            TRIMP <= '0;
            TRIMN <= '0;
            CODE <= '0;
            VALID <= 1'b0;
            CAL_VALID <= 1'b0;
            CAL_DONE <= 1'b0;
            TRIM <= '0;
        end else begin
            mode <= mode_next;
            wait_count <= wait_count_next;
            period <= period_next;
            side <= side_next;
            pair <= pair_next;
            trial <= trial_next;
            sum <= sum_next;
            result <= result_next;
            sample_window <= sample_next;
            top_window <= top_window_next;
            latch_window <= latch_window_next;
            DAC_P <= dac_p_next;
            DAC_N <= dac_n_next;
            TRIMP <= trimp_next;
            TRIMN <= trimn_next;
            CODE <= code_next;
            VALID <= valid_next;
            CAL_VALID <= cal_valid_next;
            CAL_DONE <= cal_done_next;
            TRIM <= trim_next;
        end
    end

    // Clock-low gating. SAMPLE_TOP must fall on the falling edge in the last sampling period and
    // stay low across the rising edge after it, which a gate on a rising-edge flop alone can't do
    // without a pulse, so the cut comes from one falling-edge flop.
    always_ff @(negedge CLK or negedge reset_n) begin
        if (!reset_n) top_cut <= 1'b0;
        else top_cut <= (mode != BIAS_WAIT) && (period == SAMPLE_LAST);
    end

    assign SAMPLE_TOP = top_window && !top_cut;

    // The input gates close half a period after the top-plate reset gates, on the falling edge
    // in period 0, and open with the rising edge of period 5.
    always_ff @(negedge CLK or negedge reset_n) begin
        if (!reset_n) sample_late <= 1'b0;
        else sample_late <= sample_window;
    end

    assign SAMPLE = sample_window && sample_late;

    // latch_window changes only while CLK is high, so the gate can't pulse
    assign LATCH_SET = latch_window && !CLK;

endmodule

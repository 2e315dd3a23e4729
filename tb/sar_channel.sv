`timescale 1ns / 1ps

// one sequencer with a charge model of both DAC sides and the comparator, and a
// reference of the contract sequence that checks every output twice a period
module sar_channel #(
    parameter int PAIRS = 8,
    parameter string NAME = "channel"
) (
    input logic clk
);

    localparam real VREF = 0.9;
    localparam real VCM = 0.45;
    localparam real LSB = 1.8 / 1024.0;
    localparam real TRIM_STEP_LSB = 0.35;
    localparam real NOMINAL_TRIM = 7.5;

    localparam int WAIT = 0;
    localparam int CALIBRATE = 1;
    localparam int CONVERT = 2;
    localparam int SETTLE = 3;

    localparam logic [13:0] SAMPLING_CODE_P = 14'h0210;
    localparam logic [13:0] SAMPLING_CODE_N = 14'h020f;
    localparam logic [13:0] WAIT_CODE_P = 14'h0020;
    localparam logic [13:0] WAIT_CODE_N = 14'h0210;

    // bench controls
    logic   rst_n = 1'b0;
    real    vin_diff = 0.0;
    real    bridge_error_p = 0.0;
    real    bridge_error_n = 0.0;
    real    offset_lsb = 0.0;
    real    noise_lsb = 0.0;
    integer noise_seed = 1;
    integer failures = 0;
    integer reported = 0;

    // sequencer
    logic        decision = 1'b0;
    logic        sample, sample_top, latch_set, valid, cal_valid, cal_done;
    logic [13:0] dac_p, dac_n;
    logic [3:0]  trimp, trimn;
    logic [9:0]  code;
    logic [4:0]  trim;

    jinbridge_sar #(
        .PAIRS(PAIRS)
    ) dut (
        .CLK       (clk),
        .RST_N     (rst_n),
        .DECISION  (decision),
        .SAMPLE    (sample),
        .SAMPLE_TOP(sample_top),
        .LATCH_SET (latch_set),
        .DAC_P     (dac_p),
        .DAC_N     (dac_n),
        .TRIMP     (trimp),
        .TRIMN     (trimn),
        .CODE      (code),
        .VALID     (valid),
        .CAL_DONE  (cal_done),
        .TRIM      (trim),
        .CAL_VALID (cal_valid)
    );

    task automatic fail(input string what);
        failures = failures + 1;
        if (reported < 20) $display("mismatch %0s at %.2f ns: %0s", NAME, $realtime, what);
        reported = reported + 1;
    endtask

    // charge model
    real plate_c[0:13];
    real c_top_parasitic = 0.5;
    real c_x_parasitic = 1.0;
    real c_bridge = 1.0;
    real c_trim_unit = 0.35;
    real lsb_at_top;
    real base_p[0:13];
    real base_n[0:13];
    integer base_trim_p, base_trim_n;

    function automatic bit on_top(input integer plate);
        on_top = plate >= 5 && plate <= 10;
    endfunction

    function automatic real weight_lsb(input real bridge_error, input integer trim_code);
        real cb;
        cb = c_bridge * (1.0 + bridge_error);
        weight_lsb = 32.0 * 32.0 * cb / (32.0 + c_x_parasitic + c_trim_unit * trim_code + cb);
    endfunction

    function automatic integer trim_n_of(input integer c);
        trim_n_of = (c >> 1) + (c & 1);
        if (trim_n_of > 15) trim_n_of = 15;
    endfunction

    function automatic real calibration_error(input integer c);
        calibration_error = weight_lsb(bridge_error_p, c >> 1) + weight_lsb(bridge_error_n, trim_n_of(c)) - 64.0;
    endfunction

    function automatic integer ideal_trim;
        integer c;
        real best, error;
        ideal_trim = 0;
        best = 1.0e9;
        for (c = 0; c < 32; c = c + 1) begin
            error = calibration_error(c);
            if (error < 0.0) error = -error;
            if (error < best) begin
                best = error;
                ideal_trim = c;
            end
        end
    endfunction

    function automatic real plate_voltage(input logic [13:0] plates, input integer plate, input real vin);
        if (sample && on_top(plate)) plate_voltage = vin;
        else plate_voltage = plates[plate] ? VREF : 0.0;
    endfunction

    function automatic real top_shift(input logic [13:0] plates, input real vin, input real bridge_error,
                                      input integer trim_code, input bit p_side);
        real q_top, q_x, cb, c_tt, c_xx, delta;
        integer plate;
        q_top = 0.0;
        q_x = 0.0;
        for (plate = 0; plate < 14; plate = plate + 1) begin
            delta = plate_voltage(plates, plate, vin) - (p_side ? base_p[plate] : base_n[plate]);
            if (on_top(plate)) q_top = q_top + plate_c[plate] * delta;
            else q_x = q_x + plate_c[plate] * delta;
        end
        cb = c_bridge * (1.0 + bridge_error);
        c_tt = 32.0 + c_top_parasitic + cb;
        c_xx = 32.0 + c_x_parasitic + c_trim_unit * trim_code + cb;
        top_shift = (q_top * c_xx + cb * q_x) / (c_tt * c_xx - cb * cb);
    endfunction

    initial begin
        integer plate, round;
        real c_xx, c_tt;
        for (plate = 0; plate < 5; plate = plate + 1) begin
            plate_c[plate] = 1 << plate;
            plate_c[plate+5] = 1 << plate;
        end
        plate_c[10] = 1.0;
        plate_c[11] = 0.5;
        plate_c[12] = 0.25;
        plate_c[13] = 0.25;

        // bridge for the nominal weight at trim 7.5, trim unit for the step
        for (round = 0; round < 40; round = round + 1) begin
            c_bridge = (32.0 + c_x_parasitic + NOMINAL_TRIM * c_trim_unit) / 31.0;
            c_trim_unit = c_trim_unit * TRIM_STEP_LSB / (weight_lsb(0.0, 7) - weight_lsb(0.0, 8));
        end
        c_xx = 32.0 + c_x_parasitic + NOMINAL_TRIM * c_trim_unit + c_bridge;
        c_tt = 32.0 + c_top_parasitic + c_bridge;
        lsb_at_top = 32.0 / (c_tt - c_bridge * c_bridge / c_xx) * LSB;
    end

    // top plates and bridge nodes float from the fall of SAMPLE_TOP
    always @(negedge sample_top) begin
        integer plate;
        for (plate = 0; plate < 14; plate = plate + 1) begin
            base_p[plate] = plate_voltage(dac_p, plate, VCM + vin_diff / 2.0);
            base_n[plate] = plate_voltage(dac_n, plate, VCM - vin_diff / 2.0);
        end
        base_trim_p = trimp;
        base_trim_n = trimn;
    end

    // reference of the contract sequence
    integer ref_edges = 0;
    integer ref_mode = WAIT;
    integer ref_period = 0;
    integer ref_side = 0;
    integer ref_pair = 0;
    integer ref_trial = 0;
    integer ref_sum = 0;
    integer ref_value = 0;
    integer ref_trim = 0;
    integer ref_code = 0;
    logic   ref_valid = 1'b0;
    logic   ref_cal_valid = 1'b0;
    logic   ref_cal_done = 1'b0;

    logic        exp_sample_high, exp_sample_low, exp_top_high, exp_top_low, exp_latch_low;
    logic [13:0] exp_dac_p, exp_dac_n;

    integer conversions_checked = 0;
    integer last_code = -1;

    function automatic logic [13:0] resolving_plates(input integer raw);
        integer bit_index;
        integer plate_of_bit[0:6];
        plate_of_bit[0] = 12;
        plate_of_bit[1] = 11;
        plate_of_bit[2] = 0;
        plate_of_bit[3] = 1;
        plate_of_bit[4] = 2;
        plate_of_bit[5] = 3;
        plate_of_bit[6] = 4;
        resolving_plates = 14'h0200;
        for (bit_index = 0; bit_index < 7; bit_index = bit_index + 1)
            if (raw & (1 << bit_index)) resolving_plates[plate_of_bit[bit_index]] = 1'b1;
    endfunction

    // latch decides on the set edge and holds through the next reset phase
    // The set edge of the last sampling period only equalizes the preamplifier. Its decision
    // is dropped, so it is not modelled and draws no noise, and the plates are let go on it.
    always @(posedge latch_set) begin
        real difference;
        if (ref_period != 4) begin
            if (trimp !== base_trim_p[3:0] || trimn !== base_trim_n[3:0]) fail("trim changed while the top plates floated");
            difference = top_shift(dac_p, VCM + vin_diff / 2.0, bridge_error_p, base_trim_p, 1'b1)
                       - top_shift(dac_n, VCM - vin_diff / 2.0, bridge_error_n, base_trim_n, 1'b0)
                       + (offset_lsb + noise_lsb * $dist_normal(noise_seed, 0, 1000) / 1000.0) * lsb_at_top;
            #2 decision = difference > 0.0;
        end
    end

    task automatic ref_expect;
        integer trial_value;
        exp_sample_high = 1'b0;
        exp_sample_low = 1'b0;
        // the top plates are held at VCMT through the bias wait, from its second period
        exp_top_high = ref_mode == WAIT && ref_edges >= 4;
        exp_top_low = ref_mode == WAIT && ref_edges >= 4;
        exp_latch_low = 1'b0;
        exp_dac_p = SAMPLING_CODE_P;
        exp_dac_n = SAMPLING_CODE_N;
        if (ref_mode == WAIT) begin
            exp_dac_p = WAIT_CODE_P;
            exp_dac_n = WAIT_CODE_N;
        end else if (ref_mode == CONVERT) begin
            // the input gates close on the falling edge in period 0
            exp_sample_high = ref_period >= 1 && ref_period <= 4;
            exp_sample_low = ref_period <= 4;
            exp_top_high = ref_period <= 4;
            exp_top_low = ref_period <= 3;
            exp_latch_low = ref_period == 4;
            if (ref_period >= 5) begin
                trial_value = ref_value;
                if (ref_period <= 14) begin
                    trial_value = trial_value | (1 << (14 - ref_period));
                    exp_latch_low = 1'b1;
                end
                exp_dac_p = trial_value;
                exp_dac_n = (~trial_value) & 10'h3ff;
            end
        end else if (ref_mode == SETTLE) begin
            exp_top_high = 1'b1;
            exp_top_low = 1'b1;
        end else if (ref_mode == CALIBRATE) begin
            exp_top_high = ref_period <= 4;
            exp_top_low = ref_period <= 3;
            if (ref_period <= 4) begin
                exp_latch_low = ref_period == 4;
                exp_dac_p = ref_side ? resolving_plates(64) : 14'h0020;
                exp_dac_n = ref_side ? 14'h0020 : resolving_plates(64);
            end else begin
                trial_value = ref_value;
                if (ref_period <= 11) begin
                    trial_value = trial_value | (1 << (11 - ref_period));
                    exp_latch_low = 1'b1;
                end
                exp_dac_p = ref_side ? resolving_plates(trial_value) : 14'h381f;
                exp_dac_n = ref_side ? 14'h381f : resolving_plates(trial_value);
                // the last period before CAL_DONE
                if (ref_period == 12 && ref_side && ref_pair == PAIRS - 1 && ref_trial == 0) begin
                    exp_dac_p = SAMPLING_CODE_P;
                    exp_dac_n = SAMPLING_CODE_N;
                end
            end
        end
    endtask

    task automatic ref_reset;
        ref_edges = 0;
        ref_mode = WAIT;
        ref_period = 0;
        ref_value = 0;
        ref_trim = 0;
        ref_code = 0;
        ref_valid = 1'b0;
        ref_cal_valid = 1'b0;
        ref_cal_done = 1'b0;
        ref_expect();
    endtask

    task automatic ref_step;
        integer kept;
        ref_valid = 1'b0;
        ref_cal_valid = 1'b0;
        if (ref_mode == WAIT) begin
            ref_edges = ref_edges + 1;
            // two edges release the reset, then 32 periods of bias wait
            if (ref_edges == 34) begin
                ref_mode = CALIBRATE;
                ref_period = 0;
                ref_side = 0;
                ref_pair = 0;
                ref_trial = 4;
                ref_sum = 0;
                ref_value = 0;
                ref_trim = 16;
            end
        end else if (ref_mode == CALIBRATE) begin
            if (ref_period >= 5 && ref_period <= 11) begin
                kept = ref_side ? !decision : decision;
                if (kept) ref_value = ref_value | (1 << (11 - ref_period));
            end
            if (ref_period == 11) begin
                ref_code = ref_value + (ref_side ? 128 : 0);
                ref_cal_valid = 1'b1;
            end
            if (ref_period == 12) begin
                ref_sum = ref_sum + ref_value - 64;
                ref_value = 0;
                ref_period = 0;
                if (ref_side) begin
                    ref_pair = ref_pair + 1;
                    if (ref_pair == PAIRS) begin
                        if (10 * ref_sum + 17 * PAIRS <= 0) ref_trim = ref_trim & ~(1 << ref_trial);
                        ref_pair = 0;
                        ref_sum = 0;
                        if (ref_trial == 0) begin
                            ref_mode = SETTLE;
                        end else begin
                            ref_trial = ref_trial - 1;
                            ref_trim = ref_trim | (1 << ref_trial);
                        end
                    end
                end
                ref_side = !ref_side;
            end else begin
                ref_period = ref_period + 1;
            end
        end else if (ref_mode == SETTLE) begin
            // 32 periods at the sampling codes with the top plates held, then CAL_DONE
            if (ref_period == 31) begin
                ref_mode = CONVERT;
                ref_period = 0;
                ref_cal_done = 1'b1;
            end else begin
                ref_period = ref_period + 1;
            end
        end else begin
            if (ref_period >= 5 && ref_period <= 14 && !decision) ref_value = ref_value | (1 << (14 - ref_period));
            if (ref_period == 14) begin
                ref_code = ref_value;
                ref_valid = 1'b1;
            end
            if (ref_period == 15) begin
                ref_value = 0;
                ref_period = 0;
            end else begin
                ref_period = ref_period + 1;
            end
        end
        ref_expect();
    endtask

    always @(negedge rst_n) ref_reset();

    always @(posedge clk) begin
        if (!rst_n) ref_reset();
        else ref_step();
    end

    integer compares = 0;

    task automatic compare(input logic high_half);
        logic exp_top, exp_latch, exp_sample;
        compares = compares + 1;
        exp_top = high_half ? exp_top_high : exp_top_low;
        exp_latch = high_half ? 1'b0 : exp_latch_low;
        exp_sample = high_half ? exp_sample_high : exp_sample_low;
        if (sample !== exp_sample) fail($sformatf("SAMPLE %b, expected %b", sample, exp_sample));
        if (sample_top !== exp_top) fail($sformatf("SAMPLE_TOP %b, expected %b", sample_top, exp_top));
        if (latch_set !== exp_latch) fail($sformatf("LATCH_SET %b, expected %b", latch_set, exp_latch));
        if (dac_p !== exp_dac_p) fail($sformatf("DAC_P %b, expected %b", dac_p, exp_dac_p));
        if (dac_n !== exp_dac_n) fail($sformatf("DAC_N %b, expected %b", dac_n, exp_dac_n));
        if (trim !== ref_trim[4:0]) fail($sformatf("TRIM %0d, expected %0d", trim, ref_trim));
        if (trimp !== ref_trim[4:1]) fail($sformatf("TRIMP %0d, expected %0d", trimp, ref_trim >> 1));
        if (trimn !== 4'(trim_n_of(ref_trim))) fail($sformatf("TRIMN %0d, expected %0d", trimn, trim_n_of(ref_trim)));
        if (code !== ref_code[9:0]) fail($sformatf("CODE %0d, expected %0d", code, ref_code));
        if (valid !== ref_valid) fail($sformatf("VALID %b, expected %b", valid, ref_valid));
        if (cal_valid !== ref_cal_valid) fail($sformatf("CAL_VALID %b, expected %b", cal_valid, ref_cal_valid));
        if (cal_done !== ref_cal_done) fail($sformatf("CAL_DONE %b, expected %b", cal_done, ref_cal_done));
    endtask

    always @(posedge clk) begin
        #5 compare(1'b1);
        if (valid && cal_done) begin
            last_code = code;
            conversions_checked = conversions_checked + 1;
        end
    end

    always @(negedge clk) begin
        #5 compare(1'b0);
    end

    // strobe counts, kept apart from the reference
    integer calibration_strobes = 0;
    integer calibrations_counted = 0;
    integer calibrations_miscounted = 0;
    integer fewest_strobes = -1;
    integer most_strobes = -1;
    integer valid_before_done = 0;
    integer cal_valid_after_done = 0;
    bit     done_seen = 1'b0;

    task automatic count_strobes;
        if (rst_n !== 1'b1) begin
            calibration_strobes = 0;
            done_seen = 1'b0;
        end else begin
            if (valid === 1'b1 && cal_done !== 1'b1) valid_before_done = valid_before_done + 1;
            if (cal_valid === 1'b1 && cal_done === 1'b1) cal_valid_after_done = cal_valid_after_done + 1;
            if (cal_valid === 1'b1 && cal_done !== 1'b1) calibration_strobes = calibration_strobes + 1;
            if (cal_done === 1'b1 && !done_seen) begin
                done_seen = 1'b1;
                calibrations_counted = calibrations_counted + 1;
                if (fewest_strobes < 0 || calibration_strobes < fewest_strobes) fewest_strobes = calibration_strobes;
                if (calibration_strobes > most_strobes) most_strobes = calibration_strobes;
                if (calibration_strobes != 10 * PAIRS) calibrations_miscounted = calibrations_miscounted + 1;
            end
        end
    endtask

    always @(posedge clk) begin
        #5 count_strobes();
    end

    // Every conversion is one SAMPLE pulse, and its VALID comes 14.5 periods after SAMPLE rises.
    // Every calibration conversion is one fall of SAMPLE_TOP before CAL_DONE, and its CAL_VALID
    // comes 7.5 periods after it, with CODE read back from the resolving side's plates.
    localparam realtime PERIOD = 62.5;
    localparam logic [13:0] STEP_CODE = 14'h381f;

    integer   valid_strobes = 0;
    integer   valid_unmatched = 0;
    integer   conversions_unstrobed = 0;
    integer   cal_valid_strobes = 0;
    integer   cal_valid_unmatched = 0;
    integer   cal_valid_wrong_code = 0;
    integer   calibration_conversions_unstrobed = 0;
    integer   calibration_conversions = 0;
    bit       conversion_open = 1'b0;
    bit       calibration_open = 1'b0;
    realtime  conversion_start, calibration_start;

    always @(negedge rst_n) begin
        conversion_open = 1'b0;
        calibration_open = 1'b0;
        calibration_conversions = 0;
    end

    always @(posedge sample) begin
        if (rst_n === 1'b1) begin
            if (conversion_open) conversions_unstrobed = conversions_unstrobed + 1;
            conversion_open = 1'b1;
            conversion_start = $realtime;
        end
    end

    always @(negedge sample_top) begin
        if (rst_n === 1'b1 && cal_done === 1'b0) begin
            if (calibration_open) calibration_conversions_unstrobed = calibration_conversions_unstrobed + 1;
            calibration_open = 1'b1;
            calibration_start = $realtime;
        end
    end

    // The last conversion of a calibration leaves its plates at the sampling codes, so its code is
    // read from the plates of its last trial, whose bit 0 the decision may have cleared.
    function automatic bit resolved_code_matches(input logic [13:0] stepped, input logic [13:0] resolving,
                                                 input logic [9:0] value, input bit side, input bit last_trial);
        logic [6:0] raw;
        raw = {resolving[4:0], resolving[11], resolving[12]};
        resolved_code_matches = stepped === STEP_CODE && resolving[10:5] === 6'b010000 && resolving[13] === 1'b0;
        if (last_trial)
            resolved_code_matches = resolved_code_matches && raw[0] === 1'b1
                                    && (value === {2'b00, side, raw} || value === {2'b00, side, raw[6:1], 1'b0});
        else
            resolved_code_matches = resolved_code_matches && value === {2'b00, side, raw};
    endfunction

    function automatic bit after(input realtime start, input realtime delay);
        after = $realtime - start > delay - 0.5 && $realtime - start < delay + 0.5;
    endfunction

    logic [13:0] trial_dac_p, trial_dac_n;

    task automatic check_strobes;
        bit side, last;
        if (rst_n !== 1'b1) return;
        if (valid === 1'b1) begin
            valid_strobes = valid_strobes + 1;
            if (conversion_open && after(conversion_start, 14.5 * PERIOD + 5.0)) conversion_open = 1'b0;
            else valid_unmatched = valid_unmatched + 1;
        end
        if (cal_valid === 1'b1) begin
            cal_valid_strobes = cal_valid_strobes + 1;
            if (calibration_open && after(calibration_start, 7.5 * PERIOD + 5.0)) begin
                calibration_open = 1'b0;
                side = calibration_conversions % 2;
                last = calibration_conversions == 10 * PAIRS - 1;
                calibration_conversions = calibration_conversions + 1;
                if (last) begin
                    if (dac_p !== SAMPLING_CODE_P || dac_n !== SAMPLING_CODE_N
                        || !resolved_code_matches(trial_dac_n, trial_dac_p, code, side, 1'b1))
                        cal_valid_wrong_code = cal_valid_wrong_code + 1;
                end else if (side ? !resolved_code_matches(dac_n, dac_p, code, side, 1'b0)
                                  : !resolved_code_matches(dac_p, dac_n, code, side, 1'b0)) begin
                    cal_valid_wrong_code = cal_valid_wrong_code + 1;
                end
            end else begin
                cal_valid_unmatched = cal_valid_unmatched + 1;
            end
        end
    endtask

    always @(posedge clk) begin
        #5 check_strobes();
        trial_dac_p = dac_p;
        trial_dac_n = dac_n;
    end

    // DAC codes at the mode changes, apart from the reference
    integer      wait_periods = 0;
    integer      wait_codes_wrong = 0;
    integer      calibration_entries = 0;
    integer      calibration_entry_steps = 0;
    integer      done_entries = 0;
    integer      done_codes_wrong = 0;
    logic [13:0] previous_dac_p, previous_dac_n;
    logic        previous_cal_done = 1'b0;

    task automatic check_mode_codes;
        if (rst_n !== 1'b1) begin
            previous_cal_done = 1'b0;
        end else begin
            if (ref_mode == WAIT) begin
                wait_periods = wait_periods + 1;
                if (dac_p !== WAIT_CODE_P || dac_n !== WAIT_CODE_N) wait_codes_wrong = wait_codes_wrong + 1;
            end
            if (ref_mode == CALIBRATE && ref_period == 0 && ref_trial == 4 && ref_pair == 0 && ref_side == 0) begin
                calibration_entries = calibration_entries + 1;
                if (dac_p !== previous_dac_p || dac_n !== previous_dac_n || dac_p !== WAIT_CODE_P || dac_n !== WAIT_CODE_N)
                    calibration_entry_steps = calibration_entry_steps + 1;
            end
            // the period before CAL_DONE and the first period of the first conversion
            if (cal_done === 1'b1 && previous_cal_done !== 1'b1) begin
                done_entries = done_entries + 1;
                if (previous_dac_p !== SAMPLING_CODE_P || previous_dac_n !== SAMPLING_CODE_N
                    || dac_p !== SAMPLING_CODE_P || dac_n !== SAMPLING_CODE_N)
                    done_codes_wrong = done_codes_wrong + 1;
            end
            previous_cal_done = cal_done;
        end
        previous_dac_p = dac_p;
        previous_dac_n = dac_n;
    endtask

    always @(posedge clk) begin
        #5 check_mode_codes();
    end

    // a second change of one output bit in the same time step is a glitch
    wire [56:0] outputs = {cal_valid, trim, cal_done, valid, code, trimn, trimp, dac_n, dac_p, latch_set, sample_top, sample};
    realtime last_change[0:56];

    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 57; bit_index = bit_index + 1) begin : glitch_watch
            initial last_change[bit_index] = -1.0;
            always @(outputs[bit_index]) begin
                if ($realtime == last_change[bit_index] && $realtime > 0)
                    fail($sformatf("output bit %0d changed twice in one time step", bit_index));
                last_change[bit_index] = $realtime;
            end
        end
    endgenerate

    // sequences
    task automatic restart;
        @(posedge clk);
        #20 rst_n = 1'b0;
        #1 check_reset_values();
        repeat (2) @(posedge clk);
        #17 rst_n = 1'b1;
    endtask

    task automatic check_reset_values;
        if (sample !== 1'b0 || sample_top !== 1'b0 || latch_set !== 1'b0 || dac_p !== WAIT_CODE_P
            || dac_n !== WAIT_CODE_N || trimp !== 4'd0 || trimn !== 4'd0 || code !== 10'd0
            || valid !== 1'b0 || cal_valid !== 1'b0 || cal_done !== 1'b0 || trim !== 5'd0)
            fail("outputs not at their reset values right after RST_N fell");
    endtask

    // Two synchroniser edges and 32 bias-wait periods come before calibration and 32 settling
    // periods after it, so CAL_DONE rises on the edge 66 + 130 * PAIRS after the release.
    localparam int RELEASE_TO_DONE = 66 + 130 * PAIRS;

    task automatic wait_cal_done(output bit done);
        integer periods;
        done = 1'b0;
        for (periods = 0; periods < RELEASE_TO_DONE + 6 && !done; periods = periods + 1) begin
            @(posedge clk);
            #6 done = cal_done;
        end
        if (done && periods != RELEASE_TO_DONE)
            fail($sformatf("CAL_DONE rose %0d periods after the release, expected %0d", periods, RELEASE_TO_DONE));
    endtask

    task automatic calibrate(output integer found);
        bit done;
        restart();
        wait_cal_done(done);
        if (!done) fail("CAL_DONE never rose");
        found = done ? trim : -1;
    endtask

    // RST_N falls 20 ns after the rising edge that starts the point, or in the clock's low half
    task automatic reset_during(input integer mode, input integer period, input integer trial, input integer side,
                                input bit low_half, output integer found);
        integer periods;
        bit reached, done;
        restart();
        reached = 1'b0;
        for (periods = 0; periods < 110 + 130 * PAIRS && !reached; periods = periods + 1) begin
            @(posedge clk);
            #1 reached = ref_mode == mode && (mode == WAIT ? ref_edges == period : ref_period == period)
                         && (trial < 0 || ref_trial == trial) && (side < 0 || ref_side == side);
        end
        if (!reached) fail($sformatf("mode %0d period %0d trial %0d side %0d never reached", mode, period, trial, side));
        #19;
        if (low_half) #31.25;
        rst_n = 1'b0;
        #1 check_reset_values();
        repeat (2) @(posedge clk);
        #17 rst_n = 1'b1;
        wait_cal_done(done);
        if (!done) fail("CAL_DONE never rose after a restart");
        found = done ? trim : -1;
    endtask

    task automatic convert(input real vdiff, output integer result);
        integer periods, first_count;
        vin_diff = vdiff;
        // the first conversion that starts sampling after the input is applied
        periods = 0;
        while (!(sample === 1'b0) && periods < 20) begin
            @(posedge clk);
            periods = periods + 1;
        end
        first_count = conversions_checked;
        periods = 0;
        while (conversions_checked < first_count + 2 && periods < 40) begin
            @(posedge clk);
            #6 periods = periods + 1;
        end
        result = conversions_checked >= first_count + 2 ? last_code : -1;
    endtask

endmodule

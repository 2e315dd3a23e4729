`timescale 1ns / 1ps

module jinbridge_sar_reset_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic decision = 1'bx;
    logic clock_on = 1'b0;
    integer unknowns = 0;
    integer samples = 0;

    always #31.25 if (clock_on) clk = !clk;

    wire [56:0] single_outputs;
    wire [56:0] eight_outputs;

    jinbridge_sar #(
        .PAIRS(1)
    ) single (
        .CLK       (clk),
        .RST_N     (rst_n),
        .DECISION  (decision),
        .SAMPLE    (single_outputs[0]),
        .SAMPLE_TOP(single_outputs[1]),
        .LATCH_SET (single_outputs[2]),
        .DAC_P     (single_outputs[16:3]),
        .DAC_N     (single_outputs[30:17]),
        .TRIMP     (single_outputs[34:31]),
        .TRIMN     (single_outputs[38:35]),
        .CODE      (single_outputs[48:39]),
        .VALID     (single_outputs[49]),
        .CAL_DONE  (single_outputs[50]),
        .TRIM      (single_outputs[55:51]),
        .CAL_VALID (single_outputs[56])
    );

    jinbridge_sar #(
        .PAIRS(8)
    ) eight (
        .CLK       (clk),
        .RST_N     (rst_n),
        .DECISION  (decision),
        .SAMPLE    (eight_outputs[0]),
        .SAMPLE_TOP(eight_outputs[1]),
        .LATCH_SET (eight_outputs[2]),
        .DAC_P     (eight_outputs[16:3]),
        .DAC_N     (eight_outputs[30:17]),
        .TRIMP     (eight_outputs[34:31]),
        .TRIMN     (eight_outputs[38:35]),
        .CODE      (eight_outputs[48:39]),
        .VALID     (eight_outputs[49]),
        .CAL_DONE  (eight_outputs[50]),
        .TRIM      (eight_outputs[55:51]),
        .CAL_VALID (eight_outputs[56])
    );

    task automatic count_unknowns(input string when);
        integer index;
        for (index = 0; index < 57; index = index + 1) begin
            if (single_outputs[index] === 1'bx || single_outputs[index] === 1'bz) begin
                if (unknowns < 10) $display("unknown: pairs 1 output bit %0d %0s at %0t ns", index, when, $time);
                unknowns = unknowns + 1;
            end
            if (eight_outputs[index] === 1'bx || eight_outputs[index] === 1'bz) begin
                if (unknowns < 10) $display("unknown: pairs 8 output bit %0d %0s at %0t ns", index, when, $time);
                unknowns = unknowns + 1;
            end
        end
        samples = samples + 1;
    endtask

    initial begin
        // reset without a clock, comparator output still unknown
        #5 rst_n = 1'b0;
        #1 count_unknowns("before the first clock edge");

        clock_on = 1'b1;
        repeat (4) begin
            @(posedge clk) #5 count_unknowns("in reset");
            @(negedge clk) #5 count_unknowns("in reset");
        end

        // release between edges; 48 periods cover the synchroniser, the bias wait and a calibration conversion
        #10 rst_n = 1'b1;
        decision = 1'b0;
        repeat (48) begin
            @(posedge clk) #5 count_unknowns("after release");
            @(negedge clk) #5 count_unknowns("after release");
        end

        $display("output samples checked: %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule

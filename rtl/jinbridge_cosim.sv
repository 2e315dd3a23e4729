// d_cosim takes one input and one output vector because vlnggen reorders ports
module jinbridge_cosim #(
    parameter int PAIRS = 8
) (
    input  logic [2:0]  in,
    output logic [56:0] out
);

    jinbridge_sar #(
        .PAIRS(PAIRS)
    ) sar (
        .CLK       (in[0]),
        .RST_N     (in[1]),
        .DECISION  (in[2]),
        .SAMPLE    (out[0]),
        .SAMPLE_TOP(out[1]),
        .LATCH_SET (out[2]),
        .DAC_P     (out[16:3]),
        .DAC_N     (out[30:17]),
        .TRIMP     (out[34:31]),
        .TRIMN     (out[38:35]),
        .CODE      (out[48:39]),
        .VALID     (out[49]),
        .CAL_DONE  (out[50]),
        .TRIM      (out[55:51]),
        .CAL_VALID (out[56])
    );

endmodule

// The synthesised vp_seq with its pins packed in one input and one output vector for d_cosim.
`timescale 1ns/10ps

module vp_seq_cosim (
    input  logic [1:0] pins_in,   // CLK, PDI
    output logic [1:0] pins_out   // HOLD, READY
);
    vp_seq seq (
        .CLK  (pins_in[1]),
        .PDI  (pins_in[0]),
        .HOLD (pins_out[1]),
        .READY(pins_out[0])
    );
endmodule

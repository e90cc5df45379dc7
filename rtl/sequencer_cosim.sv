`timescale 1ns / 1ps

// d_cosim maps the first node of each vector to its most significant bit,
// so the instance lists [reset_n enable clk] and [ready clamp bias_en].
module sequencer_cosim (
    input  logic [2:0] in,
    output logic [2:0] out
);

    sequencer core (
        .clk     (in[0]),
        .enable  (in[1]),
        .reset_n (in[2]),
        .bias_en (out[0]),
        .clamp   (out[1]),
        .ready   (out[2])
    );

endmodule

`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [2:0] in,
    output logic [2:0] out
);

    // d_cosim puts the first node of each vector on its msb, which gives the
    // node order [reset_n enable clk] and [ready clamp bias_en]
    sequencer core (
        .clk     (in[0]),
        .enable  (in[1]),
        .reset_n (in[2]),
        .bias_en (out[0]),
        .clamp   (out[1]),
        .ready   (out[2])
    );

    // clear the flops at time zero because icarus can settle a low run_n before they wait on its edge
    initial begin
        core.sync  = 1'b0;
        core.clamp = 1'b1;
        core.count = 2'd0;
        core.ready = 1'b0;
    end

endmodule

`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic reset_n,
    input  logic enable,
    output logic bias_en,
    output logic clamp,
    output logic ready
);

    logic       run_n;
    logic       sync;
    logic [1:0] count;

    assign run_n = reset_n & enable;

    // bias_en comes straight from the inputs because the bias must start with enable, before any clk edge
    assign bias_en = run_n;

    // two-flop synchroniser on the track edge, whose second stage is the clamp
    // release of run_n can upset only sync, because clamp then loads its reset value
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            sync  <= 1'b0;
            clamp <= 1'b1;
        end else begin
            sync  <= 1'b1;
            clamp <= ~sync;
        end
    end

    // acquisition count and ready on the hold edge
    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) begin
            count <= 2'd0;
            ready <= 1'b0;
        end else if (!clamp && !ready) begin
            count <= count + 2'd1;
            ready <= count == 2'd1;
        end
    end

endmodule

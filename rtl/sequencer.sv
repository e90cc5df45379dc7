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
    logic [1:0] sync;
    logic [1:0] count;

    assign run_n = reset_n & enable;

    // bias_en is a gate, not a flop, so the bias starts with enable and no clk is needed
    assign bias_en = run_n;

    // enable synchroniser and clamp release on the track edge
    // enable arrives through the asynchronous clear, so only sync[0] can go metastable.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            sync  <= 2'b00;
            clamp <= 1'b1;
        end else begin
            sync  <= {sync[0], 1'b1};
            clamp <= ~sync[1];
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

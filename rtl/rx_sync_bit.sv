// Two-flop level synchroniser
`timescale 1ns/1ps

module rx_sync_bit (
    input  logic clock,
    input  logic reset_n,
    input  logic level_in,
    output logic level_out
);

    logic first;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            first     <= 1'b0;
            level_out <= 1'b0;
        end else begin
            first     <= level_in;
            level_out <= first;
        end
    end

endmodule

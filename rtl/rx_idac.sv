// Idac code register
`timescale 1ns/1ps

module rx_idac #(
    parameter int UNARY = 3,
    parameter int CODE_WIDTH = 6
) (
    input  logic                  clock,
    input  logic                  reset_n,
    input  logic [CODE_WIDTH-1:0] code,
    output logic                  sign,
    output logic [UNARY-1:0]      unary,
    output logic [2:0]            binary
);

    logic [CODE_WIDTH-1:0] magnitude;
    logic [CODE_WIDTH-4:0] eighths;
    logic [UNARY-1:0]      thermometer;
    logic                  most_negative;

    // Sign and magnitude
    // The most negative code has no magnitude in range (-32 would drive 24 units on the
    // offset DACs), so it drives the largest magnitude instead.
    assign most_negative = (code == {1'b1, {(CODE_WIDTH-1){1'b0}}});
    assign magnitude     = most_negative ? {1'b0, {(CODE_WIDTH-1){1'b1}}}
                         : code[CODE_WIDTH-1] ? -code : code;
    assign eighths   = magnitude[CODE_WIDTH-1:3];

    // Thermometer of the upper bits
    always_comb begin
        for (int index = 0; index < UNARY; index++)
            thermometer[index] = (eighths > (CODE_WIDTH-3)'(index));
    end

    // All bits retimed on one edge
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            sign   <= 1'b1;
            unary  <= '0;
            binary <= '0;
        end else begin
            sign   <= ~code[CODE_WIDTH-1];
            unary  <= thermometer;
            binary <= magnitude[2:0];
        end
    end

endmodule

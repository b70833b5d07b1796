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

    // Sign and magnitude
    assign magnitude = code[CODE_WIDTH-1] ? -code : code;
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

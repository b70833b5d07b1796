// Multi-bit word crossing by toggle handshake
`timescale 1ns/1ps

module rx_mirror #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             source_clock,
    input  logic             source_reset_n,
    input  logic [WIDTH-1:0] source_data,
    input  logic             target_clock,
    input  logic             target_reset_n,
    output logic [WIDTH-1:0] target_data
);

    logic [WIDTH-1:0] hold;
    logic             request;
    logic             acknowledge;
    logic             acknowledge_seen;
    logic             request_seen;

    // Source side
    // The held word stays still from a request until its acknowledge returns, so the
    // target copies a word whose bits all settled several target cycles earlier.
    always_ff @(posedge source_clock or negedge source_reset_n) begin
        if (!source_reset_n) begin
            hold    <= RESET_VALUE;
            request <= 1'b0;
        end else if (request == acknowledge_seen) begin
            hold    <= source_data;
            request <= ~request;
        end
    end

    rx_sync_bit acknowledge_sync (
        .clock     (source_clock),
        .reset_n   (source_reset_n),
        .level_in  (acknowledge),
        .level_out (acknowledge_seen)
    );

    // Target side
    rx_sync_bit request_sync (
        .clock     (target_clock),
        .reset_n   (target_reset_n),
        .level_in  (request),
        .level_out (request_seen)
    );

    always_ff @(posedge target_clock or negedge target_reset_n) begin
        if (!target_reset_n) begin
            target_data <= RESET_VALUE;
            acknowledge <= 1'b0;
        end else if (request_seen != acknowledge) begin
            target_data <= hold;
            acknowledge <= request_seen;
        end
    end

endmodule

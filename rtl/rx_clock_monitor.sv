// Lane-clock monitor
`timescale 1ns/1ps

module rx_clock_monitor (
    input  logic clock,
    input  logic reset_n,
    input  logic lane_toggle,
    output logic lane_clock_ok
);

    // The lane toggles every 8 CK250 cycles: 64 edges in a window of 256 clk_host cycles.
    localparam logic [7:0] EDGES_LOW  = 8'd56;
    localparam logic [7:0] EDGES_HIGH = 8'd72;

    // Synchroniser
    logic toggle_seen;
    logic toggle_last;

    rx_sync_bit toggle_sync (
        .clock     (clock),
        .reset_n   (reset_n),
        .level_in  (lane_toggle),
        .level_out (toggle_seen)
    );

    // Edges over a window
    logic [7:0] window;
    logic [7:0] edges;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            toggle_last   <= 1'b0;
            window        <= '0;
            edges         <= '0;
            lane_clock_ok <= 1'b0;
        end else begin
            toggle_last <= toggle_seen;
            window      <= window + 8'd1;
            if (window == 8'hFF) begin
                lane_clock_ok <= (edges >= EDGES_LOW) && (edges <= EDGES_HIGH);
                edges         <= '0;
            end else if (toggle_seen != toggle_last && edges != 8'hFF) begin
                edges <= edges + 8'd1;
            end
        end
    end

endmodule

// rx_logic test harness
`timescale 1ns/1ps

module tb_rx_logic (
    input  logic        rst_n,
    input  logic        bus_wr,
    input  logic        bus_rd,
    input  logic [4:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    input  logic        lane_clock_on,
    input  logic [63:0] d,
    input  logic [7:0]  e,
    output logic        clk_host,
    output logic        ck250,
    output logic [73:0] pins
);

    // Clocks
    // Made here rather than from Python, which costs a callback an edge; ck250 runs
    // 2 ps short of 4 ns, so the two clocks drift through every phase.
    initial begin
        clk_host = 1'b0;
        forever #4.000 clk_host = ~clk_host;
    end

    initial begin
        ck250 = 1'b0;
        #1.234;
        forever #1.999 ck250 = lane_clock_on ? ~ck250 : 1'b0;
    end

    // The logic
    logic [15:0]  bus_rdata;
    logic [3:0]   term_trim;
    logic [3:0]   ctle_code;
    logic         cal;
    logic [3:0]   force_mux;
    logic [4:0]   ofs_s;
    logic [14:0]  ofs_u;
    logic [14:0]  ofs_b;
    logic         h1_s;
    logic [6:0]   h1_u;
    logic [2:0]   h1_b;
    logic         eth_s;
    logic [14:0]  eth_u;
    logic [2:0]   eth_b;
    logic         prbs_lock;
    logic         prbs_err;
    logic         word_valid;
    logic [127:0] word;

    rx_logic logic_under_test (.*);

    // Code pins in one vector, read once a word
    assign pins = {ctle_code, cal, force_mux, ofs_s, ofs_u, ofs_b, h1_s, h1_u, h1_b,
                   eth_s, eth_u, eth_b};

endmodule

// Ones counter as an adder tree
`timescale 1ns/1ps

module rx_count_ones #(
    parameter int WIDTH = 16,
    parameter int COUNT_WIDTH = $clog2(WIDTH + 1)
) (
    input  logic [WIDTH-1:0]       bits,
    output logic [COUNT_WIDTH-1:0] count
);

    // Pairs summed level by level, so the depth grows with log2(WIDTH)
    localparam int SIZE = 1 << $clog2(WIDTH);

    function automatic logic [COUNT_WIDTH-1:0] tree(input logic [WIDTH-1:0] value);
        logic [COUNT_WIDTH-1:0] partial [SIZE];
        for (int index = 0; index < SIZE; index++)
            partial[index] = (index < WIDTH) ? COUNT_WIDTH'(value[index]) : '0;
        for (int span = 1; span < SIZE; span = span * 2)
            for (int index = 0; index < SIZE; index = index + 2 * span)
                partial[index] = partial[index] + partial[index+span];
        return partial[0];
    endfunction

    assign count = tree(bits);

endmodule

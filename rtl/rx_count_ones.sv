// Ones counter
`timescale 1ns/1ps

module rx_count_ones #(
    parameter int WIDTH = 16,
    parameter int COUNT_WIDTH = $clog2(WIDTH + 1)
) (
    input  logic [WIDTH-1:0]       bits,
    output logic [COUNT_WIDTH-1:0] count
);

    // Carry-save tree
    // Rows of the sum are taken three at a time into a sum row and a carry row, with no carry
    // rippling, until two rows are left for the one adder at the end.
    localparam int LEVELS = 2 * $clog2(WIDTH + 1) + 2;

    function automatic logic [COUNT_WIDTH-1:0] compress(input logic [WIDTH-1:0] value);
        logic [COUNT_WIDTH-1:0] rows [WIDTH+1];
        logic [COUNT_WIDTH-1:0] first;
        logic [COUNT_WIDTH-1:0] second;
        logic [COUNT_WIDTH-1:0] third;
        int                     height;
        int                     kept;

        // Load one row a bit
        for (int index = 0; index <= WIDTH; index++)
            rows[index] = (index < WIDTH) ? COUNT_WIDTH'(value[index]) : '0;
        height = WIDTH;

        // Reduce three rows to two, level by level
        for (int level = 0; level < LEVELS; level++) begin
            if (height > 2) begin
                kept = 0;
                for (int group = 0; group < WIDTH / 3; group++) begin
                    if (3 * group + 2 < height) begin
                        first  = rows[3*group];
                        second = rows[3*group+1];
                        third  = rows[3*group+2];
                        rows[2*group]   = first ^ second ^ third;
                        rows[2*group+1] = ((first & second) | (first & third)
                                         | (second & third)) << 1;
                        kept = 2 * group + 2;
                    end
                end
                for (int rest = 0; rest < 2; rest++) begin
                    if (3 * (height / 3) + rest < height) begin
                        rows[kept] = rows[3*(height/3)+rest];
                        kept = kept + 1;
                    end
                end
                height = kept;
            end
        end
        return rows[0] + ((height > 1) ? rows[1] : '0);
    endfunction

    assign count = compress(bits);

endmodule

// PRBS7 and PRBS31 checker
`timescale 1ns/1ps

module rx_prbs_checker (
    input  logic         clock,
    input  logic         reset_n,
    input  logic         word_valid,
    input  logic [127:0] word,
    input  logic         check,
    input  logic         select_31,
    input  logic         count_clear,
    output logic         lock,
    output logic         word_error,
    output logic [31:0]  error_count
);

    // Recurrences, bit n of the stream against earlier bits
    // PRBS7 is x^7 + x^6 + 1: b(n) = b(n-7) ^ b(n-6)
    // PRBS31 is x^31 + x^28 + 1: b(n) = b(n-31) ^ b(n-28)
    // word[0] arrives first; neither sequence is inverted.
    localparam int HISTORY = 31;

    logic [HISTORY-1:0] received_history;
    logic [HISTORY-1:0] generator_state;
    logic [2:0]         clean_words;
    logic               last_select_31;

    // Prediction from received bits, for locking
    logic [HISTORY+127:0] received_stream;
    logic [127:0]         received_prediction;

    assign received_stream = {word, received_history};

    always_comb begin
        for (int n = 0; n < 128; n++)
            received_prediction[n] = select_31
                ? received_stream[HISTORY+n-31] ^ received_stream[HISTORY+n-28]
                : received_stream[HISTORY+n-7]  ^ received_stream[HISTORY+n-6];
    end

    // Prediction from the own generator, once locked
    function automatic logic [127:0] extend(input logic [HISTORY-1:0] state,
                                                    input logic long_sequence);
        logic [HISTORY+127:0] stream;
        stream = '0;
        stream[HISTORY-1:0] = state;
        for (int n = HISTORY; n < HISTORY + 128; n++)
            stream[n] = long_sequence ? stream[n-31] ^ stream[n-28]
                                      : stream[n-7]  ^ stream[n-6];
        return stream[HISTORY+127:HISTORY];
    endfunction

    logic [127:0] generated_stream;

    assign generated_stream = extend(generator_state, select_31);

    // Bit errors this word
    logic [127:0] mismatch;
    logic [7:0]   mismatch_count;
    logic         received_clean;

    assign mismatch       = word ^ generated_stream;
    assign received_clean = (word == received_prediction) & (word != '0);

    always_comb begin
        mismatch_count = '0;
        for (int n = 0; n < 128; n++)
            mismatch_count = mismatch_count + 8'(mismatch[n]);
    end

    // Saturating error count
    logic [32:0] count_sum;

    assign count_sum = {1'b0, error_count} + 33'(mismatch_count);

    // Lock and count
    // Four clean words in a row lock; a word with more than 32 errors has lost the sequence.
    // An all-zero word fits both recurrences, so it never counts as clean: a lane stuck
    // at zero must not lock.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            received_history <= '0;
            generator_state  <= '0;
            clean_words      <= '0;
            last_select_31   <= 1'b0;
            lock             <= 1'b0;
            word_error       <= 1'b0;
            error_count      <= '0;
        end else begin
            if (count_clear)
                error_count <= '0;
            if (word_valid) begin
                received_history <= word[127:128-HISTORY];
                last_select_31   <= select_31;
                word_error       <= 1'b0;
                if (!check || select_31 != last_select_31) begin
                    lock        <= 1'b0;
                    clean_words <= '0;
                end else if (!lock) begin
                    generator_state <= word[127:128-HISTORY];
                    clean_words     <= received_clean ? clean_words + 3'd1 : 3'd0;
                    lock            <= received_clean && clean_words == 3'd3;
                end else begin
                    generator_state <= generated_stream[127:128-HISTORY];
                    word_error      <= (mismatch_count != 0);
                    if (!count_clear)
                        error_count <= count_sum[32] ? 32'hFFFF_FFFF : count_sum[31:0];
                    if (mismatch_count > 8'd32) begin
                        lock        <= 1'b0;
                        clean_words <= '0;
                    end
                end
            end
        end
    end

endmodule

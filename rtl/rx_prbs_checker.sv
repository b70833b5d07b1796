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

    // Generator as XOR masks over the last 31 bits
    // Bit n of the next word is the parity of the history under mask n, fixed at elaboration,
    // so the generator is one XOR tree a bit instead of a chain through the word.
    localparam int MASKS_WIDTH = 128 * HISTORY;

    function automatic logic [MASKS_WIDTH-1:0] generator_masks(input bit long_sequence);
        logic [(HISTORY+128)*HISTORY-1:0] depends;
        depends = '0;
        for (int n = 0; n < HISTORY; n++)
            depends[HISTORY*n +: HISTORY] = HISTORY'(1) << n;
        for (int n = HISTORY; n < HISTORY + 128; n++)
            depends[HISTORY*n +: HISTORY] = long_sequence
                ? depends[HISTORY*(n-31) +: HISTORY] ^ depends[HISTORY*(n-28) +: HISTORY]
                : depends[HISTORY*(n-7) +: HISTORY] ^ depends[HISTORY*(n-6) +: HISTORY];
        return depends[HISTORY*HISTORY +: MASKS_WIDTH];
    endfunction

    localparam logic [MASKS_WIDTH-1:0] MASKS_7  = generator_masks(1'b0);
    localparam logic [MASKS_WIDTH-1:0] MASKS_31 = generator_masks(1'b1);

    logic [HISTORY-1:0] received_history;
    logic [HISTORY-1:0] generator_state;
    logic [127:0]       generated;

    // One constant mask a bit: a simulator then evaluates each bit only when the state moves
    for (genvar n = 0; n < 128; n++) begin : generator_bits
        localparam logic [HISTORY-1:0] MASK_7  = MASKS_7[HISTORY*n +: HISTORY];
        localparam logic [HISTORY-1:0] MASK_31 = MASKS_31[HISTORY*n +: HISTORY];
        assign generated[n] = select_31 ? ^(generator_state & MASK_31)
                                        : ^(generator_state & MASK_7);
    end

    // Prediction from received bits, for locking
    logic [HISTORY+127:0] received_stream;
    logic [127:0]         received_prediction;
    logic                 received_clean;

    assign received_stream = {word, received_history};
    assign received_clean  = (word == received_prediction) & (word != '0);

    for (genvar n = 0; n < 128; n++) begin : prediction_bits
        assign received_prediction[n] = select_31
            ? received_stream[HISTORY+n-31] ^ received_stream[HISTORY+n-28]
            : received_stream[HISTORY+n-7]  ^ received_stream[HISTORY+n-6];
    end

    // Stages a word
    // Every register here loads only with word_valid, so paths between them have two CK250
    // cycles (rtl/timing_word_rate.sdc). Each valid flag says that its stage holds a word.

    // Stage 1: compare
    // An all-zero word fits both recurrences, so it never counts as clean: a lane stuck
    // at zero must not lock.
    logic [127:0] mismatch;
    logic         compared;
    logic         compared_clean;
    logic         compared_locked;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            received_history <= '0;
            generator_state  <= '0;
            mismatch         <= '0;
            compared         <= 1'b0;
            compared_clean   <= 1'b0;
            compared_locked  <= 1'b0;
        end else if (word_valid) begin
            compared         <= 1'b1;
            received_history <= word[127:128-HISTORY];
            generator_state  <= lock ? generated[127:128-HISTORY] : word[127:128-HISTORY];
            mismatch         <= word ^ generated;
            compared_clean   <= received_clean;
            compared_locked  <= lock;
        end
    end

    // Stage 2: counts of sixteen bits
    logic [4:0] partial [8];
    logic [4:0] partial_count [8];
    logic       partial_valid;

    for (genvar slice = 0; slice < 8; slice++) begin : slices
        rx_count_ones #(.WIDTH(16)) ones (
            .bits  (mismatch[16*slice +: 16]),
            .count (partial_count[slice])
        );
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            partial_valid <= 1'b0;
            for (int slice = 0; slice < 8; slice++)
                partial[slice] <= '0;
        end else if (word_valid) begin
            partial_valid <= compared & compared_locked;
            for (int slice = 0; slice < 8; slice++)
                partial[slice] <= partial_count[slice];
        end
    end

    // Stage 3: errors this word
    logic [7:0] word_count;
    logic       word_counted;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            word_count   <= '0;
            word_counted <= 1'b0;
            word_error   <= 1'b0;
        end else if (word_valid) begin
            word_counted <= partial_valid;
            word_count   <= 8'(partial[0]) + 8'(partial[1]) + 8'(partial[2]) + 8'(partial[3])
                          + 8'(partial[4]) + 8'(partial[5]) + 8'(partial[6]) + 8'(partial[7]);
            word_error   <= partial_valid & ((partial[0] | partial[1] | partial[2] | partial[3]
                                            | partial[4] | partial[5] | partial[6] | partial[7])
                                            != 5'd0);
        end
    end

    // Stage 4: saturating count in two halves
    // The low half's carry reaches the high half one word later. The count shown is copied
    // only when no carry is on its way, so it never reads low by 2^16; it lags by a word.
    // A clear is first taken into a register of its own and acts a word later.
    logic [15:0] count_low;
    logic [15:0] count_high;
    logic        carry;
    logic        full;
    logic [16:0] low_sum;
    logic        clearing;

    assign low_sum = {1'b0, count_low} + 17'(word_count);

    // Lock
    // Four clean words in a row lock; a word with more than 32 errors has lost the sequence.
    logic [2:0] clean_words;
    logic       last_select_31;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            clean_words    <= '0;
            last_select_31 <= 1'b0;
            lock           <= 1'b0;
            count_low      <= '0;
            count_high     <= '0;
            carry          <= 1'b0;
            full           <= 1'b0;
            clearing       <= 1'b0;
            error_count    <= '0;
        end else if (word_valid) begin
            last_select_31 <= select_31;
            clearing       <= count_clear;
            if (clearing) begin
                count_low   <= '0;
                count_high  <= '0;
                carry       <= 1'b0;
                full        <= 1'b0;
                error_count <= '0;
            end else begin
                if (word_counted && lock && !full) begin
                    count_low <= low_sum[15:0];
                    carry     <= low_sum[16];
                end else begin
                    carry <= 1'b0;
                end
                if (carry) begin
                    count_high <= count_high + 16'd1;
                    full       <= full | (count_high == 16'hFFFF);
                end
                if (full)
                    error_count <= 32'hFFFF_FFFF;
                else if (!carry)
                    error_count <= {count_high, count_low};
            end

            if (!check || select_31 != last_select_31) begin
                lock        <= 1'b0;
                clean_words <= '0;
            end else if (word_counted && lock && word_count > 8'd32) begin
                lock        <= 1'b0;
                clean_words <= '0;
            end else if (compared && !lock) begin
                clean_words <= compared_clean ? clean_words + 3'd1 : 3'd0;
                lock        <= compared_clean && clean_words == 3'd3;
            end
        end
    end

endmodule

// Sign-sign LMS on dLev and h1
`timescale 1ns/1ps

module rx_lms (
    input  logic         clock,
    input  logic         reset_n,
    input  logic         word_valid,
    input  logic [127:0] word,
    input  logic [15:0]  error,
    input  logic [1:0]   mode,
    input  logic [3:0]   decimation_log2,
    input  logic [3:0]   stretch_log2,
    input  logic         dlev_override,
    input  logic [7:0]   dlev_value,
    input  logic         h1_override,
    input  logic [6:0]   h1_value,
    input  logic         misses_clear,
    output logic [7:0]   dlev,
    output logic [6:0]   h1,
    output logic [7:0]   threshold,
    output logic         update,
    output logic         saturated,
    output logic         settled,
    output logic [15:0]  misses
);

    // Modes, 0 holding
    localparam logic [1:0] ZERO    = 2'd1;
    localparam logic [1:0] ADAPT   = 2'd2;
    localparam logic [1:0] MEASURE = 2'd3;

    // State
    logic               phase;
    logic               drop;
    logic [14:0]        decimation_count;
    logic [14:0]        stretch_count;
    logic signed [20:0] sum_level;
    logic signed [20:0] sum_tap;
    logic signed [1:0]  last_level_step;
    logic signed [1:0]  last_tap_step;
    logic [2:0]         level_reversals;
    logic [2:0]         tap_reversals;

    // Samples kept this word
    // Phase 0 keeps d_k = 1 after d_(k-1) = 1 (e_A), phase 1 after d_(k-1) = 0 (e_B).
    logic [15:0] kept;
    logic [15:0] above;
    logic [15:0] below;
    logic [4:0]  above_count;
    logic [4:0]  below_count;

    always_comb begin
        above_count = '0;
        below_count = '0;
        for (int j = 0; j < 16; j++) begin
            kept[j]  = word[8*j+6] & (word[8*j+5] == ~phase) & ~drop;
            above[j] = kept[j] & error[j];
            below[j] = kept[j] & ~error[j];
            above_count = above_count + 5'(above[j]);
            below_count = below_count + 5'(below[j]);
        end
    end

    // Accumulators over the decimation
    // 21 bits hold 16 samples a word over 2^15 words, so they never clip.
    logic signed [20:0] word_sum;
    logic signed [20:0] next_sum_level;
    logic signed [20:0] next_sum_tap;

    assign word_sum       = 21'(above_count) - 21'(below_count);
    assign next_sum_level = sum_level + word_sum;
    assign next_sum_tap   = phase ? sum_tap - word_sum : sum_tap + word_sum;

    // Window ends
    logic [15:0] decimation_mask;
    logic [15:0] stretch_mask;
    logic        decimation_end;
    logic        stretch_end;

    assign decimation_mask = (16'd1 << decimation_log2) - 16'd1;
    assign stretch_mask    = (16'd1 << stretch_log2) - 16'd1;
    assign decimation_end  = ({1'b0, decimation_count} == decimation_mask);
    assign stretch_end     = ({1'b0, stretch_count} == stretch_mask);

    // Steps of one update
    logic signed [1:0] level_step;
    logic signed [1:0] tap_step;

    assign level_step = (next_sum_level > 0) ? 2'sd1 : (next_sum_level < 0) ? -2'sd1 : 2'sd0;
    assign tap_step   = (next_sum_tap > 0)   ? 2'sd1 : (next_sum_tap < 0)   ? -2'sd1 : 2'sd0;

    // Saturating sums
    logic               do_update;
    logic signed [8:0]  level_sum;
    logic signed [8:0]  tap_sum;
    logic signed [7:0]  level_stepped;
    logic signed [6:0]  tap_stepped;
    logic               level_clipped;
    logic               tap_clipped;

    logic signed [7:0]  level_low;
    logic signed [6:0]  tap_low;

    assign do_update = (mode == ADAPT) & decimation_end;
    assign level_sum = 9'(signed'(dlev)) + (do_update ? 9'(level_step) : 9'sd0);
    assign tap_sum   = 9'(signed'(h1)) + (do_update ? 9'(tap_step) : 9'sd0);
    assign level_low = level_sum[7:0];
    assign tap_low   = tap_sum[6:0];

    always_comb begin
        level_clipped = 1'b0;
        tap_clipped   = 1'b0;
        level_stepped = level_low;
        tap_stepped   = tap_low;
        if (level_sum > 9'sd127) begin
            level_stepped = 8'sd127;
            level_clipped = 1'b1;
        end else if (level_sum < -9'sd127) begin
            level_stepped = -8'sd127;
            level_clipped = 1'b1;
        end
        if (tap_sum > 9'sd63) begin
            tap_stepped = 7'sd63;
            tap_clipped = 1'b1;
        end else if (tap_sum < -9'sd63) begin
            tap_stepped = -7'sd63;
            tap_clipped = 1'b1;
        end
    end

    // Overrides
    // The register's most negative code is outside the range and clips to it.
    logic signed [7:0] dlev_forced;
    logic signed [6:0] h1_forced;
    logic              override_clipped;
    logic signed [7:0] next_dlev;
    logic signed [6:0] next_h1;

    assign dlev_forced      = (dlev_value == 8'h80) ? -8'sd127 : signed'(dlev_value);
    assign h1_forced        = (h1_value == 7'h40) ? -7'sd63 : signed'(h1_value);
    assign override_clipped = (dlev_override & (dlev_value == 8'h80))
                            | (h1_override & (h1_value == 7'h40));
    assign next_dlev        = dlev_override ? dlev_forced : level_stepped;
    assign next_h1          = h1_override ? h1_forced : tap_stepped;

    // Threshold of the error slicer
    // MEASURE puts it at three quarters of dLev, with the same h1 speculation.
    logic              next_phase;
    logic signed [9:0] base;
    logic signed [9:0] threshold_sum;
    logic signed [7:0] next_threshold;
    logic              threshold_clipped;
    logic signed [7:0] threshold_low;

    assign next_phase = ((mode == ADAPT) | (mode == MEASURE)) ? phase ^ stretch_end : phase;
    assign base = (mode == MEASURE) ? (10'(next_dlev) + 10'(next_dlev) + 10'(next_dlev)) >>> 2
                                    : 10'(next_dlev);
    assign threshold_sum = next_phase ? base - 10'(next_h1) : base + 10'(next_h1);
    assign threshold_low = threshold_sum[7:0];

    always_comb begin
        threshold_clipped = 1'b0;
        next_threshold    = threshold_low;
        if (threshold_sum > 10'sd127) begin
            next_threshold    = 8'sd127;
            threshold_clipped = 1'b1;
        end else if (threshold_sum < -10'sd127) begin
            next_threshold    = -8'sd127;
            threshold_clipped = 1'b1;
        end
    end

    // Reversals for settling
    // A step clipped at a rail counts as a reversal, since the code can go no further.
    logic [2:0] next_level_reversals;
    logic [2:0] next_tap_reversals;

    always_comb begin
        next_level_reversals = level_reversals;
        next_tap_reversals   = tap_reversals;
        if (do_update && level_step != 0
            && (level_clipped || (last_level_step != 0 && level_step != last_level_step))
            && level_reversals != 3'd7)
            next_level_reversals = level_reversals + 3'd1;
        if (do_update && tap_step != 0
            && (tap_clipped || (last_tap_step != 0 && tap_step != last_tap_step))
            && tap_reversals != 3'd7)
            next_tap_reversals = tap_reversals + 3'd1;
    end

    assign settled = (level_reversals >= 3'd4) & (tap_reversals >= 3'd4);

    // Misses below the measuring threshold
    logic [16:0] misses_sum;

    assign misses_sum = 17'(misses) + 17'(below_count);

    // Word update
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            dlev             <= '0;
            h1               <= '0;
            threshold        <= '0;
            phase            <= 1'b0;
            drop             <= 1'b1;
            decimation_count <= '0;
            stretch_count    <= '0;
            sum_level        <= '0;
            sum_tap          <= '0;
            last_level_step  <= '0;
            last_tap_step    <= '0;
            level_reversals  <= '0;
            tap_reversals    <= '0;
            update           <= 1'b0;
            saturated        <= 1'b0;
            misses           <= '0;
        end else begin
            update <= 1'b0;
            if (misses_clear)
                misses <= '0;
            if (word_valid) begin
                if (mode == ZERO) begin
                    dlev             <= dlev_override ? dlev_forced : 8'sd0;
                    h1               <= h1_override ? h1_forced : 7'sd0;
                    threshold        <= '0;
                    phase            <= 1'b0;
                    drop             <= 1'b1;
                    decimation_count <= '0;
                    stretch_count    <= '0;
                    sum_level        <= '0;
                    sum_tap          <= '0;
                    last_level_step  <= '0;
                    last_tap_step    <= '0;
                    level_reversals  <= '0;
                    tap_reversals    <= '0;
                    saturated        <= override_clipped;
                end else begin
                    dlev      <= next_dlev;
                    h1        <= next_h1;
                    threshold <= next_threshold;
                    phase     <= next_phase;
                    drop      <= (next_threshold != threshold);
                    saturated <= saturated | threshold_clipped | override_clipped
                                 | (do_update & (level_clipped | tap_clipped));

                    // Adaptation
                    if (mode == ADAPT) begin
                        if (decimation_end) begin
                            decimation_count <= '0;
                            sum_level        <= '0;
                            sum_tap          <= '0;
                            update           <= 1'b1;
                            level_reversals  <= next_level_reversals;
                            tap_reversals    <= next_tap_reversals;
                            if (level_step != 0)
                                last_level_step <= level_step;
                            if (tap_step != 0)
                                last_tap_step <= tap_step;
                        end else begin
                            decimation_count <= decimation_count + 15'd1;
                            sum_level        <= next_sum_level;
                            sum_tap          <= next_sum_tap;
                        end
                    end

                    // Stretches and misses
                    if (mode == ADAPT || mode == MEASURE)
                        stretch_count <= stretch_end ? '0 : stretch_count + 15'd1;
                    if (mode == MEASURE && !misses_clear)
                        misses <= misses_sum[16] ? 16'hFFFF : misses_sum[15:0];
                end
            end
        end
    end

endmodule

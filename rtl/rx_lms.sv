// Sign-sign LMS on dLev and h1
`timescale 1ns/1ps

module rx_lms #(
    parameter int DROP_WORDS = 4
) (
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
    output logic [7:0]   dlev,
    output logic [6:0]   h1,
    output logic [7:0]   threshold,
    output logic         update,
    output logic         saturated,
    output logic         settled,
    output logic [7:0]   floor_a,
    output logic [7:0]   floor_b
);

    // Modes, 0 holding
    localparam logic [1:0] ZERO    = 2'd1;
    localparam logic [1:0] ADAPT   = 2'd2;
    localparam logic [1:0] MEASURE = 2'd3;

    // Five stages a word
    // Stage 1 counts the samples, stage 2 accumulates them, stage 3 steps dLev and h1,
    // stages 4 and 5 set the threshold. Words come every second cycle, so stage 3 of one
    // word ends before stage 2 of the next begins; the threshold loop is cut by dropping
    // words after every event that can move it, not by comparing thresholds.
    logic counted;
    logic accumulated;
    logic stepped;
    logic based;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            counted     <= 1'b0;
            accumulated <= 1'b0;
            stepped     <= 1'b0;
            based       <= 1'b0;
        end else begin
            counted     <= word_valid;
            accumulated <= counted;
            stepped     <= accumulated;
            based       <= stepped;
        end
    end

    // Stage 1: samples kept this word
    // Phase 0 keeps d_k = 1 after d_(k-1) = 1 (e_A), phase 1 after d_(k-1) = 0 (e_B).
    logic              phase;
    logic [15:0]       kept;
    logic [15:0]       above;
    logic [15:0]       below;
    logic [4:0]        above_count;
    logic [4:0]        below_count;
    logic signed [5:0] word_sum;
    logic [4:0]        word_below;

    always_comb begin
        for (int j = 0; j < 16; j++) begin
            kept[j]  = word[8*j+6] & (word[8*j+5] == ~phase);
            above[j] = kept[j] & error[j];
            below[j] = kept[j] & ~error[j];
        end
    end

    rx_count_ones #(.WIDTH(16)) above_ones (.bits(above), .count(above_count));
    rx_count_ones #(.WIDTH(16)) below_ones (.bits(below), .count(below_count));

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            word_sum   <= '0;
            word_below <= '0;
        end else if (word_valid) begin
            word_sum   <= 6'(above_count) - 6'(below_count);
            word_below <= below_count;
        end
    end

    // Stage 2: accumulators over the decimation
    // 21 bits hold 16 samples a word over 2^15 words, so they never clip.
    logic [2:0]         drop_count;
    logic               drop;
    logic signed [5:0]  kept_sum;
    logic signed [20:0] sum_level;
    logic signed [20:0] sum_tap;
    logic signed [20:0] next_sum_level;
    logic signed [20:0] next_sum_tap;

    assign drop           = (drop_count != 3'd0);
    assign kept_sum       = drop ? 6'sd0 : word_sum;
    assign next_sum_level = sum_level + 21'(kept_sum);
    assign next_sum_tap   = phase ? sum_tap - 21'(kept_sum) : sum_tap + 21'(kept_sum);

    // Window ends
    // The counts run down to zero and reload, so LMS_CFG takes effect at the next window.
    logic [14:0] decimation_count;
    logic [14:0] stretch_count;
    logic [14:0] decimation_mask;
    logic [14:0] stretch_mask;
    logic        decimation_end;
    logic        stretch_end;
    logic        next_phase;

    assign decimation_mask = (15'd1 << decimation_log2) - 15'd1;
    assign stretch_mask    = (15'd1 << stretch_log2) - 15'd1;
    assign decimation_end  = (decimation_count == 15'd0);
    assign stretch_end     = (stretch_count == 15'd0);
    assign next_phase      = ((mode == ADAPT) | (mode == MEASURE)) ? phase ^ stretch_end : phase;

    // Overrides
    // The register's most negative code is outside the range and clips to it.
    logic signed [7:0] dlev_forced;
    logic signed [6:0] h1_forced;
    logic              override_clipped;
    logic signed [7:0] dlev_held;
    logic signed [6:0] h1_held;

    assign dlev_forced      = (dlev_value == 8'h80) ? -8'sd127 : signed'(dlev_value);
    assign h1_forced        = (h1_value == 7'h40) ? -7'sd63 : signed'(h1_value);
    assign override_clipped = (dlev_override & (dlev_value == 8'h80))
                            | (h1_override & (h1_value == 7'h40));
    assign dlev_held        = dlev_override ? dlev_forced : signed'(dlev);
    assign h1_held          = h1_override ? h1_forced : signed'(h1);

    // Events that can move the threshold
    // The threshold reaches the slicer DROP_WORDS - 1 words after the event at the earliest
    // (stages 3 to 5, the idac register, the deserialiser and the fold), so that many words
    // and the one it straddles are dropped.
    logic [1:0]  stage_mode;
    logic [16:0] override_state;
    logic [16:0] last_override_state;
    logic        event_seen;

    assign override_state = {dlev_override, dlev_override ? dlev_value : 8'd0,
                             h1_override, h1_override ? h1_value : 7'd0};
    assign event_seen = (((mode == ADAPT) | (mode == MEASURE)) & (decimation_end | stretch_end))
                      | (mode != stage_mode) | (override_state != last_override_state);

    // Stage 2 registers
    logic               pending;
    logic signed [20:0] end_level;
    logic signed [20:0] end_tap;
    logic signed [7:0]  dlev_base;
    logic signed [6:0]  h1_base;
    logic               dlev_fixed;
    logic               h1_fixed;
    logic               stage_clipped;
    // Floors of the ones for the CTLE score
    // In MEASURE the threshold of each phase starts at dLev +- h1 and steps down after a
    // decimation window with any kept sample of that phase below it, up after one without:
    // it settles at a low quantile of the level of a one after a one (floor A) or after a
    // zero (floor B). With the best h1 the DFE's eye for a one is (floor A + floor B) / 2.
    logic              seen_a;
    logic              seen_b;
    logic              missed_a;
    logic              missed_b;
    logic              kept_now;
    logic              miss_now;
    logic              floor_entry;
    logic signed [8:0] entry_a;
    logic signed [8:0] entry_b;
    logic signed [7:0] entry_a_clipped;
    logic signed [7:0] entry_b_clipped;
    logic signed [7:0] stepped_a;
    logic signed [7:0] stepped_b;
    logic              floors_clipped;

    assign kept_now    = ~drop;
    assign miss_now    = ~drop & (word_below != 5'd0);
    assign floor_entry = (stage_mode != MEASURE);
    assign entry_a     = 9'(dlev_held) + 9'(h1_held);
    assign entry_b     = 9'(dlev_held) - 9'(h1_held);

    function automatic logic [8:0] clip_level(input logic signed [8:0] value);
        if (value > 9'sd127)
            return {1'b1, 8'sd127};
        if (value < -9'sd127)
            return {1'b1, -8'sd127};
        return {1'b0, value[7:0]};
    endfunction

    function automatic logic [8:0] floor_step(input logic signed [7:0] floor, input logic seen,
                                              input logic missed);
        if (!seen)
            return {1'b0, floor};
        return clip_level(9'(floor) + (missed ? -9'sd1 : 9'sd1));
    endfunction

    logic [8:0] entry_a_clip;
    logic [8:0] entry_b_clip;
    logic [8:0] step_a;
    logic [8:0] step_b;

    assign entry_a_clip    = clip_level(entry_a);
    assign entry_b_clip    = clip_level(entry_b);
    assign entry_a_clipped = signed'(entry_a_clip[7:0]);
    assign entry_b_clipped = signed'(entry_b_clip[7:0]);
    assign step_a          = floor_step(signed'(floor_a), seen_a | (kept_now & ~phase),
                                        missed_a | (miss_now & ~phase));
    assign step_b          = floor_step(signed'(floor_b), seen_b | (kept_now & phase),
                                        missed_b | (miss_now & phase));
    assign stepped_a       = signed'(step_a[7:0]);
    assign stepped_b       = signed'(step_b[7:0]);
    assign floors_clipped  = floor_entry ? (entry_a_clip[8] | entry_b_clip[8])
                                         : (step_a[8] | step_b[8]);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            stage_mode       <= '0;
            pending          <= 1'b0;
            end_level        <= '0;
            end_tap          <= '0;
            dlev_base        <= '0;
            h1_base          <= '0;
            dlev_fixed       <= 1'b0;
            h1_fixed         <= 1'b0;
            stage_clipped    <= 1'b0;
            drop_count       <= 3'(DROP_WORDS);
            last_override_state <= '0;
            phase            <= 1'b0;
            decimation_count <= '0;
            stretch_count    <= '0;
            sum_level        <= '0;
            sum_tap          <= '0;
            floor_a          <= '0;
            floor_b          <= '0;
            seen_a           <= 1'b0;
            seen_b           <= 1'b0;
            missed_a         <= 1'b0;
            missed_b         <= 1'b0;
        end else begin
            if (counted) begin
                stage_mode     <= mode;
                dlev_fixed     <= dlev_override;
                h1_fixed       <= h1_override;
                stage_clipped  <= override_clipped;
                pending        <= 1'b0;
                last_override_state <= override_state;
                if (mode == ZERO || event_seen)
                    drop_count <= 3'(DROP_WORDS);
                else if (drop)
                    drop_count <= drop_count - 3'd1;
                if (mode == ZERO) begin
                    dlev_base        <= dlev_override ? dlev_forced : 8'sd0;
                    h1_base          <= h1_override ? h1_forced : 7'sd0;
                    phase            <= 1'b0;
                    decimation_count <= decimation_mask;
                    stretch_count    <= stretch_mask;
                    sum_level        <= '0;
                    sum_tap          <= '0;
                    floor_a          <= '0;
                    floor_b          <= '0;
                    seen_a           <= 1'b0;
                    seen_b           <= 1'b0;
                    missed_a         <= 1'b0;
                    missed_b         <= 1'b0;
                end else begin
                    dlev_base <= dlev_held;
                    h1_base   <= h1_held;

                    // Adaptation
                    if (mode == ADAPT || mode == MEASURE)
                        decimation_count <= decimation_end ? decimation_mask
                                                           : decimation_count - 15'd1;
                    if (mode == ADAPT) begin
                        if (decimation_end) begin
                            pending   <= 1'b1;
                            end_level <= next_sum_level;
                            end_tap   <= next_sum_tap;
                            sum_level <= '0;
                            sum_tap   <= '0;
                        end else begin
                            sum_level <= next_sum_level;
                            sum_tap   <= next_sum_tap;
                        end
                    end

                    // Floors
                    if (mode == MEASURE) begin
                        if (floor_entry || decimation_end) begin
                            floor_a       <= floor_entry ? entry_a_clipped : stepped_a;
                            floor_b       <= floor_entry ? entry_b_clipped : stepped_b;
                            seen_a        <= 1'b0;
                            seen_b        <= 1'b0;
                            missed_a      <= 1'b0;
                            missed_b      <= 1'b0;
                            stage_clipped <= override_clipped | floors_clipped;
                        end else begin
                            seen_a   <= seen_a | (kept_now & ~phase);
                            seen_b   <= seen_b | (kept_now & phase);
                            missed_a <= missed_a | (miss_now & ~phase);
                            missed_b <= missed_b | (miss_now & phase);
                        end
                    end

                    // Stretches
                    if (mode == ADAPT || mode == MEASURE) begin
                        stretch_count <= stretch_end ? stretch_mask : stretch_count - 15'd1;
                        phase         <= next_phase;
                    end
                end
            end
        end
    end

    // Stage 3: steps of one update, saturating
    logic signed [1:0] level_step;
    logic signed [1:0] tap_step;
    logic              level_clipped;
    logic              tap_clipped;
    logic signed [1:0] level_move;
    logic signed [1:0] tap_move;

    assign level_step    = !pending ? 2'sd0
                         : (end_level > 0) ? 2'sd1 : (end_level < 0) ? -2'sd1 : 2'sd0;
    assign tap_step      = !pending ? 2'sd0
                         : (end_tap > 0) ? 2'sd1 : (end_tap < 0) ? -2'sd1 : 2'sd0;
    assign level_clipped = ((level_step > 0) & (signed'(dlev) == 8'sd127))
                         | ((level_step < 0) & (signed'(dlev) == -8'sd127));
    assign tap_clipped   = ((tap_step > 0) & (signed'(h1) == 7'sd63))
                         | ((tap_step < 0) & (signed'(h1) == -7'sd63));
    assign level_move    = (dlev_fixed | level_clipped) ? 2'sd0 : level_step;
    assign tap_move      = (h1_fixed | tap_clipped) ? 2'sd0 : tap_step;

    // Reversals for settling
    // A step clipped at a rail counts as a reversal, since the code can go no further.
    logic signed [1:0] last_level_step;
    logic signed [1:0] last_tap_step;
    logic [3:0]        level_reversals;
    logic [3:0]        tap_reversals;
    logic              level_reversed;
    logic              tap_reversed;

    assign level_reversed = (level_step != 0) && level_reversals != 4'd15
        && (level_clipped || (last_level_step != 0 && level_step != last_level_step));
    assign tap_reversed   = (tap_step != 0) && tap_reversals != 4'd15
        && (tap_clipped || (last_tap_step != 0 && tap_step != last_tap_step));
    assign settled        = (level_reversals >= 4'd8) & (tap_reversals >= 4'd8);

    // Stage 3 registers
    logic code_saturated;
    logic threshold_saturated;

    assign saturated = code_saturated | threshold_saturated;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            dlev            <= '0;
            h1              <= '0;
            update          <= 1'b0;
            last_level_step <= '0;
            last_tap_step   <= '0;
            level_reversals <= '0;
            tap_reversals   <= '0;
            code_saturated  <= 1'b0;
        end else begin
            update <= 1'b0;
            if (accumulated) begin
                dlev <= dlev_base + 8'(level_move);
                h1   <= h1_base + 7'(tap_move);
                if (stage_mode == ZERO) begin
                    last_level_step <= '0;
                    last_tap_step   <= '0;
                    level_reversals <= '0;
                    tap_reversals   <= '0;
                    code_saturated  <= stage_clipped;
                end else begin
                    update         <= pending;
                    code_saturated <= code_saturated | stage_clipped | level_clipped
                                      | tap_clipped;
                    if (level_reversed)
                        level_reversals <= level_reversals + 4'd1;
                    if (tap_reversed)
                        tap_reversals <= tap_reversals + 4'd1;
                    if (level_step != 0)
                        last_level_step <= level_step;
                    if (tap_step != 0)
                        last_tap_step <= tap_step;
                end
            end
        end
    end

    // Stage 4: threshold base
    // MEASURE puts it at the floor of the phase, with no h1 added.
    logic [1:0]        based_mode;
    logic              based_phase;
    logic signed [9:0] base;
    logic signed [6:0] based_h1;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            based_mode  <= '0;
            based_phase <= 1'b0;
            base        <= '0;
            based_h1    <= '0;
        end else if (stepped) begin
            based_mode  <= stage_mode;
            based_phase <= phase;
            based_h1    <= (stage_mode == MEASURE) ? 7'sd0 : signed'(h1);
            base        <= (stage_mode != MEASURE) ? 10'(signed'(dlev))
                         : phase ? 10'(signed'(floor_b)) : 10'(signed'(floor_a));
        end
    end

    // Stage 5: threshold of the error slicer
    logic signed [9:0] threshold_sum;
    logic signed [7:0] threshold_low;

    assign threshold_sum = based_phase ? base - 10'(based_h1) : base + 10'(based_h1);
    assign threshold_low = threshold_sum[7:0];

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            threshold           <= '0;
            threshold_saturated <= 1'b0;
        end else if (based) begin
            if (based_mode == ZERO) begin
                threshold           <= '0;
                threshold_saturated <= 1'b0;
            end else if (threshold_sum > 10'sd127) begin
                threshold           <= 8'sd127;
                threshold_saturated <= 1'b1;
            end else if (threshold_sum < -10'sd127) begin
                threshold           <= -8'sd127;
                threshold_saturated <= 1'b1;
            end else begin
                threshold <= threshold_low;
            end
        end
    end

endmodule

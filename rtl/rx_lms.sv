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
    input  logic         track,
    input  logic [3:0]   decimation_log2,
    input  logic [3:0]   stretch_log2,
    input  logic         dlev_override,
    input  logic [7:0]   dlev_value,
    input  logic         h1_override,
    input  logic [6:0]   h1_value,
    output logic [7:0]   dlev,
    output logic [6:0]   h1,
    output logic         h1_negative,
    output logic [7:0]   threshold,
    output logic         update,
    output logic         saturated,
    output logic         stopped,
    output logic         settled,
    output logic [7:0]   floor_a,
    output logic [7:0]   floor_b
);

    // Modes, 0 holding
    localparam logic [1:0] ZERO    = 2'd1;
    localparam logic [1:0] ADAPT   = 2'd2;
    localparam logic [1:0] MEASURE = 2'd3;

    // Three stages a word, all on the word's edge
    // Stage 1 takes the samples, stage 2 counts and accumulates them, stage 3 steps dLev
    // and h1 and sets the threshold. Every register here loads only with word_valid, so
    // paths between them have two CK250 cycles (rtl/timing_word_rate.sdc). The threshold
    // loop is cut by dropping words after every event that can move it.
    logic counted;
    logic accumulated;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            counted     <= 1'b0;
            accumulated <= 1'b0;
        end else if (word_valid) begin
            counted     <= 1'b1;
            accumulated <= counted;
        end
    end

    // Stage 1: the bits of the sixteen samples, with the controls of the same word
    // Only registers sit between the fold and this stage, so the single cycle it has from
    // the fold is spent on wires and buffers; the counting is left to stage 2.
    logic [15:0] word_ones;
    logic [15:0] word_previous;
    logic [15:0] word_error;
    logic [1:0]  word_mode;
    logic        word_track;
    logic [3:0]  word_decimation_log2;
    logic [3:0]  word_stretch_log2;
    logic        word_dlev_override;
    logic [7:0]  word_dlev_value;
    logic        word_h1_override;
    logic [6:0]  word_h1_value;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            word_ones            <= '0;
            word_previous        <= '0;
            word_error           <= '0;
            word_mode            <= '0;
            word_track           <= 1'b0;
            word_decimation_log2 <= '0;
            word_stretch_log2    <= '0;
            word_dlev_override   <= 1'b0;
            word_dlev_value      <= '0;
            word_h1_override     <= 1'b0;
            word_h1_value        <= '0;
        end else if (word_valid) begin
            for (int j = 0; j < 16; j++) begin
                word_ones[j]     <= word[8*j+6];
                word_previous[j] <= word[8*j+5];
            end
            word_error           <= error;
            word_mode            <= mode;
            word_track           <= track;
            word_decimation_log2 <= decimation_log2;
            word_stretch_log2    <= stretch_log2;
            word_dlev_override   <= dlev_override;
            word_dlev_value      <= dlev_value;
            word_h1_override     <= h1_override;
            word_h1_value        <= h1_value;
        end
    end

    // Stage 2: samples the phase keeps
    // Phase 0 keeps d_k = 1 after d_(k-1) = 1 (e_A), phase 1 after d_(k-1) = 0 (e_B).
    logic        phase;
    logic [2:0]  drop_count;
    logic        drop;
    logic [15:0] kept;
    logic [4:0]  above_count;
    logic [4:0]  below_count;
    logic [4:0]  above;
    logic [4:0]  below;

    assign kept = word_ones & (phase ? ~word_previous : word_previous);

    rx_count_ones #(.WIDTH(16)) above_ones (.bits(kept & word_error), .count(above_count));
    rx_count_ones #(.WIDTH(16)) below_ones (.bits(kept & ~word_error), .count(below_count));

    assign drop  = (drop_count != 3'd0);
    assign above = drop ? 5'd0 : above_count;
    assign below = drop ? 5'd0 : below_count;

    // Window ends
    // The counts run down to zero and reload, so LMS_CFG takes effect at the next window.
    logic [14:0] decimation_count;
    logic [14:0] stretch_count;
    logic [14:0] decimation_mask;
    logic [14:0] stretch_mask;
    logic        decimation_end;
    logic        stretch_end;
    logic        running;

    assign decimation_mask = (15'd1 << word_decimation_log2) - 15'd1;
    assign stretch_mask    = (15'd1 << word_stretch_log2) - 15'd1;
    assign decimation_end  = (decimation_count == 15'd0);
    assign stretch_end     = (stretch_count == 15'd0);
    assign running         = (word_mode == ADAPT) | (word_mode == MEASURE);

    // Overrides
    // The register's most negative code is outside the range and clips to it.
    logic signed [7:0] dlev_forced;
    logic signed [6:0] h1_forced;
    logic              override_clipped;

    assign dlev_forced      = (word_dlev_value == 8'h80) ? -8'sd127 : signed'(word_dlev_value);
    assign h1_forced        = (word_h1_value == 7'h40) ? -7'sd63 : signed'(word_h1_value);
    assign override_clipped = (word_dlev_override & (word_dlev_value == 8'h80))
                            | (word_h1_override & (word_h1_value == 7'h40));

    // Events that can move the threshold
    // The threshold reaches the slicer DROP_WORDS - 1 words after the event at the earliest
    // (stage 3, the idac register, the deserialiser and the fold), so that many words and
    // the one it straddles are dropped.
    logic [1:0]  last_mode;
    logic [16:0] override_state;
    logic [16:0] last_override_state;
    logic        event_seen;

    assign override_state = {word_dlev_override, word_dlev_override ? word_dlev_value : 8'd0,
                             word_h1_override, word_h1_override ? word_h1_value : 7'd0};
    assign event_seen = (running & (decimation_end | stretch_end)) | (word_mode != last_mode)
                      | (override_state != last_override_state);

    // Accumulators over the decimation
    // Above and below are summed apart and compared only at the update, so no subtraction
    // sits in the word's path: e_A + e_B against zero is the ones above against those
    // below, and e_A - e_B is (above A + below B) against (below A + above B). 21 bits hold
    // 16 samples a word over 2^15 words, so they never clip.
    logic [20:0] level_up;
    logic [20:0] level_down;
    logic [20:0] tap_up;
    logic [20:0] tap_down;
    logic [20:0] next_level_up;
    logic [20:0] next_level_down;
    logic [20:0] next_tap_up;
    logic [20:0] next_tap_down;

    assign next_level_up   = level_up + 21'(above);
    assign next_level_down = level_down + 21'(below);
    assign next_tap_up     = tap_up + 21'(phase ? below : above);
    assign next_tap_down   = tap_down + 21'(phase ? above : below);

    // Stage 2 registers, handed to stage 3
    logic              pending;
    logic [20:0]       end_level_up;
    logic [20:0]       end_level_down;
    logic [20:0]       end_tap_up;
    logic [20:0]       end_tap_down;
    logic [1:0]        stage_mode;
    logic              stage_track;
    logic              dlev_fixed;
    logic              h1_fixed;
    logic signed [7:0] stage_dlev_forced;
    logic signed [6:0] stage_h1_forced;
    logic              stage_clipped;
    logic              floor_entry;
    logic              floor_end;
    logic              kept_now;
    logic              miss_now;
    logic              word_phase;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            pending             <= 1'b0;
            end_level_up        <= '0;
            end_level_down      <= '0;
            end_tap_up          <= '0;
            end_tap_down        <= '0;
            stage_mode          <= '0;
            stage_track         <= 1'b0;
            dlev_fixed          <= 1'b0;
            h1_fixed            <= 1'b0;
            stage_dlev_forced   <= '0;
            stage_h1_forced     <= '0;
            stage_clipped       <= 1'b0;
            floor_entry         <= 1'b0;
            floor_end           <= 1'b0;
            kept_now            <= 1'b0;
            miss_now            <= 1'b0;
            word_phase          <= 1'b0;
            last_mode           <= '0;
            last_override_state <= '0;
            drop_count          <= 3'(DROP_WORDS);
            phase               <= 1'b0;
            decimation_count    <= '0;
            stretch_count       <= '0;
            level_up            <= '0;
            level_down          <= '0;
            tap_up              <= '0;
            tap_down            <= '0;
        end else if (word_valid && counted) begin
            stage_mode          <= word_mode;
            stage_track         <= word_track;
            dlev_fixed          <= word_dlev_override;
            h1_fixed            <= word_h1_override;
            stage_dlev_forced   <= dlev_forced;
            stage_h1_forced     <= h1_forced;
            stage_clipped       <= override_clipped;
            floor_entry         <= (last_mode != MEASURE);
            floor_end           <= decimation_end;
            kept_now            <= ~drop;
            miss_now            <= ~drop & (below != 5'd0);
            word_phase          <= phase;
            pending             <= 1'b0;
            last_mode           <= word_mode;
            last_override_state <= override_state;
            if (word_mode == ZERO || event_seen)
                drop_count <= 3'(DROP_WORDS);
            else if (drop)
                drop_count <= drop_count - 3'd1;

            if (word_mode == ZERO) begin
                phase            <= 1'b0;
                decimation_count <= decimation_mask;
                stretch_count    <= stretch_mask;
                level_up         <= '0;
                level_down       <= '0;
                tap_up           <= '0;
                tap_down         <= '0;
            end else begin
                // Adaptation
                if (running)
                    decimation_count <= decimation_end ? decimation_mask
                                                       : decimation_count - 15'd1;
                if (word_mode == ADAPT) begin
                    if (decimation_end) begin
                        pending        <= 1'b1;
                        end_level_up   <= next_level_up;
                        end_level_down <= next_level_down;
                        end_tap_up     <= next_tap_up;
                        end_tap_down   <= next_tap_down;
                        level_up       <= '0;
                        level_down     <= '0;
                        tap_up         <= '0;
                        tap_down       <= '0;
                    end else begin
                        level_up   <= next_level_up;
                        level_down <= next_level_down;
                        tap_up     <= next_tap_up;
                        tap_down   <= next_tap_down;
                    end
                end

                // Stretches
                if (running) begin
                    stretch_count <= stretch_end ? stretch_mask : stretch_count - 15'd1;
                    phase         <= phase ^ stretch_end;
                end
            end
        end
    end

    // Stage 3: signs of the sums
    logic signed [1:0] level_step;
    logic signed [1:0] tap_step;

    assign level_step = !pending ? 2'sd0
                      : (end_level_up > end_level_down) ? 2'sd1
                      : (end_level_up < end_level_down) ? -2'sd1 : 2'sd0;
    assign tap_step   = !pending ? 2'sd0
                      : (end_tap_up > end_tap_down) ? 2'sd1
                      : (end_tap_up < end_tap_down) ? -2'sd1 : 2'sd0;

    // Steps of one update, saturating
    // In tracking h1 keeps its sign: a step across zero stops at zero, and `stopped` says so.
    logic              level_clipped;
    logic              tap_clipped;
    logic              tap_stopped;
    logic signed [1:0] level_move;
    logic signed [1:0] tap_move;
    logic signed [7:0] dlev_held;
    logic signed [6:0] h1_held;
    logic signed [7:0] next_dlev;
    logic signed [6:0] next_h1;
    logic              sign_held;

    assign level_clipped = ((level_step > 0) & (signed'(dlev) == 8'sd127))
                         | ((level_step < 0) & (signed'(dlev) == -8'sd127));
    assign tap_clipped   = ((tap_step > 0) & (signed'(h1) == 7'sd63))
                         | ((tap_step < 0) & (signed'(h1) == -7'sd63));
    assign sign_held     = stage_track & ~h1_fixed & (stage_mode != ZERO);
    assign tap_stopped   = sign_held & (h1 == 7'd0)
                         & (h1_negative ? (tap_step > 0) : (tap_step < 0));
    assign level_move    = (dlev_fixed | level_clipped) ? 2'sd0 : level_step;
    assign tap_move      = (h1_fixed | tap_clipped | tap_stopped) ? 2'sd0 : tap_step;
    assign dlev_held     = dlev_fixed ? stage_dlev_forced : signed'(dlev);
    assign h1_held       = h1_fixed ? stage_h1_forced : signed'(h1);
    assign next_dlev     = (stage_mode == ZERO) ? (dlev_fixed ? stage_dlev_forced : 8'sd0)
                                                : dlev_held + 8'(level_move);
    assign next_h1       = (stage_mode == ZERO) ? (h1_fixed ? stage_h1_forced : 7'sd0)
                                                : h1_held + 7'(tap_move);

    // Reversals for settling
    // A step clipped at a rail, or stopped at zero, counts as a reversal, since the code can
    // go no further.
    logic signed [1:0] last_level_step;
    logic signed [1:0] last_tap_step;
    logic [3:0]        level_reversals;
    logic [3:0]        tap_reversals;
    logic              level_reversed;
    logic              tap_reversed;

    assign level_reversed = (level_step != 0) && level_reversals != 4'd15
        && (level_clipped || (last_level_step != 0 && level_step != last_level_step));
    assign tap_reversed   = (tap_step != 0) && tap_reversals != 4'd15
        && (tap_clipped || tap_stopped || (last_tap_step != 0 && tap_step != last_tap_step));
    assign settled        = (level_reversals >= 4'd8) & (tap_reversals >= 4'd8);

    // Floors of the ones for the CTLE score
    // In MEASURE the threshold of each phase starts at dLev +- h1 and steps down after a
    // decimation window with any kept sample of that phase below it, up after one without:
    // it settles at a low quantile of the level of a one after a one (floor A) or after a
    // zero (floor B). With the best h1 the DFE's eye for a one is (floor A + floor B) / 2.
    logic              seen_a;
    logic              seen_b;
    logic              missed_a;
    logic              missed_b;
    logic signed [8:0] entry_a;
    logic signed [8:0] entry_b;
    logic [8:0]        entry_a_clip;
    logic [8:0]        entry_b_clip;
    logic [8:0]        step_a;
    logic [8:0]        step_b;
    logic              floors_clipped;
    logic signed [7:0] next_floor_a;
    logic signed [7:0] next_floor_b;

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

    assign entry_a        = 9'(dlev_held) + 9'(h1_held);
    assign entry_b        = 9'(dlev_held) - 9'(h1_held);
    assign entry_a_clip   = clip_level(entry_a);
    assign entry_b_clip   = clip_level(entry_b);
    assign step_a         = floor_step(signed'(floor_a), seen_a | (kept_now & ~word_phase),
                                       missed_a | (miss_now & ~word_phase));
    assign step_b         = floor_step(signed'(floor_b), seen_b | (kept_now & word_phase),
                                       missed_b | (miss_now & word_phase));
    assign floors_clipped = floor_entry ? (entry_a_clip[8] | entry_b_clip[8])
                                        : (step_a[8] | step_b[8]);
    assign next_floor_a   = signed'(floor_entry ? entry_a_clip[7:0] : step_a[7:0]);
    assign next_floor_b   = signed'(floor_entry ? entry_b_clip[7:0] : step_b[7:0]);

    // Threshold of the error slicer, for the phase after this word
    // MEASURE puts it at the floor of the phase, with no h1 added.
    logic signed [7:0] threshold_floor_a;
    logic signed [7:0] threshold_floor_b;
    logic signed [8:0] threshold_sum;
    logic [8:0]        threshold_clip;

    assign threshold_floor_a = (stage_mode == MEASURE && (floor_entry || floor_end))
                             ? next_floor_a : signed'(floor_a);
    assign threshold_floor_b = (stage_mode == MEASURE && (floor_entry || floor_end))
                             ? next_floor_b : signed'(floor_b);
    assign threshold_sum     = (stage_mode == MEASURE) ? 9'(phase ? threshold_floor_b
                                                                  : threshold_floor_a)
                             : phase ? 9'(next_dlev) - 9'(next_h1) : 9'(next_dlev) + 9'(next_h1);
    assign threshold_clip    = clip_level(threshold_sum);

    // Stage 3 registers
    logic code_saturated;
    logic threshold_saturated;

    assign saturated = code_saturated | threshold_saturated;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            dlev                <= '0;
            h1                  <= '0;
            h1_negative         <= 1'b0;
            threshold           <= '0;
            update              <= 1'b0;
            last_level_step     <= '0;
            last_tap_step       <= '0;
            level_reversals     <= '0;
            tap_reversals       <= '0;
            code_saturated      <= 1'b0;
            threshold_saturated <= 1'b0;
            stopped             <= 1'b0;
            floor_a             <= '0;
            floor_b             <= '0;
            seen_a              <= 1'b0;
            seen_b              <= 1'b0;
            missed_a            <= 1'b0;
            missed_b            <= 1'b0;
        end else if (word_valid) begin
            update <= 1'b0;
            if (accumulated) begin
                dlev <= next_dlev;
                h1   <= next_h1;
                if (!sign_held)
                    h1_negative <= (next_h1 < 0);

                if (stage_mode == ZERO) begin
                    threshold           <= '0;
                    last_level_step     <= '0;
                    last_tap_step       <= '0;
                    level_reversals     <= '0;
                    tap_reversals       <= '0;
                    code_saturated      <= stage_clipped;
                    threshold_saturated <= 1'b0;
                    stopped             <= 1'b0;
                    floor_a             <= '0;
                    floor_b             <= '0;
                    seen_a              <= 1'b0;
                    seen_b              <= 1'b0;
                    missed_a            <= 1'b0;
                    missed_b            <= 1'b0;
                end else begin
                    threshold           <= threshold_clip[7:0];
                    threshold_saturated <= threshold_saturated | threshold_clip[8];
                    update              <= pending;
                    stopped             <= stopped | tap_stopped;
                    code_saturated      <= code_saturated | stage_clipped | level_clipped
                                         | tap_clipped
                                         | ((stage_mode == MEASURE)
                                            & (floor_entry | floor_end) & floors_clipped);
                    if (level_reversed)
                        level_reversals <= level_reversals + 4'd1;
                    if (tap_reversed)
                        tap_reversals <= tap_reversals + 4'd1;
                    if (level_step != 0)
                        last_level_step <= level_step;
                    if (tap_step != 0)
                        last_tap_step <= tap_step;

                    // Floors
                    if (stage_mode == MEASURE) begin
                        if (floor_entry || floor_end) begin
                            floor_a  <= next_floor_a;
                            floor_b  <= next_floor_b;
                            seen_a   <= 1'b0;
                            seen_b   <= 1'b0;
                            missed_a <= 1'b0;
                            missed_b <= 1'b0;
                        end else begin
                            seen_a   <= seen_a | (kept_now & ~word_phase);
                            seen_b   <= seen_b | (kept_now & word_phase);
                            missed_a <= missed_a | (miss_now & ~word_phase);
                            missed_b <= missed_b | (miss_now & word_phase);
                        end
                    end
                end
            end
        end
    end

endmodule

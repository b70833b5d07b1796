// Lane domain
`timescale 1ns/1ps

module rx_lane (
    input  logic         clock,
    input  logic         reset_n,
    input  logic [63:0]  d,
    input  logic [7:0]   e,
    input  logic [43:0]  control,
    output logic [74:0]  report,
    output logic         clock_toggle,
    output logic         h1_s,
    output logic [6:0]   h1_u,
    output logic [2:0]   h1_b,
    output logic         eth_s,
    output logic [14:0]  eth_u,
    output logic [2:0]   eth_b,
    output logic         prbs_lock,
    output logic         prbs_err,
    output logic         word_valid,
    output logic [127:0] word
);

    // Commands
    localparam logic [2:0] FLUSH       = 3'd0;
    localparam logic [2:0] ONES_EVEN   = 3'd1;
    localparam logic [2:0] ONES_ODD    = 3'd2;
    localparam logic [2:0] ONES_ERROR  = 3'd3;
    localparam logic [2:0] SETTLE      = 3'd4;
    localparam logic [2:0] FLOOR       = 3'd5;

    // Control fields
    logic       lms_track;
    logic [1:0] lms_mode;
    logic       command_tag;
    logic [2:0] command;
    logic [3:0] decimation_log2;
    logic [3:0] stretch_log2;
    logic       dlev_override;
    logic [7:0] dlev_value;
    logic       h1_override;
    logic [6:0] h1_value;
    logic       eth_override;
    logic [7:0] eth_value;
    logic       prbs_select_31;
    logic       prbs_check;
    logic       clear_tag;

    assign {lms_track, lms_mode, command_tag, command, decimation_log2, stretch_log2,
            dlev_override, dlev_value, h1_override, h1_value, eth_override, eth_value,
            prbs_select_31, prbs_check, clear_tag} = control;

    // Clock presence toggle
    logic [3:0] toggle_count;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            toggle_count <= '0;
        else
            toggle_count <= toggle_count + 4'd1;
    end

    assign clock_toggle = toggle_count[3];

    // Capture and 64-to-128 fold
    // CK125 is every second CK250 edge, carried as word_valid, so the lane needs no
    // divided clock; word stays still for two CK250 cycles. The checker and the LMS load
    // only with word_valid, and rtl/timing_word_rate.sdc gives their paths two cycles.
    logic [63:0]  d_capture;
    logic [7:0]   e_capture;
    logic [63:0]  d_older;
    logic [7:0]   e_older;
    logic         fold_phase;
    logic [15:0]  error_word;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            d_capture  <= '0;
            e_capture  <= '0;
            d_older    <= '0;
            e_older    <= '0;
            fold_phase <= 1'b0;
            word_valid <= 1'b0;
            word       <= '0;
            error_word <= '0;
        end else begin
            d_capture  <= d;
            e_capture  <= e;
            fold_phase <= ~fold_phase;
            word_valid <= fold_phase;
            if (!fold_phase) begin
                d_older <= d_capture;
                e_older <= e_capture;
            end else begin
                word       <= {d_capture, d_older};
                error_word <= {e_capture, e_older};
            end
        end
    end

    // Error count clear
    // Held until the checker's next word edge, where it is taken.
    logic last_clear_tag;
    logic count_clear;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            last_clear_tag <= 1'b0;
        else if (word_valid)
            last_clear_tag <= clear_tag;
    end

    assign count_clear = (clear_tag != last_clear_tag);

    // PRBS checker
    logic [31:0] error_count;

    rx_prbs_checker prbs (
        .clock       (clock),
        .reset_n     (reset_n),
        .word_valid  (word_valid),
        .word        (word),
        .check       (prbs_check),
        .select_31   (prbs_select_31),
        .count_clear (count_clear),
        .lock        (prbs_lock),
        .word_error  (prbs_err),
        .error_count (error_count)
    );

    // SS-LMS
    logic [7:0]  dlev;
    logic [6:0]  h1;
    logic        h1_negative;
    logic [7:0]  threshold;
    logic        lms_update;
    logic        lms_saturated;
    logic        lms_stopped;
    logic        lms_settled;
    logic [7:0]  floor_a;
    logic [7:0]  floor_b;
    logic [8:0]  floor_sum;

    rx_lms lms (
        .clock           (clock),
        .reset_n         (reset_n),
        .word_valid      (word_valid),
        .word            (word),
        .error           (error_word),
        .mode            (lms_mode),
        .track           (lms_track),
        .decimation_log2 (decimation_log2),
        .stretch_log2    (stretch_log2),
        .dlev_override   (dlev_override),
        .dlev_value      (dlev_value),
        .h1_override     (h1_override),
        .h1_value        (h1_value),
        .dlev            (dlev),
        .h1              (h1),
        .h1_negative     (h1_negative),
        .threshold       (threshold),
        .update          (lms_update),
        .saturated       (lms_saturated),
        .stopped         (lms_stopped),
        .settled         (lms_settled),
        .floor_a         (floor_a),
        .floor_b         (floor_b)
    );

    // CTLE score, twice the DFE's eye for a one
    assign floor_sum = 9'(signed'(floor_a)) + 9'(signed'(floor_b));

    // Threshold in use
    logic [7:0] eth_in_use;
    logic       eth_clipped;

    assign eth_clipped = eth_override & (eth_value == 8'h80);
    assign eth_in_use  = !eth_override ? threshold : eth_clipped ? 8'h81 : eth_value;

    // Command engine
    // Offset samples are counted after two dropped words, so the code set before the
    // command has reached the slicer and the deserialiser. A word's ones reach the sum one
    // word after its tick, so the sum starts at the third tick.
    logic        seen_tag;
    logic        busy;
    logic [2:0]  active;
    logic [10:0] word_count;
    logic [8:0]  update_count;
    logic [15:0] ones;
    logic        response_tag;
    logic [15:0] result;
    logic [5:0]  even_ones;
    logic [5:0]  odd_ones;
    logic [4:0]  error_ones;
    logic [5:0]  picked_ones;
    logic        word_tick;
    logic [31:0] newer_even;
    logic [31:0] newer_odd;

    // Ones of the newer half, or of the error bits
    // Counted over the word's two cycles and taken on the fold's edge, as is their sum in
    // ones, so these paths have two cycles too.
    always_comb begin
        for (int i = 0; i < 32; i++) begin
            newer_even[i] = word[64+2*i];
            newer_odd[i]  = word[65+2*i];
        end
    end

    rx_count_ones #(.WIDTH(32)) even_count (.bits(newer_even), .count(even_ones));
    rx_count_ones #(.WIDTH(32)) odd_count (.bits(newer_odd), .count(odd_ones));
    rx_count_ones #(.WIDTH(16)) error_count_ones (.bits(error_word), .count(error_ones));

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            picked_ones <= '0;
            word_tick   <= 1'b0;
        end else begin
            word_tick <= word_valid;
            if (fold_phase)
                picked_ones <= (active == ONES_EVEN) ? even_ones
                             : (active == ONES_ODD)  ? odd_ones : 6'(error_ones);
        end
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            seen_tag     <= 1'b0;
            busy         <= 1'b0;
            active       <= FLUSH;
            word_count   <= '0;
            update_count <= '0;
            ones         <= '0;
            response_tag <= 1'b0;
            result       <= '0;
        end else if (command_tag != seen_tag) begin
            seen_tag     <= command_tag;
            busy         <= 1'b1;
            active       <= command;
            word_count   <= '0;
            update_count <= '0;
            ones         <= '0;
        end else if (busy) begin
            // The LMS holds update for a word, so it is counted once, on the tick
            if (lms_update && word_tick && update_count != 9'h1FF)
                update_count <= update_count + 9'd1;
            if (word_tick) begin
                word_count <= word_count + 11'd1;
                case (active)
                    ONES_EVEN, ONES_ODD, ONES_ERROR: begin
                        if (word_count >= 11'd3) begin
                            ones <= ones + 16'(picked_ones);
                        end
                    end
                    default: ;
                endcase
            end

            // Completion
            case (active)
                FLUSH: if (word_count == 11'd2) begin
                    busy         <= 1'b0;
                    response_tag <= seen_tag;
                    result       <= '0;
                end
                ONES_EVEN, ONES_ODD: if (word_count == 11'd4) begin
                    busy         <= 1'b0;
                    response_tag <= seen_tag;
                    result       <= ones;
                end
                ONES_ERROR: if (word_count == 11'd5) begin
                    busy         <= 1'b0;
                    response_tag <= seen_tag;
                    result       <= ones;
                end
                SETTLE: if (lms_settled || update_count == 9'd256) begin
                    busy         <= 1'b0;
                    response_tag <= seen_tag;
                    result       <= {lms_settled, 6'd0, update_count};
                end
                FLOOR: if (word_count == 11'd1024) begin
                    busy         <= 1'b0;
                    response_tag <= seen_tag;
                    result       <= 16'(signed'(floor_sum));
                end
                default: begin
                    busy         <= 1'b0;
                    response_tag <= seen_tag;
                    result       <= '0;
                end
            endcase
        end
    end

    // Report to the host
    assign report = {lms_stopped, dlev, h1, eth_in_use, lms_saturated | eth_clipped,
                     response_tag, result, error_count, prbs_lock};

    // Idac pins
    // h1's sign pin follows the LMS's sign rather than the code's, which reads positive at
    // zero: in tracking h1 can rest at zero with a negative sign. It is retimed on the same
    // edge as the idac's other bits.
    /* verilator lint_off UNUSEDSIGNAL */
    logic h1_code_sign;
    /* verilator lint_on UNUSEDSIGNAL */

    rx_idac #(.UNARY(7), .CODE_WIDTH(7)) h1_idac (
        .clock   (clock),
        .reset_n (reset_n),
        .code    (h1),
        .sign    (h1_code_sign),
        .unary   (h1_u),
        .binary  (h1_b)
    );

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            h1_s <= 1'b1;
        else
            h1_s <= ~h1_negative;
    end

    rx_idac #(.UNARY(15), .CODE_WIDTH(8)) eth_idac (
        .clock   (clock),
        .reset_n (reset_n),
        .code    (eth_in_use),
        .sign    (eth_s),
        .unary   (eth_u),
        .binary  (eth_b)
    );

endmodule

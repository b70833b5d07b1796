// Training sequencer
`timescale 1ns/1ps

module rx_sequencer (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        enable,
    input  logic        mode_long,
    input  logic        train,
    input  logic        lms_enable,
    input  logic        prbs_check,
    input  logic [15:0] timeout,
    input  logic        lane_clock_ok,
    input  logic        prbs_lock,
    input  logic        response_tag,
    input  logic [15:0] result,
    input  logic [6:0]  h1,
    input  logic [3:0]  ctle_in_use,
    output logic [3:0]  ctle_code,
    output logic        cal,
    output logic [3:0]  force_mux,
    output logic [29:0] ofs_code,
    output logic [1:0]  lms_mode,
    output logic        command_tag,
    output logic [2:0]  command,
    output logic [3:0]  state,
    output logic        done,
    output logic [4:0]  cal_fail,
    output logic        timed_out
);

    // Lane commands and LMS modes
    localparam logic [2:0] FLUSH      = 3'd0;
    localparam logic [2:0] ONES_EVEN  = 3'd1;
    localparam logic [2:0] ONES_ODD   = 3'd2;
    localparam logic [2:0] ONES_ERROR = 3'd3;
    localparam logic [2:0] SETTLE     = 3'd4;
    localparam logic [2:0] FLOOR      = 3'd5;
    localparam logic [1:0] HOLD       = 2'd0;
    localparam logic [1:0] ZERO       = 2'd1;
    localparam logic [1:0] ADAPT      = 2'd2;
    localparam logic [1:0] MEASURE    = 2'd3;

    // Steps, as STATUS reports them
    localparam logic [3:0] IDLE        = 4'd0;
    localparam logic [3:0] WAIT_CLOCK  = 4'd1;
    localparam logic [3:0] CALIBRATE   = 4'd2;
    localparam logic [3:0] CTLE_SEARCH = 4'd3;
    localparam logic [3:0] RECALIBRATE = 4'd4;
    localparam logic [3:0] LMS         = 4'd5;
    localparam logic [3:0] PRBS_LOCK   = 4'd6;
    localparam logic [3:0] DONE        = 4'd7;

    // Actions within a step
    typedef enum logic [3:0] {
        ENTER,
        FLUSHED,
        SLICER,
        APPROXIMATE,
        RAIL,
        WALK,
        TRIAL_ZEROED,
        TRIAL_SETTLED,
        TRIAL_MEASURED,
        LMS_ZEROED,
        LMS_SETTLED,
        WAITING
    } action_t;

    action_t action;

    // Step timer
    // Restarted at each command or step; expiry is a time-out of the step. The restart
    // clears the count one cycle late, so it also masks the old count in that cycle.
    logic [23:0] timer;
    logic        restart_timer;
    logic        expired;

    assign expired = (timer >= {timeout, 8'd0}) & ~restart_timer;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            timer <= '0;
        else if (restart_timer)
            timer <= '0;
        else if (timer != 24'hFF_FFFF)
            timer <= timer + 24'd1;
    end

    // Rail timer for a slicer beyond its trim range
    logic [23:0] rail_timer;
    logic        restart_rail;
    logic        rail_expired;

    assign rail_expired = (rail_timer >= {timeout, 8'd0}) & ~restart_rail;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            rail_timer <= '0;
        else if (restart_rail)
            rail_timer <= '0;
        else if (rail_timer != 24'hFF_FFFF)
            rail_timer <= rail_timer + 24'd1;
    end

    // Response to the last command
    logic answered;

    assign answered = (response_tag == command_tag);

    // Calibration of one slicer
    // Slicers 0..3 are E+, E-, O+, O-, reached through the mux forces; 4 is the error slicer.
    logic [2:0]        slicer;
    logic [2:0]        approximation;
    logic              majority;
    logic              first_majority;
    logic              one_sided;
    logic signed [5:0] code;
    logic signed [5:0] step;
    logic signed [5:0] next_code;
    logic [2:0]        ones_command;

    // Walk across the latch's hysteresis band, one code a step
    logic [1:0]        walk_phase;
    logic              walk_up;
    logic signed [5:0] edge_code;
    logic              walk_limit;
    logic signed [5:0] walk_next;
    logic signed [6:0] edge_sum;
    logic signed [5:0] edge_middle;

    assign majority     = (result > 16'd16);
    assign code         = signed'(ofs_code[6*slicer +: 6]);
    assign step         = 6'sd16 >>> approximation;
    assign next_code    = majority ? code + step : code - step;
    assign ones_command = (slicer < 3'd2) ? ONES_EVEN : (slicer < 3'd4) ? ONES_ODD : ONES_ERROR;
    assign walk_limit   = walk_up ? (code == 6'sd31) : (code == -6'sd31);
    assign walk_next    = walk_up ? code + 6'sd1 : code - 6'sd1;
    assign edge_sum     = 7'(edge_code) + 7'(code);
    assign edge_middle  = 6'(edge_sum >>> 1);

    // CTLE search
    // Codes are tried upwards, each training dLev and h1 from zero. The search stops at the
    // first code whose h1 is zero or negative, so the CTLE never over-equalises: of that code
    // and the one before, the smaller h1 wins and a tie goes to the lower code, whose positive
    // h1 the DFE takes. With no crossing in the mode's range, the score decides: the error
    // threshold tracks the floor of the ones after a one and after a zero, and their sum is
    // twice the DFE's eye for a one. The highest sum wins; within two codes of the best so far
    // the smaller h1 wins, since on an open eye the sum is flat across codes.
    localparam logic signed [8:0] TIE_BAND = 9'sd2;

    logic [3:0]        trial;
    logic [3:0]        best_code;
    logic signed [8:0] best_floor;
    logic [5:0]        best_h1;
    logic signed [8:0] floor;
    logic [5:0]        h1_size;
    logic              have_best;
    logic              better;
    logic [3:0]        last_trial;
    logic              crossed;
    logic [5:0]        previous_h1;
    logic [3:0]        crossing_code;

    assign floor   = signed'(result[8:0]);
    assign h1_size = h1[6] ? 6'(-h1) : h1[5:0];
    assign better  = !have_best || (floor > best_floor + TIE_BAND)
                  || (floor >= best_floor - TIE_BAND && h1_size < best_h1);
    assign last_trial = mode_long ? 4'd15 : 4'd3;

    // Zero crossing of h1
    assign crossed       = h1[6] || h1 == 7'd0;
    assign crossing_code = (have_best && previous_h1 <= h1_size) ? trial - 4'd1 : trial;

    // Mode change during training
    // The search restarts in the new mode once the command in flight has answered, because
    // a second tag change before the answer would read as the answer to the new command.
    logic search_mode;
    logic mode_changed;

    assign mode_changed = (mode_long != search_mode) && answered
                       && (state == CTLE_SEARCH || state == RECALIBRATE || state == LMS
                           || state == PRBS_LOCK);

    // Code trained at, for recalibration after a later change
    logic [3:0] trained_ctle;

    // Sequencer
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state          <= IDLE;
            action         <= ENTER;
            ctle_code      <= '0;
            cal            <= 1'b0;
            force_mux      <= '0;
            ofs_code       <= '0;
            lms_mode       <= HOLD;
            command_tag    <= 1'b0;
            command        <= FLUSH;
            done           <= 1'b0;
            cal_fail       <= '0;
            timed_out      <= 1'b0;
            restart_timer  <= 1'b1;
            restart_rail   <= 1'b1;
            slicer         <= '0;
            approximation  <= '0;
            first_majority <= 1'b0;
            one_sided      <= 1'b0;
            walk_phase     <= '0;
            walk_up        <= 1'b0;
            edge_code      <= '0;
            trial          <= '0;
            best_code      <= '0;
            best_floor     <= '0;
            best_h1        <= '0;
            have_best      <= 1'b0;
            previous_h1    <= '0;
            search_mode    <= 1'b0;
            trained_ctle   <= '0;
        end else begin
            restart_timer <= 1'b0;
            restart_rail  <= 1'b0;

            if (!enable) begin
                state     <= IDLE;
                action    <= ENTER;
                cal       <= 1'b0;
                force_mux <= '0;
                lms_mode  <= HOLD;
            end else if (train) begin
                state         <= WAIT_CLOCK;
                action        <= ENTER;
                done          <= 1'b0;
                cal_fail      <= '0;
                timed_out     <= 1'b0;
                cal           <= 1'b0;
                force_mux     <= '0;
                lms_mode      <= HOLD;
                restart_timer <= 1'b1;
            end else if (mode_changed) begin
                state       <= CTLE_SEARCH;
                action      <= ENTER;
                search_mode <= mode_long;
                cal         <= 1'b0;
                force_mux   <= '0;
            end else begin
                case (state)
                    // Wait for the lane clock and for the answer to any command left in flight
                    WAIT_CLOCK: begin
                        if (lane_clock_ok && answered) begin
                            state  <= CALIBRATE;
                            action <= ENTER;
                        end else if (expired) begin
                            state     <= IDLE;
                            timed_out <= 1'b1;
                        end
                    end

                    // Offset calibration, before and after the CTLE search
                    CALIBRATE, RECALIBRATE: begin
                        case (action)
                            ENTER: begin
                                cal           <= 1'b1;
                                force_mux     <= '0;
                                lms_mode      <= ZERO;
                                slicer        <= '0;
                                command       <= FLUSH;
                                command_tag   <= ~command_tag;
                                restart_timer <= 1'b1;
                                action        <= FLUSHED;
                            end
                            FLUSHED, APPROXIMATE, RAIL, WALK: begin
                                if (answered) begin
                                    if (action == FLUSHED) begin
                                        action <= SLICER;
                                    end else if (action == APPROXIMATE) begin
                                        ofs_code[6*slicer +: 6] <= next_code;
                                        if (approximation == 3'd0) begin
                                            first_majority <= majority;
                                            one_sided      <= 1'b1;
                                        end else if (majority != first_majority) begin
                                            one_sided <= 1'b0;
                                        end
                                        if (approximation == 3'd4
                                            && !(one_sided && majority == first_majority)) begin
                                            walk_phase    <= 2'd0;
                                            action        <= WALK;
                                            command       <= ones_command;
                                            command_tag   <= ~command_tag;
                                            restart_timer <= 1'b1;
                                        end else begin
                                            if (approximation == 3'd4) begin
                                                restart_rail <= 1'b1;
                                                action       <= RAIL;
                                            end else begin
                                                approximation <= approximation + 3'd1;
                                            end
                                            command       <= ones_command;
                                            command_tag   <= ~command_tag;
                                            restart_timer <= 1'b1;
                                        end
                                    end else if (action == WALK) begin
                                        // The latch keeps its last decision inside a band of
                                        // inputs, so the search stops at one edge of it. Walk
                                        // to the band's far edge and back, and take the middle.
                                        if (walk_phase == 2'd0) begin
                                            walk_up    <= majority;
                                            walk_phase <= 2'd1;
                                            command       <= ones_command;
                                            command_tag   <= ~command_tag;
                                            restart_timer <= 1'b1;
                                        end else if (majority == walk_up && !walk_limit) begin
                                            ofs_code[6*slicer +: 6] <= walk_next;
                                            command       <= ones_command;
                                            command_tag   <= ~command_tag;
                                            restart_timer <= 1'b1;
                                        end else if (walk_phase == 2'd1 && majority == walk_up) begin
                                            // far edge beyond the trim range: keep the rail
                                            action <= SLICER;
                                            slicer <= slicer + 3'd1;
                                        end else if (walk_phase == 2'd1) begin
                                            edge_code  <= code;
                                            walk_up    <= ~walk_up;
                                            walk_phase <= 2'd2;
                                            command       <= ones_command;
                                            command_tag   <= ~command_tag;
                                            restart_timer <= 1'b1;
                                        end else begin
                                            ofs_code[6*slicer +: 6] <= edge_middle;
                                            action <= SLICER;
                                            slicer <= slicer + 3'd1;
                                        end
                                    end else if (majority != first_majority || rail_expired) begin
                                        cal_fail[slicer] <= (majority == first_majority);
                                        action           <= SLICER;
                                        slicer           <= slicer + 3'd1;
                                    end else begin
                                        command       <= ones_command;
                                        command_tag   <= ~command_tag;
                                        restart_timer <= 1'b1;
                                    end
                                end else if (expired) begin
                                    state     <= IDLE;
                                    cal       <= 1'b0;
                                    force_mux <= '0;
                                    lms_mode  <= HOLD;
                                    timed_out <= 1'b1;
                                end
                            end
                            SLICER: begin
                                if (slicer == 3'd5) begin
                                    cal       <= 1'b0;
                                    force_mux <= '0;
                                    state     <= (state == CALIBRATE) ? CTLE_SEARCH : LMS;
                                    action    <= ENTER;
                                end else begin
                                    force_mux <= (slicer == 3'd4) ? 4'd0 : 4'(1) << slicer;
                                    ofs_code[6*slicer +: 6] <= '0;
                                    cal_fail[slicer]        <= 1'b0;
                                    approximation <= '0;
                                    command       <= ones_command;
                                    command_tag   <= ~command_tag;
                                    restart_timer <= 1'b1;
                                    action        <= APPROXIMATE;
                                end
                            end
                            default: action <= ENTER;
                        endcase
                    end

                    // CTLE search over the mode's range
                    CTLE_SEARCH: begin
                        case (action)
                            ENTER: begin
                                trial       <= mode_long ? 4'd8 : 4'd0;
                                have_best   <= 1'b0;
                                search_mode <= mode_long;
                                action      <= WAITING;
                            end
                            WAITING: begin
                                ctle_code     <= trial;
                                lms_mode      <= ZERO;
                                command       <= FLUSH;
                                command_tag   <= ~command_tag;
                                restart_timer <= 1'b1;
                                action        <= TRIAL_ZEROED;
                            end
                            TRIAL_ZEROED, TRIAL_SETTLED, TRIAL_MEASURED: begin
                                if (answered) begin
                                    restart_timer <= 1'b1;
                                    if (action == TRIAL_ZEROED) begin
                                        lms_mode    <= ADAPT;
                                        command     <= SETTLE;
                                        command_tag <= ~command_tag;
                                        action      <= TRIAL_SETTLED;
                                    end else if (action == TRIAL_SETTLED) begin
                                        lms_mode    <= MEASURE;
                                        command     <= FLOOR;
                                        command_tag <= ~command_tag;
                                        action      <= TRIAL_MEASURED;
                                    end else begin
                                        if (better) begin
                                            have_best   <= 1'b1;
                                            best_code   <= trial;
                                            best_floor  <= floor;
                                            best_h1     <= h1_size;
                                        end
                                        previous_h1 <= h1_size;
                                        if (crossed) begin
                                            ctle_code <= crossing_code;
                                            action    <= ENTER;
                                            state     <= RECALIBRATE;
                                        end else if (trial == last_trial) begin
                                            ctle_code <= better ? trial : best_code;
                                            action    <= ENTER;
                                            state     <= RECALIBRATE;
                                        end else begin
                                            trial  <= trial + 4'd1;
                                            action <= WAITING;
                                        end
                                    end
                                end else if (expired) begin
                                    state     <= IDLE;
                                    lms_mode  <= HOLD;
                                    timed_out <= 1'b1;
                                end
                            end
                            default: action <= ENTER;
                        endcase
                    end

                    // SS-LMS at the chosen code until settled
                    LMS: begin
                        case (action)
                            ENTER: begin
                                lms_mode      <= ZERO;
                                command       <= FLUSH;
                                command_tag   <= ~command_tag;
                                restart_timer <= 1'b1;
                                action        <= LMS_ZEROED;
                            end
                            LMS_ZEROED, LMS_SETTLED: begin
                                if (answered) begin
                                    if (action == LMS_ZEROED) begin
                                        restart_timer <= 1'b1;
                                        lms_mode      <= ADAPT;
                                        command       <= SETTLE;
                                        command_tag   <= ~command_tag;
                                        action        <= LMS_SETTLED;
                                    end else if (result[15]) begin
                                        state         <= PRBS_LOCK;
                                        action        <= ENTER;
                                        restart_timer <= 1'b1;
                                    end else begin
                                        command     <= SETTLE;
                                        command_tag <= ~command_tag;
                                    end
                                end else if (expired) begin
                                    state     <= IDLE;
                                    lms_mode  <= HOLD;
                                    timed_out <= 1'b1;
                                end
                            end
                            default: action <= ENTER;
                        endcase
                    end

                    // PRBS lock, when the checker is on
                    PRBS_LOCK: begin
                        if (!prbs_check || prbs_lock) begin
                            state        <= DONE;
                            done         <= 1'b1;
                            trained_ctle <= ctle_in_use;
                        end else if (expired) begin
                            state     <= IDLE;
                            lms_mode  <= HOLD;
                            timed_out <= 1'b1;
                        end
                    end

                    // Background LMS, and a new calibration when the CTLE code changes
                    DONE: begin
                        if (ctle_in_use != trained_ctle) begin
                            done   <= 1'b0;
                            state  <= RECALIBRATE;
                            action <= ENTER;
                        end else begin
                            lms_mode <= lms_enable ? ADAPT : HOLD;
                        end
                    end

                    default: begin
                        state  <= IDLE;
                        action <= ENTER;
                    end
                endcase
            end
        end
    end

endmodule

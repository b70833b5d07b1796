// Receiver lane logic
`timescale 1ns/1ps

module rx_logic (
    input  logic         clk_host,
    input  logic         rst_n,
    input  logic         bus_wr,
    input  logic         bus_rd,
    input  logic [4:0]   bus_addr,
    input  logic [15:0]  bus_wdata,
    output logic [15:0]  bus_rdata,
    input  logic         ck250,
    input  logic [63:0]  d,
    input  logic [7:0]   e,
    output logic [3:0]   term_trim,
    output logic [3:0]   ctle_code,
    output logic         cal,
    output logic [3:0]   force_mux,
    output logic [4:0]   ofs_s,
    output logic [14:0]  ofs_u,
    output logic [14:0]  ofs_b,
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

    // Resets
    logic host_reset_n;
    logic lane_reset_n;

    rx_reset_sync host_reset (
        .clock       (clk_host),
        .reset_in_n  (rst_n),
        .reset_out_n (host_reset_n)
    );

    rx_reset_sync lane_reset (
        .clock       (ck250),
        .reset_in_n  (rst_n),
        .reset_out_n (lane_reset_n)
    );

    // Registers
    logic        enable;
    logic        mode_long;
    logic        train;
    logic        lms_enable;
    logic        prbs_select_31;
    logic        prbs_check;
    logic        clear_tag;
    logic [3:0]  ctle_value;
    logic [6:0]  h1_value;
    logic [7:0]  dlev_value;
    logic [7:0]  eth_value;
    logic [29:0] ofs_value;
    logic [3:0]  force_value;
    logic        cal_value;
    logic [6:0]  overrides;
    logic [15:0] timeout;
    logic [7:0]  lms_config;
    logic [3:0]  ctle_in_use;
    logic [29:0] ofs_in_use;
    logic [3:0]  force_in_use;
    logic        cal_in_use;
    logic [14:0] status;

    // Lane report
    logic [6:0]  lane_h1;
    logic [7:0]  lane_dlev;
    logic [7:0]  lane_eth;
    logic        lane_saturated;
    logic        lane_stopped;
    logic        response_tag;
    logic [15:0] result;
    logic [31:0] error_count;
    logic        lane_prbs_lock;

    rx_registers registers (
        .clock          (clk_host),
        .reset_n        (host_reset_n),
        .bus_wr         (bus_wr),
        .bus_rd         (bus_rd),
        .bus_addr       (bus_addr),
        .bus_wdata      (bus_wdata),
        .bus_rdata      (bus_rdata),
        .enable         (enable),
        .mode_long      (mode_long),
        .train          (train),
        .lms_enable     (lms_enable),
        .prbs_select_31 (prbs_select_31),
        .prbs_check     (prbs_check),
        .clear_tag      (clear_tag),
        .term_trim      (term_trim),
        .ctle_value     (ctle_value),
        .h1_value       (h1_value),
        .dlev_value     (dlev_value),
        .eth_value      (eth_value),
        .ofs_value      (ofs_value),
        .force_value    (force_value),
        .cal_value      (cal_value),
        .overrides      (overrides),
        .timeout        (timeout),
        .lms_config     (lms_config),
        .ctle_in_use    (ctle_in_use),
        .h1_in_use      (lane_h1),
        .dlev_in_use    (lane_dlev),
        .eth_in_use     (lane_eth),
        .ofs_in_use     (ofs_in_use),
        .force_in_use   (force_in_use),
        .cal_in_use     (cal_in_use),
        .status         (status),
        .error_count    (error_count)
    );

    // Lane-clock monitor
    logic lane_toggle;
    logic lane_clock_ok;

    rx_clock_monitor monitor (
        .clock         (clk_host),
        .reset_n       (host_reset_n),
        .lane_toggle   (lane_toggle),
        .lane_clock_ok (lane_clock_ok)
    );

    // Sequencer
    logic [3:0]  sequencer_ctle;
    logic        sequencer_cal;
    logic [3:0]  sequencer_force;
    logic [29:0] sequencer_ofs;
    logic [1:0]  lms_mode;
    logic        command_tag;
    logic [2:0]  command;
    logic [3:0]  state;
    logic        done;
    logic [4:0]  cal_fail;
    logic        timed_out;

    rx_sequencer sequencer (
        .clock         (clk_host),
        .reset_n       (host_reset_n),
        .enable        (enable),
        .mode_long     (mode_long),
        .train         (train),
        .lms_enable    (lms_enable),
        .prbs_check    (prbs_check),
        .timeout       (timeout),
        .lane_clock_ok (lane_clock_ok),
        .prbs_lock     (lane_prbs_lock),
        .response_tag  (response_tag),
        .result        (result),
        .h1            (lane_h1),
        .ctle_in_use   (ctle_in_use),
        .ctle_code     (sequencer_ctle),
        .cal           (sequencer_cal),
        .force_mux     (sequencer_force),
        .ofs_code      (sequencer_ofs),
        .lms_mode      (lms_mode),
        .command_tag   (command_tag),
        .command       (command),
        .state         (state),
        .done          (done),
        .cal_fail      (cal_fail),
        .timed_out     (timed_out)
    );

    assign status = {lane_stopped, cal_fail, lane_clock_ok, lane_saturated, timed_out, |cal_fail,
                     done, state};

    // Codes in use
    // The FORCE register's fields and the force pins share one layout: {O, E}, 1 = a, 2 = b.
    assign ctle_in_use  = overrides[0] ? ctle_value : sequencer_ctle;
    assign ofs_in_use   = overrides[4] ? ofs_value : sequencer_ofs;
    assign force_in_use = overrides[5] ? force_value : sequencer_force;
    assign cal_in_use   = overrides[6] ? cal_value : sequencer_cal;

    // Host pins
    always_ff @(posedge clk_host or negedge host_reset_n) begin
        if (!host_reset_n) begin
            ctle_code <= '0;
            cal       <= 1'b0;
            force_mux <= '0;
        end else begin
            ctle_code <= ctle_in_use;
            cal       <= cal_in_use;
            force_mux <= {force_in_use[3:2] == 2'd2, force_in_use[3:2] == 2'd1,
                          force_in_use[1:0] == 2'd2, force_in_use[1:0] == 2'd1};
        end
    end

    for (genvar slicer = 0; slicer < 5; slicer++) begin : offset
        rx_idac #(.UNARY(3), .CODE_WIDTH(6)) idac (
            .clock   (clk_host),
            .reset_n (host_reset_n),
            .code    (ofs_in_use[6*slicer +: 6]),
            .sign    (ofs_s[slicer]),
            .unary   (ofs_u[3*slicer +: 3]),
            .binary  (ofs_b[3*slicer +: 3])
        );
    end

    // Host to lane
    // After training (done) the LMS tracks, with h1's sign held.
    logic [43:0] host_control;
    logic [43:0] lane_control;

    assign host_control = {done, lms_mode, command_tag, command, lms_config[3:0], lms_config[7:4],
                           overrides[2], dlev_value, overrides[1], h1_value,
                           overrides[3], eth_value, prbs_select_31, prbs_check, clear_tag};

    rx_mirror #(.WIDTH(44)) control_mirror (
        .source_clock   (clk_host),
        .source_reset_n (host_reset_n),
        .source_data    (host_control),
        .target_clock   (ck250),
        .target_reset_n (lane_reset_n),
        .target_data    (lane_control)
    );

    // Lane domain
    logic [74:0] lane_report;
    logic [74:0] host_report;

    rx_lane lane (
        .clock        (ck250),
        .reset_n      (lane_reset_n),
        .d            (d),
        .e            (e),
        .control      (lane_control),
        .report       (lane_report),
        .clock_toggle (lane_toggle),
        .h1_s         (h1_s),
        .h1_u         (h1_u),
        .h1_b         (h1_b),
        .eth_s        (eth_s),
        .eth_u        (eth_u),
        .eth_b        (eth_b),
        .prbs_lock    (prbs_lock),
        .prbs_err     (prbs_err),
        .word_valid   (word_valid),
        .word         (word)
    );

    // Lane to host
    rx_mirror #(.WIDTH(75)) report_mirror (
        .source_clock   (ck250),
        .source_reset_n (lane_reset_n),
        .source_data    (lane_report),
        .target_clock   (clk_host),
        .target_reset_n (host_reset_n),
        .target_data    (host_report)
    );

    assign {lane_stopped, lane_dlev, lane_h1, lane_eth, lane_saturated, response_tag, result,
            error_count, lane_prbs_lock} = host_report;

endmodule

// Register block
`timescale 1ns/1ps

module rx_registers (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        bus_wr,
    input  logic        bus_rd,
    input  logic [4:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,

    // Stored fields
    output logic        enable,
    output logic        mode_long,
    output logic        train,
    output logic        lms_enable,
    output logic        prbs_select_31,
    output logic        prbs_check,
    output logic        clear_tag,
    output logic [3:0]  term_trim,
    output logic [3:0]  ctle_value,
    output logic [6:0]  h1_value,
    output logic [7:0]  dlev_value,
    output logic [7:0]  eth_value,
    output logic [29:0] ofs_value,
    output logic [3:0]  force_value,
    output logic        cal_value,
    output logic [6:0]  overrides,
    output logic [15:0] timeout,
    output logic [7:0]  lms_config,

    // Codes in use and status
    input  logic [3:0]  ctle_in_use,
    input  logic [6:0]  h1_in_use,
    input  logic [7:0]  dlev_in_use,
    input  logic [7:0]  eth_in_use,
    input  logic [29:0] ofs_in_use,
    input  logic [3:0]  force_in_use,
    input  logic        cal_in_use,
    input  logic [14:0] status,
    input  logic [31:0] error_count
);

    // Addresses
    localparam logic [4:0] CTRL      = 5'h00;
    localparam logic [4:0] TERM_TRIM = 5'h01;
    localparam logic [4:0] CTLE_CODE = 5'h02;
    localparam logic [4:0] H1        = 5'h03;
    localparam logic [4:0] DLEV      = 5'h04;
    localparam logic [4:0] ETH       = 5'h05;
    localparam logic [4:0] OFS0      = 5'h06;
    localparam logic [4:0] OFS4      = 5'h0A;
    localparam logic [4:0] FORCE     = 5'h0B;
    localparam logic [4:0] OVERRIDE  = 5'h0C;
    localparam logic [4:0] STATUS    = 5'h0D;
    localparam logic [4:0] ERR_LO    = 5'h0E;
    localparam logic [4:0] ERR_HI    = 5'h0F;
    localparam logic [4:0] TIMEOUT   = 5'h10;
    localparam logic [4:0] LMS_CFG   = 5'h11;

    // Defaults
    // 64 x 256 clk_host cycles (131 us) covers a 256-update LMS step at the default LMS_CFG.
    localparam logic [15:0] TIMEOUT_DEFAULT = 16'd64;
    localparam logic [7:0]  LMS_DEFAULT     = 8'h34;

    logic [15:0] error_high;
    logic [2:0]  ofs_index;

    assign ofs_index = 3'(bus_addr - OFS0);

    // Writes
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            enable         <= 1'b0;
            mode_long      <= 1'b0;
            train          <= 1'b0;
            lms_enable     <= 1'b0;
            prbs_select_31 <= 1'b0;
            prbs_check     <= 1'b0;
            clear_tag      <= 1'b0;
            term_trim      <= '0;
            ctle_value     <= '0;
            h1_value       <= '0;
            dlev_value     <= '0;
            eth_value      <= '0;
            ofs_value      <= '0;
            force_value    <= '0;
            cal_value      <= 1'b0;
            overrides       <= '0;
            timeout        <= TIMEOUT_DEFAULT;
            lms_config     <= LMS_DEFAULT;
        end else begin
            train <= 1'b0;
            if (bus_wr) begin
                case (bus_addr)
                    CTRL: begin
                        enable         <= bus_wdata[0];
                        mode_long      <= bus_wdata[1];
                        train          <= bus_wdata[2];
                        lms_enable     <= bus_wdata[3];
                        prbs_select_31 <= bus_wdata[4];
                        prbs_check     <= bus_wdata[5];
                        if (bus_wdata[6])
                            clear_tag <= ~clear_tag;
                    end
                    TERM_TRIM: term_trim  <= bus_wdata[3:0];
                    CTLE_CODE: ctle_value <= bus_wdata[3:0];
                    H1:        h1_value   <= bus_wdata[6:0];
                    DLEV:      dlev_value <= bus_wdata[7:0];
                    ETH:       eth_value  <= bus_wdata[7:0];
                    FORCE: begin
                        force_value <= bus_wdata[3:0];
                        cal_value   <= bus_wdata[4];
                    end
                    OVERRIDE:  overrides   <= bus_wdata[6:0];
                    TIMEOUT:   timeout    <= bus_wdata;
                    LMS_CFG:   lms_config <= bus_wdata[7:0];
                    default: begin
                        if (bus_addr >= OFS0 && bus_addr <= OFS4)
                            ofs_value[6*ofs_index +: 6] <= bus_wdata[5:0];
                    end
                endcase
            end
        end
    end

    // Reads
    // ERR_LO latches the upper half, so one count reads as a pair.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            bus_rdata  <= '0;
            error_high <= '0;
        end else if (bus_rd) begin
            case (bus_addr)
                CTRL:      bus_rdata <= {10'd0, prbs_check, prbs_select_31, lms_enable, 1'b0,
                                         mode_long, enable};
                TERM_TRIM: bus_rdata <= {12'd0, term_trim};
                CTLE_CODE: bus_rdata <= {12'd0, ctle_in_use};
                H1:        bus_rdata <= {9'd0, h1_in_use};
                DLEV:      bus_rdata <= {8'd0, dlev_in_use};
                ETH:       bus_rdata <= {8'd0, eth_in_use};
                FORCE:     bus_rdata <= {11'd0, cal_in_use, force_in_use};
                OVERRIDE:  bus_rdata <= {9'd0, overrides};
                STATUS:    bus_rdata <= {1'd0, status};
                ERR_LO: begin
                    bus_rdata  <= error_count[15:0];
                    error_high <= error_count[31:16];
                end
                ERR_HI:    bus_rdata <= error_high;
                TIMEOUT:   bus_rdata <= timeout;
                LMS_CFG:   bus_rdata <= {8'd0, lms_config};
                default: begin
                    if (bus_addr >= OFS0 && bus_addr <= OFS4)
                        bus_rdata <= {10'd0, ofs_in_use[6*ofs_index +: 6]};
                    else
                        bus_rdata <= '0;
                end
            endcase
        end
    end

endmodule

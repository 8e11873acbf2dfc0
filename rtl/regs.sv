`timescale 1ns / 1ps

module regs (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    input  logic        lock,
    input  logic        lock_lost,
    input  logic        gear,
    input  logic [5:0]  band,
    input  logic [9:0]  integ,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        sequencer_active,
    input  logic [18:0] last_count,
    input  logic [18:0] last_step,
    input  logic [18:0] last_low,
    input  logic [18:0] last_high,
    input  logic [18:0] last_neighbour,
    input  logic [5:0]  view_band,
    input  logic [9:0]  view_integ,
    input  logic [9:0]  view_coarse,
    input  logic [5:0]  view_base_band,
    input  logic [9:0]  view_base_integ,
    input  logic [7:0]  view_beta_acq,
    input  logic [7:0]  view_alpha_acq,
    input  logic [7:0]  view_beta_track,
    input  logic [7:0]  view_alpha_track,
    output logic [2:0]  view_index,
    output logic        loop_run,
    output logic        ring_hold,
    output logic        div_rst,
    output logic        force_track,
    output logic [5:0]  band_preset,
    output logic        band_load,
    output logic [9:0]  integ_preset,
    output logic [5:0]  integ_fraction,
    output logic        integ_load,
    output logic [6:0]  prop_mid,
    output logic [7:0]  beta_acq,
    output logic [7:0]  alpha_acq,
    output logic [7:0]  beta_track,
    output logic [7:0]  alpha_track,
    output logic [4:0]  ratio,
    output logic [6:0]  quiet_count,
    output logic        cal_start,
    output logic        cal_stop,
    output logic [15:0] window,
    output logic [15:0] coarse_window,
    output logic [9:0]  coarse,
    output logic [15:0] acquire_limit,
    output logic [11:0] prop_ratio,
    output logic [15:0] beta_acq_target,
    output logic [15:0] alpha_acq_target,
    output logic [15:0] beta_track_target,
    output logic [15:0] alpha_track_target
);

    localparam logic [3:0] CTRL        = 4'd0;
    localparam logic [3:0] BAND        = 4'd1;
    localparam logic [3:0] INTEG       = 4'd2;
    localparam logic [3:0] PROP_MID    = 4'd3;
    localparam logic [3:0] GAIN_ACQ    = 4'd4;
    localparam logic [3:0] GAIN_TRACK  = 4'd5;
    localparam logic [3:0] RATIO       = 4'd6;
    localparam logic [3:0] LOCK_QUIET  = 4'd7;
    localparam logic [3:0] STATUS      = 4'd8;
    localparam logic [3:0] INTEG_READ  = 4'd9;
    localparam logic [3:0] BAND_READ   = 4'd10;
    localparam logic [3:0] CALIBRATION = 4'd11;
    localparam logic [3:0] WINDOW      = 4'd12;
    localparam logic [3:0] PROP_RATIO  = 4'd13;
    localparam logic [3:0] INDEX       = 4'd14;
    localparam logic [3:0] DATA        = 4'd15;

    // words behind INDEX and DATA
    localparam logic [7:0] BETA_ACQ_TARGET    = 8'd0;
    localparam logic [7:0] ALPHA_ACQ_TARGET   = 8'd1;
    localparam logic [7:0] BETA_TRACK_TARGET  = 8'd2;
    localparam logic [7:0] ALPHA_TRACK_TARGET = 8'd3;
    localparam logic [7:0] LAST_COUNT         = 8'd4;
    localparam logic [7:0] LAST_STEP          = 8'd5;
    localparam logic [7:0] COARSE_WINDOW      = 8'd6;
    localparam logic [7:0] COARSE             = 8'd7;
    localparam logic [7:0] ACQUIRE_LIMIT      = 8'd8;
    localparam logic [7:0] LAST_LOW           = 8'd9;
    localparam logic [7:0] LAST_HIGH          = 8'd10;
    localparam logic [7:0] LAST_NEIGHBOUR     = 8'd11;
    localparam logic [7:0] TABLE_FIRST        = 8'd16;
    localparam logic [7:0] TABLE_LAST         = 8'd43;
    localparam logic [7:0] BASE_FIRST         = 8'd48;
    localparam logic [7:0] BASE_LAST          = 8'd54;

    // reset values
    localparam logic [15:0] BETA_ACQ_RESET    = 16'd20;
    localparam logic [15:0] ALPHA_ACQ_RESET   = 16'd300;
    localparam logic [15:0] BETA_TRACK_RESET  = 16'd6;
    localparam logic [15:0] ALPHA_TRACK_RESET = 16'd29;
    localparam logic [15:0] ACQUIRE_RESET     = 16'd391;

    logic [7:0] index;
    logic [4:0] table_offset;
    logic [1:0] table_word;
    logic       base_word;
    assign table_offset = 5'(index - TABLE_FIRST);
    assign base_word    = index >= BASE_FIRST && index <= BASE_LAST;
    assign view_index   = base_word ? 3'(index - BASE_FIRST) : table_offset[4:2];
    assign table_word   = table_offset[1:0];

    // counts read back saturated at 65535
    logic [15:0] count_read;
    logic [15:0] step_read;
    logic [15:0] low_read;
    logic [15:0] high_read;
    logic [15:0] neighbour_read;
    assign count_read     = last_count[18:16] != '0 ? 16'hffff : last_count[15:0];
    assign step_read      = last_step[18:16] != '0 ? 16'hffff : last_step[15:0];
    assign low_read       = last_low[18:16] != '0 ? 16'hffff : last_low[15:0];
    assign high_read      = last_high[18:16] != '0 ? 16'hffff : last_high[15:0];
    assign neighbour_read = last_neighbour[18:16] != '0 ? 16'hffff : last_neighbour[15:0];

    logic [15:0] table_read;
    always_comb begin
        case (table_word)
            2'd0:    table_read = {view_band, view_integ};
            2'd1:    table_read = {view_alpha_acq, view_beta_acq};
            2'd2:    table_read = {view_alpha_track, view_beta_track};
            default: table_read = {6'd0, view_coarse};
        endcase
    end

    logic [15:0] data_read;
    always_comb begin
        case (index)
            BETA_ACQ_TARGET:    data_read = beta_acq_target;
            ALPHA_ACQ_TARGET:   data_read = alpha_acq_target;
            BETA_TRACK_TARGET:  data_read = beta_track_target;
            ALPHA_TRACK_TARGET: data_read = alpha_track_target;
            LAST_COUNT:         data_read = count_read;
            LAST_STEP:          data_read = step_read;
            COARSE_WINDOW:      data_read = coarse_window;
            COARSE:             data_read = {6'd0, coarse};
            ACQUIRE_LIMIT:      data_read = acquire_limit;
            LAST_LOW:           data_read = low_read;
            LAST_HIGH:          data_read = high_read;
            LAST_NEIGHBOUR:     data_read = neighbour_read;
            default:
                if (index >= TABLE_FIRST && index <= TABLE_LAST)
                    data_read = table_read;
                else if (base_word)
                    data_read = {view_base_band, view_base_integ};
                else
                    data_read = '0;
        endcase
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            loop_run           <= 1'b0;
            ring_hold          <= 1'b1;
            div_rst            <= 1'b1;
            force_track        <= 1'b0;
            band_preset        <= 6'd32;
            band_load          <= 1'b0;
            integ_preset       <= 10'd512;
            integ_fraction     <= 6'd0;
            integ_load         <= 1'b0;
            prop_mid           <= 7'd64;
            beta_acq           <= 8'd18;
            alpha_acq          <= 8'd16;
            beta_track         <= 8'd5;
            alpha_track        <= 8'd2;
            ratio              <= 5'd16;
            quiet_count        <= 7'd64;
            cal_start          <= 1'b0;
            cal_stop           <= 1'b0;
            window             <= 16'd1024;
            coarse_window      <= 16'd8192;
            coarse             <= 10'd512;
            acquire_limit      <= ACQUIRE_RESET;
            prop_ratio         <= 12'd22;
            index              <= '0;
            beta_acq_target    <= BETA_ACQ_RESET;
            alpha_acq_target   <= ALPHA_ACQ_RESET;
            beta_track_target  <= BETA_TRACK_RESET;
            alpha_track_target <= ALPHA_TRACK_RESET;
        end else begin
            band_load  <= 1'b0;
            integ_load <= 1'b0;
            cal_start  <= 1'b0;
            cal_stop   <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    CTRL: begin
                        loop_run    <= reg_wdata[0];
                        ring_hold   <= reg_wdata[1];
                        div_rst     <= reg_wdata[2];
                        force_track <= reg_wdata[3];
                    end
                    BAND: begin
                        band_preset <= reg_wdata[5:0];
                        band_load   <= 1'b1;
                    end
                    INTEG: begin
                        integ_preset   <= reg_wdata[9:0];
                        integ_fraction <= reg_wdata[15:10];
                        integ_load   <= 1'b1;
                    end
                    PROP_MID:    prop_mid <= reg_wdata[6:0];
                    GAIN_ACQ:    {alpha_acq, beta_acq} <= reg_wdata;
                    GAIN_TRACK:  {alpha_track, beta_track} <= reg_wdata;
                    RATIO:       ratio <= reg_wdata[4:0];
                    LOCK_QUIET:  quiet_count <= reg_wdata[6:0];
                    CALIBRATION: begin
                        cal_start <= reg_wdata[0];
                        cal_stop  <= reg_wdata[1];
                    end
                    WINDOW:      window <= reg_wdata;
                    PROP_RATIO:  prop_ratio <= reg_wdata[11:0];
                    INDEX:       index <= reg_wdata[7:0];
                    DATA:
                        case (index)
                            BETA_ACQ_TARGET:    beta_acq_target    <= reg_wdata;
                            ALPHA_ACQ_TARGET:   alpha_acq_target   <= reg_wdata;
                            BETA_TRACK_TARGET:  beta_track_target  <= reg_wdata;
                            ALPHA_TRACK_TARGET: alpha_track_target <= reg_wdata;
                            COARSE_WINDOW:      coarse_window      <= reg_wdata;
                            COARSE:             coarse             <= reg_wdata[9:0];
                            ACQUIRE_LIMIT:      acquire_limit      <= reg_wdata;
                            default: ;
                        endcase
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        case (reg_addr)
            CTRL:        reg_rdata = {12'd0, force_track, div_rst, ring_hold, loop_run};
            BAND:        reg_rdata = {10'd0, band_preset};
            INTEG:       reg_rdata = {integ_fraction, integ_preset};
            PROP_MID:    reg_rdata = {9'd0, prop_mid};
            GAIN_ACQ:    reg_rdata = {alpha_acq, beta_acq};
            GAIN_TRACK:  reg_rdata = {alpha_track, beta_track};
            RATIO:       reg_rdata = {11'd0, ratio};
            LOCK_QUIET:  reg_rdata = {9'd0, quiet_count};
            STATUS:      reg_rdata = {10'd0, sequencer_active, cal_fail, cal_done, gear, lock_lost, lock};
            INTEG_READ:  reg_rdata = {6'd0, integ};
            BAND_READ:   reg_rdata = {10'd0, band};
            CALIBRATION: reg_rdata = {15'd0, sequencer_active};
            WINDOW:      reg_rdata = window;
            PROP_RATIO:  reg_rdata = {4'd0, prop_ratio};
            INDEX:       reg_rdata = {8'd0, index};
            default:     reg_rdata = data_read;
        endcase
    end

endmodule

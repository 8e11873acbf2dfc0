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
    output logic        loop_run,
    output logic        ring_hold,
    output logic        div_rst,
    output logic        force_track,
    output logic [5:0]  band_preset,
    output logic        band_load,
    output logic [9:0]  integ_preset,
    output logic        integ_load,
    output logic [6:0]  prop_mid,
    output logic [7:0]  beta_acq,
    output logic [7:0]  alpha_acq,
    output logic [7:0]  beta_track,
    output logic [7:0]  alpha_track,
    output logic [4:0]  ratio,
    output logic [6:0]  quiet_count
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

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            loop_run     <= 1'b0;
            ring_hold    <= 1'b1;
            div_rst      <= 1'b1;
            force_track  <= 1'b0;
            band_preset  <= 6'd32;
            band_load    <= 1'b0;
            integ_preset <= 10'd512;
            integ_load   <= 1'b0;
            prop_mid     <= 7'd64;
            beta_acq     <= 8'd18;
            alpha_acq    <= 8'd16;
            beta_track   <= 8'd5;
            alpha_track  <= 8'd2;
            ratio        <= 5'd16;
            quiet_count  <= 7'd64;
        end else begin
            band_load  <= 1'b0;
            integ_load <= 1'b0;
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
                        integ_preset <= reg_wdata[9:0];
                        integ_load   <= 1'b1;
                    end
                    PROP_MID:   prop_mid <= reg_wdata[6:0];
                    GAIN_ACQ:   {alpha_acq, beta_acq} <= reg_wdata;
                    GAIN_TRACK: {alpha_track, beta_track} <= reg_wdata;
                    RATIO:      ratio <= reg_wdata[4:0];
                    LOCK_QUIET: quiet_count <= reg_wdata[6:0];
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        case (reg_addr)
            CTRL:       reg_rdata = {12'd0, force_track, div_rst, ring_hold, loop_run};
            BAND:       reg_rdata = {10'd0, band_preset};
            INTEG:      reg_rdata = {6'd0, integ_preset};
            PROP_MID:   reg_rdata = {9'd0, prop_mid};
            GAIN_ACQ:   reg_rdata = {alpha_acq, beta_acq};
            GAIN_TRACK: reg_rdata = {alpha_track, beta_track};
            RATIO:      reg_rdata = {11'd0, ratio};
            LOCK_QUIET: reg_rdata = {9'd0, quiet_count};
            STATUS:     reg_rdata = {13'd0, gear, lock_lost, lock};
            INTEG_READ: reg_rdata = {6'd0, integ};
            BAND_READ:  reg_rdata = {10'd0, band};
            default:    reg_rdata = '0;
        endcase
    end

endmodule

`timescale 1ns / 1ps

module loop_filter (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       early,
    input  logic       late,
    input  logic       run,
    input  logic       gear,
    input  logic [5:0] band_preset,
    input  logic       band_load,
    input  logic [9:0] integ_preset,
    input  logic [5:0] integ_fraction,
    input  logic       integ_load,
    input  logic [6:0] prop_mid,
    input  logic [7:0] beta_acq,
    input  logic [7:0] alpha_acq,
    input  logic [7:0] beta_track,
    input  logic [7:0] alpha_track,
    input  logic [9:0] coarse,
    output logic [5:0] band,
    output logic [9:0] integ,
    output logic [6:0] prop,
    output logic [9:0] accumulator_whole,
    output logic       decision_early,
    output logic       decision_late
);

    localparam int FRACTION = 8;
    localparam int ACC_WIDTH = 10 + FRACTION;

    // the detector can take most of the half cycle to resolve near its flip
    // point, so early and late go through the decision flops first and the
    // multi-bit state steps one falling edge later from those flops

    logic [7:0] beta;
    logic [7:0] alpha;
    assign beta  = gear ? beta_track : beta_acq;
    assign alpha = gear ? alpha_track : alpha_acq;

    // registered decision
    logic step_up;
    logic step_down;
    assign step_up   = decision_early & ~decision_late;
    assign step_down = decision_late & ~decision_early;

    // proportional path
    logic [8:0] prop_sum;
    logic [6:0] prop_difference;
    logic [6:0] prop_high;
    logic [6:0] prop_low;
    logic [6:0] prop_next;
    assign prop_sum        = {2'b0, prop_mid} + {1'b0, beta};
    assign prop_difference = prop_mid - beta[6:0];
    assign prop_high       = prop_sum[8:7] != 2'b00 ? 7'd127 : prop_sum[6:0];
    assign prop_low        = (beta > {1'b0, prop_mid}) ? 7'd0 : prop_difference;

    always_comb begin
        prop_next = prop_mid;
        if (step_up)
            prop_next = prop_high;
        else if (step_down)
            prop_next = prop_low;
    end

    // integral path with band step at either end
    logic [ACC_WIDTH-1:0] coarse_step;
    logic [ACC_WIDTH-1:0] accumulator;
    logic [ACC_WIDTH:0]   raised;
    logic [ACC_WIDTH:0]   lowered;
    logic                 over;
    logic                 under;
    logic [ACC_WIDTH-1:0] raised_value;
    logic [ACC_WIDTH-1:0] lowered_value;
    logic [ACC_WIDTH-1:0] accumulator_next;
    logic [5:0]           band_next;

    assign coarse_step = {coarse, {FRACTION{1'b0}}};
    assign raised  = {1'b0, accumulator} + (ACC_WIDTH + 1)'(alpha);
    assign lowered = {1'b0, accumulator} - (ACC_WIDTH + 1)'(alpha);
    assign over    = raised[ACC_WIDTH];
    assign under   = lowered[ACC_WIDTH];
    assign raised_value  = raised[ACC_WIDTH-1:0];
    assign lowered_value = lowered[ACC_WIDTH-1:0];

    always_comb begin
        accumulator_next = accumulator;
        band_next = band;
        if (step_up) begin
            if (!over)
                accumulator_next = raised_value;
            else if (band != 6'd63) begin
                accumulator_next = raised_value - coarse_step;
                band_next = band + 6'd1;
            end else
                accumulator_next = '1;
        end else if (step_down) begin
            if (!under)
                accumulator_next = lowered_value;
            else if (band != 6'd0) begin
                accumulator_next = lowered_value + coarse_step;
                band_next = band - 6'd1;
            end else
                accumulator_next = '0;
        end
    end

    // integral preset with its fraction in 1/64 LSB
    logic [ACC_WIDTH-1:0] preset;
    assign preset = {integ_preset, integ_fraction, 2'b00};

    // first-order delta-sigma on the fraction
    logic [FRACTION-1:0] residue;
    logic [FRACTION:0]   dither_sum;
    logic [9:0]          whole;
    logic [9:0]          integ_next;

    assign dither_sum = {1'b0, residue} + {1'b0, accumulator_next[FRACTION-1:0]};
    assign whole      = accumulator_next[ACC_WIDTH-1:FRACTION];
    assign integ_next = (dither_sum[FRACTION] && whole != 10'd1023) ? whole + 10'd1 : whole;

    assign accumulator_whole = accumulator[ACC_WIDTH-1:FRACTION];

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            accumulator    <= '0;
            residue        <= '0;
            band           <= '0;
            integ          <= '0;
            prop           <= '0;
            decision_early <= 1'b0;
            decision_late  <= 1'b0;
        end else if (!run) begin
            accumulator    <= preset;
            residue        <= '0;
            band           <= band_preset;
            integ          <= integ_preset;
            prop           <= prop_mid;
            decision_early <= 1'b0;
            decision_late  <= 1'b0;
        end else begin
            accumulator    <= accumulator_next;
            residue        <= dither_sum[FRACTION-1:0];
            band           <= band_next;
            integ          <= integ_next;
            prop           <= prop_next;
            decision_early <= early;
            decision_late  <= late;
            if (integ_load) begin
                accumulator <= preset;
                residue     <= '0;
                integ       <= integ_preset;
            end
            if (band_load)
                band <= band_preset;
        end
    end

endmodule

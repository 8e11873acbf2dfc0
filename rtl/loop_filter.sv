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
    input  logic       integ_load,
    input  logic [6:0] prop_mid,
    input  logic [7:0] beta_acq,
    input  logic [7:0] alpha_acq,
    input  logic [7:0] beta_track,
    input  logic [7:0] alpha_track,
    output logic [5:0] band,
    output logic [9:0] integ,
    output logic [6:0] prop,
    output logic       decision_early,
    output logic       decision_late
);

    localparam int FRACTION = 8;
    localparam int ACC_WIDTH = 10 + FRACTION;
    localparam logic [ACC_WIDTH-1:0] COARSE_STEP = ACC_WIDTH'(512) << FRACTION;

    // The detector's latch settles 25 to 45 ps after the rising edge, inside the
    // capture window of flops on that edge. Every register here runs on the
    // falling edge, so the decision is captured half a cycle after it is made.

    logic [7:0] beta;
    logic [7:0] alpha;
    assign beta  = gear ? beta_track : beta_acq;
    assign alpha = gear ? alpha_track : alpha_acq;

    // captured decision
    logic step_up;
    logic step_down;
    assign step_up   = early & ~late;
    assign step_down = late & ~early;

    // proportional path
    logic [7:0] prop_sum;
    logic [6:0] prop_difference;
    logic [6:0] prop_high;
    logic [6:0] prop_low;
    logic [6:0] prop_next;
    assign prop_sum        = {1'b0, prop_mid} + beta;
    assign prop_difference = prop_mid - beta[6:0];
    assign prop_high       = prop_sum[7] ? 7'd127 : prop_sum[6:0];
    assign prop_low        = (beta > {1'b0, prop_mid}) ? 7'd0 : prop_difference;

    always_comb begin
        prop_next = prop_mid;
        if (step_up)
            prop_next = prop_high;
        else if (step_down)
            prop_next = prop_low;
    end

    // integral path with band step at either end
    logic [ACC_WIDTH-1:0] accumulator;
    logic [ACC_WIDTH:0]   raised;
    logic [ACC_WIDTH:0]   lowered;
    logic                 over;
    logic                 under;
    logic [ACC_WIDTH-1:0] raised_value;
    logic [ACC_WIDTH-1:0] lowered_value;
    logic [ACC_WIDTH-1:0] accumulator_next;
    logic [5:0]           band_next;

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
                accumulator_next = raised_value - COARSE_STEP;
                band_next = band + 6'd1;
            end else
                accumulator_next = '1;
        end else if (step_down) begin
            if (!under)
                accumulator_next = lowered_value;
            else if (band != 6'd0) begin
                accumulator_next = lowered_value + COARSE_STEP;
                band_next = band - 6'd1;
            end else
                accumulator_next = '0;
        end
    end

    // first-order delta-sigma on the fraction
    logic [FRACTION-1:0] residue;
    logic [FRACTION:0]   dither_sum;
    logic [9:0]          whole;
    logic [9:0]          integ_next;

    assign dither_sum = {1'b0, residue} + {1'b0, accumulator_next[FRACTION-1:0]};
    assign whole      = accumulator_next[ACC_WIDTH-1:FRACTION];
    assign integ_next = (dither_sum[FRACTION] && whole != 10'd1023) ? whole + 10'd1 : whole;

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
            accumulator    <= {integ_preset, {FRACTION{1'b0}}};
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
                accumulator <= {integ_preset, {FRACTION{1'b0}}};
                residue     <= '0;
                integ       <= integ_preset;
            end
            if (band_load)
                band <= band_preset;
        end
    end

endmodule

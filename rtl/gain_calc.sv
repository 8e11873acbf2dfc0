`timescale 1ns / 1ps

module gain_calc (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        finish,
    input  logic [18:0] chosen_count,
    input  logic [18:0] search_step,
    input  logic [15:0] window,
    input  logic [18:0] count_low,
    input  logic [18:0] count_high,
    input  logic [18:0] count_neighbour,
    input  logic        below,
    input  logic [15:0] beta_acq_target,
    input  logic [15:0] alpha_acq_target,
    input  logic [15:0] beta_track_target,
    input  logic [15:0] alpha_track_target,
    input  logic [11:0] prop_ratio,
    output logic        failed,
    output logic        done,
    output logic [9:0]  coarse,
    output logic [7:0]  beta_acq,
    output logic [7:0]  alpha_acq,
    output logic [7:0]  beta_track,
    output logic [7:0]  alpha_track,
    output logic [9:0]  integ_start
);

    // every quotient n / d is rounded as floor((2n + d) / 2d), with enough
    // quotient bits that an overflow saturates above the clamp
    localparam int WIDTH = 64;
    localparam logic [9:0] COARSE_LOW = 10'd256;
    localparam logic [9:0] INTEG_MID  = 10'd512;

    typedef enum logic [1:0] {
        IDLE,
        DIVIDE,
        STORE,
        WAIT
    } state_t;

    // the gains need only the span, the band step needs the third count
    typedef enum logic [2:0] {
        BETA_ACQ,
        ALPHA_ACQ,
        BETA_TRACK,
        ALPHA_TRACK,
        COARSE,
        OFFSET
    } item_t;

    state_t           state;
    item_t            item;
    logic [3:0]       bit_index;
    logic [WIDTH-1:0] remainder;
    logic [WIDTH-1:0] trial;
    logic [10:0]      quotient;
    logic             finished;

    // counts as signed differences
    logic signed [20:0] span;
    logic signed [20:0] step;
    logic [19:0]        span_magnitude;
    logic [19:0]        step_magnitude;
    logic [19:0]        count_sum;
    logic signed [20:0] offset;
    logic               fast;
    logic [19:0]        offset_magnitude;

    assign span             = 21'(count_low) - 21'(count_high);
    assign step             = below ? 21'(count_neighbour) - 21'(count_low)
                                    : 21'(count_low) - 21'(count_neighbour);
    assign span_magnitude   = 20'(span);
    assign step_magnitude   = 20'(step);
    assign count_sum        = 20'(count_low) + 20'(count_high);
    assign offset           = 21'(chosen_count) - 21'(window);
    assign fast             = !offset[20];
    assign offset_magnitude = fast ? 20'(offset) : 20'(-offset);

    assign failed = span <= 0 || step <= 0 || count_neighbour == '0 || count_high == '0;

    // clamps
    logic [9:0] coarse_clamped;
    logic [7:0] beta_clamped;
    logic [7:0] alpha_clamped;
    logic [9:0] integ_clamped;

    always_comb begin
        if (quotient > 11'd1023)
            coarse_clamped = 10'd1023;
        else if (quotient < 11'(COARSE_LOW))
            coarse_clamped = COARSE_LOW;
        else
            coarse_clamped = 10'(quotient);

        // a zero gain would open its path, so the smallest code is one
        beta_clamped  = quotient > 11'd63 ? 8'd63 : quotient == 11'd0 ? 8'd1 : 8'(quotient);
        alpha_clamped = quotient > 11'd255 ? 8'd255 : quotient == 11'd0 ? 8'd1 : 8'(quotient);

        if (fast)
            integ_clamped = quotient > 11'd511 ? 10'd1023 : INTEG_MID + 10'(quotient);
        else
            integ_clamped = quotient > 11'd511 ? 10'd1 : INTEG_MID - 10'(quotient);
    end

    // operands of the item loaded next
    item_t            load_item;
    logic [15:0]      target;
    logic [WIDTH-1:0] numerator;
    logic [WIDTH-1:0] denominator;
    logic [3:0]       quotient_bits;

    always_comb begin
        if (start)
            load_item = BETA_ACQ;
        else
            case (item)
                BETA_ACQ:    load_item = ALPHA_ACQ;
                ALPHA_ACQ:   load_item = BETA_TRACK;
                BETA_TRACK:  load_item = ALPHA_TRACK;
                ALPHA_TRACK: load_item = COARSE;
                default:     load_item = OFFSET;
            endcase
    end

    always_comb begin
        case (load_item)
            BETA_ACQ:   target = beta_acq_target;
            ALPHA_ACQ:  target = alpha_acq_target;
            BETA_TRACK: target = beta_track_target;
            default:    target = alpha_track_target;
        endcase
    end

    always_comb begin
        case (load_item)
            // the period, not the frequency, is linear in capacitance, so
            // the band step and the integral span are compared as reciprocals
            COARSE: begin
                numerator     = WIDTH'(step_magnitude) * WIDTH'(count_high) * WIDTH'(1023);
                denominator   = WIDTH'(span_magnitude) * WIDTH'(count_neighbour);
                quotient_bits = 4'd11;
            end
            BETA_ACQ, BETA_TRACK: begin
                numerator     = (WIDTH'(target) * WIDTH'(count_sum) * WIDTH'(1023)) << 7;
                denominator   = WIDTH'(span_magnitude) * WIDTH'(prop_ratio) * WIDTH'(1000000);
                quotient_bits = 4'd7;
            end
            ALPHA_ACQ, ALPHA_TRACK: begin
                numerator     = (WIDTH'(target) * WIDTH'(count_sum) * WIDTH'(1023)) << 1;
                denominator   = WIDTH'(span_magnitude) * WIDTH'(1000000);
                quotient_bits = 4'd9;
            end
            // the integral start is loaded at the edge that stores the band
            // step, so it takes the step just measured, not the stored one
            default: begin
                numerator     = WIDTH'(coarse_clamped) * WIDTH'(offset_magnitude);
                denominator   = WIDTH'(search_step);
                quotient_bits = 4'd10;
            end
        endcase
    end

    logic [WIDTH-1:0] remainder_load;
    logic [WIDTH-1:0] trial_load;
    assign remainder_load = (numerator << 1) + denominator;
    assign trial_load     = (denominator << 1) << (quotient_bits - 4'd1);

    logic [WIDTH:0] difference;
    assign difference = {1'b0, remainder} - {1'b0, trial};

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            item        <= BETA_ACQ;
            finished    <= 1'b0;
            bit_index   <= '0;
            remainder   <= '0;
            trial       <= '0;
            quotient    <= '0;
            done        <= 1'b0;
            coarse      <= 10'd512;
            beta_acq    <= '0;
            alpha_acq   <= '0;
            beta_track  <= '0;
            alpha_track <= '0;
            integ_start <= INTEG_MID;
        end else begin
            done <= 1'b0;

            if (start)
                finished <= 1'b0;
            else if (finish)
                finished <= 1'b1;

            // a new span restarts the items, also after a cancelled search
            if (start) begin
                item      <= load_item;
                remainder <= remainder_load;
                trial     <= trial_load;
                quotient  <= '0;
                bit_index <= quotient_bits - 4'd1;
                state     <= DIVIDE;
            end else case (state)
                IDLE: ;

                DIVIDE: begin
                    if (!difference[WIDTH]) begin
                        remainder           <= difference[WIDTH-1:0];
                        quotient[bit_index] <= 1'b1;
                    end
                    trial     <= trial >> 1;
                    bit_index <= bit_index - 4'd1;
                    if (bit_index == 4'd0)
                        state <= STORE;
                end

                // the next item loads at the edge that stores this one
                STORE: begin
                    case (item)
                        BETA_ACQ:    beta_acq    <= beta_clamped;
                        ALPHA_ACQ:   alpha_acq   <= alpha_clamped;
                        BETA_TRACK:  beta_track  <= beta_clamped;
                        ALPHA_TRACK: alpha_track <= alpha_clamped;
                        COARSE:      coarse      <= coarse_clamped;
                        default:     integ_start <= integ_clamped;
                    endcase

                    if (item == OFFSET) begin
                        state <= IDLE;
                        done  <= 1'b1;
                    end else if (item == ALPHA_TRACK && !(finished || finish)) begin
                        state <= WAIT;
                    end else begin
                        item      <= load_item;
                        remainder <= remainder_load;
                        trial     <= trial_load;
                        quotient  <= '0;
                        bit_index <= quotient_bits - 4'd1;
                        state     <= DIVIDE;
                    end
                end

                // hold until the third count is in
                WAIT:
                    if (finished || finish) begin
                        item      <= load_item;
                        remainder <= remainder_load;
                        trial     <= trial_load;
                        quotient  <= '0;
                        bit_index <= quotient_bits - 4'd1;
                        state     <= DIVIDE;
                    end

                default: state <= IDLE;
            endcase
        end
    end

endmodule

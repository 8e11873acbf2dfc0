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
    localparam logic [9:0] COARSE_LOW = 10'd256;
    localparam logic [9:0] INTEG_MID  = 10'd512;

    // the beta gains are the widest item, 2n + d < 2^55 and d << 7 < 2^59
    localparam int REMAINDER_WIDTH = 55;
    localparam int TRIAL_WIDTH     = 59;

    // each item forms its denominator, then its numerator, then loads the division
    typedef enum logic [2:0] {
        IDLE,
        DENOMINATOR,
        NUMERATOR,
        LOAD,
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

    state_t                     state;
    item_t                      item;
    logic [3:0]                 bit_index;
    logic [REMAINDER_WIDTH-1:0] remainder;
    logic [TRIAL_WIDTH-1:0]     trial;
    logic [39:0]                numerator_product;
    logic [1:0]                 digit_index;
    logic [10:0]                quotient;
    logic                       finished;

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

    item_t load_item;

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

    logic [15:0] target;

    always_comb begin
        case (item)
            BETA_ACQ:   target = beta_acq_target;
            ALPHA_ACQ:  target = alpha_acq_target;
            BETA_TRACK: target = beta_track_target;
            default:    target = alpha_track_target;
        endcase
    end

    // One multiplier forms the denominator's product, then the numerator's,
    // five multiplier bits a cycle from the top. With a full 20 x 20 array,
    // Yosys's generic ABC pass had not ended after 150 s in a synthesis of
    // this module alone, and with the 20 x 5 array it takes 2 s.
    logic [19:0] multiplicand;
    logic [19:0] multiplier;

    always_comb begin
        if (state == DENOMINATOR)
            case (item)
                // the period, not the frequency, is linear in capacitance, so
                // the band step and the integral span are compared as reciprocals
                COARSE: begin
                    multiplicand = span_magnitude;
                    multiplier   = 20'(count_neighbour);
                end
                BETA_ACQ, BETA_TRACK: begin
                    multiplicand = span_magnitude;
                    multiplier   = 20'(prop_ratio);
                end
                ALPHA_ACQ, ALPHA_TRACK: begin
                    multiplicand = span_magnitude;
                    multiplier   = 20'd1000000;
                end
                default: begin
                    multiplicand = 20'(search_step);
                    multiplier   = 20'd1;
                end
            endcase
        else
            case (item)
                COARSE: begin
                    multiplicand = step_magnitude;
                    multiplier   = 20'(count_high);
                end
                // the band step was stored just before, so the register holds
                // the clamped value this item takes
                OFFSET: begin
                    multiplicand = offset_magnitude;
                    multiplier   = 20'(coarse);
                end
                default: begin
                    multiplicand = count_sum;
                    multiplier   = 20'(target);
                end
            endcase
    end

    logic [4:0]  digit;
    logic [24:0] partial;

    assign digit   = digit_index == 2'd3 ? multiplier[19:15]
                   : digit_index == 2'd2 ? multiplier[14:10]
                   : digit_index == 2'd1 ? multiplier[9:5] : multiplier[4:0];
    assign partial = multiplicand * digit;

    // the beta denominator takes 1000000 = 2^20 - 2^16 + 2^14 + 2^9 + 2^6 after the product
    logic [51:0] denominator;
    logic [51:0] denominator_product;
    logic [3:0]  quotient_bits;
    logic [52:0] numerator;
    logic [49:0] numerator_1023;

    assign denominator_product = 52'(remainder);
    assign numerator_1023      = (50'(numerator_product) << 10) - 50'(numerator_product);

    always_comb begin
        case (item)
            COARSE: begin
                denominator   = denominator_product;
                numerator     = 53'(numerator_1023);
                quotient_bits = 4'd11;
            end
            BETA_ACQ, BETA_TRACK: begin
                denominator   = (denominator_product << 20) - (denominator_product << 16)
                              + (denominator_product << 14) + (denominator_product << 9)
                              + (denominator_product << 6);
                numerator     = 53'(numerator_1023) << 7;
                quotient_bits = 4'd7;
            end
            ALPHA_ACQ, ALPHA_TRACK: begin
                denominator   = denominator_product;
                numerator     = 53'(numerator_1023) << 1;
                quotient_bits = 4'd9;
            end
            default: begin
                denominator   = denominator_product;
                numerator     = 53'(numerator_product);
                quotient_bits = 4'd10;
            end
        endcase
    end

    logic [TRIAL_WIDTH:0] difference;
    assign difference = {1'b0, TRIAL_WIDTH'(remainder)} - {1'b0, trial};

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state             <= IDLE;
            item              <= BETA_ACQ;
            finished          <= 1'b0;
            bit_index         <= '0;
            remainder         <= '0;
            trial             <= '0;
            numerator_product <= '0;
            digit_index       <= '0;
            quotient          <= '0;
            done              <= 1'b0;
            coarse            <= 10'd512;
            beta_acq          <= '0;
            alpha_acq         <= '0;
            beta_track        <= '0;
            alpha_track       <= '0;
            integ_start       <= INTEG_MID;
        end else begin
            done <= 1'b0;

            if (start)
                finished <= 1'b0;
            else if (finish)
                finished <= 1'b1;

            // a new span restarts the items, also after a cancelled search
            if (start) begin
                item        <= load_item;
                remainder   <= '0;
                digit_index <= 2'd3;
                state       <= DENOMINATOR;
            end else case (state)
                IDLE: ;

                // the remainder holds the denominator until the division loads
                DENOMINATOR: begin
                    remainder   <= REMAINDER_WIDTH'({remainder[34:0], 5'd0} + 40'(partial));
                    digit_index <= digit_index - 2'd1;
                    if (digit_index == 2'd0) begin
                        numerator_product <= '0;
                        state             <= NUMERATOR;
                    end
                end

                NUMERATOR: begin
                    numerator_product <= {numerator_product[34:0], 5'd0} + 40'(partial);
                    digit_index       <= digit_index - 2'd1;
                    if (digit_index == 2'd0) begin
                        remainder <= REMAINDER_WIDTH'(denominator);
                        trial     <= TRIAL_WIDTH'(denominator) << quotient_bits;
                        state     <= LOAD;
                    end
                end

                LOAD: begin
                    remainder <= remainder + (REMAINDER_WIDTH'(numerator) << 1);
                    quotient  <= '0;
                    bit_index <= quotient_bits - 4'd1;
                    state     <= DIVIDE;
                end

                DIVIDE: begin
                    if (!difference[TRIAL_WIDTH]) begin
                        remainder           <= REMAINDER_WIDTH'(difference);
                        quotient[bit_index] <= 1'b1;
                    end
                    trial     <= trial >> 1;
                    bit_index <= bit_index - 4'd1;
                    if (bit_index == 4'd0)
                        state <= STORE;
                end

                // the next item starts at the edge that stores this one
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
                        item        <= load_item;
                        remainder   <= '0;
                        digit_index <= 2'd3;
                        state       <= DENOMINATOR;
                    end
                end

                // hold until the third count is in
                WAIT:
                    if (finished || finish) begin
                        item        <= load_item;
                        remainder   <= '0;
                        digit_index <= 2'd3;
                        state       <= DENOMINATOR;
                    end

                default: state <= IDLE;
            endcase
        end
    end

endmodule

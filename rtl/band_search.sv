`timescale 1ns / 1ps

module band_search (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cancel,
    input  logic [2:0]  fb_edges,
    input  logic [15:0] window,
    input  logic [15:0] coarse_window,
    output logic [5:0]  band,
    output logic [9:0]  integ,
    output logic        span_ready,
    output logic        done,
    output logic        failed,
    output logic [5:0]  chosen_band,
    output logic [18:0] chosen_count,
    output logic [18:0] search_step,
    output logic [18:0] count_low,
    output logic [18:0] count_high,
    output logic [18:0] count_neighbour,
    output logic        below
);

    localparam int SETTLE_CYCLES = 8;
    localparam logic [9:0] INTEG_MID = 10'd512;
    localparam logic [9:0] INTEG_TOP = 10'd1023;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        COUNT,
        DECIDE
    } state_t;

    // searching steps the band, the last three count the band step
    typedef enum logic [2:0] {
        SEARCHING,
        PROBING,
        LOW,
        HIGH,
        NEIGHBOUR
    } phase_t;

    state_t      state;
    phase_t      phase;
    logic [15:0] timer;
    logic [18:0] count;
    logic [18:0] previous_count;
    logic [15:0] length;

    assign length = (phase == SEARCHING || phase == PROBING) ? window : coarse_window;

    logic [18:0] target;
    logic        reached;
    assign target  = {3'd0, window};
    assign reached = count >= target;

    // distances in counts, signed
    logic signed [20:0] over_target;
    logic signed [20:0] under_previous;
    logic signed [20:0] step_here;
    logic signed [20:0] short_target;
    logic signed [20:0] over_previous;

    assign over_target    = 21'(count) - 21'(target);
    assign under_previous = 21'(target) - 21'(previous_count);
    assign step_here      = 21'(count) - 21'(previous_count);
    assign short_target   = 21'(target) - 21'(count);
    assign over_previous  = 21'(previous_count) - 21'(target);

    // a step that is not positive only occurs on a failure and reads as zero
    logic [18:0] step_kept;
    assign step_kept = step_here > 0 ? 19'(step_here) : '0;

    // middle-half rule, ties keep the band that reached the target
    logic        keep_this;
    logic [5:0]  choice;
    assign keep_this = over_target <= under_previous;
    assign choice    = keep_this ? band : band + 6'd1;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            phase           <= SEARCHING;
            timer           <= '0;
            count           <= '0;
            previous_count  <= '0;
            band            <= 6'd63;
            integ           <= INTEG_MID;
            span_ready      <= 1'b0;
            done            <= 1'b0;
            failed          <= 1'b0;
            chosen_band     <= 6'd63;
            chosen_count    <= '0;
            search_step     <= '0;
            count_low       <= '0;
            count_high      <= '0;
            count_neighbour <= '0;
            below           <= 1'b0;
        end else begin
            done       <= 1'b0;
            span_ready <= 1'b0;

            if (cancel) begin
                state <= IDLE;
                phase <= SEARCHING;
                band  <= 6'd63;
                integ <= INTEG_MID;
            end else if (start) begin
                state  <= SETTLE;
                phase  <= SEARCHING;
                timer  <= '0;
                band   <= 6'd63;
                integ  <= INTEG_MID;
                failed <= 1'b0;
            end else begin
                case (state)
                    IDLE: ;

                    SETTLE: begin
                        timer <= timer + 16'd1;
                        if (timer == 16'(SETTLE_CYCLES - 1)) begin
                            state <= COUNT;
                            timer <= '0;
                            count <= '0;
                        end
                    end

                    COUNT: begin
                        count <= count + 19'(fb_edges);
                        timer <= timer + 16'd1;
                        if (timer == length - 16'd1)
                            state <= DECIDE;
                    end

                    DECIDE: begin
                        state <= SETTLE;
                        timer <= '0;

                        case (phase)
                            SEARCHING:
                                if (reached && band == 6'd63) begin
                                    // band 62 is counted only for the step
                                    previous_count <= count;
                                    phase          <= PROBING;
                                    band           <= 6'd62;
                                end else if (reached) begin
                                    search_step  <= step_kept;
                                    chosen_band  <= choice;
                                    chosen_count <= keep_this ? count : previous_count;
                                    // band 63 has no band above it, so its step is
                                    // measured against band 62 however it was chosen
                                    below        <= choice == 6'd63;
                                    band         <= choice;
                                    integ        <= '0;
                                    phase        <= LOW;
                                end else if (band == 6'd0) begin
                                    search_step  <= step_kept;
                                    chosen_band  <= 6'd0;
                                    chosen_count <= count;
                                    below        <= 1'b0;
                                    if (step_here <= 0 || (short_target <<< 1) > step_here) begin
                                        state  <= IDLE;
                                        done   <= 1'b1;
                                        failed <= 1'b1;
                                        band   <= 6'd63;
                                    end else begin
                                        integ <= '0;
                                        phase <= LOW;
                                    end
                                end else begin
                                    previous_count <= count;
                                    band           <= band - 6'd1;
                                end

                            PROBING: begin
                                search_step  <= step_kept;
                                chosen_band  <= 6'd63;
                                chosen_count <= previous_count;
                                below        <= 1'b1;
                                band         <= 6'd63;
                                integ        <= '0;
                                phase        <= LOW;
                                if (step_here <= 0 || (over_previous <<< 1) > step_here) begin
                                    state  <= IDLE;
                                    done   <= 1'b1;
                                    failed <= 1'b1;
                                    integ  <= INTEG_MID;
                                    phase  <= SEARCHING;
                                end
                            end

                            LOW: begin
                                count_low <= count;
                                integ     <= INTEG_TOP;
                                phase     <= HIGH;
                            end

                            HIGH: begin
                                count_high <= count;
                                span_ready <= 1'b1;
                                band       <= below ? band - 6'd1 : band + 6'd1;
                                integ      <= '0;
                                phase      <= NEIGHBOUR;
                            end

                            default: begin
                                count_neighbour <= count;
                                state           <= IDLE;
                                done            <= 1'b1;
                                phase           <= SEARCHING;
                                band            <= 6'd63;
                                integ           <= INTEG_MID;
                            end
                        endcase
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule

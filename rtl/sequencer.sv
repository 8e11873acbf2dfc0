`timescale 1ns / 1ps

module sequencer (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        cal_start,
    input  logic        cal_stop,
    input  logic [4:0]  ratio_request,
    input  logic        lock,
    input  logic        lock_lost,
    input  logic [15:0] beta_acq_target,
    input  logic [15:0] alpha_acq_target,
    input  logic [15:0] beta_track_target,
    input  logic [15:0] alpha_track_target,
    input  logic [11:0] prop_ratio,
    input  logic [15:0] window,
    input  logic [15:0] acquire_limit,
    output logic        search_start,
    output logic        search_cancel,
    input  logic [5:0]  search_band,
    input  logic [9:0]  search_integ,
    input  logic        search_span_ready,
    input  logic        search_done,
    input  logic        search_failed,
    input  logic [5:0]  chosen_band,
    input  logic [18:0] chosen_count,
    input  logic [18:0] search_step,
    input  logic [18:0] count_low,
    input  logic [18:0] count_high,
    input  logic [18:0] count_neighbour,
    input  logic        below,
    output logic        table_clear,
    output logic        write_entry,
    output logic        write_gains,
    output logic        refresh,
    output logic [2:0]  run_index,
    input  logic        table_busy,
    output logic [2:0]  read_index,
    input  logic [5:0]  read_band,
    input  logic [9:0]  read_integ,
    input  logic [9:0]  read_coarse,
    input  logic [7:0]  read_beta_acq,
    input  logic [7:0]  read_alpha_acq,
    input  logic [7:0]  read_beta_track,
    input  logic [7:0]  read_alpha_track,
    output logic        active,
    output logic        run,
    output logic        ring_hold,
    output logic        div_rst,
    output logic [4:0]  ratio,
    output logic [5:0]  band_preset,
    output logic [9:0]  integ_preset,
    output logic [9:0]  coarse,
    output logic [7:0]  beta_acq,
    output logic [7:0]  alpha_acq,
    output logic [7:0]  beta_track,
    output logic [7:0]  alpha_track,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        lock_lost_held
);

    localparam logic [4:0] RATIO_FIRST  = 5'd12;
    localparam logic [4:0] RATIO_LAST   = 5'd18;
    localparam logic [9:0] INTEG_MID    = 10'd512;
    localparam logic [9:0] COARSE_RESET = 10'd512;

    // restart steps by timer value, the timer is 0 after the entry edge
    localparam logic [5:0] DIVIDER_RELEASE = 6'd3;
    localparam logic [5:0] RING_RELEASE    = 6'd4;
    localparam logic [5:0] LOOP_START      = 6'd6;

    // the restart for the acquisition follows the last count by a fixed
    // 59 cycles, whatever the divider needs, so that a search costs a known time
    localparam logic [5:0] GAIN_CYCLES = 6'd57;

    typedef enum logic [3:0] {
        IDLE,
        RESTART,
        SEARCH,
        GAINS,
        ACQUIRE,
        STORE,
        ADVANCE,
        LOCKED,
        FAIL
    } state_t;

    state_t      state;
    logic [5:0]  timer;
    logic [7:0]  tick;
    logic [25:0] waited;
    logic        calibrating;
    logic        search_pending;
    logic        store_pending;
    logic [5:0]  band_start;
    logic [9:0]  integ_start;

    // gains and band step from the counts
    logic       gain_done;
    logic       gain_ready;
    logic       coarse_failed;
    logic [9:0] computed_coarse;
    logic [7:0] computed_beta_acq;
    logic [7:0] computed_alpha_acq;
    logic [7:0] computed_beta_track;
    logic [7:0] computed_alpha_track;
    logic [9:0] computed_integ;

    gain_calc gains (
        .clk_ref            (clk_ref),
        .rst_n              (rst_n),
        .start              (search_span_ready),
        .finish             (search_done),
        .chosen_count       (chosen_count),
        .search_step        (search_step),
        .window             (window),
        .count_low          (count_low),
        .count_high         (count_high),
        .count_neighbour    (count_neighbour),
        .below              (below),
        .beta_acq_target    (beta_acq_target),
        .alpha_acq_target   (alpha_acq_target),
        .beta_track_target  (beta_track_target),
        .alpha_track_target (alpha_track_target),
        .prop_ratio         (prop_ratio),
        .failed             (coarse_failed),
        .done               (gain_done),
        .coarse             (computed_coarse),
        .beta_acq           (computed_beta_acq),
        .alpha_acq          (computed_alpha_acq),
        .beta_track         (computed_beta_track),
        .alpha_track        (computed_alpha_track),
        .integ_start        (computed_integ)
    );

    // ratio requests outside 12..18 are ignored
    logic       request_valid;
    logic [4:0] target_ratio;
    logic       ratio_change;

    assign request_valid = ratio_request >= RATIO_FIRST && ratio_request <= RATIO_LAST;
    assign target_ratio  = request_valid ? ratio_request : ratio;
    assign ratio_change  = active && !calibrating && request_valid && ratio_request != ratio && !table_busy;
    assign read_index    = 3'(target_ratio - RATIO_FIRST);
    assign run_index     = 3'(ratio - RATIO_FIRST);

    // acquisition limit in units of 1024 cycles, 0 waits without limit
    logic timed_out;
    assign timed_out = acquire_limit != '0 && waited[25:10] == acquire_limit;

    // table writes
    assign write_entry = state == STORE && calibrating;
    assign write_gains = state == STORE && !calibrating;
    assign refresh     = (state == STORE && !calibrating) || (state == LOCKED && lock && tick == 8'd255);

    assign band_preset  = state == SEARCH ? search_band : band_start;
    assign integ_preset = state == SEARCH ? search_integ : integ_start;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            timer          <= '0;
            tick           <= '0;
            waited         <= '0;
            calibrating    <= 1'b0;
            search_pending <= 1'b0;
            store_pending  <= 1'b0;
            gain_ready     <= 1'b0;
            active         <= 1'b0;
            run            <= 1'b0;
            ring_hold      <= 1'b1;
            div_rst        <= 1'b1;
            ratio          <= 5'd16;
            band_start     <= 6'd63;
            integ_start    <= INTEG_MID;
            coarse         <= COARSE_RESET;
            beta_acq       <= '0;
            alpha_acq      <= '0;
            beta_track     <= '0;
            alpha_track    <= '0;
            cal_done       <= 1'b0;
            cal_fail       <= 1'b0;
            lock_lost_held <= 1'b0;
            search_start   <= 1'b0;
            search_cancel  <= 1'b0;
            table_clear    <= 1'b0;
        end else begin
            search_start  <= 1'b0;
            search_cancel <= 1'b0;
            table_clear   <= 1'b0;

            if (lock)
                lock_lost_held <= 1'b0;
            else if (lock_lost)
                lock_lost_held <= 1'b1;

            if (gain_done)
                gain_ready <= 1'b1;

            if (cal_start) begin
                active         <= 1'b1;
                calibrating    <= 1'b1;
                store_pending  <= 1'b0;
                cal_done       <= 1'b0;
                cal_fail       <= 1'b0;
                lock_lost_held <= 1'b0;
                table_clear    <= 1'b1;
                search_cancel  <= 1'b1;
                ratio          <= RATIO_FIRST;
                band_start     <= 6'd63;
                integ_start    <= INTEG_MID;
                coarse         <= COARSE_RESET;
                search_pending <= 1'b1;
                state          <= RESTART;
                timer          <= '0;
                ring_hold      <= 1'b1;
                div_rst        <= 1'b1;
                run            <= 1'b0;
            end else if (cal_stop) begin
                active        <= 1'b0;
                calibrating   <= 1'b0;
                search_cancel <= 1'b1;
                state         <= IDLE;
                run           <= 1'b0;
                ring_hold     <= 1'b1;
                div_rst       <= 1'b1;
            end else if (ratio_change && (state == SEARCH || state == GAINS
                                          || state == ACQUIRE || state == LOCKED)) begin
                // restart from the stored entry of the new ratio
                ratio          <= ratio_request;
                band_start     <= read_band;
                integ_start    <= read_integ;
                coarse         <= read_coarse;
                beta_acq       <= read_beta_acq;
                alpha_acq      <= read_alpha_acq;
                beta_track     <= read_beta_track;
                alpha_track    <= read_alpha_track;
                store_pending  <= 1'b0;
                search_pending <= 1'b0;
                search_cancel  <= 1'b1;
                state          <= RESTART;
                timer          <= '0;
                ring_hold      <= 1'b1;
                div_rst        <= 1'b1;
                run            <= 1'b0;
            end else begin
                case (state)
                    IDLE: ;

                    RESTART: begin
                        timer <= timer + 6'd1;
                        if (timer == DIVIDER_RELEASE)
                            div_rst <= 1'b0;
                        if (timer == RING_RELEASE) begin
                            ring_hold <= 1'b0;
                            if (search_pending) begin
                                state        <= SEARCH;
                                search_start <= 1'b1;
                            end
                        end
                        if (timer == LOOP_START) begin
                            run    <= 1'b1;
                            waited <= '0;
                            state  <= ACQUIRE;
                        end
                    end

                    SEARCH:
                        if (search_done) begin
                            if (search_failed || coarse_failed) begin
                                state       <= FAIL;
                                cal_fail    <= 1'b1;
                                calibrating <= 1'b0;
                                ring_hold   <= 1'b1;
                                div_rst     <= 1'b1;
                            end else begin
                                state      <= GAINS;
                                timer      <= '0;
                                gain_ready <= gain_done;
                            end
                        end

                    GAINS: begin
                        if (timer != GAIN_CYCLES)
                            timer <= timer + 6'd1;
                        if (timer == GAIN_CYCLES && (gain_ready || gain_done)) begin
                            // the filter keeps the entry's band step after a loss of lock
                            if (calibrating)
                                coarse <= computed_coarse;
                            beta_acq       <= computed_beta_acq;
                            alpha_acq      <= computed_alpha_acq;
                            beta_track     <= computed_beta_track;
                            alpha_track    <= computed_alpha_track;
                            band_start     <= chosen_band;
                            integ_start    <= computed_integ;
                            search_pending <= 1'b0;
                            state          <= RESTART;
                            timer          <= '0;
                            ring_hold      <= 1'b1;
                            div_rst        <= 1'b1;
                        end
                    end

                    ACQUIRE:
                        if (lock) begin
                            tick <= '0;
                            if (calibrating || store_pending)
                                state <= STORE;
                            else
                                state <= LOCKED;
                        end else if (timed_out) begin
                            run       <= 1'b0;
                            ring_hold <= 1'b1;
                            div_rst   <= 1'b1;
                            if (calibrating || store_pending) begin
                                // no lock from the searched codes
                                state       <= FAIL;
                                cal_fail    <= 1'b1;
                                calibrating <= 1'b0;
                            end else begin
                                // the stored entry is stale, search at this ratio
                                store_pending  <= 1'b1;
                                search_pending <= 1'b1;
                                band_start     <= 6'd63;
                                integ_start    <= INTEG_MID;
                                state          <= RESTART;
                                timer          <= '0;
                            end
                        end else
                            waited <= waited + 26'd1;

                    STORE:
                        if (calibrating)
                            state <= ADVANCE;
                        else begin
                            store_pending <= 1'b0;
                            state         <= LOCKED;
                        end

                    ADVANCE: begin
                        state     <= RESTART;
                        timer     <= '0;
                        ring_hold <= 1'b1;
                        div_rst   <= 1'b1;
                        run       <= 1'b0;
                        if (ratio == RATIO_LAST) begin
                            // calibration complete, run at the requested ratio
                            cal_done    <= 1'b1;
                            calibrating <= 1'b0;
                            ratio       <= target_ratio;
                            band_start  <= read_band;
                            integ_start <= read_integ;
                            coarse      <= read_coarse;
                            beta_acq    <= read_beta_acq;
                            alpha_acq   <= read_alpha_acq;
                            beta_track  <= read_beta_track;
                            alpha_track <= read_alpha_track;
                        end else begin
                            ratio          <= ratio + 5'd1;
                            band_start     <= 6'd63;
                            integ_start    <= INTEG_MID;
                            search_pending <= 1'b1;
                        end
                    end

                    LOCKED: begin
                        tick <= tick + 8'd1;
                        if (!lock) begin
                            // loss of lock, search again at this ratio
                            store_pending  <= 1'b1;
                            search_pending <= 1'b1;
                            band_start     <= 6'd63;
                            integ_start    <= INTEG_MID;
                            state          <= RESTART;
                            timer          <= '0;
                            ring_hold      <= 1'b1;
                            div_rst        <= 1'b1;
                            run            <= 1'b0;
                        end
                    end

                    FAIL: ;

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule

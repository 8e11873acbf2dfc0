`timescale 1ns / 1ps

module lock_detect (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic run,
    input  logic decision_early,
    input  logic decision_late,
    input  logic fb_clk,
    input  logic [6:0] quiet_count,
    output logic [2:0] fb_edges,
    output logic lock,
    output logic lock_lost
);

    localparam int RUN_LIMIT = 8;

    // feedback edge count, gray coded for the crossing
    logic [7:0] fb_count;
    logic [7:0] fb_gray;

    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            fb_count <= '0;
            fb_gray  <= '0;
        end else begin
            fb_count <= fb_count + 8'd1;
            fb_gray  <= (fb_count + 8'd1) ^ ((fb_count + 8'd1) >> 1);
        end
    end

    // the count is sampled on the falling edge, because a locked loop puts
    // the feedback edge on the rising edge and every count taken there would
    // swing between 0 and 2 with the sign of the phase error
    (* async_reg = "true" *) logic [7:0] gray_meta;
    (* async_reg = "true" *) logic [7:0] gray_sync;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end
    end

    logic [7:0] fb_seen;
    always_comb
        for (int i = 0; i < 8; i++)
            fb_seen[i] = ^(gray_sync >> i);

    // runs of equal decisions
    logic       valid;
    logic       decision;
    logic       last_decision;
    logic [3:0] run_length;
    logic [6:0] quiet;

    logic [3:0] run_next;

    assign valid    = decision_early ^ decision_late;
    assign decision = decision_early;
    assign run_next = (run_length == 0 || decision != last_decision) ? 4'd1 :
                      (run_length == 4'(RUN_LIMIT)) ? run_length : run_length + 4'd1;

    // frequency check: feedback edges minus reference edges since lock
    logic [7:0]        fb_previous;
    logic signed [3:0] slip;
    logic signed [4:0] slip_next;

    assign fb_edges  = 3'(fb_seen - fb_previous);
    assign slip_next = 5'(slip) + 5'(signed'({1'b0, fb_edges})) - 5'sd1;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            last_decision <= 1'b0;
            run_length    <= '0;
            quiet         <= '0;
            lock          <= 1'b0;
            lock_lost     <= 1'b0;
            fb_previous   <= '0;
            slip          <= '0;
        end else begin
            fb_previous <= fb_seen;

            if (!run) begin
                run_length <= '0;
                quiet      <= '0;
                lock       <= 1'b0;
                lock_lost  <= 1'b0;
                slip       <= '0;
            end else begin
                if (valid) begin
                    run_length    <= run_next;
                    last_decision <= decision;
                    if (run_next == 4'(RUN_LIMIT))
                        quiet <= '0;
                    else if (quiet != quiet_count)
                        quiet <= quiet + 7'd1;
                end

                // a ring far off frequency samples an alternating level and
                // makes no run of 8, so every quiet cycle must also see one edge
                if (!lock && fb_edges != 3'd1)
                    quiet <= '0;

                if (!lock) begin
                    slip <= '0;
                    if (quiet == quiet_count) begin
                        lock      <= 1'b1;
                        lock_lost <= 1'b0;
                    end
                end else if (slip_next >= 5'sd2 || slip_next <= -5'sd2) begin
                    lock       <= 1'b0;
                    lock_lost  <= 1'b1;
                    quiet      <= '0;
                    run_length <= '0;
                end else
                    slip <= slip_next[3:0];
            end
        end
    end

endmodule

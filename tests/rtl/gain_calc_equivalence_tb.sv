`timescale 1ns / 1ps

// Drives gain_calc and gain_calc_reference, the arithmetic before it was
// pipelined, with the same operands and compares every result at done. The
// reference module is written by the test from the pinned commit.
module gain_calc_equivalence_tb;

    parameter int CASES = 4000;
    parameter int SEED  = 20250;

    // nine cycles more per item, two items after the third count
    localparam int LATE_CYCLES = 18;
    localparam int ITEM_CYCLES = 9;
    // the sequencer takes the results 57 cycles after the third count
    localparam int DONE_LIMIT = 57;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        finish = 1'b0;
    logic [18:0] chosen_count;
    logic [18:0] search_step;
    logic [15:0] window;
    logic [18:0] count_low;
    logic [18:0] count_high;
    logic [18:0] count_neighbour;
    logic        below;
    logic [15:0] beta_acq_target;
    logic [15:0] alpha_acq_target;
    logic [15:0] beta_track_target;
    logic [15:0] alpha_track_target;
    logic [11:0] prop_ratio;

    logic       failed [2];
    logic       done [2];
    logic [9:0] coarse [2];
    logic [7:0] beta_acq [2];
    logic [7:0] alpha_acq [2];
    logic [7:0] beta_track [2];
    logic [7:0] alpha_track [2];
    logic [9:0] integ_start [2];

    gain_calc_reference reference (
        .clk_ref, .rst_n, .start, .finish, .chosen_count, .search_step, .window, .count_low,
        .count_high, .count_neighbour, .below, .beta_acq_target, .alpha_acq_target,
        .beta_track_target, .alpha_track_target, .prop_ratio,
        .failed (failed[0]), .done (done[0]), .coarse (coarse[0]), .beta_acq (beta_acq[0]),
        .alpha_acq (alpha_acq[0]), .beta_track (beta_track[0]), .alpha_track (alpha_track[0]),
        .integ_start (integ_start[0])
    );

    gain_calc dut (
        .clk_ref, .rst_n, .start, .finish, .chosen_count, .search_step, .window, .count_low,
        .count_high, .count_neighbour, .below, .beta_acq_target, .alpha_acq_target,
        .beta_track_target, .alpha_track_target, .prop_ratio,
        .failed (failed[1]), .done (done[1]), .coarse (coarse[1]), .beta_acq (beta_acq[1]),
        .alpha_acq (alpha_acq[1]), .beta_track (beta_track[1]), .alpha_track (alpha_track[1]),
        .integ_start (integ_start[1])
    );

    always #2 clk_ref = ~clk_ref;

    integer seed = SEED;
    int     cycle = 0;
    int     done_cycle [2];
    int     mismatches = 0;
    int     failed_cases = 0;
    int     unclamped = 0;
    int     early_finishes = 0;
    int     restarts = 0;
    int     slowest = 0;

    always @(posedge clk_ref) begin
        cycle <= cycle + 1;
        if (failed[0] !== failed[1]) begin
            mismatches++;
            $display("mismatch: failed %0d against %0d at cycle %0d", failed[1], failed[0], cycle);
        end
        for (int unit = 0; unit < 2; unit++)
            if (done[unit] === 1'b1)
                done_cycle[unit] = cycle;
    end

    // zero, one, the top or a random value, mostly random
    function automatic logic [31:0] operand(input int bits);
        logic [31:0] top;
        int          pick;
        top  = (32'd1 << bits) - 32'd1;
        pick = $unsigned($random(seed)) % 16;
        case (pick)
            0:       return '0;
            1:       return 32'd1;
            2:       return top;
            3:       return top - 32'd1;
            default: return $unsigned($random(seed)) & top;
        endcase
    endfunction

    // counts as a search gives them, within a few hundred of each other
    task automatic search_counts();
        logic [18:0] middle;
        middle          = 19'(operand(19));
        count_low       = middle + 19'($unsigned($random(seed)) % 600);
        count_high      = middle - 19'($unsigned($random(seed)) % 600);
        count_neighbour = below ? count_low + 19'($unsigned($random(seed)) % 600)
                                : count_low - 19'($unsigned($random(seed)) % 600);
        chosen_count    = 19'(window) + 19'($unsigned($random(seed)) % 128) - 19'd64;
        search_step     = 19'(operand(7));
    endtask

    task automatic pulse_start();
        @(negedge clk_ref) start = 1'b1;
        @(negedge clk_ref) start = 1'b0;
    endtask

    task automatic pulse_finish();
        @(negedge clk_ref) finish = 1'b1;
        @(negedge clk_ref) finish = 1'b0;
    endtask

    task automatic compare(input int index);
        if (coarse[0] !== coarse[1] || beta_acq[0] !== beta_acq[1] || alpha_acq[0] !== alpha_acq[1]
            || beta_track[0] !== beta_track[1] || alpha_track[0] !== alpha_track[1]
            || integ_start[0] !== integ_start[1]) begin
            mismatches++;
            $display("mismatch in case %0d: coarse %0d %0d, beta_acq %0d %0d, alpha_acq %0d %0d, beta_track %0d %0d, alpha_track %0d %0d, integ_start %0d %0d",
                     index, coarse[1], coarse[0], beta_acq[1], beta_acq[0], alpha_acq[1], alpha_acq[0],
                     beta_track[1], beta_track[0], alpha_track[1], alpha_track[0], integ_start[1], integ_start[0]);
        end
    endtask

    initial begin
        int gap;
        int finish_cycle;
        int start_cycle;
        bit early;
        bit restart;

        repeat (3) @(posedge clk_ref);
        @(negedge clk_ref) rst_n = 1'b1;

        for (int index = 0; index < CASES; index++) begin
            // operands, held from the span to done as the band search holds them
            below              = $random(seed);
            window             = $unsigned($random(seed)) % 4 == 0 ? 16'(operand(16)) : 16'd1024 << ($unsigned($random(seed)) % 4);
            beta_acq_target    = 16'(operand(16));
            alpha_acq_target   = 16'(operand(16));
            beta_track_target  = 16'(operand(16));
            alpha_track_target = 16'(operand(16));
            prop_ratio         = 12'(operand(12));
            if (index % 4 == 1) begin
                // the reset registers' neighbourhood, where no result clamps
                window             = 16'd1024;
                beta_acq_target    = 16'($unsigned($random(seed)) % 64);
                alpha_acq_target   = 16'($unsigned($random(seed)) % 1024);
                beta_track_target  = 16'($unsigned($random(seed)) % 64);
                alpha_track_target = 16'($unsigned($random(seed)) % 256);
                prop_ratio         = 12'(1 + $unsigned($random(seed)) % 63);
                count_low          = 19'd8192 + 19'($unsigned($random(seed)) % 600);
                count_high         = count_low - 19'(1 + $unsigned($random(seed)) % 900);
                count_neighbour    = below ? count_low + 19'($unsigned($random(seed)) % 500)
                                           : count_low - 19'($unsigned($random(seed)) % 500);
                chosen_count       = 19'd1024 + 19'($unsigned($random(seed)) % 64) - 19'd32;
                search_step        = 19'(1 + $unsigned($random(seed)) % 80);
            end else if (index % 4 == 0) begin
                chosen_count    = 19'(operand(19));
                search_step     = 19'(operand(19));
                count_low       = 19'(operand(19));
                count_high      = 19'(operand(19));
                count_neighbour = 19'(operand(19));
            end else
                search_counts();
            if (index < 16) begin
                // every operand at its top
                chosen_count       = '1;
                search_step        = index % 2 ? 19'd1 : '1;
                count_low          = '1;
                count_high         = index % 4 < 2 ? 19'd1 : '1;
                count_neighbour    = index % 8 < 4 ? 19'd1 : '1;
                below              = index % 16 < 8;
                window             = '0;
                beta_acq_target    = '1;
                alpha_acq_target   = '1;
                beta_track_target  = '1;
                alpha_track_target = '1;
                prop_ratio         = index % 2 ? 12'd1 : '1;
            end
            failed_cases += failed[0];

            // the third count follows the span by a full count in the system;
            // every fourth case it comes early, some with a second span
            early   = index % 4 == 3;
            restart = early && $unsigned($random(seed)) % 2;
            gap     = early ? $unsigned($random(seed)) % 110 : 120 + $unsigned($random(seed)) % 40;
            done_cycle[0] = -1;
            done_cycle[1] = -1;
            pulse_start();
            start_cycle = cycle;
            if (restart) begin
                repeat ($unsigned($random(seed)) % 40) @(negedge clk_ref);
                pulse_start();
                restarts++;
            end
            repeat (gap) @(negedge clk_ref);
            pulse_finish();
            finish_cycle = cycle;
            early_finishes += early;

            fork
                wait (done_cycle[0] >= 0 && done_cycle[1] >= 0);
                repeat (400) @(negedge clk_ref);
            join_any
            disable fork;
            @(negedge clk_ref);

            if (done_cycle[0] < 0 || done_cycle[1] < 0) begin
                mismatches++;
                $display("case %0d: no done within 400 cycles (%0d, %0d)", index, done_cycle[0], done_cycle[1]);
            end else begin
                compare(index);
                if (!early && done_cycle[1] - done_cycle[0] != LATE_CYCLES) begin
                    mismatches++;
                    $display("case %0d: done %0d cycles after the reference's", index, done_cycle[1] - done_cycle[0]);
                end
                if (early && (done_cycle[1] - done_cycle[0] < LATE_CYCLES
                              || done_cycle[1] - done_cycle[0] > LATE_CYCLES + 4 * ITEM_CYCLES)) begin
                    mismatches++;
                    $display("case %0d: done %0d cycles after the reference's", index, done_cycle[1] - done_cycle[0]);
                end
                if (!early && done_cycle[1] - finish_cycle > slowest)
                    slowest = done_cycle[1] - finish_cycle;
                if (!early && done_cycle[1] - finish_cycle > DONE_LIMIT) begin
                    mismatches++;
                    $display("case %0d: done %0d cycles after the third count", index, done_cycle[1] - finish_cycle);
                end
                unclamped += !failed[0] && coarse[0] != 10'd1023 && coarse[0] != 10'd256
                             && beta_acq[0] != 8'd63 && beta_track[0] != 8'd63 && alpha_acq[0] != 8'd255
                             && alpha_track[0] != 8'd255 && integ_start[0] != 10'd1023 && integ_start[0] != 10'd1;
            end
        end

        $display("cases = %0d", CASES);
        $display("failed_cases = %0d", failed_cases);
        $display("unclamped = %0d", unclamped);
        $display("early_finishes = %0d", early_finishes);
        $display("restarts = %0d", restarts);
        $display("done_after_finish = %0d", slowest);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule

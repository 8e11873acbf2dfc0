`timescale 1ns / 1ps

// Drives code_table and code_table_reference, the refresh before it was
// pipelined, with the same writes and refreshes and compares every entry
// once both are idle. The reference module is written by the test from the
// pinned commit.
module code_table_equivalence_tb;

    parameter int CASES = 1500;
    parameter int REFRESHES = 4;
    parameter int SEED = 20251;

    localparam int ENTRIES = 7;
    // one cycle more for the change of the running entry and one for each
    // entry shifted, all but the running one
    localparam int LATE_CYCLES = ENTRIES;
    // a refresh must end within the 256 cycles between refreshes
    localparam int BUSY_LIMIT = 255;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic        clear = 1'b0;
    logic        write_entry = 1'b0;
    logic        write_gains = 1'b0;
    logic        refresh = 1'b0;
    logic [2:0]  run_index = '0;
    logic [5:0]  run_band = '0;
    logic [9:0]  run_integ = '0;
    logic [9:0]  run_coarse = '0;
    logic [7:0]  run_beta_acq = '0;
    logic [7:0]  run_alpha_acq = '0;
    logic [7:0]  run_beta_track = '0;
    logic [7:0]  run_alpha_track = '0;
    logic [2:0]  read_index = '0;
    logic [2:0]  view_index = '0;

    logic       busy [2];
    logic [5:0] read_band [2];
    logic [9:0] read_integ [2];
    logic [9:0] read_coarse [2];
    logic [7:0] read_beta_acq [2];
    logic [7:0] read_alpha_acq [2];
    logic [7:0] read_beta_track [2];
    logic [7:0] read_alpha_track [2];
    logic [5:0] view_band [2];
    logic [9:0] view_integ [2];
    logic [9:0] view_coarse [2];
    logic [5:0] view_base_band [2];
    logic [9:0] view_base_integ [2];
    logic [7:0] view_beta_acq [2];
    logic [7:0] view_alpha_acq [2];
    logic [7:0] view_beta_track [2];
    logic [7:0] view_alpha_track [2];

    code_table_reference reference (
        .clk_ref, .rst_n, .clear, .write_entry, .write_gains, .refresh, .run_index, .run_band,
        .run_integ, .run_coarse, .run_beta_acq, .run_alpha_acq, .run_beta_track, .run_alpha_track,
        .busy (busy[0]), .read_index, .read_band (read_band[0]), .read_integ (read_integ[0]),
        .read_coarse (read_coarse[0]), .read_beta_acq (read_beta_acq[0]),
        .read_alpha_acq (read_alpha_acq[0]), .read_beta_track (read_beta_track[0]),
        .read_alpha_track (read_alpha_track[0]), .view_index, .view_band (view_band[0]),
        .view_integ (view_integ[0]), .view_coarse (view_coarse[0]),
        .view_base_band (view_base_band[0]), .view_base_integ (view_base_integ[0]),
        .view_beta_acq (view_beta_acq[0]), .view_alpha_acq (view_alpha_acq[0]),
        .view_beta_track (view_beta_track[0]), .view_alpha_track (view_alpha_track[0])
    );

    code_table dut (
        .clk_ref, .rst_n, .clear, .write_entry, .write_gains, .refresh, .run_index, .run_band,
        .run_integ, .run_coarse, .run_beta_acq, .run_alpha_acq, .run_beta_track, .run_alpha_track,
        .busy (busy[1]), .read_index, .read_band (read_band[1]), .read_integ (read_integ[1]),
        .read_coarse (read_coarse[1]), .read_beta_acq (read_beta_acq[1]),
        .read_alpha_acq (read_alpha_acq[1]), .read_beta_track (read_beta_track[1]),
        .read_alpha_track (read_alpha_track[1]), .view_index, .view_band (view_band[1]),
        .view_integ (view_integ[1]), .view_coarse (view_coarse[1]),
        .view_base_band (view_base_band[1]), .view_base_integ (view_base_integ[1]),
        .view_beta_acq (view_beta_acq[1]), .view_alpha_acq (view_alpha_acq[1]),
        .view_beta_track (view_beta_track[1]), .view_alpha_track (view_alpha_track[1])
    );

    always #2 clk_ref = ~clk_ref;

    integer seed = SEED;
    int     cycle = 0;
    int     idle_cycle [2];
    int     mismatches = 0;
    int     refreshes = 0;
    int     moved = 0;
    int     longest = 0;

    always @(posedge clk_ref) begin
        cycle <= cycle + 1;
        for (int unit = 0; unit < 2; unit++)
            if (busy[unit] === 1'b1)
                idle_cycle[unit] = cycle + 1;
    end

    function automatic int pick(input int top);
        int choice;
        choice = $unsigned($random(seed)) % 8;
        case (choice)
            0:       return 0;
            1:       return top;
            default: return $unsigned($random(seed)) % (top + 1);
        endcase
    endfunction

    // the band step mostly in its clamp range, sometimes anywhere
    function automatic logic [9:0] band_step();
        if ($unsigned($random(seed)) % 8 == 0)
            return 10'(pick(1023));
        return 10'd256 + 10'($unsigned($random(seed)) % 768);
    endfunction

    task automatic compare(input int index);
        for (int entry = 0; entry < 8; entry++) begin
            @(negedge clk_ref);
            view_index = 3'(entry);
            read_index = 3'(entry);
            #1;
            if (view_band[0] !== view_band[1] || view_integ[0] !== view_integ[1]
                || view_coarse[0] !== view_coarse[1] || view_base_band[0] !== view_base_band[1]
                || view_base_integ[0] !== view_base_integ[1] || view_beta_acq[0] !== view_beta_acq[1]
                || view_alpha_acq[0] !== view_alpha_acq[1] || view_beta_track[0] !== view_beta_track[1]
                || view_alpha_track[0] !== view_alpha_track[1] || read_band[0] !== read_band[1]
                || read_integ[0] !== read_integ[1] || read_coarse[0] !== read_coarse[1]
                || read_beta_acq[0] !== read_beta_acq[1] || read_alpha_acq[0] !== read_alpha_acq[1]
                || read_beta_track[0] !== read_beta_track[1] || read_alpha_track[0] !== read_alpha_track[1]) begin
                mismatches++;
                $display("mismatch in case %0d entry %0d: band %0d %0d, integ %0d %0d", index, entry,
                         view_band[1], view_band[0], view_integ[1], view_integ[0]);
            end
        end
    endtask

    initial begin
        logic [5:0] band_before [ENTRIES];
        logic [9:0] integ_before [ENTRIES];
        int         refresh_cycle;

        repeat (3) @(posedge clk_ref);
        @(negedge clk_ref) rst_n = 1'b1;

        for (int index = 0; index < CASES; index++) begin
            @(negedge clk_ref) clear = 1'b1;
            @(negedge clk_ref) clear = 1'b0;

            // calibration writes every entry
            for (int entry = 0; entry < ENTRIES; entry++) begin
                run_index       = 3'(entry);
                run_band        = 6'(pick(63));
                run_integ       = 10'(pick(1023));
                run_coarse      = band_step();
                run_beta_acq    = 8'($random(seed));
                run_alpha_acq   = 8'($random(seed));
                run_beta_track  = 8'($random(seed));
                run_alpha_track = 8'($random(seed));
                write_entry     = 1'b1;
                @(negedge clk_ref) write_entry = 1'b0;
            end

            // the loop drifts and refreshes, some refreshes with a gain write
            for (int round = 0; round < REFRESHES; round++) begin
                for (int entry = 0; entry < ENTRIES; entry++) begin
                    view_index = 3'(entry);
                    #1;
                    band_before[entry]  = view_band[1];
                    integ_before[entry] = view_integ[1];
                end
                run_index = $unsigned($random(seed)) % 16 == 0 ? 3'd7 : 3'($unsigned($random(seed)) % ENTRIES);
                run_band  = 6'(pick(63));
                run_integ = 10'(pick(1023));
                if (index % 3 == 0) begin
                    // small drift of a calibrated entry
                    view_index = run_index;
                    #1;
                    run_band  = view_base_band[1];
                    run_integ = 10'(pick(1023));
                end
                run_beta_acq = 8'($random(seed));
                write_gains  = $random(seed);
                refresh      = 1'b1;
                @(negedge clk_ref);
                refresh_cycle = cycle;
                refresh       = 1'b0;
                write_gains   = 1'b0;
                run_band      = 6'($random(seed));
                run_integ     = 10'($random(seed));

                fork
                    wait (!busy[0] && !busy[1]);
                    repeat (400) @(negedge clk_ref);
                join_any
                disable fork;
                @(negedge clk_ref);
                refreshes++;

                if (busy[0] || busy[1]) begin
                    mismatches++;
                    $display("case %0d: busy for 400 cycles", index);
                end else if (idle_cycle[1] - idle_cycle[0] != LATE_CYCLES
                             || idle_cycle[1] - refresh_cycle > BUSY_LIMIT) begin
                    mismatches++;
                    $display("case %0d: idle after %0d cycles, %0d after the reference", index,
                             idle_cycle[1] - refresh_cycle, idle_cycle[1] - idle_cycle[0]);
                end
                longest = idle_cycle[1] - refresh_cycle > longest ? idle_cycle[1] - refresh_cycle : longest;
                compare(index);
                for (int entry = 0; entry < ENTRIES; entry++) begin
                    view_index = 3'(entry);
                    #1;
                    moved += view_band[1] != band_before[entry] || view_integ[1] != integ_before[entry];
                end
            end
        end

        $display("cases = %0d", CASES);
        $display("refreshes = %0d", refreshes);
        $display("entries_moved = %0d", moved);
        $display("busy_cycles = %0d", longest);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule

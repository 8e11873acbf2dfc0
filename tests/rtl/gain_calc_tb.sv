`timescale 1ns / 1ps

// The worked example of the logic reference, section "Gains and integral
// start", through gain_calc from reset: the three band-step counts, the
// search's count and step, the reset targets. Prints the results once done.
module gain_calc_tb;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        finish = 1'b0;
    logic [18:0] chosen_count = 19'd1008;
    logic [18:0] search_step = 19'd34;
    logic [15:0] window = 16'd1024;
    logic [18:0] count_low = 19'd8305;
    logic [18:0] count_high = 19'd7832;
    logic [18:0] count_neighbour = 19'd8031;
    logic        below = 1'b0;
    logic [15:0] beta_acq_target = 16'd20;
    logic [15:0] alpha_acq_target = 16'd300;
    logic [15:0] beta_track_target = 16'd6;
    logic [15:0] alpha_track_target = 16'd29;
    logic [11:0] prop_ratio = 12'd22;
    logic        failed;
    logic        done;
    logic [9:0]  coarse;
    logic [7:0]  beta_acq;
    logic [7:0]  alpha_acq;
    logic [7:0]  beta_track;
    logic [7:0]  alpha_track;
    logic [9:0]  integ_start;

    gain_calc dut (.*);

    always #2 clk_ref = ~clk_ref;

    initial begin
        repeat (4) @(posedge clk_ref);
        #1 rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        // span_ready, then the third count 60 cycles later, as the search gives them
        #1 start = 1'b1;
        @(posedge clk_ref) #1 start = 1'b0;
        repeat (60) @(posedge clk_ref);
        #1 finish = 1'b1;
        @(posedge clk_ref) #1 finish = 1'b0;
        fork
            begin
                @(posedge done);
                @(negedge clk_ref);
                $display("failed = %0d\ncoarse = %0d\nbeta_acq = %0d\nalpha_acq = %0d\nbeta_track = %0d",
                         failed, coarse, beta_acq, alpha_acq, beta_track);
                $display("alpha_track = %0d\ninteg_start = %0d", alpha_track, integ_start);
            end
            begin
                repeat (400) @(posedge clk_ref);
                $display("no done within 400 cycles");
            end
        join_any
        $finish;
    end

endmodule

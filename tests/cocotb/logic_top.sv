`timescale 1ns / 1ps

module logic_top (
    input  logic         rst_n,
    input  logic [3:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    input  logic         reg_we,
    // one word each way a cycle, because every access from Python costs more
    // than a cycle of Icarus: a bit that toggles every cycle, early and late for
    // the next rising edge, the number of feedback edges (0 to 7) and their
    // delays in ps from the tick
    input  logic [117:0] stimulus,
    output logic [15:0]  reg_rdata,
    output logic [35:0]  codes,
    output logic         tick
);

    logic       clk_ref = 1'b0;
    logic       fb_clk = 1'b0;
    logic       early = 1'b0;
    logic       late = 1'b0;
    logic [5:0] band;
    logic [9:0] integ;
    logic [6:0] prop;
    logic [4:0] ratio;
    logic       div_rst;
    logic       ring_hold;
    logic       lock;
    logic       lock_lost;
    logic       gear;
    logic       cal_done;
    logic       cal_fail;

    coptra_ctrl dut (.*);

    // reference, rising edges at 2 + 4k ns
    always #2 clk_ref = ~clk_ref;

    // sample point 1 ps after the falling edge
    initial tick = 1'b0;
    always @(negedge clk_ref) #0.001 tick = ~tick;

    // loop_run is internal to the top, read here so that a case can tell an
    // acquisition from a count with the ring released
    assign codes = {dut.loop_run, cal_fail, cal_done, gear, lock_lost, lock, div_rst, ring_hold, ratio, prop,
                    integ, band};

    // detector outputs
    always @(posedge clk_ref) #0.02 {late, early} = stimulus[2:1];

    // feedback edges
    task automatic pulse(input int delay);
        #(delay * 0.001) fb_clk = 1'b1;
        #0.1 fb_clk = 1'b0;
    endtask

    for (genvar slot = 0; slot < 7; slot++) begin : edges
        always @(stimulus)
            if (slot < stimulus[5:3])
                fork
                    pulse(int'(stimulus[6 + 16 * slot +: 16]));
                join_none
    end

endmodule

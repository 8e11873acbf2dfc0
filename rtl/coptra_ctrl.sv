`timescale 1ns / 1ps

module coptra_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        early,
    input  logic        late,
    input  logic        fb_clk,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [5:0]  band,
    output logic [9:0]  integ,
    output logic [6:0]  prop,
    output logic [4:0]  ratio,
    output logic        div_rst,
    output logic        ring_hold,
    output logic        lock,
    output logic        lock_lost,
    output logic        gear
);

    // reset: asynchronous assert, release on a rising edge
    logic reset_meta;
    logic reset_n;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // register block
    logic       loop_run;
    logic       force_track;
    logic [5:0] band_preset;
    logic       band_load;
    logic [9:0] integ_preset;
    logic       integ_load;
    logic [6:0] prop_mid;
    logic [7:0] beta_acq;
    logic [7:0] alpha_acq;
    logic [7:0] beta_track;
    logic [7:0] alpha_track;
    logic [6:0] quiet_count;

    regs registers (
        .clk_ref      (clk_ref),
        .rst_n        (reset_n),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_we       (reg_we),
        .reg_rdata    (reg_rdata),
        .lock         (lock),
        .lock_lost    (lock_lost),
        .gear         (gear),
        .band         (band),
        .integ        (integ),
        .loop_run     (loop_run),
        .ring_hold    (ring_hold),
        .div_rst      (div_rst),
        .force_track  (force_track),
        .band_preset  (band_preset),
        .band_load    (band_load),
        .integ_preset (integ_preset),
        .integ_load   (integ_load),
        .prop_mid     (prop_mid),
        .beta_acq     (beta_acq),
        .alpha_acq    (alpha_acq),
        .beta_track   (beta_track),
        .alpha_track  (alpha_track),
        .ratio        (ratio),
        .quiet_count  (quiet_count)
    );

    // gear selection
    assign gear = lock | force_track;

    // filter
    logic decision_early;
    logic decision_late;

    loop_filter filter (
        .clk_ref        (clk_ref),
        .rst_n          (reset_n),
        .early          (early),
        .late           (late),
        .run            (loop_run),
        .gear           (gear),
        .band_preset    (band_preset),
        .band_load      (band_load),
        .integ_preset   (integ_preset),
        .integ_load     (integ_load),
        .prop_mid       (prop_mid),
        .beta_acq       (beta_acq),
        .alpha_acq      (alpha_acq),
        .beta_track     (beta_track),
        .alpha_track    (alpha_track),
        .band           (band),
        .integ          (integ),
        .prop           (prop),
        .decision_early (decision_early),
        .decision_late  (decision_late)
    );

    // lock and loss of lock
    lock_detect detector (
        .clk_ref        (clk_ref),
        .rst_n          (reset_n),
        .run            (loop_run),
        .decision_early (decision_early),
        .decision_late  (decision_late),
        .fb_clk         (fb_clk),
        .quiet_count    (quiet_count),
        .lock           (lock),
        .lock_lost      (lock_lost)
    );

endmodule

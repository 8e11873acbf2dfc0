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
    output logic        gear,
    output logic        cal_done,
    output logic        cal_fail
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
    logic        manual_run;
    logic        manual_ring_hold;
    logic        manual_div_rst;
    logic        force_track;
    logic [5:0]  manual_band;
    logic        band_load;
    logic [9:0]  manual_integ;
    logic [5:0]  manual_integ_fraction;
    logic        integ_load;
    logic [6:0]  prop_mid;
    logic [7:0]  manual_beta_acq;
    logic [7:0]  manual_alpha_acq;
    logic [7:0]  manual_beta_track;
    logic [7:0]  manual_alpha_track;
    logic [4:0]  manual_ratio;
    logic [6:0]  quiet_count;
    logic        cal_start;
    logic        cal_stop;
    logic [15:0] window;
    logic [15:0] coarse_window;
    logic [9:0]  manual_coarse;
    logic [15:0] acquire_limit;
    logic [11:0] prop_ratio;
    logic [15:0] beta_acq_target;
    logic [15:0] alpha_acq_target;
    logic [15:0] beta_track_target;
    logic [15:0] alpha_track_target;
    logic        sequencer_active;
    logic [18:0] chosen_count;
    logic [18:0] search_step;
    logic [18:0] count_low;
    logic [18:0] count_high;
    logic [18:0] count_neighbour;
    logic [2:0]  view_index;
    logic [5:0]  view_band;
    logic [9:0]  view_integ;
    logic [9:0]  view_coarse;
    logic [5:0]  view_base_band;
    logic [9:0]  view_base_integ;
    logic [7:0]  view_beta_acq;
    logic [7:0]  view_alpha_acq;
    logic [7:0]  view_beta_track;
    logic [7:0]  view_alpha_track;

    regs registers (
        .clk_ref            (clk_ref),
        .rst_n              (reset_n),
        .reg_addr           (reg_addr),
        .reg_wdata          (reg_wdata),
        .reg_we             (reg_we),
        .reg_rdata          (reg_rdata),
        .lock               (lock),
        .lock_lost          (lock_lost),
        .gear               (gear),
        .band               (band),
        .integ              (integ),
        .cal_done           (cal_done),
        .cal_fail           (cal_fail),
        .sequencer_active   (sequencer_active),
        .last_count         (chosen_count),
        .last_step          (search_step),
        .last_low           (count_low),
        .last_high          (count_high),
        .last_neighbour     (count_neighbour),
        .view_band          (view_band),
        .view_integ         (view_integ),
        .view_coarse        (view_coarse),
        .view_base_band     (view_base_band),
        .view_base_integ    (view_base_integ),
        .view_beta_acq      (view_beta_acq),
        .view_alpha_acq     (view_alpha_acq),
        .view_beta_track    (view_beta_track),
        .view_alpha_track   (view_alpha_track),
        .view_index         (view_index),
        .loop_run           (manual_run),
        .ring_hold          (manual_ring_hold),
        .div_rst            (manual_div_rst),
        .force_track        (force_track),
        .band_preset        (manual_band),
        .band_load          (band_load),
        .integ_preset       (manual_integ),
        .integ_fraction     (manual_integ_fraction),
        .integ_load         (integ_load),
        .prop_mid           (prop_mid),
        .beta_acq           (manual_beta_acq),
        .alpha_acq          (manual_alpha_acq),
        .beta_track         (manual_beta_track),
        .alpha_track        (manual_alpha_track),
        .ratio              (manual_ratio),
        .quiet_count        (quiet_count),
        .cal_start          (cal_start),
        .cal_stop           (cal_stop),
        .window             (window),
        .coarse_window      (coarse_window),
        .coarse             (manual_coarse),
        .acquire_limit      (acquire_limit),
        .prop_ratio         (prop_ratio),
        .beta_acq_target    (beta_acq_target),
        .alpha_acq_target   (alpha_acq_target),
        .beta_track_target  (beta_track_target),
        .alpha_track_target (alpha_track_target)
    );

    // band search
    logic        search_start;
    logic        search_cancel;
    logic [5:0]  search_band;
    logic [9:0]  search_integ;
    logic        search_span_ready;
    logic        search_done;
    logic        search_failed;
    logic [5:0]  chosen_band;
    logic        below;
    logic [2:0]  fb_edges;

    band_search search (
        .clk_ref         (clk_ref),
        .rst_n           (reset_n),
        .start           (search_start),
        .cancel          (search_cancel),
        .fb_edges        (fb_edges),
        .window          (window),
        .coarse_window   (coarse_window),
        .band            (search_band),
        .integ           (search_integ),
        .span_ready      (search_span_ready),
        .done            (search_done),
        .failed          (search_failed),
        .chosen_band     (chosen_band),
        .chosen_count    (chosen_count),
        .search_step     (search_step),
        .count_low       (count_low),
        .count_high      (count_high),
        .count_neighbour (count_neighbour),
        .below           (below)
    );

    // code table
    logic        table_clear;
    logic        write_entry;
    logic        write_gains;
    logic        refresh;
    logic [2:0]  run_index;
    logic        table_busy;
    logic [2:0]  read_index;
    logic [5:0]  read_band;
    logic [9:0]  read_integ;
    logic [9:0]  read_coarse;
    logic [7:0]  read_beta_acq;
    logic [7:0]  read_alpha_acq;
    logic [7:0]  read_beta_track;
    logic [7:0]  read_alpha_track;
    logic [9:0]  accumulator_whole;
    logic [9:0]  sequencer_coarse;
    logic [7:0]  sequencer_beta_acq;
    logic [7:0]  sequencer_alpha_acq;
    logic [7:0]  sequencer_beta_track;
    logic [7:0]  sequencer_alpha_track;

    code_table codes (
        .clk_ref          (clk_ref),
        .rst_n            (reset_n),
        .clear            (table_clear),
        .write_entry      (write_entry),
        .write_gains      (write_gains),
        .refresh          (refresh),
        .run_index        (run_index),
        .run_band         (band),
        .run_integ        (accumulator_whole),
        .run_coarse       (sequencer_coarse),
        .run_beta_acq     (sequencer_beta_acq),
        .run_alpha_acq    (sequencer_alpha_acq),
        .run_beta_track   (sequencer_beta_track),
        .run_alpha_track  (sequencer_alpha_track),
        .busy             (table_busy),
        .read_index       (read_index),
        .read_band        (read_band),
        .read_integ       (read_integ),
        .read_coarse      (read_coarse),
        .read_beta_acq    (read_beta_acq),
        .read_alpha_acq   (read_alpha_acq),
        .read_beta_track  (read_beta_track),
        .read_alpha_track (read_alpha_track),
        .view_index       (view_index),
        .view_band        (view_band),
        .view_integ       (view_integ),
        .view_coarse      (view_coarse),
        .view_base_band   (view_base_band),
        .view_base_integ  (view_base_integ),
        .view_beta_acq    (view_beta_acq),
        .view_alpha_acq   (view_alpha_acq),
        .view_beta_track  (view_beta_track),
        .view_alpha_track (view_alpha_track)
    );

    // sequencer
    logic        detector_lock_lost;
    logic        sequencer_lock_lost;
    logic        sequencer_run;
    logic        sequencer_ring_hold;
    logic        sequencer_div_rst;
    logic [4:0]  sequencer_ratio;
    logic [5:0]  sequencer_band;
    logic [9:0]  sequencer_integ;

    sequencer control (
        .clk_ref            (clk_ref),
        .rst_n              (reset_n),
        .cal_start          (cal_start),
        .cal_stop           (cal_stop),
        .ratio_request      (manual_ratio),
        .lock               (lock),
        .lock_lost          (detector_lock_lost),
        .beta_acq_target    (beta_acq_target),
        .alpha_acq_target   (alpha_acq_target),
        .beta_track_target  (beta_track_target),
        .alpha_track_target (alpha_track_target),
        .prop_ratio         (prop_ratio),
        .window             (window),
        .acquire_limit      (acquire_limit),
        .search_start       (search_start),
        .search_cancel      (search_cancel),
        .search_band        (search_band),
        .search_integ       (search_integ),
        .search_span_ready  (search_span_ready),
        .search_done        (search_done),
        .search_failed      (search_failed),
        .chosen_band        (chosen_band),
        .chosen_count       (chosen_count),
        .search_step        (search_step),
        .count_low          (count_low),
        .count_high         (count_high),
        .count_neighbour    (count_neighbour),
        .below              (below),
        .table_clear        (table_clear),
        .write_entry        (write_entry),
        .write_gains        (write_gains),
        .refresh            (refresh),
        .run_index          (run_index),
        .table_busy         (table_busy),
        .read_index         (read_index),
        .read_band          (read_band),
        .read_integ         (read_integ),
        .read_coarse        (read_coarse),
        .read_beta_acq      (read_beta_acq),
        .read_alpha_acq     (read_alpha_acq),
        .read_beta_track    (read_beta_track),
        .read_alpha_track   (read_alpha_track),
        .active             (sequencer_active),
        .run                (sequencer_run),
        .ring_hold          (sequencer_ring_hold),
        .div_rst            (sequencer_div_rst),
        .ratio              (sequencer_ratio),
        .band_preset        (sequencer_band),
        .integ_preset       (sequencer_integ),
        .coarse             (sequencer_coarse),
        .beta_acq           (sequencer_beta_acq),
        .alpha_acq          (sequencer_alpha_acq),
        .beta_track         (sequencer_beta_track),
        .alpha_track        (sequencer_alpha_track),
        .cal_done           (cal_done),
        .cal_fail           (cal_fail),
        .lock_lost_held     (sequencer_lock_lost)
    );

    // manual registers until calibration is started
    logic       loop_run;
    logic [5:0] band_preset;
    logic [9:0] integ_preset;
    logic [9:0] coarse;
    logic [7:0] beta_acq;
    logic [7:0] alpha_acq;
    logic [7:0] beta_track;
    logic [7:0] alpha_track;

    assign loop_run     = sequencer_active ? sequencer_run : manual_run;
    assign ring_hold    = sequencer_active ? sequencer_ring_hold : manual_ring_hold;
    assign div_rst      = sequencer_active ? sequencer_div_rst : manual_div_rst;
    assign ratio        = sequencer_active ? sequencer_ratio : manual_ratio;
    assign band_preset  = sequencer_active ? sequencer_band : manual_band;
    assign integ_preset = sequencer_active ? sequencer_integ : manual_integ;
    assign coarse       = sequencer_active ? sequencer_coarse : manual_coarse;
    assign beta_acq     = sequencer_active ? sequencer_beta_acq : manual_beta_acq;
    assign alpha_acq    = sequencer_active ? sequencer_alpha_acq : manual_alpha_acq;
    assign beta_track   = sequencer_active ? sequencer_beta_track : manual_beta_track;
    assign alpha_track  = sequencer_active ? sequencer_alpha_track : manual_alpha_track;
    assign gear         = lock | (force_track & ~sequencer_active);
    assign lock_lost    = sequencer_active ? sequencer_lock_lost : detector_lock_lost;

    // filter
    logic decision_early;
    logic decision_late;

    loop_filter filter (
        .clk_ref           (clk_ref),
        .rst_n             (reset_n),
        .early             (early),
        .late              (late),
        .run               (loop_run),
        .gear              (gear),
        .band_preset       (band_preset),
        .band_load         (band_load & ~sequencer_active),
        .integ_preset      (integ_preset),
        .integ_fraction    (sequencer_active ? 6'd0 : manual_integ_fraction),
        .integ_load        (integ_load & ~sequencer_active),
        .prop_mid          (prop_mid),
        .beta_acq          (beta_acq),
        .alpha_acq         (alpha_acq),
        .beta_track        (beta_track),
        .alpha_track       (alpha_track),
        .coarse            (coarse),
        .band              (band),
        .integ             (integ),
        .prop              (prop),
        .accumulator_whole (accumulator_whole),
        .decision_early    (decision_early),
        .decision_late     (decision_late)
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
        .fb_edges       (fb_edges),
        .lock           (lock),
        .lock_lost      (detector_lock_lost)
    );

endmodule

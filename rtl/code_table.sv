`timescale 1ns / 1ps

module code_table (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        write_entry,
    input  logic        write_gains,
    input  logic        refresh,
    input  logic [2:0]  run_index,
    input  logic [5:0]  run_band,
    input  logic [9:0]  run_integ,
    input  logic [9:0]  run_coarse,
    input  logic [7:0]  run_beta_acq,
    input  logic [7:0]  run_alpha_acq,
    input  logic [7:0]  run_beta_track,
    input  logic [7:0]  run_alpha_track,
    output logic        busy,
    input  logic [2:0]  read_index,
    output logic [5:0]  read_band,
    output logic [9:0]  read_integ,
    output logic [9:0]  read_coarse,
    output logic [7:0]  read_beta_acq,
    output logic [7:0]  read_alpha_acq,
    output logic [7:0]  read_beta_track,
    output logic [7:0]  read_alpha_track,
    input  logic [2:0]  view_index,
    output logic [5:0]  view_band,
    output logic [9:0]  view_integ,
    output logic [9:0]  view_coarse,
    output logic [5:0]  view_base_band,
    output logic [9:0]  view_base_integ,
    output logic [7:0]  view_beta_acq,
    output logic [7:0]  view_alpha_acq,
    output logic [7:0]  view_beta_track,
    output logic [7:0]  view_alpha_track
);

    localparam int ENTRIES = 7;
    localparam logic [9:0] COARSE_RESET = 10'd512;
    localparam int QUOTIENT_BITS = 7;

    logic [5:0] band_table        [ENTRIES];
    logic [9:0] integ_table       [ENTRIES];
    logic [9:0] coarse_table      [ENTRIES];
    logic [5:0] base_band_table   [ENTRIES];
    logic [9:0] base_integ_table  [ENTRIES];
    logic [7:0] beta_acq_table    [ENTRIES];
    logic [7:0] alpha_acq_table   [ENTRIES];
    logic [7:0] beta_track_table  [ENTRIES];
    logic [7:0] alpha_track_table [ENTRIES];

    // round(65536 / N) for N = 12 + index
    function automatic logic [12:0] reciprocal(input logic [2:0] index);
        case (index)
            3'd0:    return 13'd5461;
            3'd1:    return 13'd5041;
            3'd2:    return 13'd4681;
            3'd3:    return 13'd4369;
            3'd4:    return 13'd4096;
            3'd5:    return 13'd3855;
            default: return 13'd3641;
        endcase
    endfunction

    // index 7 holds no entry
    logic [2:0] run_entry;
    assign run_entry = run_index < 3'(ENTRIES) ? run_index : 3'd0;

    // Capacitance change of the running entry since calibration, within
    // 1023 * 63 + 1023 either way, so its magnitude fits 16 bits. It is taken
    // from the running entry as written at the refresh edge, a cycle later,
    // because the loop's codes are launched on the falling edge, which leaves
    // half a cycle for a path from run_band.
    logic signed [6:0]  band_moved_run;
    logic signed [17:0] delta;
    logic [15:0]        delta_magnitude;
    logic [2:0]         skip_index;

    assign band_moved_run  = signed'(7'(band_table[skip_index])) - signed'(7'(base_band_table[skip_index]));
    assign delta           = signed'({1'b0, coarse_table[skip_index]}) * band_moved_run
                           + signed'(18'(integ_table[skip_index])) - signed'(18'(base_integ_table[skip_index]));
    assign delta_magnitude = delta[17] ? 16'(-delta) : 16'(delta);

    typedef enum logic [2:0] {
        IDLE,
        DELTA,
        SCALE,
        SHIFT,
        DIVIDE,
        WRITE
    } state_t;

    state_t      state;
    logic [2:0]  entry;
    logic [15:0] magnitude;
    logic        shift_down;

    // base of one other entry shifted by delta N_run / N_entry, with N_run and
    // the reciprocal of N_entry taken as one factor below 18 * 5461
    logic [16:0] factor;
    logic [32:0] product;
    logic [16:0] shift;
    logic [16:0] shift_held;
    logic signed [17:0] shifted;

    assign factor  = 17'(5'd12 + 5'(skip_index)) * 17'(reciprocal(entry));
    assign product = magnitude * factor;
    assign shift   = 17'((product + 33'd32768) >> 16);
    assign shifted = shift_down ? signed'(18'(base_integ_table[entry])) - signed'({1'b0, shift_held})
                                : signed'(18'(base_integ_table[entry])) + signed'({1'b0, shift_held});

    // fewest band steps of the entry's own coarse, ceil(excess / coarse)
    logic signed [17:0] integ_held;
    logic               raise;
    logic [16:0]        excess;
    logic [16:0]        remainder;
    logic [16:0]        trial;
    logic [17:0]        difference;
    logic [QUOTIENT_BITS-1:0] steps;
    logic [2:0]         bit_index;

    always_comb begin
        excess = '0;
        if (shifted > 18'sd1023)
            excess = 17'(shifted - 18'sd1023);
        else if (shifted < 18'sd0)
            excess = 17'(-shifted);
    end

    assign difference = {1'b0, remainder} - {1'b0, trial};

    logic signed [8:0]  band_moved;
    logic [5:0]         band_new;
    logic signed [6:0]  band_change;
    logic signed [18:0] integ_rebased;
    logic [9:0]         integ_new;

    always_comb begin
        band_moved = raise ? signed'(9'(base_band_table[entry])) + signed'(9'(steps))
                           : signed'(9'(base_band_table[entry])) - signed'(9'(steps));
        if (band_moved > 9'sd63)
            band_new = 6'd63;
        else if (band_moved < 9'sd0)
            band_new = 6'd0;
        else
            band_new = 6'(band_moved);

        band_change   = signed'(7'(band_new)) - signed'(7'(base_band_table[entry]));
        integ_rebased = signed'(19'(integ_held)) - signed'({1'b0, coarse_table[entry]}) * band_change;
        if (integ_rebased > 19'sd1023)
            integ_new = 10'd1023;
        else if (integ_rebased < 19'sd0)
            integ_new = 10'd0;
        else
            integ_new = 10'(integ_rebased);
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < ENTRIES; i++) begin
                band_table[i]        <= '0;
                integ_table[i]       <= '0;
                coarse_table[i]      <= COARSE_RESET;
                base_band_table[i]   <= '0;
                base_integ_table[i]  <= '0;
                beta_acq_table[i]    <= '0;
                alpha_acq_table[i]   <= '0;
                beta_track_table[i]  <= '0;
                alpha_track_table[i] <= '0;
            end
            state            <= IDLE;
            entry            <= '0;
            skip_index       <= '0;
            magnitude        <= '0;
            shift_down       <= 1'b0;
            shift_held       <= '0;
            integ_held       <= '0;
            raise            <= 1'b0;
            remainder        <= '0;
            trial            <= '0;
            steps            <= '0;
            bit_index        <= '0;
        end else if (clear) begin
            for (int i = 0; i < ENTRIES; i++) begin
                band_table[i]        <= '0;
                integ_table[i]       <= '0;
                coarse_table[i]      <= COARSE_RESET;
                base_band_table[i]   <= '0;
                base_integ_table[i]  <= '0;
                beta_acq_table[i]    <= '0;
                alpha_acq_table[i]   <= '0;
                beta_track_table[i]  <= '0;
                alpha_track_table[i] <= '0;
            end
            state <= IDLE;
            entry <= '0;
        end else begin
            case (state)
                IDLE:
                    if (refresh) begin
                        // the running entry follows the loop, its base stays
                        band_table[run_entry]  <= run_band;
                        integ_table[run_entry] <= run_integ;
                        skip_index             <= run_entry;
                        entry                  <= '0;
                        state                  <= DELTA;
                    end

                DELTA: begin
                    magnitude  <= delta_magnitude;
                    shift_down <= delta[17];
                    state      <= SCALE;
                end

                SCALE:
                    if (entry == skip_index) begin
                        entry <= entry + 3'd1;
                        if (entry == 3'(ENTRIES - 1)) begin
                            entry <= '0;
                            state <= IDLE;
                        end
                    end else begin
                        shift_held <= shift;
                        state      <= SHIFT;
                    end

                SHIFT: begin
                    integ_held <= shifted;
                    raise      <= shifted > 18'sd1023;
                    remainder  <= excess + 17'(coarse_table[entry]) - 17'd1;
                    trial      <= 17'(coarse_table[entry]) << (QUOTIENT_BITS - 1);
                    steps      <= '0;
                    bit_index  <= 3'(QUOTIENT_BITS - 1);
                    state      <= DIVIDE;
                end

                // an overflow of the quotient saturates, and the band clamp follows
                DIVIDE: begin
                    if (!difference[17]) begin
                        remainder        <= difference[16:0];
                        steps[bit_index] <= 1'b1;
                    end
                    trial     <= trial >> 1;
                    bit_index <= bit_index - 3'd1;
                    if (bit_index == 3'd0)
                        state <= WRITE;
                end

                default: begin
                    band_table[entry]  <= band_new;
                    integ_table[entry] <= integ_new;
                    entry              <= entry + 3'd1;
                    state              <= SCALE;
                    if (entry == 3'(ENTRIES - 1)) begin
                        entry <= '0;
                        state <= IDLE;
                    end
                end
            endcase

            if (write_entry) begin
                band_table[run_entry]       <= run_band;
                integ_table[run_entry]      <= run_integ;
                coarse_table[run_entry]     <= run_coarse;
                base_band_table[run_entry]  <= run_band;
                base_integ_table[run_entry] <= run_integ;
            end
            if (write_entry || write_gains) begin
                beta_acq_table[run_entry]    <= run_beta_acq;
                alpha_acq_table[run_entry]   <= run_alpha_acq;
                beta_track_table[run_entry]  <= run_beta_track;
                alpha_track_table[run_entry] <= run_alpha_track;
            end
        end
    end

    assign busy = state != IDLE;

    always_comb begin
        read_band        = '0;
        read_integ       = '0;
        read_coarse      = COARSE_RESET;
        read_beta_acq    = '0;
        read_alpha_acq   = '0;
        read_beta_track  = '0;
        read_alpha_track = '0;
        if (read_index < 3'(ENTRIES)) begin
            read_band        = band_table[read_index];
            read_integ       = integ_table[read_index];
            read_coarse      = coarse_table[read_index];
            read_beta_acq    = beta_acq_table[read_index];
            read_alpha_acq   = alpha_acq_table[read_index];
            read_beta_track  = beta_track_table[read_index];
            read_alpha_track = alpha_track_table[read_index];
        end
    end

    always_comb begin
        view_band        = '0;
        view_integ       = '0;
        view_coarse      = '0;
        view_base_band   = '0;
        view_base_integ  = '0;
        view_beta_acq    = '0;
        view_alpha_acq   = '0;
        view_beta_track  = '0;
        view_alpha_track = '0;
        if (view_index < 3'(ENTRIES)) begin
            view_band        = band_table[view_index];
            view_integ       = integ_table[view_index];
            view_coarse      = coarse_table[view_index];
            view_base_band   = base_band_table[view_index];
            view_base_integ  = base_integ_table[view_index];
            view_beta_acq    = beta_acq_table[view_index];
            view_alpha_acq   = alpha_acq_table[view_index];
            view_beta_track  = beta_track_table[view_index];
            view_alpha_track = alpha_track_table[view_index];
        end
    end

endmodule

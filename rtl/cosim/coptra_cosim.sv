`timescale 1ns / 1ps

// ngspice's vlnggen orders the ports of the library by their C++ type, so the
// wrapper has exactly one input vector and one output vector.
module coptra_cosim (
    input  logic [25:0] din,
    output logic [32:0] dout
);

    coptra_ctrl ctrl (
        .clk_ref   (din[0]),
        .rst_n     (din[1]),
        .early     (din[2]),
        .late      (din[3]),
        .fb_clk    (din[4]),
        .reg_we    (din[5]),
        .reg_addr  (din[9:6]),
        .reg_wdata (din[25:10]),
        .band      (dout[5:0]),
        .integ     (dout[15:6]),
        .prop      (dout[22:16]),
        .ratio     (dout[27:23]),
        .ring_hold (dout[28]),
        .div_rst   (dout[29]),
        .lock      (dout[30]),
        .lock_lost (dout[31]),
        .gear      (dout[32]),
        /* verilator lint_off PINCONNECTEMPTY */
        .reg_rdata (),
        .cal_done  (),
        .cal_fail  ()
        /* verilator lint_on PINCONNECTEMPTY */
    );

endmodule

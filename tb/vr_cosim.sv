// vr_cosim: bench wrapper of vanramp_logic for ngspice's d_cosim (Verilator, vlnggen).
//
// d_cosim with Verilator reorders scalar ports, so the logic is seen through ONE input
// vector and ONE output vector. The shim maps the FIRST node of a d_cosim port list to the
// vector's MSB. Bit order (MSB first = the order of the nodes in the deck):
//
//   din[21:0]:  21 ref | 20 rst_n | 19 e | 18:11 j[7:0] | 10 wr | 9:8 addr[1:0] |
//               7:0 wdata[7:0]
//     deck:     [ref rst_n e j7 j6 j5 j4 j3 j2 j1 j0 wr a1 a0 w7 w6 w5 w4 w3 w2 w1 w0]
//
//   dout[26:0]: 26:24 band[2:0] | 23:19 trim[4:0] | 18 pen | 17:16 bst[1:0] (bst1 x16,
//               bst0 x4) | 15:10 d[5:0] | 9 fine | 8 ien | 7 irst | 6:2 m[4:0] | 1 run |
//               0 lock
//     deck:     [band2 band1 band0 trim4 trim3 trim2 trim1 trim0 pen bst1 bst0
//                d5 d4 d3 d2 d1 d0 fine ien irst m4 m3 m2 m1 m0 run lock]
//
// Both vectors stay under 32 bits (the shim builds masks with 1 << bit on int).
//
// Preset (a simulation checkpoint, as .ic presets the analog). Parameters are fixed at
// build time (the shim passes no plusargs): verilator -GPRESET=1 -GP_BAND=5 -GP_TRIM=16
// -GP_N=16, one build per corner. With PRESET = 1 an initial block sets, by hierarchical
// reference, the logic's registers to: state ACQ at boost 16, manual = 1, band P_BAND,
// trim P_TRIM, target P_N (pending and active, and the divider modulus), fine range, the
// analog controls of ACQ (run, ien, pen on, irst off), and every integrator term 0 (slope,
// feed-forward, shaper residue, mirror, DAC code). The first sampled e is not counted as a
// reversal. The deck then holds rst_n high from t = 0 (a low rst_n would still reset).
// With PRESET = 0 the logic starts from its reset; drive rst_n low for a few ref cycles.
//
// Bench code only: hierarchical writes and an initial block do not go to the flow.
module vr_cosim #(
    parameter bit PRESET = 1'b0,
    parameter int P_BAND = 0,
    parameter int P_TRIM = 16,
    parameter int P_N    = 16,
    parameter int KI     = 256,             // the logic's integral and slope gains (Q.10 fine LSB),
    parameter int KS     = 4                //   passed through for loop experiments
) (
    input  logic [21:0] din,
    output logic [26:0] dout
);

    logic [2:0] band;
    logic [4:0] trim, m;
    logic [1:0] bst;
    logic [5:0] d;
    logic       pen, fine, ien, irst, run, lock;
    /* verilator lint_off UNUSEDSIGNAL */
    logic       lol, cal_fail, ramping;    // status not carried to the deck
    /* verilator lint_on UNUSEDSIGNAL */

    vanramp_logic #(.KI(KI), .KS(KS)) u (
        .refclk (din[21]),
        .rst_n  (din[20]),
        .e      (din[19]),
        .j      (din[18:11]),
        .wr     (din[10]),
        .addr   (din[9:8]),
        .wdata  (din[7:0]),
        .band, .trim, .pen, .bst, .d, .fine, .ien, .irst, .m, .run,
        .lock, .lol, .cal_fail, .ramping
    );

    assign dout = {band, trim, pen, bst, d, fine, ien, irst, m, run, lock};

    initial begin
        if (PRESET) begin
            // registers (pending copies): manual bring-up with the preset band, trim, N
            u.u_regs.man_p  = 1'b1;
            u.u_regs.stby_p = 1'b0;
            u.u_regs.band_p = 3'(P_BAND);
            u.u_regs.trim_p = 5'(P_TRIM);
            u.u_regs.tgt_p  = 5'(P_N);
            // control: ACQ at boost 16, fine range, analog on
            u.u_ctl.state    = u.u_ctl.S_ACQ;
            u.u_ctl.n_a      = 5'(P_N);
            u.u_ctl.band     = 3'(P_BAND);
            u.u_ctl.trim     = 5'(P_TRIM);
            u.u_ctl.bst      = 2'b10;
            u.u_ctl.pen      = 1'b1;
            u.u_ctl.fine_r   = 1'b1;
            u.u_ctl.sen_r    = 1'b0;
            u.u_ctl.tclr_r   = 1'b0;
            u.u_ctl.ien      = 1'b1;
            u.u_ctl.irst     = 1'b0;
            u.u_ctl.run      = 1'b1;
            u.u_ctl.lock     = 1'b0;
            u.u_ctl.cal_fail = 1'b0;
            u.u_ctl.cft      = 1'b0;
            u.u_ctl.first    = 1'b1;
            u.u_ctl.rl       = 5'd0;
            u.u_ctl.wcnt     = 6'd0;
            u.u_ctl.wsum     = 8'sd0;
            u.u_ctl.wbad     = 1'b0;
            // divider modulus
            u.u_mash.m       = 5'(P_N);
            // loop filter: integrator terms 0
            u.u_lf.s         = '0;
            u.u_lf.mff       = '0;
            u.u_lf.r         = '0;
            u.u_lf.d         = '0;
            u.u_lf.mirror    = '0;
            u.u_lf.fine_o    = 1'b1;
        end
    end

endmodule

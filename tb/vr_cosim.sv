// d_cosim reorders scalar ports, so the logic is seen through one input and one output
// vector; the first node of a port list is the vector's MSB, and each vector stays under
// 32 bits because the shim builds its masks with 1 << bit on an int.
module vr_cosim #(
    parameter bit PRESET = 1'b0,
    parameter bit P_LOCKED = 1'b0,        // with PRESET: LOCK at x1 in place of ACQ at x16
    parameter int P_BAND = 0,
    parameter int P_TRIM = 16,
    parameter int P_N    = 16,
    parameter int KI     = 64,             // loop experiments only: Q.10 fine LSB
    parameter int KS     = 4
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
    logic       lol, cal_fail, ramping, trim_end;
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
        .lock, .lol, .cal_fail, .ramping, .trim_end
    );

    assign dout = {band, trim, pen, bst, d, fine, ien, irst, m, run, lock};

    // a simulation checkpoint: manual bring-up in ACQ at x16, or locked at x1, integrator terms 0
    initial begin
        if (PRESET) begin
            u.u_regs.man_p     = 1'b1;
            u.u_regs.stby_p    = 1'b0;
            u.u_regs.band_p    = 3'(P_BAND);
            u.u_regs.trim_p    = 5'(P_TRIM);
            u.u_regs.tgt_p     = 5'(P_N);

            u.u_ctl.state      = P_LOCKED ? u.u_ctl.S_LOCK : u.u_ctl.S_ACQ;
            u.u_ctl.man        = 1'b1;
            u.u_ctl.n_active   = 5'(P_N);
            u.u_ctl.modulus    = 5'(P_N);
            u.u_ctl.band       = 3'(P_BAND);
            u.u_ctl.trim       = 5'(P_TRIM);
            u.u_ctl.pen        = 1'b1;
            u.u_ctl.ien        = 1'b1;
            u.u_ctl.irst       = 1'b0;
            u.u_ctl.run        = 1'b1;
            u.u_ctl.lock       = P_LOCKED;
            u.u_ctl.cal_fail   = 1'b0;
            u.u_ctl.cft        = 1'b0;
            u.u_ctl.lf_fine    = 1'b1;
            u.u_ctl.lf_eon     = 1'b1;
            u.u_ctl.lf_sen     = 1'b1;
            u.u_ctl.lf_tclr    = 1'b0;
            u.u_ctl.lol_restart = !P_LOCKED;
            u.u_ctl.lol_live   = 1'b1;
            u.u_ctl.lol_expect = 1'b1;

            u.u_gear.gear      = P_LOCKED ? 2'b00 : 2'b10;
            u.u_gear.hold      = '0;
            u.u_gear.run       = '0;

            u.u_mash.m         = 5'(P_N);

            u.u_lf.s           = '0;
            u.u_lf.mff         = '0;
            u.u_lf.r           = '0;
            u.u_lf.d           = '0;
            u.u_lf.mirror      = '0;
            u.u_lf.fine_o      = 1'b1;
        end
    end

endmodule

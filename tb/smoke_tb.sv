// smoke_tb: smoke bench of vanramp_logic around a tiny behavioural phase model.
// Icarus: iverilog -g2012 -s smoke_tb (tb/Makefile.frag, target rtl-smoke).
//
// The phase model (real numbers, one update each half reference cycle):
//   theta   time by which fdiv leads ref at the detector (> 0: ring fast, e = 1)
//   y       fractional frequency error of the ring:
//           y = y0 + KV*v_rc + pen*(up ? +1 : -1)*DFP(trim)*boost,   up = eb = !e
//   theta  += y*T/2 each half cycle (a fast ring makes fdiv early)
//   v_diff += (L*d + DAC_OFS)*T/2 each half cycle, L = I_lsb/C_int per code
//   v_rc   follows v_diff through the 10 MHz RC (exact first-order step)
// Numbers of doc/blocks.md: fine LSB I_lsb/8 = 6.25 nA into C_int = 2 pF (3125 V/s a
// code), full LSB 8x; ring gain 500 MHz/V at 800 MHz (KV = 0.625 /V); proportional step
// DFP(trim) = 0.5e-4 * 10^(trim/31) (5 to 50 nA, about 8 % a code; trim 16: 1.64e-4);
// boost x4, x16. The detector adds Gaussian noise of 2 ps rms (fixed seed) and the DAC an
// offset of 0.1 fine LSB at every code (a leakage for the slope estimator to learn).
// Latencies (R10): the detector samples theta at ref rising; e (and up = eb, straight to
// the proportional path) change at ref falling; the logic samples e at the next ref rising
// and changes d and bst just after it.
//
// Cases: reset values; the calibrated start stops at a seam with cal_fail; manual bring-up
// to ACQ; lock from +-300 ps phase error and from +-0.05 % frequency error (boost 16 -> 4
// -> 1, lock, phase held, lock kept, leakage learned); targets 7 and 17 refused with
// cal_fail, the loop undisturbed; a valid target clears cal_fail; loop filter in the full
// range and with a saturated code (the residue saturates); MASH 1-1-1 mean, range, and
// m = N with enable low or frac 0. Last line: `N passed, M failed`.
`timescale 1ns / 1ps
module smoke_tb;

    // ---- model constants -----------------------------------------------------------
    localparam real T       = 20.0e-9;              // reference period
    localparam real LSB_F   = 6.25e-9 / 2.0e-12;    // fine code: V/s into the integrator
    localparam real KV      = 500.0e6 / 800.0e6;    // ring: fractional gain per volt
    localparam real TAU_RC  = 1.0 / (6.2831853 * 10.0e6);
    localparam real SIG_DET = 2.0e-12;              // detector noise, rms
    parameter  real OFS_LSB = 0.1;                  // DAC offset, fine LSB
    localparam real DAC_OFS = OFS_LSB * LSB_F;      // DAC offset, V/s

    // ---- DUT -----------------------------------------------------------------------
    logic       refclk = 1'b0, rst_n = 1'b0, e = 1'b0, wr = 1'b0;
    logic [1:0] addr = 2'd0;
    logic [7:0] wdata = 8'd0, j = 8'd0;
    logic [2:0] band;
    logic [4:0] trim, m;
    logic [1:0] bst;
    logic signed [5:0] d;
    logic       pen, fine, ien, irst, run, lock, lol, cal_fail, ramping;

    vanramp_logic dut (
        .refclk, .rst_n, .e, .j, .wr, .addr, .wdata,
        .band, .trim, .pen, .bst, .d, .fine, .ien, .irst, .m, .run,
        .lock, .lol, .cal_fail, .ramping
    );

    // ---- model state ---------------------------------------------------------------
    real    theta, y0, vdiff, vrc;
    parameter int SEED = 12345;                       // detector noise seed (fixed)
    integer seed = SEED;
    integer npass = 0, nfail = 0;
    integer cyc = 0;                                  // reference cycles since time 0

    // ---- bookkeeping ---------------------------------------------------------------
    task automatic check(input string name, input bit ok, input string info);
        if (ok) npass++;
        else    nfail++;
        $display("%s %-34s %s", ok ? "PASS" : "FAIL", name, info);
    endtask

    function automatic real boostf();
        return bst[1] ? 16.0 : (bst[0] ? 4.0 : 1.0);
    endfunction

    function automatic real dfp();
        return 0.5e-4 * (10.0 ** (real'(trim) / 31.0));
    endfunction

    // one half reference cycle of the analog
    task automatic half();
        real y, a;
        if (irst) begin
            vdiff = 0.0;
            vrc   = 0.0;
        end else if (ien) begin
            vdiff = vdiff + (real'(d) * LSB_F * (fine ? 1.0 : 8.0) + DAC_OFS) * (T / 2.0);
        end
        a   = 1.0 - $exp(-(T / 2.0) / TAU_RC);
        vrc = vrc + (vdiff - vrc) * a;
        if (run) begin
            y = y0 + KV * vrc;
            if (pen) y = y + (e ? -1.0 : 1.0) * dfp() * boostf();
            theta = theta + y * (T / 2.0);
        end
    endtask

    // one reference cycle: ref rising (detector samples, logic steps), half, ref falling
    // (e and up change), half
    task automatic step();
        bit q;
        q = (theta + SIG_DET * real'($dist_normal(seed, 0, 1000)) / 1000.0) > 0.0;
        refclk = 1'b1;
        #1;
        half();
        #9;
        refclk = 1'b0;
        e = q;
        #1;
        half();
        #9;
        cyc++;
    endtask

    task automatic write(input logic [1:0] a, input logic [7:0] v);
        wr = 1'b1; addr = a; wdata = v;
        step();
        wr = 1'b0;
    endtask

    // ---- a locking run ------------------------------------------------------------
    // Start from ACQ entry with the given phase and frequency error; run ncyc cycles.
    task automatic lock_case(input string name, input real th0, input real fy0,
                             input integer ncyc);
        integer c, c4, c1, clock, ndrop, nboost, bprev, bcur;
        real    tmax, thmax_end;
        string  s;
        theta = th0;
        y0    = fy0;
        // re-enter ACQ by rewriting the manual band and trim (band 5, trim 16)
        write(2'd3, {3'd5, 5'd16});
        c4 = -1; c1 = -1; clock = -1; ndrop = 0; nboost = 0; thmax_end = 0.0; tmax = 0.0;
        bprev = 16;
        for (c = 0; c < ncyc; c++) begin
            step();
            bcur = int'(boostf());
            if (bcur != bprev) nboost++;
            if (c4 < 0 && bcur == 4) c4 = c;
            if (c1 < 0 && bcur == 1) c1 = c;
            if (clock < 0 && lock) clock = c;
            if (clock >= 0 && !lock) ndrop++;
            bprev = bcur;
            if (theta > tmax || -theta > tmax) tmax = (theta > 0.0) ? theta : -theta;
            if (c >= ncyc - 200) begin
                if (theta > thmax_end || -theta > thmax_end)
                    thmax_end = (theta > 0.0) ? theta : -theta;
            end
        end
        $sformat(s, "boost4 at %0d, boost1 at %0d, %0d gear changes, lock at %0d (%0.2f us)",
                 c4, c1, nboost, clock, real'(clock) * T * 1.0e6);
        check({name, "_gears"}, c4 >= 0 && c1 > c4 && bcur == 1 && nboost <= 8, s);
        check({name, "_lock"}, clock > 0 && clock < ncyc - 400, s);
        $sformat(s, "lock dropped %0d cycles after lock", ndrop);
        check({name, "_held"}, ndrop == 0, s);
        $sformat(s, "max |theta| over the last 200 cycles %0.1f ps (largest %0.1f ps)",
                 thmax_end * 1.0e12, tmax * 1.0e12);
        check({name, "_phase"}, thmax_end < 25.0e-12, s);
        $sformat(s, "s = %0.4f fine LSB, DAC offset %0.4f", real'(dut.u_lf.s) / 1024.0,
                 DAC_OFS / LSB_F);
        check({name, "_leak"}, (real'(dut.u_lf.s) / 1024.0 + DAC_OFS / LSB_F) < 0.03 &&
                               (real'(dut.u_lf.s) / 1024.0 + DAC_OFS / LSB_F) > -0.03, s);
    endtask

    // ---- loop filter and MASH alone ------------------------------------------------
    logic       lf_clk = 1'b0, lf_e = 1'b0, lf_fine = 1'b0, lf_mld = 1'b0;
    logic [1:0] lf_gear = 2'b10;
    logic signed [1:0]  lf_p = 2'sd0;
    logic signed [18:0] lf_mff_in = '0;
    logic signed [5:0]  lf_d;
    logic               lf_fine_o;
    logic signed [15:0] lf_mir;
    logic signed [16:0] lf_s;
    logic signed [18:0] lf_mff;

    vr_lf u_lf (
        .clk(lf_clk), .rst_n, .e(lf_e), .en(1'b1), .fine(lf_fine), .eon(1'b1), .sen(1'b0),
        .clr(1'b0), .tclr(1'b0), .gear(lf_gear), .p(lf_p), .mld(lf_mld), .mff_in(lf_mff_in),
        .d(lf_d), .fine_o(lf_fine_o), .mirror(lf_mir), .s(lf_s), .mff(lf_mff)
    );

    logic        mh_clk = 1'b0, mh_en = 1'b0;
    logic [15:0] mh_frac = 16'd0;
    logic [4:0]  mh_n = 5'd12, mh_m;

    vr_mash u_mash (
        .clk(mh_clk), .rst_n, .en(mh_en), .frac(mh_frac), .n(mh_n), .m(mh_m)
    );

    // inputs settle 1 ns before each rising edge
    task automatic lf_tick();
        #1; lf_clk = 1'b1; #1; lf_clk = 1'b0;
    endtask

    task automatic mh_tick();
        #1; mh_clk = 1'b1; #1; mh_clk = 1'b0;
    endtask

    // ---- the cases -----------------------------------------------------------------
    initial begin : main
        integer i, sum, mn, mx, nbad, dmax_after;
        real    mean;
        string  s;

        theta = 0.0; y0 = 0.0; vdiff = 0.0; vrc = 0.0;

        // reset
        rst_n = 1'b0;
        repeat (3) step();
        repeat (2) begin lf_tick(); mh_tick(); end     // the blocks alone take their reset too
        check("reset_outputs", !run && !ien && irst && !pen && band == 3'd0 && d == 6'sd0 &&
              !lock && !lol && !cal_fail && !ramping && bst == 2'b00 && m == 5'd16,
              "run 0, ien 0, irst 1, pen 0, band 0, d 0, bst 0, m 16, status 0");

        // calibrated start: not built yet, stops at a seam with cal_fail
        rst_n = 1'b1;
        repeat (4) step();
        check("seam_cal_fail", cal_fail && !run && irst && dut.u_ctl.state == 4'd15,
              "manual = 0: RESET -> BIAS -> NOTBUILT, cal_fail 1, analog off");

        // manual bring-up: target 16, band 5, trim 16, manual
        write(2'd0, 8'd16);
        write(2'd3, {3'd5, 5'd16});
        write(2'd2, 8'h02);
        repeat (3) step();
        check("bringup_acq", run && ien && !irst && pen && fine && band == 3'd5 &&
              trim == 5'd16 && m == 5'd16 && !cal_fail && dut.u_ctl.state == 4'd5,
              "manual = 1: ACQ, band 5, trim 16, m 16, run, ien, pen, fine");

        // locking runs (each re-enters ACQ at boost 16)
        lock_case("ph_p300ps", 300.0e-12, 0.0, 3000);
        lock_case("ph_m300ps", -300.0e-12, 0.0, 3000);
        lock_case("fr_p0p05pct", 0.0, 5.0e-4, 3000);
        lock_case("fr_m0p05pct", 0.0, -5.0e-4, 3000);

        // targets outside 8..16: refused with cal_fail, loop undisturbed
        write(2'd0, 8'd7);
        repeat (20) step();
        check("target_7", cal_fail && lock && m == 5'd16, "cal_fail 1, lock kept, m 16");
        write(2'd0, 8'd17);
        repeat (20) step();
        check("target_17", cal_fail && lock && m == 5'd16, "cal_fail 1, lock kept, m 16");
        write(2'd0, 8'd16);
        repeat (2) step();
        check("target_16_clears", !cal_fail && m == 5'd16 && bst == 2'b10,
              "cal_fail 0, ACQ at boost 16");

        // loop filter alone, full range: u = +4 fine LSB (Ki x16) -> mean d = 0.5
        lf_fine = 1'b0; lf_gear = 2'b10; lf_e = 1'b0;
        sum = 0;
        for (i = 0; i < 64; i++) begin lf_tick(); sum += lf_d; end
        // the mirror holds the codes delivered before the last one: 8 fine LSB a code
        $sformat(s, "sum of d %0d over 64 cycles, mirror %0d fine LSB cycles (%0d expected)",
                 sum, lf_mir, 8 * (sum - lf_d));
        check("lf_full_range", sum == 32 && lf_mir == 16'(8 * (sum - lf_d)), s);
        // a feed-forward beyond full scale saturates d; the residue stays within 8 LSB
        lf_fine = 1'b1; lf_gear = 2'b00; lf_mff_in = 19'sd40 <<< 10; lf_mld = 1'b1; lf_p = 2'sd1;
        lf_tick();
        lf_mld = 1'b0;
        for (i = 0; i < 100; i++) lf_tick();
        nbad = (lf_d != 6'sd31) ? 1 : 0;
        lf_p = 2'sd0;
        lf_tick();
        dmax_after = lf_d;
        $sformat(s, "d = 31 while saturated; first d after p = 0: %0d (<= 8 + Ki)", dmax_after);
        check("lf_saturation", nbad == 0 && dmax_after <= 8 && u_lf.r <= (8 <<< 10), s);

        // MASH 1-1-1: mean, range, and m = N with enable low or frac 0
        mh_n = 5'd12; mh_en = 1'b0; mh_frac = 16'h2aab;
        nbad = 0;
        for (i = 0; i < 16; i++) begin mh_tick(); if (mh_m != 5'd12) nbad++; end
        check("mash_off", nbad == 0, "en 0: m = N every cycle");
        mh_en = 1'b1; mh_frac = 16'd0;
        for (i = 0; i < 16; i++) begin mh_tick(); if (mh_m != 5'd12) nbad++; end
        check("mash_frac0", nbad == 0, "frac 0: m = N every cycle");
        mh_frac = 16'h2aab;
        sum = 0; mn = 99; mx = -99;
        mh_tick();
        for (i = 0; i < 65536; i++) begin
            mh_tick();
            sum += int'(mh_m) - 12;
            if (int'(mh_m) - 12 < mn) mn = int'(mh_m) - 12;
            if (int'(mh_m) - 12 > mx) mx = int'(mh_m) - 12;
        end
        mean = real'(sum) / 65536.0;
        $sformat(s, "mean c %0.6f for %0.6f, c in %0d..%0d", mean, 10923.0 / 65536.0, mn, mx);
        check("mash_mean", (mean - 10923.0 / 65536.0) < 1.0e-4 &&
              (mean - 10923.0 / 65536.0) > -1.0e-4 && mn >= -3 && mx <= 4, s);

        $display("%0d passed, %0d failed", npass, nfail);
        $finish;
    end

endmodule

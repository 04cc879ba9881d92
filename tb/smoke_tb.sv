`timescale 1ns / 1ps
module smoke_tb;

    // loop numbers at tt, from the logic bench's parameter set
    localparam real T       = 20.0e-9;
    localparam real LSB_F   = 2816.8;               // fine code, V/s into the integrator (dac_fine_vps)
    localparam real TAU_RC  = 17.9e-9;              // rc_tau_s
    parameter  real OFS_LSB = 0.1;                  // DAC offset, fine LSB
    // charge a code change moves at once, fine LSB-cycles a code step against its direction
    // (the tt DAC's dac_code_step_lsb)
    parameter  real CODE_STEP = 0.35;
    parameter  int  SEED    = 12345;

    // ---- DUT ----
    logic       refclk = 1'b0, rst_n = 1'b0, e = 1'b0, wr = 1'b0;
    logic [1:0] addr = 2'd0;
    logic [7:0] wdata = 8'd0, j = 8'd0;
    logic [2:0] band;
    logic [4:0] trim, m;
    logic [1:0] bst;
    logic signed [5:0] d;
    logic       pen, fine, ien, irst, run, lock, lol, cal_fail, ramping, trim_end;

    vanramp_logic dut (
        .refclk, .rst_n, .e, .j, .wr, .addr, .wdata,
        .band, .trim, .pen, .bst, .d, .fine, .ien, .irst, .m, .run,
        .lock, .lol, .cal_fail, .ramping, .trim_end
    );

    // ---- behavioural loop ----
    real    vdiff, vrc, rc, sigma, scale, fshift;
    integer jpos;
    logic signed [5:0] d_last = '0;
    logic   ien_last = 1'b0, irst_last = 1'b1;
    bit     dead;
    integer seed = SEED;
    integer npass = 0, nfail = 0;
    integer cyc = 0;
    integer band_800;

    // ring_f_hz_b at V_diff = 0, Hz
    function automatic real f_zero(input integer b);
        case (b)
            0: return 292.59e6;
            1: return 318.73e6;
            2: return 366.19e6;
            3: return 408.26e6;
            4: return 565.79e6;
            5: return 674.11e6;
            6: return 927.44e6;
            default: return 1260.83e6;
        endcase
    endfunction

    // ring_f_hz_b's slope between -0.2 V and +0.2 V, Hz/V
    function automatic real g_zero(input integer b);
        case (b)
            0: return 235.60e6;
            1: return 256.87e6;
            2: return 294.74e6;
            3: return 329.02e6;
            4: return 452.68e6;
            5: return 538.60e6;
            6: return 724.80e6;
            default: return 945.99e6;
        endcase
    endfunction

    // ring_kistv_hz_per_a, Hz/A into istv
    function automatic real k_istv(input integer b);
        case (b)
            0: return 1.3752e12;
            1: return 1.4929e12;
            2: return 1.6691e12;
            3: return 1.8913e12;
            4: return 2.6062e12;
            5: return 3.0874e12;
            6: return 3.9422e12;
            default: return 4.3434e12;
        endcase
    endfunction

    function automatic real band_centre(input integer b);
        return scale * f_zero(b);
    endfunction

    function automatic real band_gain(input integer b);
        return scale * g_zero(b);
    endfunction

    // TRIM's choice: the smallest |V_diff| for f
    function automatic integer band_for(input real f);
        integer b, best;
        best = 0;
        for (b = 1; b < 8; b++)
            if (absr(f - band_centre(b)) / band_gain(b) < absr(f - band_centre(best)) / band_gain(best))
                best = b;
        return best;
    endfunction

    function automatic real ip(input integer t);
        return 5.0e-9 * (10.0 ** (real'(t) / 31.0));
    endfunction

    function automatic real boostf();
        return bst[1] ? 16.0 : (bst[0] ? 4.0 : 1.0);
    endfunction

    function automatic real fring();
        real f;
        f = band_centre(band) + band_gain(band) * vrc + fshift;
        if (pen) f = f + (e ? -1.0 : 1.0) * ip(trim) * boostf() * scale * k_istv(band);
        return f;
    endfunction

    // time by which fdiv leads ref (> 0: ring fast)
    function automatic real theta();
        real f;
        f = fring();
        return (rc < real'(m) / 2.0) ? rc / f : (rc - real'(m)) / f;
    endfunction

    function automatic logic [7:0] johnson(input integer p);
        return (p <= 8) ? 8'((16'd1 << p) - 16'd1) : 8'(8'hff << (p - 8));
    endfunction

    task automatic half();
        real f, a;
        if (d != d_last && ien && ien_last && !irst && !irst_last)
            vdiff = vdiff + CODE_STEP * (real'(d) - real'(d_last)) * LSB_F * T;
        d_last    = d;
        ien_last  = ien;
        irst_last = irst;
        if (irst) begin
            vdiff = 0.0;
            vrc   = 0.0;
        end else if (ien) begin
            vdiff = vdiff + (real'(d) * LSB_F * (fine ? 1.0 : 8.0) + OFS_LSB * LSB_F) * (T / 2.0);
        end
        a   = 1.0 - $exp(-(T / 2.0) / TAU_RC);
        vrc = vrc + (vdiff - vrc) * a;
        if (run) begin
            f  = fring();
            rc = rc + f * (T / 2.0);
            while (rc >= real'(m)) begin
                rc = rc - real'(m);
                if (!dead) jpos = (jpos + 1) % 16;
            end
        end else begin
            rc   = 0.0;
            jpos = 0;
        end
        j = johnson(jpos);
    endtask

    // ref rising: the detector samples, the logic steps; ref falling: e and up change
    task automatic step();
        bit  q;
        real th;
        th = theta() + sigma * real'($dist_normal(seed, 0, 1000)) / 1000.0;
        q  = run && !dead && th > 0.0;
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

    task automatic check(input string name, input bit ok, input string info);
        if (ok) npass++;
        else    nfail++;
        $display("%s %-26s %s", ok ? "PASS" : "FAIL", name, info);
    endtask

    function automatic real absr(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    // the model set to f at the current band, with the DAC's charge for it
    task automatic place(input real f, input real th0);
        vdiff = (f - band_centre(band) - fshift) / band_gain(band);
        vrc   = vdiff;
        rc    = (th0 >= 0.0) ? th0 * f : real'(m) + th0 * f;
    endtask

    // ---- acquisition from the manual bring-up, entered at x16 ----
    task automatic acq_case(input string name, input real th0, input real dfrac,
                            input integer ncyc);
        integer c, c4, c1, clock, ndrop, nchange, bprev, bcur, w;
        real    win [4], tmax, tend;
        string  s;
        write(2'd3, {3'(band_800), 5'd16});
        place(800.0e6 * (1.0 + dfrac), th0);
        c4 = -1; c1 = -1; clock = -1; ndrop = 0; nchange = 0; bprev = 16;
        tmax = 0.0; tend = 0.0;
        for (w = 0; w < 4; w++) win[w] = 0.0;
        for (c = 0; c < ncyc; c++) begin
            for (w = 0; w < 4; w++)
                if (c >= 30 + 10 * w && c < 50 + 10 * w && absr(theta()) > win[w])
                    win[w] = absr(theta());
            if (absr(theta()) > tmax) tmax = absr(theta());
            if (c >= ncyc - 200 && absr(theta()) > tend) tend = absr(theta());
            step();
            bcur = int'(boostf());
            if (bcur != bprev) nchange++;
            if (c4 < 0 && bcur == 4) c4 = c;
            if (c1 < 0 && bcur == 1) c1 = c;
            if (clock < 0 && lock) clock = c;
            if (clock >= 0 && !lock) ndrop++;
            bprev = bcur;
        end
        $sformat(s, "x4 at %0d, x1 at %0d, %0d gear changes, lock at %0d (%0.2f us)",
                 c4, c1, nchange, clock, real'(clock) * T * 1.0e6);
        check({name, "_gears"}, c4 >= 32 && c1 >= c4 + 32 && bcur == 1 && nchange == 2, s);
        $sformat(s, "max |phase| %0.1f / %0.1f / %0.1f / %0.1f ps over 30..50 / 40..60 / 50..70 / 60..80",
                 win[0] * 1.0e12, win[1] * 1.0e12, win[2] * 1.0e12, win[3] * 1.0e12);
        check({name, "_settle"}, win[3] < 50.0e-12, s);
        check({name, "_lock"}, clock > 0 && clock < ncyc - 400 && ndrop == 0 && !lol, "lock held, no lol");
        $sformat(s, "max |phase| over the last 200 cycles %0.1f ps (largest %0.1f ps)",
                 tend * 1.0e12, tmax * 1.0e12);
        check({name, "_phase"}, tend < 25.0e-12, s);
        $sformat(s, "s = %0.4f fine LSB, DAC offset %0.4f", real'(dut.u_lf.s) / 16384.0, OFS_LSB);
        check({name, "_leak"}, absr(real'(dut.u_lf.s) / 16384.0 + OFS_LSB) < 0.03, s);
    endtask

    // ---- cycles until a condition, bounded ----
    integer waited;
    task automatic run_until_state(input logic [3:0] st, input integer limit);
        waited = 0;
        while (dut.u_ctl.state != st && waited < limit) begin
            step();
            waited++;
        end
    endtask

    // ---- TRIM's seed and BWCAL's goal, reckoned with this model's gains ----
    function automatic real step_ps(input integer t, input integer n, input integer b);
        return ip(t) * scale * k_istv(b) * T / (real'(n) * 50.0e6) * 1.0e12;
    endfunction

    // the smallest trim within half a step of TRIM_GOAL * N * k_b / 2^20 codes of Ip(0) / 64,
    // k_b = 4 f_ref / (G_b * LSB_F * T) being what SEARCH measures here
    function automatic integer seed_for(input integer n, input integer b);
        real    goal;
        integer t;
        goal = real'(dut.u_bwcal.TRIM_GOAL) * real'(n) * 4.0 * 50.0e6 / (band_gain(b) * LSB_F * T) / 1048576.0;
        t = 0;
        while (t < 31 && 27.0 * 64.0 * (10.0 ** (real'(t) / 31.0)) < 26.0 * goal) t++;
        return t;
    endfunction

    // the trim at which K_BB * delta gives bw, with K_BB = sqrt(2 / pi) / sigma
    function automatic integer trim_for_bw(input real bw, input real sig, input integer n, input integer b);
        real delta;
        delta = 6.2831853 * bw * T * sig / $sqrt(2.0 / 3.1415927);
        return int'($floor(31.0 * $log10(delta * real'(n) * 50.0e6 / (T * scale * k_istv(b)) / 5.0e-9) + 0.5));
    endfunction

    // ---- a calibrated start from the present state, target n written ----
    integer t_bias, t_search, t_trim, t_fll, t_acq, t_bwcal, t_lock;
    real    worst_c, worst_g;

    task automatic calibrated(input string name, input logic [7:0] n);
        integer b, c, ring_on;
        real    f_meas, g_meas, err_c, err_g;
        string  s;
        write(2'd0, n);
        run_until_state(4'd1, 4);
        t_bias = cyc;
        c = 0; ring_on = 0;
        while (dut.u_ctl.state == 4'd1 && c < 1000) begin
            if (run) ring_on++;
            step(); c++;
        end
        check({name, "_bias"}, c >= 500 && c < 510 && ring_on == 0 && dut.u_ctl.state == 4'd2,
              $sformatf("BIAS held %0d cycles, ring stopped", c));
        t_search = cyc;
        run_until_state(4'd3, 90000);
        t_trim = cyc;
        worst_c = 0.0; worst_g = 0.0;
        for (b = 0; b < 8; b++) begin
            f_meas = real'(dut.u_search.centre[b]) / 1024.0 * 50.0e6;
            g_meas = (50.0e6 / 1024.0) / (real'(dut.u_search.gain_k[b]) / 4096.0 * LSB_F * T);
            err_c  = (f_meas - band_centre(b)) / band_centre(b);
            err_g  = (g_meas - band_gain(b)) / band_gain(b);
            $display("- band %0d: f_b %0.2f MHz (model %0.2f), G_b %0.1f MHz/V (model %0.1f)",
                     b, f_meas / 1.0e6, band_centre(b) / 1.0e6, g_meas / 1.0e6, band_gain(b) / 1.0e6);
            if (absr(err_c) > worst_c) worst_c = absr(err_c);
            if (absr(err_g) > worst_g) worst_g = absr(err_g);
        end
        $sformat(s, "SEARCH %0d cycles; worst f_b %0.3f %%, worst G_b %0.2f %%",
                 t_trim - t_search, worst_c * 100.0, worst_g * 100.0);
        check({name, "_table"}, worst_c < 1.0e-3 && worst_g < 0.03 && dut.u_search.valid, s);
    endtask

    task automatic to_lock(input string name, input integer band_want);
        real    f_meas, v_est, ratio;
        integer seed;
        string  s;
        run_until_state(4'd4, 400);
        t_fll = cyc;
        seed = seed_for(int'(dut.u_ctl.n_active), band_want);
        $sformat(s, "band %0d (%0d expected), trim seed %0d (%0d expected, %0.2f ps)", band, band_want, trim, seed,
                 step_ps(seed, int'(dut.u_ctl.n_active), band_want));
        check({name, "_trim_seed"}, band == 3'(band_want) && int'(trim) >= seed - 1 && int'(trim) <= seed + 1, s);
        run_until_state(4'd5, 40000);
        t_acq = cyc;
        f_meas = band_centre(band) + band_gain(band) * vrc;
        ratio  = f_meas / (50.0e6 * real'(dut.u_ctl.n_active)) - 1.0;
        $sformat(s, "FLL %0d cycles, %0d iterations, leaves %0.4f %% from target",
                 t_acq - t_fll, dut.u_ctl.fiter, ratio * 100.0);
        check({name, "_fll"}, dut.u_ctl.state == 4'd5 && absr(ratio) < 1.0e-3, s);
        run_until_state(4'd6, 20000);
        t_bwcal = cyc;
        // BWCAL's longest path: 16 steps of 2 and 12 of 1, 4163 cycles each
        run_until_state(4'd7, 120000);
        t_lock = cyc;
        $sformat(s, "ACQ %0d cycles, BWCAL and ACQ %0d cycles, trim %0d, trim_end %0d",
                 t_bwcal - t_acq, t_lock - t_bwcal, trim, trim_end);
        check({name, "_lock"}, lock && !cal_fail && !lol && dut.u_ctl.calibrated, s);
        step();
        v_est = real'(dut.u_lf.mirror) * LSB_F * T;
        $sformat(s, "mirror %0.4f V at lock, model V_diff %0.4f V", v_est, vdiff);
        check({name, "_mirror"}, absr(v_est - vdiff) < 0.01, s);
        $display("- %s: BIAS at %0d, SEARCH %0d, TRIM %0d, FLL %0d, ACQ %0d, BWCAL %0d, LOCK %0d",
                 name, t_bias, t_search, t_trim, t_fll, t_acq, t_bwcal, t_lock);
    endtask

    // ---- loop filter and MASH alone ----
    logic       lf_clk = 1'b0, lf_e = 1'b0, lf_fine = 1'b0, lf_mld = 1'b0;
    logic [1:0] lf_gear = 2'b10;
    logic signed [1:0]  lf_p = 2'sd0;
    logic signed [18:0] lf_mff_in = '0;
    logic signed [5:0]  lf_d;
    logic               lf_fine_o;
    logic signed [15:0] lf_mir;
    logic signed [16:0] lf_s;
    logic signed [18:0] lf_mff;
    logic               lf_seek = 1'b0;
    logic signed [15:0] lf_goal = '0;

    vr_lf #(.KI(256)) u_lf (
        .clk(lf_clk), .rst_n, .e(lf_e), .en(1'b1), .fine(lf_fine), .eon(1'b1), .sen(1'b0),
        .clr(1'b0), .tclr(1'b0), .kup(1'b0), .gear(lf_gear), .p(lf_p), .mld(lf_mld), .mff_in(lf_mff_in),
        .seek(lf_seek), .goal(lf_goal), .probe(8'sd0), .zld(1'b0), .zval(16'sd0),
        .d(lf_d), .fine_o(lf_fine_o), .mirror(lf_mir), .s(lf_s), .mff(lf_mff)
    );

    logic        mh_clk = 1'b0, mh_en = 1'b0;
    logic [15:0] mh_frac = 16'd0;
    logic [4:0]  mh_n = 5'd12, mh_m;

    vr_mash u_mash (
        .clk(mh_clk), .rst_n, .en(mh_en), .frac(mh_frac), .n(mh_n), .m(mh_m)
    );

    task automatic lf_tick();
        #1; lf_clk = 1'b1; #1; lf_clk = 1'b0;
    endtask

    task automatic mh_tick();
        #1; mh_clk = 1'b1; #1; mh_clk = 1'b0;
    endtask

    initial begin : main
        integer i, sum, mn, mx, nbad, dmax_after, n16, c, g4, nb, bw_trim;
        real    mean;
        string  s;

        vdiff = 0.0; vrc = 0.0; rc = 0.0; jpos = 0; dead = 1'b0; sigma = 2.0e-12;
        scale = 1.0; fshift = 0.0;
        band_800 = band_for(800.0e6);

        // reset
        rst_n = 1'b0;
        repeat (3) step();
        repeat (2) begin lf_tick(); mh_tick(); end
        check("reset_outputs", !run && !ien && irst && !pen && band == 3'd0 && d == 6'sd0 &&
              !lock && !lol && !cal_fail && !ramping && !trim_end && bst == 2'b00 && m == 5'd16,
              "run 0, ien 0, irst 1, pen 0, band 0, d 0, bst 0, m 16, status 0");

        // calibrated start with a dead divider: three tries, then FAIL
        dead  = 1'b1;
        rst_n = 1'b1;
        step();
        run_until_state(4'd11, 3000);
        check("dead_divider_fail", dut.u_ctl.state == 4'd11 && dut.u_ctl.tries == 2'd3 &&
              cal_fail && band == 3'd0,
              $sformatf("FAIL after %0d cycles, three tries, band %0d", cyc, band));

        // calibrated start at the tt numbers, target 16
        dead  = 1'b0;
        sigma = 7.25e-12;
        calibrated("cal_tt", 8'd16);
        to_lock("cal_tt", band_800);
        bw_trim = trim_for_bw(2.1e6, sigma, 16, band_800);
        check("cal_tt_bwcal", int'(trim) >= bw_trim - 2 && int'(trim) <= bw_trim + 2 && !trim_end,
              $sformatf("BWCAL trim %0d for the 2.1 MHz goal, set at trim %0d and 7.25 ps", trim, bw_trim));
        write(2'd0, 8'd17);
        repeat (20) step();
        check("cal_target_17", cal_fail && lock, "refused: cal_fail 1, lock kept");
        // a covered target: TRIM, FLL and ACQ to LOCK on the new seed plus BWCAL's offset
        write(2'd0, 8'd12);
        c = 0; nb = 0;
        while (!(lock && m == 5'd12) && c < 70000) begin
            step(); c++;
            if (dut.u_ctl.state == 4'd6) nb++;
        end
        check("cal_target_12", lock && m == 5'd12 && !cal_fail && nb == 0 &&
              int'(trim) == int'(dut.u_ctl.seed) + int'(dut.u_ctl.trim_off),
              $sformatf("LOCK at m %0d after %0d cycles, band %0d, trim %0d (seed %0d, offset %0d), %0d cycles in BWCAL",
                        m, c, band, trim, dut.u_ctl.seed, dut.u_ctl.trim_off, nb));

        // a ring fast enough that no band reaches 400 MHz, so target 8 fails: band 0 at -EDGE on
        // 440 MHz, which keeps band 7 within SEARCH's count of 64 f_ref
        scale = 1.1 * 400.0e6 / (f_zero(0) - real'(dut.u_ctl.EDGE) * LSB_F * T * g_zero(0));
        rst_n = 1'b0;
        repeat (3) step();
        rst_n = 1'b1;
        calibrated("cal_fast", 8'd8);
        run_until_state(4'd11, 400);
        repeat (200) step();
        check("cal_fast_fail_8", dut.u_ctl.state == 4'd11 && cal_fail && band == 3'd0 && run &&
              absr(vdiff + real'(dut.u_ctl.EDGE) * LSB_F * T) < 5.0e-3,
              $sformatf("FAIL: band %0d, V_diff %0.3f V, cal_fail %0d", band, vdiff, cal_fail));
        write(2'd0, 8'd16);
        to_lock("cal_fast", band_for(800.0e6));
        write(2'd0, 8'd8);
        repeat (20) step();
        check("cal_fast_target_8", cal_fail && lock && m == 5'd16,
              "outside every band: refused, cal_fail 1, lock kept");

        // manual bring-up: the band for 800 MHz, trim 16, target 16
        scale = 1.0;
        sigma = 2.0e-12;
        rst_n = 1'b0;
        repeat (3) step();
        rst_n = 1'b1;
        write(2'd0, 8'd16);
        write(2'd3, {3'(band_800), 5'd16});
        write(2'd2, 8'h02);
        repeat (3) step();
        check("bringup_acq", run && ien && !irst && pen && fine && band == 3'(band_800) &&
              trim == 5'd16 && m == 5'd16 && !cal_fail && dut.u_ctl.state == 4'd5,
              $sformatf("manual: ACQ, band %0d, trim 16, m 16, run, ien, pen, fine", band_800));

        acq_case("ph_p300ps", 300.0e-12, 0.0, 3000);
        acq_case("ph_m300ps", -300.0e-12, 0.0, 3000);
        acq_case("fr_p0p05pct", 0.0, 5.0e-4, 3000);
        acq_case("fr_m0p05pct", 0.0, -5.0e-4, 3000);

        // a shift that x1's integral cannot take up within LOCK's 128-cycle window: one gear up
        // in place, no loss of lock
        fshift = 500.0e3;
        n16 = 0; g4 = -1;
        for (c = 0; c < 600; c++) begin
            step();
            if (bst == 2'b10) n16++;
            if (g4 < 0 && bst == 2'b01) g4 = c;
        end
        check("lock_gear_up", g4 > 40 && n16 == 0 && !lol,
              $sformatf("x4 at %0d, cycles at x16 %0d, lol %0d", g4, n16, lol));
        fshift = 0.0;
        run_until_state(4'd7, 3000);
        check("lock_relock", lock && !lol, $sformatf("LOCK %0d cycles after the shift ends", waited));

        // targets outside 8..16
        write(2'd0, 8'd7);
        repeat (20) step();
        check("target_7", cal_fail && lock && m == 5'd16, "cal_fail 1, lock kept, m 16");
        write(2'd0, 8'd17);
        repeat (20) step();
        check("target_17", cal_fail && lock && m == 5'd16, "cal_fail 1, lock kept, m 16");
        write(2'd0, 8'd16);
        repeat (2) step();
        check("target_16_clears", !cal_fail && m == 5'd16 && bst == 2'b10,
              "cal_fail 0, ACQ at x16");
        run_until_state(4'd7, 3000);

        // a ring three times too fast: loss of lock from the count
        scale = 3.0;
        c = 0;
        while (!lol && c < 400) begin step(); c++; end
        check("lol_3x", lol && !lock && dut.u_ctl.state == 4'd4,
              $sformatf("lol after %0d cycles, FLL", c));
        scale = 1.0;
        write(2'd3, {3'(band_800), 5'd16});
        place(800.0e6, 0.0);
        run_until_state(4'd7, 3000);

        // a divider that stops in LOCK: all off, then three tries and FAIL
        dead = 1'b1;
        c = 0;
        while (run && c < 400) begin step(); c++; end
        check("dead_in_lock", !run && band == 3'd0 && irst && dut.u_ctl.state == 4'd1,
              $sformatf("ring and divider off after %0d cycles, band 0", c));
        run_until_state(4'd11, 2000);
        check("dead_three_tries", dut.u_ctl.state == 4'd11 && cal_fail, "FAIL, cal_fail 1");
        dead = 1'b0;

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

#include <cmath>

#include "cases.h"
#include "logic_tb.h"

namespace logic_tb {

namespace {

const uint64_t seed = 1;

bool at_reset_values(const Loop& loop, std::string& detail) {
    vanramp::LogicOutputs o = loop.outputs();
    bool ok = loop.state_name() == "RESET" && !o.run && o.irst && o.band == 0 && !o.lock && !o.lol && !o.cal_fail &&
              !o.pen && !o.ien && o.code == 0 && o.m == 16;
    detail = ok ? "RESET, all off, irst, band 0, m 16" : "not at reset values";
    return ok;
}

void check_reset(Bench& bench, const std::string& c, const Watch& w) {
    std::string detail;
    bool ok = at_reset_values(w.loop, detail);
    bench.check(c + "/reset", ok, ok ? detail : detail + ": " + w.snapshot());
}

// BIAS, SEARCH, TRIM, FLL and ACQ entered in that order
void check_path(Bench& bench, const std::string& c, const Watch& w) {
    const char* order[] = {"BIAS", "SEARCH", "TRIM", "FLL", "ACQ"};
    long previous = -1;
    bool ok = true;
    for (const char* s : order) {
        long at = w.entered(s, previous + 1);
        if (at <= previous) ok = false;
        previous = at;
    }
    bench.check(c + "/path", ok, w.path());
}

void check_fout(Bench& bench, const std::string& c, Watch& w, int n, long cycles) {
    w.phases.clear();
    w.recording = true;
    w.step();
    w.run(cycles);
    w.recording = false;
    double worst = worst_window_error(w.phases, w.loop.t_ref(), 128, w.n_frequency(n));
    bench.check(c + "/fout", worst <= fout_tolerance,
                "largest 128-cycle error " + fmt(worst * 100, 3) + " % from " + fmt(n * 50.0) + " MHz over " +
                    std::to_string(cycles) + " cycles after lock");
}

bool wait_lock(Bench& bench, const std::string& c, Watch& w, long bound, long from) {
    bool locked = w.run_until(bound, [&] { return w.loop.outputs().lock; });
    bench.check(c + "/lock", locked,
                locked ? "LOCK at cycle " + std::to_string(w.loop.cycle()) + ", " +
                             std::to_string(w.loop.cycle() - from) + " cycles after the start"
                       : "no LOCK in " + std::to_string(bound) + " cycles: " + w.path() + "; " + w.snapshot());
    return locked;
}

// write a target that must be refused, in LOCK: cal_fail rises (the cover check reads the band
// table, which takes some cycles) and stays, and the loop stays where it is
void refuse_in_lock(Bench& bench, const std::string& c, Watch& w, int target) {
    vanramp::LogicOutputs before = w.loop.outputs();
    std::string state = w.loop.state_name();
    w.write(0, target);
    long raised_at = -1;
    bool kept = true;
    std::string moved;
    for (int i = 0; i < 1000 && kept; ++i) {
        w.step();
        vanramp::LogicOutputs o = w.loop.outputs();
        std::string s = w.loop.state_name();
        if (o.cal_fail && raised_at < 0) raised_at = i + 1;
        if (o.m != before.m || o.band != before.band || (s != "LOCK" && s != "ACQ")) {
            kept = false;
            moved = w.snapshot();
        }
    }
    bool raised = raised_at >= 0 && raised_at <= 100 && w.loop.outputs().cal_fail;
    bench.check(c + "/refuse_" + std::to_string(target), raised && kept,
                (raised_at >= 0 ? "cal_fail " + std::to_string(raised_at) + " cycles after the write" +
                                      (w.loop.outputs().cal_fail ? "" : ", low again at the end")
                                : std::string("cal_fail not raised")) +
                    ", " + (kept ? "band, m and " + state + " kept over 1000 cycles" : "loop moved: " + moved));
}

void cold_start(Bench& bench, const Params& tt, int n, RingNoise noise) {
    char name[64];
    std::snprintf(name, sizeof name, "cold_start_n%02d%s", n, suffix(noise).c_str());
    bench.run_case(name, [&](const std::string& c) {
        Loop loop(with_ring_noise(tt, noise), seed);
        loop.set_noise(sources(noise));
        loop.reset();
        Watch w(loop);
        check_reset(bench, c, w);
        if (n != 16) w.write(0, n);
        bool locked = wait_lock(bench, c, w, start_bound, 0);
        check_path(bench, c, w);
        if (locked) check_fout(bench, c, w, n, 2048);
        else bench.check(c + "/fout", false, "not locked");
        bench.check(c + "/no_cal_fail", w.first_cal_fail < 0,
                    w.first_cal_fail < 0 ? "cal_fail low throughout"
                                         : "cal_fail at cycle " + std::to_string(w.first_cal_fail) + ": " + w.path());
    });
}

// a ring whose bands cover no frequency at the target: FAIL at band 0, then a covered target
void uncovered(Bench& bench, const Params& tt, const std::string& base, double scale, int n, int good,
               RingNoise noise) {
    bench.run_case(base + suffix(noise), [&](const std::string& c) {
        Params p = with_ring_noise(ring_scaled(tt, scale), noise);
        Loop loop(p, seed);
        loop.set_noise(sources(noise));
        loop.reset();
        Watch w(loop);
        if (n != 16) w.write(0, n);

        bool failed = w.run_until(start_bound, [&] { return w.loop.state_name() == "FAIL"; });
        w.run(2);
        bench.check(c + "/fail", failed && w.loop.outputs().cal_fail,
                    failed ? "FAIL at cycle " + std::to_string(w.entered("FAIL")) + ": " + w.path()
                           : "no FAIL in " + std::to_string(start_bound) + " cycles: " + w.path() + "; " + w.snapshot());

        // held at band 0, the integrator at its low end
        bool held = true;
        std::string where;
        for (int i = 0; i < 20000 && held; ++i) {
            w.step();
            vanramp::LogicOutputs o = w.loop.outputs();
            if (w.loop.state_name() != "FAIL" || o.band != 0 || o.lock || !o.cal_fail) {
                held = false;
                where = w.snapshot();
            }
        }
        bench.check(c + "/hold", held, held ? "FAIL, band 0, cal_fail over 20000 cycles" : "left: " + where);
        // FAIL seeks -EDGE, and the check asks for 97 % of it (0.35 V of 0.361 V on the earlier DAC)
        double edge = edge_v(p);
        bench.check(c + "/low_end", w.loop.v_diff() < -0.97 * edge,
                    "V_diff " + fmt(w.loop.v_diff()) + " V against -EDGE " + fmt(-edge) + " V, ring " +
                        fmt(w.loop.ring_frequency() * 1e-6, 5) + " MHz");
        bench.check(c + "/range", w.vdiff_peak <= vdiff_range && w.illegal.empty(),
                    "largest |V_diff| " + fmt(w.vdiff_peak) + " V at cycle " + std::to_string(w.vdiff_peak_cycle) +
                        (w.illegal.empty() ? ", every output legal" : ", " + w.illegal));

        // a covered target is taken from FAIL and clears cal_fail
        long from = w.loop.cycle();
        w.write(0, good);
        bool cleared = w.run_until(200, [&] { return !w.loop.outputs().cal_fail; });
        bench.check(c + "/retarget_" + std::to_string(good), cleared,
                    cleared ? "cal_fail cleared, " + w.path(3) : "cal_fail still high: " + w.snapshot());
        if (!wait_lock(bench, c, w, start_bound, from)) return;
        check_fout(bench, c, w, good, 2048);
        if (w.loop.outputs().lock) {
            refuse_in_lock(bench, c, w, n);
            refuse_in_lock(bench, c, w, 7);
            refuse_in_lock(bench, c, w, 17);
        }
    });
}

}

void start_cases(Bench& bench, const Params& tt) {
    for (RingNoise noise : {RingNoise::measured, RingNoise::budget, RingNoise::off})
        for (int n = 8; n <= 16; ++n) cold_start(bench, tt, n, noise);

    // fast: band 0 at its range end still runs at 440 MHz, no band covers 400 MHz; slow: band 7
    // reaches 720 MHz, no band covers 800 MHz
    for (RingNoise noise : {RingNoise::measured, RingNoise::off}) {
        uncovered(bench, tt, "uncovered_n08_ring_fast", fast_scale(tt), 8, 16, noise);
        uncovered(bench, tt, "uncovered_n16_ring_slow", slow_scale(tt), 16, 8, noise);
    }
}

// targets outside 8..16: refused at start-up, in SEARCH and in a manual lock
void refusal_cases(Bench& bench, const Params& tt) {
    bench.run_case("refuse_in_start", [&](const std::string& c) {
        Loop loop(tt, seed);
        loop.set_noise(sources(RingNoise::measured));
        loop.reset();
        Watch w(loop);
        w.run(10);
        w.write(0, 7);
        w.run(2);
        bool bias = w.loop.outputs().cal_fail && w.loop.state_name() == "BIAS";
        bench.check(c + "/refuse_7_in_bias", bias, "after the write: " + w.snapshot());

        w.run_until(40000, [&] { return w.loop.state_name() == "SEARCH" && w.since(w.entered("SEARCH")) >= 30000; });
        w.write(0, 17);
        w.run(2);
        bool search = w.loop.outputs().cal_fail && w.loop.state_name() == "SEARCH";
        bench.check(c + "/refuse_17_in_search", search, "after the write: " + w.snapshot());

        // m follows the state by a cycle, through the modulator
        bool acq = w.run_until(start_bound, [&] { return w.loop.state_name() == "ACQ"; });
        w.run(4);
        bench.check(c + "/start_goes_on", acq && w.loop.outputs().m == 16 && w.loop.outputs().cal_fail,
                    (acq ? "ACQ at m " + std::to_string(w.loop.outputs().m) + ", cal_fail " +
                               std::to_string(w.loop.outputs().cal_fail)
                         : "no ACQ") +
                        ": " + w.path());
    });

    bench.run_case("refuse_in_manual_lock", [&](const std::string& c) {
        Loop loop(tt, seed);
        loop.set_noise(sources(RingNoise::measured));
        int band = vanramp::nearest_band(loop.ring(), 800e6);
        double v = loop.ring().solve_vdiff(band, 800e6);
        vanramp::manual_start(loop, 16, band, 16);
        loop.preset(v, 0.0);
        Watch w(loop);
        if (!wait_lock(bench, c, w, 20000, loop.cycle())) return;
        for (int target : {7, 17, 0, 31}) refuse_in_lock(bench, c, w, target);
        w.write(0, 16);
        w.run(2);
        bench.check(c + "/take_16", !w.loop.outputs().cal_fail, "after target 16: " + w.snapshot());
    });
}

}

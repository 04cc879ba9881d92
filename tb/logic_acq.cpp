#include <algorithm>
#include <cmath>
#include <functional>

#include "cases.h"
#include "logic_tb.h"

namespace logic_tb {

namespace {

const uint64_t seed = 7;
const long acq_bound = 1000;    // cycles from a step to LOCK
const char* gear_name[] = {"x1", "x4", "x16", "x4+x16"};

// the set's band for 800 MHz, nearest at V_diff = 0
int band_800(const Loop& loop) { return vanramp::nearest_band(loop.ring(), 800e6); }

// manual bring-up at N = 16, the integrators preset where the band gives 800 MHz
void manual_lock_start(Loop& loop) {
    int band = band_800(loop);
    double v = loop.ring().solve_vdiff(band, 800e6);
    vanramp::manual_start(loop, 16, band, 16);
    loop.preset(v, 0.0);
}

double vdiff_step(const Loop& loop, double ratio) {
    double f = 800e6;
    int band = band_800(loop);
    return loop.ring().solve_vdiff(band, f * (1 + ratio)) - loop.ring().solve_vdiff(band, f);
}

struct Step {
    std::string name;
    double phase_s;    // fdiv late by this much against the reference
    double ratio;      // ring frequency error
};

// a step at the first cycle of a gear (or of LOCK); then no loss of lock, one gear at a time,
// the largest 128-cycle frequency error over the next 1024 cycles at 800 MHz
void check_fout_after(Bench& bench, const std::string& c, Watch& w) {
    w.phases.clear();
    w.recording = true;
    w.run(1025);
    double worst = worst_window_error(w.phases, w.loop.t_ref(), 128, 800e6);
    bench.check(c + "/fout", worst <= fout_tolerance,
                "largest 128-cycle error " + fmt(worst * 100, 3) + " % over 1024 cycles");
}

// LOCK within the bound, and the frequency right after it
void acquisition(Bench& bench, const Params& tt, const Step& step, const std::string& point, RingNoise noise) {
    bench.run_case("acq_" + step.name + "_at_" + point + suffix(noise), [&](const std::string& c) {
        Loop loop(with_ring_noise(tt, noise), seed);
        loop.set_noise(sources(noise));
        manual_lock_start(loop);
        Watch w(loop);
        bool reached = w.run_until(20000, [&] {
            const auto o = w.loop.outputs();
            if (point == "lock") return o.lock;
            int want = point == "x16" ? 2 : point == "x4" ? 1 : 0;
            return w.loop.state_name() == "ACQ" && o.bst == want;
        });
        if (!reached) {
            bench.check(c + "/reached", false, point + " not reached: " + w.snapshot());
            return;
        }

        long at = w.loop.cycle();
        bool locked_at_step = w.loop.outputs().lock;
        if (step.ratio != 0) loop.preset(loop.v_diff() + vdiff_step(loop, step.ratio), 0.0);
        if (step.phase_s != 0) loop.set_ref_offset(-step.phase_s);

        Watch after(loop);
        std::string gears = gear_name[loop.outputs().bst];
        bool one_at_a_time = true;
        int last = loop.outputs().bst;
        long lock_at = -1;
        bool dropped = false;
        for (long i = 0; i < acq_bound; ++i) {
            after.step();
            int g = loop.outputs().bst;
            if (g != last) {
                if ((last == 0 && g == 2) || g == 3) one_at_a_time = false;
                gears += " " + std::string(gear_name[g]) + "@" + std::to_string(after.since(at));
                last = g;
            }
            bool lock = loop.outputs().lock;
            if (!lock) dropped = true;
            if (lock && lock_at < 0 && (dropped || !locked_at_step)) lock_at = loop.cycle();
        }
        bool held = locked_at_step && !dropped;

        bool lol = after.first_lol >= 0 || after.visited("FLL") || after.visited("BIAS");
        bench.check(c + "/no_lol", !lol, lol ? "loss of lock: " + after.path() : "no lol, " + after.path(4));
        bench.check(c + "/gears", one_at_a_time, gears + (one_at_a_time ? "" : " (a step of more than one gear)"));
        bool locked = held || lock_at >= 0;
        bench.check(c + "/lock", locked,
                    (held ? std::string("LOCK held through the step")
                          : locked ? "LOCK " + std::to_string(lock_at - at) + " cycles after the step"
                                   : "no LOCK in " + std::to_string(acq_bound) + " cycles") +
                        "; at the end " + after.snapshot());
        if (!locked) return;
        check_fout_after(bench, c, after);
    });
}

}

// R44: the manual start at x16 against a DAC offset of x fine LSB a cycle (a leakage of
// x * dac_fine_vps, with no slope in V_diff); LOCK within the bound of the start
void offset(Bench& bench, const Params& tt, double lsb) {
    char name[48];
    std::snprintf(name, sizeof name, "acq_offset_%s%glsb", lsb > 0 ? "p" : "m", std::fabs(lsb));
    bench.run_case(name, [&](const std::string& c) {
        Params p = tt;
        p.set("dac_leak_vps", -lsb * tt.get("dac_fine_vps"));
        p.set("dac_leak_slope_per_s", 0.0);
        Loop loop(p, seed);
        loop.set_noise(sources(RingNoise::measured));
        manual_lock_start(loop);
        Watch w(loop);
        long at = loop.cycle();
        bool locked = w.run_until(acq_bound, [&] { return w.loop.outputs().lock; });
        bool lol = w.first_lol >= 0 || w.visited("FLL");
        bench.check(c + "/lock", locked && !lol,
                    (locked ? "LOCK " + std::to_string(w.since(at)) + " cycles after the start"
                            : "no LOCK in " + std::to_string(acq_bound) + " cycles") +
                        ", s " + fmt(loop.logic().signal("u_lf.s") / 16384.0) + " fine LSB; " + w.path(6) + "; " +
                        w.snapshot());
        if (!locked) return;
        check_fout_after(bench, c, w);
    });
}

void acquisition_cases(Bench& bench, const Params& tt) {
    // the offset that acquisition within 1000 cycles allows, and twice it (doc/rtl.md)
    for (double lsb : {0.25, -0.25, 0.5, -0.5}) offset(bench, tt, lsb);
    std::vector<Step> steps = {{"p300ps", 300e-12, 0}, {"m300ps", -300e-12, 0}, {"p0.2pct", 0, 2e-3}, {"m0.2pct", 0, -2e-3}};
    for (RingNoise noise : {RingNoise::measured, RingNoise::budget, RingNoise::off})
        for (const auto& s : steps)
            for (const char* point : {"x16", "x4", "x1", "lock"}) acquisition(bench, tt, s, point, noise);
}

namespace {

// 1e5 cycles from LOCK: no gear change, no exit from LOCK, the lock flag never low, no lol
void hold_lock(Bench& bench, const std::string& c, Loop& loop, const std::string& where) {
    Watch locked(loop);
    long first_exit = -1, exits = 0, flag_low = 0;
    bool in_lock = true;
    for (long i = 0; i < 100000; ++i) {
        locked.step();
        bool now = loop.state_name() == "LOCK";
        if (in_lock && !now) {
            ++exits;
            if (first_exit < 0) first_exit = loop.cycle();
        }
        in_lock = now;
        if (!loop.outputs().lock) ++flag_low;
    }
    bench.check(c + "/no_gear_change", locked.gear_changes == 0,
                std::to_string(locked.gear_changes) + " gear changes in 100000 cycles from LOCK at " + where);
    bench.check(c + "/lock_held", first_exit < 0,
                first_exit < 0 ? "LOCK held" : std::to_string(exits) + " exits from LOCK, the first at cycle " +
                                                   std::to_string(first_exit) + "; at the end " + locked.snapshot());
    bench.check(c + "/lock_flag", flag_low == 0,
                std::to_string(flag_low) + " cycles of 100000 with the lock flag low, " +
                    std::to_string(locked.lock_drops) + " falls");
    bench.check(c + "/no_lol", locked.first_lol < 0,
                locked.first_lol < 0 ? "no lol" : "lol at cycle " + std::to_string(locked.first_lol));
}

// R16: locked, every noise source on, no gear change and no exit for 1e5 cycles
void long_lock(Bench& bench, const Params& tt, RingNoise noise) {
    bench.run_case("locked_1e5" + suffix(noise), [&](const std::string& c) {
        Loop loop(with_ring_noise(tt, noise), seed);
        loop.set_noise(sources(noise));
        manual_lock_start(loop);
        Watch w(loop);
        if (!w.run_until(20000, [&] { return w.loop.outputs().lock; })) {
            bench.check(c + "/lock", false, "no LOCK in 20000 cycles: " + w.snapshot());
            return;
        }
        hold_lock(bench, c, loop, "cycle " + std::to_string(loop.cycle()));
    });
}

// R16 on the calibrated loop: the start from reset with every noise source on, BWCAL's trim,
// then 1e5 cycles from LOCK
void calibrated_long_lock(Bench& bench, const Params& tt, RingNoise noise) {
    bench.run_case("locked_1e5_calibrated" + suffix(noise), [&](const std::string& c) {
        Loop loop(with_ring_noise(tt, noise), seed);
        loop.set_noise(sources(noise));
        loop.reset();
        Watch w(loop);
        if (!w.run_until(start_bound, [&] { return w.loop.outputs().lock; })) {
            bench.check(c + "/lock", false, "no LOCK in " + std::to_string(start_bound) + " cycles: " + w.snapshot());
            return;
        }
        hold_lock(bench, c, loop, "cycle " + std::to_string(loop.cycle()) + ", trim " + std::to_string(loop.outputs().trim));
    });
}

// The model's Logic hangs in its destructor when another Loop was made and dropped while it
// lived, so no two Loops here ever live at once.
double band_vdiff(const Params& tt) {
    Loop probe(tt, seed);
    return probe.ring().solve_vdiff(band_800(probe), 800e6);
}

// R20: 30 ms of calibrated lock with the DAC's drift at its budget (10 V/s, 1 mV in 100 us) at
// the band's V_diff; the mirror's count of the slope's corrections passes 0.3 V within the run,
// and no hand-over may follow from it
void handover(Bench& bench, const Params& tt, RingNoise noise) {
    bench.run_case("handover_long_lock" + suffix(noise), [&](const std::string& c) {
        double v = band_vdiff(tt);
        double drift = std::fabs(tt.get("dac_leak_vps") + tt.get("dac_leak_slope_per_s") * v);
        Loop loop(with_ring_noise(leaky_dac(tt, 10.0 / drift), noise), seed);
        loop.set_noise(sources(noise));
        loop.reset();
        Watch w(loop);
        bool locked = w.run_until(start_bound, [&] { return w.loop.outputs().lock; });
        bench.check(c + "/lock", locked,
                    locked ? "LOCK at cycle " + std::to_string(loop.cycle())
                           : "no LOCK in " + std::to_string(start_bound) + " cycles: " + w.path() + "; " + w.snapshot());
        if (!locked) return;

        int band_locked = loop.outputs().band;
        Watch held(loop);
        held.recording = true;
        held.run(1500000);
        bool same_band = true;
        bool stayed = held.entries.size() == 1;
        if (loop.outputs().band != band_locked) same_band = false;
        bench.check(c + "/no_handover", stayed && same_band && !held.visited("TRIM"),
                    (stayed ? "LOCK held 1500000 cycles in band " + std::to_string(band_locked)
                            : "left LOCK: " + held.path()) +
                        ", " + std::to_string(held.gear_changes) + " gear changes, V_diff " + fmt(loop.v_diff()) +
                        " V at the end");
        bench.check(c + "/lock_flag", held.lock_drops == 0,
                    held.lock_drops == 0 ? "lock flag high throughout"
                                         : std::to_string(held.lock_drops) + " falls of the lock flag");
        double worst = worst_window_error(held.phases, loop.t_ref(), 128, 800e6);
        bench.check(c + "/fout", worst <= fout_tolerance, "largest 128-cycle error " + fmt(worst * 100, 3) + " %");
    });
}

// R26: BWCAL's trim kept as an offset from the seed through a hand-over, two new targets and a
// divider restart, each back to LOCK without BWCAL
void calibration_kept(Bench& bench, const Params& tt) {
    bench.run_case("calibration_kept", [&](const std::string& c) {
        Loop loop(tt, seed);
        loop.set_noise(sources(RingNoise::measured));
        loop.reset();
        Watch w(loop);
        const vanramp::Logic& logic = loop.logic();
        bool locked = w.run_until(start_bound, [&] { return w.loop.outputs().lock; });
        long offset = logic.signal("u_ctl.trim_off");
        int cal_trim = loop.outputs().trim, cal_band = loop.outputs().band;
        long first_seed = logic.signal("u_ctl.seed");
        bench.check(c + "/first_lock", locked && w.visited("BWCAL") && offset == cal_trim - first_seed,
                    locked ? "LOCK at cycle " + std::to_string(loop.cycle()) + " in band " + std::to_string(cal_band) +
                                 ", BWCAL's trim " + std::to_string(cal_trim) + ", seed " + std::to_string(first_seed) +
                                 ", offset " + std::to_string(offset)
                           : "no LOCK in " + std::to_string(start_bound) + " cycles: " + w.path() + "; " + w.snapshot());
        if (!locked) return;

        // each event, then LOCK again on the seed of the band in use plus BWCAL's offset
        auto relock = [&](const std::string& name, const std::string& via, int n, const std::function<void()>& event) {
            Watch after(loop);
            event();
            bool left = after.run_until(1000, [&] { return loop.state_name() != "LOCK"; });
            bool back = left && after.run_until(start_bound, [&] { return loop.state_name() == "LOCK"; });
            long s = logic.signal("u_ctl.seed");
            long want = std::min(31L, std::max(0L, s + offset));
            vanramp::LogicOutputs o = loop.outputs();
            bool ok = back && after.visited(via) && !after.visited("BWCAL") && o.trim == want && o.m == n &&
                      logic.signal("u_ctl.trim_cal") == 1 && logic.signal("u_ctl.calibrated") == 1;
            bench.check(c + "/" + name, ok,
                        (back ? "LOCK in band " + std::to_string(o.band) + " at m " + std::to_string(o.m) + ", trim " +
                                    std::to_string(o.trim) + " for seed " + std::to_string(s) + " + " +
                                    std::to_string(offset) + ", trim_cal " +
                                    std::to_string(logic.signal("u_ctl.trim_cal"))
                              : "no LOCK in " + std::to_string(start_bound) + " cycles") +
                            "; " + after.path(10));
        };

        // hand-over: the band in use no longer covers N (the band flop set two bands away)
        relock("handover", "TRIM", 16, [&] { loop.logic().force("u_ctl.band", cal_band >= 2 ? cal_band - 2 : cal_band + 2); });
        relock("target_12", "TRIM", 12, [&] { w.write(0, 12); });
        relock("target_16", "TRIM", 16, [&] { w.write(0, 16); });
        bench.check(c + "/same_trim", loop.outputs().trim == cal_trim && loop.outputs().band == cal_band,
                    "back at N = 16: band " + std::to_string(loop.outputs().band) + ", trim " +
                        std::to_string(loop.outputs().trim) + " against BWCAL's " + std::to_string(cal_trim));
        // divider restart: a count window with no edge
        relock("divider_restart", "SEARCH", 16, [&] { loop.logic().force("u_lol.dead_hit", 1); });
    });
}

// the count leaves its window (ring 3 % off): lol, FLL without irst; at 0.5 % it stays in
void lol_window(Bench& bench, const Params& tt, double ratio, RingNoise noise) {
    char name[64];
    std::snprintf(name, sizeof name, "lol_window_%s%gpct%s", ratio > 0 ? "p" : "m", std::fabs(ratio) * 100,
                  suffix(noise).c_str());
    bench.run_case(name, [&](const std::string& c) {
        Loop loop(with_ring_noise(tt, noise), seed);
        loop.set_noise(sources(noise));
        manual_lock_start(loop);
        Watch w(loop);
        if (!w.run_until(20000, [&] { return w.loop.outputs().lock; })) {
            bench.check(c + "/lock", false, "no LOCK in 20000 cycles: " + w.snapshot());
            return;
        }
        w.run(200);
        loop.preset(loop.v_diff() + vdiff_step(loop, ratio), 0.0);
        long at = loop.cycle();

        Watch after(loop);
        after.recording = true;
        after.step();
        long out_at = -1, lol_at = -1, irst_at = -1;
        double count_far = 0;
        for (long i = 0; i < 2000; ++i) {
            after.step();
            if (after.phases.size() > 129) {
                double n = window_count(after.phases, 128, 16);
                count_far = std::max(count_far, std::fabs(n - 128));
                if (out_at < 0 && std::fabs(n - 128) > 3) out_at = loop.cycle();
            }
            if (lol_at < 0 && loop.outputs().lol) lol_at = loop.cycle();
            if (lol_at >= 0 && loop.cycle() - lol_at < 50 && loop.outputs().irst && irst_at < 0) irst_at = loop.cycle();
        }

        bool leaves = std::fabs(ratio) > 2.0 / 128;
        if (leaves) {
            bench.check(c + "/count_out", out_at >= 0,
                        out_at >= 0 ? "count outside 128 +- 3 from cycle " + std::to_string(out_at - at) + " after the step"
                                    : "count never left 128 +- 3 (farthest " + fmt(count_far) + ")");
            bool in_time = out_at >= 0 && lol_at >= 0 && lol_at - out_at <= 2 * 128 + 6 + 8;
            bench.check(c + "/lol", in_time,
                        lol_at >= 0 ? "lol " + std::to_string(lol_at - at) + " cycles after the step" +
                                          (out_at >= 0 ? ", the bench's count out at " + std::to_string(out_at - at) : "")
                                    : "no lol in 2000 cycles: " + after.snapshot());
            long fll = after.entered("FLL");
            bench.check(c + "/fll", fll >= 0 && lol_at >= 0 && std::labs(fll - lol_at) <= 1,
                        "FLL at " + std::to_string(fll) + ", lol at " + std::to_string(lol_at) + ": " + after.path(6));
            bench.check(c + "/no_irst", lol_at >= 0 && irst_at < 0,
                        irst_at < 0 ? "irst low for 50 cycles after lol" : "irst at cycle " + std::to_string(irst_at));
        } else {
            bench.check(c + "/no_lol", lol_at < 0 && !after.visited("FLL"),
                        "count within 128 +- " + fmt(count_far, 3) + "; " +
                            (lol_at < 0 ? "no lol" : "lol at cycle " + std::to_string(lol_at)) + ": " + after.path(6));
        }
    });
}

}

void lock_cases(Bench& bench, const Params& tt) {
    for (RingNoise noise : {RingNoise::measured, RingNoise::budget, RingNoise::off}) long_lock(bench, tt, noise);
    for (RingNoise noise : {RingNoise::measured, RingNoise::budget}) calibrated_long_lock(bench, tt, noise);
    calibration_kept(bench, tt);
    for (RingNoise noise : {RingNoise::measured, RingNoise::off}) handover(bench, tt, noise);
    for (double ratio : {0.03, -0.03, 0.005, -0.005}) lol_window(bench, tt, ratio, RingNoise::measured);
}

}

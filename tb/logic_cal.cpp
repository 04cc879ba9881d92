#include <algorithm>
#include <cmath>

#include "cases.h"
#include "logic_tb.h"

namespace logic_tb {

namespace {

const uint64_t seed = 7;

bool lock_from_reset(Bench& bench, const std::string& c, Watch& w) {
    bool locked = w.run_until(start_bound, [&] { return w.loop.outputs().lock; });
    if (!locked)
        bench.check(c + "/lock", false, "no LOCK in " + std::to_string(start_bound) + " cycles: " + w.path() + "; " +
                                            w.snapshot());
    return locked;
}

// R47, R59: the calibrated start, and a loss of lock forced at the decision of BWCAL's last measurement;
// LOCK must follow with the trim of the same start left undisturbed
void bwcal_lol(Bench& bench, const Params& tt) {
    bench.run_case("bwcal_lol_last_decision", [&](const std::string& c) {
        int undisturbed = -1;
        {
            Loop loop(tt, seed);
            loop.set_noise(sources(RingNoise::measured));
            loop.reset();
            Watch w(loop);
            if (!lock_from_reset(bench, c, w)) return;
            undisturbed = loop.outputs().trim;
        }

        Loop loop(tt, seed);
        loop.set_noise(sources(RingNoise::measured));
        loop.reset();
        Watch w(loop);
        const vanramp::Logic& logic = loop.logic();
        bool last = w.run_until(start_bound, [&] {
            return logic.signal("u_bwcal.fine_steps") == 1 && logic.signal("u_bwcal.steps_left") == 0 &&
                   logic.signal("u_bwcal.step") == 3;   // DECIDE
        });
        bench.check(c + "/forced", last,
                    last ? "loss of lock forced at cycle " + std::to_string(loop.cycle()) + ", BWCAL's last decision"
                         : "BWCAL's last decision never came: " + w.path());
        if (!last) return;
        loop.logic().force("u_lol.lol_hit", 1);
        Watch after(loop);
        bool locked = after.run_until(start_bound, [&] { return loop.outputs().lock; });
        bool through = after.visited("FLL") && after.visited("BWCAL");
        bench.check(c + "/lock", locked && through,
                    (locked ? "LOCK " + std::to_string(after.since(after.entries.front().cycle)) + " cycles later"
                            : "no LOCK in " + std::to_string(start_bound) + " cycles") +
                        ": " + after.path(8));
        bench.check(c + "/trim", locked && loop.outputs().trim == undisturbed && logic.signal("u_ctl.calibrated") == 1,
                    "trim " + std::to_string(loop.outputs().trim) + " against the undisturbed start's " +
                        std::to_string(undisturbed) + ", calibrated " + std::to_string(logic.signal("u_ctl.calibrated")));
    });
}

// R48: the band table 0.15 V stale after the calibrated start (every centre moved by its band's
// gain times 0.15 V), then targets 12 and 16 chosen from it; LOCK must be reached and held
void stale_table(Bench& bench, const Params& tt, double stale_v) {
    std::string name = std::string("stale_table_") + (stale_v > 0 ? "p" : "m") +
                       std::to_string(int(std::lround(std::fabs(stale_v) * 1000))) + "mv";
    bench.run_case(name, [&](const std::string& c) {
        Loop loop(tt, seed);
        loop.set_noise(sources(RingNoise::measured));
        loop.reset();
        Watch w(loop);
        if (!lock_from_reset(bench, c, w)) return;

        // centres in Q.10 of f_ref; a table stale by +v reads every V_diff v too high
        double f_ref = 1.0 / loop.t_ref();
        std::string moved;
        for (int b = 0; b < 8; ++b) {
            long centre = loop.logic().signal("u_search.centre", b);
            double shift = loop.ring().band_frequency(b, 0.0) - loop.ring().band_frequency(b, -stale_v);
            long stale = std::clamp(centre - std::lround(shift / f_ref * 1024), 0L, 65535L);
            loop.logic().force("u_search.centre", b, stale);
            moved += (b ? ", " : "") + std::to_string(centre) + ">" + std::to_string(stale);
        }
        for (int n : {12, 16}) {
            Watch after(loop);
            after.write(0, n);
            bool left = after.run_until(1000, [&] { return loop.state_name() != "LOCK"; });
            bool back = left && after.run_until(start_bound, [&] { return loop.state_name() == "LOCK"; });
            Watch held(loop);
            held.recording = true;
            held.run(20000);
            bool stayed = back && held.entries.size() == 1 && loop.outputs().m == n;
            double worst = worst_window_error(held.phases, loop.t_ref(), 128, n * 50e6);
            bench.check(c + "/lock_n" + std::to_string(n), stayed && worst <= fout_tolerance,
                        (back ? "LOCK in band " + std::to_string(loop.outputs().band) + ", " +
                                    (stayed ? "held 20000 cycles" : "left: " + held.path()) +
                                    ", largest 128-cycle error " + fmt(worst * 100, 3) + " %"
                              : "no LOCK in " + std::to_string(start_bound) + " cycles") +
                            "; " + after.path(10) + "; centres " + moved);
        }
    });
}

}

void calibration_cases(Bench& bench, const Params& tt) {
    bwcal_lol(bench, tt);
    for (double v : {0.15, -0.15}) stale_table(bench, tt, v);
}

}

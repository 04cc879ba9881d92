#include <cmath>

#include "cases.h"
#include "logic.h"
#include "logic_tb.h"

namespace logic_tb {

namespace {

const uint64_t seed = 5;
const long fault_bound = 5000;

// three searches with no count, BIAS with the ring stopped between them, then FAIL at band 0
struct Tries {
    int searches = 0;
    bool ring_stopped_between = true;
    long fail_at = -1;
    std::string path;
};

void check_tries(Bench& bench, const std::string& c, const Tries& t, bool held, const std::string& end) {
    bench.check(c + "/three_tries", t.searches == 3 && t.ring_stopped_between,
                std::to_string(t.searches) + " searches" +
                    (t.ring_stopped_between ? ", ring and divider stopped in each BIAS" : ", run high in BIAS") + ": " +
                    t.path);
    bench.check(c + "/fail", t.fail_at >= 0,
                t.fail_at >= 0 ? "FAIL at cycle " + std::to_string(t.fail_at)
                               : "no FAIL in " + std::to_string(fault_bound) + " cycles: " + end);
    bench.check(c + "/hold", held, held ? "FAIL, band 0, cal_fail, no lock over 10000 cycles" : "left: " + end);
}

// the logic alone, its Johnson count input held: a divider whose output never moves, so the
// detector reads fdiv low and e stays 0
void dead_divider(Bench& bench, uint8_t j) {
    char name[48];
    std::snprintf(name, sizeof name, "dead_divider_j%02x", j);
    bench.run_case(name, [&](const std::string& c) {
        vanramp::Logic logic;
        logic.set_reset(true);
        for (int i = 0; i < 4; ++i) {
            logic.rise(false, j);
            logic.fall();
        }
        logic.set_reset(false);

        Tries t;
        std::string state = logic.state_name(), end;
        auto describe = [&](long k) {
            vanramp::LogicOutputs o = logic.outputs();
            return "cycle " + std::to_string(k) + " " + logic.state_name() + " band " + std::to_string(o.band) +
                   " run " + std::to_string(o.run) + " lock " + std::to_string(o.lock) + " cal_fail " +
                   std::to_string(o.cal_fail);
        };
        long k = 0;
        for (; k < fault_bound && t.fail_at < 0; ++k) {
            logic.rise(false, j);
            logic.fall();
            std::string s = logic.state_name();
            if (s != state) {
                t.path += (t.path.empty() ? "" : " ") + s + "@" + std::to_string(k);
                if (s == "SEARCH") ++t.searches;
                if (s == "FAIL") t.fail_at = k;
                state = s;
            }
            if (s == "BIAS" && logic.outputs().run) t.ring_stopped_between = false;
        }
        bool held = t.fail_at >= 0;
        for (long i = 0; i < 10000 && held; ++i, ++k) {
            logic.rise(false, j);
            logic.fall();
            vanramp::LogicOutputs o = logic.outputs();
            if (logic.state_name() != "FAIL" || o.band != 0 || o.lock || !o.cal_fail) held = false;
        }
        end = describe(k);
        check_tries(bench, c, t, held, end);
    });
}

Tries tries_of(Watch& w) {
    Tries t;
    for (const auto& e : w.entries) {
        t.path += (t.path.empty() ? "" : " ") + e.state + "@" + std::to_string(e.cycle);
        if (e.state == "SEARCH") ++t.searches;
        if (e.state == "FAIL" && t.fail_at < 0) t.fail_at = e.cycle;
    }
    return t;
}

void dead_ring_case(Bench& bench, const Params& tt) {
    bench.run_case("dead_ring", [&](const std::string& c) {
        Loop loop(dead_ring(tt), seed);
        loop.set_noise(sources(RingNoise::measured));
        loop.reset();
        Watch w(loop);
        bool stopped = true;
        w.run_until(fault_bound, [&] {
            if (w.loop.state_name() == "BIAS" && w.loop.outputs().run) stopped = false;
            return w.loop.state_name() == "FAIL";
        });
        Tries t = tries_of(w);
        t.ring_stopped_between = stopped;
        bool held = t.fail_at >= 0;
        for (int i = 0; i < 10000 && held; ++i) {
            w.step();
            vanramp::LogicOutputs o = w.loop.outputs();
            if (w.loop.state_name() != "FAIL" || o.band != 0 || o.lock || !o.cal_fail) held = false;
        }
        check_tries(bench, c, t, held, w.snapshot());
    });
}

// R6: a ring three times too fast never shows LOCK; it ends in FAIL or in loss of lock
void ring_x3(Bench& bench, const Params& tt, int n, bool manual) {
    std::string name = "ring_x3_n" + std::to_string(n) + (manual ? "_manual" : "");
    bench.run_case(name, [&](const std::string& c) {
        Params p = ring_scaled(tt, too_fast_scale(tt));
        Loop loop(p, seed);
        loop.set_noise(sources(RingNoise::measured));
        if (manual) {
            vanramp::manual_start(loop, n, 0, 16);
        } else {
            loop.reset();
        }
        Watch w(loop);
        if (!manual && n != 16) w.write(0, n);

        // every cycle with lock high must show the target's frequency over the last window
        w.recording = true;
        long false_lock = -1;
        std::string at;
        w.run_until(start_bound, [&] {
            if (w.loop.outputs().lock && false_lock < 0 && w.phases.size() > 129) {
                std::vector<double> last(w.phases.end() - 129, w.phases.end());
                if (std::fabs(mean_frequency(last, w.loop.t_ref()) / w.n_frequency(n) - 1) > fout_tolerance) {
                    false_lock = w.loop.cycle();
                    at = w.snapshot();
                }
            }
            if (w.phases.size() > 4096) w.phases.erase(w.phases.begin(), w.phases.end() - 256);
            return w.loop.state_name() == "FAIL";
        });
        w.run(1000);
        w.recording = false;

        double slowest = w.loop.ring().band_frequency(0, -0.4);
        bench.check(c + "/no_false_lock", w.first_lock < 0 && false_lock < 0,
                    w.first_lock < 0 ? "no LOCK; slowest band at -0.4 V runs at " + fmt(slowest * 1e-6, 5) + " MHz"
                                     : "LOCK at cycle " + std::to_string(w.first_lock) +
                                           (false_lock >= 0 ? ", off frequency at " + at : ""));
        bool ended = w.visited("FAIL") || w.first_lol >= 0;
        bench.check(c + "/fail_or_lol", ended,
                    (w.visited("FAIL") ? "FAIL at cycle " + std::to_string(w.entered("FAIL"))
                                       : w.first_lol >= 0 ? "lol at cycle " + std::to_string(w.first_lol)
                                                          : "neither FAIL nor lol in " + std::to_string(start_bound) +
                                                                " cycles") +
                        ": " + w.path());
        bench.check(c + "/range", w.vdiff_peak <= vdiff_range && w.illegal.empty(),
                    "largest |V_diff| " + fmt(w.vdiff_peak) + " V at cycle " + std::to_string(w.vdiff_peak_cycle) +
                        (w.illegal.empty() ? ", every output legal" : ", " + w.illegal));
    });
}

}

void fault_cases(Bench& bench, const Params& tt) {
    dead_divider(bench, 0x00);
    dead_divider(bench, 0x0f);
    dead_ring_case(bench, tt);
    ring_x3(bench, tt, 8, false);
    ring_x3(bench, tt, 16, false);
    ring_x3(bench, tt, 16, true);
}

}

#include <functional>

#include "logic_tb.h"

namespace logic_tb {

namespace {

const uint64_t seed = 3;

struct Frame {
    std::string state;
    vanramp::LogicOutputs o;
};

std::string differs(const Frame& a, const Frame& b) {
    const auto &x = a.o, &y = b.o;
    if (a.state != b.state) return "state " + a.state + " against " + b.state;
    struct Field {
        const char* name;
        int u, v;
    } fields[] = {{"band", x.band, y.band}, {"trim", x.trim, y.trim},   {"bst", x.bst, y.bst},
                  {"d", x.code, y.code},    {"m", x.m, y.m},           {"pen", x.pen, y.pen},
                  {"fine", x.fine, y.fine}, {"ien", x.ien, y.ien},     {"irst", x.irst, y.irst},
                  {"run", x.run, y.run},    {"lock", x.lock, y.lock},  {"lol", x.lol, y.lol},
                  {"cal_fail", x.cal_fail, y.cal_fail}};
    for (const auto& f : fields)
        if (f.u != f.v) return std::string(f.name) + " " + std::to_string(f.u) + " against " + std::to_string(f.v);
    return "";
}

// one start from reset: the target written, then every cycle's state and pins
struct Start {
    Params params;
    RingNoise noise;
    int target;

    void begin(Watch& w) const {
        if (target != 16) w.write(0, target);
    }

    std::vector<Frame> record(Watch& w, long cycles) const {
        std::vector<Frame> frames;
        begin(w);
        for (long k = 0; k < cycles; ++k) {
            frames.push_back({w.loop.state_name(), w.loop.outputs()});
            w.step();
        }
        return frames;
    }
};

// reach a state, go on for a part of its first stay in the reference, reset, and compare the
// restart with the reference cycle by cycle
void reset_in(Bench& bench, const Start& start, const std::string& state, const std::vector<Frame>& reference,
              const std::function<bool(Watch&)>& reach, long into) {
    bench.run_case("reset_in_" + state + suffix(start.noise), [&](const std::string& c) {
        Loop loop(start.params, seed);
        loop.set_noise(sources(start.noise));
        loop.reset();
        Watch w(loop);
        start.begin(w);
        bool reached = reach(w);
        if (!reached) {
            bench.check(c + "/reached", false, "state " + state + " not reached: " + w.path() + "; " + w.snapshot());
            return;
        }
        w.run(into);
        std::string before = w.snapshot();

        loop.reset();
        Watch after(loop);
        bool clean = loop.state_name() == "RESET" && !loop.outputs().run && loop.outputs().irst &&
                     loop.outputs().band == 0 && !loop.outputs().lock && !loop.outputs().cal_fail;
        bench.check(c + "/reset_values", clean, "reset at " + before + "; then " + after.snapshot());

        std::vector<Frame> again = start.record(after, long(reference.size()));
        long bad = -1;
        std::string what;
        for (size_t k = 0; k < reference.size() && bad < 0; ++k) {
            what = differs(again[k], reference[k]);
            if (!what.empty()) bad = long(k);
        }
        bench.check(c + "/restart", bad < 0,
                    bad < 0 ? "the restart matches a start from power-up over " + std::to_string(reference.size()) +
                                  " cycles"
                            : "cycle " + std::to_string(bad) + " after the reset: " + what + " (restart against power-up)");
    });
}

std::function<bool(Watch&)> until_state(const std::string& state, long limit) {
    return [state, limit](Watch& w) { return w.run_until(limit, [&] { return w.loop.state_name() == state; }); };
}

void group(Bench& bench, const Start& start, long length, const std::vector<std::string>& states) {
    // the reference run's loop is gone before the next one is made (see logic_acq.cpp)
    std::vector<Frame> reference;
    std::vector<Watch::Entry> entries;
    {
        Loop ref_loop(start.params, seed);
        ref_loop.set_noise(sources(start.noise));
        ref_loop.reset();
        Watch trace(ref_loop);
        reference = start.record(trace, length);
        entries = trace.entries;
    }

    for (const auto& state : states) {
        long at = -1, leave = -1;
        for (size_t i = 0; i < entries.size(); ++i)
            if (entries[i].state == state) {
                at = entries[i].cycle;
                if (i + 1 < entries.size()) leave = entries[i + 1].cycle;
                break;
            }
        long into = (at >= 0 && leave > at) ? (leave - at) / 2 : 1000;

        if (state == "LOCK_standby") {
            // a standby request written in LOCK is held there until STANDBY is built
            reset_in(bench, start, state, reference,
                     [](Watch& x) {
                         if (!x.run_until(start_bound, [&] { return x.loop.outputs().lock; })) return false;
                         x.write(2, 0x01);
                         x.run(10);
                         return x.loop.state_name() == "LOCK";
                     },
                     50);
        } else if (state == "RESET") {
            reset_in(bench, start, state, reference, [](Watch&) { return true; }, 0);
        } else {
            reset_in(bench, start, state, reference, until_state(state, start_bound), into);
        }
    }
}

}

void reset_cases(Bench& bench, const Params& tt) {
    // the start as far as its first BWCAL, with every noise source as measured
    group(bench, {tt, RingNoise::measured, 16}, 80000, {"RESET", "BIAS", "SEARCH", "TRIM", "FLL", "ACQ", "BWCAL"});

    // LOCK, and LOCK with a standby request held
    group(bench, {tt, RingNoise::off, 16}, 140000, {"LOCK", "LOCK_standby"});

    // FAIL: the fast ring and target 8, covered by no band
    group(bench, {ring_scaled(tt, fast_scale(tt)), RingNoise::measured, 8}, 70000, {"FAIL"});
}

}

#include "cases.h"
#include "logic_tb.h"

namespace logic_tb {

namespace {

const uint64_t seed = 9;
const long end_hold = 2000;     // cycles the end state must hold

struct Write {
    std::string name;
    int addr, data;
};

struct Place {
    std::string state;
    long into;                  // cycles into the state's first stay before the write
};

// where the loop is headed after a write: LOCK, FAIL, or either (a restart in manual mode)
enum class End { lock, fail, either };

bool at_end(const Loop& loop, End end) {
    bool lock = loop.outputs().lock, fail = loop.state_name() == "FAIL";
    return end == End::lock ? lock : end == End::fail ? fail : lock || fail;
}

const char* end_name(End end) { return end == End::lock ? "LOCK" : end == End::fail ? "FAIL" : "LOCK or FAIL"; }

// one register written once in one state, then LOCK or FAIL within the bound, held, with the
// ring running throughout (a write of the manual bit restarts through RESET by design)
void write_in(Bench& bench, const Params& p, int target, const Place& place, const Write& write, End end) {
    bench.run_case("write_in_" + place.state + "_" + write.name, [&](const std::string& c) {
        Loop loop(p, seed);
        loop.set_noise(sources(RingNoise::measured));
        loop.reset();
        Watch w(loop);
        if (target != 16) w.write(0, target);
        bool reached = w.run_until(start_bound, [&] { return w.loop.state_name() == place.state; });
        if (reached) w.run_until(place.into, [&] { return w.loop.state_name() != place.state; });
        if (!reached || w.loop.state_name() != place.state) {
            bench.check(c + "/reached", false, place.state + " not reached or left early: " + w.path() + "; " + w.snapshot());
            return;
        }

        std::string before = w.snapshot();
        Watch after(loop);
        after.write(write.addr, write.data);
        long at = loop.cycle();
        bool manual = write.addr == 2 && (write.data & 2);
        bool stopped = false, restarted = false, cal_fail_seen = false;
        bool run_before = loop.outputs().run;
        long held_from = -1, end_at = -1;
        for (long i = 0; i < start_bound + end_hold && end_at < 0; ++i) {
            after.step();
            vanramp::LogicOutputs o = loop.outputs();
            bool reset = loop.state_name() == "RESET";
            if (reset) restarted = true;
            if (run_before && !o.run && !(manual && reset)) stopped = true;
            if (o.run) run_before = true;
            if (o.cal_fail && loop.cycle() - at <= 100) cal_fail_seen = true;
            if (at_end(loop, end)) {
                if (held_from < 0) held_from = loop.cycle();
                if (loop.cycle() - held_from >= end_hold) end_at = held_from;
            } else {
                held_from = -1;
            }
        }

        std::string detail = end_at >= 0 ? loop.state_name() + " " + std::to_string(end_at - at) +
                                               " cycles after the write, held " + std::to_string(end_hold)
                                         : "no " + std::string(end_name(end)) + " held in " +
                                               std::to_string(start_bound) + " cycles: " + after.path(8) + "; " +
                                               after.snapshot();
        bool ok = end_at >= 0;
        if (ok && write.addr == 0) {
            bool taken = write.data >= 8 && write.data <= 16;
            int m = loop.outputs().m;
            if (taken && end == End::lock && m != write.data) {
                ok = false;
                detail += ", m " + std::to_string(m) + " for target " + std::to_string(write.data);
            }
            if (!taken && !cal_fail_seen) {
                ok = false;
                detail += ", cal_fail not raised within 100 cycles";
            }
            if (taken) detail += ", m " + std::to_string(m);
            else detail += ", cal_fail raised";
        }
        if (manual && !restarted) {
            ok = false;
            detail += ", no restart through RESET";
        }
        bench.check(c + "/end", ok, detail + "; written at " + before);
        bench.check(c + "/no_stop", !stopped,
                    stopped ? "run fell: " + after.path(8)
                            : manual ? "run low only in the restart" : "run never fell after the write");
        bench.check(c + "/legal", after.illegal.empty(), after.illegal.empty() ? "every output legal" : after.illegal);
    });
}

}

// R27: every register written in every state the logic reaches leads to LOCK or FAIL
void write_cases(Bench& bench, const Params& tt) {
    std::vector<Place> places = {{"RESET", 0},    {"BIAS", 100}, {"SEARCH", 30000}, {"TRIM", 5},
                                 {"FLL", 2000},   {"ACQ", 40},   {"BWCAL", 20000},  {"LOCK", 1000}};
    for (const auto& place : places) {
        std::vector<std::pair<Write, End>> writes = {
            {{"target_12", 0, 12}, End::lock},  {{"target_7", 0, 7}, End::lock},
            {{"rate", 1, 200}, End::lock},      {{"standby", 2, 0x01}, End::lock},
            {{"band_trim", 3, (5 << 5) | 20}, End::lock}, {{"manual", 2, 0x02}, End::either}};
        for (const auto& [write, end] : writes) write_in(bench, tt, 16, place, write, end);
    }

    // FAIL: the fast ring, target 8 covered by no band
    Params fast = ring_scaled(tt, fast_scale(tt));
    std::vector<std::pair<Write, End>> writes = {
        {{"target_16", 0, 16}, End::lock},  {{"target_7", 0, 7}, End::fail},
        {{"rate", 1, 200}, End::fail},      {{"standby", 2, 0x01}, End::fail},
        {{"band_trim", 3, (5 << 5) | 20}, End::fail}, {{"manual", 2, 0x02}, End::either}};
    for (const auto& [write, end] : writes) write_in(bench, fast, 8, {"FAIL", 1000}, write, end);
}

}

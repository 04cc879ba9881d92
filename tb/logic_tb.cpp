#include "logic_tb.h"

#include <chrono>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <sstream>
#include <stdexcept>

#include "ring.h"

namespace logic_tb {

// ---- report

void Bench::check(const std::string& name, bool pass, const std::string& detail) {
    ++checks_;
    if (!pass) ++failures_;
    std::cout << name << ": " << (pass ? "PASS" : "FAIL") << (detail.empty() ? "" : " ") << detail << std::endl;
}

// A case that throws has a check that could not run: it counts as one failure.
void Bench::run_case(const std::string& name, const std::function<void(const std::string&)>& body) {
    try {
        body(name);
    } catch (const std::exception& error) {
        check(name + "/run", false, std::string("stopped: ") + error.what());
    }
}

std::string fmt(double value, int digits) {
    std::ostringstream out;
    out.precision(digits);
    out << value;
    return out.str();
}

// ---- parameter sets

std::string suffix(RingNoise noise) {
    switch (noise) {
    case RingNoise::budget:
        return "_ring_budget";
    case RingNoise::off:
        return "_ring_off";
    default:
        return "";
    }
}

// The budget for the ring's jitter above the bandwidth is 9 ps; the set's own figure for it
// scales the white constant, and the flicker corner stays, so both parts scale alike.
Params with_ring_noise(const Params& base, RingNoise noise) {
    Params p = base;
    if (noise == RingNoise::budget) {
        double measured = p.get("noise_source_ring_above_bw_s");
        if (!(measured > 0)) throw std::runtime_error("the set has no ring jitter above the bandwidth");
        double ratio = 9e-12 / measured;
        p.set("ring_white_c_s", p.get("ring_white_c_s") * ratio * ratio);
    }
    return p;
}

vanramp::NoiseSources sources(RingNoise noise) {
    vanramp::NoiseSources n;
    n.ref = n.det = true;
    n.ring_white = n.ring_flicker = noise != RingNoise::off;
    return n;
}

Params ring_scaled(const Params& base, double factor) {
    Params p = base;
    for (int b = 0; b < 8; ++b) {
        std::string name = "ring_f_hz_" + std::to_string(b);
        std::vector<double> f = p.list(name);
        for (double& x : f) x *= factor;
        p.set(name, f);
    }
    std::vector<double> k = p.list("ring_kistv_hz_per_a");
    for (double& x : k) x *= factor;
    p.set("ring_kistv_hz_per_a", k);
    for (int b = 0; b < 8; ++b) {
        std::string name = "ring_kistv_hz_per_a_" + std::to_string(b);
        if (!p.has(name)) continue;
        std::vector<double> curve = p.list(name);
        for (double& x : curve) x *= factor;
        p.set(name, curve);
    }
    return p;
}

namespace {

double band_at(const Params& p, int band, double v) {
    vanramp::TuningCurve curve;
    curve.fit(p.list("ring_vdiff_v"), p.list("ring_f_hz_" + std::to_string(band)));
    double f = curve.value(v);
    if (!(f > 0)) throw std::runtime_error("band " + std::to_string(band) + " has no frequency at " + fmt(v) + " V");
    return f;
}

}

int edge_units = 0;

double edge_v(const Params& p) {
    if (edge_units <= 0) throw std::runtime_error("EDGE not read from the logic");
    return edge_units * p.get("dac_full_vps") / p.get("f_ref_hz") / 8;
}

// Band 0 at -EDGE on 440 MHz, so that FLL cannot reach 400 MHz. A wider margin would push band 7
// past SEARCH's count of 64 f_ref (3.2 GHz) on this ring, whose bands span 8:1.
double fast_scale(const Params& p) { return 1.1 * 400e6 / band_at(p, 0, -edge_v(p)); }

// band 7 at +EDGE on 720 MHz
double slow_scale(const Params& p) { return 0.9 * 800e6 / band_at(p, 7, edge_v(p)); }

// R6's ring at three times the target at N = 8: band 0 at V_diff = 0 on 1.2 GHz
double too_fast_scale(const Params& p) { return 3 * 400e6 / band_at(p, 0, 0); }

// the first ring edge would come a second after run rises: no edge within any run here
Params dead_ring(const Params& base) {
    Params p = base;
    p.set("ring_restart_s", 1.0);
    return p;
}

Params leaky_dac(const Params& base, double factor) {
    Params p = base;
    p.set("dac_leak_vps", p.get("dac_leak_vps") * factor);
    p.set("dac_leak_slope_per_s", p.get("dac_leak_slope_per_s") * factor);
    return p;
}

// ---- watch

Watch::Watch(Loop& l) : loop(l) {
    loop.keep_history(false);
    last_ = loop.outputs();
    last_state_ = loop.state_name();
    entries.push_back({loop.cycle(), last_state_});
}

void Watch::step() {
    loop.run(1);
    observe();
}

void Watch::run(long cycles) {
    for (long i = 0; i < cycles; ++i) step();
}

void Watch::write(int addr, int data) {
    loop.write(addr, data);
    observe();
}

bool Watch::run_until(long limit, const std::function<bool()>& done) {
    for (long i = 0; i < limit; ++i) {
        if (done()) return true;
        step();
    }
    return done();
}

void Watch::observe() {
    vanramp::LogicOutputs o = loop.outputs();
    std::string state = loop.state_name();
    long k = loop.cycle();

    if (state != last_state_) entries.push_back({k, state});
    if (o.lock && first_lock < 0) first_lock = k;
    if (!o.lock && last_.lock) ++lock_drops;
    if (o.lol && !last_.lol && first_lol < 0) first_lol = k;
    if (o.cal_fail && first_cal_fail < 0) first_cal_fail = k;
    if (o.bst != last_.bst) ++gear_changes;

    double v = std::fabs(loop.v_diff());
    if (v > vdiff_peak) {
        vdiff_peak = v;
        vdiff_peak_cycle = k;
    }

    if (illegal.empty()) {
        std::string what;
        if (state == "unknown") what = "state code " + std::to_string(loop.state());
        else if (o.code < -31 || o.code > 31) what = "code " + std::to_string(o.code);
        else if (o.bst == 3) what = "both boost legs";
        else if (!(o.m == 5 || (o.m >= 8 && o.m <= 16))) what = "modulus " + std::to_string(o.m);
        if (!what.empty()) illegal = what + " at " + snapshot();
    }

    if (recording) phases.push_back(loop.ring_phase());
    last_ = o;
    last_state_ = state;
}

std::string Watch::snapshot() const {
    vanramp::LogicOutputs o = loop.outputs();
    std::ostringstream s;
    s << "cycle " << loop.cycle() << " " << loop.state_name() << " band " << o.band << " trim " << o.trim
      << " bst " << o.bst << " d " << o.code << " m " << o.m << " run " << o.run << " irst " << o.irst << " lock "
      << o.lock << " lol " << o.lol << " cal_fail " << o.cal_fail << " V_diff " << fmt(loop.v_diff()) << " V f "
      << fmt(loop.ring_frequency() * 1e-6, 7) << " MHz";
    return s.str();
}

double Watch::n_frequency(int n) const { return n * loop.params().get("f_ref_hz"); }

// the first and the last entries, when there are many
std::string Watch::path(size_t most) const {
    std::string s;
    size_t n = entries.size(), head = n > most ? most / 2 : n, tail = n > most ? n - (most - head) : n;
    for (size_t i = 0; i < n; ++i) {
        if (i >= head && i < tail) {
            if (i == head) s += " ...";
            continue;
        }
        s += (s.empty() ? "" : " ") + entries[i].state + "@" + std::to_string(entries[i].cycle);
    }
    return s;
}

bool Watch::visited(const std::string& state) const { return entered(state) >= 0; }

long Watch::entered(const std::string& state, long from) const {
    for (const auto& e : entries)
        if (e.state == state && e.cycle >= from) return e.cycle;
    return -1;
}

// ---- measurements

double mean_frequency(const std::vector<double>& phases, double t_ref) {
    if (phases.size() < 2) throw std::runtime_error("mean frequency of fewer than two edges");
    if (!(t_ref > 0)) throw std::runtime_error("mean frequency with no reference period");
    for (double p : phases)
        if (!std::isfinite(p)) throw std::runtime_error("ring phase is not finite");
    double f = (phases.back() - phases.front()) / (double(phases.size() - 1) * t_ref);
    if (!std::isfinite(f)) throw std::runtime_error("mean frequency is not finite");
    return f;
}

double worst_window_error(const std::vector<double>& phases, double t_ref, size_t window, double f_goal) {
    if (window == 0 || phases.size() < window + 1) throw std::runtime_error("no whole window of ring phase");
    if (!(f_goal > 0) || !(t_ref > 0)) throw std::runtime_error("window error with no goal or period");
    for (double p : phases)
        if (!std::isfinite(p)) throw std::runtime_error("ring phase is not finite");
    double worst = 0;
    for (size_t i = 0; i + window < phases.size(); i += window) {
        double f = (phases[i + window] - phases[i]) / (double(window) * t_ref);
        double error = std::fabs(f / f_goal - 1);
        if (!std::isfinite(error)) throw std::runtime_error("window error is not finite");
        worst = std::max(worst, error);
    }
    return worst;
}

double window_count(const std::vector<double>& phases, size_t window, int modulus) {
    if (window == 0 || phases.size() < window + 1) throw std::runtime_error("no whole count window");
    if (modulus < 1) throw std::runtime_error("count with no modulus");
    double count = (phases.back() - phases[phases.size() - 1 - window]) / modulus;
    if (!std::isfinite(count)) throw std::runtime_error("count is not finite");
    return count;
}

// ---- the measurements' own checks: known answers, worst first and last, bad input

void measure_cases(Bench& bench) {
    bench.run_case("measure", [&](const std::string& c) {
        const double t = 20e-9;
        std::vector<double> steady, late, early;
        for (int k = 0; k <= 512; ++k) steady.push_back(16.0 * k);
        double f = mean_frequency(steady, t);
        bench.check(c + "/mean_frequency", std::fabs(f - 800e6) < 1, "800 MHz read as " + fmt(f * 1e-6, 9) + " MHz");

        // one window at 801 MHz, first or last
        for (int k = 0; k <= 512; ++k) late.push_back(16.0 * k + (k > 384 ? 0.02 * (k - 384) : 0.0));
        for (int k = 0; k <= 512; ++k) early.push_back(16.0 * k + 0.02 * std::min(k, 128));
        double a = worst_window_error(late, t, 128, 800e6), b = worst_window_error(early, t, 128, 800e6);
        bench.check(c + "/worst_window", std::fabs(a - 1.25e-3) < 1e-9 && std::fabs(b - 1.25e-3) < 1e-9,
                    "1.25e-3 read as " + fmt(a) + " (last window) and " + fmt(b) + " (first)");

        double half = worst_window_error(steady, t, 128, 1600e6);
        bench.check(c + "/factor_two", std::fabs(half - 0.5) < 1e-12, "800 MHz against 1600 MHz read as " + fmt(half));

        double up = window_count(steady, 128, 16), down = window_count(late, 128, 16);
        bench.check(c + "/window_count", std::fabs(up - 128) < 1e-9 && std::fabs(down - 128.16) < 1e-9,
                    "128 and 128.16 read as " + fmt(up, 6) + " and " + fmt(down, 6));

        int refused = 0;
        auto refuses = [&](const std::function<void()>& f) {
            try {
                f();
            } catch (const std::exception&) {
                ++refused;
            }
        };
        std::vector<double> garbled = steady;
        garbled[300] = std::nan("");
        refuses([&] { mean_frequency({}, t); });
        refuses([&] { mean_frequency({1.0}, t); });
        refuses([&] { worst_window_error(steady, t, 1024, 800e6); });
        refuses([&] { worst_window_error(garbled, t, 128, 800e6); });
        refuses([&] { mean_frequency(garbled, t); });
        refuses([&] { window_count(steady, 0, 16); });
        bench.check(c + "/bad_input", refused == 6, std::to_string(refused) + " of 6 missing or garbled inputs refused");
    });
}

}

int main(int argc, char** argv) {
    using namespace logic_tb;
    if (argc < 2) {
        std::cerr << "usage: logic_tb PARAMS [--only TEXT]\n";
        return 2;
    }
    std::string only;
    for (int i = 2; i + 1 < argc; i += 2)
        if (std::string(argv[i]) == "--only") only = argv[i + 1];

    auto begin = std::chrono::steady_clock::now();
    Params tt;
    try {
        tt = Params::load(argv[1]);
    } catch (const std::exception& error) {
        std::cerr << error.what() << "\n";
        return 1;
    }
    std::cout << "# logic bench around the loop model, corner " << tt.corner() << std::endl;
    try {
        {
            Loop probe(tt, 1);
            edge_units = int(probe.logic().signal("u_ctl.EDGE"));
        }
        std::cout << "# ring scales: fast " << fmt(fast_scale(tt)) << ", slow " << fmt(slow_scale(tt)) << ", x3 "
                  << fmt(too_fast_scale(tt)) << "; EDGE " << edge_units << " units, " << fmt(edge_v(tt)) << " V"
                  << std::endl;
    } catch (const std::exception& error) {
        std::cerr << error.what() << "\n";
        return 1;
    }

    Bench bench;
    struct Group {
        const char* name;
        std::function<void()> run;
    };
    std::vector<Group> groups = {
        {"measure", [&] { measure_cases(bench); }},
        {"start", [&] { start_cases(bench, tt); }},
        {"refusal", [&] { refusal_cases(bench, tt); }},
        {"fault", [&] { fault_cases(bench, tt); }},
        {"acquisition", [&] { acquisition_cases(bench, tt); }},
        {"lock", [&] { lock_cases(bench, tt); }},
        {"calibration", [&] { calibration_cases(bench, tt); }},
        {"storm", [&] { storm_cases(bench, tt); }},
        {"writes", [&] { write_cases(bench, tt); }},
        {"reset", [&] { reset_cases(bench, tt); }},
    };
    for (auto& g : groups)
        if (only.empty() || only == g.name) g.run();

    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
    std::cout << "checks = " << bench.checks() << "\n";
    std::cout << "failures = " << bench.failures() << "\n";
    std::printf("run_time_s = %.1f\n", seconds);
    return 0;
}

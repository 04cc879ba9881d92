#pragma once

#include <functional>
#include <string>
#include <vector>

#include "loop.h"
#include "params.h"

namespace logic_tb {

using vanramp::Loop;
using vanramp::Params;

// failed and passed checks, one printed line each
class Bench {
public:
    void check(const std::string& name, bool pass, const std::string& detail);
    void run_case(const std::string& name, const std::function<void(const std::string&)>& body);
    int failures() const { return failures_; }
    int checks() const { return checks_; }

private:
    int failures_ = 0, checks_ = 0;
};

// the ring's noise: as measured, scaled to its budget above the bandwidth, or off
enum class RingNoise { measured, budget, off };

std::string suffix(RingNoise noise);
Params with_ring_noise(const Params& base, RingNoise noise);
vanramp::NoiseSources sources(RingNoise noise);

// hostile sets, derived from the tt set
Params ring_scaled(const Params& base, double factor);
double edge_v(const Params& base);
double fast_scale(const Params& base);
double slow_scale(const Params& base);
double too_fast_scale(const Params& base);
Params dead_ring(const Params& base);
Params leaky_dac(const Params& base, double factor);

// a loop and what it has shown since the watch began, cycle by cycle
class Watch {
public:
    explicit Watch(Loop& loop);

    void step();
    void run(long cycles);
    void write(int addr, int data);
    bool run_until(long limit, const std::function<bool()>& done);

    std::string snapshot() const;
    double n_frequency(int n) const;

    Loop& loop;
    struct Entry {
        long cycle;
        std::string state;
    };
    std::vector<Entry> entries;
    long first_lock = -1, first_lol = -1, first_cal_fail = -1;
    int gear_changes = 0, lock_drops = 0;
    double vdiff_peak = 0;
    long vdiff_peak_cycle = -1;
    std::string illegal;
    std::vector<double> phases;     // ring phase at each reference edge, when recording

    bool recording = false;
    long since(long cycle) const { return loop.cycle() - cycle; }
    std::string path(size_t most = 12) const;
    bool visited(const std::string& state) const;
    long entered(const std::string& state, long from = 0) const;

private:
    void observe();
    vanramp::LogicOutputs last_;
    std::string last_state_;
};

// measurements on the ring's phase at successive reference edges
double mean_frequency(const std::vector<double>& phases, double t_ref);
double worst_window_error(const std::vector<double>& phases, double t_ref, size_t window, double f_goal);

// bench-side count of fdiv edges over the last window of reference cycles
double window_count(const std::vector<double>& phases, size_t window, int modulus);

std::string fmt(double value, int digits = 4);

// case groups
void measure_cases(Bench& bench);
void start_cases(Bench& bench, const Params& tt);
void refusal_cases(Bench& bench, const Params& tt);
void reset_cases(Bench& bench, const Params& tt);
void acquisition_cases(Bench& bench, const Params& tt);
void lock_cases(Bench& bench, const Params& tt);
void fault_cases(Bench& bench, const Params& tt);
void storm_cases(Bench& bench, const Params& tt);
void write_cases(Bench& bench, const Params& tt);
void calibration_cases(Bench& bench, const Params& tt);

// limits by cycles
const long start_bound = 250000;
const double fout_tolerance = 1e-3;
const double vdiff_range = 0.405;

// vr_ctl's EDGE, the integrator's range end in mirror units (a full LSB-cycle is 8 of them),
// read from the logic at start-up
extern int edge_units;

}

#pragma once

#include <cstdint>
#include <string>
#include <utility>
#include <vector>

#include "loop.h"
#include "params.h"

namespace vanramp {

struct CaseOptions {
    uint64_t seed = 1;
    long cycles = -1;            // -1: the case's own count
    long warmup = 5000;
    int n = 16;
    int start_n = 16;            // target written at reset, where the calibrated start runs BWCAL
    int band = -1;               // -1: the band nearest N*f_ref at V_diff = 0
    int trim = 16;               // the trim register's reset value
    bool trim_set = false;       // --trim given: bw, jitter and bwcal take it, not the start-up trim
    bool trim_calibrated = false;  // --cal-trim: that trim, run as BWCAL's (its integral gain)
    long start_cycles = 250000;  // limit of the calibrated start that finds the start-up trim
    int seeds = 4;               // bw: seeds of the fine pass
    int measurements = 8;        // bwcal: correlations averaged
    double phase0_s = 300e-12;   // fdiv late
    double vdiff = 1e9;          // 1e9: the V_diff that puts the band at fpreset
    double fpreset = 0;          // 0: N*f_ref
    std::string noise;           // empty: the case's own sources
    double probe_ratio = 0.5;
    size_t segment = 0;          // 0: the case's own
    std::string trace;           // settle: its cycles as CSV; bw: the transfer
};

using Figures = std::vector<std::pair<std::string, double>>;

// the calibrated start from reset, as the logic runs it
struct StartRecord {
    long lock_cycle = -1;              // first cycle in LOCK, counted from reset
    long cycles = 0;
    std::string path;                  // STATE@cycle, the first 40 changes
    long changes = 0;
    int acq_band = -1, acq_trim = -1;  // as the first ACQ found them: TRIM's band and seed
    bool bwcal_done = false, trim_end = false;
    int bwcal_trim = -1;
    long bwcal_entries = 0, bwcal_left_run = 0, bwcal_left_lol = 0, bwcal_longest = 0;
    long x1_cycles = 0;
    double x1_phase_rms = 0;           // phase error at the detector while at x1 in ACQ, BWCAL or LOCK
    long longest_run = 0;              // of equal e at x1
};
// start_n other than reset's 16 is written on the first cycle after reset, as a host would
StartRecord calibrated_start(Loop& loop, long limit, bool stop_at_lock, int start_n = 16);

// a new target written in LOCK; returns the cycles until LOCK again, or -1
long new_target(Loop& loop, int n, long limit);

NoiseSources noise_from(const std::string& list);
int nearest_band(const Ring& ring, double f);

// reset, target N, band and trim through the register port, manual mode; returns when run is up.
// calibrated: the trim is taken as BWCAL's (the integral gain that goes with it)
void manual_start(Loop& loop, int n, int band, int trim, bool calibrated = false);
void write_trace(const std::vector<Cycle>& history, const std::string& path);

Figures case_settle(const Params& p, const CaseOptions& o);
Figures case_start(const Params& p, const CaseOptions& o, std::string& note);
Figures case_bw(const Params& p, const CaseOptions& o, std::string& note);
Figures case_jitter(const Params& p, const CaseOptions& o, std::string& note);
Figures case_speed(const Params& p, const CaseOptions& o);
Figures case_bwcal(const Params& p, const CaseOptions& o, std::string& note);

}

#pragma once

#include <cstdint>
#include <vector>

#include "dac.h"
#include "detector.h"
#include "divider.h"
#include "logic.h"
#include "noise.h"
#include "params.h"
#include "prop.h"
#include "ring.h"

namespace vanramp {

struct NoiseSources {
    bool ring_white = false, ring_flicker = false, ref = false, det = false;
    bool any() const { return ring_white || ring_flicker || ref || det; }
};

// one reference cycle k, from its rising edge at k*T_ref
struct Cycle {
    long k;
    double t;
    double phase_error;   // fdiv minus ref at the detector's inputs (s), nan with no fdiv edge
    double ref_offset;    // the shift put on that reference edge (probe), s
    double ring_phase;    // ring cycles at k*T_ref
    double fout;          // mean ring frequency over the cycle
    double v_diff, v_ring;
    int code, bst, band, m;
    bool e, lock;
};

struct Sample {
    double t, ring_phase;
};

class Loop {
public:
    explicit Loop(const Params& p, uint64_t seed = 1);

    // parameter changes take effect at the next reset
    Params& params() { return params_; }
    const Params& params() const { return params_; }
    void set(const std::string& name, const std::vector<double>& values);
    void set_noise(const NoiseSources& n) { noise_ = n; }
    void set_seed(uint64_t seed) { seed_ = seed; }
    void sample_every(int per_cycle) { samples_per_cycle_ = per_cycle; }
    void set_ref_offset(double s) { ref_offset_ = s; }

    void reset(int cycles = 4);
    void write(int addr, int data);
    void run(long cycles);
    void preset(double v_diff, double phase_error);

    LogicOutputs outputs() const { return out_; }
    int state() const { return logic_.state(); }
    std::string state_name() const { return logic_.state_name(); }
    double time() const { return t_; }
    long cycle() const { return k_; }
    double t_ref() const { return t_ref_period_; }
    double v_diff() const { return dac_.v; }
    double v_ring() const { return dac_.v_ring; }
    double ring_phase() const { return ring_.phase; }
    double ring_frequency() const { return ring_.frequency(ring_.v_ctl, i_prop_); }
    double v_ctl() const { return ring_.v_ctl; }
    double prop_current() const { return i_prop_; }
    int dac_code_changes() const { return dac_.code_changes; }
    bool e() const { return det_.e; }
    uint8_t johnson() const { return div_.johnson; }
    const Ring& ring() const { return ring_; }
    const Detector& detector() const { return det_; }
    const Logic& logic() const { return logic_; }
    Logic& logic() { return logic_; }

    std::vector<Cycle>& history() { return history_; }
    std::vector<Sample>& samples() { return samples_; }
    void keep_history(bool on) { keep_history_ = on; }

private:
    enum Event { NONE, RISE, FALL, DETECT, GRID, RESTART, DIVIDER, LIMIT, PINS, GEAR, SIGN };

    void configure();
    void advance_to(double t_end);
    double solve_edge(double dt_max, double target);
    double ring_step(double dt, double& v_ctl_end) const;
    void commit(double dt);
    void on_rise();
    void on_fall();
    void on_restart();
    void on_divider();
    void on_grid();
    void fdiv_rose();
    void take_outputs();
    void apply_pins();
    void apply_gear();
    void flush_outputs();
    void update_prop() { i_prop_ = prop_.current(gear_.pen, up_, gear_.trim, gear_.bst); }
    bool grid_on() const { return noise_.ring_white || noise_.ring_flicker || samples_per_cycle_ > 0; }

    Params params_;
    uint64_t seed_;
    NoiseSources noise_;
    Gauss white_, flicker_, ref_noise_, det_noise_;

    Logic logic_;
    LogicOutputs out_;       // at the logic's pins
    LogicOutputs pins_;      // band, code, fine, ien, irst and run as the blocks have them
    LogicOutputs gear_;      // pen, trim and bst as vr_prop has them
    bool up_ = true;         // vr_prop's up, eb after the retiming and its delay
    double pin_delay_ = 0, gear_delay_ = 0, sign_delay_ = 0;
    double pins_at_ = 0, gear_at_ = 0, sign_at_ = 0;
    Ring ring_;
    Divider div_;
    Detector det_;
    Prop prop_;
    Dac dac_;

    double t_ref_period_ = 20e-9, ref_sigma_ = 0;
    double t_ = 0;
    long k_ = 0;
    double next_fall_ = 0, next_detect_ = 0, next_grid_ = 0, restart_at_ = 0;
    bool restart_pending_ = false;
    double ref_edge_ = 0, next_ref_edge_ = 0;        // reference edges at the detector
    double ref_shift_ = 0, next_ref_shift_ = 0;
    double ref_offset_ = 0;
    double last_rise_ = 0, previous_rise_ = 0;       // fdiv rising edges
    bool have_rise_ = false, have_previous_ = false;
    double i_prop_ = 0;
    int m_pending_ = 16;
    int samples_per_cycle_ = 0;

    bool cycle_open_ = false;
    Cycle current_{};
    bool keep_history_ = true;
    std::vector<Cycle> history_;
    std::vector<Sample> samples_;
};

}

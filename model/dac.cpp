#include "dac.h"

#include <algorithm>
#include <cmath>
#include <limits>

namespace vanramp {

void Dac::configure(const Params& p, double t_ref) {
    lsb_fine_ = p.get("dac_fine_vps");
    lsb_full_ = p.get("dac_full_vps");
    leak_ = p.get("dac_leak_vps");
    leak_slope_ = p.get("dac_leak_slope_per_s");
    change0_ = p.at("dac_change_lsb", 0);
    change1_ = p.at("dac_change_lsb", 1);
    code_step_ = p.has("dac_code_step_lsb") ? p.get("dac_code_step_lsb") : 0.0;
    v_max_ = p.get("dac_vdiff_max_v");
    tau_ = p.get("rc_tau_s");
    t_ref_ = t_ref;

    // irst as one exponential short: 0.3 V falls to the measured residue in 1 ns
    double residue = std::fabs(p.get("irst_residue_v"));
    tau_irst_ = residue > 0 ? 1e-9 / std::log(0.3 / residue) : 0;

    v = v_ring = 0;
    code = 0;
    fine = ien = false;
    irst = true;
    code_changes = 0;
}

// each code change moves (c0 + c1*V_diff) fine LSB-cycles whatever its direction, and
// step*(new - old) against it: the latter is range-independent charge, so fine LSB in both ranges
void Dac::set_pins(int new_code, bool new_fine, bool new_ien, bool new_irst) {
    if (new_code != code && ien && new_ien && !irst && !new_irst) {
        v += (change0_ + change1_ * v + code_step_ * (new_code - code)) * lsb_fine_ * t_ref_;
        v = std::clamp(v, -v_max_, v_max_);
        ++code_changes;
    }
    code = new_code;
    fine = new_fine;
    ien = new_ien;
    irst = new_irst;
}

// dV_diff/dt = d*LSB(range) + drift(V_diff), drift = leak + slope*V_diff; held at the rail
double Dac::rate() const {
    double drive = ien ? code * (fine ? lsb_fine_ : lsb_full_) : 0.0;
    double a = drive + leak_ + leak_slope_ * v;
    if ((v >= v_max_ && a > 0) || (v <= -v_max_ && a < 0)) return 0;
    return a;
}

// The drift is taken at the interval's start: its time constant (1/slope) is milliseconds
// against intervals of nanoseconds.
Dac::Step Dac::predict(double dt) const {
    if (irst) {
        if (tau_irst_ <= 0) return {0, 0, 0};
        double k = std::exp(-dt / tau_irst_);
        return {v * k, v_ring * k, v_ring * tau_irst_ * (1 - k)};
    }
    double a = rate();
    double decay = std::exp(-dt / tau_);
    double lag = v_ring - v + a * tau_;
    double v1 = std::clamp(v + a * dt, -v_max_, v_max_);
    double vr1 = v + a * (dt - tau_) + lag * decay;
    double integral = v * dt + a * (0.5 * dt * dt - tau_ * dt) + lag * tau_ * (-std::expm1(-dt / tau_));
    return {v1, vr1, integral};
}

double Dac::time_to_limit() const {
    if (irst) return std::numeric_limits<double>::infinity();
    double a = rate();
    if (a > 0) return (v_max_ - v) / a;
    if (a < 0) return (-v_max_ - v) / a;
    return std::numeric_limits<double>::infinity();
}

}

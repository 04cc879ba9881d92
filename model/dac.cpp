#include "dac.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace vanramp {

namespace {

// (exp(z) - 1)/z, 1 at z = 0
double expm1_over(double z) { return std::fabs(z) < 1e-12 ? 1.0 : std::expm1(z) / z; }

}

int Dac::step_index(int before, int previous, int code) {
    if (before < -1 || before > 1 || previous < -1 || previous > 1 || code < -1 || code > 1 || code == previous)
        return -1;
    // of the two codes other than previous, the higher takes the second place
    int slot = code == (previous == 1 ? 0 : 1) ? 1 : 0;
    return 6 * (before + 1) + 2 * (previous + 1) + slot;
}

void Dac::configure(const Params& p, double t_ref) {
    lsb_fine_ = p.get("dac_fine_vps");
    lsb_full_ = p.get("dac_full_vps");
    leak_ = p.get("dac_leak_vps");
    leak_slope_ = p.get("dac_leak_slope_per_s");
    change0_ = p.at("dac_change_lsb", 0);
    change1_ = p.at("dac_change_lsb", 1);
    code_step_ = p.has("dac_code_step_lsb") ? p.get("dac_code_step_lsb") : 0.0;
    has_table_ = p.has("dac_step_lsb");
    for (size_t i = 0; has_table_ && i < table_.size(); ++i) table_[i] = p.at("dac_step_lsb", i);
    tau_step_ = p.has("dac_step_tau_s") ? p.get("dac_step_tau_s") : 0.0;
    v_max_ = p.get("dac_vdiff_max_v");
    tau_ = p.get("rc_tau_s");
    t_ref_ = t_ref;

    // irst as one exponential short: 0.3 V falls to the measured residue in 1 ns
    double residue = std::fabs(p.get("irst_residue_v"));
    tau_irst_ = residue > 0 ? 1e-9 / std::log(0.3 / residue) : 0;

    v = v_ring = pending = 0;
    code = before_ = 0;
    fine = ien = false;
    irst = true;
    code_changes = 0;
}

// fine LSB-cycles that a change to new_code moves: from the table for fine-range codes of
// -1..+1, else (c0 + c1*V_diff) whatever its direction and k*(new - old) against it
double Dac::change_step(int new_code) const {
    int i = step_index(before_, code, new_code);
    if (has_table_ && fine && i >= 0) return table_[size_t(i)];
    return change0_ + change1_ * v + code_step_ * (new_code - code);
}

// called once a reference edge, so that before_ is the code two edges back
void Dac::set_pins(int new_code, bool new_fine, bool new_ien, bool new_irst) {
    if (new_code != code && ien && new_ien && !irst && !new_irst) {
        double kick = change_step(new_code) * lsb_fine_ * t_ref_;
        if (tau_step_ > 0) pending += kick;
        else v = std::clamp(v + kick, -v_max_, v_max_);
        ++code_changes;
    }
    if (new_irst) pending = 0;
    before_ = code;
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

// V_diff = v + a*t + u*(1 - exp(-t/tau_s)), u the pending charge; V_ring follows through the
// RC pole. The drift is taken at the interval's start: its time constant (1/slope) is
// milliseconds against intervals of nanoseconds.
Dac::Step Dac::predict(double dt) const {
    if (irst) {
        if (tau_irst_ <= 0) return {0, 0, 0, 0};
        double k = std::exp(-dt / tau_irst_);
        return {v * k, v_ring * k, v_ring * tau_irst_ * (1 - k), 0};
    }
    double a = rate();
    double decay = std::exp(-dt / tau_);
    double lag = v_ring - v + a * tau_;
    double v1 = v + a * dt;
    double vr1 = v + a * (dt - tau_) + lag * decay;
    double integral = v * dt + a * (0.5 * dt * dt - tau_ * dt) + lag * tau_ * (-std::expm1(-dt / tau_));
    double left = pending;
    if (pending != 0 && tau_step_ > 0) {
        // the pending charge's share of V_ring: u*(1 - e^(-t/tau) - g(t)), with
        // g = tau_s*(e^(-t/tau_s) - e^(-t/tau))/(tau_s - tau), written to hold at tau_s = tau
        double ts = tau_step_;
        double landed = -std::expm1(-dt / ts);
        double g = decay * (dt / tau_) * expm1_over(dt * (ts - tau_) / (tau_ * ts));
        double h_s = ts * landed, h_r = tau_ * (-std::expm1(-dt / tau_));
        double g_integral = std::fabs(ts - tau_) > 1e-9 * tau_
                                ? ts * (h_s - h_r) / (ts - tau_)
                                : tau_ * (1 - decay) - dt * decay;
        v1 += pending * landed;
        vr1 += pending * (1 - decay - g);
        integral += pending * (dt - h_r - g_integral);
        left = pending * (1 - landed);
    }
    return {std::clamp(v1, -v_max_, v_max_), vr1, integral, left};
}

double Dac::time_to_limit() const {
    if (irst) return std::numeric_limits<double>::infinity();
    double a = rate();
    if (a > 0) return (v_max_ - v) / a;
    if (a < 0) return (-v_max_ - v) / a;
    return std::numeric_limits<double>::infinity();
}

}

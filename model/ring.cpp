#include "ring.h"

#include <algorithm>
#include <cmath>

namespace vanramp {

void TuningCurve::fit(const std::vector<double>& v, const std::vector<double>& f) {
    v_ = v;
    f_ = f;
    size_t n = v.size();
    std::vector<double> secant(n - 1);
    for (size_t i = 0; i + 1 < n; ++i) secant[i] = (f[i + 1] - f[i]) / (v[i + 1] - v[i]);

    m_.assign(n, 0);
    m_[0] = secant[0];
    m_[n - 1] = secant[n - 2];
    for (size_t i = 1; i + 1 < n; ++i) {
        if (secant[i - 1] * secant[i] <= 0) continue;
        double w1 = 2 * (v[i + 1] - v[i]) + (v[i] - v[i - 1]);
        double w2 = (v[i + 1] - v[i]) + 2 * (v[i] - v[i - 1]);
        m_[i] = (w1 + w2) / (w1 / secant[i - 1] + w2 / secant[i]);
    }
}

size_t TuningCurve::segment(double v) const {
    auto it = std::upper_bound(v_.begin(), v_.end(), v);
    size_t i = it == v_.begin() ? 0 : size_t(it - v_.begin()) - 1;
    return std::min(i, v_.size() - 2);
}

double TuningCurve::value(double v) const {
    if (v <= v_.front()) return f_.front() + m_.front() * (v - v_.front());
    if (v >= v_.back()) return f_.back() + m_.back() * (v - v_.back());
    size_t i = segment(v);
    double h = v_[i + 1] - v_[i], s = (v - v_[i]) / h;
    double h00 = (1 + 2 * s) * (1 - s) * (1 - s), h10 = s * (1 - s) * (1 - s);
    double h01 = s * s * (3 - 2 * s), h11 = s * s * (s - 1);
    return h00 * f_[i] + h10 * h * m_[i] + h01 * f_[i + 1] + h11 * h * m_[i + 1];
}

double TuningCurve::slope(double v) const {
    if (v <= v_.front()) return m_.front();
    if (v >= v_.back()) return m_.back();
    size_t i = segment(v);
    double h = v_[i + 1] - v_[i], s = (v - v_[i]) / h;
    double d00 = 6 * s * s - 6 * s, d10 = 3 * s * s - 4 * s + 1;
    double d01 = -d00, d11 = 3 * s * s - 2 * s;
    return (d00 * f_[i] + d01 * f_[i + 1]) / h + d10 * m_[i] + d11 * m_[i + 1];
}

double TuningCurve::solve(double f) const {
    double lo = v_.front() - 1.0, hi = v_.back() + 1.0;
    for (int i = 0; i < 200; ++i) {
        double mid = 0.5 * (lo + hi);
        (value(mid) < f ? lo : hi) = mid;
    }
    return 0.5 * (lo + hi);
}

void Ring::configure(const Params& p, double grid_s, Gauss& gauss) {
    const auto& v = p.list("ring_vdiff_v");
    kistv_v_ = v;
    for (int b = 0; b < 8; ++b) {
        curve_[b].fit(v, p.list("ring_f_hz_" + std::to_string(b)));
        kistv_[b] = p.at("ring_kistv_hz_per_a", b);
        std::string name = "ring_kistv_hz_per_a_" + std::to_string(b);
        kistv_curve_[b] = p.has(name) ? p.list(name) : std::vector<double>{};
    }
    restart_s_ = p.get("ring_restart_s");
    restart_phase_ = p.get("ring_restart_phase");
    tau_vtoi_ = p.has("ring_vtoi_tau_s") ? p.get("ring_vtoi_tau_s") : 0.0;

    // a file without the ring's noise serves the noiseless cases; Loop refuses the noise then
    white_c_ = p.has("ring_white_c_s") ? p.get("ring_white_c_s") : 0.0;
    flicker_corner_ = p.has("ring_flicker_corner_hz") ? p.get("ring_flicker_corner_hz") : 0.0;

    // poles from 1 kHz, below the jitter band, to the noise grid's Nyquist rate
    flicker_.setup(white_c_, flicker_corner_, 1e3, 0.5 / grid_s, gauss);
    excess_ = 0;
    running_ = false;
    phase = 0;
    v_ctl = 0;
}

// K_istv,b at V_ring: straight between the measured points, held beyond the ends; the one
// figure at V_diff = 0 when the file gives no curve
double Ring::istv_gain(int b, double v) const {
    const auto& k = kistv_curve_[b];
    if (k.empty()) return kistv_[b];
    if (v <= kistv_v_.front()) return k.front();
    if (v >= kistv_v_.back()) return k.back();
    size_t i = size_t(std::upper_bound(kistv_v_.begin(), kistv_v_.end(), v) - kistv_v_.begin()) - 1;
    double s = (v - kistv_v_[i]) / (kistv_v_[i + 1] - kistv_v_[i]);
    return k[i] + s * (k[i + 1] - k[i]);
}

double Ring::frequency(double v, double i_prop) const {
    return curve_[band].value(v) + istv_gain(band, v) * i_prop + excess_;
}

// dv/dt = (x - v)/tau with x = x0 + s*t: v = x0 + s*(t - tau) + c*e^(-t/tau), c = v0 - x0 + s*tau
double Ring::follow(double h, double v0, double x0, double x1, double& integral) const {
    if (tau_vtoi_ <= 0) {
        integral = 0.5 * (x0 + x1) * h;
        return x1;
    }
    double s = (x1 - x0) / h;
    double c = v0 - x0 + s * tau_vtoi_;
    double decay = std::exp(-h / tau_vtoi_);
    integral = x0 * h + s * (0.5 * h * h - tau_vtoi_ * h) + c * tau_vtoi_ * (1 - decay);
    return x0 + s * (h - tau_vtoi_) + c * decay;
}

// f = f_b(V_ring) + K_istv*i_prop + noise, integrated over dt with f_b taken along its
// secant between the interval's end voltages (exact for straight pieces)
double Ring::phase_step(double dt, double v0, double v1, double v_integral, double i_prop) const {
    if (!running_) return 0;
    const TuningCurve& c = curve_[band];
    double f0 = c.value(v0);
    double g = std::fabs(v1 - v0) > 1e-9 ? (c.value(v1) - f0) / (v1 - v0) : c.slope(v0);
    double k = istv_gain(band, 0.5 * (v0 + v1));
    return (f0 - g * v0 + k * i_prop + excess_) * dt + g * v_integral;
}

// the first ckp edge after the restart delay comes restart_phase into a cycle
double Ring::restart() {
    double first_edge = std::ceil(phase);
    phase = first_edge + restart_phase_;
    running_ = true;
    return first_edge;
}

// white FM: var(timing) = c*h over h; flicker FM from the bank; both as one excess frequency
// held over the grid step
void Ring::draw_noise(double h, double f_now, Gauss* white, Gauss* flicker) {
    double timing = 0;
    if (white) timing += std::sqrt(white_c_ * h) * (*white)();
    if (flicker && !flicker_.empty()) timing += flicker_.step(h, *flicker);
    excess_ = f_now * timing / h;
}

}

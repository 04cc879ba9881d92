#include "bwcal.h"

#include <cmath>
#include <stdexcept>
#include <vector>

#include "ring.h"

namespace vanramp {

double probe_window(double g, double tau_over_t, double code_step, double step_tau_over_t, int first_sample, int span) {
    if (!(g >= 0 && g < 2) || !(tau_over_t >= 0) || !std::isfinite(code_step) || !(step_tau_over_t >= 0) ||
        first_sample < 1 || span < 1)
        throw std::invalid_argument(
            "probe_window: gain in [0, 2), tau >= 0, a finite code step, its tau >= 0, first sample >= 1, span >= 1");

    // the code's own steps (+1, -2, +1 times code_step at t = 0, 1, 2), landed by time t
    auto landed = [&](double t) {
        double sum = 0;
        const double edge[3] = {0, 1, 2}, weight[3] = {1, -2, 1};
        for (int j = 0; j < 3; ++j)
            if (t > edge[j]) sum += weight[j] * (step_tau_over_t > 0 ? -std::expm1(-(t - edge[j]) / step_tau_over_t) : 1.0);
        return code_step * sum;
    };

    // phase step at each sample, in parts of the whole: the triangle of V_diff and the code's own
    // steps through the RC
    const int steps = 4000;
    const double dt = 1.0 / steps;
    int last = first_sample + span;
    std::vector<double> shape(last, 0.0);
    double v_ring = 0, area = 0;
    for (int k = 2; k < last; ++k) {
        for (int i = 0; i < steps; ++i) {
            double t = (k - 2) + (i + 0.5) * dt;
            double v = (t < 1 ? t : t < 2 ? 2 - t : 0) + landed(t);
            double next = tau_over_t > 0 ? v + (v_ring - v) * std::exp(-dt / tau_over_t) : v;
            area += 0.5 * (v_ring + next) * dt;
            v_ring = next;
        }
        shape[k] = area;
    }

    // the loop's own correction of what is left
    std::vector<double> left(last, 0.0);
    double window = 0;
    for (int k = 0; k < last; ++k) {
        double corrected = 0;
        for (int j = 0; j < k; ++j) corrected += left[j] * (k - j == 1 ? 0.5 : 1.0);
        left[k] = shape[k] - g * corrected;
        if (k >= first_sample) window += left[k];
    }
    return window;
}

BwcalGoal bwcal_goal(const Params& p, int band, int n, double step_s) {
    if (band < 0 || band > 7 || n < 1 || !(step_s > 0)) throw std::invalid_argument("bwcal_goal: band 0..7, n >= 1, step > 0");
    double t_ref = 1 / p.get("f_ref_hz");
    double f_out = n / t_ref;

    TuningCurve curve;
    curve.fit(p.list("ring_vdiff_v"), p.list("ring_f_hz_" + std::to_string(band)));
    double gain = curve.slope(curve.solve(f_out));
    double kistv = p.list("ring_kistv_hz_per_a").at(band);
    double v_lsb = p.get("dac_fine_vps") * t_ref;
    double i_unit = p.list("prop_ip_a").at(0) / 64;
    if (!(gain > 0 && kistv > 0 && v_lsb > 0 && i_unit > 0)) throw std::invalid_argument("bwcal_goal: a gain or step is not positive");

    BwcalGoal r;
    r.loop_gain = 2 * M_PI * 2.1e6 * t_ref;
    double code_step = p.has("dac_code_step_lsb") ? p.get("dac_code_step_lsb") : 0.0;
    double step_tau = p.has("dac_step_tau_s") ? p.get("dac_step_tau_s") / t_ref : 0.0;
    r.window = probe_window(r.loop_gain, p.get("rc_tau_s") / t_ref, code_step, step_tau, BWCAL_FIRST_SAMPLE, BWCAL_SPAN);
    r.rho_ohm = kistv / gain;
    r.gain_code = 4 / (t_ref * gain * v_lsb);
    // the doublet (PROBE_GAIN / 2^14 fine LSB per Ip code) and the proportional step both act on
    // the ring's starving current, so their ratio holds at every trim, band and N
    r.probe_ratio = BWCAL_PROBE_GAIN / 16384 * v_lsb / (i_unit * r.rho_ohm);
    r.acc_goal = CORRELATION_READ * BWCAL_DOUBLETS * r.loop_gain * r.window * r.probe_ratio;
    r.trim_goal = std::ldexp(step_s / t_ref * v_lsb / (4 * r.rho_ohm * i_unit), 20);
    return r;
}

}

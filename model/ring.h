#pragma once

#include <array>
#include <vector>

#include "noise.h"
#include "params.h"

namespace vanramp {

// f_b(V) of one band through the measured points: a monotone cubic (Fritsch-Carlson), so the
// gain never turns negative between points; straight lines beyond the ends
class TuningCurve {
public:
    void fit(const std::vector<double>& v, const std::vector<double>& f);
    double value(double v) const;
    double slope(double v) const;
    double solve(double f) const;

private:
    size_t segment(double v) const;
    std::vector<double> v_, f_, m_;
};

class Ring {
public:
    void configure(const Params& p, double grid_s, Gauss& gauss);

    // phase in ring cycles: ckp rises at whole values once running; v is the V-to-I's own
    // input, V_ring through the pole
    double frequency(double v, double i_prop) const;
    double phase_step(double dt, double v0, double v1, double v_integral, double i_prop) const;
    double band_frequency(int band, double v) const { return curve_[band].value(v); }
    double istv_gain(int band, double v) const;
    double solve_vdiff(int band, double f) const { return curve_[band].solve(f); }

    // the V-to-I pole: its output after h from v0, V_ring straight from x0 to x1; and its integral
    double follow(double h, double v0, double x0, double x1, double& integral) const;
    double pole() const { return tau_vtoi_; }

    void stop() { running_ = false; }
    double restart();
    void draw_noise(double h, double f_now, Gauss* white, Gauss* flicker);
    void quiet() { excess_ = 0; }

    int band = 0;
    double phase = 0;
    double v_ctl = 0;
    bool running() const { return running_; }
    void force_running() { running_ = true; }
    double restart_delay() const { return restart_s_; }

private:
    std::array<TuningCurve, 8> curve_;
    std::array<double, 8> kistv_{};
    std::vector<double> kistv_v_;                    // the V_diff axis of kistv_curve_, when given
    std::array<std::vector<double>, 8> kistv_curve_;
    double restart_s_ = 0, restart_phase_ = 0;
    double tau_vtoi_ = 0;
    double white_c_ = 0, flicker_corner_ = 0;
    FlickerBank flicker_;
    double excess_ = 0;
    bool running_ = false;
};

}

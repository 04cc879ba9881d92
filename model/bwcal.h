#pragma once

#include "params.h"

namespace vanramp {

// Share of a doublet's phase step left at the detector, summed over the samples that vr_bwcal
// correlates. The doublet's code acts over the two cycles after its flop, through the RC pole
// of tau_over_t reference periods. Each of its changes also moves V_diff by code_step fine
// LSB-cycles a code, landing through its own pole of step_tau_over_t (0: at once). Each
// decision moves the phase by g times the error, half of it by the next sample (up = eb from
// the falling edge), the rest by the one after.
double probe_window(double g, double tau_over_t, double code_step, double step_tau_over_t, int first_sample, int span);

// vr_bwcal's correlated samples (its LAG - 1 and LAG), doublets a measurement, and the doublet's
// size in quarter fine LSB per Ip code, times 2^12
constexpr int BWCAL_FIRST_SAMPLE = 4;
constexpr int BWCAL_SPAN = 2;
constexpr int BWCAL_DOUBLETS = 2048;
constexpr double BWCAL_PROBE_GAIN = 400;

// vr_bwcal's ACC_GOAL against the linear reckoning, on the logic bench's tt set in its band for
// 800 MHz. The goal was set from the readings at each corner's 2.1 MHz trims (doc/rtl.md, BWCAL);
// the doublet's step is larger than the detector's rms input jitter, so e saturates below the
// small-signal gain.
constexpr double CORRELATION_READ = 0.571;

struct BwcalGoal {
    double loop_gain;     // K_BB * delta at 2.1 MHz
    double window;        // probe_window at that gain, vr_bwcal's samples
    double rho_ohm;       // K_istv / G_b at the band's V_diff for N * f_ref
    double gain_code;     // 4 * f_ref / (G_b * V_lsb), the band's gain code as SEARCH measures it
    double probe_ratio;   // the doublet's phase step over the proportional step, at every trim
    double acc_goal;      // vr_bwcal's ACC_GOAL: the correlation at 2.1 MHz
    double trim_goal;     // vr_bwcal's TRIM_GOAL for a proportional step of step_s
};

// the goals of vr_bwcal from a corner's blocks, for band and N
BwcalGoal bwcal_goal(const Params& p, int band, int n, double step_s = 3.2e-12);

}

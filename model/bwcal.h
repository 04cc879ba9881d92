#pragma once

#include "params.h"

namespace vanramp {

// Share of a doublet's phase step left at the detector, summed over the samples that vr_bwcal
// correlates. The doublet's code acts over the two cycles after its flop, through the RC pole
// of tau_over_t reference periods, and each of its changes first moves V_diff by code_step
// fine LSB-cycles a code (the DAC's code step, negative); each decision moves the phase by g
// times the error, half of it by the next sample (up = eb from the falling edge), the rest by
// the one after.
double probe_window(double g, double tau_over_t, double code_step, int first_sample, int span);

// vr_bwcal's reading in the calibrated start against the linear reckoning, at the tt set's 2.1 to
// 2.4 MHz point: the bang-bang detector's gain over the doublet's 11 ps is not its small-signal one
constexpr double CORRELATION_READ = 0.634;

struct BwcalGoal {
    double loop_gain;     // K_BB * delta at 2.1 MHz
    double window;        // probe_window at that gain, samples 5 and 6
    double beta;          // Ip(0)/64 * K_istv / (N * f_ref): the step a cycle per Ip code, in T_ref
    double rho_ohm;       // K_istv / G_b at the band's V_diff for N * f_ref
    double goal_lsb;      // vr_bwcal's GOAL_LSB: acc * Ip code * N * k / 2^12 at 2.1 MHz, per probe LSB
    double trim_goal;     // vr_bwcal's TRIM_GOAL for a proportional step of step_s
};

// the goals of vr_bwcal from a corner's blocks, for band and N, 2048 doublets a measurement
BwcalGoal bwcal_goal(const Params& p, int band, int n, double step_s = 3.2e-12);

}

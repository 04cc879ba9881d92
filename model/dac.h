#pragma once

#include "params.h"

namespace vanramp {

// vr_dac: the code into two integrators (their difference V_diff), the RC pole to the ring's
// vcp - vcn (V_ring), irst across both ends
class Dac {
public:
    struct Step {
        double v, v_ring, v_ring_integral;
    };

    void configure(const Params& p, double t_ref);
    void set_pins(int code, bool fine, bool ien, bool irst);
    Step predict(double dt) const;
    double time_to_limit() const;
    void commit(const Step& s) { v = s.v; v_ring = s.v_ring; }
    void preset(double v_diff) { v = v_ring = v_diff; }

    double v = 0, v_ring = 0;
    int code = 0;
    bool fine = false, ien = false, irst = true;
    int code_changes = 0;

private:
    double rate() const;

    double lsb_fine_ = 0, lsb_full_ = 0;
    double leak_ = 0, leak_slope_ = 0;
    double change0_ = 0, change1_ = 0, code_step_ = 0;
    double v_max_ = 0, tau_ = 0, tau_irst_ = 0;
    double t_ref_ = 0;
};

}

#pragma once

#include <array>

#include "params.h"

namespace vanramp {

// vr_dac: the code into two integrators (their difference V_diff), the RC pole to the ring's
// vcp - vcn (V_ring), irst across both ends
class Dac {
public:
    struct Step {
        double v, v_ring, v_ring_integral, pending;
    };

    // dac_step_lsb: the codes two edges back, one edge back and now, each in -1..+1, with the
    // last two unequal
    static int step_index(int before, int previous, int code);

    void configure(const Params& p, double t_ref);
    void set_pins(int code, bool fine, bool ien, bool irst);
    Step predict(double dt) const;
    double time_to_limit() const;
    void commit(const Step& s) { v = s.v; v_ring = s.v_ring; pending = s.pending; }
    void preset(double v_diff) { v = v_ring = v_diff; pending = 0; }

    double v = 0, v_ring = 0;
    double pending = 0;      // charge of the last changes still to land, as volts of V_diff
    int code = 0;
    bool fine = false, ien = false, irst = true;
    int code_changes = 0;

private:
    double rate() const;
    double change_step(int new_code) const;

    double lsb_fine_ = 0, lsb_full_ = 0;
    double leak_ = 0, leak_slope_ = 0;
    double change0_ = 0, change1_ = 0, code_step_ = 0;
    bool has_table_ = false;
    std::array<double, 18> table_{};
    double tau_step_ = 0;
    double v_max_ = 0, tau_ = 0, tau_irst_ = 0;
    double t_ref_ = 0;
    int before_ = 0;
};

}

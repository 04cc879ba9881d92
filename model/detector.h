#pragma once

#include "noise.h"
#include "params.h"

namespace vanramp {

// vr_bbpd: the SAFF takes fdiv's level at ref rising, shifted by its offset and noise, so
// q = 1 when t_fdiv - t_ref - offset + noise < 0 (fdiv first, ring fast); the retiming flop
// hands q on as e at ref falling
class Detector {
public:
    void configure(const Params& p) {
        offset_ = p.get("bbpd_offset_s");
        sigma_ = p.has("bbpd_sigma_s") ? p.get("bbpd_sigma_s") : 0.0;
        q = e = false;
    }

    double sample_time(double t_ref, Gauss* noise) const {
        return t_ref + offset_ - (noise ? sigma_ * (*noise)() : 0.0);
    }

    void sample(bool fdiv_high) { q = fdiv_high; }
    void retime() { e = q; }
    double offset() const { return offset_; }
    double sigma() const { return sigma_; }

    bool q = false, e = false;

private:
    double offset_ = 0, sigma_ = 0;
};

}

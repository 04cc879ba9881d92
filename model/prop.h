#pragma once

#include <array>

#include "params.h"

namespace vanramp {

// vr_prop: +-Ip(trim)*boost into istv, sourced while up = eb = 1, sunk otherwise
class Prop {
public:
    void configure(const Params& p) {
        for (int t = 0; t < 32; ++t) ip_[t] = p.at("prop_ip_a", t);
        for (int g = 0; g < 3; ++g) boost_[g] = p.at("prop_boost", g);
        mismatch_ = p.get("prop_mismatch");
    }

    // bst0 adds the x4 leg, bst1 the x16 leg; both together add both legs
    double boost(int bst) const {
        double b = boost_[0];
        if (bst & 1) b += boost_[1] - boost_[0];
        if (bst & 2) b += boost_[2] - boost_[0];
        return b;
    }

    double current(bool pen, bool up, int trim, int bst) const {
        if (!pen) return 0;
        double i = ip_[trim & 31] * boost(bst);
        return up ? i * (1 + mismatch_) : -i * (1 - mismatch_);
    }

private:
    std::array<double, 32> ip_{};
    std::array<double, 3> boost_{};
    double mismatch_ = 0;
};

}

#pragma once

#include <cstdint>
#include <limits>

namespace vanramp {

// vr_div: a cycle of m ring edges from the edge that raises fdiv, high for m/2 of them
// (floor), with the modulus it latched half a T_ref after the logic changed it; an 8-bit
// Johnson count of fdiv (j0 takes not j7); run = 0 holds it in reset
class Divider {
public:
    void reset() {
        high = false;
        johnson = 0;
        fall_at_ = rise_at_ = std::numeric_limits<double>::infinity();
    }

    void latch(int m) { modulus_ = m; }

    void start_cycle(double edge, bool count = true) {
        int m = modulus_ < 2 ? 2 : modulus_;
        high = true;
        if (count) johnson = uint8_t((johnson << 1) | ((johnson >> 7) ^ 1));
        fall_at_ = edge + m / 2;
        rise_at_ = edge + m;
        ++cycles;
    }

    // the ring phase of the next fdiv edge, and that edge itself
    double next_edge() const { return high ? fall_at_ : rise_at_; }
    bool edge() {
        if (high) {
            high = false;
            return false;
        }
        start_cycle(rise_at_);
        return true;
    }

    // a cycle already under way, for a preset start
    void place(double start_edge, double phase_now) {
        start_cycle(start_edge, false);
        high = phase_now < fall_at_;
    }

    int modulus() const { return modulus_; }

    bool high = false;
    uint8_t johnson = 0;
    long cycles = 0;

private:
    int modulus_ = 16;
    double fall_at_ = std::numeric_limits<double>::infinity();
    double rise_at_ = std::numeric_limits<double>::infinity();
};

}

#pragma once

#include <cstdint>
#include <vector>

namespace vanramp {

// seeded normal deviates, the same on every platform (no std::normal_distribution)
class Gauss {
public:
    explicit Gauss(uint64_t seed = 1) { reseed(seed); }
    void reseed(uint64_t seed);
    double operator()();

private:
    uint64_t next();
    uint64_t state_[4];
    bool have_spare_ = false;
    double spare_ = 0;
};

// Flicker FM as a bank of Ornstein-Uhlenbeck rates, two poles a decade. Each pole carries the
// same variance, so the sum has a 1/f spectrum between the end poles: with poles a ratio r
// apart, a variance of 2*c*fc*ln(r) each gives the two-sided density c*fc/f of the white
// FM's c. Each step draws a pole's new value and its integral jointly, exactly for any step.
class FlickerBank {
public:
    void setup(double c, double corner_hz, double f_low_hz, double f_high_hz, Gauss& gauss);
    double step(double h, Gauss& gauss);   // integral of the summed rate over h, in seconds
    bool empty() const { return poles_.empty(); }

private:
    struct Pole {
        double rate, sigma2, y;
    };
    std::vector<Pole> poles_;
};

}

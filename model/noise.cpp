#include "noise.h"

#include <cmath>

namespace vanramp {

void Gauss::reseed(uint64_t seed) {
    // splitmix64 fills xoshiro256**'s state
    uint64_t z = seed;
    for (auto& s : state_) {
        z += 0x9e3779b97f4a7c15ull;
        uint64_t x = z;
        x = (x ^ (x >> 30)) * 0xbf58476d1ce4e5b9ull;
        x = (x ^ (x >> 27)) * 0x94d049bb133111ebull;
        s = x ^ (x >> 31);
    }
    have_spare_ = false;
}

uint64_t Gauss::next() {
    auto rotl = [](uint64_t x, int k) { return (x << k) | (x >> (64 - k)); };
    uint64_t result = rotl(state_[1] * 5, 7) * 9;
    uint64_t t = state_[1] << 17;
    state_[2] ^= state_[0];
    state_[3] ^= state_[1];
    state_[1] ^= state_[2];
    state_[0] ^= state_[3];
    state_[2] ^= t;
    state_[3] = rotl(state_[3], 45);
    return result;
}

double Gauss::operator()() {
    if (have_spare_) {
        have_spare_ = false;
        return spare_;
    }
    double u, v, s;
    do {
        u = (next() >> 11) * 0x1.0p-52 - 1.0;
        v = (next() >> 11) * 0x1.0p-52 - 1.0;
        s = u * u + v * v;
    } while (s >= 1.0 || s == 0.0);
    double k = std::sqrt(-2.0 * std::log(s) / s);
    spare_ = v * k;
    have_spare_ = true;
    return u * k;
}

void FlickerBank::setup(double c, double corner_hz, double f_low_hz, double f_high_hz, Gauss& gauss) {
    poles_.clear();
    if (c <= 0 || corner_hz <= 0 || f_high_hz <= f_low_hz) return;
    const double ratio = std::sqrt(10.0);
    double sigma2 = 2.0 * c * corner_hz * std::log(ratio);

    // each pole starts from its stationary spread
    for (double f = f_low_hz; f <= f_high_hz * 1.0001; f *= ratio)
        poles_.push_back({2.0 * M_PI * f, sigma2, std::sqrt(sigma2) * gauss()});
}

double FlickerBank::step(double h, Gauss& gauss) {
    double total = 0;
    for (auto& p : poles_) {
        double x = p.rate * h;
        double a = std::exp(-x);
        double one_minus_a = -std::expm1(-x);
        double var_end = p.sigma2 * (1 - a * a);
        // 2x - 3 + 4a - a^2 cancels badly for a slow pole: its series below 1e-3
        double poly = x < 1e-3 ? x * x * x * (2.0 / 3.0 - x / 2.0 + 7.0 * x * x / 30.0)
                               : 2 * x - 3 + 4 * a - a * a;
        double var_int = p.sigma2 * poly / (p.rate * p.rate);
        double cov = p.sigma2 * one_minus_a * one_minus_a / p.rate;
        double z1 = gauss(), z2 = gauss();
        double end_noise = std::sqrt(var_end) * z1;
        double rest = var_int - (var_end > 0 ? cov * cov / var_end : 0);
        double int_noise = (var_end > 0 ? cov / var_end * end_noise : 0) + std::sqrt(rest > 0 ? rest : 0) * z2;
        total += p.y * one_minus_a / p.rate + int_noise;
        p.y = a * p.y + end_noise;
    }
    return total;
}

}

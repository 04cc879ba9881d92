#pragma once

#include <complex>
#include <stdexcept>
#include <vector>

namespace vanramp {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Settling {
    double phase_err_ps;   // largest |error - offset| over the last cycles
    double phase_mean_ps;
    double lock_time_us;   // enters +-limit and stays; negative if it never does
};

// errors: fdiv minus ref per reference cycle, from the run's first edge, seconds
Settling settling(const std::vector<double>& errors, double offset, double t_ref, int last = 20,
                  double limit_ps = 50);

void fft(std::vector<std::complex<double>>& a);

struct Spectrum {
    std::vector<double> f, value;
};

// Welch, Hann window, half-overlapped segments, each freed of its straight-line trend
Spectrum psd(const std::vector<double>& x, double fs, size_t segment);
double integrate(const Spectrum& s, double f_low, double f_high);

// each frequency moved to a whole number of periods of a record of n samples at fs, at least
// eight periods and three bins above the one before; ascending targets
std::vector<double> snap_tones(const std::vector<double>& targets, size_t n, double fs);
// log-spaced from f_low to f_high, snapped
std::vector<double> tone_grid(double f_low, double f_high, int per_decade, size_t n, double fs);

// complex amplitude of each whole-period tone in x: straight-line trend removed, Hann window
std::vector<std::complex<double>> phasors(const std::vector<double>& x, double fs, const std::vector<double>& f);

struct ToneBandwidth {
    double f_3db, reference, peak;
};
// reference: mean |H| of the tones at or below f_reference; f_3db the first tone-to-tone fall
// through reference/sqrt(2) above them, interpolated in dB against log f; peak the largest
// |H| over the reference
ToneBandwidth tone_bandwidth(const std::vector<double>& f, const std::vector<double>& mag, double f_reference);

}

#include "measure.h"

#include <algorithm>
#include <cmath>

namespace vanramp {

Settling settling(const std::vector<double>& errors, double offset, double t_ref, int last, double limit_ps) {
    if (errors.size() < size_t(last) + 1) throw MeasureError("too few reference cycles for the settling figures");
    Settling s{0, 0, -1};
    std::vector<double> e(errors.size());
    for (size_t k = 0; k < errors.size(); ++k) {
        if (!std::isfinite(errors[k])) throw MeasureError("a reference cycle without an fdiv edge");
        e[k] = (errors[k] - offset) * 1e12;
    }
    for (size_t k = e.size() - last; k < e.size(); ++k) {
        s.phase_err_ps = std::max(s.phase_err_ps, std::fabs(e[k]));
        s.phase_mean_ps += e[k] / last;
    }
    size_t first_inside = e.size();
    while (first_inside > 0 && std::fabs(e[first_inside - 1]) <= limit_ps) --first_inside;
    if (first_inside < e.size()) s.lock_time_us = double(first_inside) * t_ref * 1e6;
    return s;
}

void fft(std::vector<std::complex<double>>& a) {
    size_t n = a.size();
    if (n == 0 || (n & (n - 1))) throw MeasureError("fft length is not a power of two");
    for (size_t i = 1, j = 0; i < n; ++i) {
        size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(a[i], a[j]);
    }
    for (size_t len = 2; len <= n; len <<= 1) {
        double angle = -2 * M_PI / double(len);
        std::complex<double> w_len(std::cos(angle), std::sin(angle));
        for (size_t i = 0; i < n; i += len) {
            std::complex<double> w(1);
            for (size_t j = 0; j < len / 2; ++j) {
                auto u = a[i + j], v = a[i + j + len / 2] * w;
                a[i + j] = u + v;
                a[i + j + len / 2] = u - v;
                w *= w_len;
            }
        }
    }
}

namespace {

std::vector<double> hann(size_t n) {
    std::vector<double> w(n);
    for (size_t i = 0; i < n; ++i) w[i] = 0.5 - 0.5 * std::cos(2 * M_PI * double(i) / double(n));
    return w;
}

std::vector<std::complex<double>> windowed(const std::vector<double>& x, size_t start, const std::vector<double>& w) {
    size_t n = w.size();
    double sx = 0, sxx = 0, sy = 0, sxy = 0;
    for (size_t i = 0; i < n; ++i) {
        sx += double(i);
        sxx += double(i) * double(i);
        sy += x[start + i];
        sxy += double(i) * x[start + i];
    }
    double slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);
    double mean = (sy - slope * sx) / n;
    std::vector<std::complex<double>> a(n);
    for (size_t i = 0; i < n; ++i) a[i] = (x[start + i] - mean - slope * double(i)) * w[i];
    fft(a);
    return a;
}

void check_input(const std::vector<double>& x, size_t segment) {
    if (segment < 8 || (segment & (segment - 1))) throw MeasureError("segment length is not a power of two");
    if (x.size() < segment) throw MeasureError("record shorter than one segment");
    for (double v : x)
        if (!std::isfinite(v)) throw MeasureError("record holds a value that is not finite");
}

}

Spectrum psd(const std::vector<double>& x, double fs, size_t segment) {
    check_input(x, segment);
    auto w = hann(segment);
    double power = 0;
    for (double v : w) power += v * v;
    Spectrum s;
    s.value.assign(segment / 2 + 1, 0);
    int count = 0;
    for (size_t start = 0; start + segment <= x.size(); start += segment / 2, ++count) {
        auto a = windowed(x, start, w);
        for (size_t k = 0; k <= segment / 2; ++k) s.value[k] += std::norm(a[k]);
    }
    for (size_t k = 0; k <= segment / 2; ++k) {
        double one_sided = (k == 0 || k == segment / 2) ? 1.0 : 2.0;
        s.value[k] *= one_sided / (fs * power * count);
        s.f.push_back(double(k) * fs / double(segment));
    }
    return s;
}

// each bin stands for df about its centre; partly covered bins count by their share
double integrate(const Spectrum& s, double f_low, double f_high) {
    if (s.f.size() < 2 || !(f_high > f_low)) throw MeasureError("empty spectrum or band");
    double df = s.f[1] - s.f[0];
    if (f_high > s.f.back()) throw MeasureError("band reaches past the Nyquist frequency");
    double total = 0;
    for (size_t k = 0; k < s.f.size(); ++k) {
        double a = std::max(s.f[k] - 0.5 * df, f_low), b = std::min(s.f[k] + 0.5 * df, f_high);
        if (b > a) total += s.value[k] * (b - a);
    }
    return total;
}

std::vector<double> snap_tones(const std::vector<double>& targets, size_t n, double fs) {
    double bin = fs / double(n);
    std::vector<double> f;
    long last = 0;
    for (double target : targets) {
        if (!(target > 0) || target >= 0.5 * fs) throw MeasureError("a tone past the Nyquist frequency");
        long k = std::max({std::lround(target / bin), last + 3, 8L});
        if (double(k) * bin >= 0.5 * fs) break;
        f.push_back(double(k) * bin);
        last = k;
    }
    if (f.size() < 2) throw MeasureError("the record is too short for the tones");
    return f;
}

std::vector<double> tone_grid(double f_low, double f_high, int per_decade, size_t n, double fs) {
    if (!(f_low > 0) || !(f_high > f_low) || per_decade < 1) throw MeasureError("tone band out of order");
    int count = int(std::ceil(std::log10(f_high / f_low) * per_decade - 1e-9));
    std::vector<double> targets;
    for (int i = 0; i <= count; ++i) targets.push_back(f_low * std::pow(f_high / f_low, double(i) / count));
    return snap_tones(targets, n, fs);
}

std::vector<std::complex<double>> phasors(const std::vector<double>& x, double fs, const std::vector<double>& f) {
    size_t n = x.size();
    if (n < 16) throw MeasureError("record too short for tones");
    for (double v : x)
        if (!std::isfinite(v)) throw MeasureError("record holds a value that is not finite");

    double sx = 0, sxx = 0, sy = 0, sxy = 0;
    for (size_t i = 0; i < n; ++i) {
        sx += double(i);
        sxx += double(i) * double(i);
        sy += x[i];
        sxy += double(i) * x[i];
    }
    double slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);
    double mean = (sy - slope * sx) / n;

    std::vector<std::complex<double>> out;
    for (double freq : f) {
        double periods = freq * double(n) / fs;
        if (std::fabs(periods - std::round(periods)) > 1e-6 || periods < 8 || freq >= 0.5 * fs)
            throw MeasureError("a tone is not a whole number of periods of the record");
        // a rotating phasor, renormalised now and then, keeps the sum exact to rounding
        std::complex<double> step = std::polar(1.0, -2 * M_PI * freq / fs), w = 1, sum = 0;
        for (size_t i = 0; i < n; ++i) {
            double window = 0.5 - 0.5 * std::cos(2 * M_PI * double(i) / double(n));
            sum += (x[i] - mean - slope * double(i)) * window * w;
            w *= step;
            if ((i & 1023) == 1023) w /= std::abs(w);
        }
        out.push_back(sum * (4.0 / double(n)));
    }
    return out;
}

ToneBandwidth tone_bandwidth(const std::vector<double>& f, const std::vector<double>& mag, double f_reference) {
    if (f.size() != mag.size() || f.size() < 3) throw MeasureError("too few tones for a bandwidth");
    for (size_t k = 0; k < f.size(); ++k) {
        if (!std::isfinite(mag[k]) || mag[k] < 0) throw MeasureError("a tone's gain is not a number");
        if (k && !(f[k] > f[k - 1])) throw MeasureError("tones out of order");
    }
    ToneBandwidth b{0, 0, 0};
    size_t first = 0;
    while (first < f.size() && f[first] <= f_reference) b.reference += mag[first++];
    if (first == 0) throw MeasureError("no tone in the reference band");
    if (first == f.size()) throw MeasureError("no tone above the reference band");
    b.reference /= double(first);
    if (!(b.reference > 0)) throw MeasureError("the reference level is zero");

    for (double m : mag) b.peak = std::max(b.peak, m / b.reference);
    double level = b.reference / std::sqrt(2.0);
    if (mag[first] < level) throw MeasureError("the transfer is below its -3 dB level at the first tone past the reference band");
    for (size_t k = first + 1; k < f.size(); ++k) {
        if (mag[k] >= level) continue;
        double a = 20 * std::log10(mag[k - 1]), l = 20 * std::log10(level);
        double c = 20 * std::log10(std::max(mag[k], 1e-6 * level));
        b.f_3db = f[k - 1] * std::pow(f[k] / f[k - 1], (a - l) / (a - c));
        return b;
    }
    throw MeasureError("the transfer never falls 3 dB within the tones");
}

}

#include "cases.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <fstream>
#include <sstream>

#include "bwcal.h"
#include "measure.h"

namespace vanramp {

namespace {

// the transistor loop's settling run: about a minute of wall time per 20 ns
const double transistor_wall_s_per_us = 60.0 / 0.02;

struct Preset {
    int band;
    double vdiff;
};

Preset preset_for(const Loop& loop, const CaseOptions& o) {
    double f = o.fpreset > 0 ? o.fpreset : o.n * loop.params().get("f_ref_hz");
    int band = o.band >= 0 ? o.band : nearest_band(loop.ring(), f);
    double vdiff = o.vdiff < 1e8 ? o.vdiff : loop.ring().solve_vdiff(band, f);
    return {band, vdiff};
}

// output phase as time: late edges give a larger value, as a late reference does
std::vector<double> output_time(const std::vector<Cycle>& h, double f_nominal) {
    std::vector<double> x;
    for (const auto& c : h) x.push_back(c.t - c.ring_phase / f_nominal);
    return x;
}

int gear_changes(const std::vector<Cycle>& h) {
    int n = 0;
    for (size_t k = 1; k < h.size(); ++k) n += h[k].bst != h[k - 1].bst;
    return n;
}

double lock_fraction(const std::vector<Cycle>& h) {
    double n = 0;
    for (const auto& c : h) n += c.lock;
    return h.empty() ? 0 : n / double(h.size());
}


struct Choice {
    int band, trim;
    int source;        // 0 --trim, 1 TRIM's seed (BWCAL unfinished), 2 BWCAL's trim, 3 --cal-trim
    bool calibrated() const { return source >= 2; }
    std::string note;
};

// the band and trim that the logic's calibrated start sets, with the case's noise
Choice startup_choice(const Params& p, const CaseOptions& o, const NoiseSources& noise) {
    if (o.trim_set) {
        Loop loop(p, o.seed);
        Preset ps = preset_for(loop, o);
        return {ps.band, o.trim, o.trim_calibrated ? 3 : 0,
                "band " + std::to_string(ps.band) + " and trim " + std::to_string(o.trim) + " as given" +
                    (o.trim_calibrated ? ", with a calibrated trim's integral gain" : "")};
    }
    Loop loop(p, o.seed);
    loop.set_noise(noise);
    StartRecord r = calibrated_start(loop, o.start_cycles, true, o.start_n);
    std::string at = " at N = " + std::to_string(o.start_n);
    if (r.bwcal_done && r.lock_cycle >= 0 && o.n == o.start_n)
        return {loop.outputs().band, r.bwcal_trim, 2,
                "band " + std::to_string(loop.outputs().band) + " and trim " + std::to_string(r.bwcal_trim) +
                    " from the calibrated start" + at + " (BWCAL done" + (r.trim_end ? ", trim at an end" : "") + ")"};
    if (r.bwcal_done && r.lock_cycle >= 0) {
        // TRIM's seed for the new band plus BWCAL's offset, marked calibrated
        long back = new_target(loop, o.n, o.start_cycles);
        if (back < 0)
            throw MeasureError("target " + std::to_string(o.n) + " written in LOCK: " +
                               (loop.outputs().cal_fail ? "refused with cal_fail"
                                                        : "no LOCK within " + std::to_string(o.start_cycles) + " cycles") +
                               " (state " + loop.state_name() + ")");
        return {loop.outputs().band, loop.outputs().trim, 2,
                "band " + std::to_string(loop.outputs().band) + " and trim " + std::to_string(loop.outputs().trim) +
                    " after target " + std::to_string(o.n) + " written in LOCK, " + std::to_string(back) +
                    " cycles to LOCK, from the calibrated start" + at + " (BWCAL's trim " + std::to_string(r.bwcal_trim) +
                    " in band " + std::to_string(r.acq_band) + (r.trim_end ? ", at an end" : "") + ")"};
    }
    if (r.acq_band < 0)
        throw MeasureError("the calibrated start" + at + " never reached ACQ in " + std::to_string(o.start_cycles) +
                           " cycles (" + r.path + ")");
    if (o.n != o.start_n)
        throw MeasureError("the calibrated start" + at + " did not finish BWCAL in " + std::to_string(o.start_cycles) +
                           " cycles, so no target was written after it (" + r.path + ")");
    return {r.acq_band, r.acq_trim, 1,
            "band " + std::to_string(r.acq_band) + " and trim " + std::to_string(r.acq_trim) +
                " from TRIM's seed: the calibrated start did not finish BWCAL in " + std::to_string(o.start_cycles) +
                " cycles (" + std::to_string(r.bwcal_entries) + " entries, " + std::to_string(r.bwcal_left_run) +
                " left on a run of equal e)"};
}

// on BWCAL's trim the loop runs with the integral gain that the logic gives a calibrated trim
Loop& locked_loop(Loop& loop, const CaseOptions& o, int band, int trim, Figures& fig, bool bwcal_trim = false) {
    CaseOptions at = o;
    at.band = band;
    Preset ps = preset_for(loop, at);
    manual_start(loop, o.n, ps.band, trim, bwcal_trim);
    loop.preset(ps.vdiff, 0.0);
    loop.run(o.warmup);
    fig.push_back({"band", ps.band});
    fig.push_back({"trim", trim});
    return loop;
}

double gear_share(const std::vector<Cycle>& h, int bst) {
    double n = 0;
    for (const auto& c : h) n += c.bst == bst;
    return h.empty() ? 0 : n / double(h.size());
}

}

StartRecord calibrated_start(Loop& loop, long limit, bool stop_at_lock, int start_n) {
    StartRecord r;
    loop.reset();
    if (start_n != 16) loop.write(0, start_n);
    loop.keep_history(true);
    loop.history().clear();
    const Logic& logic = loop.logic();
    double offset = loop.detector().offset();

    std::string state = loop.state_name();
    long entered = 0, run = 0;
    bool last_e = false, run_up = false, lol_hit = false;
    double square = 0;
    for (long i = 1; i <= limit; ++i) {
        loop.run(1);
        Cycle c = loop.history().back();
        loop.history().clear();
        r.cycles = i;

        std::string now = loop.state_name();
        if (now != state) {
            if (++r.changes <= 40) r.path += (r.path.empty() ? "" : " ") + now + "@" + std::to_string(i);
            if (state == "BWCAL") {
                r.bwcal_longest = std::max(r.bwcal_longest, i - entered);
                r.bwcal_left_run += run_up;
                r.bwcal_left_lol += lol_hit;
            }
            if (now == "BWCAL") ++r.bwcal_entries;
            if (now == "ACQ" && r.acq_band < 0) {
                r.acq_band = loop.outputs().band;
                r.acq_trim = loop.outputs().trim;
            }
            state = now;
            entered = i;
        }
        run_up = logic.signal("run_up");
        lol_hit = logic.signal("lol_hit");

        bool loop_on = now == "ACQ" || now == "BWCAL" || now == "LOCK";
        if (loop_on && c.bst == 0 && std::isfinite(c.phase_error)) {
            square += (c.phase_error - offset) * (c.phase_error - offset);
            ++r.x1_cycles;
            run = (run > 0 && c.e == last_e) ? run + 1 : 1;
            r.longest_run = std::max(r.longest_run, run);
        } else {
            run = 0;
        }
        last_e = c.e;

        if (!r.bwcal_done && logic.signal("u_ctl.calibrated")) {
            r.bwcal_done = true;
            r.bwcal_trim = loop.outputs().trim;
            r.trim_end = loop.outputs().trim_end;
        }
        if (loop.outputs().lock && r.lock_cycle < 0) {
            r.lock_cycle = i;
            if (stop_at_lock) break;
        }
    }
    if (r.x1_cycles) r.x1_phase_rms = std::sqrt(square / double(r.x1_cycles));
    return r;
}

long new_target(Loop& loop, int n, long limit) {
    loop.write(0, n);
    auto refused = [&] { return loop.outputs().cal_fail || loop.state_name() == "FAIL"; };
    long k = 0;
    for (; k < limit && loop.state_name() == "LOCK" && !refused(); ++k) loop.run(1);
    for (; k < limit && !refused() && !(loop.state_name() == "LOCK" && loop.outputs().lock && loop.outputs().m == n); ++k)
        loop.run(1);
    return k < limit && !refused() ? k : -1;
}

NoiseSources noise_from(const std::string& list) {
    NoiseSources n;
    std::stringstream in(list);
    for (std::string item; std::getline(in, item, ',');) {
        if (item == "all") n.ring_white = n.ring_flicker = n.ref = n.det = true;
        else if (item == "none") n = NoiseSources{};
        else if (item == "ring") n.ring_white = n.ring_flicker = true;
        else if (item == "ring_white") n.ring_white = true;
        else if (item == "ring_flicker") n.ring_flicker = true;
        else if (item == "ref") n.ref = true;
        else if (item == "det") n.det = true;
        else throw std::runtime_error("unknown noise source '" + item + "'");
    }
    return n;
}

int nearest_band(const Ring& ring, double f) {
    int best = 0;
    for (int b = 1; b < 8; ++b)
        if (std::fabs(std::log(ring.band_frequency(b, 0) / f)) < std::fabs(std::log(ring.band_frequency(best, 0) / f)))
            best = b;
    return best;
}

void manual_start(Loop& loop, int n, int band, int trim, bool calibrated) {
    loop.reset();
    loop.write(0, n);
    loop.write(3, (band << 5) | trim);
    loop.write(2, calibrated ? 0x06 : 0x02);
    for (int i = 0; i < 8 && !loop.outputs().run; ++i) loop.run(1);
    if (!loop.outputs().run) throw std::runtime_error("manual mode did not start the loop (state " + loop.state_name() + ")");
}

void write_trace(const std::vector<Cycle>& history, const std::string& path) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << "k,t_s,phase_error_s,ref_offset_s,fout_hz,v_diff_v,v_ring_v,code,bst,band,m,e,lock\n";
    out.precision(10);
    for (const auto& c : history)
        out << c.k << ',' << c.t << ',' << c.phase_error << ',' << c.ref_offset << ',' << c.fout << ',' << c.v_diff
            << ',' << c.v_ring << ',' << c.code << ',' << c.bst << ',' << c.band << ',' << c.m << ',' << c.e << ','
            << c.lock << '\n';
    if (!out) throw std::runtime_error("cannot write " + path);
}

// ---- settle: run A's form

Figures case_settle(const Params& p, const CaseOptions& o) {
    Loop loop(p, o.seed);
    loop.set_noise(noise_from(o.noise.empty() ? "none" : o.noise));
    Preset ps = preset_for(loop, o);
    manual_start(loop, o.n, ps.band, o.trim);
    loop.preset(ps.vdiff, o.phase0_s);
    loop.history().clear();
    long cycles = o.cycles > 0 ? o.cycles : 70;
    loop.run(cycles);
    if (!o.trace.empty()) write_trace(loop.history(), o.trace);

    const auto& h = loop.history();
    std::vector<double> errors;
    for (const auto& c : h) errors.push_back(c.phase_error);
    double t_ref = loop.t_ref();
    Settling s = settling(errors, loop.detector().offset(), t_ref);

    const int last = 20;
    const Cycle& a = h[h.size() - last];
    const Cycle& b = h.back();
    double fout = (b.ring_phase + b.fout * t_ref - a.ring_phase) / (last * t_ref);

    double lock_flag = -1;
    for (const auto& c : h)
        if (c.lock) {
            lock_flag = double(c.k - h.front().k) * t_ref * 1e6;
            break;
        }

    Figures fig = {{"preset_band", ps.band},           {"preset_vdiff_v", ps.vdiff},
                   {"trim", o.trim},                   {"phase0_ps", errors.front() * 1e12},
                   {"cycles", double(cycles)},         {"phase_err_ps", s.phase_err_ps},
                   {"phase_mean_ps", s.phase_mean_ps}, {"fout_mhz", fout * 1e-6}};
    fig.push_back({"settled", s.lock_time_us >= 0});
    if (s.lock_time_us >= 0) fig.push_back({"lock_time_us", s.lock_time_us});
    if (lock_flag >= 0) fig.push_back({"lock_flag_us", lock_flag});
    fig.push_back({"gear_changes", gear_changes(h)});
    fig.push_back({"dac_code_changes", loop.dac_code_changes()});
    fig.push_back({"vdiff_end_v", loop.v_diff()});
    return fig;
}

// ---- start: reset, then the calibrated start as the logic has it

Figures case_start(const Params& p, const CaseOptions& o, std::string& note) {
    Loop loop(p, o.seed);
    loop.set_noise(noise_from(o.noise.empty() ? "all" : o.noise));
    long limit = o.cycles > 0 ? o.cycles : 250000;
    StartRecord r = calibrated_start(loop, limit, true, o.start_n);

    double t_ref = loop.t_ref();
    bool locked = r.lock_cycle >= 0;
    Figures fig = {{"locked", locked}};
    if (locked) fig.push_back({"lock_time_us", double(r.lock_cycle) * t_ref * 1e6});
    fig.push_back({"cycles", double(r.cycles)});
    fig.push_back({"state_code", loop.state()});
    fig.push_back({"cal_fail", loop.outputs().cal_fail});
    fig.push_back({"state_changes", double(r.changes)});
    fig.push_back({"acq_band", r.acq_band});
    fig.push_back({"seed_trim", r.acq_trim});
    fig.push_back({"bwcal_done", r.bwcal_done});
    if (r.bwcal_done) {
        fig.push_back({"bwcal_trim", r.bwcal_trim});
        fig.push_back({"trim_end", r.trim_end});
    }
    fig.push_back({"bwcal_entries", double(r.bwcal_entries)});
    fig.push_back({"bwcal_left_run", double(r.bwcal_left_run)});
    fig.push_back({"bwcal_left_lol", double(r.bwcal_left_lol)});
    fig.push_back({"bwcal_longest_cycles", double(r.bwcal_longest)});
    fig.push_back({"x1_cycles", double(r.x1_cycles)});
    fig.push_back({"x1_phase_rms_ps", r.x1_phase_rms * 1e12});
    fig.push_back({"x1_longest_run", double(r.longest_run)});
    BwcalGoal goal = bwcal_goal(p, r.acq_band >= 0 ? r.acq_band : nearest_band(loop.ring(), o.start_n * p.get("f_ref_hz")),
                                o.start_n);
    fig.push_back({"bwcal_acc_goal", goal.acc_goal});
    fig.push_back({"bwcal_probe_ratio", goal.probe_ratio});
    fig.push_back({"bwcal_trim_goal", goal.trim_goal});
    fig.push_back({"final_band", loop.outputs().band});
    fig.push_back({"final_trim", loop.outputs().trim});
    fig.push_back({"vdiff_end_v", loop.v_diff()});
    fig.push_back({"fout_end_mhz", loop.ring_frequency() * 1e-6});
    note = (locked ? "locked in " : "stopped in ") + loop.state_name() + "\n# states (at cycle): " + r.path;
    return fig;
}

// ---- bw: jitter transfer from reference phase to output phase

namespace {

struct ToneRun {
    std::vector<std::complex<double>> h;
    double input_jitter, probe_rms, lock_fraction, x1_share;
    int gear_changes;
};

// the reference edges at the detector carry a sum of equal tones with seeded phases, whose rms is
// probe_ratio times the detector's rms input jitter without them
ToneRun tone_run(const Params& p, const CaseOptions& o, const Choice& choice, uint64_t seed,
                 const std::vector<double>& tones, long cycles) {
    Loop loop(p, seed);
    loop.set_noise(noise_from(o.noise.empty() ? "all" : o.noise));
    Figures unused;
    locked_loop(loop, o, choice.band, choice.trim, unused, choice.calibrated());
    double t_ref = loop.t_ref();

    // input jitter, the probe's yardstick
    const long yardstick = 16384;
    loop.history().clear();
    loop.run(yardstick);
    double mean = 0, square = 0;
    for (const auto& c : loop.history()) mean += c.phase_error / yardstick;
    for (const auto& c : loop.history()) square += (c.phase_error - mean) * (c.phase_error - mean) / yardstick;
    ToneRun r{};
    r.input_jitter = std::sqrt(square);
    r.probe_rms = o.probe_ratio * r.input_jitter;
    if (!(r.probe_rms > 0)) throw std::runtime_error("no jitter at the detector to size the probe by");

    Gauss pick(seed * 8 + 5);
    std::vector<double> phase;
    for (size_t i = 0; i < tones.size(); ++i) phase.push_back(std::atan2(pick(), pick()));
    double amplitude = r.probe_rms * std::sqrt(2.0 / double(tones.size()));

    loop.history().clear();
    for (long k = 0; k < cycles; ++k) {
        double shift = 0;
        for (size_t i = 0; i < tones.size(); ++i) shift += amplitude * std::cos(2 * M_PI * tones[i] * double(k) * t_ref + phase[i]);
        loop.set_ref_offset(shift);
        loop.run(1);
    }
    loop.set_ref_offset(0);

    const auto& h = loop.history();
    std::vector<double> in, out = output_time(h, o.n / t_ref);
    for (const auto& c : h) in.push_back(c.ref_offset);
    auto x = phasors(in, 1 / t_ref, tones), y = phasors(out, 1 / t_ref, tones);
    for (size_t i = 0; i < tones.size(); ++i) r.h.push_back(y[i] / x[i]);
    r.lock_fraction = lock_fraction(h);
    r.x1_share = gear_share(h, 0);
    r.gear_changes = gear_changes(h);
    return r;
}

std::vector<double> magnitudes(const std::vector<std::complex<double>>& h) {
    std::vector<double> m;
    for (auto v : h) m.push_back(std::abs(v));
    return m;
}

}

Figures case_bw(const Params& p, const CaseOptions& o, std::string& note) {
    NoiseSources noise = noise_from(o.noise.empty() ? "all" : o.noise);
    Choice choice = startup_choice(p, o, noise);
    note = choice.note;
    double f_ref = p.get("f_ref_hz");
    Figures fig = {{"band", choice.band}, {"trim", choice.trim}, {"trim_source", choice.source}};

    // coarse pass: three tones a decade, the two lowest as the reference
    const long coarse_cycles = 1 << 18;
    auto coarse_tones = tone_grid(1e3, 10e6, 3, coarse_cycles, f_ref);
    ToneRun coarse = tone_run(p, o, choice, o.seed, coarse_tones, coarse_cycles);
    ToneBandwidth rough;
    try {
        rough = tone_bandwidth(coarse_tones, magnitudes(coarse.h), coarse_tones[1]);
    } catch (const MeasureError& e) {
        throw MeasureError(std::string("coarse pass: ") + e.what() + " (x1 for " + std::to_string(100 * coarse.x1_share) +
                           " % of it, " + std::to_string(coarse.gear_changes) + " gear changes)");
    }

    // fine pass: six reference tones a half octave apart, a decade and more below the crossing,
    // then quarter octaves about it
    std::vector<double> targets;
    for (int i = 0; i < 6; ++i) targets.push_back(rough.f_3db / 64 * std::pow(2.0, i / 2.0));
    for (int i = -6; i <= 6; ++i) targets.push_back(rough.f_3db * std::pow(2.0, i / 4.0));

    // 2^20 cycles a seed: with the slope learning at every gear, 2^19 left the seeds 43 % apart
    // at slow. A low coarse crossing takes a longer record, up to 2^22 cycles, so that its
    // reference tones stay whole periods apart.
    const long longest = 1L << 22;
    long cycles = o.cycles > 0 ? o.cycles : 1 << 20;
    auto tones = snap_tones(targets, size_t(cycles), f_ref);
    while (o.cycles <= 0 && cycles < longest && (tones.size() != targets.size() || tones[5] > rough.f_3db / 8)) {
        cycles *= 2;
        tones = snap_tones(targets, size_t(cycles), f_ref);
    }
    if (tones.size() != targets.size() || tones[5] > rough.f_3db / 8)
        throw MeasureError("the coarse pass crossed at " + std::to_string(rough.f_3db * 1e-3) + " kHz (x1 for " +
                           std::to_string(100 * coarse.x1_share) + " % of it, " + std::to_string(coarse.gear_changes) +
                           " gear changes), too low for the fine pass's reference tones in " +
                           std::to_string(cycles) + " cycles");
    double f_reference = tones[5] * 1.0001;

    std::vector<std::complex<double>> sum(tones.size());
    std::vector<std::vector<double>> seed_gain;
    std::vector<std::string> seed_gears;
    double input_jitter = 0, probe = 0, locked = 0, x1 = 0;
    int changes = 0;
    for (int s = 0; s < o.seeds; ++s) {
        ToneRun run = tone_run(p, o, choice, o.seed + 1000 * uint64_t(s + 1), tones, cycles);
        seed_gain.push_back(magnitudes(run.h));
        seed_gears.push_back(" (x1 for " + std::to_string(100 * run.x1_share) + " % of it, " +
                             std::to_string(run.gear_changes) + " gear changes)");
        for (size_t i = 0; i < tones.size(); ++i) sum[i] += run.h[i] / double(o.seeds);
        input_jitter += run.input_jitter / o.seeds;
        probe += run.probe_rms / o.seeds;
        locked += run.lock_fraction / o.seeds;
        x1 += run.x1_share / o.seeds;
        changes += run.gear_changes;
    }

    // the trace first, so that a failed estimate can be looked at
    if (!o.trace.empty()) {
        std::ofstream csv(o.trace);
        csv << "f_hz,h_mag,h_phase_deg";
        for (int s = 0; s < o.seeds; ++s) csv << ",h_mag_seed" << s + 1;
        csv << '\n';
        for (size_t i = 0; i < tones.size(); ++i) {
            csv << tones[i] << ',' << std::abs(sum[i]) << ',' << std::arg(sum[i]) * 180 / M_PI;
            for (const auto& g : seed_gain) csv << ',' << g[i];
            csv << '\n';
        }
        if (!csv) throw std::runtime_error("cannot write " + o.trace);
    }

    std::vector<double> each;
    for (int s = 0; s < o.seeds; ++s) {
        try {
            each.push_back(tone_bandwidth(tones, seed_gain[s], f_reference).f_3db);
        } catch (const MeasureError& e) {
            throw MeasureError("seed " + std::to_string(o.seed + 1000 * (s + 1)) + ": " + e.what() + seed_gears[s]);
        }
    }
    ToneBandwidth bw = tone_bandwidth(tones, magnitudes(sum), f_reference);
    double low = *std::min_element(each.begin(), each.end()), high = *std::max_element(each.begin(), each.end());
    double spread = 100 * (high - low) / bw.f_3db;

    if (std::fabs(bw.reference - 1) > 0.25)
        throw MeasureError("the transfer's low-frequency level is " + std::to_string(bw.reference) +
                           ", not 1: the loop does not pass the reference's phase");
    if (o.seeds > 1 && spread > 40)
        throw MeasureError("the seeds disagree by " + std::to_string(spread) + " % (" + std::to_string(low * 1e-6) +
                           " to " + std::to_string(high * 1e-6) + " MHz): run more cycles");

    fig.push_back({"bw_mhz", bw.f_3db * 1e-6});
    fig.push_back({"bw_seed_min_mhz", low * 1e-6});
    fig.push_back({"bw_seed_max_mhz", high * 1e-6});
    fig.push_back({"bw_spread_pct", spread});
    fig.push_back({"bw_seeds", o.seeds});
    fig.push_back({"bw_h0", bw.reference});
    fig.push_back({"bw_peak_db", 20 * std::log10(bw.peak)});
    fig.push_back({"bw_coarse_mhz", rough.f_3db * 1e-6});
    fig.push_back({"bw_probe_ps", probe * 1e12});
    fig.push_back({"bw_input_jitter_ps", input_jitter * 1e12});
    fig.push_back({"cycles", double(cycles)});
    fig.push_back({"lock_fraction", locked});
    fig.push_back({"x1_fraction", x1});
    fig.push_back({"gear_changes", changes});

    return fig;
}

// ---- jitter: output phase 10 kHz to 25 MHz, all sources, then one at a time

Figures case_jitter(const Params& p, const CaseOptions& o, std::string& note) {
    const int per_cycle = 8;
    long cycles = o.cycles > 0 ? o.cycles : 65536;
    size_t segment = o.segment ? o.segment : 131072;
    Choice choice = startup_choice(p, o, noise_from(o.noise.empty() ? "all" : o.noise));
    note = choice.note;
    Figures fig = {{"band", choice.band}, {"trim", choice.trim}, {"trim_source", choice.source}};

    struct Run {
        const char* name;
        const char* sources;
    };
    const Run runs[] = {{"jitter_ps", "all"},
                        {"jitter_ring_ps", "ring"},
                        {"jitter_ring_white_ps", "ring_white"},
                        {"jitter_ring_flicker_ps", "ring_flicker"},
                        {"jitter_ref_ps", "ref"},
                        {"jitter_det_ps", "det"},
                        {"jitter_quiet_ps", "none"}};
    double rss = 0;
    for (const auto& r : runs) {
        Loop loop(p, o.seed);
        loop.set_noise(noise_from(o.noise.empty() ? r.sources : o.noise));
        Figures setup;
        locked_loop(loop, o, choice.band, choice.trim, setup, choice.calibrated());
        loop.samples().clear();
        loop.history().clear();
        loop.sample_every(per_cycle);
        loop.run(cycles);

        double f_nominal = o.n / loop.t_ref();
        std::vector<double> x;
        for (const auto& s : loop.samples()) x.push_back(s.t - s.ring_phase / f_nominal);
        Spectrum s = psd(x, per_cycle / loop.t_ref(), segment);
        double jitter = std::sqrt(integrate(s, 10e3, 25e6));
        fig.push_back({r.name, jitter * 1e12});
        if (std::string(r.sources) == "all") {
            fig.push_back({"lock_fraction", lock_fraction(loop.history())});
            fig.push_back({"x1_fraction", gear_share(loop.history(), 0)});
            fig.push_back({"gear_changes", gear_changes(loop.history())});
        } else if (std::string(r.sources) != "ring_white" && std::string(r.sources) != "ring_flicker") {
            rss += jitter * jitter;
        }
        if (!o.noise.empty()) break;
    }
    if (o.noise.empty()) fig.push_back({"jitter_rss_ps", std::sqrt(rss) * 1e12});
    fig.push_back({"cycles", double(cycles)});
    return fig;
}

// ---- bwcal: what vr_bwcal's correlation reads at a fixed trim

// The logic runs BWCAL only on the calibrated start. Here the loop runs in manual mode at the
// chosen trim, and vr_bwcal is started by writing its two inputs from the sequencer (cal_go for
// one edge, cal_on on every edge), so that its own doublets and correlator run on the locked
// loop while the sequencer keeps the trim. vr_bwcal holds its count while the gear is above x1,
// as it does in the logic; such measurements are counted.
Figures case_bwcal(const Params& p, const CaseOptions& o, std::string& note) {
    const int decide = 3;   // vr_bwcal's step after MEASURING
    NoiseSources noise = noise_from(o.noise.empty() ? "all" : o.noise);
    Choice choice = startup_choice(p, o, noise);
    note = choice.note;

    // A manual start has no band table, so vr_search gives vr_bwcal its nominal gain code.
    // The band's own code is read where the calibrated start first reaches ACQ, and written
    // before every edge of the measurement.
    long k_band = -1;
    {
        Loop start(p, o.seed);
        start.set_noise(noise);
        start.reset();
        if (o.n != 16) start.write(0, o.n);
        for (long i = 0; i < o.start_cycles && start.state_name() != "ACQ"; ++i) start.run(1);
        if (start.state_name() != "ACQ" || start.outputs().band != choice.band)
            throw std::runtime_error("the calibrated start reached no ACQ in band " + std::to_string(choice.band) +
                                     " in " + std::to_string(o.start_cycles) + " cycles, so the band's gain code is unknown");
        k_band = start.logic().signal("u_search.k_cur");
    }

    Loop loop(p, o.seed);
    loop.set_noise(noise);
    Figures fig = {{"trim_source", choice.source}, {"gain_code", double(k_band)}};
    locked_loop(loop, o, choice.band, choice.trim, fig);
    Logic& logic = loop.logic();

    std::vector<double> acc;
    int held = 0;
    while (int(acc.size()) < o.measurements) {
        logic.force("u_ctl.cal_on", 0);
        loop.run(1);
        logic.force("u_ctl.cal_go", 1);
        logic.force("u_ctl.cal_on", 1);
        logic.force("u_search.k_cur", k_band);
        bool left_x1 = false;
        long steps = 0;
        do {
            loop.run(1);
            logic.force("u_ctl.cal_on", 1);
            logic.force("u_search.k_cur", k_band);
            left_x1 = left_x1 || loop.outputs().bst != 0;
            if (++steps > 100000) throw std::runtime_error("vr_bwcal did not finish a measurement in 100000 cycles");
        } while (logic.signal("u_bwcal.step") != decide);
        if (logic.signal("u_bwcal.trim") != choice.trim) throw std::runtime_error("vr_bwcal measured at another trim");
        held += left_x1;
        acc.push_back(double(logic.signal("u_bwcal.acc")));
    }
    logic.force("u_ctl.cal_on", 0);
    loop.run(1);

    double mean = 0, spread = 0;
    for (double v : acc) mean += v / double(acc.size());
    for (double v : acc) spread += (v - mean) * (v - mean) / double(acc.size() > 1 ? acc.size() - 1 : 1);
    fig.push_back({"bwcal_acc", mean});
    fig.push_back({"bwcal_acc_sd", std::sqrt(spread)});
    fig.push_back({"bwcal_acc_min", *std::min_element(acc.begin(), acc.end())});
    fig.push_back({"bwcal_acc_max", *std::max_element(acc.begin(), acc.end())});
    fig.push_back({"bwcal_goal", double(logic.signal("u_bwcal.ACC_GOAL"))});
    fig.push_back({"probe_quarter_lsb", double(logic.signal("u_bwcal.amplitude"))});
    fig.push_back({"measurements", double(acc.size())});
    fig.push_back({"held", held});
    return fig;
}

// ---- speed: the settle case's wall time per simulated microsecond

Figures case_speed(const Params& p, const CaseOptions& o) {
    CaseOptions run = o;
    run.cycles = o.cycles > 0 ? o.cycles : 5000;
    auto begin = std::chrono::steady_clock::now();
    case_settle(p, run);
    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
    double sim_us = double(run.cycles) / p.get("f_ref_hz") * 1e6;
    double per_us = wall / sim_us;
    return {{"cycles", double(run.cycles)},
            {"sim_us", sim_us},
            {"wall_s", wall},
            {"wall_s_per_us", per_us},
            {"speed_ratio", transistor_wall_s_per_us / per_us}};
}

}

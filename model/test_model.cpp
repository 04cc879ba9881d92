#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>
#include <string>

#include "bwcal.h"
#include "cases.h"
#include "measure.h"

using namespace vanramp;

namespace {

int passed = 0, failed = 0;

void check(const std::string& name, bool ok, const std::string& info = "") {
    (ok ? passed : failed)++;
    std::printf("%s %-36s %s\n", ok ? "PASS" : "FAIL", name.c_str(), info.c_str());
}

bool throws(const std::function<void()>& f) {
    try {
        f();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

std::string num(double v) {
    char b[32];
    std::snprintf(b, sizeof b, "%.6g", v);
    return b;
}

// a corner set built from round figures: straight tuning lines, 800 MHz at V_diff 0 in band 4
std::string corner_text() {
    std::ostringstream s;
    s << "corner = tt  # test set\ntemp_c = 27\nvdd_v = 1.8\nf_ref_hz = 50e6\n";
    s << "ring_vdiff_v = -0.4 -0.2 0 0.2 0.4\n";
    for (int b = 0; b < 8; ++b) {
        double f0 = 800e6 * std::pow(1.22, b - 4);
        s << "ring_f_hz_" << b << " =";
        for (double v : {-0.4, -0.2, 0.0, 0.2, 0.4}) s << ' ' << f0 * (1 + 0.5 * v);
        s << '\n';
    }
    s << "ring_kistv_hz_per_a = 6e12 6e12 6e12 6e12 6e12 6e12 6e12 6e12\n";
    s << "ring_restart_s = 0.8e-9\nring_restart_phase = 0\n";
    s << "prop_ip_a =";
    for (int t = 0; t < 32; ++t) s << ' ' << 5e-9 * std::pow(10.0, t / 31.0);
    s << "\nprop_boost = 1 4 16\nprop_mismatch = 0\n";
    s << "dac_fine_vps = 3125\ndac_full_vps = 25000\ndac_leak_vps = 0\ndac_leak_slope_per_s = 0\n";
    s << "dac_change_lsb = 0 0\ndac_vdiff_max_v = 0.6\nrc_tau_s = 16e-9\nirst_residue_v = 0.1e-3\n";
    s << "bbpd_offset_s = 0\nbbpd_sigma_s = 2e-12\nref_jitter_s = 0.5e-12\n";
    s << "ring_white_c_s = 2e-16\nring_flicker_corner_hz = 1e6\nnoise_source_ring_ps = 4.1 # report only\n";
    return s.str();
}

std::string without(const std::string& text, const std::string& name) {
    std::istringstream in(text);
    std::string out;
    for (std::string line; std::getline(in, line);)
        if (line.rfind(name + " ", 0) != 0) out += line + "\n";
    return out;
}

void test_params() {
    std::string text = corner_text();
    check("params_parse", !throws([&] { Params::parse(text, "t"); }));
    Params p = Params::parse(text, "t");
    check("params_values", p.corner() == "tt" && p.get("rc_tau_s") == 16e-9 && p.at("prop_boost", 2) == 16);
    check("params_missing", throws([&] { Params::parse(without(text, "rc_tau_s"), "t"); }));
    check("params_missing_corner", throws([&] { Params::parse(without(text, "corner"), "t"); }));
    check("params_unknown", throws([&] { Params::parse(text + "rc_pole_hz = 1e7\n", "t"); }));
    check("params_garbled", throws([&] { Params::parse(without(text, "rc_tau_s") + "rc_tau_s = 16n\n", "t"); }));
    check("params_no_equals", throws([&] { Params::parse(text + "rc_tau_s 16e-9\n", "t"); }));
    check("params_count", throws([&] { Params::parse(without(text, "prop_boost") + "prop_boost = 1 4\n", "t"); }));
    check("params_twice", throws([&] { Params::parse(text + "rc_tau_s = 1e-9\n", "t"); }));
    check("params_descending", throws([&] {
              Params::parse(without(text, "ring_vdiff_v") + "ring_vdiff_v = 0.4 0.2 0 -0.2 -0.4\n", "t");
          }));
    check("params_no_file", throws([&] { Params::load("/nonexistent/model.params"); }));
    bool refused = throws([&] { p.set("prop_boost", {1, 4}); });
    check("params_set_refused", refused && p.list("prop_boost").size() == 3);
    p.set_text("prop_boost=1,3.9,15.8");
    check("params_set", p.at("prop_boost", 1) == 3.9);
}

void test_blocks() {
    Params p = Params::parse(corner_text(), "t");
    Gauss g(1);

    Ring ring;
    ring.configure(p, 2.5e-9, g);
    double f4 = ring.band_frequency(4, 0.13);
    check("ring_curve", std::fabs(f4 - 800e6 * 1.065) < 1, num(f4));
    double v = ring.solve_vdiff(5, 976e6 * 1.1);
    check("ring_solve", std::fabs(v - 0.2) < 1e-6, num(v));

    Dac dac;
    dac.configure(p, 20e-9);
    dac.set_pins(0, true, true, false);
    dac.set_pins(1, true, true, false);
    Dac::Step s = dac.predict(1e-6);
    check("dac_fine_lsb", std::fabs(s.v - 3125e-6) < 1e-9, num(s.v));
    dac.set_pins(-2, false, true, false);
    s = dac.predict(1e-6);
    check("dac_full_lsb_sign", std::fabs(s.v + 2 * 25000e-6) < 1e-9, num(s.v));
    dac.set_pins(0, true, true, false);
    dac.preset(0);
    dac.v = 0.1;
    s = dac.predict(16e-9);
    check("dac_rc_pole", std::fabs(s.v_ring - 0.1 * (1 - std::exp(-1.0))) < 1e-6, num(s.v_ring));
    dac.preset(0.3);
    dac.set_pins(0, true, true, true);
    s = dac.predict(1e-9);
    check("dac_irst_residue", std::fabs(s.v - 0.1e-3) < 1e-9 && std::fabs(s.v_ring - 0.1e-3) < 1e-9, num(s.v));
    dac.set_pins(0, true, true, false);
    dac.preset(0.2);
    dac.v = 0.595;
    dac.set_pins(31, false, true, false);
    double t_limit = dac.time_to_limit();
    check("dac_compliance", std::fabs(t_limit - 0.005 / (31 * 25000.0)) < 1e-15, num(t_limit));

    Params q = p;
    q.set("dac_change_lsb", {0.5, -2});
    dac.configure(q, 20e-9);
    dac.set_pins(0, true, true, false);
    dac.preset(0.1);
    dac.set_pins(1, true, true, false);
    double step = dac.v - 0.1;
    check("dac_change_charge", std::fabs(step - (0.5 - 0.2) * 3125 * 20e-9) < 1e-12, num(step));

    // the code step: against the change, by its size, in fine LSB in either range
    q.set("dac_change_lsb", {0, 0});
    q.set("dac_code_step_lsb", -2.5);
    dac.configure(q, 20e-9);
    dac.set_pins(0, true, true, false);
    dac.preset(0.1);
    dac.set_pins(1, true, true, false);
    double up_step = dac.v - 0.1;
    dac.set_pins(-1, true, true, false);
    double down_step = dac.v - 0.1 - up_step;
    double unit = 2.5 * 3125 * 20e-9;
    check("dac_code_step_up", std::fabs(up_step + unit) < 1e-12, num(up_step));
    check("dac_code_step_down_two", std::fabs(down_step - 2 * unit) < 1e-12, num(down_step));
    dac.set_pins(-1, false, true, false);
    dac.v = 0.1;
    dac.set_pins(3, false, true, false);
    check("dac_code_step_full_range", std::fabs(dac.v - 0.1 + 4 * unit) < 1e-12, num(dac.v - 0.1));
    dac.configure(p, 20e-9);
    dac.set_pins(0, true, true, false);
    dac.preset(0.1);
    dac.set_pins(1, true, true, false);
    check("dac_code_step_absent", std::fabs(dac.v - 0.1) < 1e-15, num(dac.v - 0.1));
    check("dac_code_step_garbled", throws([&] { q.set("dac_code_step_lsb", {1, 2}); }) &&
                                       throws([&] { q.set_text("dac_code_step_lsb=x"); }));

    // the history table: each key its own entry, in the documented order
    std::vector<int> seen;
    for (int b = -1; b <= 1; ++b)
        for (int prev = -1; prev <= 1; ++prev)
            for (int c = -1; c <= 1; ++c)
                if (c != prev) seen.push_back(Dac::step_index(b, prev, c));
    bool ordered = seen.size() == 18;
    for (size_t i = 0; i < seen.size(); ++i) ordered = ordered && seen[i] == int(i);
    check("dac_step_order", ordered);
    check("dac_step_no_key", Dac::step_index(0, 1, 1) < 0 && Dac::step_index(0, 1, 2) < 0 && Dac::step_index(-2, 0, 1) < 0);

    std::vector<double> table(18);
    for (int i = 0; i < 18; ++i) table[size_t(i)] = 0.25 * (i + 1);
    Params h = p;
    h.set("dac_change_lsb", {0.5, 0});
    h.set("dac_step_lsb", table);
    Dac hd;
    hd.configure(h, 20e-9);
    hd.set_pins(0, true, true, false);
    hd.set_pins(0, true, true, false);
    hd.preset(0.1);
    hd.set_pins(1, true, true, false);
    double lsb_cycle = 3125 * 20e-9;
    double first = hd.v - 0.1;
    hd.set_pins(-1, true, true, false);
    double second = hd.v - 0.1 - first;
    check("dac_step_table", std::fabs(first - table[size_t(Dac::step_index(0, 0, 1))] * lsb_cycle) < 1e-12 &&
                                std::fabs(second - table[size_t(Dac::step_index(0, 1, -1))] * lsb_cycle) < 1e-12,
          num(first / lsb_cycle) + " " + num(second / lsb_cycle));
    hd.set_pins(-1, true, true, false);
    double before = hd.v;
    hd.set_pins(1, true, true, false);
    check("dac_step_history", std::fabs(hd.v - before - table[size_t(Dac::step_index(-1, -1, 1))] * lsb_cycle) < 1e-12,
          num((hd.v - before) / lsb_cycle));
    before = hd.v;
    hd.set_pins(3, true, true, false);
    check("dac_step_outside_table", std::fabs(hd.v - before - 0.5 * lsb_cycle) < 1e-12, num((hd.v - before) / lsb_cycle));
    check("dac_step_count", throws([&] { h.set("dac_step_lsb", std::vector<double>(17, 1.0)); }) &&
                                throws([&] { h.set("dac_step_tau_s", -1e-9); }));

    // the landing: closed form against small steps of the two poles
    h.set("dac_step_tau_s", 9e-9);
    for (double tau_s : {9e-9, 16e-9}) {
        h.set("dac_step_tau_s", tau_s);
        hd.configure(h, 20e-9);
        hd.set_pins(0, true, true, false);
        hd.set_pins(0, true, true, false);
        hd.preset(0.1);
        hd.set_pins(1, true, true, false);
        double kick = hd.pending;
        Dac::Step e = hd.predict(30e-9);
        double v = 0.1, vr = 0.1, u = kick, area = 0, dt = 1e-13;
        for (int i = 0; i < 300000; ++i) {
            double land = u * dt / tau_s;
            u -= land;
            v += 3125 * dt + land;
            vr += (v - vr) * dt / 16e-9;
            area += vr * dt;
        }
        std::string tag = tau_s == 16e-9 ? "_equal_poles" : "";
        check("dac_step_landing" + tag, kick > 0 && std::fabs(e.v - v) < 2e-8 && std::fabs(e.v_ring - vr) < 2e-8 &&
                                            std::fabs(e.v_ring_integral - area) < 2e-15 && std::fabs(e.pending - u) < 2e-8,
              num(e.v_ring - vr) + " " + num(e.v_ring_integral - area));
    }

    // istv's gain along V_diff, straight between points, held beyond them
    Params k = p;
    k.set("ring_kistv_hz_per_a_4", {4e12, 5e12, 6e12, 8e12, 9e12});
    Ring kr;
    kr.configure(k, 2.5e-9, g);
    check("ring_istv_gain", std::fabs(kr.istv_gain(4, 0.1) - 7e12) < 1 && std::fabs(kr.istv_gain(4, -0.5) - 4e12) < 1 &&
                                std::fabs(kr.istv_gain(3, 0.1) - 6e12) < 1,
          num(kr.istv_gain(4, 0.1)));
    kr.band = 4;
    kr.force_running();
    double kf = kr.frequency(0.1, 1e-6) - kr.frequency(0.1, 0);
    check("ring_istv_gain_used", std::fabs(kf - 7e6) < 1, num(kf));
    check("ring_istv_gain_bad", throws([&] { k.set("ring_kistv_hz_per_a_4", {4e12, 0, 6e12, 8e12, 9e12}); }) &&
                                    throws([&] { k.set("ring_kistv_hz_per_a_4", {4e12, 5e12}); }));

    Prop prop;
    prop.configure(p);
    double up = prop.current(true, true, 31, 2), down = prop.current(true, false, 31, 0);
    check("prop_sign_boost", std::fabs(up - 50e-9 * 16) < 1e-12 && std::fabs(down + 50e-9) < 1e-12,
          num(up) + " " + num(down));
    check("prop_both_legs", std::fabs(prop.current(true, true, 0, 3) - 5e-9 * 19) < 1e-15);
    check("prop_off", prop.current(false, true, 31, 2) == 0);

    Divider div;
    div.reset();
    div.latch(11);
    div.start_cycle(100);
    double fall = div.next_edge();
    div.edge();
    double rise = div.next_edge();
    check("divider_halves", fall == 105 && rise == 111, num(fall) + " " + num(rise));
    for (int i = 0; i < 7; ++i) {
        div.edge();
        div.edge();
    }
    check("divider_johnson", div.johnson == 0xff, num(div.johnson));
    div.edge();
    div.edge();
    check("divider_johnson_wraps", div.johnson == 0xfe, num(div.johnson));
}

// white FM: var(t_k - k*T) = c*k*T; flicker FM: one-sided density 2*c*fc/f of the timing rate
void test_ring_noise() {
    Params p = Params::parse(corner_text(), "t");
    const double h = 2.5e-9, c = 2e-16, fc = 1e6, f0 = 800e6;
    Gauss g(3), white(4), flicker(5);
    Ring ring;
    ring.configure(p, h, g);
    ring.band = 4;
    double sum2 = 0;
    const int trials = 2000, steps = 400;
    for (int i = 0; i < trials; ++i) {
        double timing = 0;
        for (int k = 0; k < steps; ++k) {
            ring.draw_noise(h, f0, &white, nullptr);
            timing += (ring.frequency(0, 0) - f0) * h / f0;
        }
        sum2 += timing * timing;
    }
    double ratio = sum2 / trials / (c * steps * h);
    check("ring_white_fm", std::fabs(ratio - 1) < 0.1, num(ratio));

    std::vector<double> rate(1 << 20);
    for (auto& r : rate) {
        ring.draw_noise(h, f0, nullptr, &flicker);
        r = (ring.frequency(0, 0) - f0) / f0;
    }
    double band = integrate(psd(rate, 1 / h, 1 << 16), 0.5e6, 2e6);
    ratio = band / (2 * c * fc * std::log(4.0));
    check("ring_flicker_fm", std::fabs(ratio - 1) < 0.15, num(ratio));
}

void test_loop() {
    Params p = Params::parse(corner_text(), "t");

    // a file without the noise figures serves the noiseless settle case and nothing noisy
    std::string quiet = corner_text();
    for (const char* name : {"ring_white_c_s", "ring_flicker_corner_hz", "bbpd_sigma_s", "ref_jitter_s"}) quiet = without(quiet, name);
    Params q = Params::parse(quiet, "t");
    CaseOptions o;
    o.band = 4;
    o.cycles = 40;
    o.fpreset = 808e6;
    Figures f;
    bool ran = !throws([&] { f = case_settle(q, o); });
    double preset = -1;
    for (const auto& [name, value] : f)
        if (name == "preset_vdiff_v") preset = value;
    check("settle_without_noise_figures", ran);
    check("settle_preset_frequency", std::fabs(preset - 0.02) < 1e-9, num(preset));
    for (const char* noise : {"ring_white", "ring_flicker", "ref", "det"}) {
        Loop quiet_loop(q, 1);
        quiet_loop.set_noise(noise_from(noise));
        check(std::string("noise_needs_its_figure_") + noise, throws([&] { quiet_loop.reset(); }));
    }

    Loop loop(p, 1);
    manual_start(loop, 16, 4, 16);
    const auto& h = loop.history();
    const Cycle& first = h.back();
    check("restart_first_edge", std::fabs(first.phase_error - 0.8e-9) < 1e-13, num(first.phase_error));

    // ring late by 300 ps: e = 0, so up = eb sources current and the error shrinks
    loop.preset(0.0, 300e-12);
    check("preset_sign", loop.prop_current() > 0 && !loop.e(), num(loop.prop_current()));
    loop.history().clear();
    loop.run(6);
    double e0 = loop.history()[0].phase_error, e5 = loop.history()[5].phase_error;
    check("loop_corrects_late", std::fabs(e0 - 300e-12) < 1e-12 && e5 < e0 - 100e-12, num(e0) + " -> " + num(e5));

    manual_start(loop, 16, 4, 16);
    loop.preset(0.0, -300e-12);
    check("preset_sign_early", loop.prop_current() < 0 && loop.e(), num(loop.prop_current()));
    loop.history().clear();
    loop.run(6);
    e0 = loop.history()[0].phase_error;
    e5 = loop.history()[5].phase_error;
    check("loop_corrects_early", std::fabs(e0 + 300e-12) < 1e-12 && e5 > e0 + 100e-12, num(e0) + " -> " + num(e5));

    uint8_t j = loop.johnson();
    loop.run(4);
    check("johnson_one_step_a_cycle", loop.johnson() != j);
    loop.history().clear();
    loop.run(2000);
    const Cycle& last = loop.history().back();
    check("settled_frequency", std::fabs(last.fout - 800e6) < 0.5e6 && std::fabs(last.phase_error) < 20e-12,
          num(last.fout) + " " + num(last.phase_error));

    // the logic's inner signals: read, signed, and vr_bwcal started from its two inputs
    Logic& logic = loop.logic();
    check("signal_state", logic.signal("u_ctl.state") == loop.state(), num(logic.signal("u_ctl.state")));
    check("signal_trim", logic.signal("u_bwcal.trim") == 16 && logic.signal("trim") == 16);
    check("signal_unknown", throws([&] { logic.signal("u_ctl.no_such_flop"); }) && throws([&] { logic.signal("u_nowhere.state"); }));
    logic.force("u_ctl.cal_go", 1);
    logic.force("u_ctl.cal_on", 1);
    loop.run(1);
    logic.force("u_ctl.cal_on", 1);
    loop.run(1);
    // the doublet at trim 16: Ip code 210 * 400 / 2^12 = 20.5 quarter LSB, rounded up
    long probe = logic.signal("probe");
    check("force_starts_bwcal", logic.signal("u_bwcal.step") == 1 && (probe == 21 || probe == -21), num(probe));
    loop.run(1);
    bool held = logic.signal("u_bwcal.step") == 1;
    loop.run(1);
    check("force_released_holds", held && logic.signal("u_bwcal.step") == 1 && logic.signal("probe") == 0);

    // a manual start on a calibrated trim: the logic takes it as BWCAL's, and a plain one does not
    manual_start(loop, 16, 4, 24, true);
    check("manual_calibrated_trim", loop.outputs().trim == 24 && loop.logic().signal("u_ctl.trim_cal") == 1,
          num(loop.outputs().trim));
    manual_start(loop, 16, 4, 24);
    check("manual_plain_trim", loop.outputs().trim == 24 && loop.logic().signal("u_ctl.trim_cal") == 0);
}

void test_delay_and_pole() {
    // the V-to-I pole: a step of 0.1 V after one time constant, and a ramp's lag of tau
    Params p = Params::parse(corner_text() + "ring_vtoi_tau_s = 3e-9\n", "t");
    Gauss g(1);
    Ring ring;
    ring.configure(p, 2.5e-9, g);
    double integral;
    double v = ring.follow(3e-9, 0.0, 0.1, 0.1, integral);
    double held = 0.1 * (3e-9 - 3e-9 * (1 - std::exp(-1.0)));
    check("vtoi_pole_step", std::fabs(v - 0.1 * (1 - std::exp(-1.0))) < 1e-12 && std::fabs(integral - held) < 1e-21,
          num(v) + " " + num(integral));
    v = ring.follow(30e-9, 0.0, 0.0, 0.3, integral);
    check("vtoi_pole_ramp_lag", std::fabs(v - (0.27 + 0.03 * std::exp(-10.0))) < 1e-12, num(v));
    Ring plain;
    plain.configure(Params::parse(corner_text(), "t"), 2.5e-9, g);
    v = plain.follow(3e-9, 0.0, 0.1, 0.1, integral);
    check("vtoi_pole_absent", v == 0.1 && std::fabs(integral - 0.3e-9) < 1e-21, num(v));
    check("vtoi_pole_negative", throws([&] { p.set("ring_vtoi_tau_s", {-1e-9}); }));
    check("delay_past_half_cycle", throws([&] { p.set("prop_sign_delay_s", {10e-9}); }) &&
                                       throws([&] { p.set("logic_gear_delay_s", {-1e-12}); }) &&
                                       !throws([&] { p.set("logic_pin_delay_s", {9e-9}); }));

    // the sign's delay: from 300 ps late, the run with up changing 2 ns after the retiming
    // keeps sourcing 2 ns longer, so its error at the edge after e's first flip is lower by
    // 2*Ip*B16*K_istv*2 ns/f and equal before it
    Loop loop(Params::parse(corner_text(), "t"), 1);
    std::vector<std::vector<Cycle>> runs;
    for (double delay : {0.0, 2e-9}) {
        loop.set("prop_sign_delay_s", {delay});
        manual_start(loop, 16, 4, 16);
        loop.preset(0.0, 300e-12);
        loop.history().clear();
        loop.run(12);
        runs.push_back(loop.history());
    }
    size_t flip = 1;
    while (flip < runs[0].size() && runs[0][flip].e == runs[0][0].e) ++flip;
    bool equal_before = flip < runs[0].size() && runs[1].size() == runs[0].size();
    for (size_t k = 0; equal_before && k < flip; ++k) equal_before = std::fabs(runs[0][k].phase_error - runs[1][k].phase_error) < 1e-16;
    double ip = 5e-9 * std::pow(10.0, 16 / 31.0) * 16;
    double expect = -2 * ip * 6e12 * 2e-9 / 800e6;
    double moved = flip < runs[0].size() ? runs[1][flip].phase_error - runs[0][flip].phase_error : 0;
    check("prop_sign_delay", equal_before && std::fabs(moved / expect - 1) < 0.03,
          "flip at " + num(double(flip)) + ", " + num(moved) + " against " + num(expect));
}

void test_bwcal() {
    // no RC: the step is half done at the first sample after the doublet's first cycle and whole
    // at the next, so samples 3 and 4 leave 1 - g/4 and 1 - g + g^2/8
    double g = 0.264;
    double hand = 2 - 1.25 * g + 0.125 * g * g;
    check("probe_window_no_rc", std::fabs(probe_window(g, 0, 0, 0, 3, 2) - hand) < 1e-3, num(probe_window(g, 0, 0, 0, 3, 2)));
    check("probe_window_open", std::fabs(probe_window(0, 0, 0, 0, 3, 2) - 2) < 1e-3 && std::fabs(probe_window(0, 0, 0, 0, 2, 1) - 0.5) < 1e-3);
    double slow = probe_window(g, 0.9, 0, 0, 3, 2), fast = probe_window(2 * g, 0.9, 0, 0, 3, 2);
    check("probe_window_gain_order", slow > fast && fast > 0.5 * slow, num(slow) + " " + num(fast));
    check("probe_window_rc_delays", probe_window(g, 0.9, 0, 0, 3, 2) < hand, num(probe_window(g, 0.9, 0, 0, 3, 2)));

    // the code step k moves the phase by k in the first cycle and back in the second: with no
    // loop and no RC, sample 2 holds 0.5 + k and sample 3 the whole step
    check("probe_window_code_step", std::fabs(probe_window(0, 0, -2.5, 0, 2, 1) + 2) < 1e-3 &&
                                        std::fabs(probe_window(0, 0, -2.5, 0, 3, 1) - 1) < 1e-3,
          num(probe_window(0, 0, -2.5, 0, 2, 1)) + " " + num(probe_window(0, 0, -2.5, 0, 3, 1)));
    double early = probe_window(g, 0.9, -2.5, 0, 3, 2), late = probe_window(g, 0.9, -2.5, 0, 5, 2);
    check("probe_window_code_step_order", early < 0.5 * probe_window(g, 0.9, 0, 0, 3, 2) && late > probe_window(g, 0.9, 0, 0, 5, 2),
          num(early) + " " + num(late));

    // the same step landing through a pole of half a cycle: sample 2 holds
    // 0.5 + k*(1 - s*(1 - e^(-1/s))) and sample 3 1 + k*s*(2*(1 - e^(-1/s)) - (1 - e^(-2/s))), s = 0.5
    double s_hand = 0.5 - 2.5 * (1 - 0.5 * (1 - std::exp(-2.0)));
    double t_hand = 1 - 2.5 * 0.5 * (2 * (1 - std::exp(-2.0)) - (1 - std::exp(-4.0)));
    check("probe_window_step_lands", std::fabs(probe_window(0, 0, -2.5, 0.5, 2, 1) - s_hand) < 1e-3 &&
                                         std::fabs(probe_window(0, 0, -2.5, 0.5, 3, 1) - t_hand) < 1e-3,
          num(probe_window(0, 0, -2.5, 0.5, 2, 1)) + " " + num(probe_window(0, 0, -2.5, 0.5, 3, 1)));
    check("probe_window_bad", throws([] { probe_window(-0.1, 0.9, 0, 0, 3, 2); }) && throws([] { probe_window(0.2, -1, 0, 0, 3, 2); }) &&
                                  throws([] { probe_window(std::nan(""), 0.9, 0, 0, 3, 2); }) && throws([] { probe_window(0.2, 0.9, 0, 0, 0, 2); }) &&
                                  throws([] { probe_window(0.2, 0.9, 0, 0, 3, 0); }) && throws([] { probe_window(0.2, 0.9, std::nan(""), 0, 3, 2); }) &&
                                  throws([] { probe_window(0.2, 0.9, 0.3, -0.5, 3, 2); }));

    // the test set: rho = 6e12 / 400e6, gain code 4 * 50 MHz / (400 MHz/V * 62.5 uV) = 8000, and
    // the doublet's step over the proportional one 400 / 16384 * 62.5 uV / (78.125 pA * 15 kOhm)
    Params p = Params::parse(corner_text(), "t");
    double code_step = 0.3;
    p.set("dac_code_step_lsb", code_step);
    p.set("dac_step_tau_s", 10e-9);
    BwcalGoal goal = bwcal_goal(p, 4, 16);
    double g_star = 2 * M_PI * 2.1e6 * 20e-9, ratio = 400.0 / 16384 * 62.5e-6 / (78.125e-12 * 15e3);
    double expect = CORRELATION_READ * 2048 * g_star * probe_window(g_star, 0.8, code_step, 0.5, 4, 2) * ratio;
    check("bwcal_goal_known", std::fabs(goal.rho_ohm - 15e3) < 1 && std::fabs(goal.probe_ratio / ratio - 1) < 1e-9 &&
                                  std::fabs(goal.gain_code - 8000) < 1e-6 && std::fabs(goal.acc_goal / expect - 1) < 1e-9,
          num(goal.acc_goal));
    BwcalGoal other = bwcal_goal(p, 4, 8);
    check("bwcal_goal_n_free", std::fabs(other.probe_ratio / goal.probe_ratio - 1) < 1e-9 &&
                                   std::fabs(other.acc_goal / goal.acc_goal - 1) < 1e-9,
          num(other.acc_goal) + " at N = 8 against " + num(goal.acc_goal));
    double trim_expect = std::ldexp(3.2e-12 / 20e-9 * 62.5e-6 / (4 * 15e3 * 78.125e-12), 20);
    check("bwcal_trim_goal_known", std::fabs(goal.trim_goal / trim_expect - 1) < 1e-9, num(goal.trim_goal));
    check("bwcal_goal_bad", throws([&] { bwcal_goal(p, 8, 16); }) && throws([&] { bwcal_goal(p, 4, 16, 0); }));

    // the logic's constants against the ones derived from the committed tt set, in its band for
    // 800 MHz, and its doublet at trim 24: Ip code 381 * 400 / 2^12 quarter LSB, rounded
    bool ran = false;
    std::string info;
    try {
        Params tt = Params::load("tests/cases/model_tt.params");
        Loop loop(tt, 1);
        int band = nearest_band(loop.ring(), 16 * tt.get("f_ref_hz"));
        BwcalGoal at = bwcal_goal(tt, band, 16);
        double logic_goal = double(loop.logic().signal("u_bwcal.ACC_GOAL"));
        double logic_gain = double(loop.logic().signal("u_bwcal.PROBE_GAIN"));
        ran = std::fabs(logic_goal / at.acc_goal - 1) < 0.01 && logic_gain == BWCAL_PROBE_GAIN;
        info = num(logic_goal) + " against " + num(at.acc_goal) + " in band " + std::to_string(band) + ", probe gain " +
               num(logic_gain);
    } catch (const std::exception& e) {
        info = e.what();
    }
    check("bwcal_goal_logic_tt", ran, info);
}

void test_measure() {
    std::vector<double> e(40, 0);
    for (int k = 0; k < 40; ++k) e[k] = 300e-12 * std::exp(-k / 4.0);
    e[35] = 60e-12;
    Settling s = settling(e, 0, 20e-9);
    check("settling_lock_time", std::fabs(s.lock_time_us - 36 * 0.02) < 1e-9, num(s.lock_time_us));
    check("settling_worst_late", std::fabs(s.phase_err_ps - 60) < 1e-9, num(s.phase_err_ps));
    e[35] = 0;
    e[22] = -45e-12;
    s = settling(e, 5e-12, 20e-9);
    check("settling_worst_early_offset", std::fabs(s.phase_err_ps - 50) < 1e-9, num(s.phase_err_ps));
    e.back() = 80e-12;
    check("settling_never", settling(e, 0, 20e-9).lock_time_us < 0);
    e[30] = std::nan("");
    check("settling_nan", throws([&] { settling(e, 0, 20e-9); }));
    check("settling_short", throws([&] { settling(std::vector<double>(10, 0), 0, 20e-9); }));

    double fs = 400e6, a = 3e-12;
    std::vector<double> x(1 << 18);
    for (size_t i = 0; i < x.size(); ++i) x[i] = a * std::sin(2 * M_PI * 1.3e6 * double(i) / fs);
    double in_band = integrate(psd(x, fs, 1 << 15), 10e3, 25e6);
    check("psd_tone_in_band", std::fabs(in_band / (a * a / 2) - 1) < 0.02, num(std::sqrt(in_band)));
    for (size_t i = 0; i < x.size(); ++i) x[i] = a * std::sin(2 * M_PI * 41.3e6 * double(i) / fs);
    double out_band = integrate(psd(x, fs, 1 << 15), 10e3, 25e6);
    check("psd_tone_out_of_band", out_band < 0.01 * a * a / 2, num(std::sqrt(out_band)));
    Gauss g(7);
    for (auto& v : x) v = a * g();
    double white = integrate(psd(x, fs, 1 << 15), 10e3, 25e6);
    double expect = a * a * (25e6 - 10e3) / (fs / 2);
    check("psd_white", std::fabs(white / expect - 1) < 0.05, num(white / expect));
    check("psd_garbled", throws([&] { psd(std::vector<double>(100, 0), fs, 1000); }));
    check("psd_past_nyquist", throws([&] { integrate(psd(x, fs, 1 << 10), 1e6, 300e6); }));

    // tones: two whole-period tones on a sloped line, read back in amplitude and phase
    double fs_ref = 50e6;
    size_t n = 1 << 16;
    auto tones = snap_tones({200e3, 1.3e6}, n, fs_ref);
    std::vector<double> two(n);
    for (size_t i = 0; i < n; ++i) {
        double t = double(i) / fs_ref;
        two[i] = 3e-12 * std::cos(2 * M_PI * tones[0] * t + 0.7) + 1e-12 * std::cos(2 * M_PI * tones[1] * t - 0.7) +
                 5e-9 * t;
    }
    auto ph = phasors(two, fs_ref, tones);
    check("phasor_amplitude", std::fabs(std::abs(ph[0]) - 3e-12) < 3e-15 && std::fabs(std::abs(ph[1]) - 1e-12) < 3e-15,
          num(std::abs(ph[0])) + " " + num(std::abs(ph[1])));
    check("phasor_phase_sign", std::fabs(std::arg(ph[0]) - 0.7) < 1e-3 && std::fabs(std::arg(ph[1]) + 0.7) < 1e-3,
          num(std::arg(ph[0])) + " " + num(std::arg(ph[1])));
    check("phasor_not_whole", throws([&] { phasors(two, fs_ref, {tones[0] + 100.0}); }));
    two[77] = std::nan("");
    check("phasor_garbled", throws([&] { phasors(two, fs_ref, tones); }));
    check("tones_spaced", tone_grid(1e3, 10e6, 3, 1 << 18, fs_ref).size() == 13);
    check("tones_past_nyquist", throws([&] { snap_tones({1e6, 30e6}, n, fs_ref); }));

    // a first-order low-pass with a known -3 dB point, driven by a multisine
    double pole = std::exp(-2 * M_PI * 2e6 / fs_ref);
    double c = (1 + pole * pole - 2 * (1 - pole) * (1 - pole)) / (2 * pole);
    double f_exact = std::acos(c) / (2 * M_PI) * fs_ref;
    auto grid = tone_grid(50e3, 10e6, 12, n, fs_ref);
    std::vector<double> in(n), out(n);
    double y = 0;
    for (size_t i = 0; i < n; ++i) {
        for (size_t k = 0; k < grid.size(); ++k) in[i] += std::cos(2 * M_PI * grid[k] * double(i) / fs_ref + 1.3 * k);
        y = pole * y + (1 - pole) * in[i];
        out[i] = y;
    }
    auto gain = [&](const std::vector<double>& a, const std::vector<double>& b) {
        auto x = phasors(a, fs_ref, grid), z = phasors(b, fs_ref, grid);
        std::vector<double> m;
        for (size_t k = 0; k < grid.size(); ++k) m.push_back(std::abs(z[k] / x[k]));
        return m;
    };
    ToneBandwidth tb = tone_bandwidth(grid, gain(in, out), 100e3);
    check("tone_lowpass", std::fabs(tb.f_3db / f_exact - 1) < 0.02 && std::fabs(tb.reference - 1) < 0.01,
          num(tb.f_3db) + " for " + num(f_exact));
    check("tone_swapped", throws([&] { tone_bandwidth(grid, gain(out, in), 100e3); }));

    // the crossing by hand: 4 and 8 at -0.92 and -6.02 dB give 4 * 2^(2.095/5.105)
    std::vector<double> f5 = {1, 2, 4, 8, 16}, m5 = {1, 1, 0.9, 0.5, 0.2};
    double hand = 4 * std::pow(2.0, (20 * std::log10(0.9) + 3.0103) / (20 * std::log10(0.9) - 20 * std::log10(0.5)));
    check("tone_crossing", std::fabs(tone_bandwidth(f5, m5, 1.5).f_3db - hand) < 1e-3, num(tone_bandwidth(f5, m5, 1.5).f_3db));
    std::vector<double> half = {0.5, 0.5, 0.45, 0.25, 0.1};
    ToneBandwidth scaled = tone_bandwidth(f5, half, 1.5);
    check("tone_reference_level", std::fabs(scaled.f_3db - hand) < 1e-3 && scaled.reference == 0.5, num(scaled.reference));
    check("tone_first_fall", tone_bandwidth(f5, {1, 1, 0.6, 0.8, 0.3}, 1.5).f_3db < 4);
    check("tone_first_fall_late", tone_bandwidth(f5, {1, 1, 0.8, 0.6, 0.3}, 1.5).f_3db > 4);
    check("tone_starts_low", throws([&] { tone_bandwidth(f5, {1, 0.6, 0.5, 0.4, 0.2}, 1.5); }));
    check("tone_never_falls", throws([&] { tone_bandwidth(f5, {1, 1, 0.9, 0.8, 0.75}, 1.5); }));
    check("tone_no_reference", throws([&] { tone_bandwidth(f5, m5, 0.5); }));
    check("tone_order", throws([&] { tone_bandwidth({1, 2, 8, 4, 16}, m5, 1.5); }));
    check("tone_garbled", throws([&] { tone_bandwidth(f5, {1, 1, std::nan(""), 0.5, 0.2}, 1.5); }));
    check("tone_sizes", throws([&] { tone_bandwidth(f5, {1, 1, 0.9}, 1.5); }));
    std::vector<std::complex<double>> odd(12);
    check("fft_length", throws([&] { fft(odd); }));
}

}

int main() {
    test_params();
    test_blocks();
    test_ring_noise();
    test_loop();
    test_delay_and_pole();
    test_bwcal();
    test_measure();
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}

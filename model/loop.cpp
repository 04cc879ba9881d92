#include "loop.h"

#include <algorithm>
#include <cmath>
#include <limits>

namespace vanramp {

namespace {
const double inf = std::numeric_limits<double>::infinity();
const double nan = std::numeric_limits<double>::quiet_NaN();
const int grid_per_cycle = 8;
}

Loop::Loop(const Params& p, uint64_t seed) : params_(p), seed_(seed) { reset(); }

void Loop::set(const std::string& name, const std::vector<double>& values) { params_.set(name, values); }

void Loop::configure() {
    // one stream a source, so that switching one source leaves the others' draws alone
    white_.reseed(seed_ * 8 + 1);
    flicker_.reseed(seed_ * 8 + 2);
    ref_noise_.reseed(seed_ * 8 + 3);
    det_noise_.reseed(seed_ * 8 + 4);

    // the noise figures may be absent from a file written for the noiseless cases
    for (auto [on, name] : {std::pair{noise_.ring_white, "ring_white_c_s"}, {noise_.ring_flicker, "ring_white_c_s"},
                            {noise_.ring_flicker, "ring_flicker_corner_hz"}, {noise_.ref, "ref_jitter_s"},
                            {noise_.det, "bbpd_sigma_s"}})
        if (on && !params_.has(name))
            throw ParamError(std::string("the noise is on, but the parameter file has no ") + name);

    t_ref_period_ = 1.0 / params_.get("f_ref_hz");
    ref_sigma_ = params_.has("ref_jitter_s") ? params_.get("ref_jitter_s") : 0.0;
    ring_.configure(params_, t_ref_period_ / std::max(grid_per_cycle, samples_per_cycle_), flicker_);
    dac_.configure(params_, t_ref_period_);
    det_.configure(params_);
    prop_.configure(params_);
    div_.reset();

    auto delay = [&](const char* name) { return params_.has(name) ? params_.get(name) : 0.0; };
    pin_delay_ = delay("logic_pin_delay_s");
    gear_delay_ = delay("logic_gear_delay_s");
    sign_delay_ = delay("prop_sign_delay_s");
}

// ---- reset and the host port

void Loop::reset(int cycles) {
    configure();
    t_ = 0;
    k_ = 0;
    next_fall_ = 0.5 * t_ref_period_;
    next_grid_ = 0;
    restart_pending_ = false;
    pins_at_ = gear_at_ = sign_at_ = inf;
    have_rise_ = have_previous_ = false;
    i_prop_ = 0;
    cycle_open_ = false;
    history_.clear();
    samples_.clear();

    next_ref_shift_ = ref_offset_ + (noise_.ref ? ref_sigma_ * ref_noise_() : 0.0);
    next_ref_edge_ = next_ref_shift_;
    next_detect_ = det_.sample_time(next_ref_edge_, noise_.det ? &det_noise_ : nullptr);

    logic_.set_write(false, 0, 0);
    logic_.set_reset(true);
    out_ = pins_ = gear_ = LogicOutputs{};
    up_ = !det_.e;
    m_pending_ = out_.m;
    apply_pins();
    apply_gear();
    div_.latch(out_.m);
    run(cycles);
    logic_.set_reset(false);
}

void Loop::write(int addr, int data) {
    logic_.set_write(true, addr, data);
    run(1);
    logic_.set_write(false, 0, 0);
}

void Loop::run(long cycles) {
    advance_to(double(k_ + cycles) * t_ref_period_);
    if (cycle_open_) {
        current_.fout = (ring_.phase - current_.ring_phase) / t_ref_period_;
        current_.v_diff = dac_.v;
        current_.v_ring = dac_.v_ring;
        if (keep_history_) history_.push_back(current_);
        cycle_open_ = false;
    }
}

// ---- a preset start: the loop bench's run A form

void Loop::preset(double v_diff, double phase_error) {
    flush_outputs();
    restart_pending_ = false;
    ring_.force_running();
    dac_.preset(v_diff);
    ring_.v_ctl = v_diff;

    det_.q = det_.e = phase_error < det_.offset();
    up_ = !det_.e;
    update_prop();

    // the fdiv edge of the coming reference edge, ahead (phase_error > 0) or just gone
    double to_edge = next_ref_edge_ + phase_error - t_;
    double f = ring_.frequency(ring_.v_ctl, i_prop_);
    int m = div_.modulus();
    double edge = std::ceil(ring_.phase) + 2 * m;
    ring_.phase = edge - f * to_edge;
    div_.place(to_edge > 0 ? edge - m : edge, ring_.phase);
    last_rise_ = t_ + to_edge - (to_edge > 0 ? m / f : 0.0);
    have_rise_ = true;
    have_previous_ = false;
}

// ---- the event loop

void Loop::advance_to(double t_end) {
    for (;;) {
        double te = t_end;
        Event ev = NONE;
        auto consider = [&](double t, Event e) {
            if (t < te) {
                te = t;
                ev = e;
            }
        };
        consider(double(k_) * t_ref_period_, RISE);
        consider(next_fall_, FALL);
        consider(next_detect_, DETECT);
        if (grid_on()) consider(next_grid_, GRID);
        if (restart_pending_) consider(restart_at_, RESTART);
        consider(pins_at_, PINS);
        consider(gear_at_, GEAR);
        consider(sign_at_, SIGN);
        consider(t_ + dac_.time_to_limit(), LIMIT);
        te = std::max(te, t_);

        double target = 0;
        if (ring_.running()) {
            target = div_.next_edge();
            double dt = te - t_, v_ctl;
            double step = ring_step(dt, v_ctl);
            if (ring_.phase + step >= target) {
                te = t_ + solve_edge(dt, target);
                ev = DIVIDER;
            }
        }

        commit(te - t_);
        switch (ev) {
        case NONE:
            return;
        case RISE:
            on_rise();
            break;
        case FALL:
            on_fall();
            break;
        case DETECT:
            det_.sample(div_.high);
            next_detect_ = inf;
            break;
        case GRID:
            on_grid();
            break;
        case RESTART:
            on_restart();
            break;
        case DIVIDER:
            ring_.phase = target;
            on_divider();
            break;
        case LIMIT:
            break;
        case PINS:
            pins_at_ = inf;
            apply_pins();
            break;
        case GEAR:
            gear_at_ = inf;
            apply_gear();
            break;
        case SIGN:
            sign_at_ = inf;
            up_ = !det_.e;
            update_prop();
            break;
        }
    }
}

// time within dt_max at which the ring's phase reaches target: Newton, kept inside a bracket
double Loop::solve_edge(double dt_max, double target) {
    double lo = 0, hi = dt_max;
    double f0 = std::max(ring_.frequency(ring_.v_ctl, i_prop_), 1e6);
    double s = std::clamp((target - ring_.phase) / f0, lo, hi);
    for (int i = 0; i < 60; ++i) {
        double v_ctl;
        double g = ring_.phase + ring_step(s, v_ctl) - target;
        if (std::fabs(g) < 1e-12) return s;
        if (g < 0) lo = s;
        else hi = s;
        if (hi - lo < 1e-18) break;
        double f = std::max(ring_.frequency(v_ctl, i_prop_), 1e6);
        double next = s - g / f;
        s = (next > lo && next < hi) ? next : 0.5 * (lo + hi);
    }
    return hi;
}

// the ring's phase over dt: V_ring from the DAC's closed form, through the V-to-I pole in
// pieces of a quarter of its time constant, V_ring straight within a piece
double Loop::ring_step(double dt, double& v_ctl_end) const {
    if (ring_.pole() <= 0) {
        Dac::Step s = dac_.predict(dt);
        v_ctl_end = s.v_ring;
        return ring_.phase_step(dt, dac_.v_ring, s.v_ring, s.v_ring_integral, i_prop_);
    }
    int pieces = std::clamp(int(std::ceil(dt / (0.25 * ring_.pole()))), 1, 64);
    double h = dt / pieces, x0 = dac_.v_ring, v = ring_.v_ctl, step = 0;
    for (int j = 1; j <= pieces; ++j) {
        double x1 = dac_.predict(h * j).v_ring;
        double integral;
        double v1 = ring_.follow(h, v, x0, x1, integral);
        step += ring_.phase_step(h, v, v1, integral, i_prop_);
        v = v1;
        x0 = x1;
    }
    v_ctl_end = v;
    return step;
}

void Loop::commit(double dt) {
    if (dt <= 0) return;
    double v_ctl;
    ring_.phase += ring_step(dt, v_ctl);
    dac_.commit(dac_.predict(dt));
    ring_.v_ctl = v_ctl;
    t_ += dt;
}

// ---- reference edges

// rising: the logic's clock; e is the bit retimed at the last falling edge
void Loop::on_rise() {
    t_ = double(k_) * t_ref_period_;
    if (cycle_open_) {
        current_.fout = (ring_.phase - current_.ring_phase) / t_ref_period_;
        current_.v_diff = dac_.v;
        current_.v_ring = dac_.v_ring;
        if (keep_history_) history_.push_back(current_);
    }

    bool e = det_.e;
    logic_.rise(e, div_.johnson);
    take_outputs();

    ref_edge_ = next_ref_edge_;
    ref_shift_ = next_ref_shift_;
    current_ = Cycle{k_, t_, nan, ref_shift_, ring_.phase, nan, dac_.v, dac_.v_ring,
                     out_.code, out_.bst, out_.band, out_.m, e, out_.lock};
    cycle_open_ = true;
    ++k_;
}

// falling: retiming (e, and up = eb at vr_prop), the divider latches m, the next reference
// edge at the detector is drawn
void Loop::on_fall() {
    logic_.fall();
    det_.retime();
    if (sign_delay_ > 0) {
        sign_at_ = t_ + sign_delay_;
    } else {
        up_ = !det_.e;
        update_prop();
    }
    div_.latch(m_pending_);

    if (cycle_open_ && have_rise_) {
        double nearest = last_rise_;
        if (have_previous_ && std::fabs(previous_rise_ - ref_edge_) < std::fabs(last_rise_ - ref_edge_))
            nearest = previous_rise_;
        current_.phase_error = nearest - ref_edge_;
    }

    next_ref_shift_ = ref_offset_ + (noise_.ref ? ref_sigma_ * ref_noise_() : 0.0);
    next_ref_edge_ = double(k_) * t_ref_period_ + next_ref_shift_;
    double quarter = 0.25 * t_ref_period_;
    next_detect_ = std::clamp(det_.sample_time(next_ref_edge_, noise_.det ? &det_noise_ : nullptr),
                              next_ref_edge_ - quarter, next_ref_edge_ + quarter);
    next_fall_ = (double(k_) + 0.5) * t_ref_period_;
}

// the logic's pins change at its clock edge and reach the blocks after their delays; m waits
// for the divider's latch
void Loop::take_outputs() {
    out_ = logic_.outputs();
    m_pending_ = out_.m;
    if (pin_delay_ > 0) pins_at_ = t_ + pin_delay_;
    else apply_pins();
    if (gear_delay_ > 0) gear_at_ = t_ + gear_delay_;
    else apply_gear();
}

void Loop::flush_outputs() {
    if (pins_at_ < inf) {
        pins_at_ = inf;
        apply_pins();
    }
    if (gear_at_ < inf) {
        gear_at_ = inf;
        apply_gear();
    }
    if (sign_at_ < inf) {
        sign_at_ = inf;
        up_ = !det_.e;
        update_prop();
    }
}

void Loop::apply_gear() {
    gear_ = out_;
    update_prop();
}

// called once a reference edge: the DAC keeps the code two edges back
void Loop::apply_pins() {
    LogicOutputs before = pins_;
    pins_ = out_;
    ring_.band = pins_.band;
    dac_.set_pins(pins_.code, pins_.fine, pins_.ien, pins_.irst);

    if (pins_.run && !before.run) {
        restart_pending_ = true;
        restart_at_ = t_ + ring_.restart_delay();
    }
    if (!pins_.run && before.run) {
        restart_pending_ = false;
        ring_.stop();
        div_.reset();
    }
}

// ---- ring and divider

void Loop::on_restart() {
    restart_pending_ = false;
    double first = ring_.restart();
    div_.start_cycle(first);
    fdiv_rose();
}

void Loop::on_divider() {
    if (div_.edge()) fdiv_rose();
}

void Loop::fdiv_rose() {
    previous_rise_ = last_rise_;
    have_previous_ = have_rise_;
    last_rise_ = t_;
    have_rise_ = true;
}

void Loop::on_grid() {
    int per_cycle = std::max(grid_per_cycle, samples_per_cycle_);
    double h = t_ref_period_ / per_cycle;
    if (samples_per_cycle_ > 0) samples_.push_back({t_, ring_.phase});
    ring_.draw_noise(h, ring_.band_frequency(ring_.band, ring_.v_ctl), noise_.ring_white ? &white_ : nullptr,
                     noise_.ring_flicker ? &flicker_ : nullptr);
    long index = std::lround(t_ / h) + 1;
    next_grid_ = double(index) * h;
}

}

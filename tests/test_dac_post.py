import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'bench'))
import dac_post as dp  # noqa: E402
from postrun import write  # noqa: E402
import postrun  # noqa: E402

LSB = 3.1e3          # V/s per code, about the fine LSB
OFFSET = 0.02e3      # V/s at code 0


def synthetic(error=lambda i, a, b: 0.0, tau=0.5e-9, delay=0.15e-9, step=50e-12, end_cycles=None, t0=None):
    """V_diff of an ideal DAC on the deck's sequence, each change acting from t0 + i*tc + delay,
    plus error(i, old, new) fine LSB-cycles a change, landing through a pole of tau; and the
    d0 pin, crossing half its swing at the same instant with an edge of 0.1 ns."""
    seq = dp.STEP_SEQ
    t0 = dp.STEP_T0 if t0 is None else t0
    tc = dp.STEP_TC
    stop = t0 + ((end_cycles if end_cycles is not None else len(seq)) + 1) * tc
    t = np.arange(0.0, stop, step)
    # the ideal ramp is linear between the changes
    knots, values, pin_t, pin_v = [0.0], [0.0], [0.0], [0.0]
    vd = np.zeros(len(t))
    code = 0
    for i, c in enumerate(seq):
        at_i = t0 + i * tc + delay
        if at_i > stop:
            break
        values.append(values[-1] + (OFFSET + LSB * code) * (at_i - knots[-1]))
        knots.append(at_i)
        pin_t += [at_i - 0.05e-9, at_i + 0.05e-9]
        pin_v += [(code & 1) * VDD, (c & 1) * VDD]
        if i and c != code:
            q = error(i, code, c) * LSB * tc
            vd += np.where(t > at_i, q * (1 - np.exp(-np.clip(t - at_i, 0.0, None) / tau)), 0.0)
        code = c
    values.append(values[-1] + (OFFSET + LSB * code) * (stop - knots[-1]))
    knots.append(stop)
    # the deck's calibration current before the sequence, ten LSB's worth
    (ca, cb), _ = dp.CAL_WINDOWS
    vd += 10 * LSB * np.clip(t - (t0 + ca), 0.0, cb - ca)
    pin_t.append(stop)
    pin_v.append(pin_v[-1])
    return t, vd + np.interp(t, knots, values), np.interp(t, pin_t, pin_v)


def rc_split(t, vd, alpha=0.35, tau=17e-9):
    """v(ip) - v(in) and v(vcp) - v(vcn) of a ramp vd of the whole charge: a share alpha of the
    capacitance behind an RC whose own time constant (R * C_rc) is tau."""
    d = np.zeros(len(t))
    for k in range(1, len(t)):
        dt = t[k] - t[k - 1]
        rate = (vd[k] - vd[k - 1]) / dt
        # (1 - alpha) dD/dt = rate - D / tau, exact for a constant rate over the step
        tk = (1 - alpha) * tau
        target = rate * tau
        d[k] = target + (d[k - 1] - target) * np.exp(-dt / tk)
    return vd + alpha * d, vd - (1 - alpha) * d


def changes_of(error=lambda i, a, b: 0.0, **kw):
    t, vd, pin = synthetic(error, **kw)
    delay = dp.pin_delay(t, pin)
    changes, lsb = dp.step_changes(t, vd, delay)
    return changes, lsb, delay


PAIR_AT = {key: start for key, start in dp.STEP_PAIRS.items()}


def in_pair(i, key):
    return PAIR_AT[key] <= i < PAIR_AT[key] + dp.STEP_PAIR_LEN


class RcShare(unittest.TestCase):
    def test_known_share(self):
        t, vd, pin = synthetic()
        for alpha in (0.35, 0.2):
            v_int, v_out = rc_split(t, vd, alpha)
            self.assertAlmostEqual(dp.rc_share(t, v_int, v_out), alpha, delta=0.002, msg=alpha)

    def test_share_undoes_the_lag(self):
        t, vd, pin = synthetic()
        v_int, v_out = rc_split(t, vd)
        delay = dp.pin_delay(t, pin)
        alpha = dp.rc_share(t, v_int, v_out)
        changes, _ = dp.step_changes(t, v_int - alpha * (v_int - v_out), delay)
        self.assertLess(max(abs(c[3]) for c in changes), 0.01)
        # the integrators alone lead the RC: an error of the change's own sign
        changes, _ = dp.step_changes(t, v_int, delay)
        figs = dp.direction_figures(changes)
        self.assertLess(figs['p4_m4'][0], -1.0)
        self.assertGreater(figs['m4_p4'][0], 1.0)

    def test_no_calibration_fails(self):
        t, vd, pin = synthetic()
        (ca, cb), _ = dp.CAL_WINDOWS
        vd = vd - 10 * LSB * np.clip(t - (dp.STEP_T0 + ca), 0.0, cb - ca)
        v_int, v_out = rc_split(t, vd)
        with self.assertRaises(Exception):
            dp.rc_share(t, v_int, v_out)

    def test_no_lag_fails(self):
        t, vd, pin = synthetic()
        with self.assertRaises(Exception):
            dp.rc_share(t, vd, vd)


class StepChanges(unittest.TestCase):
    def test_no_error(self):
        changes, lsb, delay = changes_of()
        self.assertAlmostEqual(lsb / LSB, 1.0, places=3)
        self.assertAlmostEqual(delay, 0.15e-9, delta=5e-12)
        figs = dp.direction_figures(changes)
        for name, (err, settle) in figs.items():
            self.assertLess(abs(err), 0.01, name)
            self.assertLess(settle, 0.5e-9, name)

    def test_each_direction_its_own(self):
        want = {(0, 1): 0.30, (1, 0): -0.12, (0, -1): 0.05, (-1, 0): 0.61, (4, -4): -0.44, (-4, 4): 0.9}
        changes, _, _ = changes_of(lambda i, a, b: want.get((a, b), 0.0))
        figs = dp.direction_figures(changes)
        for (a, b), value in want.items():
            self.assertAlmostEqual(figs[dp.STEP_DIRECTIONS[(a, b)]][0], value, delta=0.01, msg=(a, b))

    def test_one_direction_only(self):
        changes, _, _ = changes_of(lambda i, a, b: 0.4 if (a, b) == (0, 1) else 0.0)
        figs = dp.direction_figures(changes)
        self.assertAlmostEqual(figs['z_p1'][0], 0.4, delta=0.01)
        self.assertLess(abs(figs['p1_z'][0]), 0.01)
        changes, _, _ = changes_of(lambda i, a, b: 0.4 if (a, b) == (1, 0) else 0.0)
        figs = dp.direction_figures(changes)
        self.assertAlmostEqual(figs['p1_z'][0], 0.4, delta=0.01)
        self.assertLess(abs(figs['z_p1'][0]), 0.01)

    def test_delay_counts_against_the_pin(self):
        # a change acting 0.5 ns after the pin's crossing is a charge of -(new - old) * 0.5/20
        t, vd, pin = synthetic(delay=0.65e-9)
        _, _, pin0 = synthetic(delay=0.15e-9)
        changes, lsb = dp.step_changes(t, vd, dp.pin_delay(t, pin0))
        figs = dp.direction_figures(changes)
        self.assertAlmostEqual(figs['z_p1'][0], -0.025, delta=0.004)
        self.assertAlmostEqual(figs['p1_z'][0], 0.025, delta=0.004)
        self.assertAlmostEqual(figs['p4_m4'][0], 0.2, delta=0.01)
        self.assertAlmostEqual(figs['m4_p4'][0], -0.2, delta=0.01)

    def test_settling_time(self):
        # a change of 1 LSB-cycle through tau is within 0.1 of its end after tau * ln 10
        for tau in (1e-9, 2e-9):
            changes, _, _ = changes_of(lambda i, a, b: 1.0 if (a, b) == (4, -4) else 0.0, tau=tau)
            figs = dp.direction_figures(changes)
            self.assertAlmostEqual(figs['p4_m4'][1], tau * np.log(10), delta=0.1e-9, msg=tau)
            self.assertLess(figs['m4_p4'][1], 0.3e-9)

    def test_random_worst_both_orders(self):
        lo, hi = dp.STEP_RAND_AT + 3, dp.STEP_RAND_AT + 20
        for first, second in ((0.5, -0.7), (-0.7, 0.5)):
            changes, _, _ = changes_of(lambda i, a, b: first if i == lo else second if i == hi else 0.0)
            self.assertAlmostEqual(dp.direction_figures(changes)['rand'][0], -0.7, delta=0.01)

    def test_short_run_fails(self):
        t, vd, pin = synthetic(end_cycles=100)
        with self.assertRaises(ValueError):
            dp.step_changes(t, vd, dp.pin_delay(t, pin))

    def test_pin_that_never_moves_fails(self):
        t, vd, pin = synthetic()
        with self.assertRaises(ValueError):
            dp.pin_delay(t, np.zeros(len(t)))

    def test_largest_magnitude_both_orders(self):
        self.assertEqual(dp.largest_magnitude([0.2, -0.7]), 0.7)
        self.assertEqual(dp.largest_magnitude([-0.7, 0.2]), 0.7)
        self.assertEqual(dp.largest_magnitude([0.2, -0.7], signed=True), -0.7)
        self.assertEqual(dp.largest_magnitude([-0.7, 0.9], signed=True), 0.9)
        with self.assertRaises(ValueError):
            dp.largest_magnitude([])


def ring_lines(freq):
    return ''.join('%d %d %.6f\n' % (band, k, f) for (band, k), f in sorted(freq.items()))


def ring_table(gain_low=500.0, weak=None):
    """Frequencies of eight bands at -0.4, 0 and +0.4 V: band b centred at 400 * 1.3**b MHz with
    gains gain_low * 1.3**b (lower half) and 1.2 times that (upper half); weak = (band, half, gain)
    overrides one."""
    freq = {}
    for band in range(8):
        centre = 400 * 1.3 ** band
        g = [gain_low * 1.3 ** band, 1.2 * gain_low * 1.3 ** band]
        if weak and weak[0] == band:
            g[weak[1]] = weak[2]
        freq[(band, 0)] = centre - 0.4 * g[0]
        freq[(band, 1)] = centre
        freq[(band, 2)] = centre + 0.4 * g[1]
    return freq


class RingGains(unittest.TestCase):
    def write(self, text):
        f = tempfile.NamedTemporaryFile('w', suffix='.txt', delete=False)
        f.write(text)
        f.close()
        self.addCleanup(os.unlink, f.name)
        return f.name

    def test_weakest_half_of_weakest_band(self):
        self.assertAlmostEqual(min(dp.ring_gains(self.write(ring_lines(ring_table())))), 500.0, places=3)
        for band, half in ((5, 1), (2, 0)):
            g = dp.ring_gains(self.write(ring_lines(ring_table(weak=(band, half, 240.0)))))
            self.assertAlmostEqual(min(g), 240.0, places=3, msg=(band, half))

    def test_missing_point_fails(self):
        freq = ring_table()
        del freq[(6, 2)]
        with self.assertRaises(ValueError):
            dp.ring_gains(self.write(ring_lines(freq)))

    def test_falling_band_fails(self):
        with self.assertRaises(ValueError):
            dp.ring_gains(self.write(ring_lines(ring_table(weak=(3, 0, -50.0)))))

    def test_garbled_line_fails(self):
        text = ring_lines(ring_table()) + '7 2\n'
        with self.assertRaises(ValueError):
            dp.ring_gains(self.write(text))
        with self.assertRaises(ValueError):
            dp.ring_gains(self.write(ring_lines(ring_table()).replace('3 1 ', '3 1 x')))


class Load(unittest.TestCase):
    def write(self, text):
        f = tempfile.NamedTemporaryFile('w', suffix='.txt', delete=False)
        f.write(text)
        f.close()
        self.addCleanup(os.unlink, f.name)
        return f.name

    def test_reads_columns(self):
        d = dp.load(self.write('time v(a)\n0 1\n1e-9 2\n'))
        self.assertEqual(d['v(a)'], [1.0, 2.0])

    def test_garbled_line_fails(self):
        with self.assertRaises(ValueError):
            dp.load(self.write('time v(a)\n0 1\n1e-9\n'))

    def test_empty_fails(self):
        with self.assertRaises(ValueError):
            dp.load(self.write('time v(a)\n'))

    def test_missing_fails(self):
        with self.assertRaises(OSError):
            dp.load('/nonexistent/dac_steps_0.txt')


LSB_FINE = 3.16e3    # V/s per code
LSB_FULL = 25.0e3
SWING = 1.0e6        # V/s at code +-31, full range, inside compliance
KNEE_WIDTH = 0.3     # V from the knee to where the slope reaches 0
VDD = 1.8


def pair(vd, cm=0.9):
    vd = np.asarray(vd)
    return {'v(vcp)': cm + vd / 2, 'v(vcn)': cm - vd / 2}


def code_ramps(lead, period, reset, slopes):
    """V_diff of the code count: each window reset to 0 by irst, then ramping at slopes[code]."""
    t, v = [0.0, lead], [0.0, 0.0]
    peak = 0.0
    for u in range(64):
        t0 = lead + u * period
        if u:
            t.append(t0)
            v.append(peak)
        t += [t0 + reset / 2, t0 + reset]
        v += [0.0, 0.0]
        peak = slopes[u if u < 32 else u - 64] * (period - reset)
    t.append(lead + 64 * period)
    v.append(peak)
    return np.array(t), np.array(v)


def compliance_run(knee_pos, knee_neg, hold):
    """V_diff of run 4: -31, +31, -31 (full), then ien = 0. Towards either rail the slope falls
    linearly from its knee to 0 at knee + KNEE_WIDTH; away from it the slope is whole."""
    t = np.arange(0.0, 7.45e-6 + 0.5e-9, 1e-9)
    vd = np.zeros(len(t))
    for k in range(1, len(t)):
        now, v = t[k - 1], vd[k - 1]
        sign = 0 if now < 0.05e-6 else -1 if now < 1.65e-6 else 1 if now < 4.85e-6 else -1 if now < 6.45e-6 else None
        if sign is None:
            rate = hold
        else:
            knee = knee_pos if sign > 0 else knee_neg
            over = (abs(v) - knee) / KNEE_WIDTH if sign * v > 0 else 0.0
            rate = sign * SWING * min(1.0, max(0.0, 1.0 - over))
        vd[k] = v + rate * (t[k] - now)
    return t, vd


class Bench:
    """Every file that dac_post reads, from known figures."""

    def __init__(self):
        self.fine = {}
        self.full = {}
        self.offset = 0.05e3
        self.knees = (1.0, 0.9)
        self.hold = -36.0
        self.residue = -0.3e-3
        self.drift = {1: {'p': -0.8, 'z': 0.05, 'm': 1.1}, 0: {'p': -0.9, 'z': 0.0, 'm': 0.25}}
        self.starts = {'p': 0.4, 'z': 0.0, 'm': -0.35}
        self.cm = {'p': 0.8913, 'z': 0.8926, 'm': 0.8909}
        self.supply = 8.4e-6
        self.ring = ring_table()

    def write(self, folder):
        # fine and full code counts
        slopes = {c: self.offset + LSB_FINE * (c + self.fine.get(c, 0.0)) for c in range(-32, 32)}
        t, vd = code_ramps(10e-6, 1e-6, 60e-9, slopes)
        write(folder, 'dac_fine.txt', t, pair(vd))
        slopes = {c: LSB_FULL * (c + self.full.get(c, 0.0)) for c in range(-32, 32)}
        t, vd = code_ramps(2e-6, 0.25e-6, 60e-9, slopes)
        write(folder, 'dac_full.txt', t, pair(vd))

        t, vd = compliance_run(*self.knees, self.hold)
        write(folder, 'dac_comp.txt', t, pair(vd))

        # irst rises at 20 ns and falls at 26 ns; V_diff leaves the residue once it falls
        t = np.arange(0.0, 30e-9 + 5e-12, 10e-12)
        irst = np.interp(t, [0, 20e-9, 20.05e-9, 26e-9, 26.05e-9], [0, 0, VDD, VDD, 0])
        vd = np.interp(t, [0, 20.025e-9, 20.525e-9, 26.5e-9, 27e-9], [0.4, 0.4, self.residue, self.residue, 2e-3])
        write(folder, 'dac_irst.txt', t, pair(vd) | {'v(irst)': irst})

        # drift: a settling tail before 10 us, then a constant rate (mV per 100 us)
        t = np.arange(0.0, 110e-6 + 0.25e-6, 0.5e-6)
        for gmin, rates in self.drift.items():
            for tag, rate in rates.items():
                v0 = self.starts[tag]
                vd = np.where(t < 10e-6, v0 + 3e-3 * (1 - t / 10e-6), v0 + rate * 1e-3 * (t - 10e-6) / 100e-6)
                current = np.where(t < 9.9e-6, -20e-6, -self.supply)
                write(folder, 'dac_drift_%s%d.txt' % (tag, gmin), t,
                      pair(vd, self.cm[tag]) | {'i(vdd)': current, 'v(vdd)': np.full(len(t), VDD)})

        for name in STEP_FILES:
            shutil.copy(os.path.join(step_runs(), name), folder)
        with open(os.path.join(folder, 'dac_ring.txt'), 'w') as f:
            f.write(ring_lines(self.ring))


STEP_FILES = ('dac_steps_0', 'dac_steps_1', 'dac_steps_2')
STEP_RUNS = []


def step_runs():
    """The three code-change runs, no error at any change; written once, they are slow to write."""
    if not STEP_RUNS:
        folder = tempfile.mkdtemp()
        unittest.addModuleCleanup(shutil.rmtree, folder)
        for name, start, t0 in zip(STEP_FILES, (0.4, 0.0, -0.4), (dp.STEP_T0, dp.STEP_T0, dp.STEP_T0 + 3.1e-6)):
            t, vd, pin = synthetic(t0=t0)
            v_int, v_out = rc_split(t, vd + start)
            write(folder, name, t, {'v(xdut.ip)': 0.9 + v_int / 2, 'v(xdut.in)': 0.9 - v_int / 2,
                                    'v(vcp)': 0.9 + v_out / 2, 'v(vcn)': 0.9 - v_out / 2, 'v(d0)': pin})
        STEP_RUNS.append(folder)
    return STEP_RUNS[0]


def figures(folder):
    return postrun.figures(dp, folder)


class Figures(unittest.TestCase):
    def run_bench(self, bench):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        bench.write(folder)
        return figures(folder)

    def close(self, fig, name, value, delta):
        self.assertAlmostEqual(fig[name], value, delta=delta, msg=name)

    def test_fine_and_full_steps(self):
        bench = Bench()
        bench.fine = {10: 0.6, 11: 0.3}
        bench.full = {-12: -0.6, -11: -0.3}
        fig = self.run_bench(bench)
        self.close(fig, 'lsb_fine_mv_per_us', 3.16, 1e-4)
        self.close(fig, 'offset_fine_lsb', 0.05 / 3.16, 1e-4)
        self.assertEqual(fig['monotonic'], 1)
        self.close(fig, 'dnl_max_lsb', 0.6, 1e-4)
        self.close(fig, 'lsb_full_mv_per_us', 25.0, 1e-3)
        self.close(fig, 'fs_v_per_us', 31 * 0.025, 1e-5)
        self.close(fig, 'fs_neg_v_per_us', -31 * 0.025, 1e-5)
        self.assertEqual(fig['monotonic_full'], 1)
        self.close(fig, 'dnl_full_max_lsb', 0.6, 1e-4)
        self.close(fig, 'full_over_fine', 25.0 / 3.16, 1e-4)

    def test_steps_backwards(self):
        bench = Bench()
        bench.fine = {-5: -1.2}
        bench.full = {3: -1.5}
        fig = self.run_bench(bench)
        self.close(fig, 'lsb_fine_mv_per_us', 3.16, 1e-4)
        self.assertEqual(fig['monotonic'], 0)
        self.close(fig, 'dnl_max_lsb', 1.2, 1e-4)
        self.assertEqual(fig['monotonic_full'], 0)
        self.close(fig, 'dnl_full_max_lsb', 1.5, 1e-4)

    def test_compliance_hold_irst(self):
        fig = self.run_bench(Bench())
        self.close(fig, 'compliance_v', 0.9 + 0.1 * KNEE_WIDTH, 0.015)
        self.close(fig, 'hold_mv_per_us', -0.036, 1e-5)
        self.close(fig, 'irst_mv', 0.3, 1e-4)

        bench = Bench()
        bench.knees = (0.85, 1.0)
        bench.hold = 52.0
        bench.residue = 0.8e-3
        fig = self.run_bench(bench)
        self.close(fig, 'compliance_v', 0.85 + 0.1 * KNEE_WIDTH, 0.015)
        self.close(fig, 'hold_mv_per_us', 0.052, 1e-5)
        self.close(fig, 'irst_mv', 0.8, 1e-4)

    def test_drift_common_mode_power(self):
        fig = self.run_bench(Bench())
        for tag, value in (('p', -0.8), ('z', 0.05), ('m', 1.1)):
            self.close(fig, 'drift_%s_mv' % tag, value, 1e-5)
        self.close(fig, 'drift_mv_100us', 1.1, 1e-5)
        self.close(fig, 'drift_gmin_p_mv', -0.9, 1e-5)
        self.close(fig, 'drift_gmin_mv_100us', 0.9, 1e-5)
        self.close(fig, 'drift_m_start_v', -0.35, 1e-6)
        self.close(fig, 'cm_v', 0.8926, 1e-6)
        self.close(fig, 'cm_m_v', 0.8909, 1e-6)
        self.close(fig, 'power_mw', 8.4e-6 * VDD * 1e3, 1e-6)
        self.close(fig, 'steps_lsb_z_mv_per_us', LSB * 1e-3, 0.01 * LSB * 1e-3)
        self.close(fig, 'steps_pin_delay_m_ps', 150.0, 5.0)
        self.close(fig, 'steps_rc_share_p', 0.35, 0.003)
        self.assertLess(fig['change_err_max_lsb'], 0.02)
        self.assertLess(fig['settle_max_ns'], 0.5)

    def test_full_scale(self):
        fig = self.run_bench(Bench())
        self.close(fig, 'ring_gain_min_mhz_per_v', 500.0, 1e-3)
        self.close(fig, 'full_scale_mhz_us', 31 * 0.025 * 500.0, 0.01)
        bench = Bench()
        bench.ring = ring_table(weak=(4, 1, 180.0))
        bench.full = {-31: 0.5}
        fig = self.run_bench(bench)
        self.close(fig, 'ring_gain_min_mhz_per_v', 180.0, 1e-3)
        self.close(fig, 'full_scale_mhz_us', 30.5 * 0.025 * 180.0, 0.01)


class BadFiles(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.good = tempfile.mkdtemp()
        Bench().write(cls.good)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.good)

    def copy(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        for name in os.listdir(self.good):
            shutil.copy(os.path.join(self.good, name), folder)
        return folder

    def cut(self, folder, name, fraction):
        path = os.path.join(folder, name)
        with open(path) as f:
            lines = f.readlines()
        with open(path, 'w') as f:
            f.writelines(lines[:int(len(lines) * fraction)])

    def test_complete_folder_runs(self):
        self.assertIn('change_err_max_lsb', figures(self.copy()))

    def test_drift_run_cut_short_fails(self):
        folder = self.copy()
        self.cut(folder, 'dac_drift_m1.txt', 0.55)
        with self.assertRaises(ValueError):
            figures(folder)

    def test_code_count_cut_short_fails(self):
        folder = self.copy()
        self.cut(folder, 'dac_full.txt', 0.8)
        with self.assertRaises(ValueError):
            figures(folder)

    def test_missing_run_fails(self):
        folder = self.copy()
        os.unlink(os.path.join(folder, 'dac_comp.txt'))
        with self.assertRaises(OSError):
            figures(folder)

    def test_ring_file_missing_fails(self):
        folder = self.copy()
        os.unlink(os.path.join(folder, 'dac_ring.txt'))
        with self.assertRaises(OSError):
            figures(folder)

    def test_irst_without_edge_fails(self):
        folder = self.copy()
        t = np.arange(0.0, 30e-9, 10e-12)
        write(folder, 'dac_irst.txt', t, pair(np.full(len(t), 0.4)) | {'v(irst)': np.zeros(len(t))})
        with self.assertRaises(Exception):
            figures(folder)


class At(unittest.TestCase):
    def test_inside_and_ends(self):
        t, y = [0.0, 1.0, 3.0], [0.0, 2.0, 6.0]
        self.assertEqual(dp.at(t, y, 2.0), 4.0)
        self.assertEqual(dp.at(t, y, 0.0), 0.0)
        self.assertEqual(dp.at(t, y, 3.0), 6.0)

    def test_outside_fails(self):
        for tq in (-1e-12, 3.0 + 1e-9):
            with self.assertRaises(ValueError, msg=tq):
                dp.at([0.0, 1.0, 3.0], [0.0, 2.0, 6.0], tq)


if __name__ == '__main__':
    unittest.main()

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


def synthetic(error_per_change, step=50e-12, end_cycles=None):
    """V_diff of an ideal DAC driven by the deck's sequence, plus a step of error_per_change(i)
    fine LSB-cycles at each change i."""
    seq = dp.STEP_SEQ
    t0, tc = dp.STEP_T0, dp.STEP_TC
    stop = t0 + (end_cycles if end_cycles is not None else len(seq)) * tc
    t, vd = [], []
    v, now = 0.0, 0.0
    code = 0
    jumps = {i: error_per_change(i) * LSB * tc for i in range(1, len(seq)) if seq[i] != seq[i - 1]}
    k = 0
    while now <= stop:
        i = int((now - t0) // tc) if now >= t0 else -1
        if i >= 0 and i < len(seq):
            if seq[i] != code and i in jumps:
                v += jumps.pop(i)
            code = seq[i]
        t.append(now)
        vd.append(v)
        v += (OFFSET + LSB * code) * step
        k += 1
        now = k * step
    return t, vd


class ChangeErrors(unittest.TestCase):
    def test_no_error(self):
        errs, lsb = dp.change_errors(*synthetic(lambda i: 0.0))
        self.assertAlmostEqual(lsb / LSB, 1.0, places=2)
        for key, e in errs.items():
            self.assertLess(abs(e), 0.01, key)

    def test_one_pair(self):
        lo, hi = dp.STEP_PAIRS['z_p1'], dp.STEP_PAIRS['z_p1'] + 24
        errs, _ = dp.change_errors(*synthetic(lambda i: 0.3 if lo <= i < hi else 0.0))
        self.assertAlmostEqual(errs['z_p1'], 0.3, delta=0.01)
        for key in ('z_m1', 'm1p1', 'm4p4', 'rand'):
            self.assertLess(abs(errs[key]), 0.01, key)

    def test_every_change_negative(self):
        errs, _ = dp.change_errors(*synthetic(lambda i: -0.5))
        for key, e in errs.items():
            self.assertAlmostEqual(e, -0.5, delta=0.02, msg=key)

    def test_short_run_fails(self):
        with self.assertRaises(ValueError):
            dp.change_errors(*synthetic(lambda i: 0.0, end_cycles=100))

    def test_largest_magnitude_both_orders(self):
        self.assertEqual(dp.largest_magnitude([0.2, -0.7]), 0.7)
        self.assertEqual(dp.largest_magnitude([-0.7, 0.2]), 0.7)
        with self.assertRaises(ValueError):
            dp.largest_magnitude([])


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


STEP_FILES = ('dac_steps_0', 'dac_steps_1', 'dac_steps_2')
STEP_RUNS = []


def step_runs():
    """The three code-change runs, no error at any change; written once, they are slow to write."""
    if not STEP_RUNS:
        folder = tempfile.mkdtemp()
        unittest.addModuleCleanup(shutil.rmtree, folder)
        t, vd = synthetic(lambda i: 0.0, step=200e-12)
        t, vd = np.array(t), np.array(vd)
        # the third run starts 3.1 us later
        for name, start, shift in zip(STEP_FILES, (0.4, 0.0, -0.4), (0.0, 0.0, 3.1e-6)):
            ts = np.concatenate([[0.0], t + shift]) if shift else t
            vs = np.concatenate([[vd[0]], vd]) if shift else vd
            write(folder, name, ts, {'v(xdut.ip)': 0.9 + (vs + start) / 2, 'v(xdut.in)': 0.9 - (vs + start) / 2})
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
        self.assertLess(fig['change_err_max_lsb'], 0.1)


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

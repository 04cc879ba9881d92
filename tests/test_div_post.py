import contextlib
import io
import math
import os
import shutil
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'bench'))
import div_post  # noqa: E402

VDD = 1.8
DELAY = 0.15e-9      # input edge to fdiv
POWER_MW = 0.3       # supply power in the last cycle


def pulses(t, rises, falls, ramp):
    """0..VDD, rising through VDD/2 at rises and falling at falls, linear edges of length ramp."""
    knots, level = [0.0], [0.0]
    for a, b in zip(rises, falls):
        knots += [a - ramp / 2, a + ramp / 2, b - ramp / 2, b + ramp / 2]
        level += [0.0, VDD, VDD, 0.0]
    knots.append(t[-1] + 1.0)
    level.append(0.0)
    return np.interp(t, knots, level)


def levels(t, changes, ramp):
    """A logic signal from [(time, level 0 or 1), ...], linear edges of length ramp."""
    knots, level = [0.0], [changes[0][1] * VDD]
    for tc, bit in changes[1:]:
        knots += [tc - ramp / 2, tc + ramp / 2]
        level += [level[-1], bit * VDD]
    knots.append(t[-1] + 1.0)
    level.append(level[-1])
    return np.interp(t, knots, level)


class Run:
    """One input frequency's file: fdiv, m0..m4, j0..j7 and i(vdv) of a divider that divides by
    lengths[k] in cycle k (the deck's table unless changed), its Johnson count stepping at each
    rising edge of fdiv, m moving lags[k] after the edge that starts cycle k."""

    def __init__(self, freq):
        self.freq = freq
        self.periods = 223 if freq == 800e6 else 208
        self.lengths = list(div_post.TABLE)
        self.lags = [0.4e-9] * len(div_post.TABLE)
        self.held = set()
        self.stop_after = None

    def write(self, folder):
        f = self.freq
        t = np.arange(0.0, self.periods / f, 1 / (50 * f))
        ramp = 0.2 / f

        # rising edges of fdiv; it stays low after stop_after cycles
        starts = 5 + np.concatenate([[0], np.cumsum(self.lengths)])
        rises = [n / f + DELAY for n in starts if n < self.periods - 1]
        if self.stop_after is not None:
            rises = rises[:self.stop_after + 1]
        falls = [r + (self.lengths[k] // 2 if k < len(self.lengths) else 8) / f
                 for k, r in enumerate(rises)]
        fdiv = pulses(t, rises, falls, ramp)

        # m: entry k + 1 written after the edge that starts cycle k
        m = [[(0.0, (div_post.TABLE[0] >> b) & 1)] for b in range(5)]
        for k, r in enumerate(rises[:len(div_post.TABLE) - 1]):
            for b in range(5):
                m[b].append((r + self.lags[k], (div_post.TABLE[k + 1] >> b) & 1))

        # Johnson count, one step a rising edge unless held
        state, j = 0, [[(0.0, 0)] for _ in range(8)]
        for k, r in enumerate(rises):
            if k not in self.held:
                state = div_post.johnson_next(state)
            for b in range(8):
                j[b].append((r + 0.2e-9, (state >> b) & 1))

        supply = np.full(len(t), -0.01e-3)
        for k in range(len(rises) - 1):
            inside = (t >= rises[k]) & (t < rises[k + 1])
            mw = POWER_MW if k == len(div_post.TABLE) - 1 else 0.8
            supply[inside] = -mw * 1e-3 / VDD

        columns = [t, fdiv] + [levels(t, c, 100e-12) for c in m] + [levels(t, c, 100e-12) for c in j] + [supply]
        names = ['time', 'v(fdiv)'] + ['v(m%d)' % b for b in range(5)] + ['v(j%d)' % b for b in range(8)] + ['i(vdv)']
        path = os.path.join(folder, 'div_%de6' % round(f / 1e6))
        np.savetxt(path, np.column_stack(columns), fmt='%.10e', header=' '.join(names), comments=' ')


def figures(folder):
    out = io.StringIO()
    with mock.patch.dict(os.environ, {'SIGNOFF_DIR': folder, 'SIGNOFF_VDD': str(VDD)}):
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
            div_post.main()
    fig = {}
    for line in out.getvalue().splitlines():
        name, value = line.split(' = ')
        fig[name] = float(value)
    return fig


class Figures(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.written = tempfile.mkdtemp()
        cls.files = {}

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.written)

    def folder(self, runs):
        # files are slow to write: each distinct run once, copied into every folder that uses it
        path = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, path)
        for run in runs:
            key = repr(sorted(vars(run).items()))
            if key not in self.files:
                self.files[key] = os.path.join(self.written, str(len(self.files)))
                os.mkdir(self.files[key])
                run.write(self.files[key])
            for name in os.listdir(self.files[key]):
                shutil.copy(os.path.join(self.files[key], name), path)
        return path

    def runs(self):
        return {f: Run(f) for f in [800e6, 300e6] + div_post.TRIES}

    def test_right_divider(self):
        runs = self.runs()
        runs[800e6].lags[9] = 0.25e-9
        fig = figures(self.folder(runs.values()))
        self.assertEqual(fig['ratio_errors'], 0)
        self.assertEqual(fig['dyn_errors'], 0)
        self.assertAlmostEqual(fig['duty16_pct'], 100 * 8 / 16, delta=0.01)
        self.assertEqual(fig['fmax_mhz'], 2500)
        self.assertEqual(fig['fmin_ok'], 1)
        self.assertEqual(fig['johnson_errors'], 0)
        self.assertAlmostEqual(fig['power_mw'], POWER_MW, delta=0.005 * POWER_MW)
        self.assertAlmostEqual(fig['m_lag_min_ns'], 0.25, delta=0.002)

    def test_wrong_cycles(self):
        runs = self.runs()
        runs[800e6].lengths[0] = 15
        runs[800e6].lengths[4] = 6
        runs[800e6].lengths[16] = 15
        fig = figures(self.folder(runs.values()))
        self.assertEqual(fig['dyn_errors'], 3)
        self.assertEqual(fig['ratio_errors'], 2)
        self.assertAlmostEqual(fig['duty16_pct'], 100 * 7 / 15, delta=0.01)
        self.assertEqual(fig['fmax_mhz'], 0)
        self.assertEqual(fig['fmin_ok'], 1)

    def test_speed_and_slow_limits(self):
        runs = self.runs()
        runs[2200e6].lengths[15] = 12
        runs[300e6].lengths[3] = 21
        runs[800e6].lengths[16] = 17
        fig = figures(self.folder(runs.values()))
        self.assertEqual(fig['dyn_errors'], 1)
        self.assertEqual(fig['fmax_mhz'], 1800)
        self.assertEqual(fig['fmin_ok'], 0)

        runs[800e6].lengths[16] = 16
        runs[800e6].lengths[2] = 16
        self.assertEqual(figures(self.folder(runs.values()))['fmax_mhz'], 0)

    def test_try_above_a_failing_one_does_not_count(self):
        runs = self.runs()
        runs[1400e6].lengths[7] = 8
        self.assertEqual(figures(self.folder(runs.values()))['fmax_mhz'], 800)

        runs = self.runs()
        runs[1800e6].lengths[7] = 8
        self.assertEqual(figures(self.folder(runs.values()))['fmax_mhz'], 1400)

        runs = self.runs()
        runs[2200e6].lengths[7] = 8
        self.assertEqual(figures(self.folder(runs.values()))['fmax_mhz'], 1800)

    def test_tries_cover_the_ring(self):
        # 1.2 x the ring bench's highest top band over the corners and crossings (2074.5 MHz at
        # ff, 1.71 V, 125 C), and a try between 800 MHz and 1.2 x the lowest (1074.0 MHz at ss,
        # 1.71 V, -40 C)
        self.assertGreaterEqual(max(div_post.TRIES), 1.2 * 2074.5e6)
        self.assertTrue(any(1.2 * 1074.0e6 <= f < 1800e6 for f in div_post.TRIES))

    def test_duty_not_its_complement(self):
        runs = self.runs()
        runs[800e6].lengths[16] = 13
        fig = figures(self.folder(runs.values()))
        self.assertAlmostEqual(fig['duty16_pct'], 100 * 6 / 13, delta=0.01)

    def test_johnson_step_missed(self):
        runs = self.runs()
        runs[800e6].held = {6}
        runs[800e6].lags[2] = 0.3e-9
        fig = figures(self.folder(runs.values()))
        self.assertEqual(fig['johnson_errors'], 1)
        self.assertAlmostEqual(fig['m_lag_min_ns'], 0.3, delta=0.002)

    def test_stopped_divider(self):
        runs = self.runs()
        runs[800e6].stop_after = 10
        fig = figures(self.folder(runs.values()))
        self.assertEqual(fig['dyn_errors'], 7)
        self.assertEqual(fig['ratio_errors'], 7)
        # the eleventh rising edge still has its falling edge
        self.assertEqual(fig['johnson_errors'], 6)
        self.assertTrue(math.isnan(fig['duty16_pct']))
        self.assertTrue(math.isnan(fig['power_mw']))

    def test_fraction_of_a_period_is_wrong(self):
        rise = np.array([0.0, 16.0, 31.0, 48.4]) / 800e6
        self.assertEqual(div_post.wrong(rise, 800e6, 3), [2])
        rise = np.array([0.0, 16.0, 31.0, 47.8]) / 800e6
        self.assertEqual(div_post.wrong(rise, 800e6, 3), [])


class BadInput(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.good = tempfile.mkdtemp()
        for f in [800e6, 300e6] + div_post.TRIES:
            Run(f).write(cls.good)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.good)

    def copy(self):
        path = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, path)
        for name in os.listdir(self.good):
            shutil.copy(os.path.join(self.good, name), path)
        return path

    def edit(self, path, change):
        with open(path) as f:
            lines = f.readlines()
        with open(path, 'w') as f:
            f.writelines(change(lines))

    def test_missing_run_fails(self):
        for name in ('div_800e6', 'div_300e6', 'div_1400e6', 'div_1800e6', 'div_2200e6', 'div_2500e6'):
            path = self.copy()
            os.unlink(os.path.join(path, name))
            with self.assertRaises(OSError, msg=name):
                figures(path)

    def test_short_line_fails(self):
        path = self.copy()
        self.edit(os.path.join(path, 'div_2200e6'),
                  lambda lines: lines[:300] + [' '.join(lines[300].split()[:-2]) + '\n'] + lines[301:])
        with self.assertRaises(ValueError):
            figures(path)

    def test_garbled_number_fails(self):
        path = self.copy()
        self.edit(os.path.join(path, 'div_800e6'),
                  lambda lines: lines[:99] + [lines[99].replace('e', '#', 2)] + lines[100:])
        with self.assertRaises(ValueError):
            figures(path)

    def test_header_only_fails(self):
        path = self.copy()
        self.edit(os.path.join(path, 'div_300e6'), lambda lines: lines[:1])
        with self.assertRaises(Exception):
            figures(path)


if __name__ == '__main__':
    unittest.main()

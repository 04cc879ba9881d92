import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'bench'))
os.environ.setdefault('PDK_ROOT', '/nonexistent')
import loop  # noqa: E402

VDD = 1.8
STEP = 10e-12
RAMP = 100e-12


def pulses(t, rises, high):
    """0..VDD, through VDD/2 at each rise and high later, linear edges of RAMP."""
    knots, level = [0.0], [0.0]
    for a in rises:
        knots += [a - RAMP / 2, a + RAMP / 2, a + high - RAMP / 2, a + high + RAMP / 2]
        level += [0.0, VDD, VDD, 0.0]
    knots.append(t[-1] + 1.0)
    level.append(0.0)
    return np.interp(t, knots, level)


def clock(t, freq):
    """A ring clock of frequency freq(t) (an array on t); rising where its phase is whole."""
    phase = np.concatenate([[0.0], np.cumsum(freq[:-1] * np.diff(t))])
    return VDD / 2 + VDD / 2 * np.tanh(6 * np.sin(2 * np.pi * phase)), phase


def bench():
    folder = tempfile.mkdtemp()
    b = loop.Bench.__new__(loop.Bench)
    b.vdd = VDD
    b.dir = Path(folder)
    b.core = {'full': loop.ROOT / 'analog/vr_core.spice'}
    return b, folder


def settling_run(errors_ps, f_before=790e6, f_last=800.5e6):
    """Run A's vectors: reference edges every 20 ns from 10 ns, fdiv errors_ps after them, and
    clk_out at f_before until the last 20 reference cycles and f_last over them."""
    rises = 10e-9 + loop.T_REF * np.arange(len(errors_ps))
    t = np.arange(0.0, rises[-1] + 5e-9, STEP)
    start = rises[-min(loop.LAST + 1, len(rises))]
    out, _ = clock(t, np.where(t < start - 2e-9, f_before, f_last))
    return {'v(ref)': pulses(t, rises, 10e-9),
            'v(xcore.fdiv)': pulses(t, rises + np.array(errors_ps) * 1e-12, 10e-9),
            'v(clk_out)': out,
            'i(vdd)': np.full(len(t), -1e-3),
            'v(xcore.vcp)-v(xcore.vcn)': np.linspace(0.1, 0.12, len(t)),
            't': t}, rises


# 32 reference cycles: settling, a 40 ps error just before the last 20, then within 25 ps
SETTLE_PS = [300, -220, 160, 120, -90, 70, 55, -40, 45, 30, -35, 40]
LAST_PS = [5, -8, 10, 3, -4, 12, 7, -23, 9, -6, 2, 0, 8, -11, 21, -5, 4, 6, -9, 3]


class Settling(unittest.TestCase):
    def setUp(self):
        self.bench, folder = bench()
        self.addCleanup(shutil.rmtree, folder)

    def test_known_run(self):
        d, _ = settling_run(SETTLE_PS + LAST_PS)
        fig = self.bench.settling(d, 'a')
        self.assertAlmostEqual(fig['phase_err_ps'], 23.0, delta=0.05)
        self.assertAlmostEqual(fig['phase_mean_ps'], np.mean(LAST_PS), delta=0.05)
        self.assertAlmostEqual(fig['lock_time_us'], 7 * 0.02, delta=1e-6)
        self.assertAlmostEqual(fig['fout_mhz'] / 800.5, 1.0, delta=1e-5)
        self.assertTrue((self.bench.dir / 'phase_error_a.csv').is_file())

    def test_largest_positive_and_late_excursion(self):
        last = [-x for x in LAST_PS]
        last[3] = -60
        d, _ = settling_run(SETTLE_PS + last)
        fig = self.bench.settling(d, 'a')
        self.assertAlmostEqual(fig['phase_err_ps'], 60.0, delta=0.05)
        self.assertAlmostEqual(fig['lock_time_us'], 16 * 0.02, delta=1e-6)

        last[3] = 3
        d, _ = settling_run(SETTLE_PS + last)
        self.assertAlmostEqual(self.bench.settling(d, 'a')['phase_err_ps'], 23.0, delta=0.05)

    def test_fdiv_early_is_negative(self):
        d, rises = settling_run([-30.0] * 26)
        r, err, left = self.bench.phase_errors(d)
        self.assertLess(np.max(np.abs(r - rises)), 1e-13)
        self.assertLess(np.max(np.abs(err * 1e12 + 30.0)), 0.05)
        self.assertEqual(left, 0)

    def test_reference_edge_without_fdiv_fails(self):
        d, rises = settling_run(SETTLE_PS + LAST_PS)
        late = d['t'] > rises[-1] - 2e-9
        d['v(xcore.fdiv)'][late] = 0.0
        with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
            self.bench.settling(d, 'a')

    def test_never_settles(self):
        d, _ = settling_run(SETTLE_PS + LAST_PS[:-1] + [70])
        self.assertIsNone(self.bench.settling(d, 'a')['lock_time_us'])

    def test_phase_error_less_detector_offset(self):
        d, _ = settling_run([x + 8 for x in SETTLE_PS + LAST_PS])
        fig = self.bench.settling(d, 'a', detector_offset=8e-12)
        self.assertAlmostEqual(fig['phase_err_ps'], 23.0, delta=0.05)
        self.assertAlmostEqual(fig['phase_mean_ps'], np.mean(LAST_PS), delta=0.05)
        self.assertAlmostEqual(fig['lock_time_us'], 7 * 0.02, delta=1e-6)

        # the offset taken the wrong way round: the worst moves from -23 ps to 21 + 16 ps
        fig = self.bench.settling(d, 'a', detector_offset=-8e-12)
        self.assertAlmostEqual(fig['phase_err_ps'], 37.0, delta=0.05)

    def test_negative_detector_offset(self):
        d, _ = settling_run([x - 12 for x in SETTLE_PS + LAST_PS])
        fig = self.bench.settling(d, 'a', detector_offset=-12e-12)
        self.assertAlmostEqual(fig['phase_err_ps'], 23.0, delta=0.05)
        self.assertAlmostEqual(fig['phase_mean_ps'], np.mean(LAST_PS), delta=0.05)

    def test_frequency_from_phase(self):
        d, rises = settling_run(SETTLE_PS + LAST_PS)
        t = d['t']
        start = rises[-loop.LAST - 1]
        d['v(xcore.bph)'] = np.where(t < start - 2e-9, 790e6 * t, 790e6 * (start - 2e-9) + 800.5e6 * (t - start + 2e-9))
        del d['v(clk_out)']
        fig = self.bench.settling(d, 'a')
        self.assertAlmostEqual(fig['fout_mhz'] / 800.5, 1.0, delta=1e-6)

        d['v(xcore.bph)'] = 2 * d['v(xcore.bph)']
        self.assertAlmostEqual(self.bench.settling(d, 'a')['fout_mhz'] / 1601.0, 1.0, delta=1e-6)

    def test_no_output_clock_fails(self):
        d, _ = settling_run(SETTLE_PS + LAST_PS)
        d['v(clk_out)'] = np.zeros(len(d['t']))
        with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
            self.bench.settling(d, 'a')

    def test_too_few_edges_fail(self):
        d, _ = settling_run(SETTLE_PS + LAST_PS[:12])
        with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
            self.bench.settling(d, 'a')
        d, _ = settling_run([0.0, 0.0])
        with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
            self.bench.phase_errors(d)


class Power(unittest.TestCase):
    def test_mean_supply_power_in_window(self):
        b, folder = bench()
        self.addCleanup(shutil.rmtree, folder)
        t = np.arange(0.0, 260e-9, STEP)
        t0, t1 = 20e-9, 220e-9
        carrier = np.sin(2 * np.pi * 800e6 * t)
        sidebands = 0.01 * (np.sin(2 * np.pi * 750e6 * t) + np.sin(2 * np.pi * 850e6 * t))
        d = {'t': t, 'i(vdd)': np.where((t >= t0) & (t <= t1), -1.1e-3, -3.3e-3),
             'v(clk_out)': VDD / 2 + 0.8 * (carrier + sidebands)}
        power, spur = b.power_spur(d, t0, t1)
        self.assertAlmostEqual(power, 1.1e-3 * VDD * 1e3, delta=2e-3)
        self.assertAlmostEqual(spur, -40.0, delta=1.0)


def transistor_run(e_bits, counts, sign=1, delta=4e6):
    """Run B's vectors: after each reference falling edge the ring runs delta slower when e is
    1 (sign = 1), faster when it is 0; fdiv rises after counts[m] ring cycles."""
    rises = 5e-9 + loop.T_REF * np.arange(len(e_bits))
    t = np.arange(0.0, rises[-1] + 5e-9, STEP)
    freq = np.full(len(t), 800e6)
    e = np.zeros(len(t))
    for k, bit in enumerate(e_bits):
        fall = rises[k] + loop.T_REF / 2
        after = t >= fall
        freq[after] = 800e6 + (-1 if bit else 1) * sign * delta
        e[t >= fall + 0.3e-9] = VDD * bit
    ckp, phase = clock(t, freq)
    marks = 0.3 + np.concatenate([[0], np.cumsum(counts)])
    edges = np.interp(marks[marks < phase[-1]], phase, t)
    return {'v(ref)': pulses(t, rises, 10e-9), 'v(xcore.fdiv)': pulses(t, edges, 5e-9),
            'v(xcore.ckp)': ckp, 'v(e_l)': e, 't': t}


E_BITS = [1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 1, 0]      # twelve reference edges, as run B has


class TransistorRun(unittest.TestCase):
    def setUp(self):
        self.bench, folder = bench()
        self.addCleanup(shutil.rmtree, folder)

    def test_right_sign_and_counts(self):
        b = self.bench.transistor_run_checks(transistor_run(E_BITS, [16] * 12))
        self.assertEqual(b['counts'][:11], [16] * 11)
        self.assertEqual(b['count_errors'], 0)
        self.assertEqual(b['sign_ok'], 1)
        self.assertEqual(b['left'], 0)
        self.assertAlmostEqual(b['step'] / 1e6, 4.0, delta=0.05)

    def test_wrong_counts(self):
        b = self.bench.transistor_run_checks(transistor_run(E_BITS, [15, 16, 16, 17] + [16] * 8))
        self.assertEqual(b['counts'][:4], [15, 16, 16, 17])
        self.assertEqual(b['count_errors'], 1)     # the first division cycle follows the start

    def test_divider_counting_15(self):
        b = self.bench.transistor_run_checks(transistor_run(E_BITS, [16] * 5 + [15] + [16] * 6))
        self.assertEqual(b['count_errors'], 1)
        b = self.bench.transistor_run_checks(transistor_run(E_BITS, [15] * 13))
        self.assertGreaterEqual(b['count_errors'], 10)

    def test_divider_stopping_after_its_third_edge(self):
        d = transistor_run(E_BITS, [16] * 12)
        f = loop.crossings(d['t'], d['v(xcore.fdiv)'], VDD / 2)
        d['v(xcore.fdiv)'][d['t'] > f[2] + 8e-9] = 0.0
        b = self.bench.transistor_run_checks(d)
        self.assertEqual(b['counts'], [16, 16])
        self.assertEqual(b['count_errors'], 9)

    def test_missing_vector_fails(self):
        for name in ('v(xcore.ckp)', 'v(xcore.fdiv)', 'v(e_l)', 'v(ref)'):
            d = transistor_run(E_BITS, [16] * 12)
            del d[name]
            with self.assertRaises(SystemExit, msg=name), contextlib.redirect_stderr(io.StringIO()):
                self.bench.transistor_run_checks(d)

    def test_last_reference_edge_after_the_last_fdiv_edge(self):
        # fdiv 7 ps after each of twelve reference edges but the last, which has none
        fdiv = (0.3 + 16 * np.arange(12)) / 800e6
        t = np.arange(0.0, fdiv[-1] + 5e-9, STEP)
        ckp, _ = clock(t, np.full(len(t), 800e6))
        d = {'t': t, 'v(ref)': pulses(t, fdiv - 7e-12, 10e-9), 'v(xcore.fdiv)': pulses(t, fdiv[:11], 10e-9),
             'v(xcore.ckp)': ckp, 'v(e_l)': np.zeros(len(t))}
        b = self.bench.transistor_run_checks(d)
        self.assertEqual(b['left'], 1)
        self.assertEqual(len(b['err']), 11)
        self.assertLess(np.max(np.abs(b['err'] * 1e12 - 7.0)), 0.05)
        self.assertEqual(b['counts'], [16] * 10)
        self.assertEqual(b['count_errors'], 1)      # nine division cycles after the first, not ten

        # and with fdiv's first edge gone as well: a reference edge left out at each end
        d['v(xcore.fdiv)'] = pulses(t, fdiv[1:11], 10e-9)
        b = self.bench.transistor_run_checks(d)
        self.assertEqual(b['left'], 2)
        self.assertLess(np.max(np.abs(b['err'] * 1e12 - 7.0)), 0.05)

    def test_wrong_sign(self):
        b = self.bench.transistor_run_checks(transistor_run(E_BITS, [16] * 12, sign=-1))
        self.assertEqual(b['count_errors'], 0)
        self.assertEqual(b['sign_ok'], 0)
        self.assertAlmostEqual(b['step'] / 1e6, -4.0, delta=0.05)

    def test_e_never_moves(self):
        b = self.bench.transistor_run_checks(transistor_run([1] * 12, [16] * 12))
        self.assertEqual(b['sign_ok'], 0)
        self.assertTrue(np.isnan(b['step']))


class StartState(unittest.TestCase):
    def test_locked_preset_runs_at_x1(self):
        b, folder = bench()
        self.addCleanup(shutil.rmtree, folder)

        def levels(text):
            return {x.split()[0][3:]: float(x.split()[3]) for x in text.splitlines() if x.startswith('vl_') and 'pulse' not in x}

        acq = levels(b.held(4, 16, preset=True))
        lock = levels(b.held(4, 16, preset=True, locked=True))
        self.assertEqual((acq['bst1'], acq['bst0']), (VDD, 0.0))
        self.assertEqual((lock['bst1'], lock['bst0']), (0.0, 0.0))
        self.assertEqual({k: v for k, v in acq.items() if k != 'bst1'}, {k: v for k, v in lock.items() if k != 'bst1'})
        self.assertEqual((lock['pen'], lock['ien'], lock['run'], lock['fine'], lock['irst']), (VDD, VDD, VDD, VDD, 0.0))


class HeldLock(unittest.TestCase):
    def run_b(self, lock_drop=None, bst1_rise=None):
        t = np.arange(0.0, 60e-9, STEP)
        d = {'t': t, 'v(ref)': pulses(t, [5e-9, 25e-9, 45e-9], 10e-9),
             'v(lock_flag)': np.where(t < 0.1e-9, 0.0, VDD), 'v(l_bst1)': np.zeros(len(t)), 'v(l_bst0)': np.zeros(len(t))}
        if lock_drop is not None:
            d['v(lock_flag)'][t >= lock_drop] = 0.0
        if bst1_rise is not None:
            d['v(l_bst1)'][t >= bst1_rise] = VDD
        return d

    def test_lock_held_at_x1(self):
        b, folder = bench()
        self.addCleanup(shutil.rmtree, folder)
        self.assertEqual(b.held_lock(self.run_b()), 1)
        self.assertEqual(b.held_lock(self.run_b(lock_drop=30e-9)), 0)
        self.assertEqual(b.held_lock(self.run_b(bst1_rise=50e-9)), 0)

    def test_no_reference_fails(self):
        b, folder = bench()
        self.addCleanup(shutil.rmtree, folder)
        d = self.run_b()
        d['v(ref)'] = np.zeros(len(d['t']))
        with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
            b.held_lock(d)


class PhaseDivider(unittest.TestCase):
    def test_fdiv_on_every_sixteenth_ring_cycle(self):
        b, folder = bench()
        self.addCleanup(shutil.rmtree, folder)
        b.behavioural_core({'f0_hz': 800e6, 'kv_hz_v': 1e9, 'ki_hz_a': 1e12, 'vdiff0_v': 0.1,
                            'vistv_v': 0.75, 'ristv_ohm': 2e3, 'vtoi_tau_s': 3e-9})
        text = b.core['a'].read_text()
        # the V-to-I pole: 1 kOhm into 3 pF, and the oscillator reads its output
        self.assertIn('rvtoi vtoi_in vtoi 1k', text.splitlines())
        self.assertIn('cvtoi vtoi vss 3e-12', text.splitlines())
        self.assertIn('1e+09*(v(vtoi) - 0.1)', text)
        self.assertFalse([x for x in text.splitlines() if x.startswith(('xring ', 'xdiv ', 'xbuf ', 'bckp ', 'xdivin '))])
        self.assertIn('rclk clk_out vss 1k', text.splitlines())

        def source(name):
            line = next(x for x in text.splitlines() if x.startswith(name + ' '))
            expression = line.split('v = {', 1)[1].rsplit('}', 1)[0].replace('v(bph)', 'phase')
            return eval(expression, {'tanh': np.tanh, 'sin': np.sin, 'pi': np.pi, 'phase': phase})

        phase = np.arange(0.0, 64.0, 1e-4)
        fdiv = loop.crossings(phase, source('bdv'), VDD / 2)
        fdiv_fall = loop.crossings(phase, VDD - source('bdv'), VDD / 2)
        self.assertEqual(len(fdiv), 4)
        self.assertLess(np.max(np.abs(fdiv - 0.3 / (2 * np.pi) - 16 * np.arange(4))), 1e-3)
        self.assertLess(np.max(np.abs(np.diff(fdiv) - 16)), 1e-3)
        self.assertLess(np.max(np.abs(fdiv_fall - fdiv[:len(fdiv_fall)] - 8)), 1e-3)


if __name__ == '__main__':
    unittest.main()

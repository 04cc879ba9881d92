import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'bench'))
import prop_post  # noqa: E402
from postrun import write  # noqa: E402
import postrun  # noqa: E402

VDD = 1.8
I0 = 100e-9          # source current at trim 0, x1
RATIO = 1.05         # per trim code


def staircase(segments, step):
    """Samples of a piecewise constant signal, [(start, stop, value), ...] in order. Each change
    is written twice at its time, old value then new, as a simulator's breakpoint would be."""
    t, y = [], []
    for a, b, v in segments:
        n = max(1, round((b - a) / step))
        for k in range(n + 1):
            t.append(a + (b - a) * k / n)
            y.append(v)
    return t, y


class Case:
    """The eight files of the deck from known currents (A, source and sink both positive)."""

    def __init__(self):
        self.src = {1: [I0 * RATIO ** k for k in range(32)]}
        self.snk = {1: [0.9 * x for x in self.src[1]]}
        self.boost = {(b, s, k): float(b) for b in (4, 16) for s in (0, 1) for k in range(32)}
        self.power_mw = 0.42
        self.istv_end = 0.81
        self.off = {10: -2.5e-9, 30: 1.5e-9}
        self.dyn = {0: (0.05, -0.03), 31: (-0.08, 0.02)}
        self.mid = [6.0e-6, -5.5e-6, 100e-9, -90e-9]
        self.lo = [0.01, -0.04, 0.005, 0.0]
        self.hi = [0.0, 0.01, 0.03, -0.02]

    def sweeps(self):
        for b in (4, 16):
            self.src[b] = [self.boost[b, 0, k] * self.src[1][k] for k in range(32)]
            self.snk[b] = [self.boost[b, 1, k] * self.snk[1][k] for k in range(32)]

    def write(self, folder):
        self.sweeps()

        # trim sweeps: source for the first 2 us of each 4 us window, sink for the second
        for b in (1, 4, 16):
            seg_i, seg_p = [], []
            for k in range(32):
                t0 = 4e-6 * k
                seg_i += [(t0, t0 + 2e-6, self.src[b][k]), (t0 + 2e-6, t0 + 4e-6, -self.snk[b][k])]
                up_supply = -self.power_mw * 1e-3 / VDD if (b, k) == (16, 31) else -50e-6 * (1 + k / 100)
                seg_p += [(t0, t0 + 2e-6, up_supply), (t0 + 2e-6, t0 + 4e-6, -40e-6)]
            t, i = staircase(seg_i, 50e-9)
            _, p = staircase(seg_p, 50e-9)
            v = [0.75] * (len(t) - 1) + [self.istv_end]
            write(folder, 'prop_b%d.txt' % b, t, {'i(vm)': i, 'v(istv)': v, 'i(vdd)': p, 'v(vdd)': [VDD] * len(t)})

        # pen = 0: a small leak and two larger 20 ns windows after 2 us
        seg = [(20e-9 * n, 20e-9 * (n + 1), self.off.get(n - 100, 0.1e-9)) for n in range(200)]
        t, i = staircase(seg, 5e-9)
        write(folder, 'prop_off.txt', t, {'i(vm)': i, 'v(istv)': [0.75] * len(t)})

        # up toggling: high on odd 20 ns segments, trim 0 then trim 31 from 4 us
        seg = []
        for m in range(400):
            k = 0 if m < 200 else 31
            es, ek = self.dyn[k]
            v = self.src[1][k] * (1 + es) if m % 2 else -self.snk[1][k] * (1 + ek)
            seg.append((20e-9 * m, 20e-9 * (m + 1), v))
        t, i = staircase(seg, 5e-9)
        write(folder, 'prop_dyn.txt', t, {'i(vm)': i, 'v(istv)': [0.75] * len(t),
                                          'v(up)': [VDD * (m % 2) for m in range(400) for _ in range(5)]})

        # compliance: four 2 us windows a run
        for name, dev, vend in (('prop_mid.txt', [0.0] * 4, 0.75), ('prop_lo.txt', self.lo, 0.52),
                                ('prop_hi.txt', self.hi, 0.98)):
            seg = [(2e-6 * w, 2e-6 * (w + 1), self.mid[w] * (1 + dev[w])) for w in range(4)]
            t, i = staircase(seg, 50e-9)
            write(folder, name, t, {'i(vm)': i, 'v(istv)': [0.75] * (len(t) - 1) + [vend]})


def run(folder):
    return postrun.figures(prop_post, folder)


class Figures(unittest.TestCase):
    def folder(self):
        path = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, path)
        return path

    def figures(self, case):
        path = self.folder()
        case.write(path)
        return run(path)

    def close(self, fig, name, value, rel=1e-5):
        self.assertAlmostEqual(fig[name], value, delta=abs(value) * rel + 1e-9, msg=name)

    def test_monotonic_sweep(self):
        case = Case()
        fig = self.figures(case)
        self.close(fig, 'ip_min_na', 100.0)
        self.close(fig, 'ip_max_na', 100.0 * RATIO ** 31)
        self.close(fig, 'ip_min_sink_na', 90.0)
        self.close(fig, 'ip_max_sink_na', 90.0 * RATIO ** 31)
        self.close(fig, 'step_max_pct', 5.0)
        self.close(fig, 'step_min_pct', 5.0)
        self.assertEqual(fig['monotonic'], 1)
        self.close(fig, 'boost4', 4.0)
        self.close(fig, 'boost16', 16.0)
        self.close(fig, 'mismatch_pct', 100 * 0.1 / 0.95)
        self.close(fig, 'power_mw', 0.42)
        self.close(fig, 'istv_v', 0.81)
        self.close(fig, 'off_na', 2.5)

    def test_source_dip_and_worst_boosts(self):
        case = Case()
        case.src[1][20] = case.src[1][19] * 0.99
        case.boost[4, 0, 5], case.boost[4, 1, 9] = 4.2, 3.7
        case.boost[16, 0, 30], case.boost[16, 1, 2] = 15.0, 16.5
        fig = self.figures(case)
        self.close(fig, 'step_min_pct', -1.0)
        self.close(fig, 'step_max_pct', 100 * (RATIO ** 2 / 0.99 - 1))
        self.assertEqual(fig['monotonic'], 0)
        self.close(fig, 'boost4', 4 + (0.2 - 0.3) / 64)
        self.close(fig, 'boost4_worst', 3.7)
        self.close(fig, 'boost16', 16 + (-1.0 + 0.5) / 64)
        self.close(fig, 'boost16_worst', 15.0)
        self.close(fig, 'mismatch_pct', 100 * (4 - 3.7 * 0.9) / ((4 + 3.7 * 0.9) / 2))

    def test_sink_dip_and_worst_boosts_swapped(self):
        case = Case()
        case.snk[1][7] = case.snk[1][6] * 0.97
        case.boost[4, 0, 5], case.boost[4, 1, 9] = 4.4, 3.7
        case.boost[16, 0, 30], case.boost[16, 1, 2] = 16.4, 15.0
        case.off = {10: 1.5e-9, 30: -2.5e-9}
        fig = self.figures(case)
        self.close(fig, 'ip_min_na', 100.0)
        self.close(fig, 'step_min_pct', -3.0)
        self.close(fig, 'step_max_pct', 100 * (RATIO ** 2 / 0.97 - 1))
        self.assertEqual(fig['monotonic'], 0)
        self.close(fig, 'boost4_worst', 4.4)
        self.close(fig, 'boost16_worst', 15.0)
        self.close(fig, 'mismatch_pct', 100 * (4.4 - 3.6) / 4.0)
        self.close(fig, 'off_na', 2.5)

    def test_dynamic_errors(self):
        case = Case()
        fig = self.figures(case)
        self.close(fig, 'dyn_src_err_t0_pct', 5.0)
        self.close(fig, 'dyn_snk_err_t0_pct', -3.0)
        self.close(fig, 'dyn_src_err_t31_pct', -8.0)
        self.close(fig, 'dyn_snk_err_t31_pct', 2.0)
        self.close(fig, 'dyn_src_err_pct', -8.0)
        self.close(fig, 'dyn_snk_err_pct', -3.0)
        # source 5 nA over, sink 2.7 nA under at trim 0
        self.close(fig, 'pump_t0_na', (5.0 + 2.7) / 2)
        self.close(fig, 'kick_t0_fc', (5.0 - 2.7) / 2 * 20e-9 * 1e-9 * 1e15)

        case.dyn = {0: (-0.08, 0.02), 31: (0.05, -0.03)}
        fig = self.figures(case)
        self.close(fig, 'dyn_src_err_pct', -8.0)
        self.close(fig, 'dyn_snk_err_pct', -3.0)
        self.close(fig, 'pump_t31_na', 100 * RATIO ** 31 * (0.05 + 0.9 * 0.03) / 2)

    def test_compliance(self):
        case = Case()
        fig = self.figures(case)
        self.close(fig, 'comp_err_pct', 4.0)
        self.close(fig, 'istv_lo_v', 0.52)
        self.close(fig, 'istv_mid_v', 0.75)
        self.close(fig, 'istv_hi_v', 0.98)

        case.lo, case.hi = [0.0, 0.03, 0.0, 0.0], [0.0, 0.0, 0.0, -0.045]
        self.close(self.figures(case), 'comp_err_pct', 4.5)


class BadInput(unittest.TestCase):
    def setUp(self):
        self.path = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.path)
        Case().write(self.path)

    def edit(self, name, change):
        path = os.path.join(self.path, name)
        with open(path) as f:
            lines = f.readlines()
        with open(path, 'w') as f:
            f.writelines(change(lines))

    def test_complete_folder_runs(self):
        self.assertIn('power_mw', run(self.path))

    def test_missing_file_fails(self):
        os.unlink(os.path.join(self.path, 'prop_dyn.txt'))
        with self.assertRaises(OSError):
            run(self.path)

    def test_short_line_fails(self):
        self.edit('prop_b4.txt', lambda lines: lines[:500] + [' '.join(lines[500].split()[:-1]) + '\n'] + lines[501:])
        with self.assertRaises(ValueError):
            run(self.path)

    def test_garbled_number_fails(self):
        self.edit('prop_hi.txt', lambda lines: lines[:40] + [lines[40].replace('e', 'x', 1)] + lines[41:])
        with self.assertRaises(ValueError):
            run(self.path)

    def test_header_only_fails(self):
        self.edit('prop_off.txt', lambda lines: lines[:1])
        with self.assertRaises(ValueError):
            run(self.path)

    def test_run_cut_short_fails(self):
        self.edit('prop_b1.txt', lambda lines: lines[:len(lines) * 3 // 4])
        with self.assertRaises(IndexError):
            run(self.path)


if __name__ == '__main__':
    unittest.main()

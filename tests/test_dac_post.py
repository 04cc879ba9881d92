import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'bench'))
import dac_post as dp  # noqa: E402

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


if __name__ == '__main__':
    unittest.main()

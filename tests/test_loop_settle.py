import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import loop  # noqa: E402


def run(slew=40.0, start=300.0, swing=20.0, x4_at=32, x1_at=64, cycles=110):
    """A settling trace: a straight slew from start at x16, then a limit cycle of +-swing (its rms
    is swing) with e alternating, x4 and x1 from the given cycles."""
    errors, es = [], []
    for k in range(cycles):
        value = start - slew * k
        if value <= 0:
            value = swing if k % 2 else -swing
        errors.append(value)
        es.append(int(value < 0))
    gears = [16 if k < x4_at else 4 if k < x1_at else 1 for k in range(cycles)]
    return errors, gears, es


class Side(unittest.TestCase):
    def test_known_slew_and_rms(self):
        figures = loop.side_figures(*run(slew=40.0, swing=20.0))
        self.assertAlmostEqual(figures["slew"], 40.0)
        self.assertAlmostEqual(figures["rms_last"], 20.0)
        self.assertAlmostEqual(figures["rms_x4"], 20.0)
        self.assertAlmostEqual(figures["rms_x1"], 20.0)
        self.assertEqual(figures["step_downs"], [(32, 16, 4), (64, 4, 1)])
        self.assertEqual(figures["cycles_x1"], 46)

    def test_slew_of_an_early_start_is_positive(self):
        errors, gears, es = run(slew=40.0)
        figures = loop.side_figures([-x for x in errors], gears, [1 - e for e in es])
        self.assertAlmostEqual(figures["slew"], 40.0)

    def test_x16_taken_from_the_first_change_of_sign(self):
        errors, gears, es = run(slew=40.0, swing=10.0)
        figures = loop.side_figures(errors, gears, es)
        # 300 ps falls to 20 ps by cycle 7; the first negative error is at cycle 8
        self.assertEqual(figures["cycles_x16"], 32 - 8)
        self.assertAlmostEqual(figures["rms_x16"], 10.0)

    def test_sum_of_ed(self):
        errors, gears, es = run()
        es = [1] * len(es)
        self.assertEqual(loop.side_figures(errors, gears, es)["sum_ed_x1"], 46)

    def test_garbled_traces_fail(self):
        errors, gears, es = run()
        cases = [(errors[:-1], gears, es), (errors, gears, es[:-1]), ([float("nan")] + errors[1:], gears, es),
                 (errors, [8] + gears[1:], es), (errors, gears, [2] + es[1:]), (errors[:20], gears[:20], es[:20]),
                 (errors, [4] + gears[1:], es), ([0.0] + errors[1:], gears, es)]
        for case in cases:
            with self.assertRaises(ValueError):
                loop.side_figures(*case)


class Compare(unittest.TestCase):
    def test_largest_part(self):
        model = loop.side_figures(*run(slew=44.0, swing=20.0))
        spice = loop.side_figures(*run(slew=40.0, swing=25.0))
        parts, voids = loop.compare_settling(model, spice)
        self.assertEqual(voids, [])
        self.assertAlmostEqual(parts["slew_err_pct"], 10.0)
        self.assertAlmostEqual(parts["rms_x1_err_pct"], 20.0)
        self.assertAlmostEqual(parts["settle_err_pct"], 20.0)

    def test_both_orders(self):
        for a, b, want in ((30.0, 20.0, 50.0), (20.0, 30.0, 100 / 3)):
            parts, _ = loop.compare_settling(loop.side_figures(*run(swing=a)), loop.side_figures(*run(swing=b)))
            self.assertAlmostEqual(parts["settle_err_pct"], want)

    def test_sum_of_ed_against_one_decision(self):
        self.assertAlmostEqual(loop.relative_pct(2, 0, 1), 200.0)
        self.assertAlmostEqual(loop.relative_pct(3, 4, 1), 25.0)
        with self.assertRaises(ValueError):
            loop.relative_pct(1.0, 0.0)

    def test_step_down_too_far_apart(self):
        spice = loop.side_figures(*run(x1_at=64))
        near = loop.side_figures(*run(x1_at=64 + loop.STEP_APART))
        far = loop.side_figures(*run(x1_at=64 + loop.STEP_APART + 1))
        self.assertEqual(loop.compare_settling(near, spice)[1], [])
        parts, voids = loop.compare_settling(far, spice)
        self.assertNotIn("settle_err_pct", parts)
        self.assertEqual(len(voids), 1)

    def test_gear_missing_on_one_side(self):
        spice = loop.side_figures(*run(x1_at=64))
        model = loop.side_figures(*run(x1_at=200))
        parts, voids = loop.compare_settling(model, spice)
        self.assertNotIn("settle_err_pct", parts)
        self.assertTrue(any("x1 missing" in v for v in voids))

    def test_too_few_cycles_at_x1(self):
        short = loop.side_figures(*run(x1_at=64, cycles=64 + loop.MIN_X1 - 1))
        parts, voids = loop.compare_settling(short, short)
        self.assertNotIn("settle_err_pct", parts)
        self.assertTrue(any("too few" in v for v in voids))


class Trace(unittest.TestCase):
    def trace(self, body):
        path = Path(tempfile.mkdtemp(), "trace.csv")
        path.write_text("k,t_s,phase_error_s,ref_offset_s,fout_hz,v_diff_v,v_ring_v,code,bst,band,m,e,lock\n" + body)
        return path

    def test_gears_and_decisions(self):
        path = self.trace("0,0,3e-10,0,8e8,0,0,1,2,6,16,0,0\n1,2e-8,2e-10,0,8e8,0,0,1,1,6,16,1,0\n"
                          "2,4e-8,1e-11,0,8e8,0,0,0,0,6,16,1,1\n")
        self.assertEqual(loop.trace_gears(path), ([16, 4, 1], [0, 1, 1]))

    def test_garbled_or_missing(self):
        for body in ("0,0,3e-10,0,8e8,0,0,1,x,6,16,0,0\n", "0,0,3e-10,0,8e8,0,0,1,2,6,16,2,0\n",
                     "0,0,3e-10,0,8e8,0,0,1,2,6\n", ""):
            with self.assertRaises(ValueError):
                loop.trace_gears(self.trace(body))
        with self.assertRaises(ValueError):
            loop.trace_gears(os.path.join(tempfile.mkdtemp(), "none.csv"))


if __name__ == "__main__":
    unittest.main()

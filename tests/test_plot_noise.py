import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'bench'))
import plot_noise  # noqa: E402

REPORT = """# ring noise estimate at 27 C, 1.8 V: an estimate from .noise and the ISF
f0_hz 8.01692e+08
kicks 30
group stage_white 7525
group stage_flicker 5.49e+09
group bias_white 9.201e+04
group bias_flicker 3.658e+10
group control_white 3667
group control_flicker 0
edge refb sigma_s 2.12e-14 current_a 0.0006565 cap_f 1.095e-14
"""


def folder_with(text):
    run = Path(tempfile.mkdtemp(), "tt")
    (run / "noise").mkdir(parents=True)
    (run / "noise/ring_noise.txt").write_text(text)
    return run


class Read(unittest.TestCase):
    def test_known_report(self):
        d = plot_noise.read_details(folder_with(REPORT) / "noise/ring_noise.txt")
        self.assertEqual((d["temp"], d["vdd"], d["f0"]), (27.0, 1.8, 8.01692e8))
        self.assertEqual(d["groups"]["bias_flicker"], 3.658e10)
        self.assertEqual(d["groups"]["stage_white"], 7525)

    def test_cold_corner(self):
        d = plot_noise.read_details(folder_with(REPORT.replace("at 27 C", "at -40 C")) / "noise/ring_noise.txt")
        self.assertEqual(d["temp"], -40.0)

    def test_missing_group_fails(self):
        with self.assertRaisesRegex(ValueError, "bias_white"):
            plot_noise.read_details(folder_with(REPORT.replace("group bias_white 9.201e+04\n", "")) / "noise/ring_noise.txt")

    def test_garbled_group_fails(self):
        with self.assertRaisesRegex(ValueError, "line 7"):
            plot_noise.read_details(folder_with(REPORT.replace("3.658e+10", "lots")) / "noise/ring_noise.txt")

    def test_negative_group_fails(self):
        with self.assertRaises(ValueError):
            plot_noise.read_details(folder_with(REPORT.replace("group control_white 3667", "group control_white -3667")) / "noise/ring_noise.txt")

    def test_no_head_fails(self):
        with self.assertRaisesRegex(ValueError, "first line"):
            plot_noise.read_details(folder_with(REPORT.split("\n", 1)[1]) / "noise/ring_noise.txt")

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(ValueError, "no noise report"):
            plot_noise.read_details(Path(tempfile.mkdtemp(), "nothing.txt"))


class Plot(unittest.TestCase):
    def test_small_picture(self):
        run = folder_with(REPORT)
        out = run / "phase_noise.png"
        with contextlib.redirect_stdout(io.StringIO()):
            self.assertEqual(plot_noise.main([str(run), str(out)]), 0)
        self.assertLess(out.stat().st_size, 100_000)

    def test_bad_report_writes_nothing(self):
        run = folder_with("")
        out = run / "phase_noise.png"
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(plot_noise.main([str(run), str(out)]), 1)
        self.assertFalse(out.exists())


if __name__ == "__main__":
    unittest.main()

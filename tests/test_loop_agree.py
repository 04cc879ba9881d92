import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'bench'))
import loop  # noqa: E402
import model_measure as mm  # noqa: E402
import plot_agree  # noqa: E402

SETTLE = """# vanramp_model settle, corner tt, 27 C, seed 1
preset_band = 4
preset_vdiff_v = 0.131
trim = 16
phase0_ps = 300
cycles = 71
phase_err_ps = 18.7634
phase_mean_ps = -4.24489
fout_mhz = 800.016
settled = 1
lock_time_us = 0.68
gear_changes = 1
"""

TRACE_HEADER = "k,t_s,phase_error_s,ref_offset_s,fout_hz,v_diff_v,v_ring_v,code,bst,band,m,e,lock\n"


def temporary(name, text):
    path = Path(tempfile.mkdtemp(), name)
    path.write_text(text)
    return path


def trace_row(k, error):
    return f"{k},{k * 2e-8:g},{error:g},0,8e8,0.13,0.13,1,2,4,16,0,0\n"


class ModelFigures(unittest.TestCase):
    def test_settled(self):
        figures = loop.model_settling(mm.model_figures(SETTLE), 71)
        self.assertEqual(figures, {"lock": 0.68, "phase": 18.7634})

    def test_not_settled_has_no_lock(self):
        text = SETTLE.replace("settled = 1", "settled = 0").replace("lock_time_us = 0.68\n", "")
        self.assertEqual(loop.model_settling(mm.model_figures(text), 71), {"lock": None, "phase": 18.7634})

    def test_missing_or_garbled(self):
        for text in (SETTLE.replace("lock_time_us = 0.68\n", ""), SETTLE.replace("phase_err_ps", "phase_rms_ps"),
                     SETTLE.replace("cycles = 71\n", ""), SETTLE.replace("settled = 1", "settled = 2"),
                     SETTLE.replace("settled = 1\n", "")):
            with self.assertRaises(ValueError, msg=text):
                loop.model_settling(mm.model_figures(text), 71)

    def test_length_must_match(self):
        with self.assertRaises(ValueError):
            loop.model_settling(mm.model_figures(SETTLE), 70)


class Trace(unittest.TestCase):
    def test_phase_column(self):
        path = temporary("trace.csv", TRACE_HEADER + trace_row(9, 3e-10) + trace_row(10, -2.5e-11))
        self.assertEqual(loop.trace_phase(path), [3e-10, -2.5e-11])

    def test_missing_short_or_garbled(self):
        rows = trace_row(9, 3e-10)
        for text in ("", TRACE_HEADER, TRACE_HEADER.replace("phase_error_s", "phase_s") + rows,
                     TRACE_HEADER + rows.rsplit(",", 1)[0] + "\n", TRACE_HEADER + rows.replace("3e-10", "x"),
                     TRACE_HEADER + rows.replace("3e-10", "nan")):
            with self.assertRaises(ValueError, msg=text):
                loop.trace_phase(temporary("trace.csv", text))
        with self.assertRaises(ValueError):
            loop.trace_phase("/nonexistent/trace.csv")


class Start(unittest.TestCase):
    def test_side_of_the_first_error(self):
        self.assertEqual(loop.start_phase(2.93e-10, 300e-12), 300e-12)
        self.assertEqual(loop.start_phase(-3.07e-10, 300e-12), -300e-12)

    def test_no_first_error(self):
        for first in (0.0, float("nan"), float("inf")):
            with self.assertRaises(ValueError, msg=first):
                loop.start_phase(first, 300e-12)

    def test_offset_taken_off(self):
        ps = loop.model_phase([300e-12, 1e-12, -2e-12], -0.31e-12)
        for value, expected in zip(ps, [300.31, 1.31, -1.69]):
            self.assertAlmostEqual(value, expected, places=9)


class PhaseFile(unittest.TestCase):
    def test_round_trip(self):
        path = Path(tempfile.mkdtemp(), loop.PHASE_CSV)
        loop.write_phase(path, [300.31, -20.5, 4.0], [-299.8, 18.25, -3.5])
        cycle, model_ps, spice_ps = loop.read_phase(path)
        self.assertEqual(list(cycle), [0, 1, 2])
        self.assertEqual(list(model_ps), [300.31, -20.5, 4.0])
        self.assertEqual(list(spice_ps), [-299.8, 18.25, -3.5])

    def test_unequal_runs(self):
        with self.assertRaises(ValueError):
            loop.write_phase(Path(tempfile.mkdtemp(), loop.PHASE_CSV), [1.0, 2.0], [1.0])

    def test_missing_short_or_garbled(self):
        header = ",".join(loop.PHASE_COLUMNS) + "\n"
        for text in ("", header, "cycle,model,transistor\n0,1,2\n", header + "0,1,2\n1,3\n",
                     header + "0,1,2\n1,x,3\n", header + "0,1,2\n1,inf,3\n", header + "0,1,2,4\n"):
            with self.assertRaises(ValueError, msg=text):
                loop.read_phase(temporary(loop.PHASE_CSV, text))
        with self.assertRaises(ValueError):
            loop.read_phase("/nonexistent/agree_phase.csv")


class Plot(unittest.TestCase):
    def test_small_picture(self):
        folder = Path(tempfile.mkdtemp(), "tt")
        folder.mkdir()
        loop.write_phase(folder / loop.PHASE_CSV, [300 * 0.8 ** k for k in range(40)],
                          [-300 * 0.85 ** k for k in range(40)])
        out = folder / "agree_tt.png"
        with contextlib.redirect_stdout(io.StringIO()):
            self.assertEqual(plot_agree.main([str(folder), str(out)]), 0)
        self.assertLess(out.stat().st_size, 100_000)

    def test_short_column_fails(self):
        folder = Path(tempfile.mkdtemp(), "tt")
        folder.mkdir()
        (folder / loop.PHASE_CSV).write_text(",".join(loop.PHASE_COLUMNS) + "\n0,300,-300\n1,200\n")
        out = folder / "agree_tt.png"
        with contextlib.redirect_stderr(io.StringIO()) as message:
            self.assertEqual(plot_agree.main([str(folder), str(out)]), 1)
        self.assertIn("line 3", message.getvalue())
        self.assertFalse(out.exists())


if __name__ == "__main__":
    unittest.main()

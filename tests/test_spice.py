import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'bench'))
import spice  # noqa: E402

LOG = """Circuit: * loop bench: run_b at tt

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 9443
Netlist loading time= 1.25

Netlist parsing time= 0.5
"""


class Crossings(unittest.TestCase):
    def test_rising_edges_only(self):
        t = np.linspace(0, 10e-9, 10001)
        v = np.sin(2 * np.pi * 1e9 * t - 0.5)
        r = spice.crossings(t, v, 0.0)
        expected = (0.5 / (2 * math.pi) + np.arange(10)) * 1e-9
        expected = expected[expected < 10e-9]
        self.assertEqual(len(r), len(expected))
        self.assertLess(np.max(np.abs(r - expected)), 1e-13)

    def test_interpolated_between_samples(self):
        t = np.array([0.0, 1e-9, 2e-9, 3e-9])
        v = np.array([0.0, 0.6, 1.8, 0.0])
        self.assertAlmostEqual(spice.crossings(t, v, 0.9)[0], 1.25e-9, delta=1e-18)
        self.assertEqual(len(spice.crossings(t, np.array([1.8, 1.2, 0.0, 0.0]), 0.9)), 0)

    def test_level_matters(self):
        t = np.linspace(0, 4e-9, 4001)
        v = 1.8 * (t > 1e-9) * np.minimum((t - 1e-9) / 1e-9, 1.0)
        self.assertAlmostEqual(spice.crossings(t, v, 0.9)[0], 1.5e-9, delta=1e-12)
        self.assertAlmostEqual(spice.crossings(t, v, 0.45)[0], 1.25e-9, delta=1e-12)

    def test_garbled_waveform_fails(self):
        for t, v in (([0.0], [1.0]), ([0.0, 1.0, 2.0], [0.0, 1.0])):
            with self.assertRaises(ValueError):
                spice.crossings(t, v, 0.5)


class Logs(unittest.TestCase):
    def test_clean_log(self):
        self.assertEqual(spice.log_errors(LOG), [])
        self.assertEqual(spice.log_errors(LOG + "run simulation interrupted\n"), [])

    def test_error_lines_refused(self):
        for line in ("Error: no such vector v(xcore.fdiv)", "  fatal: out of memory", "ERROR: singular matrix",
                     "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22: trouble with node",
                     "ngspice.c: 2 simulation(s) aborted", "Warning: no such vector i(vdd)"):
            self.assertEqual(spice.log_errors(LOG + line + "\n"), [line], msg=line)

    def test_load_seconds(self):
        self.assertAlmostEqual(spice.load_seconds(LOG), 1.75)
        for text in ("", LOG.replace("Netlist parsing time= 0.5", ""), LOG.replace("= 1.25", "= x")):
            with self.assertRaises(ValueError, msg=text):
                spice.load_seconds(text)

    def test_every_control_block_prints_its_load(self):
        text = spice.deck_text("t", ["a.spice"], ".options reltol=1e-3\n", "r1 a 0 1\n.control\nrun\n.endc\n")
        self.assertEqual(text.split("\n")[:3], ["* t", '.include "a.spice"', ".options reltol=1e-3"])
        self.assertIn("run\nrusage netloadtime netparsetime\n.endc", text)
        self.assertTrue(text.endswith(".end\n"))


class KitCells(unittest.TestCase):
    LIBRARY = (".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB nfet w=0.65 l=0.15\n.ends\n"
               ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX0 X A VGND VNB nfet w=0.65 l=0.15\n.ends\n")

    def setUp(self):
        root = tempfile.mkdtemp()
        library = Path(root, spice.KIT_LIBRARY)
        library.parent.mkdir(parents=True)
        library.write_text(self.LIBRARY)
        self.old = os.environ.get('PDK_ROOT')
        os.environ['PDK_ROOT'] = root

    def tearDown(self):
        if self.old is None:
            del os.environ['PDK_ROOT']
        else:
            os.environ['PDK_ROOT'] = self.old

    def test_copies_what_the_netlist_lacks(self):
        text = spice.kit_cells(["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_2"], ".SUBCKT sky130_fd_sc_hd__buf_2 A X\n.ends\n")
        self.assertIn(".subckt sky130_fd_sc_hd__inv_1 ", text)
        self.assertNotIn("buf_2", text)
        self.assertEqual(spice.kit_cells(["sky130_fd_sc_hd__inv_1"], ".subckt sky130_fd_sc_hd__inv_1 a y\n"), "")

    def test_missing_cell_or_library_fails(self):
        with self.assertRaises(ValueError):
            spice.kit_cells(["sky130_fd_sc_hd__nokit_1"], "")
        os.environ['PDK_ROOT'] = tempfile.mkdtemp()
        with self.assertRaises(ValueError):
            spice.kit_cells(["sky130_fd_sc_hd__inv_1"], "")


if __name__ == '__main__':
    unittest.main()

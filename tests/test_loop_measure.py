import math
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'bench'))
os.environ.setdefault('PDK_ROOT', '/nonexistent')
import loop  # noqa: E402

F_REF = 50e6
T0, T1 = 0.0, 10 / F_REF          # ten reference cycles, as run B


def tone(carrier, sidebands=(), step=5e-12):
    t = np.arange(0.0, T1 + step, step)
    v = np.sin(2 * np.pi * carrier * t)
    for freq, dbc in sidebands:
        v = v + 10 ** (dbc / 20) * np.sin(2 * np.pi * freq * t + 0.3)
    return t, v


class Spur(unittest.TestCase):
    def test_known_sidebands(self):
        t, v = tone(800e6, [(750e6, -40.0), (850e6, -46.0)])
        self.assertAlmostEqual(loop.spur_dbc(t, v, T0, T1, 800e6, F_REF), -40.0, delta=1.0)

    def test_larger_sideband_either_side(self):
        t, v = tone(800e6, [(750e6, -52.0), (850e6, -38.0)])
        self.assertAlmostEqual(loop.spur_dbc(t, v, T0, T1, 800e6, F_REF), -38.0, delta=1.0)
        t, v = tone(800e6, [(750e6, -38.0), (850e6, -52.0)])
        self.assertAlmostEqual(loop.spur_dbc(t, v, T0, T1, 800e6, F_REF), -38.0, delta=1.0)

    def test_pure_tone_off_bin(self):
        # 801 MHz over 200 ns lies 0.2 bin off; a rectangular window leaks -33 dBc here
        t, v = tone(801e6)
        self.assertLess(loop.spur_dbc(t, v, T0, T1, 800e6, F_REF), -60.0)

    def test_short_window_fails(self):
        t, v = tone(800e6)
        with self.assertRaises(ValueError):
            loop.spur_dbc(t, v, T0, 2 / F_REF, 800e6, F_REF)


class Crossings(unittest.TestCase):
    def test_rising_edges_only(self):
        t = np.linspace(0, 10e-9, 10001)
        v = np.sin(2 * np.pi * 1e9 * t - 0.5)
        r = loop.crossings(t, v, 0.0)
        expected = (0.5 / (2 * math.pi) + np.arange(10)) * 1e-9
        expected = expected[expected < 10e-9]
        self.assertEqual(len(r), len(expected))
        self.assertLess(np.max(np.abs(r - expected)), 1e-13)


if __name__ == '__main__':
    unittest.main()

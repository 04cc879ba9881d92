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



class Johnson(unittest.TestCase):
    def test_from_reset(self):
        # 00000000 -> j0 = 1 -> j1 = 1: j1 is left by the first edge and set by the second
        self.assertEqual(loop.pause_bit([False] * 8), (1, True))

    def test_known_states(self):
        full = [True] * 8
        self.assertEqual(loop.pause_bit(full), (1, False))
        # j0..j7 = 1 1 1 0 0 0 0 0: the first edge sets j3, the second j4
        self.assertEqual(loop.pause_bit([True, True, True] + [False] * 5), (4, True))

    def test_every_state_has_a_bit(self):
        def step(bits):
            return [not bits[7]] + bits[:7]
        for state in range(256):
            levels = [bool((state >> k) & 1) for k in range(8)]
            bit, level = loop.pause_bit(levels)
            first, second = step(levels), step(step(levels))
            self.assertEqual(first[bit], levels[bit], msg=state)
            self.assertEqual(second[bit], level, msg=state)
            self.assertNotEqual(second[bit], first[bit], msg=state)

    def test_wrong_count_fails(self):
        with self.assertRaises(ValueError):
            loop.pause_bit([False] * 7)

    def test_levels_from_the_start_state(self):
        start = ".ic v(xcore.j0)=1.79999\n.ic v(xcore.j1)=3.2e-07\n.ic v(xcore.fdiv)=0.9"
        self.assertEqual(loop.start_levels(start, ["xcore.j1", "xcore.j0"], 1.8), [False, True])
        with self.assertRaises(ValueError):
            loop.start_levels(start, ["xcore.j2"], 1.8)
        with self.assertRaises(ValueError):
            loop.start_levels(start, ["xcore.fdiv"], 1.8)

    def test_weak_level_read_through_its_inverter(self):
        start = (".ic v(xcore.j4)=1.49688\n.ic v(xcore.xdiv.jn4)=1.03e-05\n"
                 ".ic v(xcore.j5)=0.3\n.ic v(xcore.xdiv.jn5)=1.8\n"
                 ".ic v(xcore.j6)=0.9\n.ic v(xcore.xdiv.jn6)=0.9\n.ic v(xcore.j7)=0.9")
        self.assertEqual(loop.start_levels(start, ["xcore.j4", "xcore.j5"], 1.8,
                                           ["xcore.xdiv.jn4", "xcore.xdiv.jn5"]), [True, False])
        with self.assertRaises(ValueError):
            loop.start_levels(start, ["xcore.j4"], 1.8)
        with self.assertRaises(ValueError):
            loop.start_levels(start, ["xcore.j6"], 1.8, ["xcore.xdiv.jn6"])
        with self.assertRaises(ValueError):
            loop.start_levels(start, ["xcore.j7"], 1.8, ["xcore.xdiv.jn7"])


class FirstReference(unittest.TestCase):
    DRIVE = 0.1e-9

    def test_a_cycle_earlier_where_fdiv_has_an_edge(self):
        # run B at tt: fdiv at 11.95 and 31.95 ns, the reference on the first
        delay = loop.first_reference([11.95e-9, 31.95e-9], True, self.DRIVE, 0.0)
        self.assertAlmostEqual(delay, 11.85e-9, delta=1e-15)

    def test_not_before_fdiv_s_first_edge(self):
        # run B at slow: fdiv's first edge at 33.3 ns; 13.3 ns would meet no fdiv edge
        delay = loop.first_reference([33.32e-9, 53.32e-9], False, self.DRIVE, 0.0)
        self.assertAlmostEqual(delay, 33.22e-9, delta=1e-15)

    def test_step_on_the_side_of_the_power_up_bit(self):
        fdiv = [0.28e-9, 20.24e-9]
        self.assertAlmostEqual(loop.first_reference(fdiv, False, self.DRIVE, 300e-12), 19.84e-9, delta=1e-15)
        self.assertAlmostEqual(loop.first_reference(fdiv, True, self.DRIVE, 300e-12), 20.44e-9, delta=1e-15)


if __name__ == '__main__':
    unittest.main()

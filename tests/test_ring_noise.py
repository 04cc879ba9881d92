import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'bench'))
import ring_noise as rn  # noqa: E402

F0 = 800e6
T0 = 1 / F0
W0 = 2 * math.pi * F0


def edge_train(count, shifts=(), kicks=(), first_share=0.9):
    """ckp crossings every half period; each kick delays every crossing after it by its shift,
    the first crossing after it by only first_share of it (the amplitude settling)."""
    t = 1e-9 + np.arange(count) * T0 / 2
    moved = t.copy()
    for at, shift in zip(kicks, shifts):
        after = np.nonzero(t > at)[0]
        moved[after] += shift
        moved[after[0]] -= (1 - first_share) * shift
    return t, moved


class PhaseShifts(unittest.TestCase):
    kicks = 1e-9 + np.array([3.3, 6.1, 8.7]) * T0
    shifts = np.array([1.0e-12, -2.0e-12, 0.5e-12])

    def test_known_steps(self):
        free, kicked = edge_train(30, self.shifts, self.kicks)
        got = rn.phase_shifts(free, kicked, self.kicks, T0)
        np.testing.assert_allclose(got, -2 * math.pi * self.shifts / T0, rtol=1e-9)

    def test_delay_is_a_negative_phase(self):
        free, kicked = edge_train(30, [3e-12], self.kicks[:1])
        self.assertLess(rn.phase_shifts(free, kicked, self.kicks[:1], T0)[0], 0)

    def test_scale_is_exact(self):
        free, kicked = edge_train(30, self.shifts, self.kicks)
        got = rn.phase_shifts(free, kicked, self.kicks, T0)
        self.assertAlmostEqual(got[1] / got[0], -2.0, places=9)
        self.assertAlmostEqual(got[0], -2 * math.pi * 1e-12 / T0, delta=1e-9 * abs(got[0]))

    def test_unpaired_runs_fail(self):
        free, kicked = edge_train(30)
        with self.assertRaises(ValueError):
            rn.phase_shifts(free, kicked + 0.3 * T0, self.kicks, T0)

    def test_no_settled_crossing_fails(self):
        free, kicked = edge_train(30)
        close = np.array([3.3, 4.0]) * T0 + 1e-9
        with self.assertRaises(ValueError):
            rn.phase_shifts(free, kicked, close, T0)

    def test_too_few_crossings_fail(self):
        with self.assertRaises(ValueError):
            rn.phase_shifts([1e-9, 2e-9], [1e-9, 2e-9], self.kicks, T0)


class KickPlan(unittest.TestCase):
    def test_spread_and_spacing(self):
        rises = 1e-9 + np.arange(200) * T0
        offsets = {n: k / 6 for k, n in enumerate(rn.NODES)}
        plan = rn.plan_kicks(rises, offsets, T0)
        times = np.array([at for at, _ in plan])
        self.assertEqual(len(plan), 30)
        self.assertTrue(np.all(np.diff(times) >= rn.KICK_GAP * T0 - 1e-15))
        for node in rn.NODES:
            at = np.array([a for a, n in plan if n == node])
            phase = np.sort(np.mod(rn.kick_phases(rises, at, T0) - offsets[node], 1.0))
            j = rn.NODES.index(node)
            np.testing.assert_allclose(phase, (j + 6 * np.arange(5) + 0.5) / 30, atol=1e-9)

    def test_short_run_fails(self):
        with self.assertRaises(rn.NoiseError):
            rn.plan_kicks(1e-9 + np.arange(40) * T0, {n: 0.0 for n in rn.NODES}, T0)


class Cycle(unittest.TestCase):
    def test_periodic_mean(self):
        x = (np.arange(36) + 0.5) / 36
        self.assertAlmostEqual(rn.periodic_mean(x, np.sin(2 * np.pi * x)), 0.0, places=9)
        self.assertAlmostEqual(rn.periodic_mean(x, 1 + 0 * x), 1.0, places=9)
        self.assertAlmostEqual(rn.periodic_mean(x, np.sin(2 * np.pi * x) ** 2), 0.5, delta=0.01)

    def test_periodic_mean_needs_phases(self):
        with self.assertRaises(ValueError):
            rn.periodic_mean([0.1, 0.2], [1.0, 2.0])

    def test_crossings_each_way(self):
        t = np.linspace(0, 4e-9, 40001)
        v = np.sin(2 * np.pi * 1e9 * t)
        np.testing.assert_allclose(rn.crossings(t, v, 0.0)[:3], [1e-9, 2e-9, 3e-9], atol=1e-15)
        np.testing.assert_allclose(rn.crossings(t, v, 0.0, rising=False)[:3], [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-15)


class Combination(unittest.TestCase):
    q = 50e-15
    points = 360
    x = (np.arange(360) + 0.5) / 360

    def sine(self, amplitude, dc):
        return (amplitude * np.sin(2 * np.pi * self.x) + dc) / self.q

    def test_sine_isf_white(self):
        density = 4e-23
        h = np.array([self.sine(0.8, 0.2)] * 6)
        s_white, a_flicker = rn.combine(h, np.full_like(h, density), [])
        expected = 6 * (0.8 ** 2 / 2 + 0.2 ** 2) * density / (2 * self.q ** 2 * W0 ** 2)
        self.assertAlmostEqual(rn.white_c(s_white, F0) / expected, 1.0, places=6)
        self.assertEqual(a_flicker, 0.0)

    def test_flicker_corner_hajimiri_lee(self):
        density, device_corner = 4e-23, 2e6
        h = np.array([self.sine(0.8, 0.2)])
        beta = math.sqrt(density * device_corner) * np.ones(self.points)
        s_white, a_flicker = rn.combine(h, np.full_like(h, density), [(0, beta)])
        self.assertAlmostEqual(a_flicker / s_white / (device_corner * 0.2 ** 2 / 0.36), 1.0, places=6)

    def test_gated_flicker_follows_the_sign(self):
        h = np.array([self.sine(1.0, 0.0)])
        up = np.where(self.x < 0.5, 1e-12, 0.0)
        _, pull_up = rn.combine(h, np.zeros_like(h), [(0, up)])
        _, right = rn.combine(h, np.zeros_like(h), [(0, up - up[::-1])])
        _, swapped = rn.combine(h, np.zeros_like(h), [(0, up + up[::-1])])
        self.assertAlmostEqual(pull_up / (1e-12 / math.pi / self.q) ** 2, 1.0, places=4)
        self.assertAlmostEqual(right / pull_up, 4.0, places=6)
        self.assertLess(swapped, 1e-6 * pull_up)

    def test_garbled_inputs_fail(self):
        h = np.array([self.sine(0.8, 0.2)])
        with self.assertRaises(ValueError):
            rn.combine(h, np.ones((2, self.points)), [])
        with self.assertRaises(ValueError):
            rn.combine(h, -np.ones_like(h), [])
        with self.assertRaises(ValueError):
            rn.combine(h, np.full_like(h, np.nan), [])
        with self.assertRaises(ValueError):
            rn.combine(h, np.ones_like(h), [(0, np.ones(5))])


class PhaseNoise(unittest.TestCase):
    c = 1e-18

    def test_white_phase_noise(self):
        s_white = 2 * W0 ** 2 * self.c
        self.assertAlmostEqual(rn.phase_noise_dbc(s_white, 0.0, 1e6), 10 * math.log10(F0 ** 2 * self.c / 1e12), places=9)
        self.assertAlmostEqual(rn.phase_noise_dbc(s_white, 0.0, 1e6), -121.938, places=2)

    def test_flicker_at_its_corner_adds_3_db(self):
        s_white = 2 * W0 ** 2 * self.c
        white = rn.phase_noise_dbc(s_white, 0.0, 1e6)
        self.assertAlmostEqual(rn.phase_noise_dbc(s_white, s_white * 1e6, 1e6) - white, 10 * math.log10(2), places=9)

    def test_integrated_jitter(self):
        s_white = 2 * W0 ** 2 * self.c
        expected = math.sqrt(self.c * (1 / 2.1e6 - 1 / 25e6) / (2 * math.pi ** 2))
        self.assertAlmostEqual(rn.jitter_between(s_white, 0.0, F0, 2.1e6, 25e6) / expected, 1.0, places=9)

    def test_accumulation_over_spread_steps(self):
        steps = np.random.default_rng(7).normal(0.0, 1e-12, 40001)
        periods = T0 + 0.93 * steps[1:] + 0.07 * steps[:-1]
        self.assertAlmostEqual(rn.accumulation(periods) / 1e-24, 1.0, delta=0.05)
        self.assertAlmostEqual(np.var(periods) / 1e-24, 0.87, delta=0.03)
        with self.assertRaises(ValueError):
            rn.accumulation(periods[:20])

    def test_edge_jitter(self):
        self.assertAlmostEqual(rn.edge_jitter(1e-23, 1e-4, 1e-14, 1.8) / 2.6833e-13, 1.0, places=4)
        with self.assertRaises(ValueError):
            rn.edge_jitter(1e-23, 0.0, 1e-14, 1.8)


RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise.m.xa.mn\tvoltage-density
\t2\tonoise.m.xa.mn.1overf\tvoltage-density
\t3\tonoise.m.xa.mn.id\tvoltage-density
\t4\tonoise_spectrum\tvoltage-density
Values:
 0\t1.000000000000000e+06
\t5.000000000000000e-12
\t3.000000000000000e-12
\t4.000000000000000e-12
\t5.000000000000000e-12
"""


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def test_raw_and_devices(self):
        path = self.folder / "a.raw"
        path.write_text(RAW)
        noise = rn.device_noise(rn.read_raw(path), 1e6)
        white, flicker = noise["m.xa.mn"]
        self.assertAlmostEqual(white / 16e-24, 1.0, places=9)
        self.assertAlmostEqual(flicker / 9e-24, 1.0, places=9)

    def test_garbled_raw_fails(self):
        path = self.folder / "b.raw"
        path.write_text(RAW.replace("No. Points: 1", "No. Points: 2"))
        with self.assertRaises(rn.NoiseError):
            rn.read_raw(path)
        path.write_text(RAW.split("Values:")[0])
        with self.assertRaises(rn.NoiseError):
            rn.read_raw(path)

    def test_devices_must_add_up(self):
        path = self.folder / "c.raw"
        path.write_text(RAW.replace("\t5.000000000000000e-12\n\t3.0", "\t9.000000000000000e-12\n\t3.0"))
        with self.assertRaises(rn.NoiseError):
            rn.device_noise(rn.read_raw(path), 1e6)

    def test_header_without_temperature_fails(self):
        header = self.folder / "header.spice"
        header.write_text(".param vdd=1.8\n")
        with self.assertRaises(rn.NoiseError):
            rn.corner(header)
        header.write_text(".temp 27\n.param vdd=1.71\n")
        self.assertEqual(rn.corner(header), (1.71, 27.0))

    def test_missing_netlist_fails(self):
        header = self.folder / "header.spice"
        header.write_text(".temp 27\n.param vdd=1.8\n")
        with self.assertRaises(rn.NoiseError):
            rn.measure_noise(self.folder, str(header), str(self.folder / "none.spice"), 4, 0.1)


if __name__ == '__main__':
    unittest.main()

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import model as mb  # noqa: E402
import model_measure as mm  # noqa: E402


def history_run(table, tau=9e-9, lsb=3480.0, period=20e-9, start=100e-9, codes=None):
    """V_diff of a DAC whose changes move table[(c2, c1, c0)] fine LSB-cycles through one pole."""
    codes = codes or [0] * 4 + mb.de_bruijn_codes() * 2 + [0] * 4
    t = np.arange(0, start + (len(codes) + 2) * period, 0.1e-9)
    v = np.zeros_like(t)
    for k, code in enumerate(codes):
        edge = start + k * period
        after = t > edge
        hold = np.clip(t - edge, 0, period)
        v += lsb * code * hold
        if k >= 2 and code != codes[k - 1]:
            v[after] += table[(codes[k - 2], codes[k - 1], code)] * lsb * period * -np.expm1(-(t[after] - edge) / tau)
    return t, v, codes, start, period, lsb


class History(unittest.TestCase):
    def setUp(self):
        self.table = {key: 0.5 * (i + 1) * (-1) ** i for i, key in enumerate(mm.step_keys())}

    def test_keys_and_sequence(self):
        keys = mm.step_keys()
        self.assertEqual(len(keys), 18)
        self.assertEqual(keys[:3], [(-1, -1, 0), (-1, -1, 1), (-1, 0, -1)])
        codes = mb.de_bruijn_codes()
        seen = {(codes[k - 2], codes[k - 1], codes[k]) for k in range(2, len(codes)) if codes[k] != codes[k - 1]}
        self.assertEqual(seen, set(keys))
        self.assertEqual(mb.loop_codes(80, 1, 40), mb.loop_codes(80, 1, 40))
        self.assertTrue(set(mb.loop_codes(80, 1, 40)) <= {-1, 0, 1})

    def test_known_table(self):
        table, tau, rms = mm.history_steps(*history_run(self.table))
        self.assertAlmostEqual(tau, 9e-9, delta=0.3e-9)
        for key, value in zip(mm.step_keys(), table):
            self.assertAlmostEqual(value, self.table[key], delta=0.02)
        self.assertLess(rms, 0.01)

    def test_factor_two_and_swapped_keys(self):
        twice = {k: 2 * v for k, v in self.table.items()}
        one, two = mm.history_steps(*history_run(self.table))[0], mm.history_steps(*history_run(twice))[0]
        self.assertAlmostEqual(two[5] / one[5], 2.0, delta=0.02)
        swapped = dict(self.table)
        a, b = (0, 0, 1), (1, 0, 1)
        swapped[a], swapped[b] = self.table[b], self.table[a]
        found = mm.history_steps(*history_run(swapped))[0]
        keys = mm.step_keys()
        self.assertAlmostEqual(found[keys.index(a)], self.table[b], delta=0.02)

    def test_missing_short_or_garbled(self):
        t, v, codes, start, period, lsb = history_run(self.table)
        with self.assertRaises(ValueError):
            mm.history_steps(t, v, [0] * 6 + [1, -1] * 10, start, period, lsb)
        with self.assertRaises(ValueError):
            mm.history_steps(t[t < start + 10 * period], v[t < start + 10 * period], codes, start, period, lsb)
        with self.assertRaises(ValueError):
            mm.history_steps(t, np.where(t > 300e-9, np.nan, v), codes, start, period, lsb)
        with self.assertRaises(ValueError):
            mm.history_steps(t, v, codes[:-1] + [2], start, period, lsb)
        with self.assertRaises(ValueError):
            mm.history_steps(t, v, codes, start, period, 0.0)


class Optional(unittest.TestCase):
    def test_noise_left_out_only_when_asked(self):
        from test_model_bench import complete
        values = complete()
        for name in mm.NOISE_NAMES:
            del values[name]
        text = mm.params_text(values, without=mm.NOISE_NAMES)
        self.assertNotIn("ring_white_c_s", text)
        with self.assertRaises(ValueError):
            mm.params_text(values)
        with self.assertRaises(ValueError):
            mm.params_text(complete(), without=("rc_tau_s",))

    def test_optional_names_written_with_their_counts(self):
        from test_model_bench import complete
        values = complete() | {"dac_step_lsb": [0.1] * 18, "dac_step_tau_s": 9e-9, "ring_kistv_hz_per_a_4": [6e12] * 5}
        lines = dict(line.split(" = ", 1) for line in mm.params_text(values).splitlines() if not line.startswith("#"))
        self.assertEqual(len(lines["dac_step_lsb"].split()), 18)
        self.assertEqual(float(lines["dac_step_tau_s"]), 9e-9)
        for name, value in (("dac_step_lsb", [0.1] * 17), ("ring_kistv_hz_per_a_4", [6e12] * 4), ("dac_step_tau_s", [1e-9, 2e-9])):
            with self.assertRaises(ValueError):
                mm.params_text(complete() | {name: value})


if __name__ == "__main__":
    unittest.main()

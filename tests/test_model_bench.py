import contextlib
import io
import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'bench'))
import model  # noqa: E402
import model_measure as mm  # noqa: E402

VDD = 1.8


def square(freq, stop, start=0.0, step=None):
    """A ring's output: rising edges at start + k/freq, 50 % duty, 40 ps edges."""
    step = step or 1 / (freq * 200)
    t = np.arange(0.0, stop, step)
    phase = np.clip((t - start) * freq, 0, None) % 1.0
    v = np.where(t < start, 0.0, np.clip(phase / (40e-12 * freq), 0, 1) * (phase < 0.5)
                 + np.clip(1 - (phase - 0.5) / (40e-12 * freq), 0, 1) * (phase >= 0.5))
    return t, v * VDD


def temporary(text):
    folder = tempfile.mkdtemp()
    path = Path(folder, 'table.txt')
    path.write_text(text)
    return path


class Files(unittest.TestCase):
    def test_table_by_name(self):
        d = mm.load_table(temporary(' time v(a) i(b)\n0 1 2\n1e-9 3 4\n'))
        self.assertEqual(list(d['v(a)']), [1.0, 3.0])
        self.assertEqual(list(d['i(b)']), [2.0, 4.0])

    def test_table_missing_short_or_garbled(self):
        with self.assertRaises(ValueError):
            mm.load_table('/nonexistent/table.txt')
        for text in (' time v(a)\n0 1\n', ' time v(a)\n0 1\n1 2 3\n', ' time v(a)\n0 1\n1 x\n',
                     ' time v(a)\n0 1\n1 nan\n', ''):
            with self.assertRaises(ValueError, msg=text):
                mm.load_table(temporary(text))

    def test_header(self):
        text = '* slow\n.option seed=1\n.temp 125\n.param vdd=1.71\n'
        self.assertEqual(mm.header_temperature(text), 125.0)
        self.assertEqual(mm.header_vdd(text), 1.71)
        with self.assertRaises(ValueError):
            mm.header_temperature('* tt\n.param vdd=1.8\n')
        with self.assertRaises(ValueError):
            mm.header_temperature('.temp 27\n.temp 125\n')

    def test_logged_values(self):
        log = 'noise\nflip_1 = -3.02e-13\n flip_0 = 1.5E-12\n'
        self.assertEqual(mm.logged_values(log, ['flip_1', 'flip_0']), {'flip_1': -3.02e-13, 'flip_0': 1.5e-12})
        for text in ('flip_0 = 1\n', 'flip_1 = 1\nflip_1 = 2\n', 'flip_1 = nan\n', 'flip_1 = x\n'):
            with self.assertRaises(ValueError, msg=text):
                mm.logged_values(text, ['flip_1'])


class Ring(unittest.TestCase):
    def test_rising_edges_only(self):
        t = np.linspace(0, 10e-9, 100001)
        v = VDD / 2 * (1 + np.sin(2 * np.pi * 500e6 * t))
        edges = mm.rising_edges(t, v, VDD / 2)
        self.assertTrue(np.allclose(edges, np.arange(1, 5) * 2e-9, atol=1e-14))

    def test_frequency_after_settling(self):
        edges = np.concatenate([[1e-9, 1.9e-9, 2.85e-9], 3.85e-9 + np.arange(8) * 1.25e-9])
        f = mm.ring_frequency(edges, 0.5e-9, np.inf, 3, 4)
        self.assertAlmostEqual(f / 800e6, 1.0, places=9)
        with self.assertRaises(ValueError):
            mm.ring_frequency(edges, 0.5e-9, 8e-9, 3, 4)

    def test_frequency_of_a_waveform(self):
        t, v = square(700e6, 20e-9, start=1e-9)
        edges = mm.rising_edges(t, v, VDD / 2)
        self.assertAlmostEqual(mm.ring_frequency(edges, 0.5e-9, np.inf, 3, 4) / 700e6, 1.0, places=4)

    def test_steps(self):
        t = np.arange(0, 10e-9, 20e-12)
        mm.check_steps(t, 1e-9, 9e-9, 1e9)
        with self.assertRaises(ValueError):
            mm.check_steps(t, 1e-9, 9e-9, 1.1e9)

    def restart_case(self, late):
        period = 1.2e-9
        t = np.linspace(0, 20e-9, 20001)
        run = np.clip((t - 1e-9) / 50e-12, 0, 1) * VDD
        first = 1.8e-9
        edges = np.concatenate([[first], first - late * period + np.arange(1, 12) * period])
        return mm.restart(t, run, edges, VDD / 2)

    def test_restart(self):
        delay, phase = self.restart_case(0.1)
        self.assertAlmostEqual(delay, 1.8e-9 - 1.025e-9, delta=1e-13)
        self.assertAlmostEqual(phase, 0.1, places=6)
        self.assertAlmostEqual(self.restart_case(0.2)[1], 0.2, places=6)
        self.assertAlmostEqual(self.restart_case(0.0)[1], 0.0, places=6)

    def test_restart_early_edge_fails(self):
        with self.assertRaises(ValueError):
            self.restart_case(-0.2)

    def test_restart_needs_one_run_edge(self):
        t = np.linspace(0, 20e-9, 2001)
        run = VDD * ((t > 1e-9) & (t < 5e-9) | (t > 8e-9))
        with self.assertRaises(ValueError):
            mm.restart(t, run, np.arange(2e-9, 20e-9, 1e-9), VDD / 2)

    def test_band_for_800(self):
        vd = [-0.4, -0.2, 0.0, 0.2, 0.4]
        low = [600e6, 650e6, 700e6, 760e6, 820e6]
        high = [700e6, 760e6, 830e6, 900e6, 960e6]
        self.assertEqual(mm.band_for(800e6, vd, [low, high]), 1)
        self.assertEqual(mm.band_for(800e6, vd, [high, low]), 0)
        nearer = [650e6, 720e6, 790e6, 860e6, 930e6]
        self.assertEqual(mm.band_for(800e6, vd, [nearer, high]), 0)
        self.assertEqual(mm.band_for(800e6, vd, [high, nearer]), 1)
        with self.assertRaises(ValueError):
            mm.band_for(800e6, vd, [[f / 2 for f in low]])
        with self.assertRaises(ValueError):
            mm.band_for(800e6, [-0.4, -0.2, 0.1, 0.2, 0.4], [high])

    def test_vdiff_for(self):
        vd = [-0.4, -0.2, 0.0, 0.2, 0.4]
        f = [600e6, 700e6, 800e6, 900e6, 1000e6]
        self.assertAlmostEqual(mm.vdiff_for(850e6, vd, f), 0.1, places=9)
        self.assertAlmostEqual(mm.vdiff_for(650e6, vd, f), -0.3, places=9)
        with self.assertRaises(ValueError):
            mm.vdiff_for(1.1e9, vd, f)
        with self.assertRaises(ValueError):
            mm.vdiff_for(850e6, vd, [600e6, 700e6, 650e6, 900e6, 1000e6])


class RingHalves(unittest.TestCase):
    """The ring's two decks joined: every band in order, the band for 800 MHz among all eight."""

    @staticmethod
    def half(bands, scale):
        curves = [[scale * (1 + 0.15 * b) * f for f in (0.7e9, 0.85e9, 1.0e9, 1.12e9, 1.22e9)] for b in bands]
        return {"bands": list(bands), "curves": curves, "gains": [[1e12 * (b + 1)] * 5 for b in bands],
                "restarts": [(1e-9 / (b + 1), 0.01 * b) for b in bands], "vistv": [0.8 + 0.001 * b for b in bands]}

    def test_join_in_order(self):
        low, high = self.half(range(0, 4), 0.3), self.half(range(4, 8), 0.5)
        joined = model.Bench.ring_join(low, high)
        self.assertEqual(len(joined["curves"]), 8)
        self.assertEqual(joined["kistv"], [1e12 * (b + 1) for b in range(8)])
        self.assertEqual(joined["restarts"][5], (1e-9 / 6, 0.05))
        self.assertAlmostEqual(joined["vistv"][7], 0.807)
        # band 4's centre is 0.5 * 1.6 GHz = 800 MHz exactly; band 3's is 0.3 * 1.45 GHz
        self.assertEqual(joined["band"], 4)
        self.assertAlmostEqual(joined["vdiff800"], 0.0, places=9)

    def test_halves_swapped_or_missing_fail(self):
        low, high = self.half(range(0, 4), 0.3), self.half(range(4, 8), 0.5)
        with self.assertRaises(ValueError):
            model.Bench.ring_join(high, low)
        with self.assertRaises(ValueError):
            model.Bench.ring_join(low)

    def test_ring_stages_in_a_plan(self):
        import loop

        class Halves(model.Bench):
            def __init__(self):
                pass

            def ring_bands(self, bands):
                return RingHalves.half(bands, 0.3 if bands[0] == 0 else 0.5)

        class Quiet:
            def stop(self):
                pass
        plan = loop.Plan(Quiet())
        Halves().add_ring_stages(plan, "blocks_")
        self.assertEqual([(n, needs) for n, _, needs in plan.stages],
                         [("blocks_ring_low", ()), ("blocks_ring_high", ()),
                          ("blocks_ring", ("blocks_ring_low", "blocks_ring_high"))])
        self.assertEqual(plan.run()["blocks_ring"]["band"], 4)

    def test_halves_cover_every_band(self):
        self.assertEqual([b for half in model.RING_HALVES for b in half], list(range(8)))
        self.assertEqual(sorted(model.FIRST_HZ), [half[0] for half in model.RING_HALVES])


class Prop(unittest.TestCase):
    CODES = [3, 10, 17, 24, 31]

    def table(self, source_scale=1.0, sink_scale=1.02, boosts=(4.0, 16.0)):
        ip = 5e-9 * 10 ** (np.arange(32) / 31)
        x1 = {1: ip * source_scale, 0: -ip * sink_scale}
        boosted = {b: {1: ip[self.CODES] * r * source_scale, 0: -ip[self.CODES] * r * sink_scale}
                   for b, r in ((4, boosts[0]), (16, boosts[1]))}
        return x1, boosted, ip

    def test_known_currents(self):
        x1, boosted, ip = self.table()
        per_code, boost, mismatch = mm.prop_figures(x1, boosted, self.CODES)
        self.assertTrue(np.allclose(per_code, ip * 1.01, rtol=1e-12))
        self.assertTrue(np.allclose(boost, [1.0, 4.0, 16.0], rtol=1e-12))
        self.assertAlmostEqual(mismatch, -0.02 / 2.02, places=12)

    def test_source_stronger_is_positive(self):
        x1, boosted, _ = self.table(source_scale=1.05, sink_scale=1.0, boosts=(3.9, 15.8))
        _, boost, mismatch = mm.prop_figures(x1, boosted, self.CODES)
        self.assertAlmostEqual(mismatch, 0.05 / 2.05, places=12)
        self.assertAlmostEqual(boost[1], 3.9, places=9)
        self.assertAlmostEqual(boost[2], 15.8, places=9)

    def test_boost_read_at_its_own_codes(self):
        x1, boosted, _ = self.table()
        boosted[16][1] = boosted[16][1] * 2
        _, boost, _ = mm.prop_figures(x1, boosted, self.CODES)
        self.assertAlmostEqual(boost[2], 24.0, places=9)

    def test_wrong_sign_length_or_codes_fails(self):
        x1, boosted, _ = self.table()
        boosted[4][0] = -boosted[4][0]
        with self.assertRaises(ValueError):
            mm.prop_figures(x1, boosted, self.CODES)
        x1, boosted, _ = self.table()
        x1[1] = x1[1][:31]
        with self.assertRaises(ValueError):
            mm.prop_figures(x1, boosted, self.CODES)
        x1, boosted, _ = self.table()
        del boosted[16]
        with self.assertRaises(ValueError):
            mm.prop_figures(x1, boosted, self.CODES)
        x1, boosted, _ = self.table()
        with self.assertRaises(ValueError):
            mm.prop_figures(x1, boosted, [3, 10, 17, 24, 32])


class Integral(unittest.TestCase):
    def test_slope_inside_a_band(self):
        t = np.linspace(0, 1e-6, 1001)
        v = np.where(t < 0.5e-6, 0.8e6 * t, 0.4 + 0.2e6 * (t - 0.5e-6))
        self.assertAlmostEqual(mm.slope(t, v, 0, 1e-6, -0.1, 0.3) / 0.8e6, 1.0, places=9)
        self.assertAlmostEqual(mm.slope(t, v, 0.6e-6, 1e-6) / 0.2e6, 1.0, places=9)
        with self.assertRaises(ValueError):
            mm.slope(t, v, 0, 1e-6, 2.0, 3.0)

    def ramps(self, top, bottom):
        """Up from 0 at 0.8 V/us, bending over above `top`; then down, bending below -`bottom`."""
        t = np.linspace(0, 6e-6, 60001)
        v = np.zeros_like(t)
        for i in range(1, len(t)):
            up = t[i] < 2e-6
            x = v[i - 1]
            rate = 0.8e6 if up else -0.8e6
            beyond = x - top if up else -x - bottom
            if beyond > 0:
                rate *= math.exp(-beyond / 0.05)
            v[i] = x + rate * (t[i] - t[i - 1])
        return t, v, [(0.1e-6, 2e-6), (2.1e-6, 6e-6)]

    def test_compliance_either_end(self):
        t, v, segments = self.ramps(1.0, 0.7)
        self.assertAlmostEqual(mm.compliance(t, v, segments), 0.7, delta=0.02)
        t, v, segments = self.ramps(0.7, 1.0)
        self.assertAlmostEqual(mm.compliance(t, v, segments), 0.7, delta=0.02)

    def test_compliance_short_segment_fails(self):
        t, v, _ = self.ramps(1.0, 1.0)
        with self.assertRaises(ValueError):
            mm.compliance(t, v, [(0.1e-6, 0.12e-6)])

    def test_rc_lag(self):
        tau, rate = 16e-9, 0.7e6
        t = np.linspace(0, 1e-6, 100001)
        v_in = rate * t
        v_out = rate * (t - tau * (1 - np.exp(-t / tau)))
        self.assertAlmostEqual(mm.rc_lag(t, v_in, v_out, 0.2e-6, 1e-6) / tau, 1.0, places=6)
        self.assertAlmostEqual(mm.rc_lag(t, -v_in, -v_out, 0.2e-6, 1e-6, -0.6, -0.1) / tau, 1.0, places=6)

    def test_irst_residue(self):
        t = np.linspace(0, 10e-9, 100001)
        irst = np.clip((t - 5e-9) / 100e-12, 0, 1) * VDD
        cross = 5.05e-9
        vd = np.where(t < cross, 0.3, 0.3 * np.exp(-(t - cross) / 0.15e-9))
        self.assertAlmostEqual(mm.irst_residue(t, vd, irst, VDD / 2), 0.3 * math.exp(-1 / 0.15), delta=1e-7)
        with self.assertRaises(ValueError):
            mm.irst_residue(t, vd, np.zeros_like(t), VDD / 2)

    def changes(self, error, gradient=0.0, v0=0.0, lsb=3.2e3, offset=15.0, stop_early=False):
        """V_diff of an ideal DAC on bench model's code sequence, with error(V) fine LSB-cycles
        added at each change, V_diff starting at v0."""
        seq, tc, start = model.CHANGES, model.TC, 100e-9
        step = 50e-12
        t = np.arange(0, start + (len(seq) - (10 if stop_early else 0)) * tc + 1e-9, step)
        v = np.empty_like(t)
        x, code = v0, 0
        for i, now in enumerate(t):
            k = int((now - start) // tc) if now >= start else -1
            new = seq[k] if 0 <= k < len(seq) else code
            if new != code:
                x += (error + gradient * x) * lsb * tc
                code = new
            v[i] = x
            x += (offset + lsb * code) * step
        return t, v, start

    def test_change_errors_known(self):
        for error in (0.3, -0.5, 0.0):
            t, v, start = self.changes(error)
            found, lsb, rates = mm.change_errors(t, v, model.CHANGES, start, model.TC, model.CHANGE_HOLDS,
                                                 model.CHANGE_WINDOWS)
            self.assertAlmostEqual(lsb / 3.2e3, 1.0, places=3)
            self.assertAlmostEqual(rates[0], 15.0, delta=1.0)
            for name, e in found.items():
                self.assertAlmostEqual(e, error, delta=0.01, msg=name)

    def test_change_errors_follow_vdiff(self):
        t, v, start = self.changes(0.2, gradient=-2.0, v0=0.3)
        found, _, _ = mm.change_errors(t, v, model.CHANGES, start, model.TC, model.CHANGE_HOLDS, model.CHANGE_WINDOWS)
        for name, e in found.items():
            self.assertAlmostEqual(e, 0.2 - 2.0 * 0.3, delta=0.02, msg=name)

    def test_change_errors_behind_an_rc(self):
        """The integrators feed the RC filter (2 pF, 16 kOhm, 1 pF a side): each change of rate
        moves charge between them for some 10 ns, which must not read as an error."""
        seq, tc, start, step = model.CHANGES, model.TC, 100e-9, 20e-12
        lsb, c_int, c_rc, r = 3.2e3, 2e-12, 1e-12, 16e3
        for error in (0.0, 0.25):
            t = np.arange(0, start + len(seq) * tc + 1e-9, step)
            v = np.empty_like(t)
            v_int = v_rc = 0.0
            code = 0
            for i, now in enumerate(t):
                k = int((now - start) // tc) if now >= start else -1
                new = seq[k] if 0 <= k < len(seq) else code
                if new != code:
                    v_int += error * lsb * tc * (c_int + c_rc) / c_int
                    code = new
                v[i] = v_int
                flow = (v_int - v_rc) / r
                v_int += (code * lsb * (c_int + c_rc) - flow) / c_int * step
                v_rc += flow / c_rc * step
            found, found_lsb, _ = mm.change_errors(t, v, seq, start, tc, model.CHANGE_HOLDS, model.CHANGE_WINDOWS)
            self.assertAlmostEqual(found_lsb / lsb, 1.0, delta=0.01)
            for name, e in found.items():
                self.assertAlmostEqual(e, error, delta=0.01, msg=name)

    def test_change_errors_bad_input(self):
        t, v, start = self.changes(0.1, stop_early=True)
        with self.assertRaises(ValueError):
            mm.change_errors(t, v, model.CHANGES, start, model.TC, model.CHANGE_HOLDS, model.CHANGE_WINDOWS)
        t, v, start = self.changes(0.1)
        with self.assertRaises(ValueError):
            mm.change_errors(t, v, model.CHANGES, start, model.TC, model.CHANGE_HOLDS, {'odd': (8, 15)})
        with self.assertRaises(ValueError):
            mm.change_errors(t, v, model.CHANGES, start, model.TC, {0: 0, 1: 3, -1: 16}, model.CHANGE_WINDOWS)
        with self.assertRaises(ValueError):
            mm.change_errors(t, v, model.CHANGES, start, model.TC, {0: 0, 1: 6}, model.CHANGE_WINDOWS)

    def test_line(self):
        intercept, gradient, residual = mm.line([-0.4, 0.0, 0.4], [8.5, 0.1, -8.3])
        self.assertAlmostEqual(intercept, 0.1, places=9)
        self.assertAlmostEqual(gradient, -21.0, places=9)
        self.assertAlmostEqual(residual, 0.0, places=9)
        with self.assertRaises(ValueError):
            mm.line([0.1, 0.1], [1.0, 2.0])
        with self.assertRaises(ValueError):
            mm.line([0.1], [1.0])

    def test_code_bits(self):
        schedule = [(10e-9, 1), (30e-9, -1), (50e-9, -31), (70e-9, 0)]
        bits = model.code_bits(schedule, VDD)
        for when, code in [(5e-9, 0)] + [(s + 5e-9, c) for s, c in schedule]:
            word = sum(int(round(np.interp(when, *zip(*bits[k])) / VDD)) << k for k in range(6))
            self.assertEqual(word - 64 * (word >= 32), code, msg=when)


RING = """.subckt ring vdd vss vcp vcn istv run ib ck
XMIB ib ib vss vss sky130_fd_pr__nfet_01v8 w=32 l=2
XMT1 s1 ib vss vss sky130_fd_pr__nfet_01v8 w=32 l=2
XMT2 s2 ib vss vss sky130_fd_pr__nfet_01v8 w=32 l=2
XM1 d1 vcp s1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XM2 d2 vcn s2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XR1 s1 s2 vss sky130_fd_pr__res_xhigh_po_0p35 l=19
XMPD1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XMPD2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XMPO istv d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=40 l=1
XMN0 istv istv vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.3
XMNB vbp istv vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.3
C_p1 p1 vss 3f
XC0 p1 b0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends ring
"""


def code_steps(k, tau=13e-9, lsb=3480.0, r0=-5.0, period=20e-9, start=100e-9):
    """V_diff of a DAC whose every code change moves k*dcode fine LSB-cycles through a pole tau."""
    seq = [0] * 4 + [1] * 4 + [0, 1] * 4 + [1] * 4 + [-1] * 4 + [0, -1] * 4 + [-1] * 4
    t = np.arange(0, start + len(seq) * period + 5e-9, 0.05e-9)
    index = np.clip(((t - start) // period).astype(int), 0, len(seq) - 1)
    code = np.where(t < start, 0, np.asarray(seq)[index])
    v = 0.3 + np.concatenate([[0], np.cumsum((r0 + lsb * code[1:]) * np.diff(t))])
    for i in range(1, len(seq)):
        if seq[i] != seq[i - 1]:
            when = start + i * period
            after = t > when
            v[after] += k * lsb * period * (seq[i] - seq[i - 1]) * (1 - np.exp(-(t[after] - when) / tau))
    return t, v, seq, start, period


class CodeStep(unittest.TestCase):
    def test_known_steps(self):
        for k in (-2.4, 1.2, 0.0):
            found, tau, _ = mm.code_step(*code_steps(k))
            self.assertAlmostEqual(found, k, delta=0.01)
        self.assertEqual(mm.code_step(*code_steps(-2.4))[1], 13e-9)

    def test_factor_two_seen(self):
        self.assertAlmostEqual(mm.code_step(*code_steps(-4.8))[0] / mm.code_step(*code_steps(-2.4))[0], 2.0, delta=0.01)

    def test_short_or_changeless_fails(self):
        t, v, seq, start, period = code_steps(-2.4)
        with self.assertRaises(ValueError):
            mm.code_step(t[t < start + 10 * period], v[t < start + 10 * period], seq, start, period)
        with self.assertRaises(ValueError):
            mm.code_step(t, v, [1] * len(seq), start, period)

def pole_edges(f0, df, tau, step, stop):
    """Rising edges of a ring whose frequency moves from f0 by df at step through one pole."""
    t = np.arange(0.0, stop, 1e-13)
    u = np.clip(t - step, 0, None)
    phase = f0 * t + df * (u - tau * (1 - np.exp(-u / tau)))
    k = np.nonzero(np.diff(np.floor(phase)) > 0)[0]
    return t[k + 1]


class VtoIPole(unittest.TestCase):
    def test_known_pole_both_ways(self):
        for df in (16e6, -16e6):
            for tau in (1.5e-9, 3e-9, 6e-9):
                found, step, f0 = mm.pole_fit(pole_edges(800e6, df, tau, 20e-9, 50e-9), 20e-9, 50e-9)
                self.assertAlmostEqual(found / tau, 1, delta=0.03, msg=(df, tau))
                self.assertAlmostEqual(step / df, 1, delta=0.01)
                self.assertAlmostEqual(f0 / 800e6, 1, delta=1e-4)

    def test_too_few_edges(self):
        edges = pole_edges(800e6, 16e6, 3e-9, 20e-9, 50e-9)
        with self.assertRaises(ValueError):
            mm.pole_fit(edges[edges > 18e-9], 20e-9, 50e-9)
        with self.assertRaises(ValueError):
            mm.pole_fit(edges, 20e-9, 24e-9)

    def test_pole_off_the_grid(self):
        with self.assertRaises(ValueError):
            mm.pole_fit(pole_edges(800e6, 16e6, 60e-9, 20e-9, 50e-9), 20e-9, 50e-9)


class Delays(unittest.TestCase):
    def test_known_delay_both_directions(self):
        t = np.arange(0.0, 40e-9, 1e-12)
        cause = np.where(t < 10e-9, 0.0, VDD) * (t < 30e-9)
        response = np.where((t >= 10.3e-9) & (t < 30.5e-9), 5e-7, 1e-7)
        self.assertAlmostEqual(mm.step_delay(t, cause, VDD / 2, response, 9e-9, 11e-9, 2e-9), 0.3e-9, delta=2e-12)
        self.assertAlmostEqual(mm.step_delay(t, cause, VDD / 2, response, 29e-9, 31e-9, 2e-9), 0.5e-9, delta=2e-12)

    def test_no_step_or_no_cause(self):
        t = np.arange(0.0, 40e-9, 1e-12)
        cause = np.where(t < 10e-9, 0.0, VDD)
        with self.assertRaises(ValueError):
            mm.step_delay(t, cause, VDD / 2, np.full_like(t, 1e-7), 9e-9, 11e-9, 2e-9)
        with self.assertRaises(ValueError):
            mm.step_delay(t, cause, VDD / 2, np.where(t < 10.3e-9, 1e-7, 5e-7), 20e-9, 22e-9, 2e-9)


class InputStage(unittest.TestCase):
    def test_ring_control_inputs(self):
        text, ports = mm.input_stage(RING, 'ring', ['vcp', 'vcn'], 'ring_input')
        names = [line.split()[0] for line in text.splitlines()[1:-1]]
        self.assertEqual(names, ['XMIB', 'XMT1', 'XMT2', 'XM1', 'XM2', 'XR1', 'XMPD1', 'XMPD2', 'XMPO', 'XMN0'])
        self.assertEqual(ports, ['vdd', 'vss', 'vcp', 'vcn', 'istv', 'ib'])
        self.assertIn('XMPO istv d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1', text)
        self.assertTrue(text.startswith('.subckt ring_input vdd vss vcp vcn istv ib\n'))

    def test_walk_stops_at_ports(self):
        # the drain of the vcn side on istv itself: the walk must not go on through istv
        quiet = RING.replace('XM2 d2 vcn', 'XM2 istv vcn').replace('XMPD2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1\n', '')
        quiet = quiet.replace('.ends ring', 'XMNS vn istv vss vss sky130_fd_pr__nfet_01v8_lvt w=21.6 l=0.3\nXMNW p1 p3 vn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15\n.ends ring')
        text, ports = mm.input_stage(quiet, 'ring', ['vcp', 'vcn'], 'ring_input')
        names = [line.split()[0] for line in text.splitlines()[1:-1]]
        self.assertEqual(names, ['XMIB', 'XMT1', 'XMT2', 'XM1', 'XM2', 'XR1', 'XMPD1', 'XMPO', 'XMN0'])
        self.assertEqual(ports, ['vdd', 'vss', 'vcp', 'vcn', 'istv', 'ib'])

    def test_open_or_missing_fails(self):
        with self.assertRaises(ValueError):
            mm.input_stage(RING.replace('XMPD1 d1 d1', 'XMPD1 d1 dx'), 'ring', ['vcp', 'vcn'], 'ring_input')
        with self.assertRaises(ValueError):
            mm.input_stage(RING, 'oscillator', ['vcp', 'vcn'], 'ring_input')
        with self.assertRaises(ValueError):
            mm.input_stage(RING, 'ring', ['vcp', 'vctl'], 'ring_input')


def complete():
    values = {'corner': 'tt', 'temp_c': 27.0, 'vdd_v': 1.8, 'f_ref_hz': 50e6,
              'ring_vdiff_v': [-0.4, -0.2, 0.0, 0.2, 0.4], 'ring_kistv_hz_per_a': [6.8e12] * 8,
              'ring_restart_s': 0.8e-9, 'ring_restart_phase': 0.03, 'prop_ip_a': [5e-9] * 32,
              'prop_boost': [1.0, 4.0, 15.9], 'prop_mismatch': -0.016, 'dac_fine_vps': 3.4e3,
              'dac_full_vps': 2.76e4, 'dac_leak_vps': 0.0, 'dac_leak_slope_per_s': -21.0,
              'dac_change_lsb': [0.23, -0.5], 'dac_vdiff_max_v': 1.3, 'rc_tau_s': 16.7e-9,
              'irst_residue_v': -5.7e-6, 'dac_code_step_lsb': -2.4, 'bbpd_offset_s': -0.3e-12, 'bbpd_sigma_s': 5e-12,
              'ref_jitter_s': 1e-12, 'ring_white_c_s': 1e-17, 'ring_flicker_corner_hz': 1e6,
              'noise_source_ring_white_ps': 3.0}
    values |= {f'ring_f_hz_{b}': [300e6 + 100e6 * b + 50e6 * k for k in range(5)] for b in range(8)}
    return values


class Params(unittest.TestCase):
    def test_complete_file(self):
        text = mm.params_text(complete(), ['measured here'])
        lines = dict(line.split(' = ', 1) for line in text.splitlines() if not line.startswith('#'))
        self.assertEqual(lines['corner'], 'tt')
        self.assertEqual(len(lines['prop_ip_a'].split()), 32)
        self.assertEqual(float(lines['rc_tau_s']), 16.7e-9)
        self.assertEqual(lines['ring_f_hz_7'].split()[0], '1e+09')
        self.assertIn('noise_source_ring_white_ps', lines)
        self.assertTrue(text.startswith('# measured here\n'))

    def test_incomplete_or_garbled_file_fails(self):
        cases = []
        for name in ('rc_tau_s', 'ring_f_hz_3', 'bbpd_sigma_s', 'corner'):
            values = complete()
            del values[name]
            cases.append(values)
        for name, value in (('prop_ip_a', [5e-9] * 31), ('ring_f_hz_2', [1e9] * 4), ('rc_tau_s', float('nan')),
                            ('corner', 'slow hot'), ('ring_vdiff_v', [0.0, 0.1, 0.2, 0.3]), ('made_up', 1.0)):
            values = complete()
            values[name] = value
            cases.append(values)
        for values in cases:
            with self.assertRaises(ValueError):
                mm.params_text(values)

    def test_noise_names(self):
        found = {'ring_white_c_s': 1e-17, 'ring_flicker_corner_hz': 1e6, 'bbpd_sigma_s': 5e-12,
                 'ref_jitter_s': 1e-12, 'noise_source_detector_ps': 2.0}
        self.assertEqual(mm.check_noise(found), found)
        for broken in ({k: v for k, v in found.items() if k != 'ref_jitter_s'}, found | {'ring_jitter': 1.0},
                       found | {'bbpd_sigma_s': float('nan')}, found | {'bbpd_sigma_s': '5e-12'}, [1, 2]):
            with self.assertRaises(ValueError):
                mm.check_noise(broken)

    def test_model_figures(self):
        text = 'model: 4096 cycles\nbw_mhz = 2.13\nbw_probe_ps = 1.5e+00\nnote = none\njitter_ps = -0.5\n'
        self.assertEqual(mm.model_figures(text), [('bw_mhz', 2.13), ('bw_probe_ps', 1.5), ('jitter_ps', -0.5)])
        with self.assertRaises(ValueError):
            mm.model_figures('model: nothing\n')


class AtRun(unittest.TestCase):
    def test_own_run_and_the_rows_run(self):
        self.assertFalse(model.at_run("slow", "/runs/spec/model/slow"))
        self.assertTrue(model.at_run("slow", "/runs/spec/model/slow_temp_125"))
        self.assertTrue(model.at_run("tt", "/runs/spec/model/tt_temp_125.0"))
        self.assertFalse(model.at_run("sf_cold", "sf_cold"))

    def test_folder_of_another_corner_fails(self):
        for corner, folder in (("tt", "/runs/spec/model/slow_temp_125"), ("slow", "/runs/slow_"), ("tt", "/runs/ttx")):
            with self.assertRaises(ValueError, msg=folder):
                model.at_run(corner, folder)


class BandwidthPoints(unittest.TestCase):
    def results(self):
        return {model.point_label(start, n): [('band', n % 8), ('trim', 20 + n), ('bw_mhz', n / 8), ('bw_peak_db', 0.5)]
                for start, n in model.BW_POINTS}

    def test_every_point_once(self):
        labels = [model.point_label(start, n) for start, n in model.BW_POINTS]
        self.assertEqual(len(labels), 17)
        self.assertEqual(len(set(labels)), 17)
        self.assertEqual(model.point_label(10, 10), 'n10')
        self.assertEqual(model.point_label(16, 9), 'n16to9')
        self.assertEqual({n for _, n in model.BW_POINTS}, set(range(8, 17)))

    def test_each_point_printed_under_its_label_and_the_row(self):
        lines, missing = model.bw_lines(self.results())
        self.assertEqual(missing, [])
        self.assertIn('bw_n9_mhz = 1.125', lines)
        self.assertIn('bw_n16to8_trim = 28', lines)
        self.assertIn('bw_n16to15_peak_db = 0.5', lines)
        row = [line for line in lines if line.startswith('bw_mhz = ')]
        self.assertEqual(len(row), 17)
        self.assertEqual(row[0], 'bw_mhz = 2')
        self.assertEqual(row[-1], 'bw_mhz = 1')

    def test_a_point_without_figure_leaves_the_row_unprinted(self):
        results = self.results()
        results['n16to15'] = model.NoFigure('no LOCK at N = 15')
        lines, missing = model.bw_lines(results)
        self.assertEqual(len(missing), 1)
        self.assertIn('n16to15', missing[0])
        self.assertFalse([line for line in lines if line.startswith('bw_mhz = ')])
        self.assertIn('bw_n12_mhz = 1.5', lines)

    def test_model_cases_print_jitter_and_every_point(self):
        class Stub:
            def __init__(self, missing=None):
                self.calls, self.missing = [], missing

            def model(self, mode, options, label):
                self.calls.append((mode, tuple(options), label))
                if mode == 'jitter':
                    return [('jitter_ps', 10.5), ('band', 6)]
                n = int(options[1])
                if label == self.missing:
                    raise model.NoFigure('no LOCK')
                return [('band', n % 8), ('trim', 24), ('bw_mhz', n / 8)]

        for missing, rows in ((None, 17), ('bw_n16to15', 0)):
            stub, out, err = Stub(missing), io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
                model.model_cases(stub, {})
            text = out.getvalue()
            self.assertEqual(len(stub.calls), 18)
            self.assertIn(('bw', ('--n', '10', '--start-n', '16'), 'bw_n16to10'), stub.calls)
            self.assertIn(('jitter', (), 'jitter'), stub.calls)
            self.assertIn('jitter_ps = 10.5\n', text)
            self.assertIn('bw_n10_mhz = 1.25\n', text)
            self.assertEqual(text.count('\nbw_mhz = '), rows)
            self.assertEqual('n16to15' in err.getvalue(), missing is not None)

    def test_a_point_without_bw_or_absent_fails(self):
        results = self.results()
        results['n8'] = [('band', 3), ('trim', 26)]
        with self.assertRaises(ValueError):
            model.bw_lines(results)
        results = self.results()
        del results['n13']
        with self.assertRaises(KeyError):
            model.bw_lines(results)


if __name__ == '__main__':
    unittest.main()

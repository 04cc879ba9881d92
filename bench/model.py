#!/usr/bin/env python3
"""Bench model: the blocks measured at the header's corner and temperature, written as
model.params in $SIGNOFF_DIR, and the C++ loop model run on them (doc/model_bench.md).
The loop bench runs the same measurements (drive "run_a" for the detector) for its settling
comparison."""
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_measure as mm  # noqa: E402
import spice  # noqa: E402
from spice import env, fail  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build/model/vanramp_model"
F_REF = 50e6
KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkinv_4", "sky130_fd_sc_hd__inv_1",
             "sky130_fd_sc_hd__inv_2"]

# ring
VDIFF = (-0.4, -0.2, 0.0, 0.2, 0.4)
ZERO = VDIFF.index(0.0)
RUN_AT = 0.1e-9
SKIP, COUNT = 3, 3
ISTV_STEP = 2e-6
# the ring's decks: bands 0 to 3 and 4 to 7, each half's first point (-0.4 V) within these bounds
RING_HALVES = (range(0, 4), range(4, 8))
FIRST_HZ = {0: (100e6, 500e6),   # band 0 at -0.4 V: 131 MHz at sf_cold
            4: (180e6, 800e6)}   # band 4 at -0.4 V: 201 MHz at ss, -40 C; 654 MHz at ff, 1.71 V, 125 C (ring bench)
PROP_ISTV_LOAD = 0.17e-12
BOOST_CODES = (3, 10, 17, 24, 31)
# the V-to-I pole: V_diff at the ring's pins stepped up and back, 30 ns apart
POLE_STEP_V = 0.02
POLE_TIMES = (20e-9, 50e-9, 80e-9)

# the logic's outputs into the blocks: a 20 ns reference cycle from 5 ns, fdiv's level flipped
# every cycle so that e changes at every falling edge, the gear and a code bit stepped after
# rising edges as the logic steps them
DELAY_TRIM = 24
DELAY_RISES = (5e-9, 25e-9, 45e-9, 65e-9)
DELAY_STOP = 80e-9
DELAY_SETTLE = 4e-9

# integral path
CODE_EDGE = 0.1e-9
TC = 1 / F_REF
HOLD = 4
CHANGES = ([0] * HOLD + [1] * HOLD + [0, 1] * 4 + [1] * HOLD + [-1] * HOLD + [0, -1] * 4 + [-1] * HOLD
           + [0] * 2)
CHANGE_HOLDS = {0: 0, 1: 16, -1: 32}
CHANGE_WINDOWS = {"0_p1": (8, 20), "0_m1": (24, 36)}
CHANGE_FROM = 0.3
LEAK_VDIFF = (-0.4, 0.0, 0.4)
# the code history run: every three codes of -1..+1 twice, then the loop filter's codes
CODES_LEAD = 4
CODES_LOOP = 160
CODES_SEGMENT = 40
CODES_SEED = 1
LEAK_STOP = 24e-6

# detector
BBPD_BRACKETS = (8e-12, 64e-12, 1e-9)
BBPD_HALVINGS = 6
BBPD_STEP = 4.7e-12
BBPD_TIMES = (0.5e-9, 2e-9, 3.5e-9, 5e-9, 5.8e-9)
# run A's drive keeps the whole 50 MHz cycle: at slow the short one moved the flip by -1.8 ps
BBPD_TIMES_RUN_A = (0.5e-9, 10.5e-9, 20.5e-9, 30.5e-9, 31.3e-9)
# run A's divider: ring cycles either side of an edge, where its tanh has settled
BBPD_PHASE_SPAN = 0.16


def pwl(points):
    """A PWL source's points, four pairs a line."""
    pairs = [f"{t:.6g} {v:.6g}" for t, v in points]
    return "pwl(" + "\n+ ".join(" ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)) + ")"


def code_bits(schedule, vdd):
    """Six PWL sources' points for two's-complement codes, each (time, code) from its time on,
    code 0 before the first."""
    bits = []
    for k in range(6):
        level, points = 0, [(0, 0)]
        for when, code in schedule:
            new = ((code & 63) >> k) & 1
            if new != level:
                points += [(when, level * vdd), (when + CODE_EDGE, new * vdd)]
                level = new
        bits.append(points)
    return bits


def de_bruijn_codes():
    """-1, 0, +1 in a row that holds every run of three once: the de Bruijn sequence of order 3,
    with its first two codes again at the end."""
    sequence, a = [], [0] * 6

    def grow(t, p):
        if t > 3:
            if 3 % p == 0:
                sequence.extend(a[1:p + 1])
            return
        a[t] = a[t - p]
        grow(t + 1, p)
        for j in range(a[t - p] + 1, 3):
            a[t] = j
            grow(t + 1, t)

    grow(1, 1)
    return [c - 1 for c in sequence + sequence[:2]]


def loop_codes(cycles, seed, segment):
    """Codes as vr_lf makes them from an e that flips with odds 0.45 a cycle: x16 (+-1, the sign
    of e) and x4 (a quarter of a fine LSB a cycle, the residue carried) in turns of segment
    cycles."""
    rng = np.random.default_rng(seed)
    codes, e, residue = [], 0, 0.0
    for k in range(cycles):
        if rng.random() < 0.45:
            e ^= 1
        if (k // segment) % 2 == 0:
            codes.append(-1 if e else 1)
            residue = 0.0
        else:
            value = residue + (-0.25 if e else 0.25)
            codes.append(math.floor(value))
            residue = value - math.floor(value)
    return codes


class Bench:
    def __init__(self, folder=None):
        self.dir = Path(folder or env("SIGNOFF_DIR"))
        self.header = Path(env("SIGNOFF_HEADER"))
        self.netlist = Path(env("SIGNOFF_NETLIST"))
        self.corner = env("SIGNOFF_CORNER")
        text = self.header.read_text()
        try:
            self.temp = mm.header_temperature(text)
            self.vdd = mm.header_vdd(text)
        except ValueError as error:
            fail(f"{self.header}: {error}")
        for name, value in (("SIGNOFF_TEMP", self.temp), ("SIGNOFF_VDD", self.vdd)):
            if name in os.environ and abs(float(os.environ[name]) - value) > 1e-9:
                fail(f"${name} = {os.environ[name]}, but the header gives {value:g}")
        self.half = self.vdd / 2
        self.spice = spice.Runner(self.dir)
        netlist = self.netlist.read_text()
        try:
            cells = spice.kit_cells(KIT_CELLS, netlist)
            stage, self.ring_ports = mm.input_stage(netlist, "vr_ring", ["vcp", "vcn"], "vr_ring_input")
        except ValueError as error:
            fail(str(error))
        (self.dir / "kit_cells.spice").write_text("* kit cells used by the model bench's decks\n" + cells)
        (self.dir / "ring_input.spice").write_text("* vr_ring's control input stage, copied from the netlist: the DAC decks' load\n" + stage)

    def stop(self):
        self.spice.stop()

    def ngspice(self, name, body, options=""):
        includes = [self.header, self.netlist, self.dir / "kit_cells.spice", self.dir / "ring_input.spice",
                    ROOT / "bench/div_ckload.spice"]
        return self.spice.run(name, spice.deck_text(f"model bench: {name} at {self.corner}, {self.temp:g} C",
                                                    includes, options, body))

    def supplies(self):
        """vdd, and vr_bias feeding every block's ib, as in vr_core: the blocks that a deck
        leaves out end their ib in a diode."""
        return f"""vdd vdd 0 {self.vdd}
xbias vdd 0 0 ib_bbpd ib_prop ib_dac ib_ring vr_bias
"""

    @staticmethod
    def ib_loads(names):
        return "".join(f"xd{n} {n} {n} 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58\n"
                       for n in names)

    # ring: bands, istv's gain, restart
    def add_ring_stages(self, plan, prefix="", wrap=lambda label, work: work):
        """The ring's two decks as stages PREFIXring_low and PREFIXring_high of a plan, and
        PREFIXring, which joins them; wrap(label, work) may label a stage's errors."""
        plan.add(f"{prefix}ring_low", wrap("ring bands 0 to 3", lambda: self.ring_bands(RING_HALVES[0])))
        plan.add(f"{prefix}ring_high", wrap("ring bands 4 to 7", lambda: self.ring_bands(RING_HALVES[1])))
        plan.add(f"{prefix}ring", wrap("ring bands", self.ring_join), f"{prefix}ring_low", f"{prefix}ring_high")

    def ring_bands(self, bands):
        """The ring's decks for the bands in bands (ascending, consecutive): each band's
        frequency and istv's gain at every V_diff point, and its restart delay."""
        vdd = self.vdd
        first = bands[0]
        circuit = self.supplies() + self.ib_loads(["ib_bbpd", "ib_prop", "ib_dac"]) + f"""
* band bits held: they do not move in a run
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vrun runi 0 pwl(0 0 {RUN_AT:g} 0 {RUN_AT + 50e-12:g} {vdd})
xbr runi 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
* control through the RC filter's 16 kOhm
vcp vcpd 0 {self.half}
vcn vcnd 0 {self.half}
xrcp vcpd vcp 0 sky130_fd_pr__res_high_po_0p35 l=15.1
xrcn vcnd vcn 0 sky130_fd_pr__res_high_po_0p35 l=15.1
iistv 0 istv pwl(0 0 1 0)
* vr_prop at pen = 0 draws nothing from istv and loads it with its follower's input gate;
* with the block itself in its place the frequency moved by less than 0.01 % at tt
cprop istv 0 {PROP_ISTV_LOAD:g}
xring vdd 0 vcp vcn istv band0 band1 band2 run ib_ring ckp ckn vr_ring
xbuf vdd 0 ckp ckn clk_out vr_buf
* the tile's clkbuf_16 behind vr_buf moved the frequency by less than 0.01 % at tt: its
* 100 fF alone stays
cload clk_out 0 100f
xdivin vdd 0 ckp vr_div_ckload
"""
        lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        for b in bands:
            lines += [f"alter vb{k} dc = {vdd * ((b >> k) & 1):g}" for k in range(3)]
            for k, vd in enumerate(VDIFF):
                # a lower bound of this point's frequency (bands and V_diff points ascend) sets
                # the run's length, an upper one its time step; a point above it runs again
                # and the restart delay of a slower point bounds this one's. The step aims 10 %
                # under the limit: aimed at it, sf_cold came out at 49.2 steps a cycle at 292.6 MHz
                if k > 0:
                    low, high, delay = f"$f_{b}_{k - 1}", f"1.2*$f_{b}_{k - 1}", f"$r_{b}_{k - 1}"
                elif b > first:
                    low, high, delay = f"$f_{b - 1}_0", f"1.45*$f_{b - 1}_0", f"$r_{b - 1}_0"
                else:
                    low, high, delay = f"{FIRST_HZ[b][0]:g}", f"{FIRST_HZ[b][1]:g}", "2e-9"
                lines += [f"* band {b}, V_diff {vd:+.1f} V",
                          f"alter vcp dc = {self.half + vd / 2:.6g}",
                          f"alter vcn dc = {self.half - vd / 2:.6g}",
                          f"let flo = {low}", f"let fup = {high}",
                          f"let tmx = 1/({mm.STEPS_PER_CYCLE * 1.1:g}*fup)",
                          f"let tst = {RUN_AT + 0.1e-9:g} + 1.1*{delay} + {SKIP + COUNT + 0.5}/flo"]
                # istv's gain at every point: it moves by some 10 % over 0.2 V of V_diff
                lines += ["let tsp = tst", f"let tst = tsp + {SKIP + COUNT + 1}/flo", "let tsq = tsp + 10e-12",
                          f"alter @iistv[pwl] = [ 0 0 $&tsp 0 $&tsq {ISTV_STEP:g} ]",
                          f"echo step_{b}_{k} = $&tsp"]
                measure = ["let ta = 0", "let tb = 0", "let tr = 0", "let te = 0",
                           f"meas tran tr when v(run)={self.half:g} rise=1",
                           f"meas tran te when v(ckp)={self.half:g} rise=1",
                           "let rs = 2e-9", "if te > tr", "  let rs = te - tr", "end",
                           f"meas tran ta when v(ckp)={self.half:g} rise={SKIP + 1}",
                           f"meas tran tb when v(ckp)={self.half:g} rise={SKIP + COUNT + 1}",
                           "let fm = flo", "if tb > ta", f"  let fm = {COUNT}/(tb - ta)", "end"]
                lines += ["tran $&tmx $&tst 0 $&tmx"] + measure
                lines += ["if fm > fup", f"  let tmx = 1/({mm.STEPS_PER_CYCLE * 1.2:g}*fm)",
                          "  tran $&tmx $&tst 0 $&tmx"] + ["  " + m for m in measure] + ["end"]
                lines += [f"wrdata ring_{b}_{k}.txt v(ckp) v(run) v(istv)",
                          f"set f_{b}_{k} = \"$&fm\"", f"set r_{b}_{k} = \"$&rs\"", "destroy all"]
        lines += [".endc"]
        # reltol 1e-3: the frequency needs no more, and 1e-4 doubles the run time
        name = f"ring_{bands[0]}{bands[-1]}"
        log = self.ngspice(name, circuit + "\n".join(lines), options=".options reltol=1e-3\n")
        steps = mm.logged_values(log, [f"step_{b}_{k}" for b in bands for k in range(len(VDIFF))])

        curves, gains, restarts, vistv = [], [], [], []
        for b in bands:
            curve, gain = [], []
            for k in range(len(VDIFF)):
                d = mm.load_table(self.dir / f"ring_{b}_{k}.txt")
                t = d["time"]
                edges = mm.rising_edges(t, d["v(ckp)"], self.half)
                start = mm.rising_edges(t, d["v(run)"], self.half)
                if len(start) != 1:
                    raise ValueError(f"ring_{b}_{k}: run rises {len(start)} times")
                stop = steps[f"step_{b}_{k}"]
                f = mm.ring_frequency(edges, start[0], stop, SKIP, COUNT)
                used = edges[edges > start[0]]
                mm.check_steps(t, used[SKIP], used[SKIP + COUNT], f)
                curve.append(f)
                if k == ZERO:
                    early = edges[edges < stop]
                    restarts.append(mm.restart(t, d["v(run)"], early, self.half))
                    window = (t >= used[SKIP]) & (t <= used[SKIP + COUNT])
                    vistv.append(float(np.mean(d["v(istv)"][window])))
                f1 = mm.ring_frequency(edges, stop, np.inf, SKIP, COUNT)
                after = edges[edges > stop]
                mm.check_steps(t, after[SKIP], after[SKIP + COUNT], f1)
                gain.append((f1 - f) / ISTV_STEP)
            curves.append(curve)
            gains.append(gain)
        return {"bands": list(bands), "curves": curves, "gains": gains, "restarts": restarts, "vistv": vistv}

    @staticmethod
    def ring_join(*parts):
        """The halves' results as one, every band in order; the band for 800 MHz among all eight."""
        joined = {key: [x for part in parts for x in part[key]] for key in ("bands", "curves", "gains", "restarts", "vistv")}
        if joined["bands"] != list(range(8)):
            raise ValueError(f"the ring decks measured bands {joined['bands']}, not 0 to 7")
        curves, gains = joined["curves"], joined["gains"]
        band = mm.band_for(mm.TARGET_HZ, VDIFF, curves)
        return {"curves": curves, "kistv": [g[ZERO] for g in gains], "gains": gains, "restarts": joined["restarts"],
                "vistv": joined["vistv"], "band": band, "vdiff800": mm.vdiff_for(mm.TARGET_HZ, VDIFF, curves[band])}

    def ring_pole(self, band, vdiff):
        """The ring's V-to-I pole: V_diff driven at vcp and vcn with 100 ps edges, POLE_STEP_V up
        at the first of POLE_TIMES and back at the second (mm.pole_fit on each)."""
        vdd, half = self.vdd, self.half
        up, down, stop = POLE_TIMES
        bits = "".join(f"vb{k} band{k} 0 {vdd * ((band >> k) & 1):g}\n" for k in range(3))

        def pin(sign):
            v0, v1 = half + sign * vdiff / 2, half + sign * (vdiff + POLE_STEP_V) / 2
            return pwl([(0, v0), (up, v0), (up + 0.1e-9, v1), (down, v1), (down + 0.1e-9, v0), (stop, v0)])

        body = self.supplies() + self.ib_loads(["ib_bbpd", "ib_prop", "ib_dac"]) + bits + f"""vrun runi 0 pwl(0 0 {RUN_AT:g} 0 {RUN_AT + 50e-12:g} {vdd})
xbr runi 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
* V_diff straight at the ring's pins: the RC filter is a pole of its own in the model
vcp vcp 0 {pin(1)}
vcn vcn 0 {pin(-1)}
cprop istv 0 {PROP_ISTV_LOAD:g}
xring vdd 0 vcp vcn istv band0 band1 band2 run ib_ring ckp ckn vr_ring
xbuf vdd 0 ckp ckn clk_out vr_buf
cload clk_out 0 100f
xdivin vdd 0 ckp vr_div_ckload
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {stop:g} 0 {1 / (mm.STEPS_PER_CYCLE * 1.2 * mm.TARGET_HZ * 1.3):.4g}
wrdata ring_pole.txt v(ckp)
.endc"""
        self.ngspice("ring_pole", body, options=".options reltol=1e-3\n")
        d = mm.load_table(self.dir / "ring_pole.txt")
        edges = mm.rising_edges(d["time"], d["v(ckp)"], half)
        rise = mm.pole_fit(edges, up + 0.05e-9, down)
        fall = mm.pole_fit(edges, down + 0.05e-9, stop)
        return {"tau": (rise[0] + fall[0]) / 2, "taus": (rise[0], fall[0]), "df": (rise[1], fall[1]), "f0": rise[2]}

    def delays(self, vistv):
        """The logic's outputs to the blocks in vr_core's own wiring: a kit buf_2 into each pin,
        ref into vr_bbpd, whose eb drives vr_prop's up. The pin delay is l_d0 to vr_dac's d0, the
        gear's l_bst1 to vr_prop's current into istv, the sign's ref falling at vr_bbpd to that
        current, each the mean of a rise and a fall."""
        vdd, half = self.vdd, self.half
        r = DELAY_RISES
        period = r[1] - r[0]
        refs = [(0, 0)]
        for k, edge in enumerate(r):
            refs += [(edge, 0), (edge + 0.1e-9, vdd), (edge + period / 2, vdd), (edge + period / 2 + 0.1e-9, 0)]
        # fdiv's level at each rising edge: 1, 0, 1, 0, changed 5 ns after each falling edge
        fdiv, level = [(0, vdd)], vdd
        for edge in r[:-1]:
            when = edge + period / 2 + 5e-9
            fdiv += [(when, level), (when + 0.1e-9, vdd - level)]
            level = vdd - level
        # x16 through the two falling edges whose sign change is measured, so that the steps are large
        gear = [(0, 0), (r[1] + 2e-9, 0), (r[1] + 2.1e-9, vdd), (r[3] + 2e-9, vdd), (r[3] + 2.1e-9, 0)]
        code = [(0, 0), (r[1] + 1e-9, 0), (r[1] + 1.1e-9, vdd), (r[2] + 1e-9, vdd), (r[2] + 1.1e-9, 0)]
        bits = [code] + [[(0, 0)]] * 5
        trims = "".join(f"vlt{k} lt{k} 0 {vdd * ((DELAY_TRIM >> k) & 1):g}\n"
                        f"xlt{k} lt{k} 0 0 vdd vdd trim{k} sky130_fd_sc_hd__buf_2\n" for k in range(5))
        body = self.supplies() + f"""vrs ref 0 {pwl(refs)}
vfs fdiv 0 {pwl(fdiv)}
xbbpd vdd 0 ref fdiv ib_bbpd e eb vr_bbpd
* e into the logic's input buffer, as in vr_core
xie e 0 0 vdd vdd e_l sky130_fd_sc_hd__buf_1
{trims}vlpe lpe 0 {vdd}
xlpe lpe 0 0 vdd vdd pen sky130_fd_sc_hd__buf_2
vls0 ls0 0 0
xls0 ls0 0 0 vdd vdd bst0 sky130_fd_sc_hd__buf_2
vls1 l_bst1 0 {pwl(gear)}
xls1 l_bst1 0 0 vdd vdd bst1 sky130_fd_sc_hd__buf_2
xprop vdd 0 eb pen trim0 trim1 trim2 trim3 trim4 bst0 bst1 ib_prop istv vr_prop
* istv held at the ring's operating voltage; its current is what vr_prop gives the ring
vistv istv 0 {vistv:.6g}
""" + self.dac_circuit("", 0.0, bits, 1, 1, 0) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {DELAY_STOP:g} 0 10p
wrdata delays.txt v(ref) v(l_bst1) i(vistv) v(sd0) v(d0)
.endc"""
        self.ngspice("delays", body)
        d = mm.load_table(self.dir / "delays.txt")
        t, current = d["time"], d["i(vistv)"]
        pin = [mm.step_delay(t, d["v(sd0)"], half, d["v(d0)"], when - 0.5e-9, when + 1e-9, 1e-9)
               for when in (code[2][0], code[4][0])]
        gears = [mm.step_delay(t, d["v(l_bst1)"], half, current, when - 0.5e-9, when + 1e-9, DELAY_SETTLE)
                 for when in (gear[2][0], gear[4][0])]
        signs = [mm.step_delay(t, d["v(ref)"], half, current, edge + period / 2 - 0.5e-9, edge + period / 2 + 1e-9,
                               DELAY_SETTLE) for edge in r[1:3]]
        return {"pin": float(np.mean(pin)), "gear": float(np.mean(gears)), "sign": float(np.mean(signs)),
                "pins": pin, "gears": gears, "signs": signs}

    # proportional path
    def prop(self, vistv):
        vdd = self.vdd
        decode = "".join(f"bt{k} t{k} 0 v = {vdd}*(floor((v(code)+0.5)/{2 ** k}) - 2*floor((v(code)+0.5)/{2 ** (k + 1)}))\n"
                         f"xbt{k} t{k} 0 0 vdd vdd trim{k} sky130_fd_sc_hd__buf_2\n" for k in range(5))
        circuit = self.supplies() + self.ib_loads(["ib_bbpd", "ib_dac", "ib_ring"]) + f"""
* trim code from one swept source, decoded to the five bits
vcode code 0 0
{decode}vup su 0 {vdd}
xbup su 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
vpen sp 0 {vdd}
xbpe sp 0 0 vdd vdd pen sky130_fd_sc_hd__buf_2
vb0 s0 0 0
xbb0 s0 0 0 vdd vdd bst0 sky130_fd_sc_hd__buf_2
vb1 s1 0 0
xbb1 s1 0 0 vdd vdd bst1 sky130_fd_sc_hd__buf_2
xdut vdd 0 up pen trim0 trim1 trim2 trim3 trim4 bst0 bst1 ib_prop istv vr_prop
* istv held at the ring's operating voltage; its current is what vr_prop gives the ring
vistv istv 0 {vistv:.6g}
"""
        lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        first, step = BOOST_CODES[0], BOOST_CODES[1] - BOOST_CODES[0]
        for boost, (b0, b1) in ((1, (0, 0)), (4, (1, 0)), (16, (0, 1))):
            sweep = "dc vcode 0 31 1" if boost == 1 else f"dc vcode {first} {BOOST_CODES[-1]} {step}"
            lines += [f"alter vb0 dc = {b0 * vdd:g}", f"alter vb1 dc = {b1 * vdd:g}"]
            for up in (1, 0):
                lines += [f"alter vup dc = {up * vdd:g}", sweep, f"wrdata prop_{boost}_{up}.txt i(vistv)", "destroy all"]
        lines += [".endc"]
        # each sweep point steps a trim bit and, with the kit's settings, ngspice falls back to
        # gmin stepping on most of them: the boosts are read at five codes, not 32
        self.ngspice("prop", circuit + "\n".join(lines), options=".options itl2=300\n")
        currents = {}
        for boost in (1, 4, 16):
            currents[boost] = {}
            for up in (1, 0):
                d = mm.load_table(self.dir / f"prop_{boost}_{up}.txt")
                current = [v for k, v in d.items() if k.lower() == "i(vistv)"]
                if len(current) != 1:
                    raise ValueError(f"prop_{boost}_{up}.txt holds no i(vistv)")
                # the source's current flows from istv through it: what vr_prop pushes into istv
                currents[boost][up] = current[0]
        return mm.prop_figures(currents[1], currents, list(BOOST_CODES))

    # integral path
    def dac_circuit(self, tag, vdiff, bits, fine, ien, irst, buffered=True):
        """vr_dac with its control pins from sources (through kit buffers where they move), the
        ring's control input stage as its load, and its integrators and RC output at vdiff."""
        vdd = self.vdd
        out = []
        pins = [f"d{k}" for k in range(6)] + ["fine", "ien", "irst"]
        levels = bits + [fine, ien, irst]
        for pin, level in zip(pins, levels):
            source = pwl(level) if isinstance(level, list) else f"{level * vdd:g}"
            if buffered:
                out += [f"vs{pin}{tag} s{pin}{tag} 0 {source}",
                        f"xb{pin}{tag} s{pin}{tag} 0 0 vdd vdd {pin}{tag} sky130_fd_sc_hd__buf_2"]
            else:
                out += [f"vs{pin}{tag} {pin}{tag} 0 {source}"]
        out += [f"xdut{tag} vdd 0 " + " ".join(f"{p}{tag}" for p in pins) + f" ib_dac{tag} vcp{tag} vcn{tag} vr_dac",
                f"xrin{tag} " + " ".join({"vss": "0", "ib": f"ib_ring{tag}"}.get(n, f"{n}{tag}" if n != "vdd" else n)
                                         for n in self.ring_ports) + " vr_ring_input",
                f".ic v(xdut{tag}.ip)={self.half + vdiff / 2:.6g} v(xdut{tag}.in)={self.half - vdiff / 2:.6g}"
                f" v(vcp{tag})={self.half + vdiff / 2:.6g} v(vcn{tag})={self.half - vdiff / 2:.6g}"]
        return "\n".join(out) + "\n"

    def dac_bias(self, tags):
        text = ""
        for tag in tags:
            text += f"xbias{tag} vdd 0 0 ib_bbpd{tag} ib_prop{tag} ib_dac{tag} ib_ring{tag} vr_bias\n"
            text += self.ib_loads([f"ib_bbpd{tag}", f"ib_prop{tag}"])
        return f"vdd vdd 0 {self.vdd}\n" + text

    def dac_ramps(self):
        """Full range, +31 from V_diff = 0 to the top, then -31 to the bottom: the full LSB near
        0, the compliance, and the RC's lag behind the integrators."""
        up, down, stop = 20e-9, 1.8e-6, 5.4e-6
        bits = code_bits([(up, 31), (down, -31)], self.vdd)
        body = self.dac_bias([""]) + self.dac_circuit("", 0.0, bits, 0, 1, 0) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {stop:g} 0 2n
wrdata dac_ramps.txt v(xdut.ip)-v(xdut.in) v(vcp)-v(vcn)
.endc"""
        self.ngspice("dac_ramps", body)
        d = mm.load_table(self.dir / "dac_ramps.txt")
        t, vint, vrc = d["time"], d["v(xdut.ip)-v(xdut.in)"], d["v(vcp)-v(vcn)"]
        rising = mm.slope(t, vint, up + 40e-9, down, -0.15, 0.15)
        falling = mm.slope(t, vint, down + 100e-9, stop, -0.15, 0.15)
        limit = mm.compliance(t, vint, [(up + 100e-9, down), (down + 100e-9, stop)])
        lag = [mm.rc_lag(t, vint, vrc, up + 100e-9, down, 0.1, 0.4),
               mm.rc_lag(t, vint, vrc, down + 100e-9, stop, -0.4, -0.1)]
        return {"full": (rising - falling) / 62, "limit": limit, "tau": float(np.mean(lag)), "taus": lag}

    def dac_changes(self):
        """Fine range, the code changed every reference cycle through the kit buffers, from
        V_diff = +0.3 V and then from 0; between them irst from +0.3 V."""
        first, irst_at, second = 100e-9, 0.9e-6, 1.1e-6
        codes = CHANGES + [0] * round((second - first) / TC - len(CHANGES)) + CHANGES
        if first + len(CHANGES) * TC > irst_at:
            raise ValueError("the first code sequence runs into irst")
        bits = code_bits([(first + i * TC, code) for i, code in enumerate(codes)], self.vdd)
        irst = [(0, 0), (irst_at, 0), (irst_at + CODE_EDGE, self.vdd), (irst_at + 100e-9, self.vdd),
                (irst_at + 100e-9 + CODE_EDGE, 0)]
        stop = second + len(CHANGES) * TC + 1e-9
        body = self.dac_bias([""]) + self.dac_circuit("", CHANGE_FROM, bits, 1, 1, irst) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p {stop:g} 0 2n
wrdata dac_changes.txt v(xdut.ip)-v(xdut.in) v(vcp)-v(vcn) v(irst)
.endc"""
        # chgtol 1e-16: at ngspice's 10 fC the step control never sees the 0.6 fC that a change
        # moves for some 10 ns, and the 0 <-> -1 errors moved by up to 0.2 LSB-cycle with the time
        # step; at 1e-16 and 1e-17 they agree to 0.002 with steps of 0.5 and 2 ns
        self.ngspice("dac_changes", body, options=".options chgtol=1e-16\n")
        d = mm.load_table(self.dir / "dac_changes.txt")
        t, vint = d["time"], d["v(xdut.ip)-v(xdut.in)"]
        out = {"residue": mm.irst_residue(t, d["v(vcp)-v(vcn)"], d["v(irst)"], self.half)}
        for name, start in (("from", first), ("zero", second)):
            errors, lsb, rates = mm.change_errors(t, vint, CHANGES, start, TC, CHANGE_HOLDS, CHANGE_WINDOWS, HOLD)
            middle = [mm.value_at(t, vint, start + (a + b) / 2 * TC) for a, b in CHANGE_WINDOWS.values()]
            out[name] = {"errors": errors, "lsb": lsb, "rate0": rates[0], "vdiff": float(np.mean(middle)),
                         "step": mm.code_step(t, vint, CHANGES, start, TC)[0]}
        return out

    def dac_codes(self, vdiff, lsb):
        """Fine range from the loop's V_diff, the code changed as the loop changes it: what each
        change moves by the codes before it (mm.history_steps)."""
        start = 100e-9
        sequence = [0] * CODES_LEAD + de_bruijn_codes() * 2 + loop_codes(CODES_LOOP, CODES_SEED, CODES_SEGMENT) + [0] * CODES_LEAD
        bits = code_bits([(start + i * TC, code) for i, code in enumerate(sequence)], self.vdd)
        stop = start + len(sequence) * TC + 1e-9
        body = self.dac_bias([""]) + self.dac_circuit("", vdiff, bits, 1, 1, 0) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p {stop:g} 0 1n
wrdata dac_codes.txt v(xdut.ip)-v(xdut.in)
.endc"""
        # chgtol as in dac_changes
        self.ngspice("dac_codes", body, options=".options chgtol=1e-16\n")
        d = mm.load_table(self.dir / "dac_codes.txt")
        table, tau, rms = mm.history_steps(d["time"], d["v(xdut.ip)-v(xdut.in)"], sequence, start, TC, lsb)
        return {"table": table, "tau": tau, "rms": rms}

    def dac_leak(self):
        """Fine range, code 0, DAC on, from three V_diff at once; gmin 1e-15, since ngspice's
        default puts 1 pS across every junction, some 20 pA between the integrators at 0.4 V,
        which no device leaks."""
        tags = [f"l{k}" for k in range(len(LEAK_VDIFF))]
        body = self.dac_bias(tags) + "".join(self.dac_circuit(tag, vd, [0] * 6, 1, 1, 0, buffered=False)
                                             for tag, vd in zip(tags, LEAK_VDIFF))
        vectors = " ".join(f"v(xdut{tag}.ip)-v(xdut{tag}.in)" for tag in tags)
        body += f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100n {LEAK_STOP:g} 0 100n
wrdata dac_leak.txt {vectors}
.endc"""
        self.ngspice("dac_leak", body, options=".options gmin=1e-15\n")
        d = mm.load_table(self.dir / "dac_leak.txt")
        rates = [mm.slope(d["time"], d[f"v(xdut{tag}.ip)-v(xdut{tag}.in)"], LEAK_STOP / 2, LEAK_STOP) for tag in tags]
        starts = [mm.value_at(d["time"], d[f"v(xdut{tag}.ip)-v(xdut{tag}.in)"], LEAK_STOP * 0.75) for tag in tags]
        leak, gradient, residual = mm.line(starts, rates)
        return {"leak": leak, "slope": gradient, "residual": residual, "rates": rates}

    # detector
    def bbpd(self, drive="bench"):
        """Offset at the pins (fdiv minus ref where e flips), by bisection, after a previous
        decision of 1 and of 0; their mean. The reference's cycle is cut to 3 ns around the
        two decisions, a quarter of the time steps of the 50 MHz cycle; at tt the flip moved
        from +0.43 to -0.31 ps with it, against a scatter of 0.25 ps between step grids.
        drive "bench" feeds both pins through a kit inv_1 and inv_2, as the detector's own bench
        does; "run_a" as the loop bench's run A does, over a whole reference cycle: ref through
        the tile's two clkinv_4 and fdiv from the behavioural divider's tanh of the oscillator's
        phase through 300 Ohm."""
        vdd = self.vdd
        rise, fall, again, last, read = BBPD_TIMES_RUN_A if drive == "run_a" else BBPD_TIMES
        refs = [(0, 0), (rise, 0), (rise + 0.1e-9, vdd), (fall, vdd), (fall + 0.1e-9, 0), (again, 0),
                (again + 0.1e-9, vdd), (last, vdd), (last + 0.1e-9, 0)]
        body = self.supplies() + self.ib_loads(["ib_prop", "ib_dac", "ib_ring"]) + f"vrs rs 0 {pwl(refs)}\n"
        if drive == "bench":
            body += f"""vfs fs 0 pwl(0 0 1 0)
* ref and fdiv each through a kit inv_1 and inv_2, as the detector's own bench drives them
xr1 rs 0 0 vdd vdd r1 sky130_fd_sc_hd__inv_1
xr2 r1 0 0 vdd vdd refp sky130_fd_sc_hd__inv_2
xf1 fs 0 0 vdd vdd f1 sky130_fd_sc_hd__inv_1
xf2 f1 0 0 vdd vdd fdivp sky130_fd_sc_hd__inv_2
cwr refp 0 5f
cwf fdivp 0 5f
xd vdd 0 refp fdivp ib_bbpd e eb vr_bbpd
* e into the logic (a kit buf_2), eb into vr_prop's up (a kit inv_2)
xle e 0 0 vdd vdd le sky130_fd_sc_hd__buf_2
xlb eb 0 0 vdd vdd lb sky130_fd_sc_hd__inv_2
cwe e 0 10f
cwb eb 0 10f
"""
        elif drive == "run_a":
            import loop
            divider = [line for line in loop.phase_divider(vdd).split("\n") if line.startswith(("bdv ", "rdv "))]
            if len(divider) != 2:
                raise ValueError("the loop bench's run A divider has no bdv and rdv lines")
            divider = [re.sub(r"\bvss\b", "0", re.sub(r"\bfdiv\b", "fdivp", line)).replace("v(bph)", "v(fs)") for line in divider]
            body += f"""vfs fs 0 pwl(0 0 1 0)
* the oscillator's phase in ring cycles at fs, into run A's divider
{chr(10).join(divider)}
* ref through the tile's drivers; ref and e each into a kit buf_1 (the logic's pins in vr_core)
xr1 rs 0 0 vdd vdd r1 sky130_fd_sc_hd__clkinv_4
xr2 r1 0 0 vdd vdd refp sky130_fd_sc_hd__clkinv_4
xir refp 0 0 vdd vdd rl sky130_fd_sc_hd__buf_1
xd vdd 0 refp fdivp ib_bbpd e eb vr_bbpd
xle e 0 0 vdd vdd le sky130_fd_sc_hd__buf_1
xlb eb 0 0 vdd vdd lb sky130_fd_sc_hd__inv_2
"""
        else:
            raise ValueError(f"no detector drive '{drive}'")
        lines = [".control", "set num_threads=1"]
        for prior, history in ((1, -1e-9), (0, 1e-9)):
            fixed, moved = self.fdiv_points(drive, rise + history, fall + history, again)
            n = len(fixed) + len(moved)
            shape = [f"let pv = vector({2 * n + 2})"]
            for i, (when, level) in enumerate(fixed):
                shape += [f"let pv[{2 * i}] = {when:g}", f"let pv[{2 * i + 1}] = {level:g}"]
            for i, (when, level) in enumerate(moved, len(fixed)):
                shape += [f"let pv[{2 * i}] = {when:g} + mid", f"let pv[{2 * i + 1}] = {level:g}"]
            shape += [f"let pv[{2 * n}] = 1", f"let pv[{2 * n + 1}] = {moved[-1][1]:g}", "alter @vfs[pwl] = pv",
                      f"tran {BBPD_STEP:g} {read + 0.1e-9:g} 0 {BBPD_STEP:g}",
                      "let tr = 0", "let tf = 0",
                      f"meas tran tr when v(refp)={self.half:g} rise=2",
                      f"meas tran tf when v(fdivp)={self.half:g} rise=2"]
            # the brackets open around the edges' coincidence at the pins: run A's ref passes two
            # clkinv_4 where its fdiv has no driver, some 100 ps
            lines += [f"set done_{prior} = 0", "let mid = 0"] + shape + ["let c0 = tr - tf", "set c0v = \"$&c0\"",
                                                                         "destroy all", "let c0 = $c0v"]
            for width in BBPD_BRACKETS:
                # bracket ends kept off round multiples of the time step
                lines += [f"if $done_{prior} eq 0",
                          f"let lo = c0 - {width:g} - 0.0137e-12", f"let hi = c0 + {width:g} - 0.0137e-12",
                          f"repeat {BBPD_HALVINGS}",
                          "let mid = (lo + hi)/2"] + shape + [
                          "let ev = 0",
                          f"meas tran ev find v(e) at={read:g}",
                          "let pin = tf - tr - mid",
                          "set pinv = \"$&pin\"",
                          f"if ev > {self.half:g}", "  let lo = mid", "else", "  let hi = mid", "end",
                          "set lov = \"$&lo\"", "set hiv = \"$&hi\"", "destroy all",
                          "let lo = $lov", "let hi = $hiv", "let c0 = $c0v",
                          "end",
                          f"if lo > c0 - {width:g}", f"  if hi < c0 + {width - 0.03e-12:g}",
                          f"    set done_{prior} = 1",
                          f"    let flip_{prior} = (lo + hi)/2 + $pinv",
                          f"    print flip_{prior}",
                          "  end", "end",
                          "end"]
        lines += [".endc"]
        log = self.ngspice("bbpd", body + "\n".join(lines))
        flips = mm.logged_values(log, ["flip_1", "flip_0"])
        return (flips["flip_1"] + flips["flip_0"]) / 2, flips

    def fdiv_points(self, drive, first_rise, first_fall, decision):
        """The fdiv source's PWL points before the decision edge, and those that move with it:
        for "bench" fdiv's level, for "run_a" the oscillator's phase (ring cycles) at 800 MHz,
        which crosses a rising edge at 0.3/(2 pi) + 16 k and a falling one 8 cycles on."""
        vdd = self.vdd
        if drive == "bench":
            return ([(0, 0), (first_rise, 0), (first_rise + 0.1e-9, vdd), (first_fall, vdd), (first_fall + 0.1e-9, 0)],
                    [(decision, 0), (decision + 0.1e-9, vdd)])
        import loop
        span, rate, zero = BBPD_PHASE_SPAN, loop.F_TARGET, 0.3 / (2 * math.pi)
        half = span / rate
        # the measurement counts fdiv's second rising edge: a first edge before t = 0 starts on
        # the record, still ahead of the reference's first edge
        first_rise = max(first_rise, half + 0.05e-9)
        fixed = [(0, zero - span), (first_rise - half, zero - span), (first_rise + half, zero + span)]
        fixed += [(first_fall - half, zero + loop.N_DIV / 2 - span), (first_fall + half, zero + loop.N_DIV / 2 + span)]
        moved = [(decision - half, zero + loop.N_DIV - span), (decision + half, zero + loop.N_DIV + span)]
        if fixed[-1][0] >= moved[0][0] - BBPD_BRACKETS[-2]:
            raise ValueError("the falling and deciding fdiv edges of run A's drive overlap")
        return fixed, moved

    # noise and the model
    def noise(self, band, vdiff):
        try:
            from ring_noise import measure_noise
        except ImportError as error:
            fail(f"no noise estimate: bench/ring_noise.py does not give measure_noise ({error})")
        folder = self.dir / "noise"
        folder.mkdir(exist_ok=True)
        return mm.check_noise(measure_noise(folder, str(self.header), str(self.netlist), band, vdiff))

    def model(self, mode, options=(), label=None):
        """One case of the model on model.params, logged as model_LABEL.log; raises NoFigure when
        the case ran but gave no figure and RuntimeError on any other failure."""
        if not MODEL.is_file():
            raise RuntimeError(f"{MODEL.relative_to(ROOT)} is missing: build it with make model")
        done = subprocess.run([str(MODEL), "model.params", mode, *options], cwd=self.dir, capture_output=True, text=True)
        (self.dir / f"model_{label or mode}.log").write_text(done.stdout + done.stderr)
        if done.returncode == NO_FIGURE:
            raise NoFigure((done.stderr or done.stdout).strip()[-300:])
        if done.returncode != 0:
            raise RuntimeError(f"the model ({mode} {' '.join(options)}) exited with {done.returncode}: "
                               f"{(done.stderr or done.stdout).strip()[-300:]}")
        try:
            return mm.model_figures(done.stdout)
        except ValueError as error:
            raise RuntimeError(f"the model ({mode} {' '.join(options)}): {error}") from error


NO_FIGURE = 3

# the bandwidth row's operating points, (N at reset, N): the calibrated start at every N, then
# each other N written as a new target in LOCK after the start at 16
BW_POINTS = [(n, n) for n in range(16, 7, -1)] + [(16, n) for n in range(15, 7, -1)]
BW_SHOWN = ("band", "trim", "trim_source", "bw_mhz", "bw_seed_min_mhz", "bw_seed_max_mhz", "bw_peak_db", "x1_fraction",
            "gear_changes")
MODEL_WORKERS = 3


def model_cases(bench, clock):
    """The jitter case and the bw case at every operating point on MODEL_WORKERS processes,
    printed: a case with no figure leaves its rows unmeasured, which fails them, and the others
    still print. Any other failure of the model stops the bench."""
    cases = [("jitter", [], "jitter")] + [("bw", ["--n", str(n), "--start-n", str(start)], point_label(start, n))
                                          for start, n in BW_POINTS]

    def run(mode, options, label):
        began = time.monotonic()
        try:
            return bench.model(mode, options, label if mode == "jitter" else f"bw_{label}")
        except NoFigure as error:
            return error
        finally:
            clock[f"model {label}"] = time.monotonic() - began

    with concurrent.futures.ThreadPoolExecutor(MODEL_WORKERS) as pool:
        futures = {label: pool.submit(run, mode, options, label) for mode, options, label in cases}
    results = {}
    for label, future in futures.items():
        try:
            results[label] = future.result()
        except RuntimeError as error:
            fail(str(error))
        print(f"model {label}: {clock[f'model {label}']:.1f} s wall")

    jitter = results.pop("jitter")
    if isinstance(jitter, NoFigure):
        print(f"model bench: the jitter case gave no figure: {jitter}", file=sys.stderr)
    else:
        for name, value in jitter:
            print(f"{name} = {value:.6g}")
    try:
        lines, missing = bw_lines(results)
    except ValueError as error:
        fail(str(error))
    for line in missing:
        print(f"model bench: {line}; bw_mhz is left unprinted at this corner", file=sys.stderr)
    for line in lines:
        print(line)


def point_label(start, n):
    return f"n{n}" if start == n else f"n{start}to{n}"


def bw_lines(results):
    """The printed lines of the bw cases, {label: figures or NoFigure} in BW_POINTS order: each
    point's own figures under its label, and bw_mhz once a point, which the bandwidth row judges,
    only when every point gave one. A point with no figure leaves bw_mhz unprinted at this corner,
    so signoff gives the bandwidth row no value."""
    lines, missing = [], []
    for start, n in BW_POINTS:
        label = point_label(start, n)
        got = results[label]
        if isinstance(got, NoFigure):
            missing.append(f"the bw case at {label} gave no figure: {got}")
            continue
        figures = dict(got)
        if "bw_mhz" not in figures:
            raise ValueError(f"the bw case at {label} printed no bw_mhz")
        lines += [f"bw_{label}_{key.removeprefix('bw_')} = {figures[key]:.6g}" for key in BW_SHOWN if key in figures]
    if not missing:
        lines += [f"bw_mhz = {dict(results[point_label(*point)])['bw_mhz']:.6g}" for point in BW_POINTS]
    return lines, missing


class NoFigure(Exception):
    """The model ran, but its case could not give a figure (vanramp_model's exit 3)."""


def parameters(bench, ring, prop, ramps, changes, leak, history, detector, drive, pole, delays):
    """The block parameters and the comment lines of model.params from the measurements."""
    band = ring["band"]
    offset, flips = detector
    ip, boost, mismatch = prop
    zero, high = changes["zero"], changes["from"]
    at_zero = float(np.mean(list(zero["errors"].values())))
    at_high = float(np.mean(list(high["errors"].values())))
    c1 = (at_high - at_zero) / (high["vdiff"] - zero["vdiff"])
    delay, phase = ring["restarts"][band]
    values = {"corner": bench.corner, "temp_c": bench.temp, "vdd_v": bench.vdd, "f_ref_hz": F_REF,
              "ring_vdiff_v": list(VDIFF), "ring_kistv_hz_per_a": ring["kistv"],
              "ring_restart_s": delay, "ring_restart_phase": phase,
              "prop_ip_a": ip, "prop_boost": boost, "prop_mismatch": mismatch,
              "dac_fine_vps": zero["lsb"], "dac_full_vps": ramps["full"],
              "dac_leak_vps": leak["leak"], "dac_leak_slope_per_s": leak["slope"],
              "dac_change_lsb": [at_zero - c1 * zero["vdiff"], c1], "dac_vdiff_max_v": ramps["limit"],
              "rc_tau_s": ramps["tau"], "irst_residue_v": changes["residue"],
              "dac_code_step_lsb": (changes["from"]["step"] + changes["zero"]["step"]) / 2, "bbpd_offset_s": offset,
              "dac_step_lsb": history["table"], "dac_step_tau_s": history["tau"],
              "ring_vtoi_tau_s": pole["tau"], "logic_pin_delay_s": delays["pin"],
              "logic_gear_delay_s": delays["gear"], "prop_sign_delay_s": delays["sign"]}
    values |= {f"ring_f_hz_{b}": ring["curves"][b] for b in range(8)}
    values |= {f"ring_kistv_hz_per_a_{b}": ring["gains"][b] for b in range(8)}
    comments = [f"measured by bench/model.py at {bench.corner}, {bench.temp:g} C, vdd {bench.vdd:g} V",
                f"band for 800 MHz: {band}, at V_diff {ring['vdiff800']:+.4f} V; v(istv) there {ring['vistv'][band]:.4f} V",
                "restart delay (s) and phase by band: " + ", ".join(f"{d:.4g} {p:.3f}" for d, p in ring["restarts"]),
                f"change error (fine LSB-cycles) at V_diff {zero['vdiff']:+.4f} V: "
                + ", ".join(f"{k} {v:+.3f}" for k, v in zero["errors"].items())
                + f"; at {high['vdiff']:+.4f} V: " + ", ".join(f"{k} {v:+.3f}" for k, v in high["errors"].items()),
                f"code 0 in the change runs: {zero['rate0']:.4g} V/s at 0, {high['rate0']:.4g} V/s at {high['vdiff']:+.3f} V",
                "leakage (V/s) from V_diff " + ", ".join(f"{v:+.1f}: {r:.4g}" for v, r in zip(LEAK_VDIFF, leak["rates"]))
                + f"; largest residual of the line {leak['residual']:.3g} V/s",
                f"RC lag on the rising and falling ramps: {ramps['taus'][0]:.4g} s, {ramps['taus'][1]:.4g} s",
                f"code history from V_diff {ring['vdiff800']:+.4f} V: rms residual {history['rms']:.3f} fine LSB-cycles a cycle",
                f"detector flip ({drive} drive) after a 1: {flips['flip_1']:.4g} s, after a 0: {flips['flip_0']:.4g} s",
                f"V-to-I pole in band {band} from V_diff {ring['vdiff800']:+.4f} V, {POLE_STEP_V * 1e3:g} mV up and down: "
                f"{pole['taus'][0]:.4g} s, {pole['taus'][1]:.4g} s; frequency steps {pole['df'][0]:.4g} Hz, {pole['df'][1]:.4g} Hz",
                "delays, rise and fall (s): pin " + ", ".join(f"{x:.4g}" for x in delays["pins"])
                + "; gear " + ", ".join(f"{x:.4g}" for x in delays["gears"])
                + f"; sign " + ", ".join(f"{x:.4g}" for x in delays["signs"]) + f" (trim {DELAY_TRIM})"]
    return values, comments


def write_blocks(folder, values, comments):
    blocks = {k: v for k, v in values.items() if k not in mm.NOISE_NAMES}
    (folder / "blocks.params").write_text("".join(f"# {c}\n" for c in comments) + "".join(
        f"{k} = {' '.join(f'{x:.9g}' for x in np.atleast_1d(v)) if k != 'corner' else v}\n" for k, v in blocks.items()))


def at_run(corner, folder):
    """True for the run that a row's `at` adds at a corner. signoff gives it a folder of its
    own, named after the corner and the values (slow_temp_125 beside slow), and the same
    $SIGNOFF_CORNER, so slow's own run at 125 C is told from it by the folder alone."""
    name = Path(folder).name
    if name == corner:
        return False
    if name.startswith(corner + "_") and len(name) > len(corner) + 1:
        return True
    raise ValueError(f"the run folder {name} is named after no corner {corner}")


def main():
    sys.stdout.reconfigure(line_buffering=True)
    spice.bench = "model bench"
    if len(sys.argv) > 1:
        fail(f"usage: model.py, not {' '.join(sys.argv[1:])}")
    try:
        extra = at_run(env("SIGNOFF_CORNER"), env("SIGNOFF_DIR"))
    except ValueError as error:
        fail(str(error))
    if extra:
        # only the relock row runs the bench again (at 125 C), and relock needs STANDBY and RELOCK
        fail(f"the run at {env('SIGNOFF_TEMP')} C is the relock row's, and STANDBY and RELOCK are not built, "
             "so the model has no relock case")
    bench = Bench()
    clock = {}
    start = time.monotonic()
    # the block decks and the noise estimate on three ngspice processes: the ring's two halves
    # and the DAC's and detector's decks first, then the noise, the code history and vr_prop,
    # which need the band for 800 MHz
    import loop
    plan = loop.Plan(bench, workers=3)

    def stage(label, work):
        def run(*inputs):
            try:
                return work(*inputs)
            except (ValueError, RuntimeError) as error:
                raise ValueError(f"{label}: {error}") from error
        return run

    bench.add_ring_stages(plan, wrap=stage)
    plan.add("ramps", stage("dac ramps", bench.dac_ramps))
    plan.add("changes", stage("dac code changes", bench.dac_changes))
    plan.add("leak", stage("dac leakage", bench.dac_leak))
    plan.add("detector", stage("detector offset", lambda: bench.bbpd("bench")))
    plan.add("noise", stage("noise estimate", lambda ring: bench.noise(ring["band"], ring["vdiff800"])), "ring")
    plan.add("prop", stage("proportional path", lambda ring: bench.prop(ring["vistv"][ring["band"]])), "ring")
    plan.add("history", stage("dac code history", lambda ring, changes: bench.dac_codes(ring["vdiff800"], changes["zero"]["lsb"])),
             "ring", "changes")
    plan.add("pole", stage("V-to-I pole", lambda ring: bench.ring_pole(ring["band"], ring["vdiff800"])), "ring")
    plan.add("delays", stage("logic delays", lambda ring: bench.delays(ring["vistv"][ring["band"]])), "ring")
    try:
        r = plan.run()
    except (ValueError, RuntimeError) as error:
        fail(str(error))
    clock["measurement"] = time.monotonic() - start
    print(f"measurement: {clock['measurement']:.1f} s wall, on {plan.workers} processes")

    values, comments = parameters(bench, r["ring"], r["prop"], r["ramps"], r["changes"], r["leak"], r["history"],
                                  r["detector"], "bench", r["pole"], r["delays"])
    write_blocks(bench.dir, values, comments)
    values |= r["noise"]
    try:
        text = mm.params_text(values, comments)
    except ValueError as error:
        fail(f"model.params: {error}")
    (bench.dir / "model.params").write_text(text)
    for line in bench.spice.report():
        print(line, file=sys.stderr)
    print(f"noise estimate: {len(list((bench.dir / 'noise').glob('*.sp')))} ngspice launches", file=sys.stderr)
    print(f"param_temp_c = {bench.temp:g}")

    model_cases(bench, clock)

if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Bench loop: vr_core with vanramp_logic co-simulated by d_cosim (Verilator), N = 16 (800 MHz).

signoff runs this as a command bench once a corner: every deck it writes includes
$SIGNOFF_HEADER (models, temperature, vdd) and $SIGNOFF_NETLIST (the blocks' schematics), and
it works in $SIGNOFF_DIR. Each run measures all that it prints (benches share no results).

The whole loop on transistors (about 1,200 devices, vr_div alone 560) runs at about 20 ns of
loop time a minute here, so settling from the preset over 50 reference cycles takes well over
30 minutes a corner. The specification's two-run form therefore stands in its place:

  run A, settling: vr_core with its oscillator and divider behavioural, fitted at this corner
    to the ring measured here (frequency, its slope against V_diff and against the current into
    istv, istv's voltage and resistance, the V-to-I pole), and every other block that the loop's phase passes
    through (bias, detector, proportional path, DAC with integrators, CM loop and RC, the kit
    drivers) on transistors, the logic co-simulated; from the preset codes and voltages with a
    300 ps phase error, for CYCLES reference cycles. The output buffer and the ring's loads are
    left out: they hang on the oscillator's outputs alone and carry no figure of this run. It
    gives phase_err_ps, fout_mhz (from the oscillator's phase) and lock_time_us.
  run B, transistors: vr_core wholly on transistors with the logic, started in lock (the logic
    in LOCK at x1, the analog preset, the reference on fdiv's edge), for eleven reference cycles.
    It shows the right count (count_errors: division cycles that are not 16 ring cycles, plus
    those missing from ten), a correction of the right sign (sign_ok: the ring runs slower in
    the half cycles after e = 1, ring fast, than after e = 0) and a held lock, and gives
    power_mw and spur_dbc over them.

The blocks that the C++ model reads are measured here as the model bench measures them
(bench/model.py, no noise estimate), with the detector under run A's own drive. That offset is
taken off phase_err_ps, phase_mean_ps and lock_time_us, and the model's settle case runs from
run A's preset and step, so the settling comparison (settle_err_pct) needs no second run A.
Two workers run the stages, each taking the first stage in the plan whose inputs are ready, so
that no more than two ngspice processes run at once (doc/loop_bench.md has the order and the
times).

LOOP_FORM=full (make loop-full) runs the single whole-transistor settling run instead, for the
record. The preset that both runs start from:
  1. the band nearest 800 MHz and the V_diff that puts the ring there, by the secant method
     in a ring-only deck (the ring with vr_buf and its load, vr_div's input stage, vr_prop off,
     vr_bias), then finished in vr_core itself with the logic's outputs held (pen = 0, ien = 0);
  2. the logic Verilated with the band and trim (tb/vr_cosim.sv, PRESET = 1), once in ACQ at
     x16 for run A and once in LOCK at x1 (P_LOCKED = 1) for run B.
The reference reaches vr_core through kit clock inverters; the logic's outputs leave d_cosim
through dac_bridges (100 ps edges) into vr_core's kit buffers; e, ref and the Johnson count come
back through adc_bridges. The tile's clkbuf_16 and the reference drivers have a supply of their
own, outside the power figure.
"""
import csv
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import model_measure as mm  # noqa: E402
import spice  # noqa: E402
from spice import crossings, env, fail  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = 50e6
T_REF = 1 / F_REF
N_DIV = 16
F_TARGET = N_DIV * F_REF
CYCLES = int(os.environ.get("LOOP_CYCLES", "110"))  # reference cycles of the settling run: 32 at x1 on both sides
CYCLES_B = 11                                         # the transistor run's length in reference cycles
DIVISIONS_B = 10                                      # division cycles that run B must count after the first
LAST = 20                                             # cycles the settling figures are taken over
PHASE0 = 300e-12                                      # preset phase error, at vr_core's pins
RING_RUN = 40e-9                                      # the ring-only frequency decks' length, from 300 MHz up
CORE_RUN = 26e-9                                      # vr_core's frequency decks near 800 MHz: 8 ns to start, then 14 cycles
PROBE_REF = 62e-9                                     # the probes' first reference edge: at slow the divider's first fdiv edge comes at 33 ns
LOCK_PS = 50.0
TMAX = 25e-12                                         # >= 50 steps a ring cycle
TMAX_A = 50e-12                                       # run A, no ring edges: 50 ps kept every decision of 25 ps's run (doc/loop_bench.md)
RELTOL_B = 2e-3                                       # run B and its probe, on KLU: within run B's own scatter (doc/loop_bench.md)
TRIM = 24                                             # where BWCAL lands: 24 or 25 at the five corners (model bench)
FORM = os.environ.get("LOOP_FORM", "two-run")
BEHAVIOURAL = os.environ.get("LOOP_CORE") == "behav"  # development deck only (bench/dev/)
KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_16",
             "sky130_fd_sc_hd__clkinv_4", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"]

# vr_dac's integrators and RC outputs, preset to V_diff about vr_dac's common mode, vdd/2.
DAC_NODES_P = ["xcore.vcp", "xcore.xdac.ip"]
DAC_NODES_N = ["xcore.vcn", "xcore.xdac.in"]

LOGIC_OUT = (["band2", "band1", "band0", "trim4", "trim3", "trim2", "trim1", "trim0", "pen", "bst1", "bst0"]
             + [f"d{i}" for i in range(5, -1, -1)] + ["fine", "ien", "irst"]
             + [f"m{i}" for i in range(4, -1, -1)] + ["run"])
LOGIC_IN = (["d_ref", "d_rstn", "d_e"] + [f"d_j{i}" for i in range(7, -1, -1)] + ["d_wr", "d_a1", "d_a0"]
            + [f"d_w{i}" for i in range(7, -1, -1)])

VECTORS_A = "v(ref) v(xcore.fdiv) v(xcore.bph) i(vdd) v(xcore.vcp)-v(xcore.vcn) v(l_pen) v(l_bst1) v(l_bst0) v(e_l)"
VECTORS_B = "v(ref) v(xcore.fdiv) v(clk_out) i(vdd) v(xcore.ckp) v(e_l) v(lock_flag) v(l_bst1) v(l_bst0)"
PHASE_CSV = "agree_phase.csv"

# the settling comparison, fixed before the runs (doc/loop_bench.md)
STEP_APART = 8          # cycles a step-down may come apart: a quarter of a gear's 32-cycle hold
SLEW_CYCLES = 5         # cycles 0 to 4 at x16, before the first zero crossing
MIN_GEAR = 16           # cycles a gear's rms and sum need
MIN_X1 = 32             # cycles at x1 that both sides must have had
GEARS = (16, 4, 1)
PHASE_COLUMNS = ("cycle", "model_phase_error_ps", "transistor_phase_error_ps")


def spur_dbc(t, v, t0, t1, carrier, offset, points=2 ** 16):
    """The larger sideband at carrier +- offset against the carrier, in dBc, from a
    Blackman-Harris-windowed FFT of v over [t0, t1] (a whole number of reference cycles). The
    window's sidelobes lie below -90 dB, so a carrier off its bin does not leak into the
    sidebands' bins as a rectangular window's would. Each line is the largest bin within +-2
    bins of its frequency (the window's main lobe)."""
    if t1 - t0 < 4 / offset:
        raise ValueError("the spur window is shorter than four reference cycles")
    grid = np.linspace(t0, t1, points, endpoint=False)
    n = np.arange(points)
    w = (0.35875 - 0.48829 * np.cos(2 * np.pi * n / points) + 0.14128 * np.cos(4 * np.pi * n / points)
         - 0.01168 * np.cos(6 * np.pi * n / points))
    spectrum = np.abs(np.fft.rfft(np.interp(grid, t, v) * w))

    def line(freq):
        k = int(round(freq * (t1 - t0)))
        if k + 3 > len(spectrum):
            raise ValueError(f"{freq:.4g} Hz lies above the FFT's range")
        return spectrum[max(k - 2, 0):k + 3].max()

    return 20 * math.log10(max(line(carrier - offset), line(carrier + offset)) / line(carrier))


def phase_divider(vdd):
    """Run A's divide-by-16, a function of the behavioural oscillator's phase v(bph) (ring
    cycles): fdiv rises where the phase passes 16k + 0.3/(2 pi), 50 % duty, a 70 ps edge
    through 300 Ohm. An XSPICE divider fed by an adc_bridge moves each edge to the next time
    step, up to 25 ps of error at the detector, which is ten times the loop's proportional
    step. The Johnson count is an XSPICE counter on fdiv, reset while run is low, as vr_div's is: its
    edges may move by a time step, which the count window does not see."""
    return f"""* run A: the divider as a function of the oscillator's phase
bdv fdiv_b vss v = {{{vdd / 2} + {vdd / 2}*tanh(100*sin(2*pi*(v(bph) - 0.3/(2*pi))/{N_DIV}))}}
rdv fdiv_b fdiv 300
.model jadc adc_bridge (in_low={0.45 * vdd:.4f} in_high={0.55 * vdd:.4f} rise_delay=1p fall_delay=1p)
.model jdff d_dff (clk_delay=50p set_delay=50p reset_delay=50p rise_delay=50p fall_delay=50p)
.model jinv d_inverter (rise_delay=10p fall_delay=10p)
.model jdac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15 t_rise=100p t_fall=100p)
ajadc [fdiv run] [jclk jrun] jadc
ajrst jrun jrst jinv
ajinv jq7 jq7b jinv
""" + "\n".join(f"ajq{i} {'jq7b' if i == 0 else f'jq{i - 1}'} jclk null jrst jq{i} null jdff" for i in range(8)) + f"""
ajdac [{" ".join(f"jq{i}" for i in range(8))}] [{" ".join(f"j{i}" for i in range(8))}] jdac
"""


def first_reference(fdiv, e0, drive, phase0):
    """The reference source's first edge: ref at vr_core's pin phase0 away from fdiv's second
    rising edge, on the side that the detector's power-up bit already reports (e = 1: ring fast,
    fdiv early), so the logic's first sample of e, taken before the detector has sampled once,
    is no false reversal. It moves a cycle earlier at a time while fdiv's first edge still meets
    it: at slow vr_div's first edge comes at 33 ns, and a reference edge before it found no fdiv
    edge and gave the detector a false first decision."""
    delay = fdiv[1] - (-1 if e0 else 1) * phase0 - drive
    while delay > T_REF + 2e-9 and delay - T_REF > fdiv[0] - drive - T_REF / 2:
        delay -= T_REF
    return delay


def pause_bit(levels):
    """The Johnson count bit that fdiv's first edge leaves and its second changes, and the
    level it takes, from the count's bits j0..j7 at the start: j0 takes not j7, each other bit
    the one below. Every one of the 256 states has such a bit."""
    if len(levels) != 8:
        raise ValueError(f"{len(levels)} Johnson count bits, not 8")

    def step(bits):
        return [not bits[7]] + list(bits[:7])

    first = step(levels)
    second = step(first)
    for k in range(8):
        if first[k] == levels[k] and second[k] != first[k]:
            return k, second[k]
    raise ValueError("no count bit changes at fdiv's second edge alone")


def start_levels(start, names, vdd, inverses=None):
    """Logic levels of the named nodes in a start state's .ic lines. A node between 10 % and 90 %
    of vdd takes the opposite of its inverse's level (the inverter that the latch drives), when
    one is named and sits at a logic level; a node missing, or with neither at a level, fails."""
    found = dict(re.findall(r"v\(([^)]+)\)=(\S+)", start))

    def level(name):
        if name not in found:
            raise ValueError(f"the start state has no {name}")
        value = float(found[name])
        return None if 0.1 * vdd < value < 0.9 * vdd else value > vdd / 2, value

    levels = []
    for k, name in enumerate(names):
        bit, value = level(name)
        if bit is None and inverses:
            inverse, _ = level(inverses[k])
            bit = None if inverse is None else not inverse
        if bit is None:
            raise ValueError(f"{name} starts at {value:.3g} V, no logic level")
        levels.append(bit)
    return levels


class Plan:
    """Stages run by workers, two unless told. Each worker takes the first stage in the plan's
    order whose inputs are done; a stage that fails stops the other workers' ngspice and the plan."""

    def __init__(self, bench, workers=2):
        self.bench = bench
        self.workers = workers
        self.stages = []
        self.results = {}
        self.taken = set()
        self.running = 0
        self.error = None
        self.condition = threading.Condition()
        self.origin = time.monotonic()

    def add(self, name, work, *needs):
        self.stages.append((name, work, needs))

    def next_stage(self):
        with self.condition:
            while self.error is None:
                for name, work, needs in self.stages:
                    if name not in self.taken and all(n in self.results for n in needs):
                        self.taken.add(name)
                        self.running += 1
                        return name, work, needs
                if len(self.taken) == len(self.stages):
                    return None
                if self.running == 0:
                    self.error = RuntimeError("the plan has stages whose inputs no stage gives")
                    self.condition.notify_all()
                    break
                self.condition.wait()
            return None

    def worker(self):
        while (stage := self.next_stage()) is not None:
            name, work, needs = stage
            begin = time.monotonic()
            try:
                result = work(*(self.results[n] for n in needs))
            except BaseException as error:
                with self.condition:
                    self.error = self.error or error
                    self.running -= 1
                    self.condition.notify_all()
                self.bench.stop()
                return
            print(f"stage {name}: {time.monotonic() - begin:.1f} s wall from {begin - self.origin:.1f} s",
                  file=sys.stderr, flush=True)
            with self.condition:
                self.results[name] = result
                self.running -= 1
                self.condition.notify_all()

    def run(self):
        workers = [threading.Thread(target=self.worker) for _ in range(self.workers)]
        for worker in workers:
            worker.start()
        for worker in workers:
            worker.join()
        if self.error is not None:
            raise self.error
        return self.results


class Bench:
    def __init__(self):
        self.dir = Path(env("SIGNOFF_DIR"))
        self.header = Path(env("SIGNOFF_HEADER"))
        self.netlist = Path(env("SIGNOFF_NETLIST"))
        self.vdd = float(env("SIGNOFF_VDD"))
        self.corner = env("SIGNOFF_CORNER")
        try:
            kit = spice.kit_cells(KIT_CELLS, self.netlist.read_text())
        except ValueError as error:
            fail(str(error))
        (self.dir / "kit_cells.spice").write_text("* kit cells used by the loop decks, copied from the kit at run time\n" + kit)
        self.core = {"full": ROOT / ("bench/dev/vr_core_behav.spice" if BEHAVIOURAL else "analog/vr_core.spice")}
        self.core_name = "vr_core_behav" if BEHAVIOURAL else "vr_core"
        self.spice = spice.Runner(self.dir)
        self.blocks = None

    # ---- decks ----
    def ngspice(self, name, body, core="full", data=True, klu=False):
        includes = [self.header, self.netlist, self.dir / "kit_cells.spice", ROOT / "bench/div_ckload.spice", self.core[core]]
        # reltol 1e-3 (ngspice's default): 1e-4 tripled the run time; the step stays under TMAX.
        # KLU and reltol 2e-3 take 60 % off run B, and what they move lies within its own scatter.
        options = (f".options reltol={RELTOL_B:g} klu" if klu else ".options reltol=1e-3") + "\n"
        self.spice.run(name, spice.deck_text(f"loop bench: {name} at {self.corner}", includes, options, body))
        return np.loadtxt(self.dir / f"{name}.txt") if data else None

    def stop(self):
        self.spice.stop()
        if self.blocks is not None:
            self.blocks.spice.stop()

    def tran(self, name, body, vectors, stop, core="full", ic="", stop_when="", klu=False):
        saved = " ".join(dict.fromkeys(re.findall(r"[iv]\([^)]*\)", vectors)))
        return self.ngspice(name, f"""{body}
{ic}
* keep only what the figures use: the whole state of vr_core for 1 us is gigabytes
.save {saved}
.tran 10p {stop:.6g} 0 {TMAX_A if core == "a" else TMAX:.3g}
.control
{stop_when}
run
wrdata {name}.txt {vectors}
.endc""", core, klu=klu)

    def around_core(self, core="full"):
        """vr_core, its load and the reference's drivers; run A's core has no output buffer to load."""
        load = """xload clk_out 0 0 vddt vddt clk_tile sky130_fd_sc_hd__clkbuf_16
* wire load estimate of the output route: the specification's 100 fF
cload clk_out 0 100f
""" if core == "full" else ""
        return f"""
vdd vdd 0 {self.vdd}
* the tile's side: reference drivers and the clkbuf_16 load, outside the power figure
vddt vddt 0 {self.vdd}
xcore vdd 0 ref clk_out ref_l e_l j0_l j1_l j2_l j3_l j4_l j5_l j6_l j7_l
+ l_band0 l_band1 l_band2 l_trim0 l_trim1 l_trim2 l_trim3 l_trim4 l_pen l_bst0 l_bst1
+ l_d0 l_d1 l_d2 l_d3 l_d4 l_d5 l_fine l_ien l_irst l_m0 l_m1 l_m2 l_m3 l_m4 l_run {self.core_name if core == "full" else "vr_core_a"}
{load}xrd1 refsrc 0 0 vddt vddt refb sky130_fd_sc_hd__clkinv_4
xrd2 refb 0 0 vddt vddt ref sky130_fd_sc_hd__clkinv_4
"""

    def ic(self, vdiff, ring=True):
        if BEHAVIOURAL:
            return f".ic v(xcore.vd)={vdiff:.6f} v(xcore.vdf)={vdiff:.6f}"
        lines = [f"v({n})={self.vdd / 2 + vdiff / 2:.6f}" for n in DAC_NODES_P]
        lines += [f"v({n})={self.vdd / 2 - vdiff / 2:.6f}" for n in DAC_NODES_N]
        # The logic holds run high from t = 0: the ring starts from a valid state.
        return ".ic " + " ".join(lines) + ("\n.ic v(xcore.xring.p1)=0" if ring else "")

    def held(self, band, trim, preset=False, locked=False):
        """Sources holding the logic's outputs. For a frequency: pen = 0, ien = 0, irst = 0, fine,
        N = 16, run rising at 1 ns. With preset: the outputs of the logic's preset (ACQ: pen on,
        boost 16, fine range, DAC on at code 0, run high; locked: boost 1), for the closed-loop
        decks' start state."""
        level = {"pen": 0, "bst1": 0, "bst0": 0, "fine": 1, "ien": 0, "irst": 0}
        if preset:
            level |= {"pen": 1, "bst1": 0 if locked else 1, "ien": 1, "run": 1}
        level |= {f"band{i}": (band >> i) & 1 for i in range(3)} | {f"trim{i}": (trim >> i) & 1 for i in range(5)}
        level |= {f"d{i}": 0 for i in range(6)} | {f"m{i}": (N_DIV >> i) & 1 for i in range(5)}
        lines = [f"vl_{name} l_{name} 0 {self.vdd * value:g}" for name, value in level.items()]
        if not preset:
            lines.append(f"vl_run l_run 0 pulse(0 {self.vdd} 1n 100p 100p 1 2)")
        return "\n".join(lines + ["vrefsrc refsrc 0 0"])

    def start_state(self, band, trim, vdiff, core, locked=False):
        """The closed-loop decks' initial state: the operating point of vr_core with the logic's
        outputs held at the preset's values and the integrators at V_diff, as .ic on every node
        but the logic's outputs. The d_cosim outputs are all 0 at ngspice's operating point, so
        without this the DAC's reference (about 8 pF of gates fed by 0.15 uA in the fine range),
        its CM loop and vr_prop's trim chain would start from the all-zero codes and take
        microseconds to reach the preset."""
        body = self.around_core(core)
        # ngspice's op ignores .ic (and the integrators have no DC solution of their own), so
        # the start state is the initial solution of a 1 ps transient, which honours .ic and is
        # printed in the log.
        self.ngspice(f"op_{core}", f"""{body}
{self.held(band, trim, preset=True, locked=locked)}
{self.ic(vdiff, ring=(core == "full"))}{chr(10) + ".ic v(xcore.bph)=0" if core == "a" else ""}
.tran 1p 2p
.control
run
.endc""", core, data=False)
        text = (self.dir / f"op_{core}.log").read_text(errors="replace")
        if "Initial Transient Solution" not in text:
            fail(f"op_{core} printed no initial transient solution")
        table = text.split("Initial Transient Solution", 1)[1]
        pairs = re.findall(r"(?m)^(\S+)\s+(-?\d[\d.]*(?:e[-+]\d+)?)\s*$", table[:400000])
        nodes = [(n, v) for n, v in pairs if "#" not in n and not n.startswith("l_") and n not in ("refsrc",)]
        if len(nodes) < 50:
            fail(f"the initial solution op_{core} gave {len(nodes)} node voltages")
        lines = [f".ic v({n})={float(v):.6g}" for n, v in nodes]
        if core == "a":
            lines.append(".ic v(xcore.bph)=0")
        return "\n".join(lines)

    # ---- 1. preset and the ring's fit ----
    def ring_only(self, band, trim, vdiff, istv_ua):
        """The ring with what sets its frequency in vr_core (vr_buf into the tile's clkbuf_16,
        vr_div's input stage, vr_prop off on istv, vr_bias), its control held through the RC
        filter's 16 kOhm; istv_ua pushes a test current into istv (the gain of the proportional path)."""
        bits = {f"band{i}": (band >> i) & 1 for i in range(3)} | {f"trim{i}": (trim >> i) & 1 for i in range(5)}
        bits |= {"pen": 0, "bst0": 0, "bst1": 0}
        return "\n".join(f"v{name} {name} 0 {self.vdd * value:g}" for name, value in bits.items()) + f"""
vdd vdd 0 {self.vdd}
vddt vddt 0 {self.vdd}
vrun run 0 pulse(0 {self.vdd} 1n 100p 100p 1 2)
vvcp vcps 0 {self.vdd / 2 + vdiff / 2:.6f}
vvcn vcns 0 {self.vdd / 2 - vdiff / 2:.6f}
rvcp vcps vcp 16k
rvcn vcns vcn 16k
iistv 0 istv {istv_ua}u
xbias vdd 0 0 ib_bbpd ib_prop ib_dac ib_ring vr_bias
* the detector's and DAC's bias inputs, as diode-connected loads
xdbb ib_bbpd ib_bbpd 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xddc ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xprop vdd 0 pen pen trim0 trim1 trim2 trim3 trim4 bst0 bst1 ib_prop istv vr_prop
xring vdd 0 vcp vcn istv band0 band1 band2 run ib_ring ckp ckn vr_ring
xbuf vdd 0 ckp ckn clk_out vr_buf
xload clk_out 0 0 vddt vddt clk_tile sky130_fd_sc_hd__clkbuf_16
cload clk_out 0 100f
xdivin vdd 0 ckp vr_div_ckload
"""

    def ring_at(self, band, trim, vdiff, name, core=False, istv_ua=0.0):
        """Frequency (and mean v(istv)) of the ring, the logic's outputs held (pen = 0): in the
        ring-only deck, or with core = True in vr_core itself (the DAC holding, ien = 0)."""
        if BEHAVIOURAL or core:
            body, ck, istv = self.around_core() + self.held(band, trim), "xcore.ckp", "v(xcore.istv)"
            ic = self.ic(vdiff, ring=False)
        else:
            body, ck, istv, ic = self.ring_only(band, trim, vdiff, istv_ua), "ckp", "v(istv)", ""
        if BEHAVIOURAL:
            istv = "v(xcore.vd)"
        data = self.tran(name, body, f"v({ck}) {istv}", CORE_RUN if core else RING_RUN, ic=ic)
        t = data[:, 0]
        rises = crossings(t, data[:, 1], self.vdd / 2)
        rises = rises[rises > 8e-9]
        if len(rises) < 6:
            fail(f"{name}: the ring did not run (band {band}, V_diff {vdiff:+.3f} V)")
        window = (t >= rises[0]) & (t <= rises[-1])
        return (len(rises) - 1) / (rises[-1] - rises[0]), float(np.mean(data[window, 3]))

    def preset(self, trim):
        """Band nearest 800 MHz at V_diff = 0 (walking from band 4), V_diff by the secant method
        to 0.02 % in the ring-only deck, then to 0.005 % in vr_core; and the ring's fit."""
        band, v1, kv, found = self.ring_search(trim)
        fit = {"kv_hz_v": kv}
        if not BEHAVIOURAL:
            fit |= self.istv_fit(band, trim, v1)
        v1, fc, vistv = self.core_finish(band, trim, v1, kv)
        fit |= {"f0_hz": fc, "vdiff0_v": v1, "vistv_v": vistv}
        return band, v1, fc, found, fit

    def ring_search(self, trim):
        found, band = {}, 4
        while 0 <= band <= 7 and band not in found:
            found[band] = self.ring_at(band, trim, 0.0, f"preset_b{band}")[0]
            band += 1 if found[band] < F_TARGET else -1
        band = min(found, key=lambda b: abs(math.log(found[b] / F_TARGET)))
        v0, f0 = 0.0, found[band]
        v1 = 0.1 if f0 < F_TARGET else -0.1
        f1 = self.ring_at(band, trim, v1, "preset_v1")[0]
        for step in range(2, 6):
            if abs(f1 / F_TARGET - 1) < 2e-4:
                break
            v0, f0, v1 = v1, f1, max(-0.4, min(0.4, v1 + (F_TARGET - f1) * (v1 - v0) / (f1 - f0)))
            f1 = self.ring_at(band, trim, v1, f"preset_v{step}")[0]
        return band, v1, (f1 - f0) / (v1 - v0), found

    def istv_fit(self, band, trim, vdiff):
        """The ring's gain to the current that vr_prop pushes into istv, and istv's resistance."""
        fp, vp = self.ring_at(band, trim, vdiff, "preset_istv_p", istv_ua=1.0)
        fm, vm = self.ring_at(band, trim, vdiff, "preset_istv_m", istv_ua=-1.0)
        return {"ki_hz_a": (fp - fm) / 2e-6, "ristv_ohm": (vp - vm) / 2e-6}

    def core_finish(self, band, trim, vdiff, kv):
        """The ring-only deck differs from vr_core by a few 0.1 % (the bias's other loads, the
        DAC's common mode): finish in vr_core itself."""
        for step in range(3):
            fc, vistv = self.ring_at(band, trim, vdiff, f"preset_core{step}", core=True)
            if abs(fc / F_TARGET - 1) < 5e-5 or BEHAVIOURAL:
                break
            vdiff = max(-0.4, min(0.4, vdiff + (F_TARGET - fc) / kv))
        return vdiff, fc, vistv

    # ---- 2. the logic ----
    def build_logic(self, band, trim, locked=False):
        """The logic preset in ACQ at x16, or with locked in LOCK at x1. vlnggen names its library
        after the first *.v argument; with *.sv sources it writes '.so'."""
        name = "vr_cosim_lock" if locked else "vr_cosim"
        folder = self.dir / ("logic_lock" if locked else "logic")
        folder.mkdir(exist_ok=True)
        sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "tb/vr_cosim.sv")]
        args = ["ngspice", "vlnggen", "--", "--top-module", "vr_cosim", "-GPRESET=1", f"-GP_LOCKED={int(locked)}",
                f"-GP_BAND={band}", f"-GP_TRIM={trim}", f"-GP_N={N_DIV}"] + os.environ.get("LOOP_VLARGS", "").split() + sources
        with open(folder / "vlnggen.log", "w") as out:
            subprocess.run(args, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        if not (folder / ".so").is_file():
            fail(f"Verilating the logic gave no library; see {folder / 'vlnggen.log'}")
        (folder / ".so").rename(self.dir / f"{name}.so")
        return f"{name}.so"

    # ---- 3. the behavioural oscillator and divider of run A ----
    def behavioural_core(self, fit):
        """vr_core with xring and xdiv replaced by a behavioural oscillator fitted at this corner
        and a divide-by-16 of its phase; every other block stays on transistors. The output buffer
        and the ring's loads go: they load only the oscillator's outputs, which nothing else on
        transistors sees, and resolving them at 800 MHz took most of the run's time. fout comes
        from the phase, v(bph)."""
        text = self.core["full"].read_text()
        ring = f"""* run A (settling run of the two-run form): behavioural oscillator fitted at this corner
*   f = run * (f0 + kv*(V_vtoi - V_diff0) + ki*i_prop), V_vtoi the V_diff at the ring through its V-to-I pole,
*   i_prop the current vr_prop pushes into istv
*   istv: the ring's master diode as its voltage at the preset and its measured resistance
*   f0 {fit['f0_hz']:.6g} Hz, kv {fit['kv_hz_v']:.6g} Hz/V, ki {fit['ki_hz_a']:.6g} Hz/A, V_diff0 {fit['vdiff0_v']:.6g} V,
*   v(istv) {fit['vistv_v']:.6g} V, r(istv) {fit['ristv_ohm']:.6g} Ohm (ring-only and vr_core decks of this run)
*   V_diff through the ring's V-to-I pole, {fit['vtoi_tau_s']:.4g} s (the model's pole deck of this run)
ristv istv istv_b {max(fit['ristv_ohm'], 1.0):.6g}
vistv istv_b vss {fit['vistv_v']:.6g}
bvtoi vtoi_in vss v = {{v(vcp) - v(vcn)}}
rvtoi vtoi_in vtoi 1k
cvtoi vtoi vss {fit['vtoi_tau_s'] / 1e3:.6g}
bph vss bph i = {{(v(run) > {self.vdd / 2}) * ({fit['f0_hz']:.9g} + {fit['kv_hz_v']:.9g}*(v(vtoi) - {fit['vdiff0_v']:.9g}) + {fit['ki_hz_a']:.9g}*i(vistv))}}
cph bph vss 1
* the ring's ib diode (its size in vr_ring) and the gate load of its V-to-I on vcp, vcn
xibr ib_ring ib_ring vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
cring_vcp vcp vss 30f
cring_vcn vcn vss 30f
"""
        text = re.sub(r"(?m)^xring .*$", lambda m: ring, text)
        text = re.sub(r"(?m)^xdiv .*$", lambda m: phase_divider(self.vdd), text)
        text = re.sub(r"(?m)^xbuf .*$", "* no output buffer: clk_out held low\nrclk clk_out vss 1k", text)
        text = text.replace(".subckt vr_core ", ".subckt vr_core_a ").replace(".ends vr_core", ".ends vr_core_a")
        path = self.dir / "vr_core_a.spice"
        path.write_text("* vr_core for run A, written by bench/loop.py at run time\n" + text)
        self.core["a"] = path

    # ---- 4. closed-loop runs ----
    def loop_deck(self, so, start, delay, stop, name, vectors, core, stop_when="", klu=False):
        body = self.around_core(core) + f"""
vrefsrc refsrc 0 pulse(0 {self.vdd} {delay:.6g} 100p 100p {T_REF / 2 - 100e-12:.6g} {T_REF:.6g})
* constant bus inputs of the logic: reset released, no register writes (the wrapper's presets hold)
vrstn rstn_a 0 {self.vdd}
vzero zero_a 0 0
.model adcb adc_bridge (in_low={0.45 * self.vdd:.4f} in_high={0.55 * self.vdd:.4f} rise_delay=1p fall_delay=1p)
aadc [ref_l rstn_a e_l j7_l j6_l j5_l j4_l j3_l j2_l j1_l j0_l{" zero_a" * 11}]
+ [{" ".join(LOGIC_IN)}] adcb
.model cosim d_cosim (simulation="./{so}" delay=100p)
alogic [{" ".join(LOGIC_IN)}] [{" ".join(f"o_{n}" for n in LOGIC_OUT)} o_lock] cosim
.model dacb dac_bridge (out_low=0 out_high={self.vdd} out_undef={self.vdd / 2} input_load=1e-15 t_rise=100p t_fall=100p)
adac [{" ".join(f"o_{n}" for n in LOGIC_OUT)}] [{" ".join(f"l_{n}" for n in LOGIC_OUT)}] dacb
* the lock flag, watched only
adacl [o_lock] [lock_flag] dacb
"""
        return self.tran(name, body, vectors, stop, core=core, ic=start, stop_when=stop_when, klu=klu)

    def probe(self, so, start, core, name, pause=False, klu=False):
        """The loop deck with the reference's first edge late (at PROBE_REF): fdiv's first edges,
        the detector's power-up bit, and the delay from the reference source to ref at vr_core
        (the kit drivers). Until the reference's first edge the logic holds its outputs, so a
        closed-loop run follows this one exactly up to there. With pause the run stops once the
        Johnson count has taken fdiv's second edge, and gives no delay."""
        vectors = "v(xcore.fdiv) v(e_l) v(ref)"
        stop = ""
        if pause:
            # a latch's output can sit at a weak level in the start state (1.50 V at tt, trim 24)
            # while the inverter that it drives is at a rail
            bit, level = pause_bit(start_levels(start, [f"xcore.j{k}" for k in range(8)], self.vdd,
                                                [f"xcore.xdiv.jn{k}" for k in range(8)]))
            vectors += f" v(xcore.j{bit})"
            stop = f"stop when v(xcore.j{bit}) {'>' if level else '<'} {self.vdd / 2:g}"
        data = self.loop_deck(so, start, PROBE_REF, PROBE_REF + 2e-9, name, vectors, core, stop_when=stop, klu=klu)
        fdiv = crossings(data[:, 0], data[:, 1], self.vdd / 2)
        if pause and len(fdiv) < 2:
            # a count bit that moved before fdiv's second edge (a reset at the start) ends the
            # pause early: the probe then runs to its end
            print(f"{name}: paused before fdiv's second edge, run again whole", file=sys.stderr, flush=True)
            fdiv, e0, _ = self.probe(so, start, core, f"{name}_whole", klu=klu)
            return fdiv, e0, None
        if len(fdiv) < 2 or fdiv[1] > PROBE_REF:
            fail(f"fdiv did not rise twice before the reference's first edge in {name}")
        e0 = data[0, 3] > self.vdd / 2
        if pause:
            print(f"{name}: paused at {data[-1, 0] * 1e9:.2f} ns, fdiv's second edge at {fdiv[1] * 1e9:.2f} ns",
                  file=sys.stderr, flush=True)
            return fdiv, e0, None
        ref = crossings(data[:, 4], data[:, 5], self.vdd / 2)
        if len(ref) < 1:
            fail(f"ref did not rise in {name}")
        return fdiv, e0, ref[0] - PROBE_REF

    def initial(self, band, trim, vdiff, core, locked=False):
        # the development deck's behavioural core has no slow nodes: its .ic alone serves
        return self.ic(vdiff) if BEHAVIOURAL else self.start_state(band, trim, vdiff, core, locked)

    def closed(self, so, band, trim, vdiff, core, name, cycles, phase0, vectors, locked=False):
        start = self.initial(band, trim, vdiff, core, locked)
        fdiv, e0, drive = self.probe(so, start, core, f"probe_{name}")
        return self.run_from(so, start, fdiv, e0, drive, core, name, cycles, phase0, vectors)

    def run_from(self, so, start, fdiv, e0, drive, core, name, cycles, phase0, vectors, klu=False):
        delay = first_reference(fdiv, e0, drive, phase0)
        data = self.loop_deck(so, start, delay, delay + cycles * T_REF + 2e-9, name, vectors, core, klu=klu)
        return {key: data[:, 2 * k + 1] for k, key in enumerate(vectors.split())} | {"t": data[:, 0]}, delay

    # ---- 5. figures ----
    @staticmethod
    def need(d, names, run):
        missing = [n for n in names if n not in d]
        if missing:
            fail(f"{run} has no {', '.join(missing)}")

    def phase_errors(self, d):
        """The reference edges that have an fdiv edge within half a cycle, the phase error at
        each (fdiv less ref), and how many reference edges were left out for want of one."""
        self.need(d, ["t", "v(ref)", "v(xcore.fdiv)"], "the run")
        r = crossings(d["t"], d["v(ref)"], self.vdd / 2)
        f = crossings(d["t"], d["v(xcore.fdiv)"], self.vdd / 2)
        if len(r) < 3 or len(f) < 3:
            fail(f"too few edges: {len(r)} reference and {len(f)} fdiv")
        err = np.array([f[np.argmin(np.abs(f - edge))] - edge for edge in r])
        kept = np.abs(err) < T_REF / 2
        return r[kept], err[kept], int(np.sum(~kept))

    def settling(self, d, tag, detector_offset=0.0):
        """phase_err_ps, fout_mhz, lock_time_us over the last LAST reference cycles, the phase
        error less the detector's offset (s). fout from run A's phase v(xcore.bph), in ring
        cycles, or else from clk_out's edges."""
        t = d["t"]
        r, raw, left = self.phase_errors(d)
        if left:
            fail(f"{tag}: {left} reference edges have no fdiv edge within half a cycle")
        err = raw - detector_offset
        if len(r) < LAST + 5:
            fail(f"{tag}: too few reference edges ({len(r)})")
        t0, t1 = r[-LAST - 1], r[-1]
        if "v(xcore.bph)" in d:
            fout = (np.interp(t1, t, d["v(xcore.bph)"]) - np.interp(t0, t, d["v(xcore.bph)"])) / (t1 - t0)
        else:
            o = crossings(t, d["v(clk_out)"], self.vdd / 2)
            o = o[(o >= t0) & (o <= t1)]
            if len(o) < 2:
                fail(f"{tag}: clk_out did not run over the last {LAST} reference cycles")
            fout = (len(o) - 1) / (o[-1] - o[0])
        inside = np.abs(err) <= LOCK_PS * 1e-12
        settled = [k for k in range(len(err)) if inside[k:].all()]
        np.savetxt(self.dir / f"phase_error_{tag}.csv", np.column_stack([r - r[0], raw * 1e12]), delimiter=",",
                   header="time_s,phase_error_ps (fdiv minus ref at the detector's inputs)", comments="")
        step = max(1, len(t) // 4000)
        vd = d[list(d)[4]]                      # the fifth vector: V_diff at the ring
        np.savetxt(self.dir / f"vdiff_{tag}.csv", np.column_stack([t[::step], vd[::step]]), delimiter=",", header="time_s,vdiff_v", comments="")
        return {"phase_err_ps": float(np.max(np.abs(err[-LAST:])) * 1e12), "fout_mhz": fout / 1e6,
                "lock_time_us": (r[settled[0]] - r[0]) * 1e6 if settled else None, "phase_mean_ps": float(np.mean(err[-LAST:]) * 1e12)}

    def gear_trace(self, d, r):
        """Run A's gear (16, 4 or 1) and e (0 or 1) at each reference edge in r: the logic's
        boost pins 2 ns after the edge, when its outputs have changed, and e_l 1 ns before it,
        the level that the logic takes."""
        self.need(d, ["t", "v(l_bst1)", "v(l_bst0)", "v(e_l)"], "run A")
        t = d["t"]
        high = self.vdd / 2
        bst1 = np.interp(r + 2e-9, t, d["v(l_bst1)"]) > high
        bst0 = np.interp(r + 2e-9, t, d["v(l_bst0)"]) > high
        e = np.interp(r - 1e-9, t, d["v(e_l)"]) > high
        return [16 if b1 else 4 if b0 else 1 for b1, b0 in zip(bst1, bst0)], [int(x) for x in e]

    def power_spur(self, d, t0, t1):
        t = d["t"]
        window = (t >= t0) & (t <= t1)
        power = -self.vdd * np.trapezoid(d["i(vdd)"][window], t[window]) / (t1 - t0)
        return power * 1e3, spur_dbc(t, d["v(clk_out)"] - self.vdd / 2, t0, t1, F_TARGET, F_REF)

    def transistor_run_checks(self, d):
        """Run B: the count of every division cycle, those missing from DIVISIONS_B, and the sign
        of the correction."""
        self.need(d, ["t", "v(ref)", "v(xcore.fdiv)", "v(xcore.ckp)", "v(e_l)"], "run B")
        t = d["t"]
        r, err, left = self.phase_errors(d)
        ck = crossings(t, d["v(xcore.ckp)"], self.vdd / 2)
        f = crossings(t, d["v(xcore.fdiv)"], self.vdd / 2)
        counts = [int(np.sum((ck > a) & (ck <= b))) for a, b in zip(f[:-1], f[1:])]
        judged = counts[1:]                                   # the first follows the start
        count_errors = sum(c != N_DIV for c in judged) + max(0, DIVISIONS_B - len(judged))
        # e after each reference edge (it changes at ref falling): the ring's frequency over the
        # following half cycle, where up = eb acts.
        fall = r + T_REF / 2
        rows = []
        for a in fall[:-1]:
            e = np.interp(a + 2e-9, t, d["v(e_l)"]) > self.vdd / 2
            edges = ck[(ck > a + 1e-9) & (ck < a + T_REF / 2 - 0.5e-9)]
            if len(edges) >= 3:
                rows.append((e, (len(edges) - 1) / (edges[-1] - edges[0])))
        fast = [fr for e, fr in rows if e]
        slow = [fr for e, fr in rows if not e]
        sign_ok = int(bool(fast) and bool(slow) and np.mean(fast) < np.mean(slow))
        step = (np.mean(slow) - np.mean(fast)) / 2 if fast and slow else float("nan")
        return {"count_errors": count_errors, "sign_ok": sign_ok, "step": step, "counts": counts, "r": r,
                "err": err, "left": left}

    def held_lock(self, d):
        """1 if the lock flag stayed set and the gear at x1 from the first reference edge on."""
        self.need(d, ["t", "v(ref)", "v(lock_flag)", "v(l_bst1)", "v(l_bst0)"], "run B")
        r = crossings(d["t"], d["v(ref)"], self.vdd / 2)
        if len(r) < 1:
            fail("run B has no reference edge")
        after = d["t"] >= r[0]
        high, low = self.vdd * 0.9, self.vdd * 0.1
        return int(bool(np.all(d["v(lock_flag)"][after] > high) and np.all(d["v(l_bst1)"][after] < low)
                        and np.all(d["v(l_bst0)"][after] < low)))


def trace_columns(path, names):
    """(line, values) of the named columns in each row of the model's settle trace."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise ValueError(f"no model trace: {error}") from None
    if len(rows) < 2 or not set(names) <= set(rows[0]):
        raise ValueError(f"{path} holds no {' and '.join(names)} column")
    columns = [rows[0].index(name) for name in names]
    for line, row in enumerate(rows[1:], 2):
        if len(row) != len(rows[0]):
            raise ValueError(f"{path}, line {line}: {len(row)} fields, not {len(rows[0])}")
        yield line, [row[c] for c in columns]


def trace_phase(path):
    """phase_error_s of each cycle in the model's settle trace."""
    errors = []
    for line, (text,) in trace_columns(path, ["phase_error_s"]):
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}, line {line}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}, line {line}: a cycle without an fdiv edge")
        errors.append(value)
    return errors


def trace_gears(path):
    """The gear (16, 4 or 1, from bst) and e of each cycle in the model's settle trace."""
    gears, es = [], []
    for line, (bst, e) in trace_columns(path, ["bst", "e"]):
        if bst not in ("0", "1", "2", "3") or e not in ("0", "1"):
            raise ValueError(f"{path}, line {line}: bst '{bst}' and e '{e}' are no gear and decision")
        gears.append(16 if int(bst) & 2 else 4 if int(bst) & 1 else 1)
        es.append(int(e))
    return gears, es


def side_figures(errors_ps, gears, es):
    """One side's settling figures from its phase error (ps), gear and e at each cycle: the slew
    toward zero over cycles 0 to 4 (ps a cycle), the rms error and the sum of ed (+1 for e = 1,
    -1 for e = 0) at each gear over its cycles (x16's from the error's first change of sign on),
    the rms over the last LAST cycles, each step-down as (cycle, from, to), and each gear's
    cycle count."""
    errors = np.asarray(errors_ps, float)
    n = len(errors)
    if n < LAST + SLEW_CYCLES or len(gears) != n or len(es) != n:
        raise ValueError(f"{n} phase errors, {len(gears)} gears and {len(es)} decisions: unequal or too few")
    if not np.all(np.isfinite(errors)):
        raise ValueError("a phase error that is not finite")
    if any(g not in GEARS for g in gears) or any(e not in (0, 1) for e in es):
        raise ValueError("a gear outside 16, 4, 1 or a decision outside 0, 1")
    side = np.sign(errors[0])
    if side == 0 or any(np.sign(x) != side for x in errors[:SLEW_CYCLES]) or any(g != 16 for g in gears[:SLEW_CYCLES]):
        raise ValueError(f"cycles 0 to {SLEW_CYCLES - 1} are not all at x16 on the first error's side")
    slew = -side * np.polyfit(np.arange(SLEW_CYCLES), errors[:SLEW_CYCLES], 1)[0]
    crossed = next((k for k in range(n) if np.sign(errors[k]) != side), n)
    ed = 2 * np.asarray(es) - 1
    figures = {"slew": float(slew), "rms_last": float(np.sqrt(np.mean(errors[-LAST:] ** 2))),
               "step_downs": [(k, gears[k - 1], gears[k]) for k in range(1, n) if gears[k] < gears[k - 1]]}
    for gear in GEARS:
        cycles = [k for k in range(n) if gears[k] == gear and (gear != 16 or k >= crossed)]
        figures[f"cycles_x{gear}"] = len(cycles)
        if cycles:
            figures[f"rms_x{gear}"] = float(np.sqrt(np.mean(errors[cycles] ** 2)))
            figures[f"sum_ed_x{gear}"] = int(np.sum(ed[cycles]))
    return figures


def relative_pct(model, transistor, floor=0.0):
    """|model - transistor| over |transistor| (at least floor), in %."""
    if not (math.isfinite(model) and math.isfinite(transistor)):
        raise ValueError(f"model {model:g}, transistors {transistor:g}: not a pair to compare")
    scale = max(abs(transistor), floor)
    if scale == 0:
        raise ValueError("the transistor figure is 0")
    return 100 * abs(model - transistor) / scale


def compare_settling(model, transistor):
    """The parts of settle_err_pct, model against run A, and the reasons that void the figure:
    a gear on one side only or with too few cycles, step-downs that differ in number or order
    or come more than STEP_APART cycles apart. The sum of ed is an integer count, so its error
    is taken against at least one decision."""
    voids = []
    for gear in GEARS:
        least = MIN_X1 if gear == 1 else MIN_GEAR
        counts = {"model": model[f"cycles_x{gear}"], "run A": transistor[f"cycles_x{gear}"]}
        if bool(counts["model"]) != bool(counts["run A"]):
            voids.append(f"x{gear} missing on one side ({counts['model']} cycles in the model, {counts['run A']} in run A)")
        elif min(counts.values()) < least:
            voids.append(f"x{gear} has too few cycles ({counts['model']} in the model, {counts['run A']} in run A, "
                         f"{least} needed)")
    downs_m, downs_s = model["step_downs"], transistor["step_downs"]
    if [d[1:] for d in downs_m] != [d[1:] for d in downs_s]:
        voids.append(f"the step-downs differ: model {downs_m}, run A {downs_s}")
    else:
        for (km, a, b), (ks, _, _) in zip(downs_m, downs_s):
            if abs(km - ks) > STEP_APART:
                voids.append(f"x{a} to x{b} at cycle {km} in the model and {ks} in run A, over {STEP_APART} apart")
    parts = {"slew_err_pct": relative_pct(model["slew"], transistor["slew"]),
             "rms_last_err_pct": relative_pct(model["rms_last"], transistor["rms_last"])}
    for gear in GEARS:
        if f"rms_x{gear}" in model and f"rms_x{gear}" in transistor:
            parts[f"rms_x{gear}_err_pct"] = relative_pct(model[f"rms_x{gear}"], transistor[f"rms_x{gear}"])
            parts[f"sum_ed_x{gear}_err_pct"] = relative_pct(model[f"sum_ed_x{gear}"], transistor[f"sum_ed_x{gear}"], 1)
    if not voids:
        parts["settle_err_pct"] = max(parts.values())
    return parts, voids


def model_settling(figures, cycles):
    """Lock time (None when the run never settles) and phase error from the settle case's lines."""
    found = dict(figures)
    for name in ("cycles", "settled", "phase_err_ps"):
        if name not in found:
            raise ValueError(f"the settle case printed no {name}")
    if found["cycles"] != cycles:
        raise ValueError(f"the settle case ran {found['cycles']:g} cycles, not {cycles}")
    if found["settled"] not in (0, 1):
        raise ValueError(f"settled = {found['settled']:g}")
    if found["settled"] and "lock_time_us" not in found:
        raise ValueError("the settle case settled but printed no lock_time_us")
    return {"lock": found["lock_time_us"] if found["settled"] else None, "phase": found["phase_err_ps"]}


def start_phase(first_error, size):
    """The model's preset phase error: size, on the side of the transistor run's first error,
    which the loop bench picks from the detector's power-up bit."""
    if not math.isfinite(first_error) or first_error == 0:
        raise ValueError(f"the transistor run's first phase error is {first_error:g} s")
    return math.copysign(size, first_error)


def model_phase(errors, offset):
    """The model's phase errors (s) in ps, less the detector offset, as the model takes them."""
    return [(e - offset) * 1e12 for e in errors]


def write_phase(path, model_ps, transistor_ps):
    if len(model_ps) != len(transistor_ps):
        raise ValueError(f"the model ran {len(model_ps)} cycles, the transistors {len(transistor_ps)}")
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(PHASE_COLUMNS)
        out.writerows([k, f"{m:.4f}", f"{s:.4f}"] for k, (m, s) in enumerate(zip(model_ps, transistor_ps)))


def read_phase(path):
    """The cycles and the model's and the transistors' phase errors (ps) from write_phase's file."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise ValueError(f"no phase file: {error}") from None
    if not rows or tuple(rows[0]) != PHASE_COLUMNS:
        raise ValueError(f"{path}: the header is not {','.join(PHASE_COLUMNS)}")
    if len(rows) < 2:
        raise ValueError(f"{path} holds no cycles")
    values = []
    for line, row in enumerate(rows[1:], 2):
        if len(row) != len(PHASE_COLUMNS):
            raise ValueError(f"{path}, line {line}: {len(row)} fields, not {len(PHASE_COLUMNS)}")
        try:
            values.append([float(x) for x in row])
        except ValueError:
            raise ValueError(f"{path}, line {line}: not a number in {row}") from None
    table = np.array(values)
    if not np.isfinite(table).all():
        raise ValueError(f"{path}: a value that is not finite")
    return table[:, 0], table[:, 1], table[:, 2]


def settle_comparison(blocks, band, freq, offset, errors, parameters):
    """The model's settle case from run A's preset and step against run A's phase errors
    (less the detector offset, s): the figures and the reasons for those missing."""
    values, comments = parameters
    model.write_blocks(blocks.dir, values, comments)
    comments = comments + ["no noise estimate: written for the noiseless settle case"]
    (blocks.dir / "model.params").write_text(mm.params_text(values, comments, without=mm.NOISE_NAMES))
    cycles = len(errors)
    phase0 = start_phase(errors[0], PHASE0)
    # the model starts where its own ring runs at run A's preset frequency: its ring and run A's
    # oscillator differ by some 0.01 % at one V_diff, an offset that is no part of the settling
    options = ["--band", str(band), "--trim", str(TRIM), "--fpreset", f"{freq:.1f}", "--phase0",
               f"{phase0 * 1e12:g}", "--cycles", str(cycles), "--noise", "none", "--trace", "settle_trace.csv"]
    try:
        output = blocks.model("settle", options)
    except model.NoFigure as error:
        fail(f"the model (settle) gave no figure: {error}")
    except RuntimeError as error:
        raise ValueError(str(error)) from error
    found = model_settling(output, cycles)
    model_ps = model_phase(trace_phase(blocks.dir / "settle_trace.csv"), offset)
    write_phase(blocks.dir.parent / PHASE_CSV, model_ps, errors * 1e12)
    return {"cycles": cycles, "phase0": phase0, "model": found, "model_ps": model_ps,
            "model_trace": trace_gears(blocks.dir / "settle_trace.csv"), "spice_ps": list(errors * 1e12)}


def two_runs(bench):
    """The preset, runs A and B and the model's blocks as stages of a Plan, run B's chain first."""
    blocks_dir = bench.dir / "blocks"
    blocks_dir.mkdir(exist_ok=True)
    bench.blocks = blocks = model.Bench(blocks_dir)

    def fit(ring, istv, core, pole):
        return ({"kv_hz_v": ring[2]} | istv | {"f0_hz": core[1], "vdiff0_v": core[0], "vistv_v": core[2]}
                | {"vtoi_tau_s": pole["tau"]})

    def probe_b(ring, core, so):
        start = bench.initial(ring[0], TRIM, core[0], "full", locked=True)
        return start, bench.probe(so, start, "full", "probe_run_b", pause=True, klu=True)

    def probe_a(ring, istv, core, so, pole):
        bench.behavioural_core(fit(ring, istv, core, pole))
        start = bench.initial(ring[0], TRIM, core[0], "a")
        return start, bench.probe(so, start, "a", "probe_run_a")

    def run_b(so, probe, probe_a):
        # the paused probe never reaches a reference edge: the drivers' delay is run A's probe's,
        # the same kit inverters into the same vr_core pin
        start, (fdiv, e0, _) = probe
        drive = probe_a[1][2]
        return bench.run_from(so, start, fdiv, e0, drive, "full", "run_b", CYCLES_B, 0.0, VECTORS_B, klu=True)[0]

    def run_a(so, probe):
        start, (fdiv, e0, drive) = probe
        return bench.run_from(so, start, fdiv, e0, drive, "a", "run_a", CYCLES, PHASE0, VECTORS_A)

    def settle(ring, core, run, block_ring, prop, ramps, changes, leak, history, detector, pole, delays):
        d, _ = run
        offset = detector[0]
        parameters = model.parameters(blocks, block_ring, prop, ramps, changes, leak, history, detector, "run_a",
                                      pole, delays)
        r, errors, _ = bench.phase_errors(d)
        return settle_comparison(blocks, ring[0], core[1], offset, errors - offset, parameters) | {
            "spice_trace": bench.gear_trace(d, r)}

    plan = Plan(bench)
    plan.add("ring", lambda: bench.ring_search(TRIM))
    plan.add("core", lambda ring: bench.core_finish(ring[0], TRIM, ring[1], ring[2]), "ring")
    plan.add("logic_lock", lambda ring: bench.build_logic(ring[0], TRIM, locked=True), "ring")
    plan.add("probe_b", probe_b, "ring", "core", "logic_lock")
    plan.add("logic", lambda ring: bench.build_logic(ring[0], TRIM), "ring")
    plan.add("istv", lambda ring: bench.istv_fit(ring[0], TRIM, ring[1]), "ring")
    # run A's oscillator carries the ring's V-to-I pole, the one that the model's blocks measure
    plan.add("blocks_pole", lambda ring: blocks.ring_pole(ring["band"], ring["vdiff800"]), "blocks_ring")
    plan.add("probe_a", probe_a, "ring", "istv", "core", "logic", "blocks_pole")
    plan.add("run_b", run_b, "logic_lock", "probe_b", "probe_a")
    plan.add("run_a", run_a, "logic", "probe_a")
    # the model's blocks fill the workers' gaps: the ring's two decks first, while the preset runs
    blocks.add_ring_stages(plan, "blocks_")
    plan.add("blocks_prop", lambda ring: blocks.prop(ring["vistv"][ring["band"]]), "blocks_ring")
    plan.add("blocks_ramps", blocks.dac_ramps)
    plan.add("blocks_changes", blocks.dac_changes)
    plan.add("blocks_leak", blocks.dac_leak)
    plan.add("blocks_history", lambda ring, changes: blocks.dac_codes(ring["vdiff800"], changes["zero"]["lsb"]),
             "blocks_ring", "blocks_changes")
    plan.add("blocks_detector", lambda: blocks.bbpd("run_a"))
    plan.add("blocks_delays", lambda ring: blocks.delays(ring["vistv"][ring["band"]]), "blocks_ring")
    plan.add("settle", settle, "ring", "core", "run_a", "blocks_ring", "blocks_prop", "blocks_ramps", "blocks_changes",
             "blocks_leak", "blocks_history", "blocks_detector", "blocks_pole", "blocks_delays")
    r = plan.run()
    ring, core = r["ring"], r["core"]
    preset = (ring[0], core[0], core[1], ring[3], fit(ring, r["istv"], core, r["blocks_pole"]))
    return preset, r["blocks_detector"][0], r["run_a"], r["run_b"], r["settle"]


def print_preset(band, vdiff, freq, found, fit):
    print(f"preset_band = {band}")
    print(f"preset_vdiff_v = {vdiff:.5f}")
    print(f"preset_fout_mhz = {freq / 1e6:.4f}")
    for b, f in sorted(found.items()):
        print(f"preset_f_b{b}_mhz = {f / 1e6:.2f}")
    for key, value in fit.items():
        print(f"fit_{key} = {value:.6g}", flush=True)


def print_comparison(settle, transistor):
    """settle_err_pct and its parts for the model and run A; lock time and the largest error
    over the last LAST cycles beside them, as reported figures."""
    print(f"agree_cycles = {settle['cycles']}")
    print(f"phase0_ps = {settle['phase0'] * 1e12:g}")
    print(f"agree_step_apart = {STEP_APART}")
    for name, unit in (("lock", "us"), ("phase", "ps")):
        for side, figures in (("model", settle["model"]), ("spice", transistor)):
            if figures[name] is not None:
                print(f"{side}_{name}_{unit} = {figures[name]:.4f}")
    try:
        sides = {"model": side_figures(settle["model_ps"], *settle["model_trace"]),
                 "spice": side_figures(settle["spice_ps"], *settle["spice_trace"])}
        parts, voids = compare_settling(sides["model"], sides["spice"])
    except ValueError as error:
        print(f"loop bench: no settle_err_pct: {error}", file=sys.stderr)
        return
    for side, figures in sides.items():
        print(f"{side}_slew_ps = {figures['slew']:.3f}")
        print(f"{side}_rms_last_ps = {figures['rms_last']:.3f}")
        for gear in GEARS:
            print(f"{side}_cycles_x{gear} = {figures[f'cycles_x{gear}']}")
            if f"rms_x{gear}" in figures:
                print(f"{side}_rms_x{gear}_ps = {figures[f'rms_x{gear}']:.3f}")
                print(f"{side}_sum_ed_x{gear} = {figures[f'sum_ed_x{gear}']}")
        for k, (cycle, a, b) in enumerate(figures["step_downs"], 1):
            print(f"{side}_step_down_{k}_cycle = {cycle}")
        print(f"{side} step-downs: " + (", ".join(f"x{a} to x{b} at cycle {c}" for c, a, b in figures["step_downs"])
                                       or "none"), file=sys.stderr)
    for name, value in parts.items():
        print(f"{name} = {value:.3f}")
    if voids:
        print("loop bench: no settle_err_pct: " + "; ".join(voids), file=sys.stderr)


def single_run(bench, vectors):
    """LOOP_FORM=full or the development deck: one settling run from the preset; the detector's
    offset under run A's drive is measured beside the preset."""
    with ThreadPoolExecutor(2) as pool:
        try:
            offset = None
            if not BEHAVIOURAL:
                folder = bench.dir / "blocks"
                folder.mkdir(exist_ok=True)
                bench.blocks = model.Bench(folder)
                offset = pool.submit(bench.blocks.bbpd, "run_a")
            preset = bench.preset(TRIM)
            band, vdiff = preset[:2]
            offset = 0.0 if offset is None else offset.result()[0]
            so = bench.build_logic(band, TRIM)
            d, delay = bench.closed(so, band, TRIM, vdiff, "full", "loop", CYCLES, PHASE0, vectors)
        except BaseException:
            bench.stop()
            raise
    r, _, _ = bench.phase_errors(d)
    return preset, offset, d, delay, bench.power_spur(d, r[-LAST - 1], r[-1])


def main():
    spice.bench = "loop bench"
    bench = Bench()
    try:
        if FORM == "full" or BEHAVIOURAL:
            vectors = VECTORS_A.replace("v(xcore.bph)", "v(clk_out)")
            if BEHAVIOURAL:
                vectors = vectors.replace("v(xcore.vcp)-v(xcore.vcn)", "v(xcore.vdf)")
            preset, offset, d, delay, (power, spur) = single_run(bench, vectors)
            print_preset(*preset)
            fig = bench.settling(d, "full", offset)
            print("form = 1")
        else:
            preset, offset, (d, delay), db, settle = two_runs(bench)
            print_preset(*preset)
            b = bench.transistor_run_checks(db)
            locked = bench.held_lock(db)
            power, spur = bench.power_spur(db, b["r"][0], b["r"][-1])
            fig = bench.settling(d, "a", offset)
            print("form = 2")
            print(f"count_errors = {b['count_errors']}")
            print(f"sign_ok = {b['sign_ok']}")
            print(f"b_held_lock = {locked}")
            print(f"prop_step_mhz = {b['step'] / 1e6:.4f}")
            print(f"b_phase_err_ps = {np.max(np.abs(b['err'])) * 1e12:.3f}")
            print(f"b_edges_left = {b['left']}")
            print("division cycles in run B (ring cycles): " + " ".join(str(c) for c in b["counts"]), file=sys.stderr)
    except ValueError as error:
        fail(str(error))
    for line in bench.spice.report() + (bench.blocks.spice.report() if bench.blocks else []):
        print(line, file=sys.stderr)
    if not BEHAVIOURAL:
        print(f"bbpd_offset_ps = {offset * 1e12:.4f}")
    print(f"ref_delay_ns = {delay * 1e9:.4f}")
    for name in ("phase_err_ps", "fout_mhz", "phase_mean_ps"):
        print(f"{name} = {fig[name]:.4f}")
    print(f"power_mw = {power:.4f}")
    print(f"spur_dbc = {spur:.3f}")
    print("lock_time_us = " + ("failed" if fig["lock_time_us"] is None else f"{fig['lock_time_us']:.4f}"))
    if FORM != "full" and not BEHAVIOURAL:
        print_comparison(settle, {"lock": fig["lock_time_us"], "phase": fig["phase_err_ps"]})


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Bench loop: vr_core on transistors, vanramp_logic co-simulated by d_cosim, N = 16 (800 MHz).

signoff runs this as a command bench once a corner: it includes $SIGNOFF_HEADER (models,
temperature, vdd) and $SIGNOFF_NETLIST (the blocks' schematics) in every deck it writes, and
works in $SIGNOFF_DIR. Each run measures all that it prints (benches share no results):

  1. preset: the band and V_diff that put the ring at 800 MHz at this corner, from short runs
     of vr_core with the logic's outputs held by sources (pen = 0, ien = 0), and the time of
     fdiv's first rising edge after run rises;
  2. the logic (rtl/, with the bench wrapper tb/vr_cosim.sv) Verilated with those presets;
  3. the closed loop from the presets, the reference placed for a 300 ps phase error, for a
     fixed count of reference cycles;
  4. the specification's loop.* figures over the last 20 reference cycles.

The reference reaches vr_core through kit clock buffers (real edges and source impedance); the
logic's outputs leave d_cosim through dac_bridges (100 ps edges) into vr_core's kit buffers;
vr_core's e, ref and Johnson count come back through adc_bridges. The tile's clkbuf_16 load
and the reference's drivers are on a supply of their own, outside the power figure.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
F_REF = 50e6
T_REF = 1 / F_REF
N_DIV = 16
F_TARGET = N_DIV * F_REF
CYCLES = int(os.environ.get("LOOP_CYCLES", "50"))   # reference cycles of the closed-loop run
LAST = 20                                             # cycles the figures are taken over
PHASE0 = 300e-12                                      # preset phase error: fdiv late by this
LOCK_PS = 50.0
TMAX = 25e-12                                         # >= 50 steps a ring cycle at 800 MHz
KIT_CELLS = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# Integrator and RC output nodes that the preset puts at V_diff (names in analog/vr_dac.spice).
# vr_dac holds its integrators' common mode at vdd/2.
DAC_NODES_P = ["xcore.vcp", "xcore.xdac.ip"]
DAC_NODES_N = ["xcore.vcn", "xcore.xdac.in"]
# Development decks only, never in a signoff row (bench/dev/): LOOP_CORE=behav swaps in the
# behavioural core; LOOP_CORE=behdiv keeps vr_core but for an XSPICE ripple divide-by-16.
BEHAVIOURAL = os.environ.get("LOOP_CORE") == "behav"
BEHDIV = os.environ.get("LOOP_CORE") == "behdiv"
CORE_FILE = ROOT / ("bench/dev/vr_core_behav.spice" if BEHAVIOURAL else "analog/vr_core.spice")
CORE_NAME = "vr_core_behav" if BEHAVIOURAL else "vr_core"
# The ring is started from a valid state in every deck whose logic holds run high at t = 0.
RING_IC = "" if BEHAVIOURAL else ".ic v(xcore.xring.p1)=0"
VDIFF = "v(xcore.vdf)" if BEHAVIOURAL else "v(xcore.vcp)-v(xcore.vcn)"

LOGIC_OUT = (["band2", "band1", "band0", "trim4", "trim3", "trim2", "trim1", "trim0", "pen", "bst1", "bst0"]
             + [f"d{i}" for i in range(5, -1, -1)] + ["fine", "ien", "irst"]
             + [f"m{i}" for i in range(4, -1, -1)] + ["run"])


def fail(message):
    print(f"loop bench: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: run this through signoff (signoff sim signoff/vanramp.toml loop --corner tt)")
    return value


def kit_cells(names, defined):
    """The kit's subcircuits that the decks use and the netlist lacks."""
    text = KIT_CELLS.read_text()
    out = []
    for name in names:
        if name.lower() in defined:
            continue
        match = re.search(rf"(?ims)^\.subckt {re.escape(name)} .*?^\.ends\b.*?$", text)
        if not match:
            fail(f"the kit has no {name}")
        out.append(match[0])
    return "\n".join(out)


def core_lines(vdd):
    """vr_core, its load and the reference's drivers: shared by the preset and loop decks."""
    ports = ["l_band0 l_band1 l_band2 l_trim0 l_trim1 l_trim2 l_trim3 l_trim4 l_pen l_bst0 l_bst1",
             "l_d0 l_d1 l_d2 l_d3 l_d4 l_d5 l_fine l_ien l_irst l_m0 l_m1 l_m2 l_m3 l_m4 l_run"]
    return f"""
vdd vdd 0 {vdd}
* the tile's side: reference drivers and the clkbuf_16 load, outside the power figure
vddt vddt 0 {vdd}
xcore vdd 0 ref clk_out ref_l e_l j0_l j1_l j2_l j3_l j4_l j5_l j6_l j7_l
+ {ports[0]}
+ {ports[1]} {CORE_NAME}
xload clk_out 0 0 vddt vddt clk_tile sky130_fd_sc_hd__clkbuf_16
* wire load estimate of the output route, as the specification's 100 fF
cload clk_out 0 100f
xrd1 refsrc 0 0 vddt vddt refb sky130_fd_sc_hd__clkinv_4
xrd2 refb 0 0 vddt vddt ref sky130_fd_sc_hd__clkinv_4
"""


def ic_lines(vdiff, vdd):
    if BEHAVIOURAL:
        return f".ic v(xcore.vd)={vdiff:.6f} v(xcore.vdf)={vdiff:.6f}"
    lines = [f"v({node})={vdd / 2 + vdiff / 2:.6f}" for node in DAC_NODES_P]
    lines += [f"v({node})={vdd / 2 - vdiff / 2:.6f}" for node in DAC_NODES_N]
    return ".ic " + " ".join(lines)


class Bench:
    def __init__(self):
        self.dir = Path(env("SIGNOFF_DIR"))
        self.header = Path(env("SIGNOFF_HEADER"))
        self.netlist = Path(env("SIGNOFF_NETLIST"))
        self.vdd = float(env("SIGNOFF_VDD"))
        self.corner = env("SIGNOFF_CORNER")
        defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", self.netlist.read_text().lower()))
        kit = kit_cells(["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_16",
                         "sky130_fd_sc_hd__clkinv_4"], defined)
        (self.dir / "kit_cells.spice").write_text("* kit cells used by the loop decks, copied from the kit at run time\n" + kit + "\n")
        core = CORE_FILE
        if BEHDIV:
            text = CORE_FILE.read_text()
            text = re.sub(r"(?m)^xdiv .*$", f"""* development only: an XSPICE ripple divide-by-16 in place of vr_div (Johnson count held at 0)
.model dv_adc adc_bridge (in_low={self.vdd / 2} in_high={self.vdd / 2} rise_delay=1p fall_delay=1p)
adv_in [ckp run] [dv_ck dv_run] dv_adc
.model dv_inv d_inverter (rise_delay=1p fall_delay=1p)
adv_rst dv_run dv_rst dv_inv
.model dv_tff d_tff (clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
adv_one [dv_hi] [dv_one] dv_adc
vdv_hi dv_hi 0 {self.vdd}
adv_ckb dv_ck dv_ckb dv_inv
adv_t1 dv_one dv_ckb dv_zero dv_rst dv_q1 dv_q1b dv_tff
adv_t2 dv_one dv_q1 dv_zero dv_rst dv_q2 dv_q2b dv_tff
adv_t3 dv_one dv_q2 dv_zero dv_rst dv_q3 dv_q3b dv_tff
adv_t4 dv_one dv_q3 dv_zero dv_rst dv_q4 dv_q4b dv_tff
adv_zero [dv_lo] [dv_zero] dv_adc
vdv_lo dv_lo 0 0
.model dv_dac dac_bridge (out_low=0 out_high={self.vdd} t_rise=50p t_fall=50p)
adv_out [dv_q4b] [fdiv] dv_dac
rdv_j0 j0 0 1k
rdv_j1 j1 0 1k
rdv_j2 j2 0 1k
rdv_j3 j3 0 1k
rdv_j4 j4 0 1k
rdv_j5 j5 0 1k
rdv_j6 j6 0 1k
rdv_j7 j7 0 1k""", text)
            core = self.dir / "vr_core_behdiv.spice"
            core.write_text(text)
        self.prelude = "\n".join([f'.include "{self.header}"', f'.include "{self.netlist}"',
                                  f'.include "{self.dir / "kit_cells.spice"}"', f'.include "{core}"'])

    def ngspice(self, name, body):
        deck = self.dir / f"{name}.sp"
        # reltol 1e-3 (ngspice's default) here: 1e-4 tripled the run time; the time step stays
        # under TMAX, 50 steps a ring cycle at 800 MHz.
        deck.write_text(f"* loop bench: {name} at {self.corner}\n{self.prelude}\n.options reltol=1e-3\n{body}\n.end\n")
        log = self.dir / f"{name}.log"
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.dir, stdout=out, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        bad = [line for line in text.split("\n") if re.search(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", line)]
        if done.returncode != 0 or bad:
            fail(f"ngspice failed in {name} ({log}): {bad[:3] or done.returncode}")
        return text

    # ---- 1. preset ----
    def held(self, band, trim):
        """Sources holding the logic's outputs: pen = 0, ien = 0, irst = 0, fine, N = 16, run rising at 1 ns."""
        level = {"pen": 0, "bst1": 0, "bst0": 0, "fine": 1, "ien": 0, "irst": 0}
        level |= {f"band{i}": (band >> i) & 1 for i in range(3)}
        level |= {f"trim{i}": (trim >> i) & 1 for i in range(5)}
        level |= {f"d{i}": 0 for i in range(6)}
        level |= {f"m{i}": (N_DIV >> i) & 1 for i in range(5)}
        lines = [f"vl_{name} l_{name} 0 {self.vdd * value:g}" for name, value in level.items()]
        lines.append(f"vl_run l_run 0 pulse(0 {self.vdd} 1n 100p 100p 1 2)")
        lines.append(f"vrefsrc refsrc 0 0")
        return "\n".join(lines)

    def ring_only(self, band, trim, vdiff):
        """The ring with the loads and neighbours that set its frequency in vr_core (vr_buf into
        the tile's clkbuf_16, vr_div's input, vr_prop off on istv, vr_bias), its control held by
        sources through the RC filter's 16 kOhm: a fraction of vr_core's devices, for the band
        scan."""
        bits = {f"band{i}": (band >> i) & 1 for i in range(3)} | {f"trim{i}": (trim >> i) & 1 for i in range(5)}
        bits |= {f"m{i}": (N_DIV >> i) & 1 for i in range(5)} | {"pen": 0, "bst0": 0, "bst1": 0}
        lines = [f"v{name} {name} 0 {self.vdd * value:g}" for name, value in bits.items()]
        div = ("xdiv vdd 0 ckp run m0 m1 m2 m3 m4 fdiv j0 j1 j2 j3 j4 j5 j6 j7 vr_div" if not BEHDIV else
               f"""* development only: an XSPICE ripple divide-by-16 in place of vr_div (Johnson count held at 0)
.model dv_adc adc_bridge (in_low={self.vdd / 2} in_high={self.vdd / 2} rise_delay=1p fall_delay=1p)
adv_in [ckp run] [dv_ck dv_run] dv_adc
.model dv_inv d_inverter (rise_delay=1p fall_delay=1p)
adv_rst dv_run dv_rst dv_inv
.model dv_tff d_tff (clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
adv_one [dv_hi] [dv_one] dv_adc
vdv_hi dv_hi 0 {self.vdd}
adv_ckb dv_ck dv_ckb dv_inv
adv_t1 dv_one dv_ckb dv_zero dv_rst dv_q1 dv_q1b dv_tff
adv_t2 dv_one dv_q1 dv_zero dv_rst dv_q2 dv_q2b dv_tff
adv_t3 dv_one dv_q2 dv_zero dv_rst dv_q3 dv_q3b dv_tff
adv_t4 dv_one dv_q3 dv_zero dv_rst dv_q4 dv_q4b dv_tff
adv_zero [dv_lo] [dv_zero] dv_adc
vdv_lo dv_lo 0 0
.model dv_dac dac_bridge (out_low=0 out_high={self.vdd} t_rise=50p t_fall=50p)
adv_out [dv_q4b] [fdiv] dv_dac
rdv_j0 j0 0 1k
rdv_j1 j1 0 1k
rdv_j2 j2 0 1k
rdv_j3 j3 0 1k
rdv_j4 j4 0 1k
rdv_j5 j5 0 1k
rdv_j6 j6 0 1k
rdv_j7 j7 0 1k""")
        return "\n".join(lines) + f"""
vdd vdd 0 {self.vdd}
vddt vddt 0 {self.vdd}
vrun run 0 pulse(0 {self.vdd} 1n 100p 100p 1 2)
vvcp vcps 0 {self.vdd / 2 + vdiff / 2:.6f}
vvcn vcns 0 {self.vdd / 2 - vdiff / 2:.6f}
rvcp vcps vcp 16k
rvcn vcns vcn 16k
xbias vdd 0 0 ib_bbpd ib_prop ib_dac ib_ring vr_bias
* the detector's and DAC's bias inputs, as diode-connected loads of their size
xdbb ib_bbpd ib_bbpd 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xddc ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xprop vdd 0 pen pen trim0 trim1 trim2 trim3 trim4 bst0 bst1 ib_prop istv vr_prop
xring vdd 0 vcp vcn istv band0 band1 band2 run ib_ring ckp ckn vr_ring
xbuf vdd 0 ckp ckn clk_out vr_buf
xload clk_out 0 0 vddt vddt clk_tile sky130_fd_sc_hd__clkbuf_16
cload clk_out 0 100f
{div}
"""

    def ring_at(self, band, trim, vdiff, name, core=False):
        """Frequency of the ring at a band and V_diff, logic's outputs held (pen = 0): in the
        ring-only deck, or with core = True in vr_core itself (DAC holding, ien = 0)."""
        stop = 40e-9
        if BEHAVIOURAL or core:
            body = f"""{core_lines(self.vdd)}
{self.held(band, trim)}
{ic_lines(vdiff, self.vdd)}"""
            node = "xcore.ckp"
        else:
            body = self.ring_only(band, trim, vdiff)
            node = "ckp"
        body += f"""
{RING_IC if core and not BEHAVIOURAL else ""}
.tran 10p {stop:.4g} 0 {TMAX:.3g}
.control
run
wrdata {name}.txt v({node})
.endc
"""
        self.ngspice(name, body)
        data = np.loadtxt(self.dir / f"{name}.txt")
        rises = crossings(data[:, 0], data[:, 1], self.vdd / 2)
        rises = rises[rises > 8e-9]
        if len(rises) < 6:
            fail(f"{name}: the ring did not run (band {band}, V_diff {vdiff:+.3f} V)")
        return (len(rises) - 1) / (rises[-1] - rises[0])

    def preset(self, trim):
        """Band nearest 800 MHz at V_diff = 0, then V_diff by the secant method: to 0.02 % in the
        ring-only deck, then to 0.005 % in vr_core."""
        # The bands rise monotonically: walk from band 4 towards 800 MHz until it is passed.
        found = {}
        band = 4
        while 0 <= band <= 7 and band not in found:
            found[band] = self.ring_at(band, trim, 0.0, f"preset_b{band}")
            band += 1 if found[band] < F_TARGET else -1
        band = min(found, key=lambda b: abs(math.log(found[b] / F_TARGET)))
        v0, f0 = 0.0, found[band]
        v1 = 0.1 if f0 < F_TARGET else -0.1
        f1 = self.ring_at(band, trim, v1, "preset_v1")
        for step in range(2, 6):
            if abs(f1 / F_TARGET - 1) < 2e-4:
                break
            v2 = v1 + (F_TARGET - f1) * (v1 - v0) / (f1 - f0)
            v2 = max(-0.4, min(0.4, v2))
            v0, f0 = v1, f1
            v1 = v2
            f1 = self.ring_at(band, trim, v1, f"preset_v{step}")
        # The ring-only deck's frequency differs from vr_core's by a few 0.1 % (the bias's other
        # loads, the DAC's common mode): finish in vr_core itself, with the slope found above.
        slope = (f1 - f0) / (v1 - v0)
        for step in range(3):
            fc = self.ring_at(band, trim, v1, f"preset_core{step}", core=True)
            if abs(fc / F_TARGET - 1) < 5e-5 or BEHAVIOURAL:
                break
            v1 = max(-0.4, min(0.4, v1 + (F_TARGET - fc) / slope))
        return band, v1, fc, found

    # ---- 2. the logic ----
    def build_logic(self, band, trim):
        """vlnggen names its library after the first *.v argument; with *.sv sources it writes '.so'."""
        folder = self.dir / "logic"
        folder.mkdir(exist_ok=True)
        sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "tb/vr_cosim.sv")]
        args = ["ngspice", "vlnggen", "--", "--top-module", "vr_cosim",
                "-GPRESET=1", f"-GP_BAND={band}", f"-GP_TRIM={trim}", f"-GP_N={N_DIV}"] + os.environ.get("LOOP_VLARGS", "").split() + sources
        with open(folder / "vlnggen.log", "w") as out:
            subprocess.run(args, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        if not (folder / ".so").is_file():
            fail(f"Verilating the logic gave no library; see {folder / 'vlnggen.log'}")
        (folder / ".so").rename(self.dir / "vr_cosim.so")
        return "vr_cosim.so"

    # ---- 3. the closed loop ----
    def loop_deck(self, so, vdiff, delay, stop, name, vectors):
        outs = " ".join(f"o_{n}" for n in LOGIC_OUT) + " o_lock"
        ins = "d_ref d_rstn d_e " + " ".join(f"d_j{i}" for i in range(7, -1, -1)) + " d_wr d_a1 d_a0 " + " ".join(f"d_w{i}" for i in range(7, -1, -1))
        body = f"""{core_lines(self.vdd)}
vrefsrc refsrc 0 pulse(0 {self.vdd} {delay:.6g} 100p 100p {T_REF / 2 - 100e-12:.6g} {T_REF:.6g})
* constant bus inputs of the logic: reset released, no register writes (the wrapper's presets hold)
vrstn rstn_a 0 {self.vdd}
vzero zero_a 0 0
.model adcb adc_bridge (in_low={0.45 * self.vdd:.4f} in_high={0.55 * self.vdd:.4f} rise_delay=1p fall_delay=1p)
aadc [ref_l rstn_a e_l j7_l j6_l j5_l j4_l j3_l j2_l j1_l j0_l zero_a zero_a zero_a zero_a zero_a zero_a zero_a zero_a zero_a zero_a zero_a]
+ [{ins}] adcb
.model cosim d_cosim (simulation="./{so}" delay=100p)
alogic [{ins}] [{outs}] cosim
.model dacb dac_bridge (out_low=0 out_high={self.vdd} out_undef={self.vdd / 2} input_load=1e-15 t_rise=100p t_fall=100p)
adac [{" ".join(f"o_{n}" for n in LOGIC_OUT)}] [{" ".join(f"l_{n}" for n in LOGIC_OUT)}] dacb
{ic_lines(vdiff, self.vdd)}
{RING_IC}
* keep only what the figures use: the whole state of vr_core for 1 us is gigabytes
.save {" ".join(re.findall(r"[iv]\([^)]*\)", vectors))}
.tran 10p {stop:.6g} 0 {TMAX:.3g}
.control
run
wrdata {name}.txt {vectors}
.endc
"""
        self.ngspice(name, body)
        return np.loadtxt(self.dir / f"{name}.txt")

    def probe(self, so, vdiff):
        """The loop deck with the reference held low: fdiv's first edges and the detector's
        power-up bit, which the logic reads at the first reference edge. Until that edge the
        logic holds its outputs, so the closed-loop run follows this one exactly."""
        data = self.loop_deck(so, vdiff, 1e-6, 3 * N_DIV / F_TARGET + 5e-9, "probe", "v(xcore.fdiv) v(e_l)")
        fdiv = crossings(data[:, 0], data[:, 1], self.vdd / 2)
        if len(fdiv) < 2:
            fail("fdiv rose fewer than twice in the probe run")
        return fdiv, data[0, 3] > self.vdd / 2

    def loop(self, so, vdiff, fdiv, e0):
        # The reference's first rising edge at the detector PHASE0 away from fdiv's second rising
        # edge, on the side that the detector's power-up bit already reports (e = 1: ring fast,
        # fdiv early), so that the logic's first sample of e, taken before the detector has
        # sampled once, is not a false reversal.
        sign = -1 if e0 else 1
        delay = fdiv[1] - sign * PHASE0
        delay -= round((delay - 2e-9) / T_REF - 0.5) * T_REF if delay > T_REF + 2e-9 else 0
        data = self.loop_deck(so, vdiff, delay, delay + CYCLES * T_REF + 2e-9, "loop",
                              f"v(ref) v(xcore.fdiv) v(clk_out) i(vdd) {VDIFF} v(l_pen) v(l_bst1) v(l_bst0)")
        return data, delay

    # ---- 4. figures ----
    def figures(self, data):
        t = data[:, 0]
        ref, fdiv, out, idd = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
        vd = data[:, 9]
        r = crossings(t, ref, self.vdd / 2)
        f = crossings(t, fdiv, self.vdd / 2)
        if len(r) < LAST + 5 or len(f) < LAST + 5:
            fail(f"too few edges: {len(r)} reference and {len(f)} fdiv")
        err = []
        for edge in r:
            near = f[np.argmin(np.abs(f - edge))]
            err.append(near - edge)
        err = np.array(err)
        last = err[-LAST:]
        t0, t1 = r[-LAST - 1], r[-1]
        window = (t >= t0) & (t <= t1)
        o = crossings(t, out, self.vdd / 2)
        o = o[(o >= t0) & (o <= t1)]
        fout = (len(o) - 1) / (o[-1] - o[0])
        power = -self.vdd * np.trapezoid(idd[window], t[window]) / (t1 - t0)
        inside = np.abs(err) <= LOCK_PS * 1e-12
        settled = [k for k in range(len(err)) if inside[k:].all()]
        lock_time = (r[settled[0]] - r[0]) if settled else None
        # Spur: FFT of clk_out over the last 20 whole reference cycles, carrier and +-50 MHz sidebands.
        n = 2 ** 16
        grid = np.linspace(t0, t1, n, endpoint=False)
        wave = np.interp(grid, t, out) - self.vdd / 2
        spectrum = np.abs(np.fft.rfft(wave))
        bins = np.fft.rfftfreq(n, (t1 - t0) / n)
        def peak(freq):
            k = int(round(freq * (t1 - t0)))
            return spectrum[max(k - 1, 0):k + 2].max()
        carrier = peak(F_TARGET)
        spur = 20 * math.log10(max(peak(F_TARGET - F_REF), peak(F_TARGET + F_REF)) / carrier)
        np.savetxt(self.dir / "phase_error.csv", np.column_stack([r - r[0], err * 1e12]), delimiter=",",
                   header="time_s,phase_error_ps (fdiv minus ref at the detector's inputs)", comments="")
        step = max(1, len(t) // 4000)
        np.savetxt(self.dir / "vdiff.csv", np.column_stack([t[::step], vd[::step]]), delimiter=",", header="time_s,vdiff_v", comments="")
        return {
            "phase_err_ps": float(np.max(np.abs(last)) * 1e12),
            "fout_mhz": fout / 1e6,
            "power_mw": power * 1e3,
            "spur_dbc": spur,
            "lock_time_us": None if lock_time is None else lock_time * 1e6,
            "phase_mean_ps": float(np.mean(last) * 1e12),
        }


def crossings(t, v, level):
    """Rising crossings of level, by linear interpolation."""
    above = v >= level
    k = np.nonzero(~above[:-1] & above[1:])[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def main():
    bench = Bench()
    trim = int(os.environ.get("LOOP_TRIM", "16"))
    if os.environ.get("LOOP_PRESET"):   # development decks only: skip the band scan
        band, vdiff = os.environ["LOOP_PRESET"].split(",")
        band, vdiff, found = int(band), float(vdiff), {}
        freq = bench.ring_at(band, trim, vdiff, "preset_given")
    else:
        band, vdiff, freq, found = bench.preset(trim)
    print(f"preset_band = {band}")
    print(f"preset_vdiff_v = {vdiff:.5f}")
    print(f"preset_fout_mhz = {freq / 1e6:.4f}")
    for b, f in found.items():
        print(f"preset_f_b{b}_mhz = {f / 1e6:.2f}")
    so = bench.build_logic(band, trim)
    fdiv, e0 = bench.probe(so, vdiff)
    data, delay = bench.loop(so, vdiff, fdiv, e0)
    fig = bench.figures(data)
    print(f"ref_delay_ns = {delay * 1e9:.4f}")
    for name in ("phase_err_ps", "fout_mhz", "power_mw", "spur_dbc", "phase_mean_ps"):
        print(f"{name} = {fig[name]:.4f}")
    print("lock_time_us = " + ("failed" if fig["lock_time_us"] is None else f"{fig['lock_time_us']:.4f}"))


if __name__ == "__main__":
    main()

# vr_ring and vr_buf: design notes

Blocks: analog/vr_ring.spice, analog/vr_buf.spice. Benches: bench/ring.sp, bench/buf.sp,
bench/duty.sp. Plot: bench/plot_ring.py writes doc/plots/ring_tuning.png from the ring
bench's tt log. Every figure below is from the schematic with estimated wire loads (no layout
yet), the bias current from a 10 uA bench source (fixture), vr_div's ck input stood for by a
kit inv_2.

## Measured figures

Ring bench, `signoff sim signoff/vanramp.toml ring --corner C` (one run a corner; band800,
gain, V(istv) and power are at the band and V_diff nearest 800 MHz; kistv is df/dI for
+-2 uA into istv there). Run time a corner 2m11s to 4m03s (fast).

| corner | fmin_mhz | fmax_mhz | overlap_pct | fmid_mhz | band800 | vd800_v | gain_mhz_v | kistv_mhz_ua | vistv_v | power_mw |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 295 | 1496 | 21.1 | 525 | 5 | -0.019 | 487 | 7.12 | 0.804 | 1.52 |
| slow | 286 | 1396 | 7.9 | 490 | 5 | +0.111 | 304 | 5.82 | 0.801 | 1.39 |
| fast | 316 | 1677 | 37.1 | 590 | 4 | +0.030 | 536 | 7.31 | 0.818 | 1.73 |
| sf_cold | 242 | 1284 | 24.1 | 439 | 6 | -0.092 | 523 | 7.65 | 0.794 | 1.19 |
| fs_cold | 279 | 1415 | 24.2 | 506 | 5 | +0.064 | 407 | 6.46 | 0.868 | 1.30 |

Rows range_low (<= 400), range_high (>= 800) and band_overlap (>= 5) are met at all five.
Fast/slow speed ratio (fmid): 590/490 = 1.20. Band steps (centres): 8 % to 33 % at every
corner; per band over +-0.4 V (band 5): tt -24/+21 %, slow -19/+16 %, fast -30/+27 %.
The least overlap, 7.9 % at slow, is between bands 6 and 7 (and 9.4 % between 3 and 4): above
the row but thinner than the 37 % of R3. More gm (R1 from 140 to about 105 kOhm) should widen
every band by about a third (an estimate, not simulated); not done in this pass.
Band centres at tt (MHz, V_diff 0): 391, 425, 475, 525, 696, 809, 1006, 1255 (plot:
doc/plots/ring_tuning.png, `python3 bench/plot_ring.py RUN.log doc/plots/ring_tuning.png`
with the tt run's log).

Buffer and stop/start, `signoff sim signoff/vanramp.toml buf --corner C`:

| corner | duty_pct (vr_buf alone) | power_mw | runt_pct | stop_v |
|---|---|---|---|---|
| tt | 50.10 | 0.632 | 48.8 | 0 |
| fast | 49.42 | 0.694 | 46.7 | 0 |
| sf_cold | 49.09 | 0.555 | 47.3 | 1.5e-5 |

runt_pct is the narrowest clk_out high pulse from the first start on, over four stop phases in
band 7 at +0.4 V and four in band 5 at 0 V; the narrowest is always the first pulse after a
start. slow and fs_cold were not run with the final circuit and bench (time); scratch runs
of an earlier sizing (smaller band switches) gave runt_pct 50.0 % (slow) and 48.9 % (fs_cold).

Duty at 800 MHz, ring and buffer, `signoff sim signoff/vanramp.toml duty --corner C --samples 3`:

| corner | duty_pct, samples 1..3 | fout_mhz reached | band |
|---|---|---|---|
| tt | 50.57, 49.31, 49.42 | 799.2 to 799.9 | 4, 5, 4 |
| sf_cold | 49.36, 47.63, 48.21 | 799.3 to 800.2 | 6, 6, 5 |

Row duty (46 to 54) is met on these six samples. slow, fast and fs_cold and the row's 10
samples were not run.

## Ring gain for vr_prop and vr_dac (tt, 800 MHz)

At tt, in band 5 at V_diff = -0.019 V (the bench's band800 point):
- K_V = 487 MHz/V over V_diff (slope from 0 to +0.4 V; 304 MHz/V at slow, 536 at fast).
- df/dI at istv = 7.12 MHz/uA (+-2 uA injected; 5.82 at slow, 7.65 at sf_cold).
- I_ring there = 92.5 uA (DC operating point of the same netlist with a 0 V probe in series
  with MPO, in a scratch deck not committed; 93.7 uA at V_diff 0, 67.9 / 118.8 uA at -/+0.4 V).
- Relative gain (df/f)/(dI/I_ring) = 7.12 x 92.5 / 800 = 0.82.
- V(istv) = 0.804 V (0.79 to 0.87 V over the corners): 0.8 V above ground and 1.0 V below
  vdd at tt for vr_prop's legs. For Ip = 5 to 50 nA, df/f = 0.45e-4 to 4.5e-4 at tt (0.36e-4 to 3.6e-4 at slow).

## Design failures met, causes and fixes

1. **PMOS mirrors cut off at cold, low supply.** The bias diodes and the stage sources were
   sky130_fd_pr__pfet_01v8 at L >= 0.5 um; that device's |Vt| is near 1 V at such lengths
   (a diode at 20 uA in 4 um needed 1.37 V at tt). At sf_cold (1.71 V, -40 C) the pair's
   drains sat at 0.32 V and the pair went into triode: I_ring lost most of its gm.
   Fix: every PMOS mirror and source is pfet_01v8_lvt (L 0.35 to 1 um).
2. **Pair tails in triode at V_diff = -0.4 V.** With the tails at W/L 4 and the pair at
   W/L 8, the low side's source fell to 0.14 V and I_ring bent over (-28 % / +22 %).
   Fix: tails W/L 16, lvt pair W/L 32 near weak inversion: the low source stays at 0.17 V (0.166 V at
   sf_cold) with the tail saturated; I_ring is now -27 % / +27 % and linear over +-0.4 V.
3. **f followed only half of I_ring.** The stage sources had 0.33 V of overdrive and slipped into
   triode while the node slewed, and the 2/4 um switches limited the current: -17 % / +14 %
   in f for +-23 % in I_ring. Fix: sources at about 0.15-0.2 V overdrive (NMOS W/L 72, L 0.3;
   PMOS lvt W/L 103), switches 4/8 um: df/f = 0.82 dI/I at 800 MHz (tt, final sizing).
4. **Stop latch too weak to hold the ring.** The first stop forced p1 and n1 through two series
   transistors each (an AND in the stack). At sf_cold the PMOS pair (4 um each) held n1 at only
   0.47 V against its 256 uA starved pull-down: the n ring kept oscillating while stopped
   (bumps of 0.75 V on ckp) and the first pulse after restart was 43 % of a period.
   Fix: stop = NOR(q, run) and stopb = NAND(q_b, runb) drive one forcing device each (NMOS 4 um
   on p1, PMOS 10 um on n1, matched by off dummies on the other node): p1 <= 0.1 V, n1 within
   0.15 V of vdd at every corner, no ckp movement while stopped.
5. **The band caps' floating plates remembered the stop.** With a band switch off, the cap's
   lower plate floats. While stopped, the plates under nodes held high leak to 0 V; the first
   fall after the restart drives them below ground, the switch's drain junction clamps, and for
   one transition the node sees the whole cap: the first pulse at clk_out was 43.9 % of a period
   (band 7, tt) at the first start. A transmission gate on the upper plate instead was tried
   and dropped: at mid-rail its resistance (10-20 kOhm) left the caps half-connected (band 4
   moved from 784 to 1089 MHz). Fix: a minimum NMOS (gate = the band bit) ties the floating
   plate to its node while the cap is off; the first pulse is now 48.8 % (tt), 46.7 % (fast).
6. **Band switches too resistive at 125 C.** With 0.42/0.5/1 um switches the lower plate of an
   "on" 20 fF cap swung -0.34 to +0.42 V at slow: the cap was only partly in, band 5 ran at
   978 MHz against band 6's 1043 MHz and the two bands' steps were 35 % and 7 %. Fix: switches
   1.2/1.6/3 um (R_on C <= 30 ps at slow), two fingers so that the drain junction left on the
   plate is halved; cap sizes retuned.
7. **Buffer duty skewed with the process.** The first output stage (P/N 10/4) gave 47.9 % at
   sf_cold. Fix: P/N 14/5: 49.1 to 50.1 % alone (buf bench, tt, fast, sf_cold).
8. **Bench: a failed measure voids a run.** The first duty bench ran 28 ns a step; at sf_cold one
   mismatch sample was slower than 14 cycles in that span and its run was voided. Fix: 45 ns
   a step (14 cycles down to 320 MHz). The buf bench's stop check measured a clk_out exactly at
   0 V, which signoff reads as an empty window: it now measures v(clk_out) + 1 V; its
   window had also ended before it began in band 5 (fixed: restart 5 ns after the stop).

## Left undone, limits

- Band steps are 10 % to 33 %, not the even 22 % of the blocks file: three binary switches
  cannot make eight equal ratios. The least overlap stays well above the 5 % row.
- The ring was sized with a fixed 10 uA in ib; vr_bias's own spread (+-25 %) moves every band
  by the same ratio and is not in these figures.
- vr_div's ck load is a kit inv_2 (about 5 fF) on ckp only; it shifts the duty by about -0.7 %
  (fast) to -1 % (sf_cold) against an unloaded ckp. A matching dummy on ckn can be added once
  vr_div's input is known.
- Phase noise (flicker of the starving sources) is not estimated here; the model's bench does
  that from .noise and the ISF.
- Extraction: the top band has room (see fmax at each corner) but the extracted ring's factor
  (0.45-0.8) is not measured yet.
- After a very long stop the floating-plate fix keeps the first pulse whole only within the
  corners run here; a 100 us standby at 125 C was not simulated (the bench stops for 4 ns).

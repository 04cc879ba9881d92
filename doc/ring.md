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

## Bias noise

The ring noise estimate (`bench/ring_noise.py`, method in doc/noise.md) on this netlist at tt,
band 4, V_diff +0.130 V (800.2 MHz): c = 9.4e-14 s, 1/f^3 corner 650 kHz, 49.2 ps above the loop
bandwidth (2.1 to 25 MHz), of which the bias chain gives 99.5 % of L(1 MHz). At slow (band 4,
+0.315 V): c = 6.8e-14 s, corner 449 kHz, 40.9 ps. In the same estimate the ring's stage devices alone give 2.6 ps.

| device (tt, rad^2/s^2/Hz at 1 MHz) | white | 1/f |
|---|---|---|
| vr_bias MN1 | 0.85e6 | 0.89e6 |
| master diode MN0 | 0.05e6 | 1.30e6 |
| ib diode MIB | 0.86e6 | 0.21e6 |
| tail MT1 | 0.84e6 | 0.19e6 |
| vr_bias MN2, MP4, R1, MP3, MO4 | 1.50e6 | 0.19e6 |
| MNB (copy to the PMOS bias) | 0.01e6 | 0.23e6 |

Cause: I_ring is a x10 copy of the pair's 10 uA side, so the relative noise of every 10 uA
device on the way (vr_bias, MIB, MT1, MPD1) reaches f in full, and the master diode's 1/f
moves all twelve NMOS sources at once. The pair's xhigh_po resistor shows no thermal noise in
the estimate: the kit models its body as a voltage-dependent resistor, which ngspice treats
as noiseless. Resistors whose noise matters should be high_po, whose noise is modelled.

A first set of fixes, tried on scratch copies of the netlist:
- V-to-I made differential: M1's current comes in through a 1:1 PMOS mirror and M2 sinks
  straight from istv, so istv gets i(M1) - i(M2). The tails' gate noise (vr_bias, MIB) is
  common to both sides and cancels.
- I0 from a PMOS source degenerated by about 0.45 V, a copy of a degenerated replica fed from
  ib, with a two-section RC on its gate (about 190 kOhm and 2.6 pF, 48 kOhm and 10.8 pF, MIM
  to vdd).
- Stage NMOS sources, MN0 and MNB at twice or three times L and W. Longer sources lowered the
  master's 1/f less than their area suggests and raised df/dI at istv by 30 %, outside the
  loop's 20 %; a long master against short copies moved the mirror ratio from 2.8 to 0.9.

With the first two, 15.0 ps at tt was left, 92 % of it the master diode's 1/f (and MNB's), and
the filter made the bias start in 19 us.

### The fix in the netlist

- Master diode MN0, MNB and all twelve NMOS sources (stage and coupler) are nfet_01v8_lvt at
  the old W and L. A diode at 94 uA with W/L 7.2/0.3 gives 5.8 nV/rtHz at 1 MHz in the kit's
  lvt model against 28.7 nV/rtHz for the 01v8, which needs W 24 and L 1 (11 times the area)
  to come down to 12 nV/rtHz. Its 1/gm (963 Ohm) is the same, so istv keeps its resistance and
  gain, and master and copies are one device type and one L, so the ratio holds over corners.
  V(istv) falls from 0.80 to about 0.69 V.
- The differential V-to-I and the filtered I0 as above. The replica runs at 23.5 uA (a quarter
  of I0, RQD four times RQ) so that it slews the filter's 13 pF in about 1 us. R1 is about
  21 kOhm (l = 20): gm 69 uS against 65 uS today, which puts the least overlap at slow back
  above today's.
- Start-up: two lvt NMOS switches short the filter's resistors while a timer runs. tmr (2 pF to
  vdd, so that it starts high as vdd ramps) is held high while ib is off and is discharged by
  a sub-uA copy of ib once vr_bias is up; two inverters turn its crossing of vdd/2 into the
  switches' gate. NMOS switches, because the filter sits near 0.55 V, where a PMOS switch
  barely conducts. The switches open after I_ring has settled, at every corner.

Noise estimate: `estimate()` of bench/ring_noise.py, called by a small driver that first finds
V_diff for 800 MHz in band 4 by a secant search, with the corner's header and the loop bench's
cells, vr_ring and vr_bias taken from the netlist under test:

| band 4, 800 MHz | tt today | tt, first attempt | tt, now | slow today | slow, now |
|---|---|---|---|---|---|
| V_diff (V) | +0.130 | +0.231 | +0.091 | +0.315 | +0.251 |
| c (s) | 9.4e-14 | 2.1e-15 | 2.0e-15 | 6.8e-14 | 1.5e-15 |
| 1/f^3 corner (Hz) | 650 k | 15.0 M | 409 k | 449 k | 380 k |
| L(1 MHz) (dBc/Hz) | -70.0 | -76.7 | -87.4 | -72.0 | -88.8 |
| above the bandwidth (ps) | 49.2 | 15.0 | 7.0 | 40.9 | 6.0 |
| stages alone (ps) | 2.6 | 2.6 | 2.0 | 2.2 | 1.9 |
| bias, white / 1/f | 60 / 39 % | 6 / 92 % | 63 / 25 % | 69 / 31 % | 64 / 23 % |
| stages, white / 1/f | 0.1 / 0.4 % | 0.5 / 1.8 % | 5.2 / 3.9 % | 0.1 / 0.3 % | 6.6 / 4.3 % |
| control resistors | 0.04 % | 0.2 % | 2.5 % | 0.03 % | 2.1 % |
| df/dI at istv, ISF (MHz/uA) | 5.79 | 5.82 | 5.83 | not read | 4.52 |
| largest device | vr_bias MN1 | MN0, 1/f | MN0, 4.3e4 white | not read | MN0, 3.2e4 white |

Ring bench, `signoff sim signoff/vanramp.toml ring --corner C` on the final netlist (before:
the table at the top of these notes):

| corner | fmin_mhz | fmax_mhz | overlap_pct | fmid_mhz | band800 | vd800_v | gain_mhz_v | kistv_mhz_ua | vistv_v | power_mw |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 301 | 1533 | 23.5 | 539 | 5 | -0.055 | 513 | 7.20 | 0.693 | 1.63 |
| slow | 291 | 1423 | 9.8 | 501 | 5 | +0.058 | 325 | 5.86 | 0.707 | 1.49 |
| fast | 325 | 1709 | 37.5 | 606 | 4 | -0.006 | 600 | 7.39 | 0.691 | 1.85 |
| sf_cold | 232 | 1294 | 31.5 | 435 | 6 | -0.067 | 571 | 7.78 | 0.670 | 1.24 |
| fs_cold | 285 | 1445 | 25.8 | 514 | 5 | +0.035 | 441 | 6.51 | 0.761 | 1.39 |

Rows range_low, range_high and band_overlap are met at all five. Against the earlier table:
kistv within +2 %, gain over V_diff +5 to +12 %, the ring's power +4 to +7 %, the least
overlap at slow 9.8 % (7.9 %).

Duty, `signoff sim signoff/vanramp.toml duty --corner C` (10 mismatch samples each):

| corner | duty_pct, 10 samples | earlier (3 samples) |
|---|---|---|
| tt | 49.45 to 50.80 | 49.31 to 50.57 |
| slow | 49.55 to 51.21 | not run |
| fast | 48.94 to 50.19 | not run |
| sf_cold | 48.67 to 49.89 | 47.63 to 49.36 |
| fs_cold | 49.23 to 50.58 | not run |

Row duty (46 to 54) is met at all five corners.

istv and V-to-I at tt from a DC sweep with vr_bias (band 4, +-2 uA into istv): istv's
resistance 904 Ohm at V_diff 0 (934 today), 802 to 1075 Ohm over +-0.4 V; I_ring 75.5 to
131.0 uA over +-0.4 V, 69 uS (65 uS today).

Start-up, vr_bias's pd falling with the ring stopped, I_ring (MN0) within 1 % of its final
value after: 2.54 us (tt), 3.08 us (slow), 1.94 us (fast), 2.31 us (sf_cold), 3.38 us
(fs_cold) and 3.12 us (ss, 1.71 V, -40 C); 0.58 us today, 19 us with the filter and no
bypass. The timer opens the switches 3.0 to 5.7 us after pd falls (the latest at ss, 1.71 V,
-40 C), after I_ring has settled at every corner, so the release moves I_ring by less than
1 %. The logic holds run low for 2 us after reset (BIAS_WAIT, 100 reference cycles), so if the
bias starts with the reset's release, the first FLL count at slow or fs_cold can begin up to
1.4 us before I_ring is within 1 %; a longer BIAS_WAIT would cover it.

What is left: at tt the largest sources are now the master diode's thermal noise (4.3e4
rad^2/s^2/Hz at 1 MHz; fixed by istv's 900 Ohm and I_ring) and the tails' (about 1.1e4 each,
the two tails are independent and do not cancel). Below about 6 ps would need a lower-noise
istv, i.e. a different resistance or current at istv than vr_prop is built for. The gain
from the lvt devices rests on the kit model's flicker figures for nfet_01v8_lvt, which are
far lower than the 01v8's; no silicon data was at hand to check them.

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

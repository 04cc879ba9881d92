# vr_ring and vr_buf

vr_ring is a three-stage pseudo-differential current-starved ring. Two rings of three starved
inverters (p1 = !p3, p2 = !p1, p3 = !p2, and the same for n) are held complementary by a weak
starved inverter each way between p_k and n_k, and the outputs are buffered as ckp = !n3 and
ckn = !p3. Each stage node is pulled up by an lvt PMOS source at 1.5 times I_ring (from vbp)
and down by an lvt NMOS source at 1.5 times I_ring (from istv), and f follows I_ring at about
0.8 of its relative change. vr_buf turns ckp and ckn into clk_out, which drives a clkbuf_16
input and 100 fF.

I_ring, the current in the master diode on istv, is the sum of three parts:

- I0, about 182 µA at ib = 9.6 µA (operating point at tt), from a degenerated PMOS that copies a
  replica fed from ib at 1:8. A two-section RC on its gate (about 190 kOhm with 2.6 pF, then 48
  kOhm with 10.8 pF) keeps the noise of vr_bias and of the replica out of I_ring. A timer shorts
  the filter's resistors for 3 to 6 µs after ib comes up, so that I_ring settles in about 3 µs
  and not in 19 µs.
- i(M1) − i(M2) from an lvt pair whose sources each go to ground through about 4.1 kOhm, so that
  the pair has no current tails and vr_bias plays no part in it. Its gain is 173 µS at tt (a
  deck of the pair alone, section Noise). M1's drain current comes in through a 1:1 PMOS mirror
  (L = 2 µm) and M2 sinks from istv. Over V_diff = v(vcp) − v(vcn) = ±0.4 V each band spans
  about −26/+20 % at slow and −34/+29 % at tt.
- vr_prop's proportional current, into or out of istv.

The master diode carries twice the stages' share: the stage sources copy 1.5 and the couplers
0.5 of I_ring. The master diode, its copy MNB and every NMOS source have 0.1 V of degeneration
(high_po resistors scaled to each device's current), so the mirror passes about two fifths of
the master diode's noise current. A larger share lowers the bias chain's relative noise and
df/dI into istv together, which the loop needs (section Noise).

Eight bands are set by three MIM capacitors on each of the six ring nodes (12, 28 and 66 fF),
each grounded through an NMOS switch while its band bit is 0. Band 0 has every capacitor in
and band 7 none. While a switch is off, a minimum NMOS ties the floating plate to its node, so
that the plate holds no charge through a stop. Three binary switches cannot give eight equal
steps, and the weights 1 : 2.3 : 5.4 make the three largest steps about equal.

The stop latch is a TSPC flop clocked on p1's fall that samples runb. The forcing devices act in
p1's own low half-cycle, so the ring stops with ckp low after a whole last pulse, and restarts
from that state with a whole first pulse when run rises. Each ring node carries 3 fF of
estimated wiring until the ring is drawn.

Every figure below is from the schematic, with vr_bias feeding the ring's ib and its other
outputs ended in diode loads, and with vr_div's ck input stood for by its input stage.
doc/plots/ring_tuning.png shows the tuning curves at tt
(`python3 bench/plot_ring.py RUN.log doc/plots/ring_tuning.png` on the tt log of the ring run
below).

## Tuning

Ring bench at the five corners and at the two crossings that hold the range's ends, all in one
run: `signoff sim signoff/vanramp.toml ring -j 2` (each row at its own corners, 23 minutes on a
shared machine). Each frequency is taken from ckp's rising crossings of vdd/2, over 6 cycles
after 2 (10 cycles in the runs of this table; see The ring bench's window), in a transient from the stopped ring with run rising at 1 ns. The bench prints
f_bK_lo_mhz, f_bK_mid_mhz and f_bK_hi_mhz for each band K at V_diff = −0.4, 0 and +0.4 V.
fmin is band 0 at −0.4 V, fmax band 7 at +0.4 V and fmid band 3 at 0 V. overlap_pct is the
least over the seven adjacent pairs of 100 (f(K, +0.4 V) − f(K+1, −0.4 V)) / f(K+1, −0.4 V).
band800 is the band holding 800 MHz whose centre lies nearest it, and vd800_v, gain_mhz_v
(the slope of f over V_diff) and vistv_v are interpolated there at 800 MHz. power_mw is the
ring's own supply at the measured point nearest 800 MHz, and kistv_mhz_ua is df/dI there for
±2 µA into istv.

| corner | fmin_mhz | fmax_mhz | overlap_pct | fmid_mhz | band800 | vd800_v | gain_mhz_v | kistv_mhz_ua | vistv_v | power_mw |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 192.5 | 1587.6 | 41.5 | 408.5 | 6 | −0.162 | 791 | 4.54 | 0.796 | 2.09 |
| slow | 195.8 | 1419.7 | 9.8 | 378.6 | 6 | −0.139 | 549 | 3.60 | 0.832 | 1.91 |
| fast | 205.1 | 1887.9 | 68.1 | 472.9 | 5 | +0.040 | 728 | 3.80 | 0.821 | 2.35 |
| sf_cold | 120.2 | 1233.1 | 73.2 | 298.1 | 7 | −0.123 | 967 | 5.25 | 0.751 | 1.55 |
| fs_cold | 161.6 | 1399.5 | 55.0 | 363.2 | 6 | −0.012 | 763 | 4.03 | 0.869 | 1.67 |
| ff, 1.71 V, 125 °C | 347.6 | 2074.5 | 18.4 | 645.3 | 4 | −0.152 | 589 | 3.13 | 0.789 | 2.57 |
| ss, 1.71 V, −40 °C | 102.1 | 1074.0 | 58.8 | 248.2 | 7 | −0.013 | 810 | 4.66 | 0.843 | 1.39 |

Rows range_low (≤ 400 MHz), range_high (≥ 800 MHz) and band_overlap (≥ 5 %) hold at the five
corners, and the project's rows range_low_hot_low and range_high_cold hold at their crossings.
Band centres at tt are 293, 319, 366, 408, 566, 674, 928 and 1261 MHz, so 800 MHz lies in band 6
at V_diff = −0.16 V. The steps between centres are 8 to 10 %, 14 to 15 % and 10 to 13 % in the
lower half, 38 to 39 % from band 3 to 4, and 17 to 21 %, 34 to 38 % and 29 to 40 % in the upper
half. Each band spans about −26/+20 % over ±0.4 V at slow and at ff, 1.71 V, 125 °C (bands 6 and
7 at slow −25/+18 and −23/+16 %), −34/+29 % at tt and up to −44/+39 % at sf_cold, because the
pair's gain is set by its resistors while I0 follows vr_bias. The least overlap, 9.8 % at slow,
lies between bands 6 and 7, whose step there is 40 %.

## The range's two ends

The range is set by two crossings of the corners, where vr_bias runs near its ends
(7.74 and 11.95 µA).

- The bottom band's bottom is highest with ff devices at 1.71 V and 125 °C with low passives:
  347.6 MHz against the row's 400 MHz. The fixture-fed ring gave 389.4 MHz there with 10 µA
  (run blocks_fast_hot_low of the corner crossings) and, fed from vr_bias, 492.6 MHz with the
  earlier band capacitors of 9, 20 and 47 fF
  (`signoff sim signoff/vanramp.toml ring --corner fast --at vdd=1.71 --at temp=125`).
  The range was widened through the band step, by raising the capacitors to 12, 28 and
  66 fF, and the pair's gain was raised a quarter, which widens every band and leaves the
  band centres where they were. The quieter bias chain of the section Noise kept that gain
  over V_diff.
- The top band's top is lowest with ss devices at 1.71 V and −40 °C with high passives:
  1074.0 MHz on the schematic, against the row's 800 MHz (1049.5 MHz before the degenerated
  NMOS sources, which stay saturated further into the fast bands). The drawn ring runs at 0.45
  to 0.8 of its schematic, so it keeps 800 MHz there only if its top band keeps at least 0.745
  of the schematic. At 0.45 the schematic would need 1778 MHz. The extraction ratio of each band is
  taken from a first drawing, and the ring is resized if its top band misses.

The block budget's bottom at fast (≤ 340 MHz) is held by 205.1 MHz.

## Ring gain for vr_prop and vr_dac

At tt in band 6 at V_diff = −0.162 V (the ring bench's point nearest 800 MHz), the gain over
V_diff is 791 MHz/V, df/dI at istv 4.54 MHz/µA, and V(istv) 0.796 V. Over the five corners the
gain lies between 549 (slow) and 967 MHz/V (sf_cold), and df/dI between 3.60 and 5.25 MHz/µA.
df/dI is about half of what it was before the master diode's share was doubled, so vr_prop's
current moves f by half as much at a given trim.
Both are in the band that holds 800 MHz, which is band 4 to 7 over the corners and crossings.

## Noise

The ring's phase noise is an estimate from .noise and the ring's impulse sensitivity function
(bench/ring_noise.py, method in Random noise of the ring, reference and detector), and the
loop model reads it at every corner. The design choices that set it, with the estimate that
led to each, all at tt near 800 MHz:

| step | band, V_diff | c (s) | df/dI (MHz/µA) | above the loop bandwidth (2.1 to 25 MHz) | largest source |
|---|---|---|---|---|---|
| I_ring an unfiltered x10 copy of the pair's 10 µA side | 4, +0.13 V | | | 49.2 ps | vr_bias MN1 and the ib chain, 99.5 % of L(1 MHz) |
| differential V-to-I, I0 from a filtered replica | 4, +0.13 V | | | 15.0 ps | the master diode's 1/f (92 %) |
| master diode, its copy and the twelve NMOS sources as nfet_01v8_lvt | 4, +0.13 V | 2.0e-15 | | 7.0 ps | the master diode's thermal noise |
| the same netlist fed by vr_bias | 5, −0.005 V | 2.80e-15 | 7.28 | 8.19 ps | master diode 41 %, tails 22 % of L(1 MHz) |
| band capacitors 12, 28, 66 fF, pair's gain a quarter higher | 6, −0.148 V | 4.12e-15 | 8.58 | 9.89 ps | master diode 35 %, tails 27 % |
| resistors in place of the pair's tails, bias chain at twice the stages' share, 0.1 V under every NMOS source | 6, −0.167 V | 1.33e-15 | 4.54 | 5.57 ps | control resistors 15 %, master diode 10 %, MPB 8 % |

The first three rows are from the noise estimate's own driver on the earlier netlists, fed by
a 10 µA bench source in place of vr_bias (the first two rows' white constants were not kept).
The last three are runs of bench/ring_noise.py's `estimate` with the tt header and cells of
`signoff sim signoff/vanramp.toml model --corner tt`, on each netlist in turn. df/dI is the
estimate's own figure at that point.

The pair's tails set most of its noise. A saturated tail's noise current goes straight into
i(M1) − i(M2), and for a gain of 86 µS the two tails and R1 gave 71.5 nV/√Hz at the pair's
input, the two 16 kOhm control resistors included. A resistor from each source to ground does
the tail's work without a saturated device. For twice the gain it gives 34.5 nV/√Hz, of which
23 nV/√Hz is the control resistors (a deck of the pair alone at V_diff = −0.148 V, tt).

The master diode's white noise relative to its current barely falls with its overdrive in the
kit's lvt model. In a deck of the diode alone at 80 µA it goes from 6.5e-8 to 5.2e-8 /√Hz as L
goes from 0.3 to 1.2 µm at W = 7.2 µm, so it is lowered by current and by degeneration
instead. A larger share of I_ring in the master diode lowers the chain's relative noise and df/dI into istv together. The loop
needs both: in the model, BWCAL's trim stays within 26 to 30, so a quieter ring with the old
df/dI runs over the bandwidth row's 3 MHz (section vr_ring and vr_buf of Design failures met,
entry 14). The 0.1 V under the master diode and every NMOS source leaves about two fifths of the
diode's noise current in the stage sources. 0.15 V gave no more, because the PMOS diode, the
control resistors and the degeneration resistor itself then dominate.

This rests on the kit's noise figures for nfet_01v8_lvt and pfet_01v8_lvt, for which no
silicon data was at hand.

## Buffer and stop/start

The buf bench drives vr_buf alone at 800 MHz from kit inverters into a clkbuf_16 input and
100 fF, and then stops and starts the ring and vr_buf by run at four phases of the cycle, in
band 7 at +0.4 V and in band 6 at 0 V (906 MHz at tt). Its figures:

| figure | meaning |
|---|---|
| duty_pct | vr_buf alone: high time over period at clk_out, cycles 5 to 14 |
| power_mw | vr_buf alone: its supply power over the same cycles |
| runt_pct | the narrowest clk_out high pulse from the first start on, in % of the ring's period |
| stop_v | the highest clk_out while the ring is stopped |

Buf bench, `signoff sim signoff/vanramp.toml buf --corner C -j 1`:

| corner | duty_pct | power_mw | runt_pct | stop_v |
|---|---|---|---|---|
| tt | 50.10 | 0.633 | 48.8 | 0 |
| slow | 50.56 | 0.584 | 49.8 | 6e-6 |
| sf_cold, earlier netlist | 49.08 | 0.555 | 47.9 | 1.2e-5 |

sf_cold was run on the netlist before the bias chain of the section Noise and not again, and
fast and fs_cold were not run.

## Duty at 800 MHz

The duty bench sets the ring to 800 MHz within one mismatch sample and measures clk_out into
its load. The search starts in band 6 at V_diff = 0 and steps the band while f is more than 12 %
off. Where two adjacent bands lie on either side of 800 MHz it tunes the nearer one, with secant
steps on V_diff clamped to ±0.45 V until f is within 0.3 %, and a band that cannot reach 800 MHz
at the clamp hands over to the next. Each step is a transient from the stopped ring, with run
rising at 1 ns, that ends 14 cycles after 3 ns at the lowest frequency the step expects, and is
run again to 45 ns if it counts fewer than 14 rises. After at most 12 steps the bench reports
the step nearest 800 MHz, and prints no figure and fails if that step is more than 0.5 % off.

| figure | meaning |
|---|---|
| duty_pct | high time over period at clk_out, 10 cycles from the 4th rise |
| fout_mhz | the frequency over the same cycles |
| band, vdiff_v | where the ring was set |

Duty bench, `signoff sim signoff/vanramp.toml duty --corner C --samples 2 -j 1` (seeds 1 and 2):

| corner | duty_pct, samples 1 and 2 | fout_mhz | band | vdiff_v | wall time |
|---|---|---|---|---|---|
| tt | 50.79, 50.48 | 801.10, 801.36 | 6, 6 | −0.132, −0.155 | 1 m 43 s |
| slow | 51.23, 51.04 | 801.13, 799.81 | 6, 6 | −0.120, −0.135 | 48 s |
| fast | 50.07, 49.70 | 800.46, 800.20 | 5, 5 | +0.080, +0.054 | 1 m 36 s |
| sf_cold, earlier netlist | 49.82, 49.95 | 800.09, 800.66 | 7, 7 | +0.033, −0.112 | 2 m 22 s |
| fs_cold, earlier netlist | 50.62, 50.66 | 802.11, 800.00 | 6, 6 | +0.162, +0.010 | 1 m 54 s |

Row duty (46 to 54 %) holds on these ten samples. sf_cold and fs_cold were run on the netlist
before the bias chain of the section Noise (pair tails, no degeneration) and not again, and the
row's 10 samples a corner were not run on the present netlist.

## Simulator tolerance and run time

signoff runs every deck at reltol = 1e-4. A deck can set its own, so reltol = 1e-3 was tried on
the ring and duty decks (a `.options reltol=1e-3` line in a copy of each) at tt. It was judged
against the figures' own scatter, taken as what a step of 1 µV in v(vcp) moves them. Such a step
moves f by about 1e-4 %, so what changes beyond that comes from the solver. For the duty bench a
target of 800.8 MHz in place of 800 MHz (`--at ftarget=800.8e6`) shows how far the figure moves
within the search's own tolerance.

| figure, tt | reltol 1e-4 | v(vcp) + 1 µV | ftarget 800.8 MHz | reltol 1e-3 |
|---|---|---|---|---|
| ring fmin_mhz | 201.555 | 201.558 | | 201.514 |
| ring fmax_mhz | 1501.77 | 1501.77 | | 1502.03 |
| ring overlap_pct | 39.537 | 39.537 | | 39.565 |
| ring kistv_mhz_ua | 8.395 | 8.395 | | 8.391 |
| largest change of the 24 band frequencies | | 0.0023 % | | 0.029 % |
| ring wall time | 5 m 28 s | 5 m 47 s | | 4 m 4 s |
| duty_pct, sample 1 | 50.7037 | 50.7047 | 50.7001 | 50.6800 |
| duty_pct, sample 2 | 50.6832 | 50.6832 | 50.6839 | 50.6633 |
| duty wall time, 2 samples | 2 m 30 s | 2 m 25 s | 2 m 22 s | 1 m 39 s |

At reltol = 1e-3 the ring's frequencies move by up to 0.03 % and the duty by 0.02 points, ten
times the scatter or more, so both decks keep reltol = 1e-4. The runs were made with
`signoff sim` on a configuration that adds the deck copies as benches of their own, at tt, one
process each, on a machine shared with other work, so the times compare only within a row.

The saving kept is in the duty bench's search. It started in band 4, where 800 MHz lay at tt
before the band capacitors grew, and now starts in band 6, where it lies at tt. The search then
reaches the same point with fewer transients, and every figure of every sample is the same as
before (duty_pct, fout_mhz, band and vdiff_v, six samples at tt, slow and fast, seeds 1 and 2):

| corner, 2 samples | band 4 start | band 6 start |
|---|---|---|
| tt | 2 m 30 s | 1 m 22 s |
| slow | 1 m 38 s | 43 s |
| fast | 2 m 26 s | 1 m 30 s |

The ring bench's window holds band 0 at every corner: a run that counts fewer than 9 rises of
ckp runs again with a window for a frequency 0.6 times lower, which happened once at sf_cold,
fs_cold and ss, 1.71 V, −40 °C (band 0 at −0.4 V is 131, 169 and 109 MHz there).

### The ring bench's window, for CI's time

The ring bench measured each point over ten cycles after three (rises 3 to 13 of ckp) and now
over six (rises 3 to 9); istv's gain runs likewise. The frequency in a window is itself a figure
with a scatter: at band 6, V_diff 0, tt, one 80 ns run gave 927.986, 927.956 and 927.941 MHz
over rises 3 to 13, 4 to 14 and 5 to 15, and 927.94 to 927.95 MHz further on, so the first
windows still carry a few parts in 10^5 of the start. `signoff sim signoff/vanramp.toml ring
--corner tt` on this bench against CI's run of commit 3412c1e:

| figure, tt | rises 3 to 13 | rises 3 to 9 |
|---|---|---|
| fmin_mhz | 192.491 | 192.491 |
| fmax_mhz | 1587.63 | 1588.45 (+0.05 %) |
| overlap_pct | 41.5058 | 41.5073 |
| gain_mhz_v | 790.51 | 790.74 |
| kistv_mhz_ua | 4.5433 | 4.5458 |
| power_mw | 2.0919 | 2.0917 |
| ngspice steps, 27 runs | 49,815 | 35,467 |

Bands 0 to 4 moved by under 0.004 %; the top bands, whose three starting cycles are the
shortest, by up to 0.05 %, the part of the start that the longer window averaged in. No row is
near these figures' margins (fmin 400 MHz at most, fmax 800 MHz at least, overlap 5 % at
least), and the runs take 29 % fewer steps.

## Design failures

The failures met while sizing the ring, the buffer and their benches, each with its cause, fix
and run, are listed in Design failures met, section vr_ring and vr_buf.

## Left undone, limits

- Three binary switches cannot give eight equal band steps. The steps run from 8 to 40 %, and
  the least overlap over the five corners and two crossings is 9.8 % (slow, bands 6 and 7).
- The drawn ring keeps 800 MHz at ss, 1.71 V, −40 °C only if its top band keeps 0.745 of the
  schematic. No band's extraction ratio is measured yet.
- vr_div's ck load is its input stage on ckp only. A matching dummy on ckn can be added once the
  divider's input is fixed.
- After a long stop the floating-plate fix keeps the first pulse whole within the corners run
  here; a 100 µs standby at 125 °C was not simulated (the buf bench stops for 5 ns).
- The pair has no tails, so its common-mode current (about 60 µA a side at tt) follows vcp and
  vcn and flows whenever vdd is up, with vr_bias powered down or not. With the bias down and
  V_diff above 0 the master diode still carries i(M1) − i(M2), and only the stop latch holds
  the ring. Power-down with V_diff away from 0 was not simulated.
- The bias chain draws about 0.46 mW more than before its share was doubled (ring bench
  power_mw 2.09 against 1.63 mW at tt).

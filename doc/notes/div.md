# div: vr_div23, vr_div and bench div (designer's notes)

Files: `analog/vr_div23.spice`, `analog/vr_div.spice`, `bench/div.sp`,
`bench/div_post.py`, this note.

## What was built

- **vr_div23**: a TSPC divider cell in the Vaucher style. It has three positive-edge TSPC flops:
  q (the divided clock, port `o`), m (the modulus window, port `mob` active low) and e (a second
  swallow). Outside its modulus window the cell divides by 2. In the window it divides by 2 + p + px.
  Each stage-3 output is chosen so that it is never high at two edges in a row, which avoids the
  known TSPC droop. The hold input `hb` (active low) forces the state (o = 0, m = 1, e = 0). This
  is the state every counting cell is in during the last input period of a half.
- **vr_div**: N = 2A + m0 with A = {m4..m1}. The three-cell chain (front cell with px, the two others
  with px = 0) counts one half at a time: A periods with fdiv high, then A + m0 with fdiv low.
  The front cell's modulus window is sampled on ck by two TSPC flops (s, r), which drive a static
  SR latch, and the latch output is fdiv. So fdiv rises one flop and one gate after the edge that
  starts a cycle, whatever N is. Its duty is floor(N/2)/N. Range extension is done by holding
  the second cell (A < 4) and the third cell (A < 8). m goes to latch R1 (transparent while fdiv
  is high, holding from fdiv falling). R2p copies m0..m3 once every counting cell has read its
  bits in the low half. R2en copies the range enables in the last input period of the low half.
  p0 comes from R1 while fdiv is low and from R2p while fdiv is high. The Johnson counter is
  made of 8 static transmission-gate flops with reset, clocked by fdiv.
- The cycle-level logic was first checked in a Python event model of the same equations
  (a scratch model, not committed). It divided N = 4..31 right and gave
  0 wrong cycles in 12 000 random cycles of N = 5..20.

## Timing contract (for the logic)

m written just after rising edge k of fdiv sets the length of the cycle from rising edge k+1 to
rising edge k+2. This is one cycle later than the preferred contract. The chain reads its program
bits at the start of each half, while m is still moving at the start of cycle k. The m present
while run = 0 sets cycle 0, which starts at the first rising edge of ck after run rises. run must
rise while ck is low, about 0.2 ns or more before the next rising edge of ck.

## Departures from doc/blocks.md

- Three vr_div23 cells, not four: the chain counts halves (A <= 15).
- vr_div23 has a second program bit px (so it is 2/3/4), a hold input hb, and modulus ports that
  are active low.
- The m latency is "next cycle" (see above).
- The duty is floor(N/2)/N: 40 % at N = 5, 50 % at even N.

## Measured

The bench checks the cycle lengths (each must equal its N within 0.25 input period), the Johnson
steps, duty and power, all in the post script. At 800 MHz it runs the 17-cycle sequence
16 15 17 20 5 19 8 7 12 6 18 9 14 10 13 11 16, in which m changes every cycle. At 300 MHz and at
each speed try (1500 MHz in the committed bench) it runs the first 16 cycles of that sequence.

Command: `signoff sim signoff/vanramp.toml div --corner C`. The table comes from
the version of the bench that tried both 1500 and 2200 MHz. The run time is the wall time on this
shared 8-core machine, with a load average of 4 to 13 from other runs. That version
ran over 10 minutes, so the committed bench tries only 1500 MHz (its other runs are unchanged,
and they stop one or two input periods sooner). With the committed bench, tt and slow gave the
same figures except fmax_mhz = 1500, in 499 s and 534 s (load average about 3). The other three
corners were not run again with the committed bench.

| corner | ratio_errors | dyn_errors | duty16_pct | fmax_mhz | fmin_ok | johnson_errors | power_mw | m_lag_min_ns | run time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 50.754 | 2200 | 1 | 0 | 0.2321 | 0.451 | 644 s |
| slow | 0 | 0 | 50.953 | 1500 | 1 | 0 | 0.2156 | 0.336 | 610 s |
| fast | 0 | 0 | 50.590 | 2200 | 1 | 0 | 0.2521 | 0.533 | 695 s |
| sf_cold | 0 | 0 | 50.946 | 1500 | 1 | 0 | 0.1968 | 0.407 | 657 s |
| fs_cold | 0 | 0 | 50.820 | 2200 | 1 | 0 | 0.2039 | 0.389 | 740 s |

fmax_mhz is only the highest frequency tried (800, 1500 and 2200 MHz in the table). The scratch
sweeps below
(run from a scratch folder with the signoff header copied, one ngspice, same sequence, m changing every
cycle) bracket the block's own maximum:

| corner | divides right at (MHz) | fails at (MHz) | how it fails |
|---|---|---|---|
| tt | 2200 (bench), 2500 | 2800 | no fdiv edge |
| slow | 1500, 1800 | 2100 | the front cell's o0 no longer swings to the rails (0.1 to 1.5 V); no fdiv edge |
| fast | 2200 (bench), 2800, 3100 | 3400 (circuit before failure 4's fix, which changed only the program latches) | no fdiv edge |
| sf_cold | 1500 (bench), 1800 | 2200 (bench) | not examined |
| fs_cold | 2200 (bench) | 2800 | no fdiv edge |

Before failure 4 was fixed, the same sweeps gave 1200 ok and 1500 wrong at slow, and 2200 ok
and 2800 wrong at fast (one cycle, 15 -> 17 gave 19).

An earlier version of the bench held each N in 5..20 for two cycles (steady ratios) after the
16-cycle sequence. With the present circuit, `signoff sim signoff/vanramp.toml div --corner tt`
gave ratio_errors = 0 on the steady cycles, dyn_errors = 0, duty16_pct = 50.752, fmax_mhz = 2200,
fmin_ok = 1, johnson_errors = 0, power_mw = 0.2332 and m_lag_min_ns = 0.451. It took 16 min, and
was cut down for run time (see failure 5).

## Failures (cause, fix)

1. **Divider dead in the first run.** The q stage of vr_div23 drove an internal node `q`, never
   the port `o`, so the next cell got no clock. Fix: the q stage drives `o`.
2. **Bench twice as slow with an XSPICE sequencer** (adc_bridge, d_tff counter, d_lut for m):
   136 time points per input period, against 75 without it. Fix: m comes from PWL sources. Each
   change is timed from the input edge that starts a cycle (fixed input frequency), then goes
   through the kit buffers. m_lag_min_ns checks that every change comes after fdiv rises.
3. **fast, 2.2 GHz: the high half was off by one input period.** The program latch was copied
   in the last input period only, and it settled about 0.2 periods late. Its input gate fought a
   full-strength feedback, the window NOR was weak, and two buffers followed it. So the front
   cell read a stale p0. Fix: long-channel keepers (L = 0.5 um), a stronger window gate, no
   buffers, and p0 taken from R1 while fdiv is low (R1 has held the next cycle's m since fdiv
   fell).
4. **slow 1.5 GHz (and fast 2.8 GHz): 15 -> 17 gave 19.** This is the change A 7 -> 8, where the
   third cell joins. p1 from the latch reached the second cell after that cell read it, one
   ck-to-q after the edge. Fix: split R2. R2p (m0..m3) is copied as soon as every counting cell
   has read its bits (window g2 = not fdiv and (m0 or no upper cell in its window)). R2en (range
   enables) keeps the last-period window, because a cell may join or leave the chain only there.
5. **Bench run time.** The first full bench took 16 min at tt on this shared machine (each N
   held two cycles, plus 300, 1500 and 2200 MHz). Fix: one 17-cycle sequence at 800 MHz, and 16
   cycles at the other frequencies.

## Left undone

- The ring's absolute maximum is not known yet. Each corner's maximum has been bracketed only
  by scratch sweeps (above), not by the bench.
- The bench's 10-minute budget: the committed bench took 499 s (tt) and 534 s (slow) at a load
  average of about 3. Adding a speed try adds about 20 %.
- There is no mismatch run (the bench has no `samples`) and no layout.
- The input load on ck is one inverter (1.5/0.75 um, about 4 fF). Reported to the ring designer
  here, not measured.
- The ratios outside 5..20 (4 and 21..31) were checked only in the Python model.

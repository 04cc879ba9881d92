# vr_div23 and vr_div: design notes

Both blocks are schematics of kit devices, not yet drawn. Their bench is bench/div.sp, and
signoff/vanramp.toml runs bench/div_post.py after it to print the figures. The pins, and where
the blocks depart from the contract, are in doc/blocks.md.

## vr_div23

The cell is one stage of a modular 2/3 chain in the Vaucher style. It has three flops on the
rising edge of ck, each a true-single-phase-clock (TSPC) flop: stage 1 is a clocked CMOS gate
that holds its high level while ck is high, stage 2 is precharged high while ck is low, and
stage 3 is an n-clocked inverter. With q the divided clock (port o), m the modulus-out state
(port mob, active low) and e the second-swallow state, the next states are:

| flop | next state | role |
|---|---|---|
| q | not(q or (m and (p or px)) or e) | divides by 2; held low one more period per swallow |
| m | q and mi | the modulus window: one ck period, once in a division cycle |
| e | m and p and px | the second swallow, set only when px = 1 |

Outside its modulus window the cell divides by 2; in the window it divides by 2 + p + px. Each
stage-3 output is chosen so that it is never high across an edge (q, m and e are each high for
single periods), since a TSPC third stage held high droops. The hold input hb forces o = 0,
m = 1 and e = 0 whether ck runs or not. That is the state every counting cell is in during the
last input period of a half, so a cell released from hold joins the chain in step.

## vr_div

### Counting

N = 2A + m0 with A = {m4 m3 m2 m1}. A chain of three vr_div23 cells with range extension counts
one half of the division cycle at a time: A input periods while fdiv is high and A + m0 while
it is low. The front cell swallows the odd period through its second program bit,
px = m0 and fdiv. In the last input period of each half the front cell's modulus window is
open; two TSPC flops on ck sample it, s (window and fdiv low) and r (window and fdiv high), and
set and reset a static SR latch whose output is fdiv. Hence:

- fdiv rises one flop and two gates after the input edge that starts a cycle, by the same path
  for every N; nothing ripples through the chain on the way to fdiv.
- fdiv is high for ⌊N/2⌋ and low for ⌈N/2⌉ input periods: 40 % at N = 5, 47 % at N = 15 and
  50 % at even N.

The second cell counts only when A ≥ 4 (m4 or m3) and the third only when A ≥ 8 (m4). A cell out
of the chain is held in the state that every counting cell is in during the last input period
of a half (o = 0, modulus out active), and it is held or released only there, so the first
cycle after a change of range is right.

### Program latches and the timing of m

The logic changes m just after ref rises, which is fdiv rising in lock. Latch R1 follows m
while fdiv is high and holds it from the falling edge of fdiv, half a reference period after
the change. In the low half, once every counting cell has read its program bits, latch R2p
copies m0..m3 from R1; in the last input period of the low half, latch R2en copies the range
enables, since a cell may join or leave the chain only there. R2p and R2en program the next
cycle. The front cell's p0 comes from R1 while fdiv is low and from R2p while it is high, so it
has settled long before the front cell reads it.

So m written just after rising edge k of fdiv sets the length of the cycle from rising edge
k+1 to rising edge k+2. This is one cycle later than the contract asks, because the chain reads
its program bits at the start of each half, while m may still be moving at the start of cycle
k. The m present while run = 0 sets cycle 0, which starts at the first rising edge of ck after
run rises.

### Reset and start

run = 0 holds every cell, the output flops and the SR latch (fdiv = 0, j = 0); R1 and R2p follow
m, and R2en holds the upper cells. run must rise while ck is low (the ring's stop latch holds
ckp low), 0.2 ns or more before the next rising edge of ck; fdiv first rises at that edge.

### Johnson count

j0..j7 form a twisted ring (j0 takes not j7) of static transmission-gate flops with reset,
clocked by the rising edge of fdiv: 00000000 in reset, 00000001 after the first edge, and one
bit changes per edge.

### Verification of the counting scheme

The cycle-level logic was first checked in a Python event model of the same equations, which
is not part of the project. It divided N = 4..31 right and gave no wrong cycle in 12 000 random
cycles of N = 5..20.

## Bench

The bench drives vr_div as the loop does in lock. The input clock is a sine source squared by
two kit inverters (clkinv_2, then clkinv_4), which stand for the ring's output stage, so ck has
real edges and a real source impedance while the source itself sets no breakpoints. Input edge n
is the rising crossing at n/fin. run is held low for the first four input periods and released
through a kit buf_2 in the low half of input period 4, as the ring's stop latch releases it.
Each program bit comes from its own PWL source through a kit buf_2, like the logic's drivers.
The divider has a supply of its own, so that its supply current gives its power, and the kit
cells run on the bench's supply. A kit buf_2 input on fdiv stands for the detector, and kit
buf_1 inputs on j0..j7 stand for the logic's synchronisers.

At 800 MHz the bench runs the 17-cycle sequence 16 15 17 20 5 19 8 7 12 6 18 9 14 10 13 11 16,
which holds every N in 5..20 and changes m every cycle. At 300 MHz and at each speed try
(1400, 1800, 2200 and 2500 MHz) it runs the first 16 cycles of that sequence, every N once. The ratio is
reprogrammed in full in every cycle, so a cycle is the same whether its N is new or repeated.
Each frequency is one transient with at least 50 time steps an input period, which ends two or
three input periods after the rising edge of fdiv that closes the last cycle checked. The speed
tries are listed in both the deck and the post script, and must be changed in both.

The m sources stand for the logic in lock, where ref rises with fdiv. Entry k of the sequence
is written dl = 0.75 ns after the input edge that starts cycle k−1, so it reaches the divider's
pins just after fdiv rises there. dl covers the divider's delay from ck to fdiv at the slow
corner. The divider reads the entry at the next falling edge of fdiv, and it sets the length of
cycle k. Entry 0 is present while run = 0 and sets cycle 0, which starts at input edge 5, the
first after run rises. Cycle k−1 starts at input edge 5 + S, where S is the sum of the entries
before it.

A cycle runs from one rising edge of fdiv to the next, both taken at half the supply. It is
right when its length in input periods is within 0.25 of an integer and that integer is its
entry, and a missing cycle is wrong. bench/div_post.py prints the figures from the waveforms
the deck writes:

| figure | meaning |
|---|---|
| ratio_errors | the number of distinct N among the wrong cycles of the sequence at 800 MHz |
| dyn_errors | the wrong cycles of the sequence at 800 MHz |
| duty16_pct | fdiv's high time over its period in the last cycle of the sequence (N = 16), 800 MHz |
| fmax_mhz | the last of 800, 1400, 1800, 2200 and 2500 MHz before the first at which the first 16 cycles do not all divide right (0 when 800 MHz fails) |
| fmin_ok | 1 when the first 16 cycles divide right at 300 MHz |
| johnson_errors | the Johnson states, read at the 17 falling edges of fdiv in the 800 MHz run, that are not the next state of the state before (the reset state 00000000 before the first); a missing edge counts as one |
| power_mw | the divider's supply power averaged over the last cycle of the sequence (N = 16), 800 MHz |
| m_lag_min_ns | the least time from the last rising edge of fdiv to a change of any m bit at the divider's pins, which the timing contract wants just after fdiv rises |

## Measured

The divider must count right up to 1.2 × the ring's top at every corner (R6). The deck cannot
tell which corner it runs at, so every corner runs the same tries. 2200 MHz is above 1.2 × the
ring bench's highest top band over the five corners and the four crossings, 1792.9 MHz at ff,
1.71 V and 125 °C (doc/corners.md). 1800 MHz covers the corners where the divider cannot reach
2200 MHz: slow, sf_cold and ss with low passives. At ss, 1.71 V and −40 °C it does not: there
both tries give one fdiv edge and then none, so fmax_mhz is 800 against 1.2 × the ring's top of
1424 MHz, while a scratch run of the same deck at 1450 and 1650 MHz divides all 16 cycles right
(doc/corners.md, runs added later). The bench has no try between 800 and 1800 MHz.

With the present ring fed by vr_bias the ring's top reaches 2074.5 MHz at ff, 1.71 V and
125 °C and 1887.9 MHz at fast, and falls to 1074.0 MHz at ss, 1.71 V and −40 °C (doc/ring.md),
so the bench now also tries 1400 and 2500 MHz. On commit 3412c1e's netlists with those tries:

| corner | 1.2 × ring top (MHz) | ratio_errors | dyn_errors | duty16_pct | fmax_mhz | fmin_ok | johnson_errors | power_mw | m_lag_min_ns |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1905 | 0 | 0 | 50.754 | 2500 | 1 | 0 | 0.2321 | 0.451 |
| fast | 2265 | 0 | 0 | 50.590 | 2500 | 1 | 0 | 0.2521 | 0.533 |
| fast_hot_low (ff, 1.71 V, 125 °C) | 2489 | 0 | 0 | 50.678 | 2500 | **0** | 0 | 0.2384 | 0.476 |
| slow_cold (ss, 1.71 V, −40 °C) | 1289 | 0 | 0 | 51.061 | 1400 | 1 | 0 | 0.1989 | 0.324 |

Commands: `signoff sim signoff/vanramp.toml div --corner C -j 1` for tt and fast, `--corner fast --at
vdd=1.71 --at temp=125 -j 1` and `--corner slow --at temp=-40 -j 1`, three at a time beside
other runs. R6 holds at these three: the divider counts right up to 1.2 × the ring's top. At
fast_hot_low the miss at 300 MHz stands (doc/corners.md). The table below is from the earlier
bias and ring, with the tries at 1800 and 2200 MHz alone; slow was not run again (1.2 × its ring
top, 1704 MHz, lies under the 1800 MHz that it passed).

| corner | 1.2 × ring top (MHz) | ratio_errors | dyn_errors | duty16_pct | fmax_mhz | fmin_ok | johnson_errors | power_mw | m_lag_min_ns | run time |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1840 | 0 | 0 | 50.754 | 2200 | 1 | 0 | 0.2321 | 0.451 | 18 min |
| slow | 1708 | 0 | 0 | 50.953 | 1800 | 1 | 0 | 0.2156 | 0.336 | 16 min |
| fast | 2051 | 0 | 0 | 50.590 | 2200 | 1 | 0 | 0.2521 | 0.533 | 25 min |
| ss_lowrc (ss, 1.71 V, 125 °C, res and cap low) | 1733 | 0 | 0 | 50.953 | 1800 | 1 | 0 | 0.2156 | 0.336 | 18 min |
| fast_hot_low (ff, 1.71 V, 125 °C) | 2152 | 0 | 0 | 50.678 | 2200 | **0** | 0 | 0.2384 | 0.476 | 22 min |

Commands: `signoff sim signoff/vanramp.toml div --corner C -j 1 --out build/benchdev/div_C` for
tt, slow and fast, `signoff sim build/benchdev/crossings.toml div --corner ss_lowrc -j 1
--out build/benchdev/div_ss_lowrc` (the crossings configuration of doc/corners.md), and
`signoff sim signoff/vanramp.toml div --corner fast --at vdd=1.71 --at temp=125 -j 1 --out
build/benchdev/div_fast_hot_low`. Two ran at a time, on a shared 8-core machine with a load
average of 5 to 9 from other runs. The ring tops are the ring bench's fmax_mhz at each corner
(doc/ring.md, doc/corners.md).

At slow and ss_lowrc the 2200 MHz try gives a single rising edge of fdiv and then none, as in
the scratch sweeps below, so fmax_mhz is 1800 there, above 1.2 × the ring's top. The divider
has no resistor or capacitor of the kit, so ss_lowrc repeats slow's figures exactly. sf_cold and
fs_cold were not run with this bench; slow_cold and ff_highrc were, later (doc/corners.md):
ff_highrc gives the fast corner's figures, and slow_cold the miss above. The scratch sweeps below put
sf_cold at 1800 MHz right (1.2 × its ring top is 1553 MHz) and fs_cold at 2200 MHz right
(1734 MHz).

At fast_hot_low the divider miscounts at 300 MHz: five of the first 16 cycles are wrong. The
same deck run at 390 MHz, just above the ring's bottom there (389.4 MHz), divides right, and
at 350 MHz as well. doc/corners.md has the figures. The cause is not traced yet, and
leakage from the TSPC dynamic nodes over the long half period is the likely one.

An earlier version of the bench tried 1500 and 2200 MHz. It gave the table below, with the run
time as the wall time on a shared 8-core machine at a load average of 4 to 13. It ran over
10 minutes, so a later version tried only 1500 MHz, which is below 1.2 × the ring's top at
every corner (failure 6). That version gave the same figures at tt and slow except
fmax_mhz = 1500, in 499 s and 534 s at a load average of about 3.

| corner | ratio_errors | dyn_errors | duty16_pct | fmax_mhz | fmin_ok | johnson_errors | power_mw | m_lag_min_ns | run time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 50.754 | 2200 | 1 | 0 | 0.2321 | 0.451 | 644 s |
| slow | 0 | 0 | 50.953 | 1500 | 1 | 0 | 0.2156 | 0.336 | 610 s |
| fast | 0 | 0 | 50.590 | 2200 | 1 | 0 | 0.2521 | 0.533 | 695 s |
| sf_cold | 0 | 0 | 50.946 | 1500 | 1 | 0 | 0.1968 | 0.407 | 657 s |
| fs_cold | 0 | 0 | 50.820 | 2200 | 1 | 0 | 0.2039 | 0.389 | 740 s |

In that table fmax_mhz is the highest frequency tried that divided right (800, 1500 and
2200 MHz). The scratch sweeps below (one ngspice run each with the signoff header copied, the same sequence, m
changing every cycle) bracket the block's own maximum:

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
5. **Bench run time.** The first full bench took 16 min at tt on a shared machine (each N
   held two cycles, plus 300, 1500 and 2200 MHz). Fix: one 17-cycle sequence at 800 MHz, and 16
   cycles at the other frequencies.
6. **The speed try was below the ring's top.** After failure 5 the bench tried 1500 MHz only,
   under 1.2 × the ring bench's top band at every corner (1553 MHz at sf_cold to 2051 MHz at
   fast), and fmax_mhz took the highest try that divided right, even above one that failed.
   Fix: tries at 1800 and 2200 MHz, and fmax_mhz stops at the first try that divides wrong.
   The bench now takes 16 to 25 minutes a corner at a load average of 7 to 9.

## Left undone

- The tries cover the ring bench's top, with the control at +0.4 V and a 10 µA bench source.
  The ring's absolute maximum, with the control at the rail and vr_bias's current (up to
  19.3 µA at the crossings), is not measured, and neither is the divider against it.
- The block's own maximum at each corner has been bracketed only by scratch sweeps (above),
  not by the bench.
- The bench runs four transients, each about a quarter of its time. It took 16 to 25 minutes
  a corner at a load average of 7 to 9, which is near signoff's 30-minute limit for a run.
- The miscount at 300 MHz at ff, 1.71 V and 125 °C (fmin_ok = 0) is not traced or fixed. The
  ring does not reach that frequency there, but the divider's margin at the ring's bottom is
  small.
- There is no mismatch run (the bench has no `samples`) and no layout.
- The input load on ck, one inverter of 1.5/0.75 µm (about 4 fF), is estimated, not measured.
- The ratios outside 5..20 (4 and 21..31) were checked only in the Python model.

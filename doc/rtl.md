# vanramp_logic

vanramp_logic is the digital part of vanramp. It runs on the reference clock (50 MHz) in one
clock domain with an asynchronous active-low reset. It sequences the calibrated start, runs
the loop filter, sets the divider modulus and the proportional path's trim and boost, and
watches the divider's count for loss of lock. Every output to the analog leaves a flop.

The blocks are one a file in rtl/:

| block | function |
|---|---|
| vr_regs | host write port and pending registers |
| vr_ctl | sequencer (RESET, BIAS, SEARCH, TRIM, FLL, ACQ, BWCAL, LOCK, FAIL) |
| vr_gear | ACQ's gear (x16, x4, x1) and the lock detector |
| vr_search | band search, band table, count engine, band selection and the V_diff estimate |
| vr_bwcal | trim seed from the band gain, and the loop-gain calibration |
| vr_lol | count window: loss of lock and divider fault |
| vr_jsync | synchroniser of vr_div's Johnson count |
| vr_lf | integral and slope terms, noise-shaped truncation, mirror, DAC seek |
| vr_mash | MASH 1-1-1 for the modulus (held off until RAMP is built) |

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| refclk | in | 1 | reference clock; named refclk because ref is a reserved word of SystemVerilog (the only departure from doc/blocks.md) |
| rst_n | in | 1 | asynchronous reset, active low |
| e | in | 1 | detector's retimed bit, 1 when the ring is fast; changes just after ref falls |
| j | in | 8 | vr_div's Johnson count of fdiv, asynchronous |
| wr, addr, wdata | in | 1, 2, 8 | host write port, sampled on ref rising |
| band | out | 3 | ring band, 0 slowest |
| trim | out | 5 | proportional current, Ip = 5 nA·10^(trim/31) |
| pen | out | 1 | proportional path on |
| bst | out | 2 | boost: 10 is x16, 01 is x4, 00 is x1 |
| d | out | 6 | DAC code, two's complement, -31..+31 |
| fine | out | 1 | DAC range: 1 is I_lsb/8 |
| ien | out | 1 | DAC steering on |
| irst | out | 1 | integrator and RC output shorted |
| m | out | 5 | divider modulus |
| run | out | 1 | ring and divider running |
| lock | out | 1 | LOCK state |
| lol | out | 1 | loss of lock seen since the last lock |
| cal_fail | out | 1 | refused target, or FAIL |
| ramping | out | 1 | RAMP (0, not built) |
| trim_end | out | 1 | BWCAL ended with the trim at an end; a status output added to the ports of doc/blocks.md |

## Registers

A write lands in a pending copy. The sequencer takes each copy when its state allows.

| addr | bits | register | reset |
|---|---|---|---|
| 0 | 4:0 | target N | 16 |
| 1 | 7:0 | ramp rate, MHz/µs (read by RAMP, not built) | 100 |
| 2 | 0 | standby request (held, STANDBY not built) | 0 |
| 2 | 1 | manual bring-up mode | 0 |
| 2 | 2 | manual trim taken as a calibrated one (Ki = 3/16 at x1) | 0 |
| 3 | 7:5, 4:0 | manual band, manual trim | 0, 16 |

A target is taken only if 8 ≤ N ≤ 16. Once SEARCH has filled the band table, a band must
also cover it, that is, the V_diff estimate (N·f_ref − f_b)/G_b of some band must lie within
±0.3 V. A refused target raises cal_fail and the loop stays where it is. A taken target
clears cal_fail. Before the table is filled (RESET, BIAS, SEARCH) a taken target becomes the
N of the start in progress. After it, a covered target goes to TRIM from TRIM, FLL, ACQ,
BWCAL, LOCK and FAIL, and then through FLL and ACQ to LOCK at the new N. Until RAMP is built
this is the only path to a new N. A cover check and TRIM's own band selection share one
sweep of the table, so TRIM waits for a check in progress and starts its selection again
after it.

No state is a dead end: every write in every state leads to LOCK or FAIL. A standby request
is held in its register and not acted on until STANDBY is built, and the loop stays where it
is. The ramp rate is held for RAMP in the same way. The manual band and trim are read only
in manual mode.

Manual mode is the bring-up path. Reset leads straight to ACQ with the manual band and trim,
and no table or BWCAL is used. A manual target re-enters ACQ at x16 at the new N, from FAIL
as well. A write of the manual band and trim re-enters ACQ with them. With bit 2 of the
control register set, the manual trim is taken as a calibrated one, which sets the integral
gain of a calibrated trim (see ACQ gears and lock). The model's bandwidth and jitter cases run
BWCAL's trim this way. Writing the manual bit to a new value restarts at RESET.

## Sequence

| state | analog | leaves |
|---|---|---|
| RESET | all off, irst, band 0 | manual: ACQ; else BIAS |
| BIAS | all off, irst, band 0, ring and divider stopped | after 500 cycles (10 µs): SEARCH (manual after a divider fault: ACQ) |
| SEARCH | run, modulus 5, DAC in the full range | table filled: TRIM |
| TRIM | run, DAC off | band and trim set (the seed, plus BWCAL's offset once calibrated): FLL; no band covers N: FAIL |
| FLL | run, modulus 5, DAC bursts in the full range | \|Δf\|/f below 1e-3: ACQ; the goal past ±EDGE: TRIM in the adjacent band; 24 iterations or a band end: FAIL |
| ACQ | loop on, fine range, modulus N | lock detector passes: BWCAL the first time after start-up, else LOCK |
| BWCAL | loop on, slope learning, probe doublets; a run of 48 raises the gear in place | trim settled or at an end: ACQ |
| LOCK | loop on, slope learning; the gear rises in place on the sum of ed over 128 cycles | new target, loss of lock, the mirror past ±EDGE (hand-over) |
| FAIL | run, band 0, integrator held at the range end, −EDGE, cal_fail | a target that is taken |

RAMP, STANDBY and RELOCK are not built and have no state code yet. The unused codes of the
state register lead to FAIL.

SEARCH measures every band. The band's centre is counted at V_diff = 0 over 5120 cycles at
modulus 5, which gives f_b/f_ref in Q.10 (about 0.025 % a count at 200 MHz). The two gain
points are set through the DAC in the full range with the mirror as the target (±4800 fine
LSB-cycles, 0.33 V at tt and 0.36 V at fast), and each is counted over 1280 cycles with the DAC off. The
table keeps, for each band, f_b and k_b = ΔM·2^12/Δf in flops, where ΔM is the mirror's span
and Δf the count difference in Q.10. k_b is found by a restoring division of 29 cycles. A
window with no count at all is a divider fault.

TRIM selects the band with the smallest |V_diff| estimate for N and seeds the trim with the
smallest code whose Ip(trim) reaches TRIM_GOAL·N·k_b/2^20 within half a step. TRIM_GOAL is
set for a proportional step δ of 3.2 ps (see BWCAL below), which is trim 25 in band 6 at tt.
The seed counts on past 31 as if Ip's table went on by a decade (seeds up to 62), and the trim
stays at 31. At slow every seed lies past 31, and BWCAL's offset is kept from the seed itself.

FLL starts from the table's V_diff estimate, after irst. Each iteration seeks the goal with
the DAC, holds with the DAC off, counts 2560 cycles at modulus 5 and moves the goal by the
count error times k_b. When the goal passes ±EDGE the adjacent band is handed over to (see
Hand-over below).

EDGE, the integrator's range end, is 5300 mirror units. The mirror counts fine LSB-cycles,
and a full LSB is taken as 8 of them, so a unit is one eighth of the DAC's full LSB-cycle.
The logic cannot measure that step in volts, so EDGE is set by the largest step of the
corners and is nowhere past 0.4 V:

| corner | full LSB-cycle (model bench) | mirror unit | EDGE |
|---|---|---|---|
| tt | 544 µV | 68.0 µV | 0.361 V |
| slow | 510 µV | 63.8 µV | 0.338 V |
| fast | 596 µV | 74.5 µV | 0.395 V |
| fs_cold | 552 µV | 69.0 µV | 0.366 V |
| sf_cold | not measured: the model bench stops in its ring step there | | |
Without a table (manual mode) k_b is the parameter K_NOM, 4623, band 6's gain code at tt,
where 800 MHz lies on the present ring. In the smoke bench one iteration suffices from the
table.

## ACQ gears and lock

vr_gear holds the gear. Each gear holds at least 32 cycles. It steps down when |Σed| ≤ 4 over
its last 32 cycles (ed = +1 for e = 0). In ACQ and BWCAL a run of 48 equal e steps up one
gear, after the same 32-cycle hold, and never straight to x16. In LOCK the gear rises on the
sum of ed instead (see below), in place, without a change of state, so LOCK and the lock flag
are left only on loss of lock (the count window), a new target or a hand-over. Jumping to x16
would throw away the integral state, and a second rise at x4 still reaches x16.

The integral gain follows the gear: Ki = 1/16 fine LSB at x1, 1/4 at x4 and 1 at x16, so Kp/Ki
is the same at every gear. On a calibrated trim it is three times that, 3/16 at x1 (vr_ctl's
trim_cal). A calibrated trim is BWCAL's own, every later seed plus BWCAL's offset (see BWCAL
below), or a manual trim written with bit 2 of the control register.

The gains on the logic bench's tt set (tests/cases/model_tt.params), in band 6 at 800 MHz
(V_diff −0.167 V, 762 MHz/V, 4.42 MHz/µA into istv):

| quantity | trim 16 (manual), Ki = 1/16 | trim 24 (BWCAL's), Ki = 3/16 |
|---|---|---|
| Ip | 16.4 nA | 29.5 nA |
| proportional step Δf_p at x1, the hold range | 72.6 kHz | 130 kHz |
| δ = Δf_p·T_ref/f | 1.81 ps | 3.26 ps |
| a fine LSB held a cycle | 42.9 kHz (A = 1.07 ps a cycle) | 42.9 kHz |
| Kp/Ki | 27 | 16 |

x4 and x16 hold 3.99 and 15.9 times the x1 range (prop_boost). Kp/Ki is below the 32 that the
plan asks for at both trims. At Ki = 1/16 the calibrated trim would give 49, but the
calibrated lock then left x1 under the ring's flicker (doc/failures.md, vanramp_logic 14).

### Slope learner

s learns in ACQ, BWCAL and LOCK at every gear, with Ks = 1/4096 fine LSB at x1, 1/1024 at x4
and 1/256 at x16, scaled with the gear as Ki is. RAMP, when it is built, leaves it off, since
m's own learner carries a ramp. s stops learning while the present run of equal e is 16 or
longer: e is then saturated by a slew, and s would wind up. A 0.2 % step at x16 without that
rule left s 0.15 fine LSB off, which x1 cannot hold.

In a cycle of the loop the phase error moves by δ·ed from the proportional path, and by A
times the integrator's V_diff, which integrates Ki·ed + s. With ed taken as linear, the open
loop is (δ·z² + A·Ki·z + A·Ks)/z³ in z = 1 − 1/q (q the cycle delay), and its two zeros are
real when

Ks ≤ Ki²·A/(4δ).

Because δ, Ki and Ks all scale with the gear G (δ·G, Ki·G, Ks·G), both sides scale as G and
the bound holds at every gear if it holds at x1. At trim 16 with Ki = 1/16 the bound is
1/1730 (Ks = 1/4096 is 2.4 times under it), and at trim 24 with Ki = 3/16 it is 1/345. A
larger Ks was tried before and failed under the ring's white FM, which lowers K_BB until the
crossover meets the zeros (doc/failures.md, vanramp_logic 10), so Ks at x1 is unchanged.

While the gear's integral holds a DAC offset x (fine LSB a cycle), the mean of ed is
x_r/(Ki·G) for the part x_r that s has not learned, and s moves by Ks·G times that mean. So
x_r decays as exp(−n·Ks/Ki), with the time constant Ki/Ks = 256 cycles at every gear (768 on
a calibrated trim). Lock needs |Σed| ≤ 16 over a 64-cycle window at x1, that is
x_r ≤ Ki/4 = 1/64 fine LSB. Acquisition from x then takes about 256·ln(64·x) + 64 cycles, so
1000 cycles allow 0.6 fine LSB a cycle by the reckoning. The allowed offset is stated as
**0.25 fine LSB a cycle** (about 774 cycles by the reckoning), since the noise and the
32-cycle holds add to it. The logic bench runs ±0.25 and ±0.5 (acq_offset cases). The DAC's
leakage at tt is 4·10^-5 fine LSB a cycle (dac_leak_vps).

### Gear rule in LOCK

At x1 in lock the phase error φ moves each cycle by −δ·ed plus the ring's own random walk, of
rms w a cycle. Over a window of W cycles, Σed = (φ_0 − φ_W + Σnoise)/δ, and for a window far
longer than the loop's time constant (about 4 cycles at 2 MHz) the noise term dominates, so
Σed's spread is √W·w/δ. With w = 8.3 ps at the ring's budget (5.2 ps measured), it is 8w/δ =
20 for W = 64 and 29 for W = 128 at trim 24, and 37 and 52 at trim 16.

LOCK raises its gear when |Σed| ≥ 112 over a window of 128 cycles, about four times the
spread at BWCAL's trim. A frequency error beyond x1's hold range saturates e and gives
|Σed| = 128, so it is caught within two windows. Runs were made on the logic bench's lock
cases (locked_1e5 and the calibrated lock, 10^5 cycles each):

| window, threshold | trim 16, measured | trim 16, budget | trim 16, ring off | BWCAL's trim, measured | BWCAL's trim, budget |
|---|---|---|---|---|---|
| 64, 54 | 656 | 928 | 4 | 8 | not run |
| 64, 60 | 506 | 834 | 4 | 2 | 16 |
| 128, 96 | 320 | 634 | 6 | 2 | not run |
| 128, 112 (kept) | 124 | 590 | 4 | 0 | see doc/logic_bench.md |

At trim 16 δ is a fifth of w at the budget, so no threshold within W catches a real error
and stays quiet there. A trim floor would fix it but would put the bandwidth at 6 to 13 MHz.
The manual trim is a bring-up setting, and R16 is held on the calibrated trim. The cost of
the long window is a slower rise after a large step in LOCK: a 0.2 % step taken in LOCK now
leaves a 128-cycle frequency error of 0.3 to 0.8 % in the next 1024 cycles (doc/logic_bench.md).

Lock is declared when a 64-cycle window at x1 has |Σed| ≤ 16 and no run over 32, and the
last count window of vr_lol is in bound. At lock the mirror is not reloaded: it holds V_diff
as FLL measured it, updated by every code since (see Loop filter).

### Hand-over

One test serves FLL and LOCK (and RAMP once it is built): a measured V_diff past ±EDGE. In
FLL it is the next goal, the mirror plus the count error times k_b. In LOCK it is the mirror.
Past +EDGE the band above is taken, past −EDGE the band below, through TRIM (its seed plus
BWCAL's offset) and FLL from that band's centre. TRIM's own selection takes a band whose
table estimate lies within ±4800 mirror units (±0.3 V), and a band is left only past ±5300,
so a band is never left at the point where it was chosen. Once in FLL the table is not
consulted again, so a stale table can choose a poor first band but cannot make LOCK and TRIM
alternate (R48). At the top and bottom bands there is no band to hand over to: LOCK stays, and
FLL goes to FAIL. The FLL iterations are counted across hand-overs, so 24 iterations still
end a search that finds no band.

## BWCAL

BWCAL sets the trim so that the loop gain K_BB·δ a reference cycle gives 2.1 MHz, where
BW = K_BB·δ/(2π·T_ref), that is K_BB·δ = g* = 0.2639. It runs once after start-up, from the
first lock of ACQ.

Its result is kept as an offset from TRIM's seed. At BWCAL's end vr_ctl stores the
difference between BWCAL's trim and the seed it started from. Every later TRIM (a hand-over,
a new target, a divider restart) sets the trim to its own seed plus that offset, limited to
0..31, and marks it calibrated, so the loop comes back to LOCK on the calibrated gain without
a second BWCAL. The offset and the mark clear only in RESET (power-up, rst_n, or a change of
the manual bit), and BWCAL runs again only after RESET. A BWCAL cut short by a new target or a
divider restart starts again from its first step at the next lock, and loss of lock only
pauses it.

vr_bwcal adds doublets to the DAC input: A for one cycle and −A for the next, the sign from a
PRBS. The doublet follows the trim, A = ip_code·PROBE_GAIN/2^12 quarter fine LSB with
PROBE_GAIN = 400, so 9.3 fine LSB at trim 24 (Ip code 381), 5.1 at trim 16 and 15.6 at trim 31.
A doublet moves V_diff by a triangle of height A·V_lsb over two cycles (V_lsb is the fine
LSB-cycle) and so steps the output phase by p = A·V_lsb·G_b·T_ref/f. The proportional path
moves the phase by δ = Ip·K_istv·T_ref/f a cycle, with Ip = ip_code·I_u. V_diff and istv both
act on the ring's starving current, so K_istv = ρ·G_b with ρ the V-to-I's own ratio, and

p/δ = (A/ip_code)·V_lsb/(I_u·ρ).

Neither N nor the band's gain enters. On the parameter files of `signoff sim
signoff/vanramp.toml model --corner C` on the blocks of commit 33d40f2, ρ lies within 5 % over
the nine operating points at each corner, so one goal on the correlation serves every N and
band. The ratio still moves with the corner, from 2.24 at slow to 3.96 at fs_cold (3.06 at tt),
since V_lsb comes from the DAC and I_u and ρ from the ring's side. The doublet's step is
larger than the detector's rms input jitter at the goal, so e saturates, and that compresses the
corners' spread in the reading.

The correlator sums e against the doublet's sign at the detector's samples 4 and 5 after the
doublet's flop (LAG = 5), over D = MEASURE/2 doublets. Each sample's mean is K_BB times the part
of p still uncorrected there, so E[acc] = D·K_BB·p·W, where W is the sum of those parts. The DAC
moves V_diff by k fine LSB-cycles a code at each change (k = dac_code_step_lsb), landing
through the pole τ_s (dac_step_tau_s). That shape reaches the detector through the RC pole τ,
and each decision corrects g times the error, half by the next sample and the rest by the one
after:

r_k = S_k − g·(r_{k−1}/2 + r_{k−2} + ... + r_0), W = r_4 + r_5,

with S_k the share of the step done by sample k. At g* W is 1.44 to 1.47 over the five corners
at samples 4 and 5, against 1.40 (slow, τ = 1.16 T_ref) to 1.68 (sf_cold, k = 0.51) at samples
3 and 4 (`probe_window` in model/bwcal.h on the same files). With K_BB·p = g*·p/δ the
reading is

E[acc] = D·g*·W·(p/δ),

and vr_bwcal compares acc with ACC_GOAL = 1565. The goal was set from the model's bwcal and bw
cases at fixed trims (N = 8, 12 and 16 at each corner, 10 and 15 at tt) with the doublet at
PROBE_GAIN 344 and 473: the goals that centre the resulting bandwidths in 1.5 to 3 MHz were 1555
and 1575, and 1565 is taken for 400. The reckoning above gives 2,740 on the logic
bench's tt set in band 6 (W = 1.47, and p/δ = 3.45 with ρ from istv's gain at V_diff = 0), so
ACC_GOAL is 0.571 of it. The model computes the goal that way from a corner's parameter file
(model/bwcal.cpp, printed by its start case), and a model test holds ACC_GOAL to the tt set
within 1 %. TRIM_GOAL, the
seed, is the one for δ = 3.2 ps from the tt set of the present ring and DAC: 5927, as the
model's start case prints it (bwcal_trim_goal) from the logic bench's parameter file. The
corners' own values run from 4676 (slow) to 6963 (fs_cold).

Each measurement settles 64 cycles, then counts MEASURE = 4096 cycles, and the decision takes
the cycle after. The trim moves by 2 a measurement toward the goal until the comparison first
reverses, then by 1 a measurement for 12 more, and ends at the mean of the last 8 trims,
rounded. A trim pushed past 0 or 31 ends BWCAL with trim_end. The doublet's size follows the
trim one cycle later, long before the next count starts. The count runs only while the gear is
at x1, the sequencer is in BWCAL and 64 quiet cycles have passed since either last changed, so
a run of 48 costs the measurement only the cycles away from x1. Loss of lock leaves BWCAL for
FLL, and the measurement it cut into (its count, or its decision) is taken again from its
settling at the next lock, so no result carries a loss of lock. cal_done is a level, set with
BWCAL's result and held until the next start (cal_go) or a new seed, so a loss of lock at the
last step loses no result: the next lock in BWCAL reads it at once. vr_ctl reads it only while
cal_go is low, so a level left from before a RESET is never taken.

BWCAL's trim and the bandwidth at each corner, the lowest and highest over the 17 operating
points and at 800 MHz, and the points with no figure:

<!-- bandwidth table: written by bench/results.py, do not edit by hand -->

Every figure in this table is from CI's run of commit 753ba18 (`signoff run signoff/vanramp.toml`, the model bench's lines at each corner). An operating point is the calibrated start at N, or N written in LOCK after the start at 16.

| corner | points | lowest (point, band, trim) | highest (point, band, trim) | 800 MHz (band, trim) | no figure |
|---|---|---|---|---|---|
| tt | 17 | 1.41 MHz (N = 15 after 16, 5, 27) | 2.2 MHz (N = 11 after 16, 4, 26) | 2.02 MHz (6, 24) | none |
| slow | 15 | 1.46 MHz (N = 14 after 16, 5, 29) | 2.92 MHz (N = 9, 4, 25) | 2.29 MHz (6, 27) | N = 15, N = 15 after 16 |
| fast | 12 | 2.08 MHz (N = 9 after 16, 3, 21) | 2.46 MHz (N = 8, 2, 22) | 2.33 MHz (5, 23) | N = 12, N = 11, N = 10, N = 12 after 16, N = 11 after 16 |
| sf_cold | 17 | 1.36 MHz (N = 11 after 16, 5, 28) | 2.43 MHz (N = 9, 5, 27) | 1.98 MHz (7, 26) | none |
| fs_cold | 14 | 1.91 MHz (N = 13, 5, 25) | 2.58 MHz (N = 9 after 16, 4, 23) | 2.15 MHz (6, 24) | N = 12, N = 11, N = 11 after 16 |

<!-- end of bandwidth table -->

Why the points in the last column give no figure, in CI's run of commit 753ba18: at fast
and fs_cold the loop leaves x1 during the tones (at fast N = 10 it is at x1 for 81 % of the
run, with 2873 gear changes); at slow, N = 15 ends in FAIL in TRIM and N = 15 after 16 is
refused with cal_fail (Known weaknesses below).

## Loss of lock

vr_lol sums vr_jsync's fdiv edges per cycle over 128-cycle windows. A count is due while the
ring runs in SEARCH, FLL, ACQ, BWCAL and LOCK, and in ACQ, BWCAL and LOCK the divider is given
one division cycle each reference cycle, whatever its modulus, so the expected count is the
window's 128 cycles. The windows restart only when a count starts to be due or to be expected,
skipping 6 cycles after each restart, and run on through state, gear and modulus changes in
between. A gear change or a new manual N therefore costs the lock detector no window. The
monitor is suspended where no count is due (RESET, BIAS, TRIM, FAIL, and STANDBY once built),
and restarts when a count is due again. In ACQ, BWCAL and LOCK a window outside 128 ± 2 is loss
of lock, and the loop goes to FLL from where the integrator is, without irst. A window with no
count in any state where a count is due is a divider fault. The ring and divider are stopped
(the divider is held in reset by run = 0) and band 0 is set through BIAS, then SEARCH runs
again. The third fault goes to FAIL. A run of 48 equal e is handled by the gears and is not a
loss of lock.

## Loop filter

Each reference cycle n:

| term | equation |
|---|---|
| slope | s[n] = s[n−1] + Ks·G·ed[n], Ks = 1/4096, held while the run of equal e is 16 or more |
| DAC input | u[n] = Ki·G·ed[n] + s[n−1] + p·mff[n] + probe[n]/4, G = 1, 4, 16, probe in quarter fine LSB |
| code | d[n] = sat31(floor(v[n]/L)), v[n] = u[n] + r[n−1], L = 1 (fine) or 8 |
| residue | r[n] = v[n] − L·d[n], saturated at ±8 fine LSB |
| mirror | M[n] = M[n−1] + L·d[n−1] − s[n−1] while the loop runs (ACQ, BWCAL, LOCK), else M[n−1] + L·d[n−1] |

Every term is held in fine LSB with 10 fraction bits in both ranges, so a range change loses
no charge. The slope has four more fraction bits, and the DAC input takes it truncated to 10.

Ks is small because the slope makes the loop type III, which is stable only while its gain
stays well above the pair of zeros that the integral and the slope put in the open loop. At
trim 23 in band 4 at tt, Ks = 1/256 puts them at 0.025 rad a cycle (200 kHz) with a damping
of 0.2, and Ks = 1/4096 at 0.006 rad a cycle (50 kHz) with a damping of 0.8. The detector's
gain K_BB falls as the phase error grows, and the quiet ring's white FM alone moves the phase
by 6.4 ps rms a reference cycle at tt. With Ks = 1/256 and the gear held at x1, the tt set
slipped cycles within 10^5 cycles at trims 14, 20, 24 and 28, and held at 31. With
Ks = 1/4096 it held at trims 14, 18, 22, 26 and 30. Both were development runs of the model with Ks set as a Verilator
parameter. The slope takes 16 times longer than at 1/256 to learn the DAC's drift.

In seek mode the code is the full-range code that brings M + L·d to a goal,
rounded to one full LSB. The slope term carries the DAC's leakage and offset, so V_diff moves
by the codes less s, and the mirror subtracts s (with its 14 fraction bits kept) while the
loop runs. It then stays on V_diff through a long lock with the DAC's drift at its budget
(handover_long_lock), and LOCK's hand-over can act on it.

## Timing

e changes just after ref falls and has half a cycle. vr_gear, vr_lf and vr_bwcal compute
their next state for e = 0 and e = 1, and e drives only the final multiplexer. Everything
else in the sequencer reacts to registered pulses one edge later. The band table read, each
multiplier and its compare have a cycle each.

A rough check was run outside the flow on an earlier vr_bwcal: Yosys with abc on
sky130_fd_sc_hd__ss_100C_1v60 and OpenSTA, with an unsized netlist, an ideal clock, a 20 ns
period and 11 ns of input delay on e. The path from e to the flops had +4.07 ns of slack and
the worst flop-to-flop path +0.89 ns (vr_bwcal's trim). It has not been run on the present
logic. The doublet's size is one 10-by-9-bit product registered a cycle after the trim.

## d_cosim wrapper

tb/vr_cosim.sv presents the logic to ngspice's d_cosim as one input vector and one output
vector, since Verilator reorders scalar ports. The shim maps the first node of a port list
to the vector's MSB.

| vector | bits, MSB first |
|---|---|
| din[21:0] | ref, rst_n, e, j7..j0, wr, a1, a0, w7..w0 |
| dout[26:0] | band2..0, trim4..0, pen, bst1, bst0, d5..d0, fine, ien, irst, m4..m0, run, lock |

The parameters PRESET, P_BAND, P_TRIM and P_N are fixed at build time with -G, one build per
preset. With PRESET = 1 the logic starts in manual ACQ at x16 with its gear counters at 0,
the given band, trim and N, the fine range, the analog on and every integrator term at 0.
With P_LOCKED = 1 as well it starts in LOCK at x1 instead, with the lock flag and the slope
estimator on (the loop bench's run B).
`ngspice vlnggen` names its library after the first *.v argument, so with *.sv sources it
writes a file named .so, which the Makefile renames. The shim frees its VerilatedContext at
the end of setup. The generated code reads that context only under VL_DEBUG or on an
over-width input.

## Benches and results

The smoke bench (tb/smoke_tb.sv) closes the loop around a behavioural model on the logic
bench's tt set (doc/logic_bench.md): eight linear bands with the set's frequency at V_diff = 0
and slope over ±0.2 V (band 6 at 927 MHz and 725 MHz/V), the proportional step
Ip(trim)·K_istv,b with the set's gains into istv, the DAC at 2.817 mV/µs a fine LSB with an
offset of 0.1 LSB and the tt DAC's step of +0.35 fine LSB-cycles per code against each code
change, an RC of 17.9 ns, a divider with a Johnson count that can be stopped, and a ring scale
factor. The detector noise is 2 ps rms in the manual cases and 7.25 ps in the calibrated ones,
which would put 2.1 MHz at trim 21 if the detector saw that noise alone.

| command | result |
|---|---|
| make rtl-lint | Verilator -Wall: no warnings, logic and wrapper |
| make rtl-synth | no latch, check passes, 12962 cells |
| make rtl-read | Yosys's own reader takes every file and elaborates vanramp_logic (warnings only for arrays turned into registers) |
| make rtl-reset | reset_unknowns = 0; 6 with tests/faults/lf_d_no_reset.patch applied to a copy |
| make rtl-smoke (Icarus) | 51 passed, 2 failed (cal_tt_bwcal: trim 25 against 19 to 23; ph_p300ps_gears: six gear changes before lock at 599 cycles) |
| make rtl-smoke-vl (Verilator) | 51 passed, 2 failed (cal_tt_bwcal: trim 25 against 19 to 23; ph_p300ps_gears: four gear changes before lock at 637 cycles) |
| make cosim-smoke | 6 passed, 0 failed: x16 for the first 32 edges, x4 at 31, x1 at 63, lock at 192 with a Johnson count of one fdiv edge a cycle, and a run of e = 1 from sample 225 that raises LOCK's gear to x4 at sample 447, at the end of its second 128-cycle window, with the lock flag kept, never x16 |

Acquisition from the manual bring-up at x16 (band 6, trim 16, 800 MHz, Icarus, seed 12345),
with the cycles counted from ACQ entry and the phase taken at each reference edge:

| case | x4 at | x1 at | lock at | max \|phase\| 30..50 | 40..60 | 50..70 | 60..80 |
|---|---|---|---|---|---|---|---|
| +300 ps | 32 | 64 | 974 | 17.3 ps | 10.6 ps | 10.5 ps | 10.5 ps |
| −300 ps | 32 | 84 | 149 | 15.8 ps | 12.4 ps | 8.7 ps | 9.2 ps |
| +0.05 % | 44 | 76 | 141 | 28.4 ps | 17.1 ps | 14.5 ps | 7.4 ps |
| −0.05 % | 37 | 74 | 139 | 27.5 ps | 9.7 ps | 9.7 ps | 5.8 ps |

With this model the loop bench's settling run would meet 50 ps over its last 20 cycles at 50
cycles, with 22 ps to spare from +0.05 %. From 70 cycles on the figure no longer includes x16.
That run has no detector noise and its DAC carries the code-change error of the dac bench,
so 70 cycles is the safer length.

Calibrated start (Icarus, target 16): BIAS 500 cycles, SEARCH 62,458 cycles with every f_b
within 0.009 % and every G_b within 0.13 % of the model, trim seed 26 in band 6, one FLL
iteration leaving 0.013 % from 800 MHz, and lock 60,152 cycles after ACQ, most of it BWCAL,
which ends at trim 25. The mirror at lock lies 1.3 mV from the model's V_diff. Target 12
written in LOCK then locks in band 4 on trim 28 (its seed 29 and BWCAL's offset −1) 2907
cycles later, without BWCAL. With the ring 1.98 times fast (band 0 at −EDGE on 440 MHz),
target 8 is covered by no band and ends in FAIL at band 0 with V_diff at −0.297 V (EDGE at this
model's 56.3 µV a unit). Target 16 then locks in band 3 from seed 27, and target 8 written in
LOCK is refused with the lock kept.

## Known weaknesses

- BWCAL's goal carries the corner's p/δ (2.24 at slow to 3.96 at fs_cold), compressed by the
  doublet's saturation. Under the ring's noise the bandwidth rises by about 16 % a trim code, so
  one code of BWCAL's scatter moves it by that much.
- At fast (N = 10 to 12) and fs_cold (N = 11 and 12), BWCAL's trims let the loop leave x1
  hundreds of times during the model's bandwidth run; at fast, trims 22 and 23 one or two codes
  higher hold it.
- After BWCAL, a new target at the top of a band (N = 15 at tt, 11 at sf_cold, 14 at slow) gets
  a seed from the band's mean gain between its ±0.3 V points, which is above the local gain
  there, so the bandwidth lands at 1.36 to 1.46 MHz.
- At slow, 750 MHz lies outside TRIM's ±4800 mirror units in both bands that reach it, so N = 15
  ends in FAIL at the calibrated start, and written in LOCK after the start at 16 it is refused
  with cal_fail.
- FLL and LOL count at modulus 5 and N only, with the MASH off.
- RAMP, STANDBY, RELOCK and SEARCH's restart-offset trial are not built, nor is the rate clamp.
  A standby request and the ramp rate are held in their registers, and a new N is reached
  through TRIM, FLL and ACQ.
- The band-table multiplier path is the slowest in the rough check and has not been through
  the kit's flow.
- R16 holds on BWCAL's trim but not at the manual trim 16, where δ is a fifth of the ring's
  random walk at its budget, and a 0.2 % step taken in LOCK is corrected slowly, since the
  gear rises only at the end of a 128-cycle window.
- Kp/Ki is 27 at trim 16 and 16 on BWCAL's trim 24 at tt, under the plan's 32.

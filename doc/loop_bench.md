# The loop bench

bench/loop.py runs the closed loop at N = 16 (800 MHz) once a corner, in the specification's
two-run form, and prints the loop's figures. It also measures the blocks that the C++ model
reads and runs the model's settle case from run A's preset and step, so that the settling
comparison needs no run A of its own. `signoff sim signoff/vanramp.toml loop --corner tt` runs
it at one corner.

## Runs

| Stage | What is simulated | Figures |
|---|---|---|
| preset | the ring alone, then vr_core with the logic's outputs held | preset_*, fit_* |
| run A | vr_core with a behavioural oscillator (with the ring's V-to-I pole) and divider, every other block on transistors, the logic in ACQ at x16, 110 reference cycles from a 300 ps phase error | phase_err_ps, phase_mean_ps, fout_mhz, lock_time_us |
| run B | vr_core wholly on transistors, the logic in LOCK at x1, eleven reference cycles from the reference on fdiv's edge, on KLU | count_errors, sign_ok, b_held_lock, prop_step_mhz, b_phase_err_ps, b_edges_left, power_mw, spur_dbc |
| blocks | the model bench's block decks (bench/model.py) in the folder blocks/, the detector under run A's drive, the V-to-I pole and the logic's delays, no noise estimate | bbpd_offset_ps, fit_vtoi_tau_s |
| settle | the C++ model's settle case on those blocks, from run A's band, preset frequency and first phase error | agree_cycles, phase0_ps, agree_step_apart, model_*, spice_*, the parts' *_err_pct, settle_err_pct |

The stages run on two workers, one ngspice process each (see Run time).

Both runs use trim 24, where BWCAL lands at every corner (24 or 25 in the model bench's
calibrated starts), with the gain that the logic gives a manual trim (Ki = 1/16 at x1). Until
the quieter ring the bench used trim 16. On the quieter ring, whose gain into istv is half of
the earlier ring's, trim 16 left run A at tt 47.29 ps from lock over its last 20 cycles
(phase_mean_ps −40.0, `signoff sim signoff/vanramp.toml loop --corner tt` on commit d7cc9c0),
and the model's settle case gave 49.9 ps there against 17.3 ps at trim 24.

The detector's offset is measured once, by bisection on fdiv's delay under run A's own drive
(ref through the tile's two clkinv_4, fdiv from run A's divider), as doc/model_bench.md
describes for the drive `run_a`. phase_err_ps, phase_mean_ps and lock_time_us are taken from
run A's phase error less bbpd_offset_ps, and the model reads the same offset. Before commit
457a0ea the bench took the offset from the detector's own bench (bench/bbpd.sp, +0.41 ps at
tt), and the figures of run A read 3 to 5 ps low.

count_errors counts the division cycles of run B that are not 16 ring cycles, and adds those
missing from ten. The first division cycle follows the start and is not counted. Run B runs
eleven reference cycles, so a divider that slips once or stops early is seen. The reference's
first edge is moved back a whole cycle at a time towards the run's start, but never before
fdiv's first edge. Run B's phase error is judged only at the reference edges that have an fdiv
edge within half a cycle, and b_edges_left gives how many had none. Run A fails when one of its
reference edges has no such partner. b_held_lock is 1 when the logic's lock flag stayed set and
its gear at x1 through run B. count_errors, sign_ok and b_held_lock are rows of the project's
own at tt, slow and fast (run_b_count, run_b_sign and run_b_lock).

At slow vr_div's first fdiv edge comes at 33 ns, and the reference used to start at 13 ns,
with no fdiv edge near it. In CI on a fresh machine that edge was paired with an fdiv edge a
cycle away and b_phase_err_ps read 20009 ps. With the pairing fixed (commit 457a0ea) the same
run left it out (b_edges_left = 1) but counted nine division cycles, so count_errors read 1 with
every cycle at 16. The reference now starts at fdiv's first edge (commit 5dd9b5f), and run B
at slow counts ten division cycles of 16 with no edge left out.

Run A carries neither the output buffer nor the ring's loads: they hang on the behavioural
oscillator's outputs alone, and resolving their 800 MHz edges took most of the run's time. Its
fout_mhz is the oscillator's frequency from its phase, v(bph), over the last 20 cycles.

## Run A's form

Each form below ran on the decks of one earlier run of the bench at tt (its start state, its
reference delay and its logic), on a shared machine with a load of 6 to 8. The phase errors are
compared cycle by cycle with that run's own run A (output buffer and loads, 25 ps steps).

| Run A | Steps | Cycles | Wall time | Largest difference, first 12 / 20 cycles |
|---|---|---|---|---|
| with buffer and loads | 25 ps | 8 | 4.8 min | reference |
| with buffer and loads | 24 ps | 25 | 16.0 min | 6.2 ps / 78.7 ps |
| without | 25 ps | 8 | 1.8 min | 0.9 ps (8 cycles) |
| without | 25 ps | 70 | 15.8 min | 0.9 ps / 5.5 ps |
| without | 20 ps | 25 | 7.6 min | 1.3 ps / 1.8 ps |
| without | 12.5 ps | 25 | 12.7 min | 3.1 ps / 81.2 ps |
| without | 50 ps | 8 | 1.3 min | 4.0 ps (8 cycles) |
| without | 100 ps | 8 | 0.8 min | 4.9 ps (8 cycles) |
| without, phase less 800 MHz | 100 ps | 8 | 0.7 min | 12.4 ps (8 cycles) |

The run with buffer and loads is itself reproducible only to a few picoseconds: at 24 ps steps
its first phase error moved by 4.8 ps, and from cycle 12 it followed another sequence of
detector decisions, as the 12.5 ps run without them did. A bang-bang loop turns a few
picoseconds into one opposite decision, about 40 ps at x16, so a cycle-by-cycle match beyond
the first dozen cycles is not to be had from any form. Without the buffer and loads, the
difference from cycle 9 on follows V_diff, which drifts by up to 90 µV at 25 ps steps and half
that at 20 ps over the first 20 cycles: each DAC code change's transient is integrated
differently once the ring's edges no longer set the step. Run A therefore runs at 20 ps.

Over the 70 cycles at 25 ps, phase_err_ps was 12.74 ps against 12.78 ps, and phase_mean_ps
+0.25 ps against −6.47 ps. lock_time_us was 0.12 µs against 0.50 µs: the reference run's
error at cycle 24 was −54.5 ps, 4.5 ps outside the 50 ps window, and the run without the
buffer put it at −46.5 ps.

### Run A's step, for CI's time

Run A takes 90 % of its steps at its largest step (its ring is a behavioural oscillator, so no
ring edge shortens the step), so its run time goes as 1/TMAX_A. Run A's deck from
`signoff sim signoff/vanramp.toml loop --corner tt` on the tree of commit 444bf9c with TMAX_A
at 25 ps was run again alone with 40 and 50 ps (three other ngspice runs beside it). At 50 ps
every one of the 71 detector decisions was the same as at 25 ps; each phase error sat 2 to 3 ps
lower (−2.6 ps at the last cycle), and the figures were:

| figure | 25 ps | 50 ps |
|---|---|---|
| phase_err_ps | 10.33 | 12.94 |
| phase_mean_ps | −2.95 | −5.17 |
| fout_mhz | 800.0003 | 800.0005 |
| lock_time_us | 0.52 | 0.52 |
| wall time | 21.6 min (the whole loop bench beside it) | 8.8 min |

The shift is inside the figures' own scatter: the same bench gave phase_err_ps 26.54 ps at tt in
CI's run of commit 3412c1e (20 ps steps) and 10.33 ps here, and the table above records that
the reference run moved its first phase error by 4.8 ps for a step of 24 against 25 ps. Run A
therefore runs at 50 ps (TMAX_A); its probe and start state use the same step.

## Run B's solver and probe

Run B and its probe run on KLU. The probe pauses (ngspice's `stop when`) once vr_div's Johnson
count has taken fdiv's second edge, watching the one count bit that the first edge leaves and the
second changes. j0 takes not j7 and each other bit the one below, and every one of the 256 start
states has such a bit. The bit and its start level are read from the probe's start state. A
probe that pauses before fdiv's second edge runs again to its end.

The paused probe never reaches a reference edge, so the reference drivers' delay (drive) is
taken from run A's probe, which drives the same vr_core pin through the same kit inverters. On
CI's probe decks it was 0.21 ps shorter than run B's own at tt, 0.14 ps at slow and 0.31 ps at
fast.

A change of solver or of the reference edge is judged against the figures' own scatter. On
SPARSE, run B's deck from CI's run of c7317bb with its reference edge 0.21 ps earlier gave
spur_dbc −69.1 against −71.4 dBc, b_phase_err_ps 14.1 against 15.8 ps and prop_step_mhz 0.0996
against 0.1014 MHz, and its phase errors parted from the second cycle on. At x1 over ten cycles
these figures rest on a few detector decisions. The runs below are `signoff sim
signoff/vanramp.toml loop --corner tt` on commits dc051d4 (before) and 7611fb9 (after), on a
machine shared with other simulations (load 6 to 8).

| Run B | Before: SPARSE, probe to 64 ns | After: KLU, probe paused |
|---|---|---|
| count_errors | 0 | 0 |
| sign_ok | 1 | 1 |
| b_held_lock | 1 | 1 |
| prop_step_mhz | 0.1014 MHz | 0.0899 MHz |
| b_phase_err_ps | 15.849 ps | 14.601 ps |
| power_mw | 2.8831 mW | 2.8823 mW |
| spur_dbc | −71.383 dBc | −66.751 dBc |
| probe's end | 64.0 ns | 32.42 ns (fdiv's second edge at 31.95 ns) |
| start state and probe, wall time | 7.1 min | 2.2 min |
| run B, wall time | 24.4 min | 12.8 min |

Every division cycle counted 16 in both. The spur moved by 4.6 dB, more than either change
alone moved it (1.6 dB for KLU, 2.3 dB for the 0.21 ps), and it stays 31.8 dB inside the
ref_spur row's −35 dBc. power_mw moved by 0.03 %.

### Run B's tolerance, for CI's time

Run B is set by the ring's edges, not by its largest step: three quarters of its steps are
shorter than 25 ps. Its deck from the same tt run was run again with reltol 2e-3 in place of
1e-3, and with a largest step of 50 ps in place of 25 ps, side by side:

| Run B | reltol 1e-3, 25 ps (the run) | reltol 2e-3, 25 ps | reltol 1e-3, 50 ps |
|---|---|---|---|
| count_errors | 0 | 0 | 0 |
| sign_ok | 1 | 1 | 0 |
| b_held_lock | 1 | 1 | 1 |
| prop_step_mhz | 0.1352 | 0.1298 | none (e never changed) |
| b_phase_err_ps | 20.48 | 15.22 | 54.16 |
| power_mw | 3.0774 | 3.0778 | 3.0732 |
| spur_dbc | −69.06 | −72.46 | −67.95 |
| wall time | 15.8 min (beside run A and the blocks) | 9.9 min | 12.7 min |

At 50 ps the ring takes 25 steps a cycle and its phase walks 48 ps in ten cycles, so that step
is not kept. At reltol 2e-3 the spur moves 3.4 dB and the proportional step 4 %, within what a
0.21 ps move of the reference edge (2.3 dB) and KLU with the paused probe (4.6 dB, 11 %) moved
them above; power moves 0.01 %. Run B and its probe therefore run at reltol 2e-3 on KLU
(RELTOL_B); every other deck stays at 1e-3.

## Settling comparison

The model's settle case runs on the blocks measured in this run (with the ring's V-to-I pole
and the logic's delays, doc/model.md), from run A's band and preset frequency, 300 ps late on
the side of run A's first phase error, for as many cycles as run A has reference edges, with
its noise off. Each side gives these figures from its phase error (less the detector offset),
its gear (run A's l_bst1 and l_bst0 2 ns after each reference edge, the model's bst) and its e
(run A's e_l 1 ns before each edge):

| figure | definition |
|---|---|
| slew_ps | the slope of a straight line through the errors of cycles 0 to 4, toward zero, in ps a cycle; those cycles must be at x16 on the first error's side |
| rms_x16_ps, rms_x4_ps, rms_x1_ps | the rms error over the gear's cycles, x16's from the error's first change of sign on |
| sum_ed_x16, sum_ed_x4, sum_ed_x1 | the sum of ed (+1 for e = 1, −1 for e = 0) over the same cycles |
| rms_last_ps | the rms error over the last 20 cycles |
| step_down_k_cycle | the cycle of each step-down |

settle_err_pct, read by the row agree_settle (20 % at tt, slow and fast), is the largest of
the relative errors of the model against run A: slew_err_pct, rms_x*_err_pct, sum_ed_x*_err_pct
and rms_last_err_pct. A sum of ed is a count of decisions, so its error is taken against at
least one decision. The figure is voided, with the reason on stderr, when the step-downs differ
in number or order or one comes more than 8 cycles apart (agree_step_apart), when a gear has
cycles on one side only, when a gear has fewer than 16 cycles on a side, or when x1 has fewer
than 32. The 8 cycles were fixed before any run: a gear holds at least 32 cycles and steps down
on \|Σed\| over its last 32, so a step-down a quarter of that window later means that the two
loops' decisions have parted. Run A runs 110 cycles, where the logic with trim 16 gave x1 from
cycle 64 and so 46 cycles at x1. Lock time and the largest error over the last 20 cycles are
printed beside the figure (model_lock_us, spice_lock_us, model_phase_ps, spice_phase_ps); they
fall where limit-cycle peaks meet the 50 ps line and are not part of it. Each cycle's phase
error of both is written to agree_phase.csv in the run folder, which bench/plot_agree.py draws.

Run A's oscillator follows V_diff through the ring's V-to-I pole that the model's pole deck
measures in the same run (fit_vtoi_tau_s), so that both sides carry it.

| corner | slew, model / run A | rms x16 | rms x4 | Σed x16 | Σed x4 | rms last 20 | step-down to x4 | x1 | settle_err_pct |
|---|---|---|---|---|---|---|---|---|---|
| tt | 52.04 / 53.59 ps (2.9 %) | 31.96 / 35.22 ps (9.3 %) | 12.99 / 10.39 ps (25.0 %) | 3 / 3 | 58 / 38 (52.6 %) | 8.55 / 12.04 ps (29.0 %) | 31 / 31 | none on either side | voided |
| slow | 39.66 / 42.55 ps (6.8 %) | 23.01 / 29.17 ps (21.1 %) | 9.28 / 6.99 ps (32.7 %) | 2 / 2 | 55 / 44 (25.0 %) | 6.74 / 6.21 ps (8.6 %) | 32 / 31 | none on either side | voided |
| fast | 45.63 / 46.22 ps (1.3 %) | 27.86 / 31.75 ps (12.2 %) | 11.43 / 9.39 ps (21.8 %) | 4 / 2 (100 %) | 0 / 6 (100 %) | 1.80 / 1.76 ps (2.2 %) | 31 / 31 | from cycle 63 on both, rms 2.20 / 1.87 ps (17.9 %), Σed 8 / 6 (33.3 %) | 100 % |

At tt and slow neither side reaches x1 within the 110 cycles: the slope term learns at x4
with a 1024-cycle time constant (R44), and x4 then lasts some 900 cycles (the model on the tt
run's blocks steps to x1 at cycle 941), so the figure is voided there. At fast both sides step
down at the same cycles, every rms part lies within 22 %, and the sums of ed, a few decisions
apart, set the figure (doc/failures.md, loop entry 35).

The tt row is from `signoff sim signoff/vanramp.toml loop --corner tt --out build/sim_loop_tt2`
on commit 1a797a6, and the slow and fast rows from the same command with `--corner slow` and
`--corner fast` on that commit (the bench's code is unchanged since). Lock time, model against
run A, read 0.56 / 0.52 µs at tt, 0.14 / 0.34 µs at slow and 0.40 / 0.54 µs at fast, and the
largest error over the last 20 cycles 16.26 / 25.25, 13.13 / 12.95 and 2.79 / 3.38 ps.

![model against transistors at tt](plots/agree_tt.png)

## Run time

### Stages

A free worker takes the first stage in the table whose inputs are done. Run B's chain therefore
goes first, and the model's block decks fill the second worker while the preset finishes in
vr_core. Run B needs run A's probe for its reference delay, which is ready well before its own
paused probe. Each stage prints its wall time and start to the log (`stage core: 324.6 s wall
from 83.8 s`), and the bench lists every ngspice launch with its wall time.

| Stage | Inputs | What it runs |
|---|---|---|
| ring | | the band search and the secant on V_diff in the ring-only deck |
| core | ring | the steps in vr_core that finish the preset |
| logic_lock | ring | the logic Verilated in LOCK at x1 |
| probe_b | ring, core, logic_lock | run B's start state and paused probe |
| logic | ring | the logic Verilated in ACQ at x16 |
| istv | ring | the ring's gain to istv's current and istv's resistance, ring-only deck |
| blocks_pole | blocks_ring | the ring's V-to-I pole, for run A's oscillator and the model |
| probe_a | ring, istv, core, logic, blocks_pole | run A's behavioural core, start state and probe |
| run_b | logic_lock, probe_b, probe_a | run B |
| run_a | logic, probe_a | run A |
| blocks_ring_low, blocks_ring_high | | the model's two ring decks, bands 0 to 3 and 4 to 7: 5 V_diff, istv's gain, restart |
| blocks_ring | blocks_ring_low, blocks_ring_high | the two joined, the band for 800 MHz |
| blocks_prop | blocks_ring | vr_prop's DC sweeps |
| blocks_ramps, blocks_changes, blocks_leak | | the DAC's decks |
| blocks_history | blocks_ring, blocks_changes | the DAC's code history |
| blocks_detector | | the detector under run A's drive |
| blocks_delays | blocks_ring | the logic's pin, gear and sign delays |
| settle | ring, core, run_a, every blocks stage | model.params, the model's settle case, the comparison |

The ring's decks (blocks_ring_low and blocks_ring_high) now precede run A's probe, because its
oscillator takes the pole that blocks_pole measures in the band for 800 MHz.

### Times at tt

Minutes from the bench's start, from the stage lines of the two runs in the table of Run B's
solver and probe. The second started a minute before the first ended, and both ran beside
other simulations, so the columns compare only roughly.

| Stage | Before (dc051d4) | After (7611fb9) |
|---|---|---|
| ring | 0 to 1.5 | 0 to 1.4 |
| core | 1.5 to 6.9 | 1.4 to 6.8 |
| detector (bench/bbpd.sp) | 0 to 8.4 | |
| model's block decks, detector apart | | 0 to 3.4 and 4.8 to 6.8, beside the preset |
| logic builds, LOCK and ACQ | 6.9 to 7.3 and 8.4 to 8.9 | 3.4 to 3.8 and 3.8 to 4.2 |
| istv | 8.9 to 9.4 | 4.2 to 4.8 |
| run B's start state and probe | 7.3 to 14.5 | 6.8 to 9.0 |
| run B | 14.5 to 38.9 | 9.0 to 21.8 |
| run A's start state and probe | 9.4 to 10.6 | 6.8 to 7.7 |
| run A | 10.6 to 32.9 | 7.7 to 24.0 |
| detector under run A's drive | | 21.8 to 24.1 |
| settle (the model, about 1 s) | | 24.1 |
| whole bench | 38.9 | 24.1 |

Run A's chain (preset in vr_core, probe, run A) now sets the bench's time. Run B ends some
2 minutes before it, and the detector's deck under run A's drive fills that gap on the first
worker.

### With run A at 50 ps and run B at reltol 2e-3

`signoff sim signoff/vanramp.toml loop --corner tt` with the steps and tolerance above, alone
on an otherwise idle machine, took 21.5 minutes (42.0 CPU-minutes), against 31.6 minutes the
same day with run A at 25 ps, run B at reltol 1e-3 and the model bench beside it. From its
stage lines (seconds from the bench's start):

| Stage | Worker's span |
|---|---|
| ring, then core (two vr_core decks of 26 ns) | 0 to 96, 96 to 284 |
| blocks_ring_low, logic builds, istv, blocks_ring_high | 0 to 347 |
| probe_b, run B | 284 to 400, 400 to 1141 |
| probe_a, run A | 347 to 387, 387 to 1091 |
| the DAC's decks, the code history, the detector | 1091 to 1288 |

Its figures: phase_err_ps 28.74, fout_mhz 800.0024, lock_time_us 0.52, count_errors 0, sign_ok
1, b_held_lock 1, power_mw 3.079, spur_dbc −68.08, settle_err_pct 80.8. The run of the same day
at 25 ps gave phase_err_ps 10.33, lock_time_us 0.52 and spur_dbc −68.81: against the 50 ps rerun of
that run's decks (Run A's step) this run's phase errors agree within 2 ps through cycle 43 and
part at x4 from cycle 44, where this run's error swings to −33 ps.

### Earlier runs

Times in minutes, from runs with the probe's edge at 42 ns:

| Stage | Earlier run | Run on KLU | Run with the quiet ring |
|---|---|---|---|
| preset | 4.8 | 5.1 (two steps in vr_core) | 8.3 (two steps in vr_core) |
| detector's bench, beside the preset | none | 7.5 | 6.9 |
| logic libraries | 0.3 | 0.8 | 0.8 |
| run A: start state, probe, run | 0.1, 2.0, 42.7 | 0.1, 0.6, 16.7 | 0.1, 0.8, 19.8 |
| run B: start state, probe, run | 0.5, 6.6, 20.6 | 0.3, 3.0, 14.1 | 0.5, 4.6, 22.5 |
| whole bench | 78 | 25.7 | 36.7 |

The earlier run is the bench before run A lost its buffer and loads, on the ring of that time;
the other two are `signoff sim signoff/vanramp.toml loop --corner tt` with the quiet ring. All
three ran on a machine shared with other simulations, the last two at a load of about 7. The
probe's edge moved from 42 to 62 ns when, at slow, the divider's first fdiv edge came at
33 ns and the second after the reference edge (CI on commit 5f36cc1).

ngspice's KLU solver was first tried on every deck. Over the whole of run B it kept
count_errors 0, sign_ok 1, b_held_lock 1 and power_mw within 0.04 % (2.8812 against 2.8824 mW
on SPARSE, the same deck) in 14.1 minutes against 24.0, and moved spur_dbc by 1.6 dB (−74.5
against −72.9 dBc), prop_step_mhz from 0.106 to 0.109 MHz and b_phase_err_ps from 15.4 to
13.8 ps. On run A's first eight cycles KLU changed no phase error by 0.01 ps and saved no time,
so run A stays on SPARSE.

## Figures at tt, slow and fast

From `signoff sim signoff/vanramp.toml loop --corner C` on commit 1a797a6, one corner at a
time on an otherwise quiet machine (8.4, 7.7 and 9.2 minutes to the settle stage).

| Figure | Run | tt | slow | fast |
|---|---|---|---|---|
| preset_band, preset_vdiff_v | preset | 6, −0.16791 V | 6, −0.15248 V | 5, +0.03805 V |
| preset_fout_mhz | preset | 799.9852 MHz | 799.9958 MHz | 799.9637 MHz |
| fit_vtoi_tau_s | blocks | 2.665 ns | 3.283 ns | 2.062 ns |
| bbpd_offset_ps | blocks | −4.645 ps | +0.625 ps | −3.605 ps |
| phase_err_ps | A | 25.25 ps | 12.95 ps | 3.38 ps |
| phase_mean_ps | A | −7.09 ps | −4.18 ps | −0.32 ps |
| fout_mhz | A | 800.0164 MHz | 800.0086 MHz | 800.0025 MHz |
| lock_time_us | A | 0.52 µs | 0.34 µs | 0.54 µs |
| count_errors | B | 0 | 0 | 0 |
| sign_ok | B | 1 | 1 | 1 |
| b_held_lock | B | 1 | 1 | 1 |
| prop_step_mhz | B | 0.1364 MHz | 0.1142 MHz | 0.1206 MHz |
| b_phase_err_ps | B | 15.39 ps | 49.99 ps | 9.54 ps |
| b_edges_left | B | 0 | 0 | 0 |
| power_mw | B | 3.079 mW | 2.885 mW | 3.796 mW |
| spur_dbc | B | −68.08 dBc | −73.67 dBc | −68.12 dBc |
| settle_err_pct | settle | voided (no x1) | voided (no x1) | 100 % |

Run B's phase error at slow walks to 49.99 ps over its eleven cycles with the lock flag and
x1 held, as R38 describes. It is no row, and over eleven cycles at x1 the integral path has not
yet pulled it back. At fast the first division
cycle after the start counts 5 ring cycles, and the eleven after it count 16.

With the detector's own bench offset (+0.41 ps) the same run A gave 12.71 ps, +0.63 ps and
0.12 µs (the run before, on dc051d4). At x1 the proportional step is about 1/16 of the 1.62 MHz
that run B showed at x16 in an earlier run. Over ten cycles e was 1 after only two reference
edges in an earlier run on KLU, so sign_ok rests on few samples at x1. The spur fell from
−42.6 dBc at x16 to about −67 to −74 dBc at x1.

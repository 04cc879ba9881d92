# The loop bench

bench/loop.py runs the closed loop at N = 16 (800 MHz) once a corner, in the specification's
two-run form, and prints the loop's figures. `signoff sim signoff/vanramp.toml loop --corner tt`
runs it at one corner.

## Runs

| Stage | What is simulated | Figures |
|---|---|---|
| preset | the ring alone, then vr_core with the logic's outputs held | preset_*, fit_* |
| detector | the detector's own bench deck, bench/bbpd.sp, at the same corner | bbpd_offset_ps |
| run A | vr_core with a behavioural oscillator and divider, every other block on transistors, the logic in ACQ at x16, 70 reference cycles from a 300 ps phase error | phase_err_ps, phase_mean_ps, fout_mhz, lock_time_us |
| run B | vr_core wholly on transistors, the logic in LOCK at x1, ten reference cycles from the reference on fdiv's edge | count_errors, sign_ok, b_held_lock, prop_step_mhz, b_phase_err_ps, power_mw, spur_dbc |

The stages run on two workers, one ngspice process each (see Run time). phase_err_ps,
phase_mean_ps and lock_time_us are taken from the phase error less bbpd_offset_ps. b_held_lock
is 1 when the logic's lock flag stayed set and its gear at x1 through run B.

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

## Run time

### Stages

A free worker takes the first stage in the table whose inputs are done. Run B's chain, the
longest, therefore goes first, the detector's bench takes the other worker from the start, and
the ring's istv fit and the logic builds run off run B's path. The stages write the same decks
as the bench did when the whole preset ran before both runs. Each prints its wall time and
start to the log (`stage core: 285.3 s wall from 65.6 s`).

| Stage | Inputs | What it runs |
|---|---|---|
| ring | | the band search and the secant on V_diff in the ring-only deck |
| core | ring | the steps in vr_core that finish the preset |
| logic_lock | ring | the logic Verilated in LOCK at x1 |
| probe_b | core, logic_lock | run B's start state and probe |
| run_b | probe_b | run B |
| logic | ring | the logic Verilated in ACQ at x16 |
| istv | ring | the ring's gain to istv's current and istv's resistance, ring-only deck |
| probe_a | ring, istv, core, logic | run A's behavioural core, start state and probe |
| run_a | probe_a | run A |
| detector | | bench/bbpd.sp |

### Times at tt

Minutes from the bench's start in CI's run of c7317bb (from its files' times, eight signoff
threads and the loop bench's extra processes on eight cores) and in `signoff sim
signoff/vanramp.toml loop --corner tt --out build/citime/loop_tt_final` with the stages (a
machine shared with other work, load 4 to 5). Every printed figure and every run's data file
of the second run equal CI's.

| Stage | Before, CI's run of c7317bb | With the stages |
|---|---|---|
| ring | 0 to 1.5 | 0 to 1.1 |
| istv | 1.5 to 2.4 | 6.8 to 7.6 |
| core | 2.4 to 9.2 | 1.1 to 5.8 |
| detector | 0 to 8.0 | 0 to 6.3 |
| logic builds, ACQ and LOCK | 9.2 to 10.0 | 6.3 to 6.8 and 5.8 to 6.4 |
| run B's start state and probe | 10.0 to 20.1 | 6.4 to 14.1 |
| run B | 20.2 to 49.4 | 14.1 to 35.1 |
| run A's start state and probe | 10.0 to 12.0 | 7.6 to 9.0 |
| run A | 12.0 to 40.5 | 9.0 to 27.3 |
| whole bench | 49.4 | 35.1 |

The machines' loads differ, so the two columns compare only in their order. At the second
run's pace the new order takes the istv fit (0.8 min) and one logic build (0.5 min) off run B's
path, 1.3 of its 35.1 minutes. Run B's chain (preset, probe, run) sets the bench's time, and
within it the probe (64 ns of vr_core on transistors, after its start state) and run B (234 ns)
take 82 %.

### Run B's probe

The probe has to reach its reference edge at 62 ns to measure the reference drivers' delay
(drive), though fdiv's second edge comes at 31.9 ns at tt and 6.8 ns at fast. ngspice's `stop
when` can pause the probe once vr_div's Johnson count has taken that edge, watching the one
count bit that the first edge leaves and the second changes (j0 takes not j7, each other bit the
one below, and every one of the 256 states has such a bit). On CI's probe deck at tt the paused
probe ended at 32.5 ns, and its 2062 time points equal the whole probe's. The drive then has to
come from elsewhere, and every other measure of it differs. Run A's probe, which drives the
same vr_core pin, measured it 0.21 ps shorter at tt, 0.14 ps at slow and 0.31 ps at fast in
CI's run, and run B's deck with the reference edge at 34 ns in place of 62 ns gave 0.19 ps
more at tt.
Run B's deck from CI's run, rerun by ngspice with signoff's init file and its reference edge
0.21 ps earlier (11.8266 ns against 11.8264 ns, the delay from run A's probe), kept
count_errors 0, sign_ok 1 and b_held_lock 1, but its phase errors parted from the second cycle
on. It gave spur_dbc −69.1 against −71.4 dBc, b_phase_err_ps 14.1 against 15.8 ps,
prop_step_mhz 0.0996 against 0.1014 MHz and power_mw 2.8820 against 2.8831 mW, a change of the
size that kept KLU out. The probe therefore still runs to 64 ns. Paused, it would save 32 ns of
its 64 at tt and up to 57 ns at fast, about 4.5 and up to 8 minutes at CI's pace.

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

ngspice's KLU solver was tried on every deck. Over the whole of run B it kept count_errors 0,
sign_ok 1, b_held_lock 1 and power_mw within 0.04 % (2.8812 against 2.8824 mW on SPARSE, the
same deck) in 14.1 minutes against 24.0, but it moved spur_dbc by 1.6 dB (−74.5 against
−72.9 dBc), prop_step_mhz from 0.106 to 0.109 MHz and b_phase_err_ps from 15.4 to 13.8 ps. The
bench therefore stays on SPARSE. On run A's first eight cycles KLU changed no phase error by
0.01 ps and saved no time, since loading the transistor models takes most of that run.

## Figures at tt

From CI's run of c7317bb, which `signoff sim signoff/vanramp.toml loop --corner tt` on the
stages repeats exactly.

| Figure | Run | Value |
|---|---|---|
| bbpd_offset_ps | detector | 0.41 ps |
| phase_err_ps | A | 12.71 ps |
| phase_mean_ps | A | +0.63 ps |
| fout_mhz | A | 800.002 MHz |
| lock_time_us | A | 0.12 µs |
| count_errors | B | 0 |
| sign_ok | B | 1 |
| b_held_lock | B | 1 |
| prop_step_mhz | B | 0.101 MHz |
| b_phase_err_ps | B | 15.8 ps |
| power_mw | B | 2.88 mW |
| spur_dbc | B | −71.4 dBc |

The run on KLU gave 12.74 ps, −5.36 ps and 0.46 µs in run A from a preset 0.3 % apart in its
fitted slope, which shows how far run A's figures move with a few picoseconds. At x1 the
proportional step is about 1/16 of the 1.62 MHz that run B showed at x16 in the earlier run.
Over ten cycles e was 1 after only two reference edges in the run on KLU, so sign_ok rests on
few samples at x1, though clearly apart (799.88 and 799.89 MHz against 800.06 to 800.13 MHz).
The spur fell from −42.6 dBc at x16 to about −72 dBc at x1.

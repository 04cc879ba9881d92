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

The detector's bench runs beside the preset, and runs A and B run side by side after it, one
ngspice process each. phase_err_ps, phase_mean_ps and lock_time_us are taken from the phase
error less bbpd_offset_ps. b_held_lock is 1 when the logic's lock flag stayed set and its gear
at x1 through run B.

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

The probe stops 2 ns after its reference edge, at 64 ns (at slow the divider's first fdiv edge comes at 33 ns, so a reference edge at 42 ns came before its second one; CI on commit 5f36cc1). Times in minutes, from runs with the edge at 42 ns:

| Stage | Earlier run | Run on KLU | Final run |
|---|---|---|---|
| preset | 4.8 | 5.1 (two steps in vr_core) | 8.3 (two steps in vr_core) |
| detector's bench, beside the preset | none | 7.5 | 6.9 |
| logic libraries | 0.3 | 0.8 | 0.8 |
| run A: start state, probe, run | 0.1, 2.0, 42.7 | 0.1, 0.6, 16.7 | 0.1, 0.8, 19.8 |
| run B: start state, probe, run | 0.5, 6.6, 20.6 | 0.3, 3.0, 14.1 | 0.5, 4.6, 22.5 |
| whole bench | 78 | 25.7 | 36.7 |

The earlier run is the bench before these changes, on the ring of that time; the other two are
`signoff sim signoff/vanramp.toml loop --corner tt` with the quiet ring. All three ran on a
machine shared with other simulations, the last two at a load of about 7.

ngspice's KLU solver was tried on every deck. Over the whole of run B it kept count_errors 0,
sign_ok 1, b_held_lock 1 and power_mw within 0.04 % (2.8812 against 2.8824 mW on SPARSE, the
same deck) in 14.1 minutes against 24.0, but it moved spur_dbc by 1.6 dB (−74.5 against
−72.9 dBc), prop_step_mhz from 0.106 to 0.109 MHz and b_phase_err_ps from 15.4 to 13.8 ps. The
bench therefore stays on SPARSE. On run A's first eight cycles KLU changed no phase error by
0.01 ps and saved no time, since loading the transistor models takes most of that run.

## Figures at tt

From the final run, `signoff sim signoff/vanramp.toml loop --corner tt`, with the quiet ring.

| Figure | Run | Value |
|---|---|---|
| bbpd_offset_ps | detector | 0.41 ps |
| phase_err_ps | A | 12.26 ps |
| phase_mean_ps | A | −0.36 ps |
| fout_mhz | A | 799.977 MHz |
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

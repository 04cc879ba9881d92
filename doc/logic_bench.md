# Logic bench

The logic bench closes vanramp_logic's loops around the C++ loop model (doc/model.md) and
checks the sequences that the logic owns: the calibrated start, refusals, faults,
acquisition, lock, loss of lock, the kept calibration, every register written in every state,
register storms and reset. It is the signoff command bench
`logic`, run by `bash tb/logic_bench.sh`, whose figure `failures` is logic.failures.

## Running it

| command | does |
|---|---|
| `make logic-tb` | builds build/logic_tb_work/logic_tb from tb/logic_*.cpp, linked with the model's library (MODEL_CXXFLAGS, MODEL_LIBS) |
| `build/logic_tb_work/logic_tb tests/cases/model_tt.params [--only GROUP]` | runs the cases (groups: measure, start, refusal, fault, acquisition, lock, storm, writes, reset) |
| `bash tb/logic_bench.sh` | the Icarus reset test and smoke bench, `make logic-tb`, the model bench, the Icarus storm (tb/storm_tb.sv, seeds 21 and 22); prints every check of the model bench and the storm, then reset_unknowns, smoke_failures, failures (the failed checks of the model bench, the storm and the smoke bench) and run_time_s |

Each check prints one line, `case/check: PASS|FAIL detail`. A failing check names the cycle,
the control state and the pins (band, trim, boost, code, modulus, run, irst, lock, lol,
cal_fail) with V_diff and the ring's frequency. A case that stops on an exception counts as
one failed check, `case/run`. Every case has a fixed seed and limits by cycles; the bench
runs on one thread.

## Parameter sets

tests/cases/model_tt.params is the parameter file that bench/model.py wrote at tt, kept with
its comment lines. The hostile sets are derived from it in code (tb/logic_tb.cpp):

| set | derivation |
|---|---|
| ring ×1.5, ×0.5, ×3 | every band's ring_f_hz_b points and ring_kistv_hz_per_a scaled |
| dead ring | ring_restart_s = 1 s: no ring edge ever follows run |
| drift at budget | dac_leak_vps and dac_leak_slope_per_s scaled so that the drift at band 4's V_diff for 800 MHz is 10 V/s (the DAC's budget of 1 mV in 100 µs) |

The set is from the ring with the quiet bias, whose noise at tt is 7.0 ps above the
bandwidth against a budget of 9 ps. Every case with the ring's noise also runs as two more:
`_ring_budget` scales ring_white_c_s by (9 ps / noise_source_ring_above_bw_s)², 1.64 with this
set, with the flicker corner kept, and `_ring_off` turns the ring's white and flicker noise
off. The reference and detector noise stay on in every case.

## Cases

| case | what it does | checks |
|---|---|---|
| measure | the bench's own measurements on made-up ring phases | mean frequency, worst 128-cycle window first and last, a factor of 2, the window count, six missing or garbled inputs refused |
| cold_start_nNN | reset, target N (8..16) written in BIAS, calibrated start | reset values; BIAS, SEARCH, TRIM, FLL, ACQ in order; LOCK within 250,000 cycles; every 128-cycle mean frequency within 0.1 % of N·50 MHz over 2048 cycles after lock; cal_fail never raised |
| uncovered_n08_ring_x1.5, uncovered_n16_ring_x0.5 | the target outside every band: 400 MHz below band 0 at −0.4 V (492 MHz), 800 MHz above band 7 at +0.4 V (788 MHz) | FAIL with cal_fail; FAIL, band 0 and cal_fail held 20,000 cycles; V_diff at the low end; \|V_diff\| ≤ 0.405 V and every output legal throughout; a covered target clears cal_fail and locks; in that lock the uncovered target, 7 and 17 are refused with band, m and the state kept |
| refuse_in_start | 7 written in BIAS, 17 in SEARCH | cal_fail raised, the state kept, the start goes on to ACQ at m 16 |
| refuse_in_manual_lock | manual lock at 800 MHz, then 7, 17, 0, 31, then 16 | each refused within 100 cycles with band, m and ACQ or LOCK kept 1000 cycles; 16 taken |
| dead_divider_j00, _j0f | the logic alone, its Johnson input held at 0x00 or 0x0f and e at 0 | three searches with run low in each BIAS, FAIL within 5000 cycles, FAIL at band 0 held 10,000 cycles |
| dead_ring | the dead-ring set | the same |
| ring_x3_n8, _n16, _n16_manual | the ring three times fast, calibrated or manual at band 0 | no LOCK, or none off frequency; FAIL or lol within 200,000 cycles; \|V_diff\| ≤ 0.405 V |
| acq_STEP_at_POINT | manual start at 800 MHz (band 4, trim 16); at the first cycle of ×16, ×4 or ×1 in ACQ, or of LOCK, a step: the reference phase by ±300 ps, or V_diff by the amount that moves the ring ±0.2 % | no lol and no FLL; the gear moves one step at a time; LOCK within 1000 cycles of the step; 128-cycle frequency within 0.1 % over 1024 cycles |
| locked_1e5 | manual lock (trim 16), then 100,000 cycles with every noise source on | no gear change, no exit from LOCK, the lock flag low in no cycle, no lol |
| locked_1e5_calibrated | calibrated start from reset with the measured noise, then 100,000 cycles from LOCK at BWCAL's trim | the same |
| calibration_kept | calibrated start, then from LOCK in turn: a hand-over (the band flop forced two bands away, so that the band in use no longer covers N), target 12, target 16, a divider restart (a count window with no edge, forced) | first lock through BWCAL with the offset equal to BWCAL's trim less the seed; after each event LOCK again through TRIM (SEARCH for the restart), no BWCAL, the trim equal to the new seed plus the offset, marked calibrated, at the right m; back at N = 16 the first band and trim |
| handover_long_lock | calibrated start with the drift at budget, then 1,500,000 cycles (30 ms) in LOCK, long enough for the mirror's count of the slope's corrections to pass 0.3 V | LOCK reached; LOCK held in its band with no TRIM; the lock flag never falls; frequency within 0.1 % |
| lol_window_p3pct, _m3pct | manual lock, then V_diff stepped for ±3 % (count 128 ± 3.8) | the bench's count leaves 128 ± 3; lol within 270 cycles of it; FLL with lol; no irst |
| lol_window_p0.5pct, _m0.5pct | the same at ±0.5 % (count within 128 ± 1) | no lol, no FLL |
| storm_seed11, _seed12 | manual lock, then 10,000 cycles with a write in one cycle of eight (address and data random), then the bring-up writes | state in the enum, code within ±31, never both boost legs, m 5 or 8..16; each target outside 8..16 raises cal_fail; LOCK within 20,000 cycles of the bring-up writes at 800 MHz ± 0.1 % |
| write_in_STATE_WRITE | a start from reset (the ring ×1.5 set with target 8 for FAIL); in RESET, BIAS (100 cycles in), SEARCH (30,000), TRIM (5), FLL (2000), the first ACQ (40), BWCAL (20,000), LOCK (1000) or FAIL (1000), one write: target 12 (16 in FAIL), target 7, the rate, standby, the manual band and trim, or the manual bit | the expected end reached within 250,000 cycles and held 2000 cycles: LOCK, or in the FAIL set FAIL again unless the target is covered, and LOCK or FAIL after the manual bit; a taken target at its m, a refused one with cal_fail within 100 cycles; run never falls after the write, except in the RESET that the manual bit asks for; every output legal |
| storm_x_seed21, _seed22 | Icarus: 10,000 cycles of random e and writes, the ring at 800 MHz behind the divider | no x or z on any output or on the control state after reset |
| reset_in_STATE | reach RESET, BIAS, SEARCH, TRIM, FLL, ACQ, BWCAL, LOCK or FAIL, go halfway into its first stay in a reference run (1000 cycles into LOCK), reset; LOCK_standby: a standby request written in LOCK, reset 50 cycles later | reset values; the restart equals a start from power-up, state and pins, cycle by cycle over 80,000 cycles (140,000 for LOCK and LOCK_standby, 70,000 for FAIL) |

The lock bound of the cold start is 250,000 cycles (5 ms), the sequence's longest path to
LOCK without a gear excursion or a loss of lock, with 3 % to spare:

| step | cycles |
|---|---|
| BIAS | 500 |
| SEARCH, eight bands | 62,458 |
| TRIM, the seed's search | up to 40 |
| FLL, 24 iterations of irst, seek, hold and a 2,560-cycle count | about 62,400 |
| ACQ to the first lock, x16 and x4 held 32 cycles each, then a 64-cycle window | about 200 |
| BWCAL, 28 measurements of 64 + 4,096 + 3 cycles (16 steps of 2 from one end to the other, then 12 of 1) | 116,564 |
| ACQ to LOCK after BWCAL | about 200 |
| sum | about 242,400 |

BWCAL pauses its count while the gear is above x1, so a start under noise can take longer than
that; measured starts take at most about 160,000 cycles. The model's bw and jitter cases hold
their calibrated start to the same 250,000 cycles. Verilator is two-state, so the model bench cannot
see x; the Icarus storm does. LOCK and LOCK_standby are reset with the ring's noise off and
FAIL in the ring ×1.5 set, where FAIL is reached.

## Results

Run at tt with the logic of rtl/ and the model of model/ as they stand (BWCAL on samples 3 and
4 with its reading scaled by a fixed gain code, Ki = 3/16 at x1 on a calibrated trim, LOCK
raising its gear in place) and tests/cases/model_tt.params from CI's run of commit c7317bb,
which carries the earlier DAC's code step, by `bash tb/logic_bench.sh`. The smoke bench's
behavioural DAC moves V_diff by +0.24 fine LSB-cycles a code step, the saturated-switch DAC's
dac_code_step_lsb at tt.

The set still describes the earlier DAC and ring. With its DAC lines (dac_*, rc_tau_s,
irst_residue_v) taken from the model bench's tt run of commit 94e6c8e, the bench gave 16
failures against 4: the four uncovered cases' low_end (V_diff −0.3186 V in FAIL, since EDGE
is counted in the smaller fine LSB of 61.0 µV), eight acq cases at trim 16 in band 4 that did
not lock within 1000 cycles, and the same two locked_1e5 and two smoke failures. The whole tt
set of that run (band 6 for 800 MHz) broke the band 4 presets and the ring ×1.5 case as well.
Neither is committed.

| figure | value |
|---|---|
| reset_unknowns | 0 |
| checks | 629 (model bench) + 2 (Icarus storm) + 53 (smoke bench) |
| smoke_failures | 2 (cal_tt_bwcal and ph_p300ps_gears) |
| failures (logic.failures) | 4: 2 of the model bench, 0 of the storm, 2 of the smoke bench |
| whole bench run time | 412 s on one thread (289 s of it the model bench) |

| group | cases | failed checks | what fails |
|---|---|---|---|
| measure | 1 | 0 | |
| cold_start, measured noise | 9 | 0 | LOCK at every N in 139,767 to 156,545 cycles |
| cold_start_ring_budget | 9 | 0 | LOCK in 145,754 to 157,360 cycles |
| cold_start_ring_off | 9 | 0 | LOCK in 127,886 to 140,842 cycles |
| uncovered | 4 | 0 | FAIL at band 0; the covered target locks |
| refuse_in_start, refuse_in_manual_lock | 2 | 0 | |
| dead_divider, dead_ring | 3 | 0 | FAIL after three searches |
| ring_x3 | 3 | 0 | no false lock, FAIL in each |
| acq, every noise set | 48 | 0 | LOCK 119 to 935 cycles after the step, or held through it (12 cases stepped in LOCK), no lol, one gear at a time |
| locked_1e5 (trim 16) | 3 | 2 | measured noise: 492 gear changes; budget: 826; LOCK and the lock flag held in all three; ring off: no gear change |
| locked_1e5_calibrated | 1 | 0 | BWCAL's trim 24: no gear change, LOCK and the flag held, no lol |
| calibration_kept | 1 | 0 | BWCAL's trim 24 (seed 18, offset 6) kept through the hand-over, targets 12 and 16 and the divider restart, each back in LOCK about 3,000 cycles later (66,063 for the restart, SEARCH included) |
| handover_long_lock | 2 | 0 | LOCK held 1,500,000 cycles in band 4, no hand-over; 40 gear changes in place with the measured noise, none with the ring off |
| lol_window | 4 | 0 | lol 163 cycles after a 3 % step, none at 0.5 % |
| storm | 2 + 2 | 0 | |
| write_in | 54 | 0 | 49 end in LOCK and 5 in FAIL; the manual bit ends in LOCK in the tt set (16,000 to 22,000 cycles later, on the band that FLL finds from band 0) and in FAIL in the ring ×1.5 set |
| reset_in | 10 | 0 | every restart equals a start from power-up |

The smoke bench (Icarus) passes 51 checks and fails two: its BWCAL lands at trim 20 against
its window of 14 to 18, and ph_p300ps_gears sees six gear changes before lock at 964 cycles,
where it asks for two (doc/failures.md, vanramp_logic 22). Under Verilator the same bench
fails the same two, with four gear changes.

No failure was removed by a change of a check. Three checks follow changes of the design:
the smoke bench's covered target in LOCK now asks for LOCK at the new N on the kept trim (it
asked for the seam state before), the cosim smoke deck asks that a run of 48 in LOCK keep the
lock flag (it asked that the flag fall), and lock_held counts exits from the LOCK state where
it counted falls of the lock flag, which lock_flag now counts.

## Misses

Each miss below is a finding for the logic; the bench's output gives the cycle, state and pins.

- **No gear change in 10^5 locked cycles (R16) fails at the manual trim 16**, 492 gear changes
  with the measured noise and 826 at the ring's budget. There the loop's bandwidth is about
  0.5 MHz under the quiet ring, and a run of 48 at x1 means that the ring's flicker has moved
  its frequency past the proportional step for 48 cycles, faster than Ki = 1/16 follows. On
  BWCAL's trim the logic runs Ki = 3/16 at x1 (doc/rtl.md, ACQ gears and lock), and the
  calibrated lock holds 10^5 cycles with no gear change. At trim 16 a manual loop keeps 1/16,
  since the higher gain would put Kp/Ki under 32 at the low trims (11 at the fast corner's seed
  trim 12), and a model driver at trim 16 gave 130 gear changes even at Ki = 1/4. The runs are
  not noise to be filtered out: with the run rule off in BWCAL and LOCK, the model at fast
  (trims 20 to 26) stayed at x1 and no longer followed the ring. LOCK now raises its gear in
  place, so these gear changes no longer leave LOCK or drop the lock flag (doc/failures.md,
  vanramp_logic 13, 14, 17 and 23).
- **The smoke bench's BWCAL lands at trim 20**, above its 14 to 18. Its DAC now carries the
  code step, which moved the landing from 31. The window's premise counts only the 7.25 ps of
  detector noise, while the loop's own phase error in BWCAL is 16.5 to 19 ps rms.
- **ph_p300ps_gears in the smoke bench** sees six gear changes before lock rather than two.
  x1 cannot hold the smoke model's DAC offset of 0.1 fine LSB (Ki = 1/16) until the slope
  (Ks = 1/4096) has learned it, so x1 returns to x4 before it has.

Not covered: RAMP, STANDBY and RELOCK are not built, so ramps, a reversal mid-ramp, a rate
too high, standby mid-ramp, loss of lock in a ramp (a ring that stops mid-ramp), a standby of
100 µs with no divider fault and a hand-over that the estimate reaches by itself in LOCK (at
fixed N it cannot leave ±0.3 V, so calibration_kept forces the band) have no case. SEARCH's
table is not compared with the ring's bands (R5): the model's Loop does not expose it. The
bench runs the tt set alone, so BWCAL's landing at the other corners is shown only by the
model bench (doc/model.md).

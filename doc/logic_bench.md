# Logic bench

The logic bench closes vanramp_logic's loops around the C++ loop model (doc/model.md) and
checks the sequences that the logic owns: the calibrated start, refusals, faults,
acquisition, lock, loss of lock, register storms and reset. It is the signoff command bench
`logic`, run by `bash tb/logic_bench.sh`, whose figure `failures` is logic.failures.

## Running it

| command | does |
|---|---|
| `make logic-tb` | builds build/logic_tb_work/logic_tb from tb/logic_*.cpp, linked with the model's library (MODEL_CXXFLAGS, MODEL_LIBS) |
| `build/logic_tb_work/logic_tb tests/cases/model_tt.params [--only GROUP]` | runs the cases (groups: measure, start, refusal, fault, acquisition, lock, storm, reset) |
| `bash tb/logic_bench.sh` | the Icarus reset test and smoke bench, `make logic-tb`, the model bench, the Icarus storm (tb/storm_tb.sv, seeds 21 and 22); prints every check, then reset_unknowns, smoke_failures, failures and run_time_s |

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
| cold_start_nNN | reset, target N (8..16) written in BIAS, calibrated start | reset values; BIAS, SEARCH, TRIM, FLL, ACQ in order; LOCK within 200,000 cycles; every 128-cycle mean frequency within 0.1 % of N·50 MHz over 2048 cycles after lock; cal_fail never raised |
| uncovered_n08_ring_x1.5, uncovered_n16_ring_x0.5 | the target outside every band: 400 MHz below band 0 at −0.4 V (492 MHz), 800 MHz above band 7 at +0.4 V (788 MHz) | FAIL with cal_fail; FAIL, band 0 and cal_fail held 20,000 cycles; V_diff at the low end; \|V_diff\| ≤ 0.405 V and every output legal throughout; a covered target clears cal_fail and locks; in that lock the uncovered target, 7 and 17 are refused with band, m and the state kept |
| refuse_in_start | 7 written in BIAS, 17 in SEARCH | cal_fail raised, the state kept, the start goes on to ACQ at m 16 |
| refuse_in_manual_lock | manual lock at 800 MHz, then 7, 17, 0, 31, then 16 | each refused within 100 cycles with band, m and ACQ or LOCK kept 1000 cycles; 16 taken |
| dead_divider_j00, _j0f | the logic alone, its Johnson input held at 0x00 or 0x0f and e at 0 | three searches with run low in each BIAS, FAIL within 5000 cycles, FAIL at band 0 held 10,000 cycles |
| dead_ring | the dead-ring set | the same |
| ring_x3_n8, _n16, _n16_manual | the ring three times fast, calibrated or manual at band 0 | no LOCK, or none off frequency; FAIL or lol within 200,000 cycles; \|V_diff\| ≤ 0.405 V |
| acq_STEP_at_POINT | manual start at 800 MHz (band 4, trim 16); at the first cycle of ×16, ×4 or ×1 in ACQ, or of LOCK, a step: the reference phase by ±300 ps, or V_diff by the amount that moves the ring ±0.2 % | no lol and no FLL; the gear moves one step at a time; LOCK within 1000 cycles of the step; 128-cycle frequency within 0.1 % over 1024 cycles |
| locked_1e5 | manual lock (trim 16), then 100,000 cycles with every noise source on | no gear change, no exit from LOCK, no lol |
| locked_1e5_calibrated | calibrated start from reset with the measured noise, then 100,000 cycles from LOCK at BWCAL's trim | the same |
| handover_long_lock | calibrated start with the drift at budget, then 1,500,000 cycles (30 ms) in LOCK, long enough for the mirror's count of the slope's corrections to pass 0.3 V | LOCK reached; LOCK held in its band with no TRIM; frequency within 0.1 % |
| lol_window_p3pct, _m3pct | manual lock, then V_diff stepped for ±3 % (count 128 ± 3.8) | the bench's count leaves 128 ± 3; lol within 270 cycles of it; FLL with lol; no irst |
| lol_window_p0.5pct, _m0.5pct | the same at ±0.5 % (count within 128 ± 1) | no lol, no FLL |
| storm_seed11, _seed12 | manual lock, then 10,000 cycles with a write in one cycle of eight (address and data random), then the bring-up writes | state in the enum, code within ±31, never both boost legs, m 5 or 8..16; each target outside 8..16 raises cal_fail; LOCK within 20,000 cycles of the bring-up writes at 800 MHz ± 0.1 % |
| storm_x_seed21, _seed22 | Icarus: 10,000 cycles of random e and writes, the ring at 800 MHz behind the divider | no x or z on any output or on the control state after reset |
| reset_in_STATE | reach RESET, BIAS, SEARCH, TRIM, FLL, ACQ, BWCAL, LOCK, NOTBUILT or FAIL, go halfway into its first stay in a reference run (1000 cycles into LOCK, 50 into NOTBUILT), reset | reset values; the restart equals a start from power-up, state and pins, cycle by cycle over 80,000 cycles (140,000 for LOCK and NOTBUILT, 70,000 for FAIL) |

The lock bound of the cold start is 200,000 cycles (4 ms). The sequence's longest path is
now longer than that: 100 cycles of BIAS, 62,458 of SEARCH, up to 24 FLL iterations of about
2,600 cycles and up to 28 BWCAL measurements of 4,163 cycles (16 steps of 2 from trim 0 to 31,
then 12 of 1), 241,500 cycles in all. The bound was kept, and a start that takes a path that
long fails it. Verilator is two-state, so the model bench cannot
see x; the Icarus storm does. LOCK and NOTBUILT are reset with the ring's noise off and FAIL
in the ring ×1.5 set, since those states are reached only there.

## Results

Run at tt with the logic of rtl/ and the model of model/ as they stand, by
`signoff sim signoff/vanramp.toml logic --corner tt`.

| figure | value |
|---|---|
| reset_unknowns | 0 |
| smoke_failures | 1 (cal_tt_bwcal, the smoke bench's own) |
| checks (model bench, plus 2 Icarus storm checks) | 425 + 2 |
| failures (logic.failures) | 71 |
| model bench run time | 142 s on one thread; the whole bench 211 s |

| group | cases | failed checks | what fails |
|---|---|---|---|
| measure | 1 | 0 | |
| cold_start, measured noise | 9 | 18 | no LOCK at any N: BWCAL is left for ACQ on a run of 48 and starts again, without end |
| cold_start_ring_budget | 9 | 18 | the same |
| cold_start_ring_off | 9 | 4 | N = 8 and 14: the same BWCAL and ACQ cycle; N = 9..13, 15, 16 lock in 118,434 to 138,151 cycles |
| uncovered | 4 | 6 | V_diff reaches −0.4417 V in FAIL (all four); the relock after the covered target fails with the measured noise (BWCAL, as above) |
| refuse_in_start, refuse_in_manual_lock | 2 | 0 | |
| dead_divider, dead_ring | 3 | 0 | FAIL at cycle 708 (713 with the model's reset cycles), after three searches |
| ring_x3 | 3 | 3 | no false lock and FAIL in each; V_diff reaches −0.4417 V (−0.4414 V manual) |
| acq, measured noise | 16 | 9 | LOCK not reached within 1000 cycles of the step (the gear chatters between ×4 and ×16) |
| acq_ring_budget | 16 | 6 | the same |
| acq_ring_off | 16 | 2 | −0.2 % at ×1 and at LOCK: held at ×16 for over 800 cycles |
| locked_1e5 | 3 | 4 | measured noise: 1770 gear changes and 29 exits from LOCK; budget: 1318 and 131; ring off: none |
| handover_long_lock | 2 | 1 | measured noise: no LOCK (BWCAL); ring off: LOCK held 30 ms in band 4, no hand-over |
| lol_window | 4 | 0 | ±3 %: lol 87 and 267 cycles after the step, FLL at once, no irst; ±0.5 %: no lol |
| storm | 2 + 2 | 0 | 205 and 196 refused targets each raised cal_fail; LOCK 9236 and 11,439 cycles after the bring-up writes; no x or z in Icarus |
| reset_in | 10 | 0 | every restart equals a start from power-up |

No failure was removed by a change of a check, the logic or the model.

## Misses

Each miss below is a finding for the logic; the bench's output gives the cycle, state and pins.

- **The calibrated start does not lock at tt.** With the measured ring noise, and with it
  scaled to its budget, every N ends its 200,000 cycles cycling between BWCAL and ACQ (for
  N = 16: ACQ at cycle 67,761, then BWCAL and ACQ alternating every few hundred to few
  thousand cycles). A run of 48 equal e in BWCAL sends the loop to ACQ, and `calibrated` is
  still clear, so the next lock starts BWCAL again from its first step. With the ring's noise
  off the same happens at N = 8 and 14; the others lock, but BWCAL ends with the trim at 0
  (reset_in_LOCK_ring_off shows trim 0), since a nearly noiseless detector reads a very large
  gain. The hand-over case, both uncovered relocks and the cold starts share this cause.
- **FAIL and FLL overshoot the integrator's range by 10 %.** FAIL seeks −EDGE (6400 fine LSB,
  0.4 V at 62.5 µV a fine LSB-cycle), and V_diff settles at −0.4417 V. The tt DAC gives
  70.5 µV a fine LSB-cycle (dac_fine_vps) and 552 µV a full one (dac_full_vps), so the
  mirror's 0.4 V is 0.4 × 552/500 = 0.4417 V. FLL's range ends at ±EDGE use the same scale.
- **Acquisition under noise takes longer than 1000 cycles** (20 µs) in 9 of 16 steps with the
  measured noise and 6 of 16 at budget; the gear moves between ×4 and ×16 for the whole run.
  No loss of lock and no step of two gears was seen in any of the 48 runs.
- **−0.2 % at ×1 or in LOCK with the ring's noise off leaves the loop at ×16.** The ×16 limit
  cycle keeps e mostly at 1: each code change adds c0 + c1·V_diff = +0.13 fine LSB-cycle,
  so |Σed| stays above 4 and the gear does not step down; the slope estimator, which would
  cancel it, is off at ×16. This is the first loop's limit cycle (design review R11) at ×16.
- **No gear change in 10⁵ locked cycles (R16) holds only with the ring's noise off.** With
  the measured noise the gear changes 1770 times; at budget, 1318 times.

Not covered: RAMP, STANDBY and RELOCK are not built, so ramps, a reversal mid-ramp, a rate
too high, standby mid-ramp and a LOCK hand-over that does happen (at fixed N the count-based
estimate cannot leave ±0.3 V in LOCK) have no case. SEARCH's table is not compared with the
ring's bands (R5): the model's Loop does not expose it.

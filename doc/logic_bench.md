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

tests/cases/model_tt.params is the parameter file that bench/model.py wrote at tt in the run
of `signoff sim signoff/vanramp.toml model --corner tt` on commit d7cc9c0, kept with its
comment lines. It describes the quieter ring and the saturated-switch DAC, with the DAC's
code-history table (dac_step_lsb) and istv's gain along V_diff (ring_kistv_hz_per_a_b). No case
holds a number of the blocks. What a case needs is taken from the set in code
(tb/logic_tb.cpp), with these values on the present set:

| quantity | derivation | tt set |
|---|---|---|
| band for 800 MHz | the band nearest 800 MHz at V_diff = 0 (the model's nearest_band), used by the manual starts, the storm's bring-up and the drift at budget | band 6, 800 MHz at −0.167 V |
| EDGE in volts | vr_ctl's EDGE (5300 mirror units, read from the logic) in units of dac_full_vps·T_ref/8 | 0.318 V |
| ring fast | every band scaled so that band 0 at −EDGE runs at 440 MHz, 1.1 times 400 MHz | ×2.061 |
| ring slow | band 7 at +EDGE on 720 MHz, 0.9 times 800 MHz | ×0.4715 |
| ring ×3 | band 0 at V_diff = 0 on 1.2 GHz, three times the target at N = 8 (R6) | ×4.101 |
| dead ring | ring_restart_s = 1 s: no ring edge ever follows run | |
| drift at budget | dac_leak_vps and dac_leak_slope_per_s scaled so that the drift at the band's V_diff for 800 MHz is 10 V/s (the DAC's budget of 1 mV in 100 µs) | |

A scaled ring scales ring_f_hz_b, ring_kistv_hz_per_a and every ring_kistv_hz_per_a_b. The
bench prints the three scales and EDGE in its first lines. On the earlier ring the fast and
slow sets were ×1.5 and ×0.5, and band 0 ran 27 % above 400 MHz at −EDGE. The present ring's
bands span 8:1 over ±0.4 V (192 MHz to 1.59 GHz), so a margin that wide would put band 7's
upper gain point past SEARCH's count of 64·f_ref (3.2 GHz). The fast set therefore keeps a 10 %
margin, and band 7's gain point stays at about 3.1 GHz.

The ring's noise at tt is 5.6 ps above the bandwidth (noise_source_ring_above_bw_s) against a
budget of 9 ps. Every case with the ring's noise also runs as two more: `_ring_budget` scales
ring_white_c_s by (9 ps / noise_source_ring_above_bw_s)², 2.58 with this set, with the flicker
corner kept, and `_ring_off` turns the ring's white and flicker noise off. The reference and
detector noise stay on in every case.

## Cases

| case | what it does | checks |
|---|---|---|
| measure | the bench's own measurements on made-up ring phases | mean frequency, worst 128-cycle window first and last, a factor of 2, the window count, six missing or garbled inputs refused |
| cold_start_nNN | reset, target N (8..16) written in BIAS, calibrated start | reset values; BIAS, SEARCH, TRIM, FLL, ACQ in order; LOCK within 250,000 cycles; every 128-cycle mean frequency within 0.1 % of N·50 MHz over 2048 cycles after lock; cal_fail never raised |
| uncovered_n08_ring_fast, uncovered_n16_ring_slow | the target outside every band: 400 MHz below band 0 at −EDGE (440 MHz) in the fast set, 800 MHz above band 7 at +EDGE (720 MHz) in the slow set | FAIL with cal_fail; FAIL, band 0 and cal_fail held 20,000 cycles; V_diff beyond 97 % of −EDGE, where FAIL puts it; \|V_diff\| ≤ 0.405 V and every output legal throughout; a covered target clears cal_fail and locks; in that lock the uncovered target, 7 and 17 are refused with band, m and the state kept |
| refuse_in_start | 7 written in BIAS, 17 in SEARCH | cal_fail raised, the state kept, the start goes on to ACQ at m 16 |
| refuse_in_manual_lock | manual lock at 800 MHz, then 7, 17, 0, 31, then 16 | each refused within 100 cycles with band, m and ACQ or LOCK kept 1000 cycles; 16 taken |
| dead_divider_j00, _j0f | the logic alone, its Johnson input held at 0x00 or 0x0f and e at 0 | three searches with run low in each BIAS, FAIL within 5000 cycles, FAIL at band 0 held 10,000 cycles |
| dead_ring | the dead-ring set | the same |
| ring_x3_n8, _n16, _n16_manual | the ring ×3 set, calibrated or manual at band 0 | no LOCK, or none off frequency; FAIL or lol within 200,000 cycles; \|V_diff\| ≤ 0.405 V |
| acq_STEP_at_POINT | manual start at 800 MHz (the set's band, trim 16, V_diff preset where the band gives 800 MHz); at the first cycle of ×16, ×4 or ×1 in ACQ, or of LOCK, a step: the reference phase by ±300 ps, or V_diff by the amount that moves the ring ±0.2 % | no lol and no FLL; the gear moves one step at a time; LOCK within 1000 cycles of the step; 128-cycle frequency within 0.1 % over 1024 cycles |
| locked_1e5 | manual lock (trim 16), then 100,000 cycles with every noise source on | no gear change, no exit from LOCK, the lock flag low in no cycle, no lol |
| locked_1e5_calibrated | calibrated start from reset with the measured noise, then 100,000 cycles from LOCK at BWCAL's trim | the same |
| calibration_kept | calibrated start, then from LOCK in turn: a hand-over (the band flop forced two bands away, so that the band in use no longer covers N), target 12, target 16, a divider restart (a count window with no edge, forced) | first lock through BWCAL with the offset equal to BWCAL's trim less the seed; after each event LOCK again through TRIM (SEARCH for the restart), no BWCAL, the trim equal to the new seed plus the offset, marked calibrated, at the right m; back at N = 16 the first band and trim |
| handover_long_lock | calibrated start with the drift at budget, then 1,500,000 cycles (30 ms) in LOCK, long enough for the mirror's count of the slope's corrections to pass 0.3 V | LOCK reached; LOCK held in its band with no TRIM; the lock flag never falls; frequency within 0.1 % |
| lol_window_p3pct, _m3pct | manual lock, then V_diff stepped for ±3 % (count 128 ± 3.8) | the bench's count leaves 128 ± 3; lol within 270 cycles of it; FLL with lol; no irst |
| lol_window_p0.5pct, _m0.5pct | the same at ±0.5 % (count within 128 ± 1) | no lol, no FLL |
| storm_seed11, _seed12 | manual lock, then 10,000 cycles with a write in one cycle of eight (address and data random), then the bring-up writes | state in the enum, code within ±31, never both boost legs, m 5 or 8..16; each target outside 8..16 raises cal_fail; LOCK within 20,000 cycles of the bring-up writes at 800 MHz ± 0.1 % |
| write_in_STATE_WRITE | a start from reset (the fast set with target 8 for FAIL); in RESET, BIAS (100 cycles in), SEARCH (30,000), TRIM (5), FLL (2000), the first ACQ (40), BWCAL (20,000), LOCK (1000) or FAIL (1000), one write: target 12 (16 in FAIL), target 7, the rate, standby, the manual band and trim, or the manual bit | the expected end reached within 250,000 cycles and held 2000 cycles: LOCK, or in the FAIL set FAIL again unless the target is covered, and LOCK or FAIL after the manual bit; a taken target at its m, a refused one with cal_fail within 100 cycles; run never falls after the write, except in the RESET that the manual bit asks for; every output legal |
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
FAIL in the fast set, where FAIL is reached.

## Results

Run at tt with the logic of rtl/ (TRIM_GOAL 5927, K_NOM 4623) and the model of model/ as they stand, on
tests/cases/model_tt.params from the model bench's tt run of commit d7cc9c0, by
`bash tb/logic_bench.sh`:

| figure | value |
|---|---|
| reset_unknowns | 0 |
| checks | 607 (model bench) + 2 (Icarus storm) + 53 (smoke bench) |
| smoke_failures | 2 (cal_tt_bwcal and ph_p300ps_gears) |
| failures (logic.failures) | 26: 24 of the model bench, 0 of the storm, 2 of the smoke bench |
| whole bench run time | 341 s on one thread |

| group | cases | failed checks | what fails |
|---|---|---|---|
| measure | 1 | 0 | |
| cold_start, measured noise | 9 | 0 | LOCK at every N in 136,420 to 149,357 cycles |
| cold_start_ring_budget | 9 | 0 | LOCK in 83,516 to 156,676 cycles |
| cold_start_ring_off | 9 | 0 | LOCK in 130,293 to 159,561 cycles |
| uncovered | 4 | 0 | FAIL at band 0 from TRIM, V_diff −0.316 V; the covered target locks |
| refuse_in_start, refuse_in_manual_lock | 2 | 0 | |
| dead_divider, dead_ring | 3 | 0 | FAIL after three searches |
| ring_x3 | 3 | 0 | no LOCK; FAIL from TRIM at N = 8, lol at N = 16, FAIL from FLL in the manual start |
| acq, every noise set | 48 | 20 | no LOCK within 1000 cycles of the step in 7 (measured noise), 5 (budget) and 8 (ring off) cases, 10 of them stepped at x4, 8 at x16 and 2 at x1; the others LOCK 326 to 950 cycles after it or hold LOCK through it (12 stepped in LOCK); no lol, one gear at a time everywhere |
| locked_1e5 (trim 16) | 3 | 3 | measured noise: 861 gear changes; budget: 1248; ring off: 2; LOCK and the lock flag held in all three |
| locked_1e5_calibrated | 1 | 1 | BWCAL's trim 24: 14 gear changes; LOCK and the flag held, no lol |
| calibration_kept | 1 | 0 | BWCAL's trim 24 (seed 25, offset −1) kept through the hand-over (band 4 forced), targets 12 (band 4, seed 28) and 16 and the divider restart |
| handover_long_lock | 2 | 0 | LOCK held 1,500,000 cycles in band 6, no hand-over; 240 gear changes in place with the measured noise, none with the ring off |
| lol_window | 4 | 0 | lol 85 and 213 cycles after a 3 % step, none at 0.5 % |
| storm | 2 + 2 | 0 | both storms stay legal, refuse every target outside 8..16 and LOCK 9,372 and 9,588 cycles after the bring-up writes |
| write_in | 54 | 0 | 49 end in LOCK and 5 in FAIL; the manual bit ends in LOCK in the tt set (22,087 to 30,488 cycles later, through FLL) and in FAIL in the fast set; the six BWCAL writes land in a BWCAL of about 77,000 cycles |
| reset_in | 10 | 0 | every restart equals a start from power-up |

The smoke bench (Icarus) passes 51 checks and fails two. Its seed is 26 at tt and 27 in its
fast set, as reckoned from TRIM_GOAL and its gains, and its BWCAL lands at trim 24 against a
window of 19 to 23. ph_p300ps_gears sees six gear changes before lock at 974 cycles, where it
asks for two. Under Verilator (`make rtl-smoke-vl`) the same two fail, lock at 900 cycles.

The smoke bench's loop takes the set's numbers: each band's ring_f_hz_b at V_diff = 0 and its
slope between −0.2 and +0.2 V, each band's ring_kistv_hz_per_a into istv, the fine LSB of
2.817 mV/µs (dac_fine_vps), the RC of 17.9 ns (rc_tau_s) and the code step of +0.35 fine
LSB-cycles (dac_code_step_lsb). Its expected seed is the smallest trim whose Ip(trim) reaches
TRIM_GOAL·N·k_b/2^20 codes of Ip(0)/64 within half a step, with k_b = 4·f_ref/(G_b·LSB·T_ref),
the value that SEARCH measures there. The check allows one code either side, as before. The
window of cal_tt_bwcal is two codes either side of the trim at which K_BB·δ gives 2.1 MHz with
the detector's 7.25 ps alone, K_BB = √(2/π)/σ and δ = Ip·K_istv·T_ref/f: trim 21 with these
gains, where the earlier gains gave trim 16 and the window 14 to 18. Its fast set puts band 0 at
−EDGE on 440 MHz (×1.980). A set with band 0 at −0.4 V on 492 MHz (×2.48) put band 7's upper
gain point at 3.76 GHz, and cal_fast_table read its gain 15.5 % low.

No check was changed in its pass condition or its cycle counts. Four numbers that came from
the earlier blocks are now derived from the set as shown above: the band for 800 MHz (4 before),
the hostile ring scales, the low end of V_diff in FAIL (−0.35 V, 97 % of the earlier EDGE of
0.361 V) and the smoke bench's expected seed and BWCAL window. The uncovered cases are renamed
for their sets (uncovered_n08_ring_fast, uncovered_n16_ring_slow).

## Misses

Each miss below is a finding for the logic on the present blocks; the bench's output gives the
cycle, state and pins.

- **Acquisition within 1000 cycles (20 acq cases).** After the step the loop goes back and
  forth between x4 and x16, or stays at x4, and does not reach x1 and LOCK within 1000 cycles.
  With the ring's noise off 8 cases miss. The cause is the DAC's code-history table (dac_step_lsb):
  in the fine range each code change moves up to 1.3 fine LSB-cycles, against R11's 0.1.
  `build/logic_tb_work/logic_tb SET --only acquisition` on a copy of the set without the
  dac_step_lsb line gave 5 misses, and without the table and with dac_code_step_lsb = 0 gave 3,
  all but one at the ring's budget. A scratch build of the bench with the manual trim at 21
  and at 25 (the seed's step of 3.2 ps) gave 20 and 18 misses, so the trim is not the cause.
- **No gear change in 10^5 locked cycles (R16).** At the manual trim 16, 861 gear changes with
  the measured noise and 1248 at the ring's budget, as before (doc/failures.md, vanramp_logic 14
  and 23), and now also 2 with the ring off. The calibrated lock at BWCAL's trim 24 makes 14.
  Without the code-history table the calibrated lock and the ring-off lock make none, and trim
  16 makes 400 and 1054 (`--only lock` on the copy without dac_step_lsb). LOCK and the lock
  flag hold in every case.
- **The smoke bench's BWCAL lands at trim 24**, above its 19 to 23. The window's premise counts
  only the 7.25 ps of detector noise, while the loop's own phase error in BWCAL adds to what the
  detector sees.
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

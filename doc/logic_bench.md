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
| `build/logic_tb_work/logic_tb tests/cases/model_tt.params [--only GROUP]` | runs the cases (groups: measure, start, refusal, fault, acquisition, lock, calibration, storm, writes, reset) |
| `bash tb/logic_bench.sh` | the Icarus reset test and smoke bench, `make logic-tb`, the model bench, the Icarus storm (tb/storm_tb.sv, seeds 21 and 22); prints every check of the model bench and the storm, the failed checks of each row group (below), then reset_unknowns, smoke_failures, failures (the failed checks of the model bench, the storm and the smoke bench) and run_time_s |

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
| acq_offset_p0.25lsb, _m0.25lsb, _p0.5lsb, _m0.5lsb | manual start at x16 as above, the DAC's leakage set to ±0.25 or ±0.5 fine LSB a cycle (dac_leak_vps, no slope in V_diff); 0.25 is the offset that doc/rtl.md allows | no lol; LOCK within 1000 cycles of the start; 128-cycle frequency within 0.1 % over 1024 cycles |
| locked_1e5 | manual lock (trim 16), then 100,000 cycles with every noise source on | no gear change, no exit from LOCK, the lock flag low in no cycle, no lol |
| locked_1e5_calibrated, _ring_budget | calibrated start from reset with the measured noise or the ring's at its budget, then 100,000 cycles from LOCK at BWCAL's trim | the same |
| calibration_kept | calibrated start, then from LOCK in turn: a hand-over (the band flop forced two bands away, so that the count window sees loss of lock and FLL hands over band by band), target 12, target 16, a divider restart (a count window with no edge, forced) | first lock through BWCAL with the offset equal to BWCAL's trim less the seed; after each event LOCK again through TRIM (SEARCH for the restart), no BWCAL, the trim equal to the new seed plus the offset, marked calibrated, at the right m; back at N = 16 the first band and trim |
| handover_long_lock | calibrated start with the drift at budget, then 1,500,000 cycles (30 ms) in LOCK, long enough for the mirror's count of the slope's corrections to pass 0.3 V | LOCK reached; LOCK held in its band with no TRIM; the lock flag never falls; frequency within 0.1 % |
| lol_window_p3pct, _m3pct | manual lock, then V_diff stepped for ±3 % (count 128 ± 3.8) | the bench's count leaves 128 ± 3; lol within 270 cycles of it; FLL with lol; no irst |
| lol_window_p0.5pct, _m0.5pct | the same at ±0.5 % (count within 128 ± 1) | no lol, no FLL |
| storm_seed11, _seed12 | manual lock, then 10,000 cycles with a write in one cycle of eight (address and data random), then the bring-up writes | state in the enum, code within ±31, never both boost legs, m 5 or 8..16; each target outside 8..16 raises cal_fail; LOCK within 20,000 cycles of the bring-up writes at 800 MHz ± 0.1 % |
| write_in_STATE_WRITE | a start from reset (the fast set with target 8 for FAIL); in RESET, BIAS (100 cycles in), SEARCH (30,000), TRIM (5), FLL (2000), the first ACQ (40), BWCAL (20,000), LOCK (1000) or FAIL (1000), one write: target 12 (16 in FAIL), target 7, the rate, standby, the manual band and trim, or the manual bit | the expected end reached within 250,000 cycles and held 2000 cycles: LOCK, or in the FAIL set FAIL again unless the target is covered, and LOCK or FAIL after the manual bit; a taken target at its m, a refused one with cal_fail within 100 cycles; run never falls after the write, except in the RESET that the manual bit asks for; every output legal |
| storm_x_seed21, _seed22 | Icarus: 10,000 cycles of random e and writes, the ring at 800 MHz behind the divider | no x or z on any output or on the control state after reset |
| bwcal_lol_last_decision | calibrated start; at the decision of BWCAL's last measurement the count window's loss of lock is forced (u_lol.lol_hit); the same start undisturbed, run before it | LOCK again through FLL and BWCAL; the trim equal to the undisturbed start's and marked calibrated |
| stale_table_p150mv, _m150mv | calibrated start; every centre of the band table moved by its band's gain times ±0.15 V (u_search.centre), then targets 12 and 16 | each target ends in LOCK and holds it 20,000 cycles with no other state, at 800 MHz or 600 MHz ± 0.1 % |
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

Run at tt on tests/cases/model_tt.params by `bash tb/logic_bench.sh`, as the logic bench of CI's
run of commit c147716 (the same counts on the working tree before it):

| figure | value |
|---|---|
| reset_unknowns | 0 |
| checks | 640 (model bench) + 2 (Icarus storm) + 53 (smoke bench) |
| smoke_failures | 2 (cal_tt_bwcal and ph_p300ps_gears) |
| failures (logic.failures) | 21: 19 of the model bench, 0 of the storm, 2 of the smoke bench |
| whole bench run time | 342 s on one thread, with the model and loop benches running beside it |

Each group below is a row of the project's own (logic.NAME, at most 0, tt). The remaining
cases (measure, cold_start, dead_divider, dead_ring, ring_x3) and the smoke bench count only in
failures; cold_start_n10_ring_off/fout fails there (1.66 % in a 128-cycle window after lock,
BWCAL having ended at trim 0 with the ring's noise off).

| row group (figure) | cases | failed checks | what fails |
|---|---|---|---|
| lol_window | lol_window_* | 0 | lol 212 cycles after a 3 % step, none at 0.5 % |
| calibration_kept | calibration_kept, bwcal_lol_last_decision, stale_table_*, handover_long_lock* | 0 | |
| writes | write_in_* | 0 | |
| reset_states | reset_in_* | 0 | |
| storm | storm_seed*, storm_x_seed* | 0 | |
| targets | uncovered_*, refuse_in_* | 0 | |
| acquisition | acq_* | 14 | see Misses |
| r16 | locked_1e5* | 4 | see Misses |

The calibrated start locks at cycle 136,985 on BWCAL's trim 24 (seed 25, offset −1), and the
cold starts lock at every N. The calibrated lock at the ring's budget (trim 29) makes no gear
change in 10^5 cycles. The long lock with the DAC's drift at its budget holds 1,500,000 cycles
in band 6 with no gear change. With BWCAL's loss of lock forced at its last decision, the start
goes through FLL and ACQ back to BWCAL, takes that measurement again and locks 3,885 cycles
later on trim 24, the undisturbed start's. With the table stale by +0.15 V, target 12 locks in
band 5 and target 16 in band 6, and by −0.15 V in bands 4 and 5, each held 20,000 cycles. The
acquisition offset cases lock 945 and 868 cycles after the start at ±0.25 fine LSB a cycle.

The planted fault tests/faults/lol_tolerance_widened.patch, applied to a copy of the tree,
was run by `bash tb/logic_bench.sh` in that copy: see doc/failures.md, vanramp_logic 33.

The smoke bench's loop takes the set's numbers: each band's ring_f_hz_b at V_diff = 0 and its
slope between −0.2 and +0.2 V, each band's ring_kistv_hz_per_a into istv, the fine LSB of
2.817 mV/µs (dac_fine_vps), the RC of 17.9 ns (rc_tau_s) and the code step of +0.35 fine
LSB-cycles (dac_code_step_lsb). Its expected seed is the smallest trim whose Ip(trim) reaches
TRIM_GOAL·N·k_b/2^20 codes of Ip(0)/64 within half a step, with k_b = 4·f_ref/(G_b·LSB·T_ref),
the value that SEARCH measures there. The check allows one code either side. The window of
cal_tt_bwcal is two codes either side of the trim at which K_BB·δ gives 2.1 MHz with the
detector's 7.25 ps alone, K_BB = √(2/π)/σ and δ = Ip·K_istv·T_ref/f: trim 21 with these gains.
Its fast set puts band 0 at −EDGE on 440 MHz (×1.980).

## Misses

Each miss below is a finding for the logic on the present blocks; the bench's output gives the
cycle, state and pins.

- **A 0.2 % step taken in LOCK (6 checks, acq_*0.2pct_at_lock*/fout).** LOCK holds through the
  step with no lol, but the largest 128-cycle error over the next 1024 cycles is 0.32 to
  0.93 %. LOCK raises its gear only at the end of a 128-cycle window with |Σed| ≥ 112, so x1
  and then x4 slew for up to two windows where a run of 48 took 48 cycles.
- **Acquisition at the ring's budget and with the ring off (6 checks).** Steps of 300 ps and
  0.2 % taken at x16, x4 or x1 at the manual trim 16 reach no LOCK within 1000 cycles.
- **The offset at twice the allowed (2 checks).** acq_offset_p0.5lsb and acq_offset_m0.5lsb
  reach no LOCK within 1000 cycles (s has learned 0.42 of 0.5 and −0.66 of −0.5).
- **R16 (4 checks).** At the manual trim 16, 184 gear changes in 10^5 cycles with the measured
  noise, 638 at the ring's budget and 4 with the ring off; δ is 1.81 ps there, a fifth of the
  ring's random walk at its budget (doc/rtl.md, Gear rule in LOCK). The calibrated lock on trim
  24 with the measured noise makes 4. LOCK and the lock flag hold in every case.
- **The smoke bench's BWCAL lands at trim 25**, above its 19 to 23, whose premise counts only
  the detector's 7.25 ps. **ph_p300ps_gears** sees six gear changes before lock at 599 cycles,
  where it asks for two.

Not covered: RAMP, STANDBY and RELOCK are not built, so ramps, a reversal mid-ramp, a rate
too high, standby mid-ramp, loss of lock in a ramp and a standby of 100 µs have no case. A
hand-over that LOCK's own test makes at fixed N has no case either: at fixed N the mirror stays
near the band's V_diff, so calibration_kept forces the band. SEARCH's table is not compared
with the ring's bands (R5). The bench runs the tt set alone, so BWCAL's landing at the other
corners is shown only by the model bench (doc/model.md).

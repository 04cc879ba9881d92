Design review table
===================

Each row is a fault found in the plan or in the first loop, with its failing case, its
severity, the fix (or the reason for none) and the test or run that covers it. R1 to R10 come
from the review of the first-cut plan, R11 to R15 from the review of the first closed loop,
R16 to R20 from the review of the plan's changes, R21 to R37 from the review of the second
landing, R38 to R59 from the review of the third landing, S1 to S3 from a second review of the plan, S4 is a departure of the logic from the
plan, recorded here, and S5 a fault found by the model bench. "Schematic" means the blocks' SPICE with estimated wire loads. A row whose part is not
built names that part, and the part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 24 24 16

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - A loop started 300 ps off slews with one sign for over 32 cycles; a run-length loss of
       lock then wipes the preset integrator and FLL never exits.
     - high
     - No loss of lock from run length; ACQ steps the boost 16, 4, 1; LOL only from the
       count, and LOL goes to FLL without irst.
     - loop bench run A, lock_tt from 300 ps through ACQ
     - lock_tt met: run A 12.26 ps at tt less the detector's 0.41 ps, with no loss of lock
       (`signoff sim signoff/vanramp.toml loop --corner tt`, doc/loop_bench.md); slow and fast
       in CI (README)
   * - R2
     - At a ramp hand-over irst shorts the integrator behind the RC, so the ring runs the new
       band on the old control for about 16 ns.
     - high
     - irst shorts vcp to vcn too; band and irst leave one flop edge.
     - dac bench irst_mv (vcp − vcn 1 ns after irst from 0.4 V); model hand-over case
     - 0.065 mV at tt (dac bench, schematic); model not built
   * - R3
     - Eight bands of ±15 % span 3.6:1, short of both ends at the corners.
     - high
     - ±25 % a band over ±0.4 V, band steps near 22 %.
     - ring bench range_low, range_high, band_overlap at five corners; fast/slow ratio
     - met at five corners (CI ring bench); fast/slow 1.20
   * - R4
     - In a ramp the MASH residue cuts the detector's gain about 100×; one DAC gain for all
       bands makes the slope 2× wrong by 800 MHz.
     - high
     - Feed-forward per band, reloaded at each hand-over; last modulus corrected at the end.
     - model ramp_settle, ramp_overshoot; logic bench residue at a ramp's end
     - not built (RAMP, model)
   * - R5
     - SEARCH measures each band's gain to ±100 %.
     - medium
     - Every band: centre to 0.05 %, gain from two held points to about 1 %.
     - logic bench: every G_b within 3 %, f_b within 0.1 %
     - SEARCH built; the logic bench's cold starts pass SEARCH, TRIM and FLL at every N, but
       the table is not yet compared with the model's bands (doc/logic_bench.md)
   * - R6
     - A stuck divider drives FLL to the rail; a divider too slow for the ring latches up; the
       count aliases a ring at 3× the target.
     - high
     - Johnson count through synchronisers; divider faults handled in every state; divider
       works to 1.2× the ring's maximum.
     - div bench at that frequency; logic bench stuck divider and ring at 3×
     - div bench tries 1400, 1800, 2200 and 2500 MHz: with the present ring it counts right to
       1.2× the ring's top at fast (2500 MHz against 2265), ff, 1.71 V, 125 °C (2500 against
       2489) and ss, 1.71 V, −40 °C (1400 against 1289) on commit 3412c1e's netlists; tt and
       slow passed 2200 and 1800 MHz on the earlier ring (doc/div.md); logic
       bench: dead divider, dead ring and ring ×3 end in FAIL after three tries with no false
       lock, FAIL holds V_diff at −0.357 V, inside the range (doc/logic_bench.md)
   * - R7
     - A target written mid-ramp is unchecked; targets outside 8..16; a rate beyond the DAC.
     - medium
     - Pending registers with range checks; rate clamp; re-aim from N(t); standby waits for
       LOCK.
     - logic bench register cases
     - logic bench: 7, 17 and uncovered targets refused in every state, storms pass; RAMP
       and the rate clamp not built
   * - R8
     - Standby replays a wrong leakage term; the restart offset is not removed; a runt at the
       stop; RELOCK can only succeed.
     - high
     - DAC on in standby fed the learned term; restart offset k measured; stop latch; RELOCK
       times out.
     - model relock at 125 °C; dac bench drift; buf bench narrowest pulse
     - buf bench 48.8 % at tt; the DAC's drift figure is in doc/datasheet.md; model and
       standby not built
   * - R9
     - The trim holds the proportional step, but the bandwidth moves with the detector's rms
       input; the DAC quantum is a second bang-bang path.
     - high
     - BWCAL; 5 trim bits; fine DAC range in LOCK.
     - model bandwidth at five corners; logic bench BWCAL case
     - BWCAL's ±16 LSB doublet correlated at samples 5 and 6, past the DAC's code step, with
       its goal from the loop equations and the tt reading; met at tt, slow, fs_cold and
       sf_cold (2.00, 1.84, 2.69, 1.70 MHz), not at fast (4.06 MHz), where the goal reads the
       loop gain low (model bench in CI's run of 88d6f02; doc/failures.md, vanramp_logic 13,
       15 and 16)
   * - R10
     - The proportional sign's latency and polarity were ambiguous; up = e would speed a fast
       ring.
     - high
     - up = eb straight from the retiming flop.
     - bbpd bench sign_convention; loop run B sign_ok at tt, slow, fast
     - sign_convention 1 (bbpd bench, tt); run B, started in LOCK at ×1: sign_ok 1 and
       count_errors 0 at tt (`signoff sim signoff/vanramp.toml loop --corner tt`); slow and
       fast in CI (README)
   * - R11
     - Each change of the DAC code's sign moved the integrators' difference by about −3 mV at
       V_diff +0.13 V (1.6 % of V_diff a change): the switched cell nodes carried charge
       between the integrators, and run A limit-cycled at ±550 ps.
     - high
     - Switches moved between the unit sources and one cascode per side, so no switched node
       sees V_diff; each cell's first-moving switch gate driven through a transmission gate,
       so both switches of a cell move together.
     - dac bench (code changed every 20 ns through the kit buffers, at V_diff 0 and ±0.4 V),
       change_err_*; loop run A at tt, slow, fast
     - budget of 0.1 LSB-cycle not met: up to 1.03 at tt (dac bench run 7), and each change
       first moves V_diff about 2.4 fine LSB-cycles a code the other way, over some 13 ns
       (model bench, dac_code_step_lsb; doc/failures.md, loop entry 18); the loop no longer
       limit-cycles: lock_tt and lock_all met (README)
   * - R12
     - ACQ steps the boost down at each reversal, with the integrator still carrying the
       boost-16 overshoot.
     - medium
     - At least 32 cycles a gear; step down on \|Σed\| ≤ 4 over 32 cycles; Kp/Ki ≥ 32.
     - logic bench acquisition cases; model lock time
     - built (vr_gear, Ki 1/16); the logic bench's 48 steps from ±300 ps and ±0.2 % lock
       118 to 875 cycles after the step, never lose lock and move one gear at a time
       (doc/logic_bench.md)
   * - R13
     - loop.spur_dbc over ten cycles with a rectangular window measures the window's leakage.
     - medium
     - Run B started with ref on fdiv's edge at vr_core's pins; Blackman-Harris window over
       whole reference cycles.
     - make measure-tests (tests/test_loop_measure.py: −40 dBc sidebands read within 1 dB, a
       pure tone 0.2 bin off below −60 dBc); ref_spur at tt, slow, fast
     - built; run B now starts in LOCK: −71.4 dBc at tt (`signoff sim signoff/vanramp.toml loop
       --corner tt`); slow and fast in CI (README)
   * - R14
     - An extracted ring runs at 0.45 to 0.8 of its schematic, so the drawn top band can fall
       below 800 MHz.
     - high
     - drawn_top row on the extracted ring; loop re-fitted from the extracted gains.
     - ring configuration drawn_top at five corners
     - not built (ring layout)
   * - R15
     - The project's measurement code had no tests.
     - medium
     - Short tests on signals with a known answer, garbled and missing inputs.
     - make measure-tests (tests/)
     - the post scripts of the prop, div and dac benches, the model bench's measurements, the
       settling comparison and the loop bench's phase error (less the detector's offset),
       frequency, lock time, power, spur, run B checks and start state are tested (make
       measure-tests, 206 tests in CI's run of commit 3412c1e)
   * - R16
     - A run-of-16 rule sends a locked, noisy loop back to ACQ every 5 to 12 µs.
     - high
     - A run of 48 steps up one gear; lock on \|Σed\| ≤ 16 and no run over 32 in 64 cycles.
     - model: no gear change in 10⁵ locked cycles with noise
     - built; met on BWCAL's trim with Ki = 3/16 there (no gear change in 10⁵ cycles, logic
       bench); not met at the manual trim 16 (492 gear changes) nor over the hand-over case's
       1.5·10⁶ cycles (40 gear changes); LOCK now raises its gear in place, so neither leaves
       LOCK (doc/failures.md, vanramp_logic 14, 17 and 23)
   * - R17
     - Relock at 125 °C judged on parameters taken at the corner's own temperature.
     - high
     - The model bench takes every parameter at the header's temperature.
     - relock row's runs print their temperature
     - model bench built: it prints param_temp_c; relock not built (STANDBY)
   * - R18
     - The model's DAC had no charge per code change, and nothing compared the model with
       transistors until RAMP.
     - medium
     - The model carries the measured charge per change; the agree bench compares lock time
       and final phase error.
     - loop bench settle_err_pct (row agree_settle) at tt, slow, fast
     - the model carries each change's charge by the codes at three edges in a row, landing
       through its own pole, fitted on the model bench's dac_codes run; the comparison runs in
       the loop bench since R30 (the agree bench is gone until RAMP): 41.4 / 50.7 / 19.3 % at
       tt / slow / fast in CI's run of commit 3412c1e, met at fast only (doc/failures.md, loop
       entries 17, 18 and 22 to 29; R32)
   * - R19
     - Stepping down on \|Σed\| ≤ 4 over 16 cycles can leave 125 % of the next gear's range.
     - medium
     - Step down on \|Σed\| ≤ 4 over the last 32 cycles.
     - logic bench acquisition after a ramp; model gear trace
     - built (vr_gear); the after-a-ramp case waits for RAMP
   * - R20
     - The mirror counts pulses that never move V_diff, so LOCK hands over on a wrong reading.
     - medium
     - Hand-overs from V_diff estimated from the count; mirror re-zeroed at lock.
     - model: 100 ms in lock at 125 °C with no hand-over; logic bench hand-over
     - built; logic bench: 30 ms in LOCK at the drift budget held band 4 with the ring's
       noise off and with the measured noise (40 gear changes in place there, R16)
   * - S1
     - The V_diff mirror counts the leakage correction, so a locked loop changes band by
       itself after about 30 ms.
     - medium
     - As R20.
     - as R20
     - as R20
   * - S2
     - Ramps hand over at band centres measured at start-up, which drift with temperature.
     - medium
     - LOCK tracks each band's present centre from the measured V_diff.
     - model ramp after a temperature change
     - not built (RAMP, model)
   * - S3
     - A ramp can end beyond LOCK's ±0.3 V hand-over, so the band changes just after settling.
     - medium
     - One hand-over point in RAMP and LOCK, with a margin in LOCK.
     - model ramp that ends near a band edge
     - not built (RAMP, LOCK hand-over)
   * - R21
     - `.ci/run` on a clean clone on a fresh machine stopped in make test: two tests import
       matplotlib, which it never installed.
     - high
     - .ci/run installs every package that make test imports (numpy, matplotlib, g++, make,
       patch) and checks every tool before the build.
     - .ci/run on a clean clone with an empty HOME
     - met: CI's run of commit 3412c1e on a clean clone with an empty HOME, exit 0 (this machine, whose packages were present; a fresh machine not tried here)
   * - R22
     - bench/ring.sp and bench/duty.sp fed vr_ring from an ideal 10 µA source, and vr_bias
       gave 7.06 to 19.3 µA over the crossings.
     - high
     - vr_bias a beta multiplier in moderate inversion with an n+ diffusion resistor
       (MN1 16/2, K = 8); every bench takes its bias from vr_bias.
     - bias bench at five corners and four crossings; ring and duty benches with vr_bias
     - bias: 9.59 µA at tt, 7.74 to 12.10 µA over the five corners and the four crossings
       (doc/corners.md, bias bench runs); range_low, range_high, band_overlap and duty on
       vr_bias: all met at five corners in CI's run of commit 3412c1e (duty 48.04 to 51.34 % over 50 samples)
   * - R23
     - vr_dac's minimum triode switches with full-swing gates moved about 2 fine LSB-cycles
       a code change and settled in about 50 ns; the dac bench averaged both directions.
     - high
     - Saturated lvt switches (0.84/0.35) driven low-swing from a vswl rail, overlap dummies
       on both buses; the dac bench prints each direction, the settling and the full scale.
     - dac bench at tt, slow, fast; loop run A
     - budget not met: at tt, up to −1.33 fine LSB-cycle (−4 → +4 at +0.4 V) and settling in
       6 to 26 ns, against −10.13 and over 32 ns before (dac bench at tt, doc/dac.md); 2.18
       and 33 ns at slow, 1.28 and 28 ns at fast (dac bench on commit 3412c1e); the bench
       takes about 2 hours a corner, so it is outside CI (signoff/pending review-R11); run A
       locks on the new DAC:
       26.54 / 23.11 / 11.63 ps at tt / slow / fast in CI's run of commit 3412c1e
   * - R24
     - No row read run B's count, sign or held lock; a divider that stopped after its third
       edge counted 0.
     - high
     - Rows run_b_count (max 0), run_b_sign (min 1) and run_b_lock (min 1) at tt, slow and
       fast; count_errors adds the division cycles missing from ten.
     - loop bench rows; tests/test_loop_measure.py (a divider that counts 15, one that stops
       after its third edge, a missing vector)
     - met at tt, slow and fast in CI's run of commit 3412c1e (count_errors 0, sign_ok 1, b_held_lock 1); the planted divider slip is not built (signoff/pending fault-divider)
   * - R25
     - The loop bench subtracted the detector bench's offset (+0.41 ps at tt), not the
       offset under run A's drive.
     - medium
     - One offset, measured in the loop bench under run A's drive, taken off
       loop.phase_err_ps and written into the model's parameters.
     - loop bench at tt
     - built: −4.65 / +0.63 / −3.60 ps at tt / slow / fast in CI's run of commit 3412c1e
   * - R26
     - BWCAL's trim was lost at every return to TRIM.
     - high
     - BWCAL's result kept as an offset from the seed and applied to every later seed;
       calibrated clears only in RESET.
     - logic bench calibration_kept
     - met: BWCAL's trim 24 (seed 25, offset −1) kept through the hand-over, targets 12 and 16 and the divider restart (logic bench in CI's run of commit 3412c1e)
   * - R27
     - A covered target or a standby written in ACQ, BWCAL or LOCK went to a dead state.
     - high
     - No dead state: until RAMP and STANDBY exist a covered target goes through TRIM, FLL
       and ACQ, and standby is held.
     - logic bench write_in_STATE_WRITE cases
     - met: the 54 write_in cases end in LOCK (49) or FAIL (5) (logic bench in CI's run of commit 3412c1e)
   * - R28
     - The count window restarted at every state and modulus change: LOL blind in a ramp, the
       lock flag dropped at each LOCK → ACQ exit.
     - high
     - The expected count is the number of division cycles issued in the window; it
       restarts only when counting starts.
     - logic bench: 10⁵ locked cycles with the flag's low cycles counted; LOL in a ramp
     - built; the flag's low cycles are counted in locked_1e5 and handover_long_lock
       (logic bench in CI's run of commit 3412c1e); LOL in a ramp waits for RAMP (signoff/pending logic-ramp)
   * - R29
     - Yosys's own reader refused rtl/vr_bwcal.sv and rtl/vr_lf.sv.
     - medium
     - Both files written so that both readers take them; make rtl-read reads all of rtl/
       with read_verilog -sv.
     - make rtl-read (in make test); the flow's synthesis log
     - make rtl-read passes in CI's run of commit 3412c1e; the flow is not built (signoff/pending flow)
   * - R30
     - CI took 115 of its 120 minutes on a loaded machine and 72 minutes on a quiet one.
     - high
     - One run A a corner: the loop bench measures the model's blocks and runs its settling
       case; the agree bench is gone until RAMP; the model bench's 125 °C run fails at once
       until RELOCK; run B on KLU with its probe paused; 55 ngspice launches for the model
       bench in CI against 110.
     - .ci/run's wall time; doc/ci_time.md
     - CI took 69 minutes beside two other ngspice runs; the aim of 60 minutes was not shown on a quiet machine (doc/ci_time.md)
   * - R31
     - The schematic's top at ss, 1.71 V, −40 °C with vr_bias falls near 950 to 990 MHz, so a
       drawn ring at 0.45 to 0.8 of it misses 800 MHz.
     - high
     - As R34: the range widened through the band step, both ends rows of their own.
     - ring bench at slow and −40 °C with vr_bias (row range_high_cold); drawn_top
     - schematic top 1074.0 MHz there (doc/ring.md); the drawn ring keeps 800 MHz only at
       0.745 of it or more; drawn_top not built (signoff/pending ring-layout)
   * - R32
     - The model settled faster than the transistors at every corner.
     - medium
     - Open-loop responses compared first: the DAC's code change with its own pole and the
       charge by the last three codes, istv's gain along V_diff, the detector's offset under
       run A's drive.
     - loop bench settle_err_pct (row agree_settle) at tt, slow, fast
     - open: the model now carries the logic's delays and the ring's V-to-I pole; see R45 for
       the comparison's figures (signoff/pending agree_settle)
   * - R33
     - The smoke bench's failures were left out of logic.failures.
     - medium
     - logic.failures adds the smoke bench's failed checks.
     - logic bench
     - built; logic.failures 26 counts the smoke bench's 2 (logic bench in CI's run of commit 3412c1e)
   * - R34
     - Speeding up the whole ring for the cold top moves the hot bottom past 400 MHz.
     - high
     - Band capacitors 12, 28 and 66 fF (a wider band step) and a quarter more pair gain;
       the two ends are rows of the project's own, range_low_hot_low (ff, 1.71 V, 125 °C)
       and range_high_cold (ss, −40 °C).
     - ring bench at the two crossings in CI
     - 347.6 MHz (≤ 400) and 1074.0 MHz (≥ 800) on the schematic, both rows met in CI's run of commit 3412c1e
   * - R35
     - The DAC's full scale was budgeted at slow; cold it falls to about 90 MHz/µs.
     - high
     - Full scale ≥ 150 MHz/µs in the weakest band at every corner, printed by the dac bench.
     - dac bench full_scale at five corners
     - not met at slow: 89.5 MHz/µs (band 0 at 135.5 MHz/V, the DAC at 0.66 V/µs); 280.2 at
       fast and about 196 at tt (dac bench at slow and fast on commit 3412c1e, doc/dac.md);
       the cold corners not run (signoff/pending cross-dac)
   * - R36
     - KLU was kept out of run B on a spur change smaller than the spur's own scatter.
     - high
     - A change of solver or tolerance judged against the figure's scatter: run B and its
       probe on KLU, the probe paused at fdiv's second edge; reltol 1e-3 tried on the ring
       and duty decks and not taken (their figures moved past their scatter).
     - CI's wall time and the budget table (doc/ci_time.md)
     - built; on KLU with the paused probe run B's spur at tt moved −71.4 → −66.8 dBc on the
       earlier blocks (4.6 dB, more than the 2.3 dB scatter; doc/loop_bench.md); in CI's run of
       commit 3412c1e −67.8 / −81.0 / −85.2 dBc at tt / slow / fast, at least 32.8 dB inside
       the row
   * - R37
     - An expected count of the moduli's sum fires LOL in lock; a window that never restarts
       sees a divider fault in standby.
     - high
     - The expected count is the division cycles issued; the monitor is suspended in RESET,
       BIAS, TRIM and FAIL (and STANDBY once built).
     - logic bench: LOL in a ramp; standby of 100 µs with no divider fault
     - built for the states that exist; the ramp and standby cases wait for RAMP and
       STANDBY (signoff/pending logic-ramp, logic-standby)
   * - R38
     - Run B at slow is not started in lock: its phase walks to −50 ps in eleven edges, because
       the preset is found with pen and ien off on another solver and tolerance; run_b_lock
       cannot fail in eleven cycles.
     - high
     - The preset's last step runs in run B's own state and solver; run B prints its drift a
       cycle, bounded below half the ×1 step by a row of the project's own.
     - loop bench run B at tt, slow, fast
     - not built; signoff/pending review-R38
   * - R39
     - CI's trades (run A at 50 ps, run B at reltol 2e-3, 26 ns frequency decks) were judged at
       tt alone on one deck.
     - high
     - Each trade side by side with the finer setting at tt, slow and fast on every figure it
       moves; the finer setting stays unless all stay inside a tolerance written down first.
     - loop bench, both settings, three corners
     - not built; signoff/pending review-R39
   * - R40
     - Run A's divider is a fixed function of the oscillator's phase fitted to nothing, and the
       detector offset is measured under that edge.
     - medium
     - The divider's delay and edge fitted to vr_div's fdiv in the preset's vr_core decks at
       the corner.
     - loop bench at three corners
     - not built; signoff/pending review-R40
   * - R41
     - README and pending quoted figures of runs that the tree no longer makes.
     - medium
     - The results table comes from one CI run's values.csv through a committed generator.
     - bench/results.py and tests/test_results.py; README against values.csv
     - built for README's and the datasheet's results table; pending's figures still written by
       hand (signoff/pending review-R41)
   * - R42
     - `make loop` on a fresh machine fails after about 20 minutes: its settle stage needs the
       model binary, which the target never builds.
     - medium
     - The target builds what it runs; a failing stage lets the other stages' figures print.
     - make loop on a fresh clone
     - not built; signoff/pending review-R42
   * - R43
     - The logic bench's R16 misses come from noise-driven runs of 48 at trim 16, not from the
       DAC's table.
     - high
     - LOCK raises its gear on \|Σed\| over a window of at least 64 cycles (R55); the
       calibrated lock gets a ring-budget case.
     - logic bench R16 group; model bench bandwidth at five corners
     - built: LOCK raises its gear in place when \|Σed\| ≥ 112 over a 128-cycle window, about
       four times Σed's spread at the ring's budget (three times left 2 to 16 gear changes on
       the calibrated lock; doc/rtl.md, a departure from the plan's three times); the
       calibrated lock holds 10^5 cycles with no gear change with the measured noise and at the
       ring's budget (`bash tb/logic_bench.sh` on commit 7f53132); at the manual trim 16 the
       R16 group still fails (124, 590 and 4 gear changes; signoff/pending logic_r16)
   * - R44
     - Acquisition within 1000 cycles fails above about 0.08 fine LSB a cycle of DAC offset:
       the slope term learns only at ×4 and ×1 with a 1024-cycle time constant.
     - high
     - The slope term learns at every gear of ACQ and LOCK, Ks scaled with the gear as Ki is;
       the offset that the bound allows is stated.
     - logic bench acquisition group, smoke bench
     - built: s learns at every gear of ACQ, BWCAL and LOCK with Ks 1/4096, 1/1024, 1/256, and
       stops while a run of equal e is 16 or longer; the bound and the allowed offset (0.25
       fine LSB a cycle) are in doc/rtl.md; the acquisition group fails 11 checks
       (signoff/pending logic_acquisition)
   * - R45
     - The settling comparison's figure is set by where limit-cycle peaks meet 50 ps; the model
       applies the logic's outputs at once and leaves out the ring's V-to-I pole.
     - high
     - The model takes the logic's output delays and the V-to-I pole from the blocks; the row
       reads the slew at ×16, the rms at each gear and over the last 20 cycles.
     - loop bench settling comparison at tt, slow, fast (row agree_settle)
     - built: the model applies the logic's outputs after their measured pin, gear and sign
       delays and carries the ring's V-to-I pole (2.1 to 3.3 ns), and run A's oscillator
       carries the same measured pole; the slew at ×16 agrees within 2.9 / 6.8 / 1.3 % and the
       rms at ×16 within 9.3 / 21.1 / 12.2 % at tt / slow / fast, but agree_settle is voided at
       tt and slow, where neither side reached ×1 in 110 cycles, and reads 100 % at fast from
       the sums of ed (`signoff sim signoff/vanramp.toml loop --corner C` on commit 1a797a6,
       before the logic's slope learner at every gear; signoff/pending agree_settle)
   * - R46
     - No planted logic slip can be caught while logic.failures already reads 26.
     - high
     - logic.failures printed per group, each a row of the project's own; a planted slip caught
       by a group that passes.
     - logic bench groups; the logic [[fault]] entry
     - built: eight group rows (logic_lol_window, _calibration_kept, _writes, _reset_states,
       _storm, _targets, _acquisition, _r16) and the planted fault
       tests/faults/lol_tolerance_widened.patch, caught by logic_lol_window (4 against 0)
   * - R47
     - BWCAL's one-cycle done can be lost to a loss of lock in its last measurement, and BWCAL
       never finishes.
     - medium
     - done is a level held until the next start.
     - logic bench, calibration group
     - built: cal_done is a level cleared at the next start; a loss of lock during a
       measurement retakes it; bwcal_lol_last_decision locks on the undisturbed run's trim 24
       (logic bench, calibration group)
   * - R48
     - FLL changes band on the measured V_diff while LOCK hands over on the table's estimate;
       with the table 0.15 V stale they can alternate without end.
     - medium
     - One hand-over test on the measured V_diff with hysteresis for FLL, LOCK and RAMP.
     - logic bench with a stale table
     - built: FLL and LOCK hand over on the measured V_diff past ±EDGE through TRIM, with
       hysteresis from TRIM's ±4800 against ±5300; both stale-table cases (±150 mV) end in LOCK
       (logic bench); RAMP not built
   * - R49
     - vr_dac's code-change error has two causes: bus cascodes at about 150 nA (τ 3 to 4 ns)
       and the offset-binary carry at 0 ↔ −1 recharging 63 unit drains.
     - high
     - After the whole specification is built: regulated bus cascodes, a cascode per cell,
       thermometer coding of −4..+4, or an active integrator.
     - dac bench at tt, slow, fast
     - not met after four attempts (signoff/pending review-R11); taken up again first once
       every part is built
   * - R50
     - The divider miscounts at 300 MHz at ff, 1.71 V, 125 °C, and the open item reasoned on
       the earlier ring's bottom.
     - medium
     - Probe the front cell at 300 MHz, sharpen its clock edge, set the bench's low try at the
       ring's bottom there.
     - div bench at the crossing
     - not built; signoff/pending cross-div-low
   * - R51
     - vr_bbpd's offset is −5.56 ps at slow and −40 °C and +8.56 ps at fast, 1.71 V, 125 °C
       against 5 ps.
     - medium
     - A symmetric arbiter, chopped inputs, or an offset trim, after the brief is built.
     - bbpd bench at the crossings
     - not built; signoff/pending cross-bbpd
   * - R52
     - vr_dac, vr_prop, vr_bias, vr_bbpd and vr_core carry no wire load.
     - high
     - Estimated wire loads on every block's long nodes and vr_core's routes, each with its
       basis.
     - every bench, loop
     - not built; signoff/pending review-R52
   * - R53
     - vr_ring's V-to-I pair cannot be turned off, so standby power is unbounded and
       unreported.
     - medium
     - A matched power-down device in each tail driven by STANDBY; standby draw printed by the
       loop bench.
     - loop bench in standby; ring bench with the devices on
     - not built; signoff/pending ring-powerdown
   * - R54
     - vr_dac has no operating point at the two temperature crossings; vswl is not referred to
       a unit's saturation voltage.
     - medium
     - vswl from a replica unit at its Vdsat plus a margin, with the DAC redesign of R49.
     - dac bench op at the crossings
     - not built; signoff/pending cross-dac
   * - R55
     - A trim floor at the ring's per-cycle jitter would push the bandwidth to 6 to 13 MHz.
     - high
     - No floor; LOCK's gear rule on \|Σed\| over a window (R43).
     - logic bench R16 group, model bench bandwidth at five corners
     - built as R43, with no trim floor
   * - R56
     - In a 70-cycle run A the ×1 gear gets six cycles or none, and per-gear rms can agree
       while one side steps down 13 cycles later.
     - high
     - Run A runs until both sides have had 32 cycles at ×1; the comparison adds each step-
       down's cycle and Σed per gear and fails on a missing gear.
     - loop bench settling comparison
     - built: run A runs 110 cycles, the comparison adds each step-down (at most 8 cycles
       apart, stated before the runs) and Σed per gear, and is voided when a gear is missing or
       has fewer than 32 cycles at ×1; see R45 for the figures
   * - R57
     - R38's drift bound has no margin: the detector offset and one visit of the code to −1
       each add about half the bound.
     - medium
     - Drift = (φ10 − φ0)/10 + δ·mean(ed); the truncation residue and slope term preset with
       the analog state; run B prints its code changes.
     - loop bench run B at three corners
     - as R38
   * - R58
     - If s also learned in RAMP, s and p·m would split a learned correction and s would keep
       its half with the wrong sign at a reversal.
     - low
     - s learns in ACQ and LOCK only; m's own learner carries the ramp.
     - logic bench ramp cases
     - the ACQ and LOCK part built (R44; s learns in ACQ, BWCAL and LOCK); the ramp cases wait
       for RAMP (signoff/pending logic-ramp)
   * - R59
     - Power-down devices take headroom and route loads belong on the ring bench too; a held
       BWCAL done could carry a result measured across a loss of lock.
     - medium
     - The ring bench carries the power-down devices and route loads; a loss of lock during a
       BWCAL measurement restarts it, and the forced case checks the trim.
     - ring bench at five corners and both crossings; logic bench calibration group
     - the BWCAL part built (R47); the ring part not built (signoff/pending ring-powerdown,
       review-R52)
   * - S4
     - A run of 48 in LOCK left for ACQ, dropping the lock flag and re-declaring a lock that
       the count never lost (the hand-over case's long lock left LOCK at cycle 255,525).
     - medium
     - A departure from the plan's Control section: LOCK raises its gear in place on a run
       of 48, as BWCAL does; only the count window, a new target or a hand-over end LOCK.
     - logic bench handover_long_lock, locked_1e5
     - built: handover_long_lock holds LOCK 1,500,000 cycles with 240 gear changes in place and the flag never low (logic bench in CI's run of commit 3412c1e)
   * - S5
     - BWCAL's reading carried N: a start at N = 10 gave 3.90 MHz at tt.
     - high
     - Doublet proportional to the Ip code, correlation alone at samples 4 and 5.
     - model bench bw at 17 operating points
     - built; misses pending (bandwidth)

Design review table
===================

Each row is a fault found in the plan or in the first loop, with its failing case, its
severity, the fix (or the reason for none) and the test or run that covers it. R1 to R10 come
from the review of the first-cut plan, R11 to R15 from the review of the first closed loop,
R16 to R20 from the review of the plan's changes, and S1 to S3 from a second review of the
plan. "Schematic" means the blocks' SPICE with estimated wire loads. A row whose part is not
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
     - div bench now tries 1800 and 2200 MHz, over 1.2× the ring bench's top at every corner
       and crossing: right at tt, slow, fast, ss with low passives and ff with high passives,
       not at ss, 1.71 V, −40 °C, where it has no try between 800 and 1800 MHz (doc/corners.md); logic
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
     - At least 32 cycles a gear; step down on |Σed| ≤ 4 over 32 cycles; Kp/Ki ≥ 32.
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
       agree bench's comparison and the loop bench's phase error (less the detector's offset),
       frequency, lock time, power, spur and run B checks are tested (make measure-tests,
       149 tests)
   * - R16
     - A run-of-16 rule sends a locked, noisy loop back to ACQ every 5 to 12 µs.
     - high
     - A run of 48 steps up one gear; lock on |Σed| ≤ 16 and no run over 32 in 64 cycles.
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
     - agree bench at tt, slow, fast
     - the model carries each change's charge by the codes at three edges in a row, landing
       through its own pole, fitted on the model bench's dac_codes run; agree bench built
       (`python3 bench/model.py agree`): 31.4 % at tt, 49.0 % at slow and 34.5 % at fast,
       not met: the runs fall alike over the first cycles and part on single decisions near
       the detector's flip (doc/failures.md, loop entries 17, 18 and 22 to 29)
   * - R19
     - Stepping down on |Σed| ≤ 4 over 16 cycles can leave 125 % of the next gear's range.
     - medium
     - Step down on |Σed| ≤ 4 over the last 32 cycles.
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

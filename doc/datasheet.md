# vanramp datasheet

vanramp is a per-tile clock generator for a many-tile accelerator in SKY130 at 1.8 V: a
mixed-mode bang-bang PLL that makes 400 to 800 MHz in 50 MHz points from a 50 MHz reference.
The closed loop locks on transistors at tt, slow and fast and calibrates itself from reset in
the C++ loop model at five corners. Ramps, standby and relock and the logic's flow are not built
yet. The ring is drawn, but its extracted top band misses 800 MHz, so every bench of the loop
simulates the blocks' schematics with estimated wire loads.

The results table is written by bench/results.py from one CI run and names it. Elsewhere, a
figure that names no run is from CI's run of commit 3412c1e on a clean clone. What is not met
or not built is in signoff/pending. The ports of each block are in doc/blocks.md.

## The IP

| item | value |
|---|---|
| reference | 50 MHz |
| output | 400 to 800 MHz in 50 MHz points, N = 8..16 (5..20 while the MASH dithers); at slow, N = 15 ends in FAIL at the calibrated start and is refused as a new target (signoff/pending, logic-slow-target15) |
| supply, temperature | 1.8 V ± 5 %, −40 to 125 °C |
| loop | bang-bang, type III: proportional (a switched current into the ring's starving node), integral (a 6-bit differential DAC into MIM integrators, RC to the ring), slope estimator with switchable polarity (logic) |
| start | calibrated from reset: BIAS, SEARCH over the eight bands, TRIM, FLL, ACQ, BWCAL, LOCK |
| power at tt, 800 MHz | 3.08 mW (vr_core on transistors, run B of the loop bench) |

## Results

<!-- results table: written by bench/results.py, do not edit by hand -->

Every figure in this table is from CI's run of commit 753ba18 (`signoff run signoff/vanramp.toml`, its spec/values.csv); the status of a row is read from signoff/pending.

| row | figure | limit | values | source | status |
|---|---|---|---|---|---|
| range_low | ring.fmin_mhz | ≤ 400 | tt 192.491, slow 195.823, fast 205.102, sf_cold 120.238, fs_cold 161.596 MHz | schematic | met |
| range_high | ring.fmax_mhz | ≥ 800 | tt 1588.45, slow 1420.18, fast 1889.27, sf_cold 1233.13, fs_cold 1399.82 MHz | schematic | met |
| band_overlap | ring.overlap_pct | ≥ 5 | tt 41.5073, slow 9.73723, fast 68.1232, sf_cold 73.2227, fs_cold 54.9543 % | schematic | met |
| jitter | model.jitter_ps | ≤ 15 | tt 10.4325 ps | schematic | met |
| power | loop.power_mw | ≤ 20 | tt 3.0793 mW | schematic | met |
| ref_spur | loop.spur_dbc | ≤ -35 | tt -68.082, slow -73.67, fast -68.124 dBc | schematic | met |
| bandwidth | model.bw_mhz | 1.5 to 3 | missed at tt, slow, sf_cold; no bw_mhz, since points gave no figure (bandwidth table); lowest at each corner: tt 1.41 (N = 15 after 16), slow 1.46 (N = 14 after 16), fast 2.08 (N = 9 after 16), sf_cold 1.36 (N = 11 after 16), fs_cold 1.91 (N = 13) MHz | model | pending |
| ramp_settle | model.ramp_settle_pct | ≤ 0.5 | no figure |  | pending |
| ramp_overshoot | model.ramp_overshoot_pct | ≤ 1 | no figure |  | pending |
| relock | model.relock_us | ≤ 2 | no figure |  | pending |
| duty | duty.duty_pct | 46 to 54 | tt 49.1494 to 50.8608 (10 samples), slow 49.469 to 51.342 (10 samples), fast 48.3911 to 50.1597 (10 samples), sf_cold 48.0357 to 50.0222 (10 samples), fs_cold 48.9274 to 50.6918 (10 samples) % | schematic | met |
| lock_tt | loop.phase_err_ps | ≤ 50 | tt 15.7601 ps | schematic | met |
| lock_all | loop.phase_err_ps | ≤ 50 | tt 15.7601, slow 13.3797, fast 3.1575 ps | schematic | met |
| lock_freq | loop.fout_mhz | 799.2 to 800.8 | tt 799.982, slow 799.99, fast 800 MHz | schematic | met |
| agreement | agree.step_err_pct | ≤ 20 | no figure |  | pending |
| logic_bench | logic.failures | ≤ 0 | tt 21 | configured | pending |
| logic_reset | logic.reset_unknowns | ≤ 0 | tt 0 | configured | met |
| flow_violations | flow.violations | ≤ 0 | no figure |  | pending |
| flow_setup | flow.setup_slack_ns | ≥ 0 | no figure |  | pending |
| flow_hold | flow.hold_slack_ns | ≥ 0 | no figure |  | pending |
| jitter_stretch | model.jitter_ps | ≤ 12 | tt 10.4325 ps | schematic | reported |
| relock_stretch | model.relock_us | ≤ 1 | no figure |  | reported |
| lock_time | loop.lock_time_us | reported | tt 0.52, slow 0.34, fast 0.54 us | schematic | reported |
| ring_area | vr_ring.area_um2 | reported | no figure |  | reported |
| logic_area | flow.core_area_um2 | reported | no figure |  | reported |
| bias_current | bias.i_ring_ua | 7.5 to 12.5 | tt 9.59042, slow 9.64682, fast 9.88812, sf_cold 8.4971, fs_cold 8.71023 uA | schematic | met |
| agree_settle | loop.settle_err_pct | ≤ 20 | no figure |  | pending |
| run_b_count | loop.count_errors | ≤ 0 | tt 0, slow 0, fast 0 | schematic | met |
| run_b_sign | loop.sign_ok | ≥ 1 | tt 1, slow 1, fast 1 | schematic | met |
| run_b_lock | loop.b_held_lock | ≥ 1 | tt 1, slow 1, fast 1 | schematic | met |
| range_low_hot_low | ring.fmin_mhz | ≤ 400 | fast temp=125 vdd=1.71 347.56 MHz | schematic | met |
| range_high_cold | ring.fmax_mhz | ≥ 800 | slow temp=-40 1074.02 MHz | schematic | met |
| logic_lol_window | logic.lol_window | ≤ 0 | tt 0 | configured | met |
| logic_calibration_kept | logic.calibration_kept | ≤ 0 | tt 0 | configured | met |
| logic_writes | logic.writes | ≤ 0 | tt 0 | configured | met |
| logic_reset_states | logic.reset_states | ≤ 0 | tt 0 | configured | met |
| logic_storm | logic.storm | ≤ 0 | tt 0 | configured | met |
| logic_targets | logic.targets | ≤ 0 | tt 0 | configured | met |
| logic_acquisition | logic.acquisition | ≤ 0 | tt 14 | configured | pending |
| logic_r16 | logic.r16 | ≤ 0 | tt 4 | configured | pending |

<!-- end of results table -->

signoff gives the bandwidth row no value while a corner prints no bw_mhz, and the model bench
prints none at a corner where a point gives no figure (slow, fast and fs_cold); the row's values
are the lowest figures of the operating points at each corner, and the bandwidth table below
gives each corner's range, the points with no figure and why.

## Blocks at a glance (schematic, tt)

| block | what it is | key figures at tt | run |
|---|---|---|---|
| vr_ring | 3-stage pseudo-differential current-starved ring, 8 switched MIM bands (12, 28, 66 fF a node), stop latch; I_ring = I0 + gm·V_diff + i(istv) | 192.5 to 1587.6 MHz over bands 0..7 and V_diff ±0.4 V; least band overlap 41.5 %; 800 MHz in band 6 at −0.162 V, 791 MHz/V and 4.54 MHz/µA there; 2.09 mW | ring bench (doc/ring.md) |
| vr_buf | differential to single-ended output buffer into clkbuf_16 + 100 fF | duty 50.10 % alone, 0.63 mW; narrowest pulse at stop and start 48.8 % of a period | `signoff sim signoff/vanramp.toml buf --corner tt` (doc/ring.md) |
| vr_div23, vr_div | Vaucher chain of three TSPC 2/3(/4) cells with range extension, SR-latched fdiv, 8-bit Johnson count | every N in 5..20 right with m changing every cycle at 800 MHz; divides right at each of the bench's tries up to 2500 MHz; duty 50.75 % at N = 16; 0.23 mW | `signoff sim signoff/vanramp.toml div --corner tt`, the netlists of commit 3412c1e with the present tries (doc/div.md) |
| vr_dac | 6-bit two's-complement differential PMOS DAC, saturated lvt switches driven low-swing from a vswl rail with overlap dummies, 2 pF MIM integrators, CM loop, 16 kΩ/1 pF RC, irst at both ends of the RC | 3.47 mV/µs a fine LSB, 27.6 mV/µs a full LSB, ±0.855 V/µs full scale; monotonic, DNL 0.026 LSB; irst leaves 0.065 mV after 1 ns; drift 0.87 mV in 100 µs; error per code change up to −1.33 fine LSB-cycle, settling 6 to 26 ns (budget 0.1 and 2 ns, not met); 0.185 mW | dac bench's runs at tt (doc/dac.md) |
| vr_prop | switched current into istv: trim 5 bits, boost ×4 and ×16, current steering to a followed dump node | Ip 4.92 to 48.5 nA in 7.4 to 8.5 % steps; boost 3.99 and 15.9; source/sink 4.9 %; 0.076 mW | `signoff sim signoff/vanramp.toml prop --corner tt` on the netlists of commit 3412c1e |
| vr_bbpd | StrongARM sense-amplifier flip-flop on ref↑ and a retiming flop on ref↓ | sign convention right (e = 1 for fdiv early); offset 0.41 ps on its own bench, −4.65 ps under the loop's drive; ref↓ to e 308 ps; 0.034 mW | `signoff sim signoff/vanramp.toml bbpd --corner tt` (doc/bbpd.md); the loop bench |
| vr_bias | beta multiplier in moderate inversion on an n+ diffusion resistor, with start-up, four outputs | 9.59 µA each; 8.50 to 9.89 µA over five corners and 7.74 to 12.10 µA over the four crossings; 0.105 mW | bias bench; crossings in doc/corners.md |
| vanramp_logic | calibrated start, ACQ gears ×16, ×4, ×1, BWCAL, LOCK with hand-over from the count, loss of lock and divider faults; loop filter (integral with noise-shaped truncation and fine range, slope estimator with polarity and feed-forward, mirror); MASH 1-1-1; registers | Yosys: 12,962 cells, no latch; reset test 0 unknown outputs; smoke bench 51 passed, 2 failed; logic bench 21 failed checks | logic bench (doc/rtl.md, doc/logic_bench.md) |

## Ring across corners

The ring bench loads the ring with vr_buf into its load and a copy of vr_div's input stage, and
takes its bias from vr_bias.

| corner | fmin MHz | fmax MHz | least overlap % | band for 800 MHz |
|---|---|---|---|---|
| tt | 192.5 | 1587.6 | 41.5 | 6 |
| slow | 195.8 | 1419.7 | 9.8 | 6 |
| fast | 205.1 | 1887.9 | 68.1 | 5 |
| sf_cold | 120.2 | 1233.1 | 73.2 | 7 |
| fs_cold | 161.6 | 1399.5 | 55.0 | 6 |
| ff, 1.71 V, 125 °C | 347.6 | 2074.5 | 18.4 | 4 |
| ss, 1.71 V, −40 °C | 102.1 | 1074.0 | 58.8 | 7 |

The last two lines are the project's rows range_low_hot_low and range_high_cold. A drawn ring
keeps 800 MHz at ss, 1.71 V, −40 °C only if its top band runs at 0.745 of the schematic or more
(doc/ring.md). Tuning curves: doc/plots/ring_tuning.png.

The drawn ring (layout/vr_ring.tcl, doc/layout.md) is DRC clean and LVS matched, 63,782 µm²
(334.2 × 190.9 µm) with 3,423 fF of wiring by signoff's extraction (`signoff run
signoff/ring.toml` on commit 49ec115's drawing). Extracted, its top band reaches 579.8 / 537.8 /
659.6 / 457.9 / 406.7 MHz at tt / slow / fast / sf_cold / ss, 1.71 V, −40 °C against 800 MHz
(`signoff sim signoff/ring.toml ring --corner C`), so the benches of vanramp.toml still simulate
the schematic and the drawn ring stands in signoff/pending. Layout: doc/plots/ring_layout.png.

## Duty under mismatch

The duty bench sets the ring to 800 MHz within 0.3 % in each mismatch sample and measures
clk_out into its load: 48.04 to 51.34 % over 10 samples at each of the five corners (tt 49.15
to 50.86 %).

## The loop

The loop bench (doc/loop_bench.md) runs in the specification's two-run form at trim 24, where
BWCAL lands. Run A: every block on transistors but the oscillator and divider, which are
behavioural and fitted at the corner, 70 cycles from a 300 ps step in ACQ. Run B: the whole of
vr_core on transistors, ten cycles started in LOCK at ×1.

| figure | tt | slow | fast |
|---|---|---|---|
| preset band | 6 | 6 | 5 |
| run A: largest phase error over the last 20 cycles, less the detector's offset under its drive | 26.54 ps | 23.11 ps | 11.63 ps |
| detector's offset under run A's drive | −4.65 ps | +0.63 ps | −3.60 ps |
| run A: mean fout over the last 20 cycles | 799.995 MHz | 800.015 MHz | 800.016 MHz |
| run A: lock time into ±50 ps | 0.62 µs | 0.12 µs | 0.46 µs |
| run B: count errors, sign_ok, lock held at ×1 | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 |
| run B: proportional step | 0.142 MHz | 0.105 MHz | 0.177 MHz |
| run B: power | 3.08 mW | 2.88 mW | 3.79 mW |
| run B: spur at ±50 MHz | −67.8 dBc | −81.0 dBc | −85.2 dBc |
| model against run A (settle_err_pct) | 41.4 % | 50.7 % | 19.3 % |

The transient runs carry no device noise. doc/plots/lock_tt.png shows run A at tt and
doc/plots/agree_tt.png the model's settling beside it.

## Noise and the loop model

The ring's noise is an estimate from .noise at points of its cycle and its impulse
sensitivity function (bench/ring_noise.py, called by the model bench; doc/noise.md). The C++
loop model (doc/model.md) runs on the parameters that the model bench measures at its corner,
calibrates itself from reset, and gives the bandwidth and the integrated jitter from 10 kHz to
25 MHz (an estimate). The bandwidth is measured at 17 operating points a corner: the calibrated
start at each N from 8 to 16, and each N from 8 to 15 written in LOCK after the start at 16.
The lowest and highest at each corner, the figure at 800 MHz and the points with no figure:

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
refused with cal_fail (doc/rtl.md, Known weaknesses).

The jitter at 800 MHz is in the results table above, and the model bench prints it by source
(jitter_ring_ps, jitter_ref_ps, jitter_det_ps). The reference and detector terms are the loop's own limit cycle, not their device noise (tens
of fs). doc/plots/phase_noise.png shows the estimate by source at tt. The model runs the loop
bench's settling case 8.9·10⁶ times faster than ngspice (`build/model/vanramp_model
tests/cases/model_tt.params speed`).

## Not yet measured

Ramps, standby and relock, the logic's flow, and everything of a drawn layout: see
signoff/pending.

# vanramp loop model

The model is an event-driven simulator of the whole loop. vanramp_logic runs as the C++ that
Verilator makes from rtl/*.sv and is linked in. The analog blocks are C++ models, one source
file a block, whose parameters all come from one parameter file measured at a corner. Between
two events every analog state moves in closed form, so the only approximations are the ones
stated below.

## Events

| event | time | what happens |
|---|---|---|
| reference rising | k·T_ref | the logic is clocked with e and the Johnson count; its outputs change at its pins |
| pins | logic_pin_delay_s after the rising edge | band, code, fine, ien, irst and run reach the ring, the DAC and the divider's run |
| gear | logic_gear_delay_s after the rising edge | pen, trim and the boost act on vr_prop's current |
| detector sample | t_ref,k + offset − noise | q takes fdiv's level |
| reference falling | k·T_ref + T_ref/2 | e = q (retiming); the divider latches m; the next reference edge is drawn |
| sign | prop_sign_delay_s after the falling edge | up = eb changes the proportional sign at vr_prop |
| divider edge | when the ring phase reaches the next count | fdiv rises (a new division cycle, one Johnson step) or falls |
| ring restart | restart delay after run rises | the first ckp edge starts division cycle 0 |
| compliance | when V_diff reaches its limit | the integrator stops at the rail |
| noise grid | every T_ref/8 (noise or sampling on) | ring noise is drawn for the next step; the output phase is sampled |

The reference edge at the detector carries its jitter and, in the bandwidth case, the probe.
The logic's clock is the ideal k·T_ref.

## Equations

**Ring** (ring.cpp). The phase φ counts ring cycles, and ckp rises at whole values of φ.

dφ/dt = f_b(V_c) + K_istv,b · i_prop + f_n(t),   dV_c/dt = (V_ring − V_c)/τ_vi

V_c is the V-to-I's own input, V_ring through the ring's V-to-I pole τ_vi (ring_vtoi_tau_s);
the proportional current acts without it, as in run A's oscillator. Over an interval V_ring
is taken at steps of at most τ_vi/4 from the DAC's closed form and as a straight line between
them, through which V_c and its integral are exact. A file without ring_vtoi_tau_s gives V_c =
V_ring.

f_b is a monotone cubic (Fritsch–Carlson) through the band's measured points, extended by
straight lines beyond them, so its gain never turns negative between points. K_istv,b is the
band's gain for the current into istv. With ring_kistv_hz_per_a_b in the file it follows V_c,
straight between the measured points and held beyond them; it changes by some 10 % over 0.2 V.
Without it, the one figure at V_diff = 0 serves. Over an interval (or a step of it) f_b is taken along its secant
between the end voltages, and the integral of V_c is exact, so the phase is exact for
straight pieces and second order otherwise. run = 0 stops the ring at once. When run rises,
the first ckp edge comes ring_restart_s later, with the phase at ring_restart_phase into its
cycle.

**Noise** (noise.cpp, ring.cpp). White FM gives var(t_k − k·T) = c·k·T. It is drawn as a
timing increment of variance c·h on each grid step h. Flicker FM is a bank of
Ornstein–Uhlenbeck rates, two poles a decade from 1 kHz to the grid's Nyquist rate. With each
pole's variance 2·c·f_c·ln r (r the pole ratio), the summed rate has the two-sided density
c·f_c/f, so the phase noise turns from 1/f² to 1/f³ at f_c. Each pole's value and its integral
are drawn jointly and exactly for any step. The excess frequency is held over each grid step.
The reference jitter is white, one draw an edge. The detector's noise is one draw a decision.
Each source has its own seeded stream, so that switching one off leaves the others' draws
unchanged. The noise figures are those of the parameter file, taken at 800 MHz for every band,
and every jitter figure is an estimate.

**Divider** (divider.h). A division cycle of m ring edges starts at the edge that raises fdiv,
which is high for ⌊m/2⌋ edges. m is the modulus that the divider latched at the reference's
falling edge, half a T_ref after the logic changed it. A cycle takes the latched value at its
first edge, so the m set at reference edge k counts the cycle that starts at fdiv edge k + 1,
which is vr_div's own timing. The Johnson count shifts on every fdiv rise, with j0 taking the
inverse of j7. run = 0 resets it and holds fdiv low. The divider's fixed delay from the ring
edge to fdiv is left out.

**Detector** (detector.h). q = 1 when t_fdiv − t_ref − offset + noise < 0, that is when fdiv
rose first and the ring is fast. The level of fdiv is sampled, as the sense amplifier does, so
the sign is right for errors up to half a T_ref.

**Proportional path** (prop.h). i_prop = +Ip(trim)·B·(1 + μ) while up = 1 and
−Ip(trim)·B·(1 − μ) while up = 0, with pen = 1. up follows e prop_sign_delay_s after the
reference's falling edge, and pen, trim and the boost follow the logic's pins
logic_gear_delay_s after its rising edge. B is 1, B4 with bst0, B16 with bst1, and
B4 + B16 − 1 with both. μ is prop_mismatch.

**DAC, integrators and RC** (dac.cpp).

dV_diff/dt = d·LSB(fine) + dac_leak_vps + dac_leak_slope_per_s · V_diff   (ien = 1)

With ien = 0 only the drift terms act. Each change of d, with the DAC on, moves V_diff by a
charge s, in fine LSB-cycles of dac_fine_vps · T_ref. In the fine range, for codes of −1 to +1,
s is read from dac_step_lsb by the code two reference edges back, the one before the change and
the new one: a change moves more charge when the one before it was recent, so no law of the
change alone holds (doc/failures.md, loop entry 23). Otherwise s = c0 + c1·V_diff +
k·(d_new − d_old), with k = dac_code_step_lsb, a charge against the change's direction that
cancels between changes of both directions. A file without dac_step_lsb or dac_code_step_lsb
leaves that part out. The charge lands through its own pole, dac_step_tau_s:

V_diff(t) = V_diff(t0) + ∫ rate + u·(1 − e^(−(t − t0)/τ_s)),   u the charge not yet landed.

V_ring's response to it is closed form as well, also where τ_s equals rc_tau_s. A file without
dac_step_tau_s moves V_diff at once. V_diff is held within ±dac_vdiff_max_v. The ring sees V_ring through the RC pole,
dV_ring/dt = (V_diff − V_ring)/rc_tau_s. The drift is evaluated at the interval's start
because its time constant is milliseconds against intervals of nanoseconds. While irst is high,
both ends decay with one time constant, the one that takes 0.3 V to irst_residue_v in 1 ns.

## Parameter file

One text file, `model.params`, is written by the model bench at each corner. Lines read
`name = value [value ...]` in SI units, and `#` starts a comment. A missing, unknown, repeated
or unparsable name, a wrong number of values, a descending V_diff axis or a value out of its
range stops the model with an error. The four noise figures may be left out of a file written
for noiseless runs; a case that switches a noise source on then stops with an error. A file
without the pole or a delay leaves it out, and a delay must lie in 0 to T_ref/2, so that an
output never acts after the next edge's.

| name | values | use |
|---|---|---|
| corner | 1 word | printed with the figures |
| temp_c, vdd_v | 1 each | printed with the figures |
| f_ref_hz | 1 | T_ref = 1/f_ref |
| ring_vdiff_v | K ≥ 5, ascending | the V_diff axis of the tuning curves |
| ring_f_hz_0 .. ring_f_hz_7 | K each | f_b at each V_diff, istv neutral |
| ring_kistv_hz_per_a | 8 | K_istv,b at V_diff = 0 |
| ring_kistv_hz_per_a_0 .. _7 | K each, optional | K_istv,b at each V_diff |
| ring_restart_s | 1 | run rising at the ring to the first ckp rise |
| ring_restart_phase | 1 | phase into its cycle at that first edge (0..1) |
| prop_ip_a | 32 | Ip per trim code at ×1, mean of source and sink |
| prop_boost | 3 | B1, B4, B16 |
| prop_mismatch | 1 | μ = (source − sink)/(source + sink) |
| dac_fine_vps, dac_full_vps | 1 each | dV_diff/dt per LSB, fine = 1 and fine = 0 |
| dac_leak_vps | 1 | dV_diff/dt at code 0, DAC on, V_diff = 0 |
| dac_leak_slope_per_s | 1 | its slope against V_diff |
| dac_change_lsb | 2 | c0, c1 |
| dac_code_step_lsb | 1, optional | k, fine LSB-cycles a unit of code change |
| dac_step_lsb | 18, optional | s by (d two edges back, d before, d new), each −1..+1 with the last two unequal: the first code in −1, 0, +1 order, then the second, then the new code, lower first |
| dac_step_tau_s | 1, optional | τ_s, the pole through which s lands |
| dac_vdiff_max_v | 1 | compliance limit of \|V_diff\| |
| rc_tau_s | 1 | RC time constant to vcp − vcn |
| ring_vtoi_tau_s | 1, optional | τ_vi, the ring's V-to-I pole between V_ring and the tuning curve |
| logic_pin_delay_s | 1, optional | the logic's pin to the block's pin (a kit buf_2), for band, code, fine, ien, irst and run |
| logic_gear_delay_s | 1, optional | the logic's boost pin to vr_prop's current into istv |
| prop_sign_delay_s | 1, optional | the reference's falling edge at vr_bbpd to vr_prop's current changing sign |
| irst_residue_v | 1 | vcp − vcn 1 ns after irst rises from 0.3 V |
| bbpd_offset_s | 1 | detector offset |
| bbpd_sigma_s | 1, optional | detector's rms input noise |
| ref_jitter_s | 1, optional | rms reference jitter at the detector |
| ring_white_c_s | 1, optional | c of the white FM at 800 MHz |
| ring_flicker_corner_hz | 1, optional | f_c, the 1/f³ corner at 800 MHz |
| noise_source_* | any | accepted and not used (for the bench's report) |

The sign of the drift follows the parameter file: dac_leak_vps is the measured dV_diff/dt, so
it is added, not subtracted.

## Library

The model is built as build/model/libvanramp_model.a with the Verilated logic beside it
(MODEL_CXXFLAGS and MODEL_LIBS in model/Makefile.frag). The class Loop (loop.h) is the
interface for benches.

| member | does |
|---|---|
| `Loop(params, seed)`, `set(name, values)`, `params()` | load a corner, override a parameter (taken at the next reset) |
| `set_noise(NoiseSources)`, `set_seed(n)` | noise sources on or off, seed |
| `reset(cycles)` | analog state to its start, rst_n low for the given cycles |
| `write(addr, data)` | one reference cycle with wr high |
| `run(n)` | n reference cycles |
| `preset(v_diff, phase_error)` | integrators and RC at v_diff, ring running, the next fdiv edge phase_error from its reference edge |
| `set_ref_offset(s)` | shift of the following reference edges at the detector |
| `outputs()`, `state()`, `state_name()` | the logic's pins and its control state |
| `history()` | per cycle: phase error at the detector, reference shift, ring phase, mean output frequency, V_diff, V_ring, code, gear, band, m, e, lock |
| `sample_every(n)`, `samples()` | ring phase n times a cycle |
| `v_diff()`, `v_ring()`, `ring_frequency()`, `prop_current()`, `johnson()`, `e()` | the analog state now |
| `logic()` | the Verilated logic: `signal("u_bwcal.acc")` reads an inner signal or parameter by its instance path, `force(path, value)` writes a flop between edges |

bwcal.h holds the derivation of vr_bwcal's constants (doc/rtl.md, BWCAL). `probe_window(g, τ/T_ref,
k, τ_s/T_ref, first, span)` is the share of a doublet's phase step that the correlated samples
see, with the DAC's code step k landing through its pole τ_s, and `bwcal_goal(params, band, N)`
gives the loop gain for 2.1 MHz, that window, ρ, the band's gain code k_b, the doublet's step
over the proportional one, ACC_GOAL and TRIM_GOAL from a corner's parameter file.

## Driver

`build/model/vanramp_model PARAMS CASE [options]` prints the corner in a comment line and then
one `name = number` line a figure. The options are `--seed N` (1), `--cycles N`, `--warmup N`
(5000), `--n N` (16), `--start-n N` (16, the target written at reset), `--band B` (the band
nearest N·f_ref at V_diff = 0), `--trim T`, `--cal-trim T`,
`--phase0 PS` (300, fdiv late), `--vdiff V` (the V_diff that puts the band at the preset
frequency), `--fpreset HZ` (that frequency, N·f_ref unless given),
`--noise LIST` (all, none, ring, ring_white, ring_flicker, ref, det), `--probe-ratio R` (0.5),
`--segment N`, `--start-cycles N` (250,000), `--seeds N` (4), `--measurements N` (8),
`--set NAME=V[,V...]` and `--trace FILE.csv`. Each `--set` is echoed in a comment line.

bw, jitter and bwcal first run the calibrated start from reset with the case's noise, for up
to `--start-cycles`, with the target `--start-n` written on the first cycle after reset as a
host would. If the logic reaches LOCK after BWCAL, they take its band and trim
(trim_source = 2). When `--n` differs from `--start-n`, N is then written in LOCK and the case
takes the band and trim of the next LOCK at N, TRIM's seed plus BWCAL's offset. If BWCAL does
not finish, they take the band and trim of the first ACQ, which are TRIM's band and seed
(trim_source = 1), and say so in a comment line. A start or a new target that ends without LOCK
at N (FAIL, or a target refused with cal_fail) gives no figure. `--trim` overrides all of these
(trim_source = 0), with the band from `--band`, and `--cal-trim` does the same with the integral
gain of a calibrated trim (trim_source = 3). The measurement itself runs in manual mode at
that band and trim. On BWCAL's trim the manual start sets bit 2 of the control register, which
marks the trim as calibrated, so the loop runs with the integral gain that it has in LOCK
(3/16 at x1).

| case | what it runs | figures |
|---|---|---|
| settle | reset, target, band and trim (16) through the register port, manual mode; at the edge that raises run, V_diff preset and the fdiv edge 300 ps from its reference edge; 70 cycles, noise off | phase_err_ps, phase_mean_ps and fout_mhz over the last 20 cycles, lock_time_us, settled, lock_flag_us, gear_changes, dac_code_changes |
| start | reset, then the calibrated start as the logic has it, every noise source on, up to 250,000 cycles | lock_time_us from reset when locked; the states with their cycles; acq_band, seed_trim; bwcal_done, bwcal_trim, trim_end; BWCAL's entries, its exits on a run of equal e or on loss of lock, its longest stay; the rms phase error and the longest run of equal e at x1; bwcal_acc_goal, bwcal_probe_ratio and bwcal_trim_goal, the corner's own ACC_GOAL, p/δ and TRIM_GOAL for the band of the first ACQ |
| bw | per seed: manual start and preset, 5,000 cycles, 16,384 cycles to measure the detector's input jitter, then the tones | bw_mhz, bw_seed_min_mhz, bw_seed_max_mhz, bw_spread_pct, bw_h0, bw_peak_db, bw_coarse_mhz, bw_probe_ps, bw_input_jitter_ps, lock_fraction, x1_fraction, gear_changes |
| jitter | manual start and preset, 5,000 cycles, then 65,536 cycles sampled 8 times a cycle; seven runs: all sources, ring, ring white, ring flicker, reference, detector, none | jitter_ps, jitter_ring_ps, jitter_ring_white_ps, jitter_ring_flicker_ps, jitter_ref_ps, jitter_det_ps, jitter_quiet_ps, jitter_rss_ps, lock_fraction, x1_fraction |
| bwcal | manual start and preset, 5,000 cycles, then 8 of vr_bwcal's measurements at the trim | gain_code, bwcal_acc (mean), bwcal_acc_sd, bwcal_acc_min, bwcal_acc_max, bwcal_goal (ACC_GOAL), probe_quarter_lsb (the doublet at that trim), measurements, held |
| speed | the settle case over 5,000 cycles, timed | wall_s_per_us, speed_ratio against the transistor loop's minute per 20 ns |

Settling figures follow the loop bench: the phase error of a reference cycle is the nearest
fdiv rise minus the reference edge at the detector, less the detector's offset.
phase_err_ps is the largest magnitude over the last 20 cycles and lock_time_us the time from
the first cycle to the first one after which every error lies within ±50 ps. lock_time_us is
printed only when that happens (settled = 1).

Bandwidth. The reference edges at the detector carry a sum of equal sine tones with seeded
phases, each a whole number of periods of the record, whose rms is half the rms phase error
that the detector sees without them. The output phase is the time of the ring's phase against
N·f_ref at each reference edge. A tone's complex gain is the ratio of its amplitudes in output
and input, each read by a Hann-windowed DFT after a straight-line trend is removed. A coarse
pass (one seed, 2^18 cycles, three tones a decade from 1 kHz to 10 MHz) finds the crossing
roughly. The fine pass runs 4 seeds of 2^19 cycles with six reference tones a half octave
apart from 1/64 to 1/11 of that crossing, and thirteen tones a quarter octave apart within
±1.5 octaves of it. When the coarse crossing is too low for those reference tones to lie whole periods apart, the record
is doubled, up to 2^22 cycles. bw_h0 is the mean gain of the reference tones, and bw_mhz the first fall
of the seeds' mean gain through bw_h0/√2, interpolated in dB against log f. Each seed gives
its own figure, and bw_spread_pct is their range over bw_mhz. The case prints no figure and
stops with an error when bw_h0 is more than 25 % from 1 (a loop passes the reference's phase
at low frequency), when the seeds differ by more than 40 %, or when a pass finds no fall
within its tones; each such stop names the run's share at x1 and its gear changes. Tones replace the earlier white binary probe, whose power was spread to
25 MHz and left a coherence near 0.01 at crossings of a few hundred kHz.

Jitter. The output phase in time is sampled eight times a reference cycle (400 MHz), so ring
noise up to 200 MHz is resolved and the 1/f² tail above that folds in only weakly. Its
spectrum is a Welch estimate with Hann windows of 2^17 samples (3.05 kHz bins) overlapped by
half. jitter_ps is the square root of its integral from 10 kHz to 25 MHz, with partly covered
bins counted by their share. The per-source runs are separate runs of the whole loop, so they
do not add exactly.

BWCAL's correlation. The logic runs BWCAL only in its calibrated start. The bwcal case runs the
loop in manual mode at the trim and starts vr_bwcal by writing the two sequencer flops that
drive it (cal_go for one edge, cal_on before every edge). vr_bwcal's own doublets then reach
the DAC through vr_lf and its own correlator runs, while the sequencer keeps the trim. At the
end of each measurement the case reads acc, the correlation that vr_bwcal compares with
ACC_GOAL, and restarts it at the same trim. A manual start has no band table, so the case first
runs the calibrated start (target `--n`) to its first ACQ, reads the band's gain code there
(gain_code) and writes it into vr_search's output before every edge of the measurement.
vr_bwcal holds its count while the gear is above x1, as in the logic, and held counts the
measurements during which that happened.

## Figures with the measured parameter files

The model bench runs the bw case at 17 operating points a corner: the calibrated start with the
target written at reset at each N from 8 to 16, and each N from 8 to 15 written in LOCK after the
start at 16. Each point prints its figures under its label (bw_n10_mhz, bw_n16to10_trim and so
on) and bw_mhz once, which the bandwidth row judges. A point that gives no figure leaves bw_mhz
unprinted at that corner; the results table then gives the row from the points' figures. The
lowest and highest figures at each corner, and the points with no figure:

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

### Bandwidth against the proportional step

At each corner the bandwidth follows the proportional step δ = Ip·K_istv·T_ref/f alone, over the
bands and N, as δ^1.6 to δ^2.0. The bw case at two fixed trims (`--cal-trim`, 23 and 26, at tt 23
to 29) at N = 8, 12 and 16 (at tt 8, 10, 12, 15 and 16) on the five files of `signoff sim
signoff/vanramp.toml model --corner C` on the blocks of commit 33d40f2, fitted as a power of δ
(with K_istv read at the operating point's V_diff), puts every point within 12 % of the fit
(fs_cold at N = 12 and trim 23 gave no figure):

| corner | δ for 2.1 MHz | exponent | trims for 2.1 MHz (N) |
|---|---|---|---|
| tt | 3.33 ps | 1.95 | 26.3 (8), 24.1 (10), 28.4 (12), 29.4 (15), 24.4 (16) |
| slow | 2.96 ps | 1.99 | 28.4 (8), 26.7 (12), 26.2 (16) |
| fast | 2.50 ps | 1.65 | 23.0 (8, band 1), 20.2 (12), 22.0 (16) |
| sf_cold | 3.88 ps | 2.03 | 27.1 (8), 25.8 (12), 26.4 (16) |
| fs_cold | 2.51 ps | 1.62 | 25.6 (8), 23.9 (16) |

The trim that BWCAL has to find therefore moves with the band's K_istv/f, by up to five codes at
one corner. A trim code moves the bandwidth by about 16 %. Below trim 21 at fast (N = 11 and 12)
and at trim 22 in band 3 (N = 10) the loop leaves x1 hundreds of times during the tones, and the
case gives no figure.

### Settling, run A's form (`vanramp_model tests/cases/model_tt.params settle --trim 24`)

On the committed tt set with its pole and delays, from band 6 at 800 MHz and trim 24, 300 ps
late, noise off: the boost steps from x16 to x4 at cycle 31 after the start and stays at x4
through 1,200 cycles (`--cycles 1200`), with phase_err_ps 18.80 over the last 20 cycles and
lock_time_us 0.42. On the loop bench's blocks of commit d02cb9b at tt it steps to x1 at cycle
941. The slope term learns at x4 with a 1024-cycle time constant (R44), so x4 outlasts any
settling run. The loop bench runs this case on its own measurements and compares it with run
A (doc/loop_bench.md).

### The pole and the delays at tt

`signoff sim signoff/vanramp.toml model --corner tt` on commit 5300de7 measured the V-to-I
pole at 2.665 ns for a 20 mV step up and down from V_diff −0.167 V in band 6 (15.66 MHz of
frequency step), the pin delay at 0.092 ns, the gear's at 0.118 ns and the sign's at 0.376 ns
(trim 24). With them the same run gave bw_mhz 2.028 (seeds 1.80 to 2.15) at BWCAL's trim 24
in band 6, and jitter_ps 10.59 (ring 10.48, of which white 9.04 and flicker 2.64).

## Tests

`make model-test` builds build/model/test_model and runs 114 checks: the parameter file
(missing, unknown, repeated and garbled names, wrong counts, a missing file), each block
against a known answer (tuning curve and its inverse, fine and full LSB, RC pole, irst residue,
compliance time, charge per code change, the code-history table's order and the entries that
two changes in a row read, a change outside it by the linear law, its landing against small
steps of both poles and with the two poles equal, istv's gain between and beyond its points
and in the ring's frequency, proportional sign and boost, divider halves and
Johnson order, white and flicker FM against c and f_c), a settle run from a file without the
noise figures and its preset by frequency, each noise source refused without its figure, the
closed loop (first edge after
the restart delay, the sign of the correction from +300 ps and −300 ps, frequency after
settling), the logic's inner signals (the state read two ways, an unknown name, vr_bwcal
started through its two inputs and held when released), BWCAL's goals and the measurements.
The goals are the probe window without an RC pole against its hand value (1 − g/4 and
1 − g + g²/8 at samples 3 and 4), the code step landing through a pole of half a cycle against
its hand values at samples 2 and 3, the open loop, a gain twice as high that must read lower
but not half, the RC's delay, five bad arguments that must fail, ρ, the gain code, p/δ, ACC_GOAL
and TRIM_GOAL of the round-figure test set worked by hand, the same p/δ and ACC_GOAL at N = 8 as
at 16, a bad band and step, and the logic's ACC_GOAL and PROBE_GAIN against the ones derived
from tests/cases/model_tt.params in its band for 800 MHz, within 1 % (a missing file fails).
vr_bwcal started through its inputs at trim 16 must send a doublet of ±21 quarter LSB. The pole and the delays have
their own checks: a 0.1 V step through a 3 ns pole reads 0.1·(1 − e⁻¹) after 3 ns with its
integral, a ramp lags by τ, a file without the pole follows V_ring at once, a negative pole and
a delay past T_ref/2 are refused, and from 300 ps late a sign delay of 2 ns lowers the error at
the edge after e's first flip by 2·Ip·B16·K_istv·2 ns/f (7.88 against 7.89 ps), equal before it.
Those are the settling
figures with the worst first and last, offset, a missing edge; a tone in and out of band and
white noise through the jitter integral; two tones on a sloped line read back in amplitude
(a factor of 2 fails) and in phase (a swapped sign fails), a tone off the record's periods and
a record with a NaN, which must fail; a first-order low-pass read by a multisine to within 2 %
of its −3 dB point, and its input and output swapped, which must fail; a crossing worked by
hand, the same gains halved (the reference level), a dip that must be taken as the first fall
whichever of two unequal values comes first, and a transfer that starts low, never falls, has
no reference tone, is out of order, holds a NaN or has unequal lengths, each of which must
fail. Before the tone checks were added, a copy of the model with up = e in place of up = eb
failed five checks and one with the divider's high half rounded up failed divider_halves;
those copies were not run again.

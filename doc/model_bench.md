# The model bench

## Block measurements

`bench/model.py` is signoff's command bench `model`. At each corner it measures, through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and in `$SIGNOFF_DIR`, every block parameter that the
C++ loop model reads, writes them with the noise estimate (`bench/ring_noise.py`) as
`model.params` in the same folder, and runs `build/model/vanramp_model model.params bw` and
`... jitter`. It prints the model's `name = number` lines and `param_temp_c`, the header's
`.temp`, which every deck ran at. Nothing is cached or read from another bench's folder. The
functions that turn waveforms and tables into parameters are in `bench/model_measure.py`, and
`tests/test_model_bench.py` tests them (`make measure-tests`). The loop bench makes the same measurements, with the
detector under run A's drive and without the noise estimate, for its settling comparison
(doc/loop_bench.md).

The relock row's `at = {temp = 125}` makes signoff run the bench a second time at every corner,
in a folder named after the corner and the temperature (`slow_temp_125` beside `slow`), with the
same `$SIGNOFF_CORNER`. Relock needs STANDBY and RELOCK, which are not built, so that run prints
one line on stderr and exits with 1 before any deck runs, and the relock rows stay pending. The
folder's name is the one thing that tells it from the corner's own run, since slow's own run is
at 125 °C too. Slow's own run still measures everything and runs the bw and jitter cases.

The blocks are fed by vr_bias, as in vr_core, with the outputs that a deck does not use ended
in diode loads. The pins that move are driven through kit buffers (`sky130_fd_sc_hd__buf_2`).

| parameters | deck | method |
|---|---|---|
| ring_f_hz_0..7, ring_kistv_hz_per_a, ring_kistv_hz_per_a_0..7, ring_restart_s, ring_restart_phase | `ring` | vr_ring with vr_buf into 100 fF and vr_div's input stage (`bench/div_ckload.spice`), vcp and vcn through 16 kΩ kit resistors. One run for each band and V_diff in −0.4, −0.2, 0, +0.2, +0.4 V: run released at 0.1 ns, 3 periods left out, 3 measured. Each run then steps 2 µA into istv and measures 3 more periods after 3: istv's gain at each point, and at V_diff = 0 for ring_kistv_hz_per_a. At least 50 steps a measured period, which is checked. The restart delay and phase are those of the band nearest 800 MHz. |
| prop_ip_a, prop_boost, prop_mismatch | `prop` | vr_prop with istv held by a source at the ring's mean v(istv) there; DC sweeps of the trim code (all 32 at ×1, codes 3, 10, 17, 24, 31 at ×4 and ×16), up = 1 and 0 |
| dac_full_vps, dac_vdiff_max_v, rc_tau_s | `dac_ramps` | full range from V_diff = 0: +31 for 1.8 µs, then −31 for 3.6 µs. The LSB is from the two slopes where \|V_diff\| < 0.15 V. Compliance is where the slope leaves ±10 % of its value near 0. τ is the RC output's lag behind the integrators on both ramps. |
| dac_step_lsb, dac_step_tau_s | `dac_codes` | fine range from the V_diff of the band nearest 800 MHz: four holds of 0, a de Bruijn sequence of −1, 0, +1 (every run of three codes once) twice, 160 codes as vr_lf makes them from an e that flips with odds 0.45 a cycle (40 at ×16, 40 at ×4, in turns, seed 1), four holds of 0; the code changed every 20 ns |
| dac_fine_vps, dac_change_lsb, dac_code_step_lsb, irst_residue_v | `dac_changes` | fine range, the code changed every 20 ns: holds of 0, +1, −1 and eight changes each of 0 ↔ +1 and 0 ↔ −1, from V_diff = +0.3 V, then irst, then the same from 0. Each window of changes opens and closes on a hold of one code, so that the integrators lead the RC's capacitors by the same charge at both ends. |
| dac_leak_vps, dac_leak_slope_per_s | `dac_leak` | fine range, code 0, DAC on, three instances from V_diff −0.4, 0 and +0.4 V, 24 µs, slope over the second half, a line through the three |
| ring_vtoi_tau_s | `ring_pole` | vr_ring with its loads as in `ring`, in the band for 800 MHz at its V_diff, vcp and vcn driven straight with 100 ps edges: V_diff up 20 mV at 20 ns and back at 50 ns. A line through the edges of the 8 ns before each step gives the old frequency, and the phase gained after it is fitted as Δf·(u − τ(1 − e^(−u/τ))) over 30 ns, τ on a log grid of 0.05 to 30 ns (an end of the grid fails). τ is the mean of the two steps. |
| logic_pin_delay_s, logic_gear_delay_s, prop_sign_delay_s | `delays` | vr_bbpd, vr_prop and vr_dac wired as in vr_core, each logic pin through a kit buf_2, e into a buf_1, istv held at the ring's v(istv) there, trim 24. A 20 ns reference flips e at every falling edge (fdiv's level changes every cycle); bst1 steps at 2 ns after a rising edge and d0 at 1 ns. Pin: l_d0 at vdd/2 to d0 at vdd/2. Gear: l_bst1 to i(vistv) at the middle of its values 4 ns either side. Sign: ref's falling edge at vr_bbpd to that middle, at x16. Each the mean of a rise and a fall. |
| bbpd_offset_s | `bbpd` | bisection (6 halvings of ±8 ps, wider if the flip lies outside) on fdiv's delay at the pins, around the delay at which the two edges cross the pins together, after a previous decision of 1 and of 0, as `bench/bbpd.sp` does. The model bench drives both pins through a kit inv_1 and inv_2, on a shortened reference cycle; for the loop bench (drive `run_a`) they are driven as run A drives them, over a whole 50 MHz cycle: ref through the tile's two clkinv_4, fdiv from run A's divider (the tanh of the oscillator's phase at 800 MHz, through 300 Ω). |

Stand-ins and short cuts, each checked once at tt:

- The ring decks carry no vr_prop. With pen = 0 it draws nothing from istv, and a 0.17 pF
  capacitor stands for its follower's input gate. The tile's clkbuf_16 behind vr_buf is left
  out too. With either part put back, band 5's frequency moved by less than 0.01 %, which is
  the scatter from period to period. The two parts cost 40 % and 12 % of the ring's run time.
- The DAC decks load vcp and vcn with the ring's control input stage. It is copied at run time
  from the netlist: the devices within two nets of vcp and vcn, and the diodes that end the
  nets they reach. The copy fails if a net is left open.
- The detector's reference cycle is cut to 3 ns (1.5 ns high, 1.5 ns low) under the model
  bench's drive. The full 50 MHz cycle gave +0.43 ps where the short one gives −0.31 ps at tt.
  Runs with other steps and cycles scatter by about ±0.25 ps, the bisection's resolution. Under
  run A's drive the short cycle put the flip 0.5 ps low at tt and 1.8 ps low at slow, so the
  `run_a` drive keeps the whole cycle.
- `dac_changes` runs with chgtol = 1e-16. At ngspice's default (10 fC) the step control does
  not see the 0.6 fC that a change moves for some 10 ns. The 0 ↔ −1 error then moved from
  0.08 to 0.27 LSB-cycle between time steps of 2 ns and 50 ps. At 1e-16 and 1e-17, steps of
  0.5 and 2 ns agree to 0.002.
- The DC sweeps of `prop` run with itl2 = 300. Even so, most points fall back to gmin
  stepping under the kit's settings (ngbehavior = hsa), which is why ×4 and ×16 are read at
  five codes.
- The leakage keeps settling through the run: in a 40 µs trial its rate at ±0.4 V fell from
  9.9 V/s over the first 2 µs to 8.4 V/s at the end. The slope over 12 to 24 µs reads 2 to 3 %
  high.

### Definitions

- ring_restart_phase: a line is fitted to the rising edges from the fifth after the restart on.
  The phase is how late the first edge lies on that line, in periods (0 when it lies on it).
  The model's ring keeps that steady train after its first edge. A first edge that comes early
  on the train cannot be put in the model, and the bench then fails.
- dac_change_lsb: c0 and c1 come from the mean of the 0 ↔ +1 and 0 ↔ −1 errors at the two
  V_diff. The pairs differ, and the comment lines of `model.params` list each.
- dac_code_step_lsb: the charge a change moves at once, per code of change, which the net
  errors above cannot see, since it cancels between the two directions. It is k of
  V = v0 + ∫(r0 + lsb·code) + k·lsb·T_ref·Σ Δcode·(1 − e^(−(t − t_i)/τ)), fitted by least squares
  on each of the two sequences for τ of 4 to 30 ns (the least residual kept), and the mean of the
  two. On an earlier run at tt (V_diff from +0.3 V and from 0) it gave −2.41 and −2.72.
- dac_step_lsb and dac_step_tau_s: the charge that a change moves depends on the change before
  it, so the model reads it from the codes at three edges in a row. Each cycle's change of
  V_diff less lsb·code·T_ref is fitted by least squares as the charges of the changes at its
  edge and at the three edges before, each landing through one pole: a share 1 − e^(−T_ref/τ)
  in its own cycle and the rest a cycle at a time. τ is scanned from 3 to 20 ns in 0.5 ns, and
  the one with the least residual kept. The de Bruijn part puts every entry in the sequence; a
  sequence that leaves one out fails.
- dac_leak_vps and dac_leak_slope_per_s are dV_diff/dt itself: the model adds
  leak + slope·V_diff to d·LSB.

## Launches and run time

Each deck ends by printing ngspice's netlist loading and parsing times, and the bench lists
every launch with its wall time and that load on stderr. `signoff sim signoff/vanramp.toml
model --corner tt` on commit 457a0ea gave:

| deck | wall time | loading and parsing |
|---|---|---|
| ring | 215.8 s | 0.80 s |
| prop | 10.5 s | 0.71 s |
| dac_ramps | 10.3 s | 0.63 s |
| dac_changes | 18.9 s | 0.45 s |
| dac_leak | 7.3 s | 0.89 s |
| dac_codes | 72.1 s | 0.47 s |
| bbpd | 38.2 s | 0.74 s |
| noise estimate, 4 decks | 151.5 s | |

The seven block decks spend 4.7 s of their 373 s loading the netlist, since signoff's header
includes the kit's model files without the `.lib` sections. Merging the DAC's four decks into
one launch would save about 2 s a corner, and the ring's 40 points already run in one deck, so
the decks stay as they are and every figure is unchanged.

| | before (dc051d4) | after (457a0ea) |
|---|---|---|
| runs in CI | 10 (five corners, and each again at 125 °C) | 5, and 5 that exit at once |
| ngspice launches in CI | 110 (11 a run) | 55 |
| `signoff sim ... model --corner tt`, wall time | 10.4 min (tt's run; the 125 °C run beside it was stopped) | 9.7 min |

Both tt runs printed the same figures to the last digit (bw_mhz 2.00485, jitter_ps 13.4524),
on a machine shared with the loop bench and other work.

### Three processes

The bench now runs its decks as stages on three ngspice processes (bench/loop.py's Plan), and
the ring's 40 points run as two decks, bands 0 to 3 and 4 to 7, each half's first point (−0.4 V)
inside fixed bounds (100 to 500 MHz for band 0, 180 to 800 MHz for band 4). The DAC's decks and
the detector fill the third process while the ring runs; the noise estimate, vr_prop and the
code history, which need the band for 800 MHz, follow. `signoff sim signoff/vanramp.toml model
--corner tt`, beside the loop bench at tt (two processes) on an otherwise idle machine:

| | two processes, the ring in one deck | three processes, the ring in two |
|---|---|---|
| ring decks | 291.6 s | 199.2 s (bands 0 to 3) and 166.0 s (4 to 7) at once |
| measurement, wall | 407.2 s | 373.1 s |
| whole bench, `time` | 7 min 55 s | 7 min 27 s |
| bw_mhz, jitter_ps | 2.1314, 10.4267 | 2.0376, 10.4646 |

In CI's run of commit 3412c1e, on one process, the measurement took 926.9 s at tt on a loaded
machine. The two runs overlapped the loop bench differently, so the wall times compare roughly. Band 4's
first point now runs at a time step set by its bound of 800 MHz (22.7 ps) rather than by 1.45
times band 3's point (46.8 ps, 57 steps a cycle): its frequency moved from 371.77 to
372.11 MHz (+0.09 %) and istv's gain in bands 4 and 5 by up to 0.8 %; band 6, where the loop runs
at tt, moved by under 0.0001 %. The bandwidth moved by 4 %, inside the bw case's own scatter
(2.19 to 2.57 MHz over its four seeds, doc/failures.md, vanramp_logic 18), and BWCAL landed at
trim 24 in both.

## Figures on the saturated-switch DAC

With vr_dac's saturated low-swing switches the bench measures dac_code_step_lsb +0.24 at tt (the
integrators' lead over the RC, not a charge error) and a code-history table whose pole is
11.5 ns at tt and 20 ns at slow. With BWCAL on samples 3 and 4 and its reading scaled by a
fixed gain code (doc/rtl.md, BWCAL), `signoff sim signoff/vanramp.toml model --corner C --out
build/final_C` on commit ea85f5e gives:

| corner | band, BWCAL's trim | bw_mhz (seeds) | jitter_ps |
|---|---|---|---|
| tt | 6, 24 | 2.324 (2.27 to 2.61) | 17.41 |
| slow | 6, 27 | 2.666 (2.33 to 2.89) | 15.42 |
| fast | 5, 23 | 2.349 (2.26 to 2.41) | 14.76 |
| fs_cold | 6, 24 | 2.027 (1.68 to 2.29) | 14.86 |
| sf_cold | 7, 24 | 1.740 (1.60 to 1.83) | 20.89 |

The fs_cold row is from the run that measured its blocks on commit 94e6c8e with band 0's
bound lowered (build/base_fs_cold), whose bw and jitter cases ran the model built from the
sources of ea85f5e. On 94e6c8e itself BWCAL ended at trim 31 at every corner that finished:
7.17 MHz and 14.06 ps at tt, 5.45 MHz at slow, 6.51 MHz at sf_cold, and at fast the fine pass
stopped with a tone past the 25 MHz Nyquist frequency.

Bandwidth against the trim on the parameter files of commit 94e6c8e's runs, from `vanramp_model
P bw --trim T --band B` of a scratch copy of the model in which a given trim is taken as
calibrated (Ki = 3/16, as on BWCAL's trim; the driver itself runs a given trim at 1/16):

| corner | 18 | 20 | 22 | 24 | 26 | 28 |
|---|---|---|---|---|---|---|
| tt | 0.96 | 1.30 | 1.62 | 2.32 | 3.05 | |
| slow | 0.80 | 0.94 | 1.25 | 1.58 | 2.03 | 3.19 |
| fast | 1.32 | 1.57 | 1.97 | | | |
| sf_cold | 0.77 | | 1.26 | 1.74 | | |

At tt, trim 23 gives 1.83 MHz with the tones at half the detector's input jitter and 2.12 MHz
with them at a quarter, so the figure depends on the tones' own share of the jitter.

## Figures on the present blocks

On the quieter ring, with BWCAL's seed re-fitted to it (TRIM_GOAL 5927, doc/rtl.md), CI's run of
commit 3412c1e gives:

| corner | band, BWCAL's trim | bw_mhz (seeds) | jitter_ps |
|---|---|---|---|
| tt | 6, 24 | 2.131 (2.08 to 2.22) | 10.43 |
| slow | 6, 25 | 1.736 (1.48 to 1.93) | 9.53 |
| fast | 5, 25 | 2.829 (2.75 to 2.90) | 8.34 |
| sf_cold | 7, 24 | 1.537 (1.43 to 1.88) | 13.29 |
| fs_cold | 6, 25 | 2.492 (2.32 to 2.57) | 8.21 |

The run at sf_cold stands 2.5 % above the row's 1.5 MHz and the one at fast 6 % under its 3 MHz.
Each model bench took 8 to 11 minutes of measurement on a loaded machine (doc/ci_time.md).

## Figures with the V-to-I pole and the logic's delays

`signoff sim signoff/vanramp.toml model --corner C`, with the model carrying the measured pole
and delays, on commits 5300de7 (tt), a85a2ee (slow), 6a074ec (fast), 1f8b85b (sf_cold) and c7353b2
(fs_cold). Their model bench and model sources are the same.

| corner | pole | pin, gear, sign delay | band, BWCAL's trim | bw_mhz (seeds) | jitter_ps |
|---|---|---|---|---|---|
| tt | 2.665 ns | 0.092, 0.118, 0.376 ns | 6, 24 | 2.028 (1.80 to 2.15) | 10.59 |
| slow | 3.283 ns | 0.116, 0.152, 0.497 ns | 6, 26 | 2.066 (1.75 to 2.29) | 9.05 |
| fast | 2.062 ns | 0.073, 0.091, 0.293 ns | 5, 24 | 2.585 (2.46 to 2.68) | 8.66 |
| sf_cold | 2.344 ns | 0.110, 0.104, 0.486 ns | 7, 24 | 1.520 (1.40 to 1.68) | 13.59 |
| fs_cold | 2.708 ns | 0.099, 0.119, 0.419 ns | 6, 26 | 2.658 (2.56 to 2.72) | 7.91 |

Every bandwidth lies inside 1.5 to 3 MHz, sf_cold's 1.3 % above its floor, and jitter_ps is
under 15 ps at every corner.

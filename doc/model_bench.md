# The model bench

## Block measurements

`bench/model.py` is signoff's command bench `model`. At each corner it measures, through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and in `$SIGNOFF_DIR`, every block parameter that the
C++ loop model reads, writes them with the noise estimate (`bench/ring_noise.py`) as
`model.params` in the same folder, and runs `build/model/vanramp_model model.params bw` and
`... jitter`. It prints the model's `name = number` lines and `param_temp_c`, the header's
`.temp`, which every deck ran at. Nothing is cached or read from another bench's folder. The
functions that turn waveforms and tables into parameters are in `bench/model_measure.py`, and
`tests/test_model_bench.py` tests them (`make measure-tests`).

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
| bbpd_offset_s | `bbpd` | bisection (6 halvings of ±8 ps, wider if the flip lies outside) on fdiv's delay at the pins, around the delay at which the two edges cross the pins together, after a previous decision of 1 and of 0, as `bench/bbpd.sp` does. The model bench drives both pins through a kit inv_1 and inv_2, on a shortened reference cycle; the agree bench drives them as run A does, over a whole 50 MHz cycle: ref through the tile's two clkinv_4, fdiv from run A's divider (the tanh of the oscillator's phase at 800 MHz, through 300 Ω). |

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
  agree bench keeps the whole cycle.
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
  two. On the agree bench's tt run (V_diff from +0.3 V and from 0) it gives −2.41 and −2.72.
- dac_step_lsb and dac_step_tau_s: the charge that a change moves depends on the change before
  it, so the model reads it from the codes at three edges in a row. Each cycle's change of
  V_diff less lsb·code·T_ref is fitted by least squares as the charges of the changes at its
  edge and at the three edges before, each landing through one pole: a share 1 − e^(−T_ref/τ)
  in its own cycle and the rest a cycle at a time. τ is scanned from 3 to 20 ns in 0.5 ns, and
  the one with the least residual kept. The de Bruijn part puts every entry in the sequence; a
  sequence that leaves one out fails.
- dac_leak_vps and dac_leak_slope_per_s are dV_diff/dt itself: the model adds
  leak + slope·V_diff to d·LSB.

### Results

Command: `python3 bench/model.py` with the environment that `signoff sim` gives a command bench
(a header and netlist from `signoff sim signoff/vanramp.toml loop --corner tt|slow`). The two
corners ran side by side on the shared machine.

| parameter | tt (27 °C) | slow (125 °C) |
|---|---|---|
| band for 800 MHz, V_diff there | 4, +0.132 V | 5, −0.175 V |
| band 4 at −0.4 / 0 / +0.4 V (MHz) | 585.1 / 751.0 / 894.9 | 601.2 / 724.2 / 820.7 |
| band 5 at −0.4 / 0 / +0.4 V (MHz) | 681.2 / 872.4 / 1037.0 | 713.5 / 856.8 / 968.5 |
| ring_kistv_hz_per_a, band 4 (MHz/µA) | 5.84 | 4.57 |
| ring_restart_s, ring_restart_phase | 0.825 ns, 0.026 | 0.777 ns (band 5), 0.038 |
| prop_ip_a, trim 0 / 16 / 31 (nA) | 5.74 / 18.6 / 55.6 | 6.21 / 20.1 / 59.7 |
| prop_boost | 3.994, 15.91 | 3.993, 15.90 |
| prop_mismatch | −0.0165 | −0.0187 |
| dac_fine_vps, dac_full_vps (V/s) | 3524, 27620 | 3320, 25867 |
| dac_leak_vps, dac_leak_slope_per_s | −3.6e-6 V/s, −21.5 /s | −9.0e-8 V/s, −19.2 /s |
| dac_change_lsb (c0, c1) | 0.252, −0.953 /V | 0.205, −1.139 /V |
| dac_vdiff_max_v | 1.30 V | 1.11 V |
| rc_tau_s | 16.7 ns | 21.9 ns |
| irst_residue_v | −5.4 µV | +0.36 mV |
| bbpd_offset_s | −0.31 ps | +1.68 ps |

The preset that the loop bench finds by its own search lies at the same band and V_diff at
both corners (band 4 at +0.131 V, band 5 at −0.175 V). Frequencies are about 8 % above the ring
bench's, whose bias is a 10 µA source where vr_bias gives about 10.9 µA.

Wall time of the block measurements: 194 s (tt) and 173 s (slow), of which the ring takes
101 to 107 s. The noise estimate took another 149 to 178 s. The machine was shared, with a
load of about 6.

### Seen in these runs

- A code change's transient lasts some 50 ns. After 0 → +1, V_diff first moves the wrong way
  at about −3.4 LSB for 5 ns, and the rate is within 1 % of its hold value only 2.5 reference
  cycles later. vr_dac's budget asks that the peak settle within 2 ns. The net errors above
  are what remains once that transient has ended.
- The ring's frequency follows a step of V_diff (0 to +0.2 V, band 5, tt, through the 16 kΩ)
  with a time constant of about 3 ns, a pole near 55 MHz beyond the RC's. The likely node is
  the V-to-I's diode, which carries the gate of its ×10 mirror. The model carries only the RC's
  pole. For the same reason every ring point starts from its own operating point: a staircase
  of V_diff would need some 20 ns a step to settle to 0.05 %.
- With the fast corner's header at 125 °C, as the relock row runs the bench, the whole
  measurement ran through (327 s, noise included). Currents there are 57 to 73 % above tt's:
  Ip 10.0 to 88.7 nA, a fine LSB of 5542 V/s. Band 0 spans 688 to 909 MHz, so 800 MHz falls in
  band 0, and band 7 reaches 2.47 GHz. That is the ring's absolute maximum at that point, and
  the divider was never run at 125 °C with ff devices. vr_bias's own bench covers only the five
  corners, where fast is at −40 °C.
- A second run at tt gave a parameter file identical to the first.
- The model exits at `bw` at every corner run ("the transfer starts below its -3 dB level"), so no
  model figures were printed and the bench exits with 1.

## Agreement with the transistor loop

`python3 bench/model.py agree` is the bench agree: the same script, run a second time as its
own command bench. It makes the block measurements above with the detector driven as in run A,
leaves out the noise estimate (the model's settle case runs without noise) and writes
`model.params` without the four noise figures, skips the model's bw and jitter cases, and then
sets the model's settling run against the transistor settling run from the same start:

1. The loop bench's preset at trim 16 (`Bench.preset` of `bench/loop.py`): the band nearest
   800 MHz, the V_diff that puts vr_core there and the ring's fit. The loop bench's decks run
   in the subfolder `transistor/`, since both benches write a `kit_cells.spice`.
2. Run A of the loop bench from that preset with a 300 ps step at vr_core's ref pin, for
   `LOOP_CYCLES` reference cycles (70 unless set), as the loop bench runs it.
3. `vanramp_model model.params settle --band B --trim 16 --fpreset F --phase0 ±300 --cycles C
   --noise none`, with F the frequency of vr_core at the preset and C the number of reference
   edges in run A, so that both runs start at the same frequency, are equally long and their
   last 20 cycles are the same ones. At one V_diff the model's ring (from the ring deck) and
   run A's oscillator (fitted in vr_core) differ by about 0.016 % at tt, which the integrator
   takes up during the settling and which is no part of it. The loop bench starts run A on
   the side that the detector's power-up bit reports, so the model's 300 ps takes the sign
   of run A's first phase error.

| figure | meaning |
|---|---|
| model_lock_us, spice_lock_us | time from the first reference edge until the phase error enters ±50 ps and stays there |
| model_phase_ps, spice_phase_ps | largest \|phase error\| over the last 20 reference cycles |
| lock_err_pct, phase_err_pct | 100 · \|model − transistors\| / transistors |
| settle_err_pct | the larger of the two |
| preset_band, preset_vdiff_v, phase0_ps, agree_cycles | the common start and length |

Both runs' phase errors are fdiv minus ref at the detector's pins less the same detector
offset (`bbpd_offset_s`, measured with run A's drive). When either run does not settle, the bench prints the figures that it
has and exits with 1; so it does when the model's output lacks a figure or the two runs differ
in length. Both phase-error sequences go to `agree_phase.csv` in the run folder, and
`python3 bench/plot_agree.py RUN_FOLDER` draws them side by side into
`doc/plots/agree_<corner>.png`. The comparison and the files are tested in
`tests/test_agree.py`.

### Results

Command: `signoff sim signoff/vanramp.toml agree --corner C --out build/agreedev/final_C` for
C = tt, slow and fast on this tree (`python3 bench/model.py agree` under signoff's header, the
worktree's schematics as the netlist, one thread for each ngspice run), 70 cycles of run A, two
corners at a time on the shared machine. Both runs start 300 ps late.

| corner | band, V_diff (vr_core) | detector offset | lock time, model / run A | largest \|error\|, last 20 cycles, model / run A | settle_err_pct |
|---|---|---|---|---|---|
| tt | 4, +0.0910 V | −5.14 ps | 0.14 / 0.14 µs | 7.33 / 18.25 ps | 59.8 % |
| slow | 5, −0.1771 V | −1.13 ps | 0.52 / 0.52 µs | 16.43 / 15.01 ps | 9.5 % |
| fast | FAST_ROW |

Over the first eight cycles at ×16 the two runs now fall alike (at tt 258.8, 217.9, 176.8 and
135.2 ps against 257.5, 216.3, 175.0 and 133.2 ps), both change gear within a cycle of each
other, and the prop step at ×16 reads within 1 to 2.5 % of run A's. After the first few
decisions at ×16 the two sequences of e part: the loop swings ±45 to 55 ps there, and a
decision a few ps from the flip turns the rest of the run. The figures then rest on single
swings. Started 299 to 301 ps late in steps of 0.25 ps on the tt run's parameter file, the
model gives a lock time of 0.14 µs seven times and 0.42 µs twice, and a largest error over the
last 20 cycles of 7.3 to 17.2 ps; on parameter files measured by the same methods on CI's
headers, 21 start phases from 299 to 301 ps met 20 % at none of them at tt, at 10 at slow and
at 2 at fast (doc/failures.md, loop entry 27). The transistor run is one draw of the same kind.

Wall time at tt: 435 s of block measurements (ring 245 s, the code history 82 s; no noise
estimate), 443 s of preset and 1360 s of run A, two corners running side by side.

![model against transistors at tt](plots/agree_tt.png)

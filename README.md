# vanramp

vanramp is a per-tile clock generator IP for a many-tile accelerator, in SKY130 at 1.8 V: a
mixed-mode bang-bang PLL that makes 400 to 800 MHz in 50 MHz operating points from a 50 MHz
reference, ramps between points, keeps its codes in standby for a fast relock, and filters
its loop with a type-III filter whose switchable-polarity slope estimator holds a linear
frequency ramp and turns it at the end without the overshoot of bang-bang dynamics.

The analog blocks are hand-written SPICE on the kit's devices (analog/), the logic is
synthesisable SystemVerilog (rtl/), and the closed loop is simulated on transistors in
ngspice with the Verilated logic co-simulated through d_cosim (bench/loop.py). An
event-driven C++ model of the loop around the same Verilated logic (model/) runs on block
parameters that the model bench measures at each corner (bench/model.py), and the logic's
self-checking bench closes its loops around that model (tb/).

## Block diagram

```
 ref 50 MHz ─┬──────────────────────────► vr_bbpd: SAFF samples fdiv at ref↑, retimed at ref↓ ──┬─ e ──┐
             │                                 ▲ fdiv (≈50 % duty)                              │ eb    │
             │   vanramp_logic (rtl/, clk = ref) ◄──── e, Johnson count j0..j7 ◄────────────────┼───────┘
             │    control · loop filter (P, I, type-III slope with polarity p) · MASH 1-1-1      │ up = eb (R10)
             │    │band │trim,pen,bst │d0..d5,fine,ien,irst │m0..m4, run                       ▼
             │    │     └──────────────────────────► vr_prop: ±Ip(trim)·{1,4,16} ───────► istv
             │    │   vr_dac: 6-bit diff. PMOS DAC → 2 × MIM integrator → RC → vcp, vcn     │
             │    ▼                                                   ▼                       ▼
             │   vr_ring: 3-stage pseudo-differential, current-starved, 8 MIM bands, stop latch ─► ckp, ckn
             │            I_ring = I0 + gm·(vcp − vcn) + i(istv)
             │   vr_buf ─► clk_out (tile)        vr_div: TSPC 2/3 chain + extension ─► fdiv, j0..j7
 vr_bias (beta multiplier + start-up): one current to each block
```

vr_core (analog/vr_core.spice) wires the blocks, with kit buffers after the logic's outputs.
The interfaces are in doc/blocks.md; the plan is the architecture document of the
specification.

## Results

Every figure below is from CI's run of commit 3412c1e on a clean clone (`HOME= bash .ci/run`,
its `signoff run signoff/vanramp.toml`, read from the run folders), unless the run column names
another. "Schematic" means the blocks' SPICE with estimated wire loads (nothing is drawn yet),
and "model" the C++ loop model on block parameters that the model bench measured at the
corner. The locked limits are signoff/vanramp.limits.toml; the project's own rows are in
signoff/vanramp.toml; rows not met stand in signoff/pending. Corners are given in the order
tt / slow / fast / sf_cold / fs_cold.

| row (limit) | figure | status | run |
|---|---|---|---|
| range_low: ring.fmin_mhz ≤ 400 | 192.5 / 195.8 / 205.1 / 120.2 / 161.6 MHz | met, schematic | ring bench, five corners, with vr_bias |
| range_high: ring.fmax_mhz ≥ 800 | 1587.6 / 1419.7 / 1887.9 / 1233.1 / 1399.5 MHz | met, schematic | same |
| band_overlap: ring.overlap_pct ≥ 5 | 41.5 / 9.8 / 68.1 / 73.2 / 55.0 % | met, schematic | same |
| range_low_hot_low (own): ring.fmin_mhz ≤ 400 at ff, 1.71 V, 125 °C | 347.6 MHz | met, schematic | ring bench at fast with vdd 1.71 V, 125 °C |
| range_high_cold (own): ring.fmax_mhz ≥ 800 at ss, 1.71 V, −40 °C | 1074.0 MHz | met, schematic | ring bench at slow with −40 °C |
| duty: duty.duty_pct 46..54 | 48.04 to 51.34 % over 10 mismatch samples at each of five corners (tt 49.15 to 50.86 %) | met, schematic | duty bench, 50 samples |
| bias_current (own): bias.i_ring_ua 7.5..12.5 | 9.59 / 9.65 / 9.89 / 8.50 / 8.71 µA | met, schematic | bias bench |
| lock_tt, lock_all: loop.phase_err_ps ≤ 50 | 26.54 / 23.11 / 11.63 ps (run A, 70 cycles from 300 ps at trim 24, less the detector's offset under run A's drive) | met, schematic, noiseless | loop bench at tt, slow, fast |
| lock_freq: loop.fout_mhz 799.2..800.8 | 799.995 / 800.015 / 800.016 MHz | met, schematic | same |
| lock_time (reported) | 0.62 / 0.12 / 0.46 µs | reported | same |
| ref_spur: loop.spur_dbc ≤ −35 | −67.8 / −81.0 / −85.2 dBc (run B, ten cycles in LOCK at ×1) | met, schematic | same |
| power: loop.power_mw ≤ 20 at tt | 3.08 mW (run B, the whole of vr_core; 2.88 at slow, 3.79 at fast) | met, schematic | same |
| run_b_count, run_b_sign, run_b_lock (own) | count_errors 0, sign_ok 1, b_held_lock 1 at tt, slow and fast | met, schematic | same |
| agree_settle (own): loop.settle_err_pct ≤ 20 | 41.4 / 50.7 / 19.3 % (model 15.55 against run A's 26.54 ps at tt, 11.40 against 23.11 ps at slow) | met at fast only, pending | same |
| jitter: model.jitter_ps ≤ 15 at tt | 10.43 ps (ring 10.43, reference 2.27, detector 2.26 ps; an estimate), BWCAL's trim 24 | met, model | model bench at tt |
| bandwidth: model.bw_mhz 1.5..3 | 2.13 / 1.74 / 2.83 / 1.54 / 2.49 MHz (BWCAL's trims 24, 25, 25, 24, 25) | met, model | model bench, five corners |
| logic_reset: logic.reset_unknowns = 0 | 0 | met | logic bench |
| logic_bench: logic.failures = 0 | 26 (24 of the model-based bench: 20 acquisition cases and four of R16, from the DAC's code history; 2 of the smoke bench) | not met, pending | logic bench (doc/logic_bench.md) |
| ramp_settle, ramp_overshoot, relock, agreement | RAMP, STANDBY and RELOCK are not built | pending | signoff/pending |
| flow_violations, flow_setup, flow_hold | the logic's OpenROAD flow script is not built | pending | signoff/pending |

The three planted faults (tests/faults/) are caught in the same run: the logic's reset, vr_bias's
mirror and vr_ring's unfiltered I0 gate. The transient runs carry no device noise, so the lock
rows hold for the noiseless loop; the noise is in the model (doc/datasheet.md, section "Noise
and the loop model"). Ring tuning curves: doc/plots/ring_tuning.png; lock transient:
doc/plots/lock_tt.png; model against transistors: doc/plots/agree_tt.png; phase noise by
source: doc/plots/phase_noise.png, each drawn from the run folders of that CI run.

The DAC's error per code change (review R11) is up to −1.33 / 2.18 / 1.28 fine LSB-cycles at
tt / slow / fast against a budget of 0.1, and a change settles in up to 26 / 33 / 28 ns against
2 ns. Its full scale in the ring's weakest band is 89.5 MHz/µs at slow, under R35's 150 (dac
bench; slow and fast on commit 3412c1e; doc/dac.md). The dac bench takes about 2 hours a corner
and is outside CI.

The C++ loop model runs the settling case 8.9·10⁶ times faster than the transistor loop
(`build/model/vanramp_model tests/cases/model_tt.params speed` on the present set: 0.34 ms a
simulated µs, against ngspice's minute per 20 ns; doc/model.md).

CI's run of commit 8158737 on a clean clone, `HOME= bash .ci/run` on
this 8-core machine with nothing else running, took 3356 s (56 minutes): exit 0, SIGNOFF OPEN,
18 of 27 spec items (2415 s), 3 of 3 faults (524 s). doc/ci_time.md has the budget by bench.

## Two commands

On a fresh machine with the tools below:

```
make loop      # the main job: the transistor loop at the typical corner, printing its figures
make test      # the tests: what CI runs (.ci/run installs what it uses, then calls this)
```

`make test` builds the logic from source (lint, synthesis, Icarus reset test, smoke benches,
the Verilated d_cosim library) and the C++ loop model with its tests, runs the tests of the
project's measurement code (tests/), then runs `signoff run` whole on each configuration in
signoff/, and prints signoff/pending.

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict:
  only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the
  pending list (signoff/pending), which CI prints.
- ngspice 45 with XSPICE and d_cosim, Verilator 5, Icarus Verilog, Yosys (read_slang), a C++17
  compiler, the sky130A kit under $PDK_ROOT, Python 3 with NumPy (matplotlib for the plots).

## Layout of the repository

analog/ (one subcircuit a file), bench/ (one ngspice deck a block, the loop and model benches,
the development deck in bench/dev/), rtl/ (one module a file), model/ (the C++ loop model, one
file a block), tb/ (logic benches and the d_cosim wrapper), signoff/ (configuration, locked limits, pending list), doc/ (block
interfaces, design notes, datasheet, failures, review table, plots), tests/ (cases, fixtures,
faults).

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

The table below is written by bench/results.py from one CI run's spec/values.csv and names that
run. "schematic" means the blocks' SPICE with estimated wire loads (no block of vanramp.toml
is drawn yet), and the model rows come from the C++ loop model on block parameters that the
model bench measured at the corner. The locked limits are in signoff/vanramp.limits.toml, the
project's own rows in signoff/vanramp.toml, and every row not met stands in signoff/pending
with its best figure and reason. The transient runs carry no device noise, so the lock rows
hold for the noiseless loop; the noise is in the model, and its jitter is an estimate. The
bandwidth is measured at 17 operating points a corner, and its lowest and highest figures at
each corner, and the points with no figure, are in doc/datasheet.md (Noise and the loop model).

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
are the lowest figures of the operating points at each corner, and doc/datasheet.md (Noise and
the loop model) gives each corner's range, the points with no figure and why.

The drawn ring has a configuration of its own, signoff/ring.toml (doc/layout.md). Its
drawing is DRC clean and LVS matched, 63,782 µm², and its extracted top band reaches 579.8 /
537.8 / 659.6 / 457.9 / 406.7 MHz at tt / slow / fast / sf_cold / ss, 1.71 V, −40 °C against
drawn_top's 800 MHz (`signoff sim signoff/ring.toml ring --corner C` on commit 49ec115's
drawing), so every figure of the table above still comes from the schematic ring and drawn_top
stands in signoff/pending.

The planted faults (tests/faults/) are caught in the same run: the logic's reset, the count
window's widened tolerance, vr_bias's mirror, vr_ring's unfiltered I0 gate and, in the ring's
configuration, a band capacitor's plate on the wrong switch node. The noise estimate is described in doc/datasheet.md,
section "Noise and the loop model". Ring tuning curves: doc/plots/ring_tuning.png; lock transient:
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

CI's run of commit c147716 on a clean clone, `HOME= bash .ci/run` on this 8-core machine
with nothing else running, took 2680 s (45 minutes): exit 0, SIGNOFF OPEN on both
configurations, 23 of 35 spec items of vanramp.toml, 4 of 4 faults of vanramp.toml and the
layout fault of ring.toml caught. doc/ci_time.md has the budget by bench.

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
  compiler, the sky130A kit under $PDK_ROOT, Python 3 with NumPy (matplotlib for the plots),
  and $PYTHON_EXE, a Python with KLayout's module (klayout) for the layout plot and its test;
  .ci/run installs klayout there with pip when it is missing.

## Layout of the repository

analog/ (one subcircuit a file), bench/ (one ngspice deck a block, the loop and model benches,
the development deck in bench/dev/), rtl/ (one module a file), model/ (the C++ loop model, one
file a block), tb/ (logic benches and the d_cosim wrapper), signoff/ (configuration, locked limits, pending list), doc/ (block
interfaces, design notes, datasheet, failures, review table, plots), tests/ (cases, fixtures,
faults).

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
hold for the noiseless loop; the noise is in the model, and its jitter is an estimate.

<!-- results table: written by bench/results.py, do not edit by hand -->
<!-- end of results table -->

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

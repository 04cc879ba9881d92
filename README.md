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

Every figure names the run that made it; "schematic" means the blocks' SPICE with estimated
wire loads (nothing is drawn yet). The locked limits are signoff/vanramp.limits.toml; rows not
met stand in signoff/pending.

| row (locked limit) | figure | status | run |
|---|---|---|---|
| range_low: ring.fmin_mhz ≤ 400 | 242.5 to 315.7 MHz over five corners (worst 315.7, fast) | met, schematic | CI `signoff run signoff/vanramp.toml` (ring bench, five corners) |
| range_high: ring.fmax_mhz ≥ 800 | 1283.6 to 1676.8 MHz (worst 1283.6, sf_cold) | met, schematic | same |
| band_overlap: ring.overlap_pct ≥ 5 | 7.94 to 37.1 % (worst 7.94, slow) | met, schematic | same |
| duty: duty.duty_pct 46..54, mismatch | 47.65 to 50.92 % over 10 samples at five corners | met, schematic | same (duty bench) |
| logic_reset: logic.reset_unknowns = 0 | 0 | met | same (logic bench, Icarus) |
| lock_tt: loop.phase_err_ps ≤ 50 at tt | 59.8 ps (run A from 300 ps; after ACQ the phase drifts until a run of 16 restarts ACQ: doc/failures.md, loop entry 14, attempt 2) | not met, pending | `signoff sim signoff/vanramp.toml loop --corner tt` |
| lock_all: the same at tt, slow, fast | 59.8 / 83.1 / 66.6 ps (run A) | not met, pending | `signoff sim signoff/vanramp.toml loop --corner C` for each corner |
| lock_freq: loop.fout_mhz 799.2..800.8 | 799.99 / 799.93 / 800.13 MHz (run A at tt / slow / fast; fast from CI's `signoff run` of commit 52017e3) | met, schematic | same |
| ref_spur: loop.spur_dbc ≤ −35 | −58.5 / −58.7 / −69.2 dBc at tt / slow / fast (run B, ten transistor cycles from lock, Blackman-Harris window; fast from CI's `signoff run` of commit 52017e3) | met, schematic | same |
| power: loop.power_mw ≤ 20 at tt | 2.79 mW at tt (run B, the whole of vr_core on transistors) | met, schematic | same |
| jitter, bandwidth, ramp_settle, ramp_overshoot, relock, agreement | the C++ loop model is not built | pending | signoff/pending |
| logic_bench | the self-checking bench around the model is not built (the smoke bench around a small phase model: 31 passed, 0 failed) | pending | `make logic` |
| flow_violations, flow_setup, flow_hold | the logic's OpenROAD flow script is not built | pending | signoff/pending |

Ring: fast/slow speed ratio 1.20 (band 3 at V_diff = 0: 590/490 MHz), band steps 8 to 33 %
(`signoff sim signoff/vanramp.toml ring --corner C`, doc/datasheet.md). Tuning curves:
doc/plots/ring_tuning.png; lock transient: doc/plots/lock_tt.png.

Run B, the whole of vr_core on transistors for ten reference cycles from lock, counts 16 ring
cycles in every division cycle and corrects with the right sign (sign_ok = 1) at tt, slow and
fast (`signoff sim signoff/vanramp.toml loop --corner tt` and `--corner slow`; fast from CI's
`signoff run` of commit 52017e3, which took 65 minutes on this 8-core machine and ended
SIGNOFF OPEN).

The DAC's error per code change, the cause of the first loop's limit cycle (review R11), is
now 0.4 to 2.5 fine LSB-cycles against a budget of 0.1 (dac bench run 6 at tt, slow, fast;
doc/dac.md). The part that followed V_diff is fifty times smaller; what is left follows
the order in which a cell's switches move and is the cause of lock_tt's miss.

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

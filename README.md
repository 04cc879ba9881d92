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
wire loads (nothing is drawn yet), and "model" the C++ loop model on block parameters measured
at the corner. The locked limits are signoff/vanramp.limits.toml; the project's own rows
(bias_current, agree_settle) are in signoff/vanramp.toml; rows not met stand in
signoff/pending.

| row (limit) | figure | status | run |
|---|---|---|---|
| range_low: ring.fmin_mhz ≤ 400 | 232 to 325 MHz over five corners | met, schematic | `signoff sim signoff/vanramp.toml ring --corner C`, C = tt, slow, fast, sf_cold, fs_cold (doc/ring.md) |
| range_high: ring.fmax_mhz ≥ 800 | 1294 to 1709 MHz | met, schematic | same |
| band_overlap: ring.overlap_pct ≥ 5 | 9.8 to 37.5 % (worst at slow) | met, schematic | same |
| duty: duty.duty_pct 46..54 | 48.85 to 50.88 %, two mismatch samples a corner, each within 0.12 % of 800 MHz | met, schematic | `signoff sim signoff/vanramp.toml duty --samples 2 --corner C` at five corners (doc/corners.md) |
| lock_tt, lock_all: loop.phase_err_ps ≤ 50 | 12.71 / 19.62 / 19.15 ps at tt / slow / fast (run A, 70 cycles from 300 ps, less the detector's offset) | met, schematic, noiseless | the loop bench in CI's `signoff run` of commit c7317bb, read from its run folders (12.26 ps at tt in `signoff sim signoff/vanramp.toml loop --corner tt`, doc/loop_bench.md) |
| lock_freq: loop.fout_mhz 799.2..800.8 | 800.002 / 799.982 / 799.973 MHz | met, schematic | same |
| ref_spur: loop.spur_dbc ≤ −35 | −71.4 / −74.6 / −68.1 dBc (run B, ten cycles in LOCK at ×1) | met, schematic | same |
| power: loop.power_mw ≤ 20 at tt | 2.88 mW (run B, the whole of vr_core; 2.57 at slow, 3.04 at fast) | met, schematic | same |
| bias_current (own): bias.i_ring_ua 7.5..12.5 | 8.57 to 11.65 µA over five corners | met, schematic | `signoff sim signoff/vanramp.toml bias --corner C` |
| logic_reset: logic.reset_unknowns = 0 | 0 | met | `signoff sim signoff/vanramp.toml logic --corner tt` |
| jitter: model.jitter_ps ≤ 15 at tt | 13.45 ps (ring 13.34, reference 3.27, detector 3.27 ps; an estimate), BWCAL's trim 24 | met, schematic | the model bench in CI's `signoff run` of commit 88d6f02, and `signoff sim signoff/vanramp.toml model --corner tt` (doc/model.md) |
| bandwidth: model.bw_mhz 1.5..3 | 2.00 / 1.84 / 4.06 / 2.69 / 1.70 MHz at tt / slow / fast / fs_cold / sf_cold (BWCAL's trims 24, 23, 28, 27, 25) | met at four corners; pending at fast | the model bench in CI's `signoff run` of commit 88d6f02, read from its run folders (doc/failures.md, vanramp_logic 16) |
| logic_bench: logic.failures = 0 | 5 of 455 checks (locked_1e5 at the manual trim 16 and the long hand-over case; the calibrated lock holds 10⁵ cycles) | not met, pending | `bash tb/logic_bench.sh` (doc/logic_bench.md) |
| agree_settle (own): agree.settle_err_pct ≤ 20 | 31.4 % at tt (12.19 against 17.76 ps, equal lock times), 49.0 % at slow, 34.5 % at fast; the runs fall alike over the first cycles and part on single decisions near the detector's flip | not met, pending | `signoff sim signoff/vanramp.toml agree --corner C` (doc/model_bench.md, doc/failures.md loop entries 22 to 29) |
| ramp_settle, ramp_overshoot, relock, agreement | RAMP, STANDBY and RELOCK are not built | pending | signoff/pending |
| flow_violations, flow_setup, flow_hold | the logic's OpenROAD flow script is not built | pending | signoff/pending |

In the same runs, run B, the whole of vr_core on transistors for ten reference cycles started
in LOCK, counts 16 ring cycles in every division cycle (count_errors 0), corrects with the
right sign (sign_ok 1) and holds the lock flag at ×1 (b_held_lock 1) at tt, slow and fast. The transient runs carry no device noise, so the
lock rows hold for the noiseless loop; the noise is in the model (doc/datasheet.md, section
"Noise and the loop model"). Ring tuning curves: doc/plots/ring_tuning.png; lock transient:
doc/plots/lock_tt.png; model against transistors: doc/plots/agree_tt.png.

The DAC's error per code change (review R11) is up to 1.03 fine LSB-cycles against a budget of
0.1 (dac bench run 7 at tt; doc/dac.md), and each change first moves V_diff the other way by
about 2.4 fine LSB-cycles a code, which the model now carries (doc/failures.md, loop entry 18).

The C++ loop model runs the settling case 3.2·10⁶ times faster than the transistor loop
(`build/model/vanramp_model tests/cases/model_tt.params speed`: 0.93 ms a simulated µs, against
a minute per 20 ns in ngspice).

CI on a clean clone of commit 88d6f02 (`HOME= bash .ci/run`) ran its spec stage in 5940 s (99
minutes), on this 8-core machine shared for its first 40 minutes with two other transistor runs:
exit 0 after 6894 s (115 minutes), SIGNOFF OPEN, 12 of 22 spec items passed with every failing
row on the open list, and the three planted faults caught (558 s). The aim of 60
minutes is not met: the loop bench takes 24 to 31 minutes a corner, the model bench grew to 20
to 30 minutes under that load, and the agree bench starts only after the 50 duty samples. The
same run's agree bench gave settle_err_pct 31.4 % at tt, 49.0 % at slow and 34.5 % at fast.
The run of commit c7317bb took 79 minutes in all.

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

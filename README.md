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
| lock_tt: loop.phase_err_ps ≤ 50 at tt | 12.8 ps (run A from 300 ps at vr_core's ref pin, 70 cycles; ×4 from cycle 32) | met, schematic, noiseless | `signoff sim signoff/vanramp.toml loop --corner tt` |
| lock_all: the same at tt, slow, fast | 12.8 / 15.8 / 16.3 ps (run A) | met, schematic, noiseless | verification runs of this code, `signoff sim signoff/vanramp.toml loop --corner C` at tt, slow, fast |
| lock_freq: loop.fout_mhz 799.2..800.8 | 799.98 / 800.02 / 799.99 MHz (run A; fast from CI's `signoff run` of commit 312850e) | met, schematic | same |
| ref_spur: loop.spur_dbc ≤ −35 | −42.6 / −43.0 / −40.6 dBc (run B, ten transistor cycles from the preset at ×16, Blackman-Harris window; fast from CI's `signoff run` of commit 312850e) | met, schematic | same |
| power: loop.power_mw ≤ 20 at tt | 2.79 mW (run B, the whole of vr_core on transistors) | met, schematic | same |
| jitter: model.jitter_ps ≤ 15 at tt | 789 ps (an estimate; the ring's bias chain gives 49 ps above the bandwidth by itself, and under that noise the loop does not settle in LOCK) | not met, pending | `signoff sim signoff/vanramp.toml model --corner tt` |
| bandwidth: model.bw_mhz 1.5..3 | 0.236 MHz at tt (model, the loop changing gear under the ring's noise) | not met, pending | same |
| ramp_settle, ramp_overshoot, relock, agreement | RAMP, STANDBY and RELOCK and the agree bench are not built | pending | signoff/pending |
| logic_bench: logic.failures = 0 | 71 failed checks of 427 (the calibrated start does not lock in the model; doc/logic_bench.md) | not met, pending | `signoff sim signoff/vanramp.toml logic --corner tt` |
| flow_violations, flow_setup, flow_hold | the logic's OpenROAD flow script is not built | pending | signoff/pending |

Ring: fast/slow speed ratio 1.20 (band 3 at V_diff = 0: 590/490 MHz), band steps 8 to 33 %
(`signoff sim signoff/vanramp.toml ring --corner C`, doc/datasheet.md). Tuning curves:
doc/plots/ring_tuning.png; lock transient: doc/plots/lock_tt.png.

Run B, the whole of vr_core on transistors for ten reference cycles from the preset, counts
16 ring cycles in every division cycle (count_errors 0) and corrects with the right sign
(sign_ok 1) at tt and slow (verification runs of this code, `signoff sim signoff/vanramp.toml loop --corner C`). At fast the verification run's run A gave 16.3 ps, but the
bench was stopped at its 90-minute limit in run B on a machine loaded with other simulations;
the limit is now 180 minutes. CI's `signoff run` of commit 312850e then gave at fast 16.3 ps,
799.99 MHz, count_errors 0, sign_ok 1 and −40.6 dBc, and the same tt and slow figures. With the earlier control (CI's `signoff run` of commit 9bf3fd5) run A gave
40.8 / 47.3 / 6.6 ps at tt / slow / fast and run B count_errors 0 and sign_ok 1 at all three.

The transient runs carry no device noise, so the lock rows hold for the noiseless loop; the
loop model with the measured noise does not settle (doc/datasheet.md, section "Noise and the
loop model"). Run B starts the logic's preset build, which is in ACQ at ×16, so its spur is
that of ×16; a start in LOCK, and the loop bench's subtraction of the detector's offset
(−0.3 ps at tt, +1.7 ps at slow by the model bench), are listed in signoff/pending.

The DAC's error per code change (review R11) is up to 1.03 fine LSB-cycles against a budget of
0.1 (dac bench run 7 at tt, `signoff sim signoff/vanramp.toml dac --corner tt`; doc/dac.md).
Both switches of a cell now move together, so the error takes either sign and no longer turns
the integral path round.

The C++ loop model runs the settling case 3.2·10⁶ times faster than the transistor loop
(`build/model/vanramp_model tests/cases/model_tt.params speed`: 0.93 ms a simulated µs, against
a minute per 20 ns in ngspice).

CI on a clean clone of commit 9bf3fd5 took about 89 minutes on this 8-core machine while
other simulations ran (65 minutes for commit 52017e3 on a quieter machine); the loop bench at
fast is the long pole.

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

# rtl: vanramp_logic, its d_cosim wrapper and its benches

Built so far: the loop filter (vr_lf: integral, slope estimator with polarity and
feed-forward, first-order noise-shaped truncation with a saturating residue, mirror), the
MASH 1-1-1 (vr_mash), the pending registers (vr_regs), the Johnson-count synchroniser
(vr_jsync), and the smallest control (vr_ctl: RESET -> manual ACQ -> LOCK, with the
calibrated sequencer's states as seams that raise cal_fail). The d_cosim wrapper is
tb/vr_cosim.sv. The benches are tb/reset_test.sv, tb/smoke_tb.sv and tb/cosim_smoke.sp.
The commands are in tb/Makefile.frag.

## Wrapper (tb/vr_cosim.sv)
- Input, with the first node as the MSB: `[ref rst_n e j7 j6 j5 j4 j3 j2 j1 j0 wr a1 a0 w7 .. w0]`
  (22 bits).
- Output: `[band2 band1 band0 trim4..trim0 pen bst1 bst0 d5..d0 fine ien irst m4..m0 run lock]`
  (27 bits).
- Parameters: PRESET, P_BAND, P_TRIM, P_N, given at build time (`-G`), so one build per
  preset. With PRESET = 1 the logic starts in ACQ at boost 16, with manual mode on, the given
  band, trim and N, the fine range, the analog on and every integrator term at 0.
- The library is `build/rtl/cosim_NAME/vr_cosim.so`. The smoke build is
  `build/rtl/cosim_smoke/vr_cosim.so`, made with `-GPRESET=1 -GP_BAND=5 -GP_TRIM=16 -GP_N=16`.
- `ngspice vlnggen` names its library after the first `*.v` argument. The sources are `*.sv`,
  so it writes a hidden file `.so`, which the rule renames. An earlier Makefile rule
  `$(BUILD)/logic/vr_cosim.so` looks for `*.so` and will not find it. That rule also passes no
  PRESET parameters.
- The shim frees its VerilatedContext at the end of setup. The model still runs afterwards:
  - The generated code reads the context only under VL_DEBUG, or on an over-width input error.
  - `valgrind ngspice -b tb/cosim_smoke.sp` reports 0 invalid reads and no error inside
    vr_cosim.so. It reports 4 contexts of uninitialised values, all inside ngspice's own
    digital.cm.

## Figures (all run here)
| command | result |
|---|---|
| `make rtl-lint` | Verilator -Wall: no warnings (logic, and the wrapper with PRESET=1) |
| `make rtl-synth` (`yosys ... read_slang rtl/*.sv; synth -top vanramp_logic; select -assert-none` latches; `check -assert`) | passes; 1076 cells, 110 flops, no latch. The MASH and vr_jsync are constant or unread so far and are removed. |
| `make rtl-reset` (Icarus) | reset_unknowns = 0: async reset with no clock 0, after 8 cycles 0. With d's reset deleted in a scratch copy the count is 6, so the test can fail. |
| `make rtl-smoke` (Icarus, seed 12345) | 31 passed, 0 failed |
| `make rtl-smoke-vl` (Verilator --binary) | 31 passed, 0 failed |
| `make cosim-smoke` (ngspice 45, d_cosim) | 6 passed, 0 failed. run, ien, pen and fine are on and irst is off from cycle 0. band 5, trim 16, m 16. boost is 16 for cycles 0..4, 4 from cycle 5 and 1 from cycle 9 (the cycles after e's first two reversals). d moves 43 times over -5..+4. lock comes at cycle 73. A run of equal e gives ACQ at boost 16 at cycle 105 (run of 16). |

Lock in the smoke bench (lock output high; cycles from ACQ entry at 20 ns):

| case | Icarus | Verilator |
|---|---|---|
| +300 ps | 91 cycles (1.82 us) | 91 |
| -300 ps | 153 cycles (3.06 us) | 111 |
| +0.05 % | 91 cycles (1.82 us) | 90 |
| -0.05 % | 92 cycles (1.84 us) | 92 |

- In every case:
  - the lock held to the end (3000 cycles);
  - the largest |phase| over the last 200 cycles is 6.0 to 8.3 ps;
  - s learned the 0.1 fine-LSB DAC offset to within 0.007 LSB (-0.094 to -0.106).
- The largest phase excursion during acquisition is 246 ps.
- The two simulators draw different noise, so the lock times differ.
- Seeds 1..20 (Icarus, scratch loop `-P smoke_tb.SEED=n`): all pass; lock takes 87 to
  238 cycles (1.7 to 4.8 us).
- Offset 0.5 fine LSB (`-P smoke_tb.OFS_LSB=0.5`), twice Ki at boost 1:
  - Every seed locks, in 251 to 338 cycles.
  - The first acquisition moves between gears 20 to 32 times while s learns, which fails the
    bench's gear-count check (at most 8).
  - The DAC's specified drift, 1 mV in 100 us, is about 0.003 fine LSB.
- Model numbers used:
  - I_lsb/8 = 6.25 nA into 2 pF;
  - 500 MHz/V at 800 MHz;
  - proportional step 0.5e-4·10^(trim/31), which is 1.64e-4 at trim 16;
  - RC pole 10 MHz;
  - detector noise 2 ps rms.

Rough timing check (scratch only, not the flow):
- Method: Yosys with abc on sky130_fd_sc_hd__ss_100C_1v60, then OpenSTA. The netlist is not
  sized, the clock is ideal, the period is 20 ns and e has an input delay of 11 ns.
- e to flops: +5.33 ns slack.
- Flop to flop: +5.82 ns slack.

## Design failures (cause, fix)
1. **The port `ref` does not parse.**
   - Cause: `ref` is a reserved word in SystemVerilog, so Verilator and Icarus give a syntax
     error.
   - Fix: the port is named `refclk`. This is the only port that departs from doc/blocks.md.
2. **Lock was never reached in 4 of 20 seeds**, with a DAC offset of 0.1 fine LSB.
   - Cause: the slope estimator learned only in LOCK, so in ACQ the integral term had to hold
     the offset. That takes a mean ed of -0.4, which gives |sum| ≈ 26 over the 64-cycle window
     against a limit of 16.
   - Fix: s also learns in ACQ at boost 1. After the fix all 20 seeds lock.
3. **e's half-cycle path was far too long.**
   - Cause: e changes at ref falling, so it has 10 ns. In the first structure e went through
     the control's next state and then through the filter's adders and saturations. The rough
     timing check gave -14.7 ns on e.
   - Fix, in four parts:
     - vr_ctl and vr_lf compute their next state for e = 0 and e = 1, and e drives only the
       final multiplexer.
     - vr_lf takes the control's registered values. vr_lf also registers the fine pin with the
       code, so fine and d change together.
     - In u, Ks is folded into the e term, and the residue is taken from the low bits of v.
     - The mirror adds the registered code, that is the charge of the cycle that has just
       ended.
   - Result: e +5.33 ns and flop to flop +5.82 ns.
   - Lock times: the filter's rearrangement alone left every seed's lock time unchanged. The
     one-edge lag of the controls moved them: -300 ps went from 93 to 153 cycles at seed
     12345, and over 20 seeds the range went from 84..212 to 87..238 cycles. All still lock.
   - Cost:
     - A change of mode (range, gear, slope learning) reaches d one edge after bst, pen and
       band. At a reversal, the first code still uses the old gear.
     - m follows a new target one edge after the state changes.
4. **Acquisition from a frequency error was slow.**
   - Cause: in ACQ at boost 4 or 1, only the integral term works against a run. From -0.05 %
     this took 259 cycles, with a largest excursion of 347 ps.
   - Fix: a run of 16 equal e at boost 4 or 1 re-enters ACQ at boost 16. This is R1's rule, as
     in LOCK. The same case now takes 91 cycles and 163 ps (both measured before fix 3).
5. **A bench race.** In the stand-alone loop-filter bench, inputs changed in the same time
   step as the clock edge, and Icarus gave a false FAIL. Fix: inputs now settle 1 ns before
   each edge.
6. **Stray files in the project root.** In ngspice's control language, `let x = a > 0.9`
   redirects output to a file named `0.9`. Fix: the deck uses `gt`, `lt`, `ge` and `ne`, and I
   deleted the files.

## Left undone, or not run
- Not built yet, as documented seams:
  - BIAS, SEARCH, TRIM, FLL, BWCAL, RAMP, STANDBY, RELOCK and FAIL go to NOTBUILT, which
    raises cal_fail.
  - lol and ramping are 0.
  - The band-cover check on a target is not built.
  - The rate clamp is not built.
  - The RAMP drive of p and mff, and the MASH residue correction (R4), are not built.
- vr_jsync assumes the Johnson counter fills from j0 (`q <= {q[6:0], ~q[7]}`). vr_div must
  confirm this.
- Lock is judged only by e (balance and runs). The count-window condition of the
  architecture's lock rule comes with the count.
- The PRESET = 0 build was not run in ngspice. Reset through rst_n is covered in Icarus and
  Verilator.
- Per-corner loop builds (P_BAND and P_TRIM for each corner) are not made: those numbers
  come from the ring and prop benches.
- The OpenROAD flow and the logic bench against the C++ model were not run; they are not built
  yet.
- The d_cosim output delay in the smoke deck is 100 ps, my estimate of a flop's
  clock-to-output.

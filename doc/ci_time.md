# CI's time

CI (`bash .ci/run` on a clean clone) installs its packages, builds the logic and the model from
source, runs the tests, and then `signoff run signoff/vanramp.toml`, which runs each bench only
at the points that some row needs, on 8 threads. The budget is 480 core-minutes, 8 cores for
60 minutes. The minutes below are wall minutes of one run of a bench on one core, from the
runs named in the last column; the loop bench runs two ngspice processes at once.

| bench | runs in CI | minutes a run | core-minutes | source |
|---|---|---|---|---|
| install, build and tests (Verilator, Yosys, Icarus, the C++ model and its tests, the measurement tests) | 1 | 5.4 (partly on several cores) | about 8 | CI's run of commit 3412c1e |
| bias | 5 | under 0.5 | 2 | `signoff sim signoff/vanramp.toml bias --corner C` |
| ring | 7 (five corners, the two crossing rows) | about 5 | 35 | doc/ring.md |
| duty | 50 (10 mismatch samples at five corners) | about 1.3 | 65 | doc/corners.md |
| loop | 3 (tt, slow, fast) | 18 to 20 on two processes | 34 to 40 a run, 111 | the loop bench's stage log (`stage NAME: S s wall`) at tt, slow and fast |
| model | 5, and 5 at 125 °C that exit at once | 8 to 11 | 55 | the model bench's log (`measurement: S s wall`, `model bw`, `model jitter`) |
| logic | 1 | about 6 | 6 | `bash tb/logic_bench.sh` (run_time_s 341) |
| faults | 3: logic_reset (Icarus), bias_current (five bias runs), jitter (one model bench at tt) | 8.7 for the stage | about 12 | the fault stage of CI's run of commit 3412c1e (523 s) |
| sum | | | about 290 | |

Room is left for what is not built yet, as the plan gives it:

| still to come | runs | core-minutes, estimated |
|---|---|---|
| the drawn ring's configuration: DRC, LVS, extraction and its ring bench at five corners | 5 | about 35 |
| the ring, duty, loop and model benches on the extracted ring | the same runs | about 20 more, the extracted netlist being slower |
| ramp rows in the model bench (model cases only, seconds each) | 5 | under 5 |
| relock at 125 °C (the model bench's 125 °C runs measuring what relock needs) | 5 | about 45 |
| the agree bench's 700 to 750 MHz step, at most 60 cycles from a lock state | 3 | about 45 |
| the logic's flow at slow and fast | 1 | about 20 |
| sum | | about 170, so about 460 of 480 |

## A whole run

CI's run of commit 8158737 (run A at 50 ps, run B at reltol 2e-3, the ring bench
over six cycles, the model bench on three processes; doc/loop_bench.md, doc/ring.md,
doc/model_bench.md) on a clean clone, `HOME= bash .ci/run` with nothing else running, took
3356 s (56 minutes): exit 0, SIGNOFF OPEN, 18 of 27 spec items in 2415 s and 3 of 3 faults in
524 s. The figures and minutes in the rest of this file are from the earlier run below.

### The run of commit 3412c1e

CI's run of commit 3412c1e on a clean clone (`HOME= bash .ci/run`, exit 0, SIGNOFF OPEN with
every failing row on the pending list) took 4148 s (69 minutes): 5.4 minutes to install, build
and test, 3301 s (55 minutes) for the spec stage and 523 s for the three faults. It ran on this
8-core machine beside two runs of the dac bench (one ngspice process each), outside CI, for its
whole length. The run folders date each bench's runs:

| bench | started, ended (minutes from CI's start) |
|---|---|
| ring, five corners | 5, 12 to 19 |
| model at tt | 5, 22 |
| loop at tt and slow | 5, 55 and 56 |
| loop at fast | 12, 60 |
| model at slow, fast, sf_cold, fs_cold | 16 to 19, 32 to 43 |
| model at 125 °C (exits at once) | 22 |
| duty, 50 samples | 22 to 50, about 1.5 minutes each |
| bias, five corners | 50 |
| logic | 50, 57 |
| ring at the two crossings | 50, 56 and 58 |

signoff gives each bench one of its 8 threads, while the loop bench runs two ngspice processes,
so with three loop runs, the ring and the model beside them the machine held 10 to 13 busy
processes for the first hour, and each loop run took 50 minutes against 18 to 20 minutes with
three loop runs and a few other runs beside them (`signoff sim signoff/vanramp.toml loop
--corner C`, earlier the same day). The aim of 60 minutes was therefore not shown: a run on a
quiet machine was not made. From the core-minutes above (about 290 over 8 cores, some 36
minutes) and the loop's 20 minutes, a quiet run should take some 50 minutes.

The critical path is the loop bench: three runs of about 20 minutes on two processes each, which
`signoff run` starts early since the locked rows that read it come first in the file. The
model bench's runs and the 50 duty samples fill the other threads beside it.

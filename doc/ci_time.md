# CI's time

CI (`bash .ci/run` on a clean clone) installs its packages, builds the logic and the model from
source, runs the tests, and then `signoff run signoff/vanramp.toml`, which runs each bench only
at the points that some row needs, on 8 threads. The budget is 480 core-minutes, 8 cores for
60 minutes. The minutes below are wall minutes of one run of a bench on one core, from the
runs named in the last column; the loop bench runs two ngspice processes at once.

| bench | runs in CI | minutes a run | core-minutes | source |
|---|---|---|---|---|
| install, build and tests (Verilator, Yosys, Icarus, the C++ model and its tests, the measurement tests, the drawn ring) | 1 | 3.6 (partly on several cores) | about 6 | CI's run of commit 5092e60 |
| bias | 5 | under 0.5 | 2 | `signoff sim signoff/vanramp.toml bias --corner C` |
| ring | 7 (five corners, the two crossing rows) | about 5 | 35 | doc/ring.md |
| duty | 50 (10 mismatch samples at five corners) | about 1.3 | 65 | doc/corners.md |
| loop | 3 (tt, slow, fast) | 15 to 20 on two processes, run A over 110 cycles | 30 to 40 a run, about 105 | the run folders of CI's run of commit 5092e60 |
| model | 5, and 5 at 125 °C that exit at once | 21 to 25 on three processes: the block decks 4 to 8, then the jitter case and the bw case at 17 operating points, 3 to 4 minutes each | about 340 | the run folders of CI's run of commit c147716 (`measurement: S s wall`, `model LABEL: S s wall`) |
| logic | 1 | 6.6 | 7 | the run folders of CI's run of commit 5092e60 |
| faults | 4: logic_reset (Icarus), bias_current (five bias runs), jitter (one model bench at tt), logic_lol_window (one logic bench) | 5.9 for the stage | about 15 | the fault stage of CI's run of commit c147716 (352 s) |
| ring.toml: DRC, LVS, pex, the drawn ring's bench at five corners, the layout fault | 1 | 0.7 | about 3 | CI's run of commit 5092e60 |
| sum | | | about 575 | |

Room is left for what is not built yet, as the plan gives it:

| still to come | runs | core-minutes, estimated |
|---|---|---|
| the ring, duty, loop and model benches on the extracted ring | the same runs | about 20 more, the extracted netlist being slower |
| ramp rows in the model bench (model cases only, seconds each) | 5 | under 5 |
| relock at 125 °C (the model bench's 125 °C runs measuring what relock needs) | 5 | about 45 |
| the agree bench's 700 to 750 MHz step, at most 60 cycles from a lock state | 3 | about 45 |
| the logic's flow at slow and fast | 1 | about 20 |
| sum | | about 140, so about 715, over the 480 |

## A whole run

CI's run of commit c147716 on a clean clone (`HOME= bash .ci/run`, nothing else running on the
8-core machine) took 2680 s (45 minutes) and exited 0. Both configurations ended SIGNOFF OPEN
with every failing row on the pending list. vanramp.toml passed 23 of 35 spec items and caught
4 of 4 faults. The run folders date each part, in minutes from CI's start:

| part | started, ended |
|---|---|
| install, build and tests (Verilator, Yosys, Icarus, the model and its tests, the measurement tests, the drawn ring) and `signoff run signoff/ring.toml` | 0, 3 |
| model at five corners (the 125 °C runs exit at once) | 3 to 8, 27 to 34 |
| loop at tt, slow and fast | 3 to 6, 25 to 32 |
| duty, 50 samples | before 27, 29 |
| logic | 33, 38 |
| the spec stage | 3, 38 (2096 s) |
| faults: logic_reset, bias_current, jitter (one model bench at tt), logic_lol_window (one logic bench) | 38, 44 (352 s) |

The model bench now runs the bandwidth at 17 operating points a corner and is as long as the
loop bench. With both on three processes at five and three corners the machine is loaded
through the spec stage, and the logic bench, which starts late in row order, ends it. The whole
run is over the 30 minutes aimed at and over the budget of 480 core-minutes.

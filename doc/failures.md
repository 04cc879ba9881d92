# Design failures met, with cause and fix

Each entry: what failed, its cause, the fix, and the run that showed it. Block entries come
from the blocks' design notes (doc/dac.md, doc/div.md, doc/rtl.md and doc/ring.md).

## Loop and logic

1. **The loop bench's first phase error was 730 ps, not 300 ps.** Cause: the preset run
   started the ring with a run edge at 1 ns, while in the loop the logic's run is high from
   t = 0, so fdiv's first edge came about 1 ns earlier than the preset run said. Fix: the loop
   bench measures fdiv's first edges in a probe run of the loop deck itself (reference held
   low), which the closed-loop run follows exactly until its first reference edge. Run:
   `make dev-loop` (bench/dev/run_behav.sh).
2. **A false reversal at the first reference edge.** Cause: the logic's first sample of e is
   the detector's power-up state, taken before the detector has sampled once; with a phase
   error of the other sign it counts as a reversal and drops the boost from 16 to 4 at once.
   Fix: the bench puts the 300 ps phase error on the side that the detector's power-up bit
   already reports. Run: `make dev-loop`.
3. **The development deck did not lock: the logic saw e stuck.** Cause: the behavioural
   divider's output had a 0.4 ns edge, so at small phase errors the XSPICE flop sampled it
   between the bridge's thresholds and gave an unknown e, which the Verilator shim ignores (the
   logic kept the old bit). Fix: a sharp behavioural divider edge and a single bridge
   threshold. The transistor loop has real edges and no such bridge in the detector. Run:
   `make dev-loop`: then locked, phase error 7.6 ps over the last 20 cycles.
4. **`ref` does not parse as a SystemVerilog port.** Cause: `ref` is a reserved word. Fix: the
   logic's port is `refclk`.
5. **The whole transistor loop took over 30 minutes a corner.** Cause: about 1,200 devices (vr_div
   alone 560) at under 25 ps a step give about 20 ns of loop time a minute; the first full run
   at tt (`signoff sim signoff/vanramp.toml loop --corner tt`, the single-run form) had not
   finished after 60 minutes and was stopped. Fix: the specification's two-run form (a
   settling run with the oscillator and divider behavioural, fitted at the corner, and ten
   reference cycles on transistors from lock); reltol 1e-3 in the loop decks (1e-4 tripled
   the run time); only the figures' vectors saved; the ring-only band scan loads the ring with
   a copy of vr_div's input stage instead of its 560 devices.
6. **The loop ran 0.5 % fast and the integrator rose at 120 mV/µs on a code of +4.** Cause: at
   ngspice's operating point every d_cosim output is 0, so vr_core started with the DAC in its
   full range, the prop's trim at 0 and the band at 0; when the preset codes arrived at t = 0+,
   the DAC's reference (about 8 pF of cell gates fed by 0.15 µA in the fine range) needed
   microseconds to follow, and the DAC charged in its full range meanwhile. Fix: the start
   state is the initial solution of vr_core with the logic's outputs held at the preset's
   values, put on every node by .ic. Run: `signoff sim signoff/vanramp.toml loop --corner tt`.
7. **ngspice's op ignored .ic**, so the start-state operating point of run A (a behavioural
   oscillator integrating into a capacitor, and the DAC's integrators) had no DC solution and
   fell to source stepping. Fix: the start state is the initial solution of a 1 ps transient,
   which honours .ic.
8. **Two d_cosim libraries in one ngspice process crashed it** (a Verilated divide-by-16 beside
   the Verilated logic, and then an Icarus one beside it: signal 11 at the first time step).
   Fix: the development deck's stand-in divider is four XSPICE toggle flops.

9. **The loop does not settle (lock_tt attempt 1).** Run A of the two-run form
   (`signoff sim signoff/vanramp.toml loop --corner tt,slow,fast`) left ACQ at cycle 11 with
   the ring about 0.2 % off (the phase moving 25 to 50 ps a cycle at boost 1, against a
   proportional step of about 2.3 ps a cycle: trim 16 gives 16 nA, 1.1e-4 of f through the
   ring's 5.7 MHz/µA), and then swung ±550 ps with a period of about 50 reference cycles;
   largest phase error over the last 20 cycles 545 ps (tt), 480 ps (slow), 582 ps (fast).
   The cause first read from the run (integral gain too high against the proportional step)
   was wrong; entry 10 has the real one. Lowering Ki would not have removed it.
10. **Each code change moved charge from one integrator to the other.**
    Rerunning run A with the DAC's code pins and integrators saved showed every change of
    the code's sign moving ip − in by −3.0 to −3.7 mV at V_diff +0.13 V, always toward
    V_diff = 0, against 0.0625 mV for a fine LSB held one cycle. Cause: each cell's switched
    node (its cascode's drain and the two switches' sources, about 0.85 fF a unit) sat at
    v(ip) or v(in) by turns, so each change carried C·V_diff across, a switched-capacitor
    resistor of 1.6 % of V_diff a change (a scratch bench of vr_dac alone at tt, code −1/+1
    every 20 ns: −6.4 mV a change at +0.4 V). Fix: the switches now sit between the unit
    sources and one cascode per side (bus nodes cpb, cnb), and no switched node sees V_diff.
    The dac bench's run 6 changes the code every 20 ns and prints the error per change
    (change_err_*); the figures are in doc/dac.md. With the fix, run A at tt settled
    inside ±50 ps when it started 180 ps off, but a start of 300 ps at vr_core's ref pin
    (entry 13) left 59.8 ps over the last 20 cycles (entry 14).
11. **Per-unit cascodes on each side were too slow.** The first form of that fix gave each
    unit a cascode on each side. At 4.7 nA a unit a switched cascode's source node recovers
    in 20 to 60 ns, and the switch gate's edge kicked it by 0.1 V: the code's effect was
    smeared over several cycles and a code held 200 ns gave half its rate (scratch bench at
    tt). Fix: one cascode per side for all cells. It carries 32 ± d units and never turns off,
    so its node moves a few mV and settles within nanoseconds.
12. **The dac bench's sequence arrived wrong.** ngspice's compose read "1 -1" as one
    difference, and vectors made in a run's plot were gone after the next tran. Fix: the list
    holds code + 4, is made in the const plot, and the deck prints its length (steps_codes);
    the sequence was checked in a scratch deck against the post script's copy, code by code.
13. **The preset phase error was 180 ps, not 300 ps.** The bench set the reference source's
    delay, and the two kit inverters that drive ref added about 120 ps. Fix: the probe run
    lets the reference rise once, late, and measures that delay, and the closed runs start
    300 ps off at vr_core's ref pin.
14. **What is left of the code-change error turns the integral path round (lock_tt
    attempt 2).** Run A at tt (`signoff sim signoff/vanramp.toml loop --corner tt`) leaves
    ACQ and then drifts 2 to 4 ps a cycle with e constant until a run of 16 restarts ACQ at
    boost 16 (a +35 ps kick), every 20 cycles or so: 59.8 ps over the last 20 cycles at tt,
    83.1 ps at slow. Cause: with e held, the code dithers between 0 and ±1 at Ki = 1/4, and
    each change adds +0.4 (0 ↔ +1) to +0.75..+1.46 (0 ↔ −1, V_diff +0.4 V..0) fine
    LSB-cycles whatever its direction (dac bench run 6 at tt), so for negative codes the DAC moves V_diff the wrong way. The
    error follows the order in which a cell's two switches move: flipping that order (the ip
    switch driven one inverter later) turned 0 ↔ +1 from +0.41 to −0.30 at V_diff = 0 (scratch
    bench at tt). Three changes tried in the scratch bench made it worse, not better:
    weak pull-ups so that every change is make-before-break (0 ↔ +1: +1.5), each cell split
    into two halves of opposite order (+1.0), half-size dummy switches on the buses (+1.1).
    Not fixed yet: the next step is a switch driver that moves both gates of a cell at the
    same instant from matched stages.
15. **Both switches of a cell now move together (lock_tt attempt 3, met).** Each cell's
    first-moving switch gate is driven through an always-on transmission gate (W 0.42, L 0.35)
    that matches the other gate's inverter delay, so the two switches change at the same
    instant. dac bench run 7 at tt (`signoff sim signoff/vanramp.toml dac --corner tt`): the
    error per change at V_diff 0 is +0.26 (0 ↔ +1), +0.12 (0 ↔ −1), −0.02 (−1 ↔ +1) and −0.15
    (+4 ↔ −4) fine LSB-cycles, now of either sign; at ±0.4 V a part that follows V_diff is back
    (−0.60 to +0.84) and the largest is 1.03 (random sequence at −0.4 V), so the block budget
    of 0.1 is still missed. The loop no longer drifts after ACQ: CI's `signoff run` of commit
    9bf3fd5 gave run A 40.8 ps at tt, 47.3 ps at slow and 6.6 ps at fast over the last 20
    cycles, so lock_tt and lock_all are met on the noiseless transient loop.
16. **The loop bench ran past its time limit at fast.** With the review's gear rule the loop
    holds ×16 and ×4 for 32 cycles each, so run A grew from 50 to 70 cycles; at fast, on a
    machine loaded with other simulations, the presets took 16 minutes and run A 53, and the
    bench was stopped at its 90-minute limit during run B (`signoff sim signoff/vanramp.toml
    loop --corner fast`). Fix: the bench's limit is 180 minutes. Run A at fast had given 16.3 ps.
17. **The model's final phase error is twice the transistors' (agree bench at tt).** The
    agree bench (`python3 bench/model.py agree`, 70 cycles of run A from band 4, V_diff
    +0.0910 V, 300 ps) gave equal lock times, 0.120 µs, but 18.46 ps against 9.21 ps over
    the last 20 cycles, settle_err_pct 100.5 against the 20 % asked. The model changes from
    ×16 to ×4 at cycle 31 and holds ×4 to the end with a mean of −6.4 ps and e = 1 in 13 of
    the last 20 cycles; run A changes at cycle 33, holds within ±9 ps and steps down to ×1 at
    cycle 66. The model's own preset (+0.0909 V) gives 16.7 ps, so the start is not the cause.
    Cause not found yet; the model's bias at ×4 is where to look. Not fixed here; entry 18
    has the cause found since.
18. **Each DAC code change first moves V_diff the other way (agree bench at tt).** Run A's
    vcp − vcn at ×16, where the code is ±1 and follows e, rises for some 8 ns after every
    +1 → −1 change and falls after every −1 → +1 change, with a peak slope of 2.5 fine LSB
    against the 1.07 of a held code. The model bench's own dac_changes run at tt shows the same
    in v(ip) − v(in): after 0 → +1 it falls by 0.1 mV before it rises. Fitting a single RC, the
    fine LSB and a step k·(d_new − d_old) that lands through a pole of 12 to 15 ns to vcp − vcn
    gives k = −2.40 (from +0.3 V) and −2.43 (from 0) fine LSB-cycles in the dac_changes run, and
    −2.54 in run A's cycles 5 to 33 (residual 5.3 µV rms against swings of 200 µV); without k the
    same fits leave 51 to 92 µV. The bench's change error averages changes of both directions,
    where k cancels, so c0 and c1 never held it and the model's integral acted some 2.4 reference
    cycles earlier than the transistors'. Fix (model): dac.cpp adds k·(d_new − d_old) fine
    LSB-cycles at each change, from the optional parameter dac_code_step_lsb. With −2.42 given through
    --set on run A's parameter file, the model of the present logic gives 7.28 ps against run A's
    9.21 ps over the last 20 cycles (19.55 ps without it; the model built from run A's logic gave
    18.46 ps), the lock time stays 0.12 µs and the rms difference from run A over cycles 32 to 70
    falls from 8.4 to 5.5 ps. Left: the model bench must measure k (not yet done, so the agree
    bench was not rerun); the model still sits near V_diff +0.0914 V at ×4, where run A reaches
    +0.0907 V, and does not step down to ×1. The same fits give an RC pole of 12 to 14 ns against
    the bench's 17.8 ns lag of vcp − vcn behind v(ip) − v(in); for two integrator capacitors of
    2 pF behind 1 pF ones that lag is R·C_out while the pole from the integrated current is
    R·C_int·C_out/(C_int + C_out), two thirds of it. Setting rc_tau_s to 11.9 ns as well
    gave 17.1 ps, so that change is not made until the bench measures the pole from the code.
19. **The loop bench took 78 minutes at tt.** Cause: run A's behavioural oscillator drove
    vr_buf, the tile's clkbuf_16 and vr_div's input stage at 800 MHz, and their edges set
    the time step for all 70 cycles (43 minutes), and run B and its probe came after run A.
    Fix: run A leaves out the buffer and the ring's loads and takes fout from the
    oscillator's phase, at 20 ps steps; the probe stops 2 ns after its reference edge; the
    detector's bench and the two runs share two ngspice processes (doc/loop_bench.md). KLU
    took 40 % off run B but moved its spur by 1.6 dB, and was left out. Run: `signoff sim
    signoff/vanramp.toml loop --corner tt`, 36.7 minutes on a shared machine.
20. **Run B showed the loop at x16, not in lock.** Cause: the logic's only preset was ACQ at
    x16, so run B's sign and spur were those of acquisition (−42.6 dBc). Fix: tb/vr_cosim.sv
    has a locked preset (P_LOCKED: LOCK, gear x1, lock flag and slope estimator on), run B
    starts from it with the held outputs at x1, and prints b_held_lock. Run: the same,
    sign_ok = 1 on a step of 0.101 MHz, spur −71.4 dBc.
21. **Run B's probe at slow saw one fdiv edge.** With the probe's reference edge moved from
    50 to 42 ns, CI's `signoff run` of commit 5f36cc1 stopped the loop bench at slow: in vr_core
    on transistors the divider's first fdiv edge came at 33.3 ns, so the second came after the
    reference edge. Fix: the probe's edge at 62 ns, three fdiv periods.
22. **The agree bench took the detector's offset from another drive (agree_settle attempt 1).**
    In run A the ring's frequency over each half cycle after a reference fall shows e: at tt
    e = 0 at −3.84 and −4.24 ps of fdiv minus ref at the pins and e = 1 at −5.07 ps; at fast
    the flip lies between −5.64 and −3.86 ps, at slow between +0.20 and +1.52 ps. The bench's
    bbpd deck, which drives both pins through a kit inv_1 and inv_2, gave −0.31, +0.23 and
    +1.68 ps (CI's agree run of c7317bb). Run A's e replayed through the Verilated logic from
    vr_cosim's preset changes gear at cycles 33 and 65 with the flip at −4.6 ps, as run A's bst
    pins do, and at 31 with it at −0.3 ps. Fix: the agree bench measures the offset with run
    A's drive (ref through the tile's two clkinv_4, fdiv from run A's tanh divider through
    300 Ω): −5.14 ps at tt, −1.13 ps at slow, −3.82 ps at fast (the bench's bbpd method on CI's
    headers and netlists). Slow stays some 2 ps below run A's flip. The first form of that
    drive read −6.9 ps: ref's drivers put the edges' coincidence some 100 ps off, outside the
    ±8 and ±64 ps brackets, and the ±1 ns bracket answered in steps of 31 ps; the brackets now
    open around that coincidence. Run A's own time step in the deck (20 ps, reltol 1e-3) gave
    −7.4 ps at tt and +0.26 ps at slow, no closer, and was not kept. Entry 28 has the flip at
    slow.
23. **A code change's charge depends on the change before it (agree_settle attempt 2).** Run A's
    codes (the replay of entry 22) fed to the model bench's vr_dac deck from run A's V_diff give
    vcp − vcn within 27 µV of run A over 70 cycles, so the DAC on transistors is the same in
    both; the model's equations on the same codes ended 1.1 mV above it (c0, c1 and k = −2.56
    act on every change alike). The charge of a change, in fine LSB-cycles, differs with the
    one before it: +1 → −1 moves +4.5 after two cycles at +1 and +5.6 after one, −1 → 0 moves
    −3.5 after two cycles at −1, −4.0 after one and −4.5 right after +1 → −1. Tried against the
    replay, each fitted on a separate run of the deck: one k landing through a pole (7.5
    LSB-cycles off by the end), a table of the six changes (2.4 off, 0.33 rms a cycle), the
    same with a gain that fades with the time since the last change (5.8 off), a second-order
    series in the last four codes (up to 8.6 off), a table by the last four codes (3.1 off, an
    entry the training run never met). Kept: a table by the codes at three edges in a row,
    landing through one pole of 8 to 10.5 ns, fitted on the model bench's new dac_codes run; it
    predicts the replay's charge per cycle to 0.10 LSB-cycle rms and 0.5 summed, and its
    vcp − vcn stays within 36 µV of run A. The RC pole stays the ramps' lag: in the dac_changes
    run vcp − vcn is v(ip) − v(in) through one pole of 17.0 to 17.5 ns (0.6 to 1.5 µV rms), so
    entry 18's 11.9 ns stood in for the landing, and is not taken.
24. **istv's gain moves with V_diff.** The model took K_istv,b at V_diff = 0: at slow, band 5,
    5.17e12 Hz/A against 5.82e12 in run A's fit at −0.177 V. With the istv step at every point
    the ring deck gives 5.67e12 at −0.2 V, and at tt and fast it moves by 5 to 7 % a 0.2 V
    step. Fix: the step at every point, written as ring_kistv_hz_per_a_0..7, and K_istv,b along
    V_ring in the model. The prop step at ×16 now reads within 1 to 2.5 % of run A's at the
    three corners. The ring deck takes 180 to 245 s, against 100 to 110 s.
25. **The model started 0.13 MHz fast.** At run A's preset V_diff the model's ring, from the
    ring deck, runs 0.016 % above run A's oscillator, fitted in vr_core, at tt. Fix: the agree
    bench gives the model run A's preset frequency (`--fpreset`), and the model solves its own
    V_diff for it.
26. **The agree bench measured the ring's noise for a noiseless run.** Its noise estimate took
    114 to 131 s of the block measurements. Fix: agree mode leaves it out and writes the
    parameter file without the four noise figures, which the model now needs only when a
    noise source is on; the model bench proper still measures them. The new dac_codes run (76
    to 82 s) and the ring's extra steps (the ring deck 224 to 281 s) take more than that back:
    the agree bench's block measurements took 412 to 479 s against CI's 290 to 318 s with the
    noise estimate, two corners running side by side (entry 27's runs).
27. **The agree figures follow single swings of the limit cycle (agree_settle attempt 3).**
    With entries 22 to 26, `signoff sim signoff/vanramp.toml agree --corner C --out
    build/agreedev/final_C` gave settle_err_pct 59.8 % at tt (model 7.33 ps against run A's
    18.25 ps over the last 20 cycles, lock times 0.14 µs both), 9.5 % at slow (16.43 against
    15.01 ps, 0.52 µs both) and 34.5 % at fast (lock 0.38 against 0.58 µs, 17.80 against
    14.47 ps). Over the first eight cycles the two runs now fall alike (at tt 258.8, 217.9,
    176.8 and 135.2 ps against 257.5, 216.3, 175.0 and 133.2 ps), both change gear within a
    cycle of each other, and the prop step at ×16 reads within 1 to 2.5 % of run A's; then the
    sequences of e part. Started 299 to 301 ps late in steps of 0.25 ps on the tt run's file,
    the model's lock time is 0.14 µs seven times and 0.42 µs twice and its largest error over
    the last 20 cycles 7.3 to 17.2 ps; on files measured by the same methods on CI's headers and
    netlists, 21 starts from 299 to 301 ps met 20 % at none at tt, at 10 at slow and at 2 at fast. At ×16 the loop swings
    ±45 to 55 ps around the ±50 ps band of the lock time, and a decision within a few ps of the
    flip turns the rest of the run; the transistor run is one draw of the same kind. Open loop,
    run A's e and codes through the model's DAC and prop path with run A's oscillator leave the
    model's phase 7 ps behind run A's after 10 cycles at ×16 (its K_istv is 1.1 % under run A's
    fit at tt) and 3 ps more over the next 60.
28. **The detector's flip in a whole reference cycle (agree_settle attempt 4).** The short 3 ns
    cycle of the bbpd deck put the flip under run A's drive at −5.14, −1.13 and −3.82 ps at tt,
    slow and fast; with the whole 50 MHz cycle (ref edges at 0.5, 10.5, 20.5 and 30.5 ns, fdiv
    high 10 ns) the same method gives −4.65, +0.63 and −3.35 ps, inside run A's brackets of
    entry 22 at tt and slow and 0.5 ps above it at fast (scratch runs on CI's headers and
    netlists). Fix: run A's drive keeps the whole cycle (119 to 139 s against 30 to 40 s).
    Runs: `signoff sim signoff/vanramp.toml agree --corner C --out build/agreedev/final2_C`:
    settle_err_pct 31.4 % at tt (model 12.19 ps against run A's 17.76 ps over the last 20
    cycles, lock 0.14 µs both), 49.0 % at slow (8.56 against 16.77 ps, lock 0.48 against
    0.52 µs) and 34.5 % at fast (lock 0.38 against 0.58 µs, 18.29 against 14.95 ps). The row's 20 % is still missed at all three corners. Over start phases
    of 299 to 301 ps in 0.1 ps steps the model met 20 % at none of 21 at tt, 8 at slow and none
    at fast; at tt its largest error over the last 20 cycles stays 11.6 to 12.5 ps against run
    A's 17.8 ps, the one offset that the sweep shows.
29. **istv's gain is not the same for a source and a sink (tried, not kept).** A step of +1 µA
    and one of −1 µA into istv in the ring deck give gains 3 to 15 % apart, the sink's higher
    (tt band 4 at V_diff 0: 5.81e12 and 6.01e12 Hz/A; slow band 5: 5.01e12 and 5.74e12). Their
    mean at the preset's V_diff is within 0.5 % of run A's fit at tt and slow (5.74e12 against
    5.77e12, 5.81e12 against 5.82e12), where the bench's 0 to +2 µA step reads 1.1 and 3.6 %
    low. With the mean put into the final2 files, the model's figures moved from 31.5 to
    32.1 % at tt and from 49.0 to 76.9 % at slow (lock at 0.12 µs against 0.52 µs), none of 21
    start phases within 20 % at either corner (model runs against the final2 runs' run A). The
    bench was not changed; a step each way at every point would add some 80 s to the ring deck.
30. **A .spiceinit in the loop bench's run folder moved every loop figure.** Outside signoff,
    ngspice ran the loop decks' transistor models on two threads, so a trial bench wrote `set
    num_threads=1` to a .spiceinit in its run folder. ngspice then read that file in place of
    the init file that signoff gives each run, which already sets one thread and also the HSPICE
    compatibility mode (ngbehavior=hsa) and the printed digits of the operating point. At tt the
    ring-only deck's first frequency changed, the preset ended at V_diff 0.09266 V against
    0.09099 V, and phase_err_ps came to 9.65 ps against 12.71 ps, fout_mhz to 799.967 against
    800.002 MHz and spur_dbc to −69.0 against −71.4 dBc. Fix: the bench writes no .spiceinit,
    and its decks run on one thread through signoff's file. Run: `signoff sim
    signoff/vanramp.toml loop --corner tt --out build/citime/loop_tt_final_flawed`, against CI's
    run of c7317bb, whose figures the bench without the file repeats exactly.
31. **Run B's count could not fail.** count_errors counted only the division cycles between
    the fdiv edges found, so a divider that stopped after its third edge read 0, and no row read
    count_errors, sign_ok or b_held_lock. Fix: count_errors adds the division cycles missing from
    ten, and the three are rows of the project's own at tt, slow and fast (run_b_count,
    run_b_sign, run_b_lock); tests plant a divider counting 15, one that stops after its third
    edge and a missing vector.
32. **Run B's phase error at slow read 20009 ps.** In CI on a fresh machine a reference edge at
    the run's start or end had no fdiv edge within half a cycle and was paired with one a whole
    cycle away. It was the reference's first edge, at 13 ns, before vr_div's first fdiv edge at
    33 ns. Fix: only edges with an fdiv edge within half a cycle are judged, b_edges_left prints
    how many were left out, run A fails on any such edge, and the reference starts no earlier
    than fdiv's first edge.
33. **The loop figures took the detector's offset from another drive.** The loop bench took
    +0.41 ps from bench/bbpd.sp while under run A's drive the detector flips at −4.65 ps, so
    phase_err_ps read 12.71 against 17.76 ps from the same waveform at tt. Fix: one offset,
    measured under run A's drive in the loop bench's block stages, for the loop figures and the
    model (`signoff sim signoff/vanramp.toml loop --corner tt --out build/sim_loop_tt`).

34. **The model bench stopped in its ring step at sf_cold and fs_cold.** The first point of band
    0 (V_diff −0.4 V) ran for a time set by an assumed lower bound of 180 MHz, and this tree's
    ring runs there at 131 MHz at sf_cold, so the run held 5 edges of the 7 needed. Fix: the
    bound is 100 MHz. Runs: `signoff sim signoff/vanramp.toml model --corner sf_cold` and
    `--corner fs_cold`, which then measured every block.
35. **The settling comparison has no x1 on either side.** Over run A's 110 cycles both the
    model and run A step from x16 to x4 at cycle 31 or 32 and stay at x4 at tt and slow, so
    agree_settle's figure is voided there ("x1 has too few cycles"); at fast it reads 100 %.
    - Cause: the slope term learns at x4 with a 1024-cycle time constant (R44), and x4 holds
      while \|Σed\| over 32 cycles exceeds 4 (Σed at x4 reads 38 to 58 over 80 cycles). The
      model on the tt run's blocks steps to x1 at cycle 941, and on the committed tt set not
      within 1,200 cycles. Run A at that length would take about 45 minutes a corner.
    - First attempt, the model with its pole and delays against run A without a pole (`signoff
      sim signoff/vanramp.toml loop --corner tt` on commit d02cb9b): slew 3.1 %, rms x16 10.4 %,
      rms x4 43.7 %, Σed x4 45.0 %, rms over the last 20 cycles 51.0 %. On the same blocks the
      model without the pole gives 2.9, 8.1, 16.0, 10.0 and 23.6 %, and without the pole and the
      delays 2.9, 29.0, 45.3, 45.0 and 68.6 %. The sign's 0.38 ns delay closes R45's gap at x16
      (rms 25.3 against 35.7 ps without it, 32.8 with it), and the pole, which run A's
      behavioural oscillator did not have, widened the model's limit cycle at x4.
    - Second attempt, run A's oscillator given the same measured pole (commit 1a797a6): slew
      2.9 / 6.8 / 1.3 %, rms x16 9.3 / 21.1 / 12.2 %, rms x4 25.0 / 32.7 / 21.8 %, Σed x4
      52.6 / 25.0 / 100 %, last 20 cycles 29.0 / 8.6 / 2.2 % at tt / slow / fast; the
      step-downs to x4 lie at most one cycle apart. At tt and slow x1 is still reached on
      neither side. At fast both step to x1 at cycle 63 and hold it 48 cycles (rms 2.20 against
      1.87 ps, 17.9 %), and settle_err_pct reads 100 % from the sums of ed, which are small
      counts (4 against 2 at x16, 0 against 6 at x4, 8 against 6 at x1).
    - The parts rest on single decisions: the model's settle case run again on the same blocks
      with the preset frequency rounded to 100 Hz moved rms x1 at fast from 17.9 to 2.4 % and
      rms x4 at slow from 32.7 to 37.9 %.
    - Not fixed: at tt and slow the figure needs the slope learner at every gear (R44), after
      which x1 comes within the run; at fast the sums of ed differ by a few decisions. Pending
      row agree_settle.

36. **The bandwidth's seeds parted at slow.** With the slope learning at every gear, the model
    bench at slow stopped on its own guard: the four seeds' −3 dB points lay 43 % apart (1.51 to
    2.34 MHz) over 2^19 cycles a seed. The slope term adds a slow random walk to each record, so a
    record of that length holds too few of its periods. Fix: 2^20 cycles a seed; on the same
    parameter file the seeds then lie 14 % apart and the figure is 2.04 MHz (the model's bw case
    at slow, run by hand on the model bench's parameter file), and the 40 % guard stands.

37. **The jitter fault stopped the model bench before its jitter.** With vr_ring's I0 gate
    unfiltered, the bw case's coarse pass finds the transfer under −3 dB at its first tone (1007
    gear changes under the new gear rule), and the bench, which ran the bw case first and exited
    on any failure, printed no jitter, so the fault was not caught (CI's run of commit 08728d6).
    Fix: vanramp_model exits with 3 when a case gives no figure, and the model bench then prints
    the other case's figures and leaves that case's rows unmeasured, which fails them; any other
    failure still stops the bench.

## vr_bias

The attempts on the spread of vr_bias's output over the five corners and four crossings. Each
figure is the output current into the bias bench's diode load, from the DC operating point of
vr_bias at the nine conditions in a scratch deck (not committed) unless a run is named.

1. **Strong inversion on a high_po resistor spread 2.7 : 1.** The first cut (MN1 W/L 2, K = 4,
   8.2 kOhm of res_high_po_0p35) gave 7.06 µA at ff_highrc to 19.34 µA at ss_lowrc. A beta
   multiplier in strong inversion gives 1/(µ·R²): the high_po's ±14 % corner spread alone moves
   the current by −25/+35 %, and its TC (+0.5e-3/K) offsets little of the mobility's. Runs:
   bias_ff_highrc and blocks_ss_lowrc (doc/corners.md).
2. **Attempt 1, n+ diffusion in strong inversion: 8.49 to 15.13 µA (1.78 : 1).** The resistor
   became res_generic_nd (±10 %, +1.4e-3/K, the kit's narrowest spread). The 1/R² still
   doubled its spread. A series mix with res_iso_pw (+3.5e-3/K, but ±27 %) flattens the
   temperature and widens the corner spread by as much, so no mix did better.
3. **Attempt 2, moderate inversion: the start-up stayed on.** With MN1 at W/L 8 and more, nb
   sits at 0.55 to 0.65 V. The start-up's sense device (1/1 µm) could not hold st low against
   its 0.4/8 µm pull-up there, so the kick device kept pushing pb into nb, most at 1.89 V and
   −40 °C (st at 1.5 V and a third more current at fast). Fix: a sense device of 10/0.5 µm and a
   pull-up of 0.42/20 µm (about 0.1 µA); st then stays below 10 mV at all nine conditions.
4. **Attempt 3, moderate inversion on n+ diffusion: 7.74 to 12.10 µA (1.56 : 1), met.** MN1
   W/L 16/2, MN2 eight units of it, 9 kOhm of res_generic_nd (w = 4 µm, so that the active
   width's corner shift stays under 1 %). The current now goes as about 1/R^1.15 and rises
   about 23 % from −40 to 125 °C. Grids of W/L 4 to 32 and K 4 to 32 all gave 1.56 to 1.60 : 1,
   with the resistor's spread and the temperature residue in about equal parts. tt falls from
   10.90 to 9.59 µA, because the range must be centred in 7.5 to 12.5 µA. Runs: the bias
   bench at the five corners and four crossings (vanramp corner crossings, section vr_bias).
5. **Bias bench: the compliance sweep read a false point.** With the new core, `dc vx` after
   the transient converged to a state with pb at 0.19 V and 148 µA in the output, and
   compliance_pct read 24 % at slow and fs_cold. A transient started from that state returns
   to the working point within 2 µs, and a DC sweep run alone finds the working point, so the
   state is not a stable one. Fix: the bench ramps the output from 0.5 to 1.2 V
   in its transient (1.7 to 2.3 % at the nine conditions).

## vr_ring and vr_buf

From the block's design notes (doc/ring.md), where each entry names its run.

1. **PMOS mirrors cut off at cold, low supply.** The bias diodes and the stage sources were
   sky130_fd_pr__pfet_01v8 at L >= 0.5 um; that device's |Vt| is near 1 V at such lengths
   (a diode at 20 uA in 4 um needed 1.37 V at tt). At sf_cold (1.71 V, -40 C) the pair's
   drains sat at 0.32 V and the pair went into triode: I_ring lost most of its gm.
   Fix: every PMOS mirror and source is pfet_01v8_lvt (L 0.35 to 1 um).
2. **Pair tails in triode at V_diff = -0.4 V.** With the tails at W/L 4 and the pair at
   W/L 8, the low side's source fell to 0.14 V and I_ring bent over (-28 % / +22 %).
   Fix: tails W/L 16, lvt pair W/L 32 near weak inversion: the low source stays at 0.17 V (0.166 V at
   sf_cold) with the tail saturated; I_ring is now -27 % / +27 % and linear over +-0.4 V.
3. **f followed only half of I_ring.** The stage sources had 0.33 V of overdrive and slipped into
   triode while the node slewed, and the 2/4 um switches limited the current: -17 % / +14 %
   in f for +-23 % in I_ring. Fix: sources at about 0.15-0.2 V overdrive (NMOS W/L 72, L 0.3;
   PMOS lvt W/L 103), switches 4/8 um: df/f = 0.82 dI/I at 800 MHz (tt, final sizing).
4. **Stop latch too weak to hold the ring.** The first stop forced p1 and n1 through two series
   transistors each (an AND in the stack). At sf_cold the PMOS pair (4 um each) held n1 at only
   0.47 V against its 256 uA starved pull-down: the n ring kept oscillating while stopped
   (bumps of 0.75 V on ckp) and the first pulse after restart was 43 % of a period.
   Fix: stop = NOR(q, run) and stopb = NAND(q_b, runb) drive one forcing device each (NMOS 4 um
   on p1, PMOS 10 um on n1, matched by off dummies on the other node): p1 <= 0.1 V, n1 within
   0.15 V of vdd at every corner, no ckp movement while stopped.
5. **The band caps' floating plates remembered the stop.** With a band switch off, the cap's
   lower plate floats. While stopped, the plates under nodes held high leak to 0 V; the first
   fall after the restart drives them below ground, the switch's drain junction clamps, and for
   one transition the node sees the whole cap: the first pulse at clk_out was 43.9 % of a period
   (band 7, tt) at the first start. A transmission gate on the upper plate instead was tried
   and dropped: at mid-rail its resistance (10-20 kOhm) left the caps half-connected (band 4
   moved from 784 to 1089 MHz). Fix: a minimum NMOS (gate = the band bit) ties the floating
   plate to its node while the cap is off; the first pulse is now 48.8 % (tt), 46.7 % (fast).
6. **Band switches too resistive at 125 C.** With 0.42/0.5/1 um switches the lower plate of an
   "on" 20 fF cap swung -0.34 to +0.42 V at slow: the cap was only partly in, band 5 ran at
   978 MHz against band 6's 1043 MHz and the two bands' steps were 35 % and 7 %. Fix: switches
   1.2/1.6/3 um (R_on C <= 30 ps at slow), two fingers so that the drain junction left on the
   plate is halved; cap sizes retuned.
7. **Buffer duty skewed with the process.** The first output stage (P/N 10/4) gave 47.9 % at
   sf_cold. Fix: P/N 14/5: 49.1 to 50.1 % alone (buf bench, tt, fast, sf_cold).
8. **Bench: a failed measure voids a run.** The first duty bench ran 28 ns a step; at sf_cold one
   mismatch sample was slower than 14 cycles in that span and its run was voided. Fix: 45 ns
   a step (14 cycles down to 320 MHz). The buf bench's stop check measured a clk_out exactly at
   0 V, which signoff reads as an empty window: it now measures v(clk_out) + 1 V; its
   window had also ended before it began in band 5 (fixed: restart 5 ns after the stop).

9. **The ring's bias chain sets its phase noise.** The ring noise estimate at tt gave 49.2 ps
   above the loop bandwidth (40.9 ps at slow) against a 9 ps line, 99.5 % of it from the bias:
   I_ring is an unfiltered x10 copy of the pair's 10 uA side, so vr_bias's, the ib diode's and
   the tail's relative noise reached f in full, and the master diode's 1/f moved every NMOS
   source. First attempt, on copies: a differential V-to-I (the tails' gate noise cancels) and
   I0 from a degenerated PMOS source behind a two-section RC: 15.0 ps at tt, then set by the
   master diode's 1/f; the filter made the bias start in 19 us, and longer NMOS sources moved
   istv's gain by 30 %. Second attempt, now in vr_ring's netlist: the same V-to-I and I0, with MN0, MNB and the twelve NMOS sources as
   nfet_01v8_lvt at the old sizes (in the kit's models the lvt diode has a fifth of the 01v8's
   noise voltage at 1 MHz and the same gm, so istv keeps its 900 Ohm and its gain), and the
   filter's resistors shorted by a timer until the bias has settled. Figures: 7.0 ps above the
   bandwidth at tt and 6.0 ps at slow (c 2.0e-15 s, 1/f^3 corner 409 kHz at tt); istv 904 Ohm
   and df/dI within 2 % of before, V_diff gain +7 %, ring power +4 to +7 %; I_ring within 1 %
   1.9 to 3.4 us after the bias starts. The ring and duty rows are met at all five corners. Runs:
   bench/ring_noise.py's estimate at tt and slow (band 4 near 800 MHz), and `signoff sim
   signoff/vanramp.toml ring --corner C` and `duty --corner C` at the five corners on the candidate.
   In the loop (`signoff sim signoff/vanramp.toml loop --corner tt` on this netlist): run A
   9.2 ps over its last 20 cycles (12.8 ps with the old bias), fout 800.001 MHz, run B count
   errors 0 and sign_ok 1, power 2.88 mW.
10. **The duty bench passed without reaching 800 MHz.** At ff, 1.71 V and 125 °C one mismatch
   sample was measured at 691.7 MHz and the duty row was reported met. Cause: the band search
   turned to V_diff only when a band was within 12 % of 800 MHz, and bands 3 and 4 lay at
   691.7 and 910.7 MHz there (a 32 % step). The search alternated between them until its step
   limit and printed the last measurement whatever its frequency. Fix: two adjacent bands on
   either side of 800 MHz end the band search, and V_diff is tuned in the nearer. A band that
   cannot reach 800 MHz within the ±0.45 V clamp hands over to the next. The bench prints the
   step nearest 800 MHz, and exits with an error, printing no figure, when that step is more
   than 0.5 % off. Runs: doc/corners.md, "The mended bench" (799.5 and 798.5 MHz at that
   crossing, and an error at tt and there with the target set to 3 GHz).
11. **The duty bench held CI's agree bench back.** In CI's run of c7317bb the 50 duty samples
   took 21 minutes on the five threads that the loop bench left, and the agree bench, which
   signoff starts after them, waited and ended last, at 70.7 minutes. Cause: every search step
   ran the 45 ns of entry 8, while each step's 14th rise came between 16.5 and 26.4 ns. Fix: a
   step ends 14 cycles after 3 ns at the lowest frequency it expects, and runs again to 45 ns
   when it counts fewer than 14 rises, which it does before any measure, so no measure fails.
   Runs: doc/corners.md, "Transient length" (the same figures on the same samples, 37 to 39 %
   less wall time at tt, slow and sf_cold).

12. **The ring's bottom over 400 MHz once fed by vr_bias.** At ff, 1.71 V and 125 °C the ring
   bench gave 389.4 MHz with its 10 µA source and 492.6 MHz fed from vr_bias (11.95 µA there),
   on band capacitors of 9, 20 and 47 fF. First attempt: capacitors of 12, 28 and 66 fF, with
   weights that even out the three largest steps, brought the bottom to 380.5 MHz, but the
   steps grew to 36 % and the least overlap at slow fell to 4.6 % (bands 6 and 7), under the
   5 % row. Fix: the pair's gain a quarter higher as well (R1 from 21 to 17 kOhm, tails from 20
   to 26 µA), which widens every band without moving its centre: 356.0 MHz there and 15.0 %
   at slow. Runs: `signoff sim signoff/vanramp.toml ring --corner slow` and `ring --corner fast
   --at vdd=1.71 --at temp=125` on each candidate, then `signoff sim signoff/vanramp.toml ring
   -j 2` on the netlist (vr_ring and vr_buf, section The range's two ends).
13. **Ring bench: band 0 outran its window.** The bench sized its first transient for 185 MHz,
   above band 0 at −0.4 V once vr_bias's low current and the larger band capacitors were in
   (131 MHz at sf_cold, 109 MHz at ss, 1.71 V, −40 °C), so fewer than 13 rises fell in it. Fix:
   a run that counts fewer than 13 rises of ckp runs again for a frequency 0.6 times lower.
   Run: `signoff sim signoff/vanramp.toml ring -j 2` (one rerun each at sf_cold, fs_cold and
   ss, 1.71 V, −40 °C).
14. **Jitter over its row after entry 12.** With the capacitors and the pair's gain of entry 12,
   `signoff sim signoff/vanramp.toml model --corner tt` gave jitter_ps 16.87 against the row's
   15 ps (13.45 before): ring 16.60 (white 15.33, 1/f 5.56), reference 5.19 and detector 5.20
   ps, bandwidth 2.72 MHz at trim 27. The reference and detector terms are the loop's own limit
   cycle (jitter_quiet_ps 5.22), not their noise (26 and 41 fs). Cause: the ring's bias chain
   gave 89 % of L(1 MHz) in the noise estimate. Fed by vr_bias at tt, the netlist before entry
   12 put 800 MHz in band 5 at −0.005 V with df/dI into istv of 7.28 MHz/µA and c = 2.80e-15 s.
   After entry 12 it lies in band 6 at −0.148 V, where I_ring is lower, with 8.58 MHz/µA and c =
   4.12e-15 s. Source by source (white FM at 1 MHz, rad²/s²/Hz, before and after): master diode
   MN0 6.05e4 and 7.77e4, tails MT1 and MT2 together 2.88e4 and 5.11e4 (a third more current and
   the higher df/dI), the control resistors 0.55e4 and 1.14e4, R1 0.44e4 and 0.78e4, MNB and MPB
   1.07e4 and 1.30e4, the ring stages 1.03e4 and 1.30e4. The higher df/dI also raised the
   proportional step, and with it the limit cycle. A study on the model alone (the tt run's
   model.params with the noise constant and df/dI scaled through --set) showed that BWCAL lands
   between trims 26 and 30 whatever the noise: half the white constant alone gave 11.0 ps but
   4.26 MHz, over the bandwidth row's 3 MHz. The noise and df/dI into istv must therefore fall
   together, with the band gain over V_diff kept. First attempt: the pair's current tails
   replaced by a resistor from each source to ground, and the whole bias chain (master diode and
   its copy, the PMOS diode, I0 and the pair's gain) at 1.5 times the stages' share. Noise
   estimate at tt: c = 2.28e-15 s, 5.74 MHz/µA, 7.30 ps above the bandwidth. The model bench at
   tt gave 13.56 ps at 2.31 MHz (trim 28), met but with a thin margin. Second attempt: also 0.1
   V of degeneration under the master diode, MNB and every NMOS source, and the chain at 1.8
   times the stages' share: c = 1.38e-15 s, 4.95 MHz/µA, and in the model bench at tt 10.18 ps,
   but 2.94 MHz (2.85 to 3.10 over its four seeds), too near the row's top. With 0.15 V of
   degeneration instead, c was 1.59e-15 s, since the control resistors, the PMOS mirrors and the
   degeneration resistor then dominate. Fix: the chain at twice the stages' share (stage sources
   1.5 and couplers 0.5 of I_ring) and the pair at 173 µS, so that the gain over V_diff stays
   where it was. Model bench at tt: jitter_ps 10.69, ring 10.74, reference and detector 3.39 and
   3.38, bandwidth 2.43 MHz at trim 29. Noise estimate: c = 1.35e-15 s, 1/f³ corner 224 kHz,
   5.61 ps above the bandwidth, 4.54 MHz/µA. Ring rows at the seven points and duty at tt, slow
   and fast are met (vr_ring and vr_buf, sections Tuning and Duty at 800 MHz). The ring's own
   power at tt rose from 1.63 to 2.09 mW. Runs: bench/ring_noise.py's estimate on each candidate
   at tt, then `signoff sim signoff/vanramp.toml model --corner tt` on both attempts and on the
   fix.
15. **Bandwidth under its row at slow with the quieter ring (open).** After entry 14's fix,
   `signoff sim signoff/vanramp.toml model --corner slow` gives bw_mhz 1.27 (four seeds 1.24 to
   1.34) against the row's 1.5 MHz, at trim 24, where the netlist before entry 14 gave 1.84 MHz
   at trim 26. jitter_ps there is 14.36. At fast the same netlist gives 2.61 MHz at trim 31 (the
   trim's top) and 10.58 ps. Cause: df/dI into istv is half of what it was at every corner (3.84
   against 7.51 MHz/µA at slow, from the noise estimate's ISF), and BWCAL lands lower at slow
   (24 against 26) while it lands higher at tt (29 against 27). At slow the loop leaves gear x1
   in every one of BWCAL's eight measurements (the model's bwcal case at trims 24 and 27, `held
   = 8`), so the proportional step is too small there to follow the ring. With the trim forced,
   the model gives 1.71 MHz at trim 27 and 2.58 MHz at trim 29 at slow. Scaling df/dI in the tt
   and slow parameter files shows no single ring that holds both ends: 1.2 times today's df/dI
   gives 3.12 MHz at tt and 1.47 MHz at slow, and the gain over V_diff moves both the same way.
   Entry 14's first attempt gave 1.28 MHz at slow (trim 24, 17.18 ps) and its second 1.39 MHz
   (trim 24), so BWCAL lands at 24 at slow for each of them. Left for the loop: BWCAL's landing
   at slow (its measurements are all held) or the proportional path's range at slow; the ring
   alone cannot narrow the spread between its tt and slow bandwidths. Runs: `signoff sim
   signoff/vanramp.toml model --corner slow` and `--corner fast` on the netlist, the same at
   slow on the netlist before entry 14 and on its two attempts, and `vanramp_model model.params
   bw --trim T` and `bwcal --trim T` on the slow run's parameter file.
16. **The drawn ring's top band misses 800 MHz at every corner (open, R14).** The ring
   configuration's row drawn_top asks 800 MHz of band 7 at V_diff = +0.4 V on the extracted
   ring. The schematic gives 1588.6 MHz at tt in the same bench (ring configuration, bench ring,
   `--schematic`). Attempts, each drawn by layout/vr_ring.tcl and extracted by signoff:
   - A first drawing with every stage's devices in one row and the six node tracks 0.5 µm apart
     across the core put 59 to 69 fF of wiring on each stage node, 13 fF of it coupling to each
     neighbouring node track, and gave 452.9 MHz at tt (commit a7d09a4).
   - Node tracks three slots apart, the MIM plates spaced for their metal3 rules and taps for
     latch-up (commit 487ab0d) gave 55.6 to 64.9 fF a node (p1 and n1 carry the stop forcing
     devices) and 9.8 to 13.4 fF on the band switch nodes. drawn_top: 484.6 MHz at tt, 450.6 at
     slow, 548.0 at fast, 383.2 at sf_cold and 341.7 at slow_cold, 0.31 of the schematic at tt.
     Most of each node's load is its 190 µm track, which every node carries so that the six see
     the same wiring, and the metal3 drops of its 14 pins.
   - Cause: a stage's devices in one row make the slice 54 µm wide and the ring's tracks three
     slices long. The sizing study of a lumped load (14 fF a node allowed at slow_cold) says
     the drawing must hold each stage's node within a few µm, or the ring must be resized.
   - Runs: `signoff sim signoff/ring.toml ring --corner C` for the five corners, and
     `signoff run signoff/ring.toml`, on commit 487ab0d.
   - Second attempt (commit 49ec115): the band capacitors moved into the inner row beside
     their switches, each node track cut to the span of its own pins, and one free slot
     between node tracks. Wiring fell to 37.0 to 48.7 fF a node and 5.9 to 9.3 fF on the band
     switch nodes. drawn_top: 579.8 MHz at tt, 537.8 at slow, 659.6 at fast, 457.9 at sf_cold
     and 406.7 at slow_cold. Tried and dropped: the band switches in the outer row with their
     nodes' tracks in CH1 (slice 51.2 µm) cut the node wiring to 31.8 to 41.3 fF but gave
     404.1 MHz at slow_cold, because the longer band switch tracks load the node in band 7.
     Interleaving the node tracks by phase (p1 n2 p3 n1 p2 n3) gave 401.2 MHz at slow_cold.
   - Cause of the remaining miss: in band 7 every bypass device ties its capacitor's bottom
     plate, band switch drain and their wiring to the node, so a node and its three band
     switch nodes carry 41.3 to 51.3 fF of wiring together, three times the 14 fF allowed.
     Each slice is still 62 µm of one row and p3 and n3 close the ring across all three
     slices. Left: a stage drawn in two dimensions around one short node wire, or a resized
     ring. Runs: `signoff sim signoff/ring.toml ring --corner C` for the five corners and
     `signoff run signoff/ring.toml` on commit 49ec115, and slow_cold on the two variants.

## vr_div23 and vr_div

From the blocks' design notes (doc/div.md), where each entry names its run.

1. **Divider dead in the first run.** The q stage of vr_div23 drove an internal node `q`, never
   the port `o`, so the next cell got no clock. Fix: the q stage drives `o`.
2. **Bench twice as slow with an XSPICE sequencer** (adc_bridge, d_tff counter, d_lut for m):
   136 time points per input period, against 75 without it. Fix: m comes from PWL sources. Each
   change is timed from the input edge that starts a cycle (fixed input frequency), then goes
   through the kit buffers. m_lag_min_ns checks that every change comes after fdiv rises.
3. **fast, 2.2 GHz: the high half was off by one input period.** The program latch was copied
   in the last input period only, and it settled about 0.2 periods late. Its input gate fought a
   full-strength feedback, the window NOR was weak, and two buffers followed it. So the front
   cell read a stale p0. Fix: long-channel keepers (L = 0.5 um), a stronger window gate, no
   buffers, and p0 taken from R1 while fdiv is low (R1 has held the next cycle's m since fdiv
   fell).
4. **slow 1.5 GHz (and fast 2.8 GHz): 15 -> 17 gave 19.** This is the change A 7 -> 8, where the
   third cell joins. p1 from the latch reached the second cell after that cell read it, one
   ck-to-q after the edge. Fix: split R2. R2p (m0..m3) is copied as soon as every counting cell
   has read its bits (window g2 = not fdiv and (m0 or no upper cell in its window)). R2en (range
   enables) keeps the last-period window, because a cell may join or leave the chain only there.
5. **Bench run time.** The first full bench took 16 min at tt on this shared machine (each N
   held two cycles, plus 300, 1500 and 2200 MHz). Fix: one 17-cycle sequence at 800 MHz, and 16
   cycles at the other frequencies.
6. **The bench's speed try was below the ring's top.** Entry 5 left one speed try, 1500 MHz,
   under 1.2 × the ring bench's top band at every named corner (1553 MHz at sf_cold to
   2051 MHz at fast) and at three of the four crossings (up to 2152 MHz at fast_hot_low), so
   the bench could not show that the divider counts right wherever the ring can run. fmax_mhz also took the highest
   try that divided right, even above one that failed. Fix: speed tries at 1800 and 2200 MHz,
   the higher over 1.2 × the ring's top at every corner and crossing, and fmax_mhz is the last
   try before the first that divides wrong. Runs (doc/div.md): fmax_mhz 2200 at tt and fast,
   1800 at slow and at ss with low passives, each above 1.2 × the ring's top there.
7. **The divider miscounts at 300 MHz at ff, 1.71 V and 125 °C (open).** The repaired bench at
   that crossing gave fmin_ok = 0: five of the first 16 cycles wrong at 300 MHz, while 800,
   1800 and 2200 MHz were right. The same deck at 390 MHz was right, and at 350 MHz as well.
   The ring's bottom there is 389.4 MHz, so the loop does not take the divider that low. The
   cause is not traced; leakage from the TSPC stages' dynamic nodes over the long half period is
   the likely one. Runs: doc/corners.md, vr_div.
8. **The div bench has no speed try that the slow corner cold can pass (open).** At ss, 1.71 V
   and −40 °C both 1800 and 2200 MHz give one fdiv edge and then none, so fmax_mhz is 800
   against 1.2 × the ring's top of 1424 MHz there. A scratch run of the same deck at 1450 and
   1650 MHz divides all 16 cycles right, so the divider holds its budget and the bench's tries
   do not show it. Not mended: a try between 1424 and 1800 MHz. Runs: doc/corners.md, runs
   added later (div_slow_cold, div_scratch_slow_cold).

## vr_dac and vr_prop

From the blocks' design notes (doc/dac.md), where each entry names its run.

1. vr_dac, first DC point had both integrators at the rail: the CM pairs' source nodes were
   named s1..s4, the same names as the steering NANDs' outputs. Renamed q1..q4.
2. vr_dac slope 35 % below target: the RC filter's 1 pF (and the ring's gates) ramp with the
   integrator, so a side charges ~3.07 pF, not 2 pF. Unit current raised 1.5x (37.5 nA).
3. vr_dac common mode 50 mV low: the current-mode CM loop's set point rests on the ratio of
   the DAC's 32 units to the CM tails, and Vds differences (NMOS reference leg at 0.2 V
   against its diode at 0.58 V, the pair's mirror at 0.55 against 1.05 V, DIBL in the pair)
   made it 7 % off. Reference leg cascoded from vref (same Vds as the tails), mirror at L=8,
   a dummy diode under the reference halves, degeneration 1 MOhm -> 500 kOhm: CM within 5 mV.
4. vr_dac irst_mv 17 mV at slow: output transmission gate too small (tau ~0.25 ns). Made it
   W=30 with a stronger irstb inverter: 0.85 mV.
5. vr_dac drift 2.3 mV in 100 us at 125 C from V_diff = 0: at code 0, ip drew on one 32-unit
   cell (two switch junctions) and in on six cells (twelve), and their junction leakage
   differed by ~80 pA. Sign cell rebuilt as a copy of cells 0-4 plus one unit: 0.0001 mV.
6. vr_dac drift at V_diff = +-0.4 V was half ngspice's gmin (1 pS across every junction,
   ~20 pA between the integrators), no device's leakage. The bench runs the drift at gmin =
   1e-15 and prints the default-gmin figures beside it (drift_gmin_*).
7. vr_dac fine-range code 0 read 0.03 LSB: its window lay in the CM loop's settling from the
   .ic state. A 10 us lead-in at code 0 (2 us in full range).
8. prop bench: windowed means of i(vm) were wrong by nA: trap rings step to step (~1 uA) on
   the ammeter's current, and interpolating inside a step picks up a part of it. Means are
   now taken over whole simulator steps (the charge trap conserves).
9. vr_prop source/sink mismatch 16 % and steps up to 10.3 %: Vds differences in L=2 output
   units and L=4 chain units. Output units L=4, chain L=8: 4.7 %, steps 7.4..8.5 % at tt.
10. prop bench power read 0.24 mW: the stand-in's 100 uA came from the DUT's supply. It has
    its own supply now.
11. vr_prop, with up toggling at 25 MHz, trim 0: +4..5 nA net into istv (0.2 fC a toggle, twice
    Ip x T_ref): full-swing steering switches in triode let each gate edge's charge leave
    through whichever switch was turning on. Low-swing gates and saturated switches: the
    sink pairs (NMOS) gated 0..vsw, vsw = v(istv) + 0.5 V (the null of a scan).
12. vr_prop with NMOS source pairs at that swing: source current capped at ~10 nA (an NMOS
    whose source is istv has only ~0.5 V of Vgs). Source pairs made lvt PMOS, gated
    vswl..vdd, their source on the leg's node.
13. vr_prop then had a memoryless kick of -0.15 fC at each up edge (both pairs' istv-side gates
    fall when up rises). Regular-Vt overlap dummies on istv gated by the opposite signals:
    +0.014..+0.057 fC.
14. Mismatch runs first gave vr_dac a code-0 offset of -0.7 LSB and DNL 1.4 LSB: an instance
    with m=32 draws one mismatch for all 32 units (the kit scales its mismatch by the
    subcircuit's `mult`, default 1). Every multi-unit device now carries mult= equal to m=.
    The CM sinks and their diode went from W=2 L=8 to W=4 L=16 (a sink's mismatch is a
    code-0 offset) and the reference legs to W=1 L=8.
15. Moving the reference legs to W=1 L=8 (not MNB's W=0.5 L=4) raised their current ~7 % over
    the CM tails' and the common mode 24 mV. The tails took the same geometry: CM back within
    7 mV of vdd/2.
16. **vr_dac's switches in triode moved charge with the code's direction (R23).** The dac
    bench with each direction of change apart (steps runs at V_diff 0, on the whole charge,
    scratch deck of the bench's steps run at tt, vr_bias feeding `ib`) gave the netlist with
    rail-to-rail switch gates −2.71 (0 → +1), +3.41 (+1 → 0), +3.12 (0 → −1), −3.18 (−1 → 0),
    +9.57 (+4 → −4) and −10.13 (−4 → +4) fine LSB-cycles, none settled 32 ns after the change.
    The bench's earlier figure averaged both directions, where this part cancels. Cause: the
    switches sat in triode, their channel and overlap charge crossed between the buses, and
    the unit drains hung on the buses through them. Fix: saturated lvt switches with gates
    swung from vdd to a low rail vswl, and overlap dummies on both buses (entries 17 to 20).
17. **Logic on the low rail could not switch (attempt 1 of the saturated switches).** With lvt
    switches the on level vswl sits 1.2 V above vss at tt, so NANDs and inverters running
    between vswl and vdd had 0.6 V of supply, and their NMOS, with sources at vswl, never turned
    on: no cell switched (scratch transient at tt). Fix: the logic runs rail to rail and two
    PMOS-only level drivers a cell make the gates, an lvt PMOS pulling down to vswl with its
    gate at vss.
18. **The on level left the unit sources without headroom at sf_cold.** vswl first came from a
    resistor tap under pcas through a PMOS follower, whose own gate-source drop (1.0 V regular,
    0.7 V lvt at −40 °C) pushed the tap below vss at sf_cold and starved the units (op at five
    corners). Fix: vswl is a tap of a second lvt diode chain, shifted down by an lvt diode and
    back up by a follower at the same density, so it carries no drop of its own; the switch
    above its bus is then 0.10 to 0.19 V and the full-range unit Vds 0.12 to 0.21 V at the five
    corners.
19. **v(ip) − v(in) alone showed a change error that no charge carries.** After a change the
    integrators ramp over their own 2 pF until the RC's 1 pF catches up (about 11 ns), so the
    integrators alone read about 0.27 LSB-cycle a code of the change's own sign. Fix: the bench
    drives a known current into the RC's outputs before the sequence, fits the RC's share of
    the capacitance (0.350 at tt) and measures the change on the whole charge.
20. **The ±4 changes lag (attempts 2 to 4 of the code-change budget).** All at tt, V_diff 0,
    scratch deck of the steps run, fine LSB-cycles:

    | attempt | 0 → +1 / +1 → 0 | 0 → −1 / −1 → 0 | +4 → −4 / −4 → +4 | random worst | settling |
    |---|---|---|---|---|---|
    | 2: switches lvt W=0.84 L=0.35, regular dummies, vswl on 4 pF and 77 µA | −0.008 / +0.009 | +0.100 / +0.032 | +0.707 / −0.674 | −0.733 | 6.3 to 9.2 ns |
    | 3: switches L=1 | −0.032 / +0.036 | +0.128 / −0.062 | +1.019 / −0.983 | −1.012 | 6.4 to 7.1 ns |
    | 4: dummies lvt | −0.225 / +0.227 | +0.318 / −0.188 | +1.554 / −1.525 | −1.499 | up to 10.9 ns |

    Attempt 2 is kept. Read across the changes, its error is a lag of about 0.15 LSB-cycle a
    code (a pole near 3 ns, the bus node's 13 fF or so behind a cascode at 150 nA) and a charge
    of about 0.13 LSB-cycle a switch pair of the opposite sign, odd in direction. In 0 ↔ +1
    (one pair, one code) they cancel; in +4 ↔ −4 (four pairs more on one side, eight codes)
    they add. Longer switches carry more channel charge and made it worse; lvt dummies, weakly
    on at vswl, moved the pair charge past zero. Not met: the budget of 0.1 needs the bus pole
    under 0.3 ns in the fine range (a standing current of about 1 µA through each bus
    cascode, taken out again by the sinks, at the cost of a larger code-0 offset under
    mismatch) and the pair charge nulled; neither was tried.
21. **Changes of the sign cell lose charge at V_diff ±0.4 V.** The dac bench at tt
    (`signoff sim signoff/vanramp.toml dac --corner tt`) gives, from V_diff +0.4 V, −0.71
    (0 → −1) and −0.83 (−1 → 0) fine LSB-cycles, the same sign in both directions, against
    +0.03 and +0.10 at V_diff 0, and these changes settle in 22 to 26 ns. Cause, as read from
    the figures: the lvt bus cascodes (L=0.5) pass part of V_diff to cpb and cnb, a switch's
    source x_k then sits at a slightly different voltage on either side, and each change of
    the sign cell carries C_x·Δx of 63 units across and back through the switches at about
    4.7 nA a unit (τ of some 10 ns); 0 ↔ +1 moves one unit and shows none of it. Not fixed:
    longer bus cascodes (more gain, a slower bus) or cascoded unit drains are the candidates.
22. **The model bench stops on this DAC's parameters.** `signoff sim signoff/vanramp.toml model
    --corner tt` measured the new DAC (dac_code_step_lsb +0.24 against −2.56 before) and then
    stopped in the bandwidth case ("coarse pass: the transfer never falls 3 dB within the
    tones"), while the same command on the netlist before gave 2.00 MHz and 13.45 ps. The
    transistor loop locks on the new DAC (11.59 ps at tt). Cause: BWCAL, not the DAC model. On
    this tree's ring the same command gave BWCAL's trim 31 (trim_end) and 7.17 MHz, and at fast
    the fine pass's tones went past 25 MHz. BWCAL's window and goal had been fitted to the old
    DAC's code step (vanramp_logic 24 has the fix). The model's DAC terms are sound for a DAC
    whose change lands at once. The +0.24 and the table's pole of 11.5 ns are the integrators'
    lead over the RC's capacitors, about R·C_out·C_out/(C_int + C_out) ≈ 0.3 LSB-cycle a code
    through R·C_int·C_out/(C_int + C_out) ≈ 11.6 ns at tt, which the model's RC pole behind
    V_diff turns back into the right V_ring. The table's fit leaves 0.011 fine LSB-cycles rms a
    cycle at tt. At slow its best pole lies just past the 20 ns end of its grid (0.0270 rms at
    20 ns against about 0.026 at 22 ns), which was left as it is.

## vanramp_logic

The block is described in doc/rtl.md; each entry names its run.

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
   redirects output to a file named `0.9`. Fix: the deck uses `gt`, `lt`, `ge` and `ne`, and
   the stray files were deleted.
7. **The sequencer's first timing was too slow.** With SEARCH, TRIM and BWCAL in, the band
   table's read and the two multipliers with their compares sat in one cycle. Fix: each has a
   cycle of its own; the rough check (Yosys and OpenSTA, ss 100 C 1.60 V, unsized) gives
   +0.89 ns flop to flop and +4.07 ns from e.
8. **The calibrated start never reached LOCK in the model.** With the parameters that the
   model bench measured at tt, BWCAL was left for ACQ on a run of 48 and started again,
   without end, at every N, and with the ring's noise off it ended at trim 0.
   - Cause: a run of 48 in BWCAL sent the loop to ACQ with `calibrated` clear, so the next lock
     started BWCAL from its first step and threw its measurement away. Its goal (59000) was a
     stand-in taken from a bench, and its seed left the loop at 0.4 MHz under the quiet ring.
   - Fix: a run of 48 in BWCAL raises the gear in place and vr_bwcal holds its count until
     the gear is back at x1, a return after loss of lock resumes BWCAL, and BWCAL runs once.
     Its goal and seed are derived from the loop's equations (doc/rtl.md, BWCAL), and its search
     takes steps of 2, then averages 8 unit steps. With the ring's noise off BWCAL still ends
     at trim 0, since a loop without noise reads a detector gain far above the goal.
   - Run: `bash tb/logic_bench.sh`, every cold start locks (doc/logic_bench.md).
9. **FAIL and FLL ran past the integrator's range.** The range end EDGE = 6400 fine LSB-cycles
   assumed 62.5 µV a unit. The tt DAC gives 68.0 µV a unit (a full LSB-cycle over 8), so FAIL
   left V_diff at −0.4417 V.
   - Fix: EDGE = 5300, set by the largest step of the corners (fast, 74.5 µV), which is 0.395 V
     there and 0.361 V at tt. The logic cannot measure the step in volts, so no corner gets
     its own value.
   - Run: the logic bench's uncovered and ring ×3 cases (V_diff −0.360 V in FAIL).
10. **The loop slipped cycles at x1 under the quiet ring.** With the gear held at x1, the tt
    set slipped within 10^5 cycles at trims 14 to 28.
    - Cause: the slope (Ks = 1/256) makes the loop type III with a lightly damped pair of
      zeros (0.025 rad a cycle, damping 0.2 at trim 23). The ring's white FM lowers the
      detector's gain until the loop's crossover falls toward the zeros, and the loop is then
      unstable.
    - Fix: Ks = 1/4096 (zeros at 0.006 rad a cycle, damping 0.8), held with four more fraction
      bits. The loop then held at every trim tried from 14 to 30.
    - Run: development runs of the model with Ks as a Verilator parameter (doc/rtl.md).
11. **BWCAL's first derived goal left the fast corner at 0.63 MHz.** The goal held
    V_lsb/(I_u·ρ), the DAC step against the proportional step through the ring's V-to-I, at its
    tt value, and that ratio is 32 % higher at fast, so BWCAL stopped at trim 20.
    - Fix: the measurement is scaled by N·k_b, so the goal holds β = I_u·K_istv/f, the
      proportional current against the ring's own, which moves by −4 % at slow and +24 % at
      fast. The correlated samples stay 3 and 4, where the probe's response is closest to the
      linear reckoning: summed over samples 4 to 6 the tt correlation was 1.15 times that over
      3 and 4, against 1.39 by the reckoning, and a goal on samples 4 to 6 put tt at trim 27.
    - Run: `signoff sim signoff/vanramp.toml model --corner fast` (doc/model.md).
12. **BIAS was shorter than the quiet ring's bias start.** BIAS held run low for 100 cycles
    (2 µs), while I_ring takes 1.9 to 3.4 µs to come within 1 % and the bias timer releases the
    ring's filter 3.0 to 5.7 µs after the bias starts (doc/ring.md), so SEARCH's first counts
    could begin on an unsettled ring.
    - Fix: BIAS_WAIT = 500 cycles (10 µs), the sequencer's timer widened to 9 bits. The smoke
      bench's BIAS check asks for 500 to 509 cycles.
    - Run: `signoff sim signoff/vanramp.toml logic --corner tt --out build/logicdev/p16_logic`
      (doc/logic_bench.md).
13. **BWCAL's reading did not follow the bandwidth at slow and fast.** With a 2-LSB doublet
    (1.4 ps) the reading scattered 33 to 55 % a measurement, and slow and fast landed at trims
    where the tones found no figure (doc/model.md). Attempts, each with the model's bwcal case
    (12 or 16 measurements a trim) and bw case on the model bench's parameter files of runs
    base_slow and base_fast:
    - Doublet of 8 LSB: scatter 7 to 8 %, but at tt the reading crosses the goal at trim 21.5,
      where the tones give about 1.5 MHz.
    - Doublet of 16 LSB (kept): scatter 4 to 5 %; the goal is crossed at trim 23.4 (tt), 26.2
      (slow) and 22.2 (fast). The tones give 2.52 MHz at tt's trim 24, 1.77 and 2.41 MHz at
      slow's 25 and 27, but at fast 2.01 MHz only from trim 24 and no figure at 23.
    - The count not held while the gear is above x1: at fast the reading moved by under 7 %
      and scattered 11 to 45 %. Not kept.
    - No run-of-48 rule in BWCAL and LOCK: at fast the reading fell to 0.01 to 0.02 of the goal
      at trims 20 to 26 and the tones' transfer fell at once at trim 22 (x1 for 99.9 % of the
      run): without the gear the loop does not follow the fast ring's flicker at x1. Not kept.
    - Left: the fast corner reads about 30 % high against its tones; its own goal by the
      equations is 13 % lower still, so the linear reckoning of K_BB·δ does not hold there.
    - The model bench at the five corners with the 16-LSB doublet (`signoff sim
      signoff/vanramp.toml model --corner C`, this logic, before the DAC's code step entered the
      model): trim 25, 2.90 MHz at tt (jitter 12.0 ps); 25, 1.77 MHz at slow; 27, 3.88 MHz at
      fast; 28, 3.85 MHz at fs_cold; sf_cold gave no figure (the bw case stopped on a seed, and
      at 125 °C the noise estimate's 2 fC kicks were not linear). The cold corners now read low
      and land high.
14. **R16: runs of 48 at x1 in lock under the quiet ring's flicker.** With Ki = 1/16 the logic
    bench's locked_1e5 saw 426 gear changes at trim 16 and 38 at BWCAL's trim 24. Attempt, not
    kept: Ki at x1 following the trim, (1/16)·Ip(trim)/Ip(12), which holds Kp/Ki at that of
    trim 12 (45 in band 4 at tt). The logic bench fell from 7 to 5 failures: the calibrated
    lock held 10⁵ cycles with no gear change at trim 25, but trim 16 still gave 372 (704 at the
    ring's budget) and the hand-over case still left LOCK. A model driver at trim 16 gave 130
    gear changes even at Ki = 1/4 (Kp/Ki 15), so the run of 48 and trim 16 cannot meet R16
    together. The model's bw case at tt, BWCAL's trim 25, then gave 3.61 MHz (2.97 to 3.64 over
    four seeds), over the bandwidth row's 3 MHz, against 2.82 MHz with Ki = 1/16, because
    BWCAL's goal counts the proportional path alone. Not kept: R16 at trim 16 and the bandwidth
    under 3 MHz conflict under the present gear rule; the next step is BWCAL's goal with the
    integral path in it, or LOCK's exit decided by the count window alone.
15. **BWCAL's doublet is filtered by the DAC's code lag.** Once the model bench measured the
    charge each code change moves at once (dac_code_step_lsb −2.56 at tt) and the model carried
    it, the model bench at tt stopped in its bw case: BWCAL ended at trim 31 (its reading
    1.28·10⁷ against the goal, 8 measurements), and the transfer did not fall 3 dB within the
    tones. At a fixed trim 24 the same parameters give 2.47 MHz. Each ±16 LSB doublet is two
    code changes a cycle apart, and a change lands over some 2.4 reference cycles, so the probe
    that reaches the ring's phase is a fraction of the one that the goal's equations assume.
    Runs: `signoff sim signoff/vanramp.toml model --corner tt` on this logic, then the model's
    bw case with `--trim 24` and its bwcal case on that run's model.params. Not mended yet: the
    goal needs the DAC's lag in its equations, or a probe held for several cycles.
16. **BWCAL past the DAC's code step (bandwidth, attempt three).** The correlator moved from
    samples 3 and 4 to samples 5 and 6 (LAG = 6), where the code step's dip is over, and the
    goal's window carries the step (model/bwcal.cpp, probe_window). Runs: the model's start, bw
    and bwcal cases on the five parameter files of CI's run of commit c7317bb, seed 1.
    - Goal from the linear reckoning alone (GOAL_LSB 1,577,560): BWCAL ended at trim 28 at tt,
      5.43 MHz.
    - GOAL_LSB 1,250,000: trim 26 at tt, 3.82 MHz. The bwcal case at a fixed trim reads 10 to
      15 % above the calibrated start at tt (1.92·10^7 against 1.68·10^7 at trim 24), and at
      fast 40 % above, so the goal is taken from the start's own readings.
    - GOAL_LSB 1,000,000 (kept, c = 0.634 against the reckoning): trim 24 at tt, 2.42 MHz, and
      jitter 12.79 ps. slow lands at 23 (0.69 MHz), fast at 29 (5.69 MHz), fs_cold at 28
      (3.38 MHz), and sf_cold gives no figure.
    - Left: the reading against the bandwidth moves by a factor of 2.3 from tt to fast, far more
      than β and W explain (−13 % and +17 %), and at slow and sf_cold the loop leaves x1 on
      runs of 48 at the trims that the window needs (the R16 case, entry 14). The bandwidth row
      stays open at slow, fast, fs_cold and sf_cold with these figures.
17. **R16 on BWCAL's trim (attempt three).** With Ki = 1/16 the calibrated loop left x1 on runs
    of 48 16, 40 and 24 times in 10^5 cycles at tt's trim 24 (the model's jitter case, seeds 1
    to 3). The same runs with the logic's Ki raised gave 2, 8 and 6 at 1/8, 2, 2 and 2 at 3/16
    (all in the first cycles after the preset) and 0 at 1/4, whose Kp/Ki of 27 is under R12's
    32; a slope gain of 1/1024 gave 64. Kept: Ki = 3/16 at x1 on BWCAL's trim alone, since on
    the seed trims it would put Kp/Ki at 11 (fast, trim 12), and with it always on, fast and
    fs_cold never finished BWCAL in 250,000 cycles. `bash tb/logic_bench.sh`: 5 failed checks of
    455 against 7; the calibrated lock holds 10^5 cycles with no gear change. Left:
    locked_1e5 at the manual trim 16 (492 gear changes, and 826 at the ring's budget), where the
    review's premise of a bandwidth in the window does not hold, and handover_long_lock, which
    now first leaves LOCK at cycle 255,525 (141,061 before). Model at tt (bw and jitter cases on
    the tt parameter file of CI's run of commit c7317bb): 2.31 MHz and 12.18 ps.
18. **R26: BWCAL's trim was lost at every return to TRIM.** TRIM re-seeded the trim and
    cleared the calibrated gain at a hand-over, a new target, a manual toggle or a divider
    restart, and ACQ then went to LOCK on the seed because `calibrated` stayed set.
    - Fix: vr_ctl keeps BWCAL's result as an offset from the seed it started from, and every
      later TRIM sets its own seed plus the offset (limited to 0..31) and marks it calibrated.
      `calibrated`, the offset and BWCAL's start mark clear only in RESET, so BWCAL runs again
      only after RESET. vr_lf takes the calibrated mark straight from vr_ctl's trim_cal flop
      (the second flop lf_kup, which held the same value, is gone), and a manual start can
      mark its trim calibrated through bit 2 of the control register, which the model's
      bandwidth and jitter cases now use in place of writing the flop. The bit gives Ki = 3/16
      from the first edge of the manual start, one edge before the written flop reached vr_lf,
      so the model's bw case at tt (`build/model/vanramp_model tests/cases/model_tt.params bw`,
      BWCAL's trim 24) gives 2.33 MHz against 2.31 MHz before. With that edge put back, the new
      logic gives 2.305 MHz and 76 gear changes, which are the figures before the change, so
      the loop is unchanged and the move is the bw case's own scatter (2.19 to 2.57 MHz over
      its four seeds). The jitter case gives 12.09 ps against 12.18 ps.
    - Run: `bash tb/logic_bench.sh`, case calibration_kept: BWCAL's trim 24 (seed 18, offset 6)
      kept through a hand-over, targets 12 and 16 and a divider restart, each back in LOCK
      without BWCAL.
19. **R27: a covered target or a standby request could end in a dead state.** In ACQ, BWCAL
    or LOCK either went to a seam state that stopped the ring, shorted the integrator and
    raised cal_fail, and no later write left it.
    - Fix: the seam state is gone. A covered target goes to TRIM from every state after
      SEARCH and on through FLL and ACQ to LOCK, a standby request is held until STANDBY is
      built, and the unused state codes lead to FAIL. A manual target also leaves FAIL.
    - Found while building the case: a target written while TRIM waited for its band
      selection restarted the shared sweep, and a refused one then sent TRIM to FAIL. TRIM now
      waits for a cover check in progress and starts its selection again after it.
    - Run: `bash tb/logic_bench.sh`, the write_in cases (six writes in each of the nine
      states), every one in LOCK or FAIL with the ring running.
20. **R28 and R37: the count window restarted at every state and modulus change.** A return
    from a gear excursion had to wait for a whole new window before LOCK, and a ramp, whose
    modulus changes every cycle, would never complete one.
    - Fix: the expected count is the number of division cycles given to the divider in the
      window, one a reference cycle, so the window runs on through state, gear and modulus
      changes and restarts only when a count starts to be due or expected. It is suspended
      where no count is due (FAIL among them) and restarts when one is due again.
    - Run: `bash tb/logic_bench.sh`, lock_flag of the locked_1e5 cases (0 low cycles in 10^5)
      and the lol_window cases (lol 163 cycles after a 3 % step, none at 0.5 %).
21. **R29: Yosys's own reader refused two files.** rtl/vr_bwcal.sv held its Ip table as a
    function-local array literal, and rtl/vr_lf.sv wrote `-UW'(m_u)`, which that reader takes
    as a cast to a negative width.
    - Fix: the table is a case statement, and the sign change acts on a signal that holds the
      cast. `make rtl-read` (part of `make rtl-check`) reads every file of rtl/ with
      `read_verilog -sv` and elaborates the hierarchy; on the files before the fix it stops at
      vr_bwcal.sv line 37.
22. **R33: the smoke bench's failures were left out of logic.failures.** tb/logic_bench.sh
    printed them as smoke_failures alone.
    - Fix: failures now adds the smoke bench's failed checks to the model bench's and the
      storm's.
    - The smoke bench's behavioural DAC now moves V_diff at once by −2.56 fine LSB-cycles per
      code step against each code change, as the tt DAC does. Its BWCAL then lands at trim 20
      (31 without the step) against its window of 14 to 18, which stays. The window assumes
      that 7.25 ps of detector noise puts 2.1 MHz at trim 16, but during BWCAL the loop's own
      phase error is 16.5 to 19 ps rms (trims 19 to 23), so the detector sees well over
      7.25 ps. ph_p300ps_gears sees six gear changes before lock (four without the step): x1
      cannot hold the bench's DAC offset of 0.1 fine LSB until the slope has learned it.
    - Run: `bash tb/logic_bench.sh` (smoke_failures = 2).
23. **R16 at the manual trim 16 (attempt four): LOCK raised its gear in place.** Once the
    count window runs through gear changes (entry 20), leaving LOCK for ACQ on a run of 48 only
    dropped the lock flag and re-declared a lock that the count never lost. LOCK now raises
    the gear in place as BWCAL does, and only the count window, a new target or a hand-over
    ends it.
    - Result, `bash tb/logic_bench.sh`: locked_1e5 at trim 16 holds LOCK and the lock flag
      over 10^5 cycles with no lol, but still makes 492 gear changes (826 at the ring's budget),
      the same loop as before, so no_gear_change stays a listed miss. handover_long_lock now
      holds LOCK for its 1,500,000 cycles in band 4, with 40 gear changes in place. The loop's
      gains and BWCAL are unchanged: 24 of the 27 cold starts lock at the same cycle as before,
      and three with the ring's noise at its budget 128 to 395 cycles earlier, since the count
      window no longer restarts at a change of state.
24. **BWCAL on the saturated-switch DAC (bandwidth, attempt four).** With the DAC's change
    landing at once, the doublet's dip at samples 3 and 4 is gone, and samples 5 and 6 (LAG 6)
    read a phase step that the loop has mostly corrected. The calibrated start then never
    reached the goal and ended at trim 31 (7.17 MHz at tt, 5.45 MHz at slow, 6.51 MHz at sf_cold;
    the run stopped at fast with a tone past 25 MHz). Runs: the model bench at each corner
    (`signoff sim signoff/vanramp.toml model --corner C`) on commit 94e6c8e, and the model's
    bw (at fixed, calibrated trims), bwcal and start cases on those parameter files, seed 1.
    - The bwcal case read with vr_search's nominal gain code (8192) because a manual start has
      no band table, while the calibrated start uses the band's own (4898 at tt). Fix: the case
      reads the band's code from the calibrated start and writes it before every edge.
    - Samples 3 and 4 with the goal from the linear reckoning and the reading scaled by k_b, as
      before: BWCAL ended at trim 28 at tt, slow, fast and sf_cold (27 at slow). At the trim that
      gives 2.1 MHz the reading was 1.18·10^7 (tt), 1.74·10^7 (slow) and 0.96·10^7 (fast), a
      spread of 1.8 against the 1.6 that the 1.5 to 3.0 MHz window allows. Not kept.
    - A goal of √1.25 times the loop gain for 2.1 MHz, for the tones' added jitter: the tones
      at a quarter of the jitter gave 2.12 MHz against 1.83 MHz at half (tt, trim 23). It was
      derived against the bwcal case's nominal code and is not kept.
    - Kept: samples 3 and 4 (LAG 4), the reading scaled by a fixed gain code K_READ = 8192, and
      GOAL_LSB = 1,222,960 from the tt bench set of this tree by the same reckoning with
      c = 0.634. The 17 ps doublet is as large as the detector's input jitter, so e saturates
      and the correlation no longer grows with the band's step. With K_READ the reading at
      2.1 MHz is 1.94, 1.87 and 1.92·10^7 at tt, slow and fast and 2.27·10^7 at sf_cold.
      BWCAL's trim (seeds 1, 2, 3): 24, 23, 23 at tt, 27 at slow, 23 at fast, 24 at sf_cold
      and fs_cold. The model bench then gives 2.324 MHz at tt, 2.666 at slow, 2.349 at fast,
      2.027 at fs_cold and 1.740 at sf_cold (doc/model_bench.md).
    - The smoke bench's behavioural DAC now steps by +0.24 a code: its BWCAL lands at trim 21
      against the window of 14 to 18 and ph_p300ps_gears sees four gear changes before lock,
      both still listed misses (`bash tb/logic_bench.sh`, 4 failures as before). The logic
      bench's parameter set keeps the earlier DAC (doc/logic_bench.md, Results).
25. **BWCAL did not end at fast and fs_cold on the quieter ring.** The model bench on the
    merged tree (quieter ring, saturated-switch DAC, BWCAL of entry 24; `signoff sim
    signoff/vanramp.toml model --corner C`, commit d7cc9c0) met bandwidth and jitter at tt
    (2.131 MHz, 10.43 ps), slow (1.736 MHz) and sf_cold (1.537 MHz), but gave 0.672 MHz and
    21.70 ps at fast and 0.619 MHz and 21.43 ps at fs_cold: the calibrated start had not ended
    BWCAL in the bench's 250,000 cycles, so the runs used TRIM's seed (10 and 11).
    - Cause: TRIM_GOAL was still the value for a 3.2 ps step on the earlier ring (2315). The
      quieter bias chain halved the ring's gain into istv against its gain along V_diff, so the
      seed fell 10 to 13 trims below where BWCAL lands. At x1 on the seed the phase error was
      69 to 77 ps rms, the gear left x1 often and BWCAL's measurement paused; at fs_cold it
      ended at cycle 256,824 (trim 25).
    - Fix: TRIM_GOAL = 5927, the model's reckoning (bwcal_trim_goal) on the tt parameter file
      of that run. Seeds: 25 at tt, 31 at slow, 23 at fast, 26 at sf_cold, 24 at fs_cold;
      BWCAL ends at 24 or 25 at every corner and start seed (1, 2, 3) by cycle 163,231. The
      model's bw and jitter cases on the same five parameter files then give 2.131, 1.736,
      2.829, 1.537 and 2.492 MHz (tt, slow, fast, sf_cold, fs_cold) and 10.43, 9.53, 8.34,
      13.29 and 8.21 ps. sf_cold's bandwidth is 2.5 % above the row's floor (seeds 1.43 to
      1.88 MHz) and fast's 6 % under its top.
26. **The logic bench still ran the earlier blocks' set.** With TRIM_GOAL at 5927 (entry 25),
    `bash tb/logic_bench.sh` gave failures = 12 against 4. On tests/cases/model_tt.params of
    commit c7317bb (band 4 for 800 MHz, code step −2.56) the seed landed at 31, BWCAL ended at
    once with trim_end, so the six write_in_BWCAL cases found no BWCAL to write in, and the
    smoke bench's cal_tt_trim_seed and cal_fast_trim_seed read 31.
    - Fix: the set is the model bench's tt parameter file of commit d7cc9c0 (band 6 for
      800 MHz at −0.167 V, code step +0.35, the code-history table and istv's gain along
      V_diff). The manual starts, the storm's bring-up and the drift at budget take the band
      for 800 MHz from the set (the model's nearest_band), and a scaled ring scales the
      ring_kistv_hz_per_a_b curves with the bands. The seed is 25 and BWCAL's trim 24, and the
      write_in_BWCAL cases write into a BWCAL of about 77,000 cycles.
    - Run: `bash tb/logic_bench.sh`, failures = 28 (doc/logic_bench.md, Results and Misses).
27. **The hostile rings covered their targets on the present ring.** Band 0 reaches 192 MHz at
    −0.4 V (330 MHz on the earlier ring), so the ring ×1.5 covered 400 MHz: uncovered_n08 locked
    in band 0 at trim 31, and the six write_in_FAIL cases and reset_in_FAIL never reached FAIL.
    The ring ×3 covered 800 MHz and ring_x3_n16 locked at cycle 234,058. The uncovered cases'
    low_end asked for V_diff below −0.35 V, 97 % of EDGE on the earlier DAC, where the present
    DAC puts EDGE at 0.318 V and FAIL held −0.316 V.
    - Fix: the scales come from the set. The fast set puts band 0 at −EDGE on 440 MHz (×2.061),
      the slow set band 7 at +EDGE on 720 MHz (×0.4715) and the ×3 set band 0 at V_diff = 0 on
      1.2 GHz, three times the target at N = 8 (×4.101). low_end asks for 97 % of EDGE in the
      set's mirror units (dac_full_vps·T_ref/8).
    - A fast set with the earlier margin (band 0 at −0.4 V on 492 MHz, ×2.48 in the smoke
      bench) put band 7's upper gain point at 3.76 GHz, past SEARCH's count of 64·f_ref, and
      the smoke bench's cal_fast_table read band 7's gain 15.5 % low. The margin is 10 % for
      that reason.
28. **The smoke bench's loop was the earlier ring's.** With band 4 at 752 MHz, 368 MHz/V and
    64 µA/V into istv, the new TRIM_GOAL gave an 8.8 ps step at the seed, so the seed read 31.
    - Fix: the loop takes the set's bands (ring_f_hz_b at 0 V and the slope over ±0.2 V), gains
      into istv, fine LSB, RC and code step. The expected seed is reckoned from TRIM_GOAL and
      these gains: 26 at tt (band 6, 3.40 ps) and 27 in the fast set (band 3), and both read so.
    - cal_tt_bwcal's window of 14 to 18 was the trim at which the detector's 7.25 ps alone puts
      2.1 MHz (trim 16 with the earlier gains), two codes either side. The same reckoning on the
      set's gains gives trim 21 and the window 19 to 23. BWCAL lands at trim 24, a listed miss.
    - Run: `bash tb/logic_bench.sh`, smoke_failures = 2 (cal_tt_bwcal, ph_p300ps_gears).
29. **Acquisition and R16 on the DAC's code history.** On the present set 20 of the 48 acq cases
    do not lock within 1000 cycles of their step (8 of them with the ring's noise off), the
    calibrated lock makes 14 gear changes in 10^5 cycles at BWCAL's trim 24, and the manual lock
    at trim 16 makes 2 with the ring off.
    - Cause: the model's DAC takes each fine-range code change from the code-history table
      (dac_step_lsb), up to 1.3 fine LSB-cycles a change against R11's 0.1. Without the table
      (a copy of the set) 5 acq cases miss, the calibrated and ring-off locks make no gear
      change, and without the code step as well 3 acq cases miss. At manual trims 21 and 25,
      20 and 18 acq cases miss, so the trim is not the cause.
    - Not fixed: the DAC's charge per change is R11's open item. The cases stay as listed misses.
30. **The storm's bring-up writes no longer lock within 20,000 cycles.** After the writes the
    manual restart starts from V_diff = 0, where band 6 runs at 927 MHz, and FLL without a
    table scales its steps by K_NOM = 8192 (rtl/vr_search.sv). Band 6's k_b is about 4,600, so
    each step is 1.8 times too large and the error falls to only 0.78 of itself a step.
    - With K_NOM = 4600 in a scratch copy of rtl/ (model and bench built from it, same set,
      `logic_tb tests/cases/model_tt.params --only storm`) both storms lock 9,140 and 9,298
      cycles after the writes.
    - Fix: K_NOM = 4623, band 6's gain code at tt as the model's bwcal case reads it from the
      set. K_READ, BWCAL's fixed reading code, stays 8192, since GOAL_LSB was reckoned with it.
      `bash tb/logic_bench.sh`: both storms recover, failures = 26 (24 of the model bench, 2
      of the smoke bench).
31. **The slope learned only at x4 and x1 (R44).** With Ks = 1/4096 at x4 (Ki = 1/4) the
    offset's time constant there was 1024 cycles, so an acquisition against more than about
    0.08 fine LSB a cycle did not finish within 1000 cycles, and 20 acq cases missed.
    - Fix: s learns at every gear of ACQ, BWCAL and LOCK with Ks scaled by the gear as Ki is,
      so the time constant is Ki/Ks = 256 cycles at every gear, and the bound that keeps the
      zeros real holds at every gear (doc/rtl.md, Slope learner).
    - Found on the way: with s learning at x16, a 0.2 % step taken in LOCK wound s up by about
      0.15 fine LSB while e was saturated, the gear then swung between x4 and x16, and the
      frequency ran 1.4 % off (acq_m0.2pct_at_lock) and two lol_window cases at 0.5 % lost
      lock. s now stops learning while the run of equal e is 16 or longer.
    - Run: `build/logic_tb_work/logic_tb tests/cases/model_tt.params --only acquisition`, 20
      failed checks before, 13 after (the offset cases at ±0.5 and ±1 fine LSB among them).
32. **R16 from noise-driven runs of 48 (R43, R55).** A run of 48 is routine at the manual trim
    16, where δ is 1.81 ps against the ring's random walk of 5.2 ps, and the calibrated lock
    saw 14 gear changes in 10^5 cycles. A trim floor was not tried, since it would put the
    bandwidth at 6 to 13 MHz.
    - Fix: LOCK raises its gear on |Σed| ≥ 112 over a 128-cycle window. Windows of 64 with 54
      and 60, and 128 with 96, left 8, 2 and 2 gear changes on the calibrated lock (doc/rtl.md,
      Gear rule in LOCK). The calibrated lock now makes none with the measured noise or at the
      ring's budget. Trim 16 still makes 124 and 590, a listed miss, and a 0.2 % step taken in
      LOCK is corrected more slowly (doc/logic_bench.md, Misses).
    - Run: `bash tb/logic_bench.sh` on commit 61bf5c9.
33. **BWCAL's done could be lost, and the hand-over could alternate (R47, R48, R59).** vr_bwcal
    pulsed cal_done for one cycle and finished PRODUCT, SCALE and DECIDE whatever cal_on was,
    so a loss of lock in its last cycles lost the pulse and BWCAL never ended. LOCK handed over
    on the table's estimate while FLL stepped bands on the measured V_diff, so a stale table
    could send LOCK and TRIM round without end.
    - Fix: cal_done is a level held until the next start, and a measurement that a loss of lock
      cuts into is taken again. FLL and LOCK hand over on one test, a measured V_diff past
      ±EDGE, LOCK's being the mirror, which now subtracts the slope term and is no longer
      reloaded from the table at lock; every hand-over goes through TRIM in the adjacent band.
    - Run: `bash tb/logic_bench.sh` on commit 61bf5c9, cases bwcal_lol_last_product (trim 24,
      as undisturbed) and stale_table_p150mv and _m150mv (LOCK at both targets).
    - The planted fault tests/faults/lol_tolerance_widened.patch (the count window's tolerance
      from 2 to 4) was applied to a copy of the tree and `bash tb/logic_bench.sh` run there:
      lol_window = 4 against 0 on the clean tree (no lol after +3 %, lol 1620 cycles after
      −3 %), the other groups as on the clean tree.
34. **The bandwidth at sf_cold fell under 1.5 MHz.** The model bench on this logic gave
    1.444 MHz at sf_cold (seeds 1.354 to 1.540) on BWCAL's trim 24, against the row's 1.5 MHz;
    tt, slow, fast and fs_cold met it (2.001, 1.733, 2.509 and 2.371 MHz) and every corner met
    the jitter row. On the same parameter file (`signoff sim signoff/vanramp.toml model --corner
    sf_cold`), `vanramp_model model.params bw` with the logic before this work gave 1.534 MHz
    (seeds 1.441 to 1.669), also on trim 24, so the margin of 2 % there was lost.
    - Attempts, the same command on the same file: the slope's slew rule at runs of 32 gave
      1.473 MHz (seeds 1.155 to 1.620) and with no slew rule 1.435 MHz. The loop was at x1 with
      no gear change in every run, so the scatter between seeds is as large as the change.
    - Not mended: BWCAL's goal at sf_cold, where its reading runs high against the tones
      (vanramp_logic 16 and 24), is where a fix would go.

35. **BWCAL missed the bandwidth at N other than 16.** Every model case started at N = 16, so no
    bench saw it. The model bench now runs the bw case at 17 operating points a corner (the start
    with the target written at reset at each N, and each N written in LOCK after the start at
    16). On the logic before this fix the start at tt gave 3.90 MHz at N = 10 (trim 28), 3.05 MHz
    at N = 11 and 1.26 MHz at N = 15 (trim 26), against 2.02 MHz at N = 16 (`vanramp_model
    model.params bw --n N --start-n N` on the tt file of `signoff sim signoff/vanramp.toml model
    --corner tt`).
    - Cause: the reading acc·ip_code·N·K_READ carried N. The doublet's and the proportional
      step's phase steps both scale as 1/f and both act on the starving current, so
      p/δ = (A/ip_code)·V_lsb/(I_u·ρ) holds no N and no band gain. The factor N alone moved the
      goal by 2 between N = 8 and 16.
    - First attempt: the doublet made proportional to the Ip code and the reading to the
      correlation alone, at samples 3 and 4 (PROBE_GAIN 344, ACC_GOAL 1535). BWCAL's trims over
      five corners, N = 8 to 16 and three seeds put the bandwidth at 1.47 to 3.57 MHz (each trim
      read on bw runs at fixed trims). Slow landed at 2.6 to 3.6 MHz. W at samples 3 and 4 follows
      the RC pole and the DAC's code step, from 1.40 at slow to 1.68 at sf_cold.
    - Second attempt: samples 4 and 5 (W 1.44 to 1.47 at every corner), PROBE_GAIN 400, ACC_GOAL
      1565. The bw case at every operating point on the five corners' files gave 1.61 to 2.92 MHz
      on the starts at N, with these misses. At fast, N = 10 to 12 give no figure, because at
      BWCAL's trims 20 to 22 the loop leaves x1 257 to 2873 times during the tones, while trims
      22 (N = 12) and 23 (N = 10) hold x1 at 2.57 and 2.19 MHz. On the new targets after the start
      at 16, tt at N = 15 gives 1.41 MHz and sf_cold at N = 11 gives 1.36 MHz. The seed there
      (k_b from the band's points at ±0.3 V) is short of the local gain at the top of the band. At
      slow every seed clips at trim 31, so the kept offset put trim 27 at every N (1.12 to
      4.36 MHz).
    - Third attempt: the seed counts on past 31 as if Ip's table went on, and the trim stays at
      31, so the offset from a seed holds at slow. In CI's run of commit c147716 slow's new
      targets then read 1.46 to 2.92 MHz, and the other figures are those of the second attempt:
      tt 1.41 to 2.20 MHz, sf_cold 1.36 to 2.43, fast 2.08 to 2.46 and fs_cold 1.91 to 2.58 where
      measured, with N = 10 to 12 giving no figure at fast and N = 11 and 12 at fs_cold.
    - Not mended: fast's N = 10 to 12 need the loop to hold x1 at those trims (the DAC's
      code-change error, review-R11). The new-target path at the top of a band needs the seed's
      gain at the operating point. Slow's N = 15 ends in FAIL in TRIM (signoff/pending,
      logic-slow-target15).
36. **The documents claimed more than the runs showed.** The datasheet's output row gave N = 8..16
    at every corner, though at slow N = 15 ends in FAIL; the bandwidth tables gave each corner's
    lowest and highest figure without the points that gave none; the results tables gave the
    bandwidth row as "no figure", though it was measured and missed.
    - Cause: the results generator wrote "no figure" for any row absent from spec/values.csv, and
      the model bench prints bw_mhz only when every point gives one; the bandwidth table listed
      only the points that printed.
    - Fix: bench/results.py writes the bandwidth row from the operating points when bw_mhz is
      unprinted (missed or not against the row's limit, and the lowest figure at each corner),
      and the bandwidth table names the points with no figure; the datasheet's output row states
      slow's N = 15, and the reasons for the points with no figure stand under each table.

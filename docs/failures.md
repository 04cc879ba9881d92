# Design failures met, with cause and fix

Each entry: what failed, its cause, the fix, and the run that showed it. Block entries were
gathered from the notes that each block's work left (docs/notes/).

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

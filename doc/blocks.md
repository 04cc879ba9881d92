# vanramp block interfaces (first cut)

The contract that the blocks of the first closed loop are built to. Each block file's header
repeats its part of this and says where it departs, and why. Numbers marked "start" are the
first-cut targets; measured values replace them in the datasheet, each naming its run.

Supply `vdd` (1.8 V typical, 1.71 to 1.89 V), ground `vss`. Digital control inputs of the analog
blocks swing rail to rail; in vr_core each is driven by a kit buffer (sky130_fd_sc_hd__buf_2)
after the logic. Frequencies: f_ref = 50 MHz, f_out = N·f_ref, N = 8..16 (5..20 while the MASH
dithers).

## Bias currents
vr_bias sources, through PMOS mirror outputs, 10 µA (start) into the `ib` pin of each of
vr_bbpd, vr_prop, vr_dac and vr_ring. Each of those blocks ends its `ib` in a diode-connected
NMOS to vss (V(ib) ≈ 0.5 to 1.0 V) and mirrors from it. Block benches may feed `ib` from a bench
current source until vr_bias is wired in; the loop feeds every block from vr_bias.

## vr_bias: `vdd vss pd ib_bbpd ib_prop ib_dac ib_ring`
Beta multiplier with a kit resistor and a start-up circuit; pd = 1 powers it down (outputs off).
Starts at every corner on a slow supply ramp; each output 10 µA ± 25 % over corners; ≤ 0.3 mW.

## vr_ring: `vdd vss vcp vcn istv band0 band1 band2 run ib ckp ckn`
Three-stage pseudo-differential current-starved ring, eight switched MIM-capacitor bands,
stop latch.
- Starving current: the ring's master diode-connected NMOS sits on node `istv`; the current
  into it is I_ring = I0 + gm·(v(vcp) − v(vcn)) + i(istv), mirrored to the stages. Start:
  I_ring ≈ 100 µA at V_diff = 0, V(istv) between 0.5 and 1.0 V, so that vr_prop can source and
  sink into `istv` with headroom. f is close to proportional to I_ring, so Δf/f ≈ ΔI/I_ring.
- `vcp`, `vcn`: gates only (no DC current), common mode ≈ 0.9 V, usable V_diff ±0.4 V; f rises
  with v(vcp) − v(vcn); per band ≈ ±25 % over ±0.4 V.
- band = {band2,band1,band0}: 0 slowest (all band caps on), 7 fastest. Step ≈ 22 % (start).
  Top band ≥ 1.0 GHz at slow and bottom ≤ 340 MHz at fast (schematic with wire loads).
- `run` = 0 stops the ring with ckp low through its own latch, with no runt pulse; run = 1 runs.
- `ckp`, `ckn`: complementary outputs; loads are vr_buf (ckp, ckn) and vr_div (ck = ckp).
- ≤ 6 mW.

## vr_prop: `vdd vss up pen trim0 trim1 trim2 trim3 trim4 bst0 bst1 ib istv`
Proportional path: a 1-bit switched current into the ring's starving node `istv`.
- pen = 1: sources +Ip(trim)·boost into istv when up = 1, sinks the same when up = 0.
  pen = 0: both legs off.
- Ip(trim) from 5 nA (trim 0) to 50 nA (trim 31) (Δf_p/f 0.5e-4 to 5e-4 of a 100 µA ring
  current), monotonic, steps as near 8 % as the first cut allows. bst0: ×4; bst1: ×16.
- up comes straight from vr_bbpd's eb (up = eb: speed up when the ring is slow).
- ≤ 0.2 mW.

## vr_dac: `vdd vss d0 d1 d2 d3 d4 d5 fine ien irst ib vcp vcn`
6-bit signed (two's complement, d5 the sign) differential PMOS current DAC into two
cap_mim_m3_1 integrators, a common-mode loop of kit devices holding the integrator common mode
near 0.9 V, and an RC anti-aliasing filter (kit resistor and MIM, pole ≈ 10 MHz) to `vcp`,
`vcn`.
- The differential charging current is d·I_lsb: dV_diff/dt = d·I_lsb/C_int, V_diff the
  integrators' difference. Start: I_lsb ≈ 50 nA full range, I_lsb/8 with fine = 1;
  C_int ≈ 2 pF a side (full scale ±31 LSB ≈ 0.8 V/µs, fine LSB ≈ 3 mV/µs).
- ien = 0: the DAC's steering is off, the integrators hold.
- irst = 1: shorts the integrators (V_diff → 0) and also vcp to vcn at the RC's output; vcp − vcn
  within ±2 mV 1 ns after irst rises.
- Compliance over V_diff ±0.4 V at common mode 0.9 V; drift ≤ 1 mV in 100 µs at 125 °C, DAC on at
  code 0; ≤ 1 mW. Loads: the ring's vcp, vcn inputs.

## vr_bbpd: `vdd vss ref fdiv ib e eb`
Sense-amplifier flip-flop sampling fdiv on ref↑, then a retiming flop on ref↓.
- q = 1 when fdiv rose before ref (ring fast); e = q, eb = not q, both changing just after ref↓
  and held for a whole reference cycle.
- Offset |μ| ≤ 5 ps; right sign for 1 ps ≤ |Δt| ≤ T_ref/2 − 2 ns; ≤ 0.5 mW.
- Loads: e → the logic (a kit buffer input stands for it in benches), eb → vr_prop's up.

## vr_div23, vr_div: `vr_div vdd vss ck run m0 m1 m2 m3 m4 fdiv j0 j1 j2 j3 j4 j5 j6 j7`
Chain of TSPC 2/3 cells (vr_div23) with range extension.
- Ratio N = {m4..m0}, 5 to 20 at least; a new ratio every cycle; m changes just after ref↑ and
  is read about half a T_ref later (the divider latches it away from its change).
- fdiv ≈ 50 % duty (the detector samples its level at ref↑).
- run = 0: divider held in reset, fdiv low; run = 1: counts from reset.
- j0..j7: an 8-bit Johnson counter of fdiv (one bit changes per fdiv rising edge).
- Works to 1.2 × the ring's absolute maximum at every corner; ≤ 2 mW.
- ck load: the ring's ckp.

## vr_buf: `vdd vss ckp ckn clk_out`
Output buffer: ckp, ckn to a single-ended rail-to-rail clk_out, driving a
sky130_fd_sc_hd__clkbuf_16 input plus 100 fF; duty 50 ± 2 % alone; ≤ 4 mW.

## vanramp_logic (rtl/)
Clocked at ref. Inputs: ref, rst_n, e, j[7:0], wr, addr[1:0], wdata[7:0]. Outputs to the
analog: band[2:0], trim[4:0], pen, bst[1:0], d[5:0], fine, ien, irst, m[4:0], run; status: lock,
lol, cal_fail, ramping. See rtl/ for the loop filter's equations.

## Latencies (R10)
The detector's sign reaches vr_prop straight from the retiming flop (½ T_ref after ref↑); the
logic sees e at the next ref↑ and changes d, m and boost just after it. Logic, model and loop
deck use these same latencies.

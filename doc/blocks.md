# vanramp block interfaces

This is the contract that the blocks of the loop are built to: each block's pins, what drives
and loads them, and its first-cut targets. Where a block as built departs from the contract,
its section says so and why. Numbers marked "start" are first-cut targets; measured values are
in doc/datasheet.md, each with the run that made it.

How each block works and how it was sized is in its design notes: doc/bbpd.md (vr_bbpd),
doc/dac.md (vr_dac and vr_prop), doc/div.md (vr_div23 and vr_div), doc/buf.md (vr_buf) and
doc/ring.md (vr_ring, with the buffer's measured figures).

## Common rules

Supply `vdd` is 1.8 V typical (1.71 to 1.89 V) and ground is `vss`; every block has both pins.
Digital control inputs of the analog blocks swing rail to rail; in vr_core each is driven by a
kit buffer (sky130_fd_sc_hd__buf_2) after the logic. Frequencies: f_ref = 50 MHz,
f_out = N·f_ref, N = 8..16 (5..20 while the MASH dithers).

vr_bias sources, through PMOS mirror outputs, 10 µA (start) into the `ib` pin of each of
vr_bbpd, vr_prop, vr_dac and vr_ring. Each of those blocks ends its `ib` in a diode-connected
NMOS to vss (V(ib) ≈ 0.5 to 1.0 V) and mirrors from it. Block benches may feed `ib` from a bench
current source; the loop feeds every block from vr_bias.

## vr_bias

`vdd vss pd ib_bbpd ib_prop ib_dac ib_ring`

Beta multiplier with a kit resistor and a start-up circuit.

| pin | dir | function |
|---|---|---|
| pd | in | 1 powers the block down (outputs off, leakage only); 0 runs it |
| ib_bbpd, ib_prop, ib_dac, ib_ring | out | 10 µA (start) sourced into the `ib` diode of each block |

Starts at every corner on a slow supply ramp; each output 10 µA ± 25 % over corners; ≤ 0.3 mW.

## vr_ring

`vdd vss vcp vcn istv band0 band1 band2 run ib ckp ckn`

Three-stage pseudo-differential current-starved ring, eight switched MIM-capacitor bands, stop
latch.

| pin | dir | function |
|---|---|---|
| vcp, vcn | in | control, gates only (no DC current); common mode ≈ 0.9 V, usable V_diff ±0.4 V; f rises with v(vcp) − v(vcn) |
| istv | in | the master diode's node: I_ring = I0 + gm·(v(vcp) − v(vcn)) + i(istv), mirrored to the stages; vr_prop sources and sinks here |
| band0..band2 | in | band = {band2,band1,band0}: 0 slowest (every band cap on), 7 fastest |
| run | in | 1 runs; 0 stops the ring through its own latch with ckp low and no runt pulse |
| ib | in | 10 µA from vr_bias |
| ckp, ckn | out | complementary outputs; loads are vr_buf (ckp, ckn) and vr_div (ck = ckp) |

- I_ring ≈ 100 µA at V_diff = 0 (start), with V(istv) between 0.5 and 1.0 V so that vr_prop
  can source and sink with headroom. f is close to proportional to I_ring, so
  Δf/f ≈ ΔI/I_ring.
- Per band ≈ ±25 % over ±0.4 V; band step ≈ 22 % (start). Top band ≥ 1.0 GHz at slow and
  bottom ≤ 340 MHz at fast (schematic with wire loads).
- ≤ 6 mW.

## vr_prop

`vdd vss up pen trim0 trim1 trim2 trim3 trim4 bst0 bst1 ib istv`

Proportional path: a 1-bit switched current into the ring's starving node.

| pin | dir | function |
|---|---|---|
| up | in | 1 sources +Ip(trim)·boost into istv, 0 sinks the same; straight from vr_bbpd's eb (up = eb: speed up when the ring is slow) |
| pen | in | 1 enables the path; 0 turns both directions off |
| trim0..trim4 | in | Ip(trim) from 5 nA (trim 0) to 50 nA (trim 31), monotonic, steps as near 8 % as the first cut allows |
| bst0, bst1 | in | boost ×4 (bst0), ×16 (bst1); both set give ×19, which the logic never uses |
| ib | in | 10 µA from vr_bias, into a diode-connected NMOS (V(ib) ≈ 0.6 V) |
| istv | out | current into the ring's master diode, at v(istv) 0.5 to 1.0 V; the block loads istv with gates and switch channels only (its follower's input, ≈ 0.17 pF) |

- Ip from 5 to 50 nA is Δf_p/f of 0.5e-4 to 5e-4 of a 100 µA ring current.
- ≤ 0.2 mW.

## vr_dac

`vdd vss d0 d1 d2 d3 d4 d5 fine ien irst ib vcp vcn`

6-bit signed differential PMOS current DAC into two cap_mim_m3_1 integrators, a common-mode
loop of kit devices holding the integrator common mode near 0.9 V, and an RC anti-aliasing
filter (kit resistor and MIM, pole ≈ 10 MHz) to the ring.

| pin | dir | function |
|---|---|---|
| d0..d5 | in | code d, two's complement, d5 the sign |
| fine | in | 1 selects the fine range, I_lsb/8 |
| ien | in | 0 turns the DAC's steering off and the integrators hold |
| irst | in | 1 shorts the integrators (V_diff → 0) and also vcp to vcn at the RC's output |
| ib | in | 10 µA from vr_bias, into a diode-connected NMOS (V(ib) ≈ 0.6 V) |
| vcp, vcn | out | the RC's outputs, to the ring's control gates |

- The differential charging current is d·I_lsb: dV_diff/dt = d·I_lsb/C_int, V_diff being the
  integrators' difference. Start: I_lsb ≈ 50 nA full range, I_lsb/8 with fine = 1;
  C_int ≈ 2 pF a side (full scale ±31 LSB ≈ 0.8 V/µs, fine LSB ≈ 3 mV/µs).
- vcp − vcn within ±2 mV 1 ns after irst rises.
- Compliance over V_diff ±0.4 V at common mode 0.9 V; drift ≤ 1 mV in 100 µs at 125 °C with
  the DAC on at code 0; ≤ 1 mW.

## vr_bbpd

`vdd vss ref fdiv ib e eb`

Sense-amplifier flip-flop sampling fdiv on ref↑, then a retiming flop on ref↓.

| pin | dir | function |
|---|---|---|
| ref | in | 50 MHz reference, rail to rail, about 50 % duty; ≈ 12 fF (an inverter of 4/4 µm) |
| fdiv | in | vr_div's output, rail to rail, about 50 % duty; the same load as ref |
| ib | in | 10 µA from vr_bias, ended in a diode-connected NMOS (V(ib) ≈ 0.8 V) |
| e | out | q: 1 when fdiv rose before ref (the ring is fast); to the logic (a kit buffer input stands for it in benches) |
| eb | out | not q; to vr_prop's up |

- e and eb change just after ref↓ and hold for a whole reference cycle.
- Offset |μ| ≤ 5 ps; right sign for 1 ps ≤ |Δt| ≤ T_ref/2 − 2 ns; ≤ 0.5 mW.

As built, nothing mirrors from ib: the detector is clocked CMOS and compares fdiv with its own
complement, so it needs neither a bias current nor a reference level. ib is still ended in its
diode, so that vr_bias sees the same load at every block.

## vr_div23

`vdd vss ck p px mib hb o mob`

TSPC divider cell of vr_div's chain: it divides by 2 outside its modulus window and by
2 + p + px in it.

| pin | dir | function |
|---|---|---|
| ck | in | clock, rising edge |
| p | in | program bit: one more ck period in the modulus window |
| px | in | second program bit, one period more again; the front cell of vr_div uses it for odd ratios, the other cells tie it to vss |
| mib | in | modulus in, active low: the next cell's mob, vss for the last cell |
| hb | in | hold, active low: forces o = 0, mob = 0 and the second swallow off at once, with ck running or not |
| o | out | divided clock, to the next cell's ck |
| mob | out | modulus out, active low, to the previous cell's mib |

As built, the cell has a second program bit px (it divides by 2, 3 or 4), a hold input hb and
active-low modulus ports, where the contract names a plain 2/3 cell. The modulus ports feed
NOR-form TSPC first stages directly, so the chain's tightest path has no inverter. The held
state is the one that every counting cell is in during the last ck period of a half, so a cell
released from hold joins the chain in step.

## vr_div

`vdd vss ck run m0 m1 m2 m3 m4 fdiv j0 j1 j2 j3 j4 j5 j6 j7`

Chain of vr_div23 cells with range extension, an SR-latched fdiv and a Johnson count.

| pin | dir | function |
|---|---|---|
| ck | in | the ring's ckp; one inverter of 1.5/0.75 µm, about 4 fF |
| run | in | 1 counts from reset; 0 holds every cell in reset with fdiv low and j = 0 |
| m0..m4 | in | ratio N = {m4 m3 m2 m1 m0}, 5 to 20 at least, a new ratio every cycle |
| fdiv | out | divided clock, about 50 % duty, to vr_bbpd (the detector samples its level at ref↑) |
| j0..j7 | out | 8-bit Johnson count of fdiv to the logic's synchronisers: one bit changes per fdiv rising edge, 00000000 in reset |

- m changes just after ref↑ and is read about half a T_ref later (the divider latches it away
  from its change).
- Works to 1.2 × the ring's absolute maximum at every corner; ≤ 2 mW.

As built:
- Three vr_div23 cells, not four: the chain counts half-cycles, and A = ⌊N/2⌋ ≤ 15.
- m written just after rising edge k of fdiv sets the cycle from edge k+1 to edge k+2, one
  cycle later than the contract. The m present while run = 0 sets the first cycle.
- run must rise while ck is low, 0.2 ns or more before the next rising edge of ck; fdiv first
  rises at that edge.
- fdiv is high for ⌊N/2⌋ and low for ⌈N/2⌉ input periods: 40 % at N = 5, 50 % at even N.

## vr_buf

`vdd vss ckp ckn clk_out`

Output buffer from the ring's complementary outputs to a single-ended rail-to-rail clock.

| pin | dir | function |
|---|---|---|
| ckp, ckn | in | the ring's outputs; about 4 fF each, equal on both |
| clk_out | out | in phase with ckp; drives a sky130_fd_sc_hd__clkbuf_16 input plus 100 fF |

Duty 50 ± 2 % alone; ≤ 4 mW.

## vr_core

`vdd vss ref clk_out ref_l e_l j0_l..j7_l l_band0..l_band2 l_trim0..l_trim4 l_pen l_bst0 l_bst1
l_d0..l_d5 l_fine l_ien l_irst l_m0..l_m4 l_run`

The analog blocks wired together, with kit buffers on every pin that faces the logic. The
logic sits outside vr_core; the buf_1 cells on its outputs stand for the logic's input pins.

| pin | dir | function |
|---|---|---|
| ref | in | 50 MHz reference from the tile's clock tree |
| clk_out | out | output clock, into the tile's clkbuf_16 outside this cell |
| ref_l, e_l | out | reference and detector bit to the logic, each through a kit buf_1 |
| j0_l..j7_l | out | Johnson count of fdiv to the logic, each through a kit buf_1 |
| l_band*, l_trim*, l_pen, l_bst*, l_d*, l_fine, l_ien, l_irst, l_m*, l_run | in | the logic's outputs, each through a kit buf_2 to its block, as the logic's own output drivers will be |

- vr_bias runs whenever vdd is up (pd tied to vss).
- up = eb goes straight from the detector's retiming flop to vr_prop; the proportional sign
  never passes through the logic.
- d, fine, ien and irst leave one flop edge through matched buffers.

## vanramp_logic (rtl/)

Clocked at ref. Inputs: ref (the port `refclk`, since `ref` is a reserved word of
SystemVerilog), rst_n, e, j[7:0], wr, addr[1:0], wdata[7:0]. Outputs to the analog:
band[2:0], trim[4:0], pen, bst[1:0], d[5:0], fine, ien, irst, m[4:0], run; status: lock, lol,
cal_fail, ramping, trim_end. The port table and registers are in doc/rtl.md.

## Latencies

The detector's sign reaches vr_prop straight from the retiming flop, ½ T_ref after ref↑; the
logic sees e at the next ref↑ and changes d, m and boost just after it. The logic, the model
and the loop deck use these same latencies.

# vr_dac and vr_prop: design notes

Schematics of kit devices only (no layout, no extraction). Every figure below names the run
that made it; all runs are `signoff sim` from the project root, one bench and one corner at a time,
unless said otherwise.

## Files
- analog/vr_dac.spice, analog/vr_prop.spice (blocks)
- bench/dac.sp + bench/dac_post.py, bench/prop.sp + bench/prop_post.py (decks and the post
  scripts that print the figures; `post = ...` added to both [[bench]] blocks in
  signoff/vanramp.toml)

## vr_dac: design in short
64 PMOS units (W=2 L=8): five binary cells, a sign cell built as a copy of them plus one
unit, and one extra unit always to in (offset binary inside, code 0 balanced). Each cell's
two switches steer its units to one of two bus nodes, cpb and cnb, and one cascode per side
(W=2 L=0.5) carries each bus into its integrator. The switches first sat below per-cell
cascodes, directly on the integrators; that form moved 1.6 % of V_diff from one integrator to
the other at every code change (doc/failures.md, loop entries 10 and 11). 2 pF MIM integrators, a current-mode CM loop (two degenerated lvt NMOS pairs
against vref = vdd/2, their summed current mirrored to two cascoded NMOS sinks), 16 kOhm /
1 pF RC to vcp/vcn, lvt transmission gates for irst. I_u = 37.5 nA (full), 4.7 nA (fine).

## vr_prop: design in short
Trim: Ip = I0 * g^trim, g = 10^(1/31), from a chain of five switched mirrors (one per trim
bit, ratios 14/13, 29/25, 35/26, 29/16, 23/7) at 1..10 uA, divided by 200 into the output
units. Boost: legs of 1, 3 and 15 units on each side. Every leg runs all the time and is
steered to istv or to a dump node that a 5-transistor OTA follower holds at v(istv).
Steering pairs work as current-steering cells (switch on = saturated, its channel charge on
the leg's node): source pairs lvt PMOS gated vswl..vdd, sink pairs lvt NMOS gated 0..vsw,
with vsw ~ v(istv) + 0.5 V and vswl ~ v(istv) - 0.46 V made by followers of dump; regular-Vt
overlap dummies on istv gated by the opposite signals.

## Measured figures with the bus cascodes (schematic, nominal, no mismatch)

`signoff sim signoff/vanramp.toml dac --corner tt|slow|fast` (17 minutes a corner, most of
it run 6):

| figure | tt | slow | fast |
|---|---|---|---|
| lsb_fine_mv_per_us | 3.160 | 2.765 | 3.484 |
| lsb_full_mv_per_us | 24.94 | 21.77 | 27.48 |
| fs_v_per_us (+31, full) | 0.772 | 0.674 | 0.851 |
| dnl_max_lsb (fine) | 0.0016 | 0.0104 | 0.0014 |
| compliance_v | 1.20 | 1.05 | 1.33 |
| irst_mv | 0.065 | 0.844 | 0.0014 |
| drift_mv_100us (gmin 1e-15, worst start) | 0.80 | 0.62 | 1.17 |
| hold_mv_per_us | −0.044 | −0.008 | −0.013 |
| change_err_max_lsb (run 6) | 2.18 | 1.95 | 2.46 |

Error per code change (run 6), in fine LSB-cycles, at V_diff +0.4 V / 0 / −0.4 V:

| pair | tt | slow | fast |
|---|---|---|---|
| 0 ↔ +1 | 0.40 / 0.43 / 0.46 | 0.32 / 0.36 / 0.40 | 0.53 / 0.55 / 0.58 |
| 0 ↔ −1 | 0.75 / 1.46 / 2.18 | 0.40 / 1.23 / 1.95 | 1.14 / 1.77 / 2.46 |
| −1 ↔ +1 | −0.02 / 0.68 / 1.39 | −0.32 / 0.49 / 1.20 | 0.24 / 0.86 / 1.54 |
| +4 ↔ −4 | −0.78 / −0.14 / 0.51 | −0.82 / −0.07 / 0.58 | −0.83 / −0.28 / 0.34 |
| random, −4..4 | 0.57 / 1.08 / 1.60 | 0.28 / 0.90 / 1.44 | 0.78 / 1.21 / 1.69 |

The part that follows V_diff is about −1.7 LSB-cycles per volt for −1 ↔ +1, fifty times
less than with the switches on the integrators (−82 LSB-cycles at +0.4 V, scratch bench at
tt). What is left does not depend on V_diff and changes sign with the polarity of a cell's
steering: the cells whose ip switch is driven by the NAND gain about +0.4 a change and the sign
cell loses, so the switches' gate edges, which reach the two switches of a cell through
different paths, are the likely cause. The review's budget is 0.1 LSB-cycle a change; it is
not met yet.

## Measured figures of the first netlist (switches on the integrators)

`signoff sim signoff/vanramp.toml dac --corner tt|slow|fast` (about 70 s a corner):

| figure | tt | slow | fast |
|---|---|---|---|
| lsb_fine_mv_per_us | 3.126 | 2.737 | 3.444 |
| lsb_full_mv_per_us | 24.88 | 21.71 | 27.41 |
| fs_v_per_us (+31, full) | 0.771 | 0.673 | 0.850 |
| full_over_fine | 7.960 | 7.934 | 7.959 |
| monotonic (fine; full too) | 1 | 1 | 1 |
| dnl_max_lsb (fine) | 0.0036 | 0.0131 | 0.0039 |
| compliance_v | 1.16 | 0.98 | 1.33 |
| irst_mv | 0.068 | 0.850 | 0.0021 |
| cm_v (vref = vdd/2) | 0.893 | 0.847 | 0.938 |
| drift_mv_100us (gmin 1e-15; worst of starts +0.4, 0, -0.35 V) | 0.490 | 0.362 | 0.778 |
| drift_z_mv (from V_diff = 0) | -0.0001 | -0.0001 | -0.0002 |
| drift_gmin_mv_100us (ngspice's default gmin) | 1.30 | 1.02 | 1.61 |
| hold_mv_per_us (ien = 0 at code +31) | 0.025 | 0.021 | 0.017 |
| power_mw (code 0, fine; ib's 10 uA not included) | 0.0149 | 0.0138 | 0.0165 |

`signoff sim signoff/vanramp.toml dac --corner tt --samples 3` (mismatch, 3 samples):
lsb_fine 3.06..3.15 mV/us, monotonic 1 in all three, dnl_max_lsb 0.15..0.44,
offset_fine_lsb (code 0) -0.23..-0.02, full_over_fine 7.83..8.16, cm_v 0.889..0.899,
drift_z_mv -71..-7 (the code-0 offset integrating: the logic's learned leakage term has to
carry it, R8), hold_mv_per_us -4.5..-1.0.

V(ib): 0.58 / 0.54 / 0.60 V at tt / slow / fast (0.59 sf_cold, 0.67 fs_cold), from an op
of the block alone in a scratch folder (not a signoff run).

`signoff sim signoff/vanramp.toml prop --corner tt|slow|fast` (about 3.5 min a corner):

| figure | tt | slow | fast |
|---|---|---|---|
| ip_min_na (trim 0, source; sink) | 5.11; 5.36 | 5.15; 5.50 | 5.10; 5.34 |
| ip_max_na (trim 31, source; sink) | 50.4; 51.1 | 50.7; 51.5 | 50.4; 51.0 |
| step_max_pct / step_min_pct | 8.54 / 7.43 | 9.20 / 7.09 | 8.52 / 7.44 |
| monotonic | 1 | 1 | 1 |
| boost4 (mean; worst) | 3.993; 3.987 | 3.992; 3.970 | 3.993; 3.986 |
| boost16 (mean; worst) | 15.91; 15.82 | 15.90; 15.72 | 15.90; 15.81 |
| mismatch_pct (source vs sink, every code and boost) | 4.85 | 6.52 | 4.71 |
| comp_err_pct (v(istv) 0.51..1.02 / 0.44..1.07 / 0.56..0.99 V) | 4.43 | 4.53 | 4.16 |
| off_na (pen = 0) | 0.069 | 0.113 | 0.060 |
| pump_t0_na (net current that toggling adds, trim 0) | 0.20 | 0.22 | 0.20 |
| kick_t0_fc (charge an up edge adds, the down edge takes back) | 0.040 | 0.014 | 0.057 |
| power_mw (trim 31, x16) | 0.079 | 0.075 | 0.083 |

The fast-corner kick figures above come from the post script rerun on that run's own files
after a sign fix in kick_*_fc (`python3 bench/prop_post.py build/signoff/vanramp.sim.prop/spec/prop/fast`);
tt and slow were rerun whole with the fixed script. Adding mult= (below) left the tt
figures unchanged to the last digit (rerun).

`signoff sim signoff/vanramp.toml prop --corner tt --samples 3` (mismatch, 3 samples):
ip_min 4.73..5.32 nA, ip_max 47.6..51.8 nA, steps 6.9..9.8 %, monotonic 1 in all three,
boost4 3.90..4.15 (worst 3.87..4.21), boost16 15.6..16.3 (worst 15.4..17.3),
mismatch_pct 5.8..12.5 (one sample over 10 %), pump_t0_na 0.14..0.58, kick_t0_fc 0.03..0.05.

V(ib) of vr_prop: 0.64 / 0.62 / 0.65 V at tt / slow / fast; vsw - v(istv) 0.50 / 0.47 /
0.49 V and v(istv) - vswl 0.48 / 0.47 / 0.44 V (op of the block alone in a scratch folder).

For the ring and the loop: vr_prop loads istv with the gate of its OTA input (lvt
PMOS W=20 L=1, ~0.17 pF) and the steering switches; no DC current. The stand-in for the
ring's master diode is an nfet W=20 L=0.5 at 100 uA (0.74 V at tt); vr_ring's draft diode
(W=4 L=0.5) sits at 0.94 V, inside the tested 0.5..1.0 V.

## Design failures (cause, fix)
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

## Left undone, open
- vr_prop's residual kick (+0.04 fC at tt, against Ip x T_ref = 0.1 fC at trim 0) and net
  toggling current (~0.2 nA) are measured but not nulled over corners; the loop model
  should carry them (kick_t0_fc, pump_t0_na).
- vr_prop's source/sink match under mismatch: 12.5 % in one of three samples (nominal 4.7 to
  6.5 %). The x1 legs are single W=0.5 L=4 devices; W=1 L=8 output units (and F, G with
  them) would halve it, at 4x the diode F's settling time (~0.6 us at trim 0), which the
  bench's 2 us half windows would then have to follow. Not done.
- Mismatch runs are 3 samples at tt only.
- Neither block is drawn; no wire-load estimates were added (no C elements in either block).
- vr_dac's power excludes the 10 uA ib (spent in vr_bias); vr_prop's likewise.
- Both benches use bench current sources on ib (fixtures until vr_bias is wired in).

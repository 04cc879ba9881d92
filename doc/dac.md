# vr_dac and vr_prop: design notes

Both blocks are schematics of kit devices, not yet drawn or extracted. Their benches are
bench/dac.sp and bench/prop.sp; signoff/vanramp.toml runs bench/dac_post.py and
bench/prop_post.py after them to print the figures. Both benches take `ib` from vr_bias, whose
other outputs end in diode loads, and put vr_bias on the buffers' supply, so that `vdd` carries
the block alone. Every figure below names the run that made it; all runs are `signoff sim` from
the project root, one bench and one corner at a time, unless said otherwise. The pins are in
the block interfaces.

## vr_dac

### Transfer

The code d is turned into offset binary inside the block (b5 = not d5, b4..b0 = d4..d0). Cell k
holds 2^k PMOS units (W=2 L=8) and is steered to the ip bus when b_k = 1, else to the in bus;
one extra unit always goes to in. With 64 units in all and the common-mode loop sinking 32
units a side, I(ip) − I(in) = 2·d·I_u, so

dV_diff/dt = 2·d·I_u / C, with V_diff = v(ip) − v(in),

where C is everything that a side's ramp charges: the 2 pF integrator, the RC's 1 pF and the
ring's gates, about 3.07 pF. I_u is 1/200 of `ib` in the full range (fine = 0) and 1/1600 in the
fine range (fine = 1), 37.5 nA and 4.7 nA at 10 µA.

### Cells and switches

Each cell's two PMOS switches steer its units to one of two bus nodes, cpb and cnb, and one
lvt cascode per side (W=2 L=0.5) carries each bus into its integrator. The bus cascodes carry
32 ± d units and never turn off, so V_diff reaches the buses divided by their gain, and no
switched node sees V_diff.

The switches are lvt PMOS (W=0.84 L=0.35) run in saturation, with their sources on the unit
drains. A switch that is on holds its cell's node x_k at v(vswl) plus its own gate-source
voltage, whichever bus it feeds, so a unit drain never hangs on a bus and the bus nodes carry
only switch drains. The gates swing between vdd (off) and the low rail vswl (on), which puts a
switch at cell 0's current about 0.15 V above its bus, and the unit sources 0.2 to 0.35 V
below vdd. With the gates swung rail to rail, the switches sat in triode, their channel and
overlap charge (about 0.3 fC a switch) moved from one bus to the other at each change, and the
unit drains hung on the buses through them (about 46 fF behind a cascode at 150 nA).

Each bus carries, for every switch on it, a dummy of regular Vt (W=0.42 L=0.35, drain and source
on the bus) gated as the same cell's other switch. Every gate edge that couples into a bus then
meets an opposite edge on the same bus. Regular Vt keeps the dummies off over the whole swing.
lvt dummies of the same size, weakly on at vswl, made every error two to three times larger
(failures below).

The steering logic of cell k is s_k = nand(ien, d_k) and sb_k = not s_k, rail to rail; s_k
reaches the drivers through an always-on transmission gate (ds_k), about one inverter's delay,
so that ds_k and sb_k move together. Two PMOS-only level drivers make the switch gates: gp_k
(the ip switch) is pulled up by sb_k and pulled down to vswl by ds_k, gn_k the other way round.
Since vswl sits above 1 V, a PMOS pulls down to it fully with its gate at vss, where an NMOS
with its source there would not turn on. ien = 0 gives s_k = 1 in every cell, offset binary
100000, which is code 0 with every cell still running.

The sign cell is a copy of cells 0 to 4 plus one unit, six switch pairs, so that at code 0 the
two buses draw on mirror images of each other (failure 5 below). Its driver is six times cell
0's. Every multi-unit device carries mult= equal to m=, because the kit scales its mismatch by
the subcircuit's mult (failure 14).

### Bias, on level and common mode

ib ends in a diode of 200 units of 50 nA. The reference for 32 DAC units takes 0.15 µA always
and 1.05 µA more in the full range. Its leg is a copy of a cell: the reference units, two
on-switches at vswl and a bus cascode, so that the units' Vds is the reference's. A cascode from
vref puts its NMOS side where the common-mode pairs' sources sit, so the reference and the
common-mode tails see the same Vds and their ratio holds over corners.

The bus cascodes' gate pcas comes from an lvt diode at 1.2 µA followed by 417 kΩ (0.5 V), which
leaves about 0.4 V (full range) and 0.5 V (fine range) between vdd and the buses at tt. The on
level vswl comes from a second lvt diode and 84 kΩ, so it lies about 0.4 V above pcas. An lvt
PMOS diode at 1.2 µA shifts that node down and an lvt PMOS follower of 64 times its size at
64 times its current (77 µA) shifts it back up, so vswl equals the tap without an offset of its
own and tracks the bus cascodes over corners. The follower sinks the charge that the falling
gates dump into vswl at each code change, and 4 pF holds vswl within a few mV of it.

| op at code +17, V | tt | slow | fast | sf_cold | fs_cold |
|---|---|---|---|---|---|
| vswl | 1.214 | 1.139 | 1.312 | 0.917 | 1.220 |
| switch above its bus, cell 0, fine range | 0.151 | 0.193 | 0.117 | 0.122 | 0.105 |
| unit Vds, cell 4, full range | 0.177 | 0.211 | 0.165 | 0.116 | 0.134 |

(op of the block alone on vr_bias in a scratch deck, not a signoff bench.)

The common-mode loop senses with two lvt NMOS pairs, ip against vref and in against vref, each
degenerated by 500 kΩ between split 0.6 µA tails and linear over ±0.3 V. The drains of the ip
and in devices are summed at node x; at a common mode of vref, I(x) = 1.2 µA for any V_diff,
since the pairs are odd about vref. I(x) is mirrored into the cascoded diode mnd, whose gate
drives the two cascoded sinks: each sinks I(x) in the full range and I(x)/8 in the fine range
(seven more mnd devices switched in), that is 32 units. The integrators close the loop with a
pole at DC; its unity gain is about 90 kHz in the full range and 11 kHz in the fine range.

The RC to the ring is 16 kΩ into 1 pF plus the ring's gates, about 10 MHz. irst closes lvt
transmission gates across ip–in and across vcp–vcn, lvt for a low on-resistance at mid-rail
and at 1.71 V.

### Bench

The dac bench drives every control pin from a source through a kit buffer (sky130_fd_sc_hd__buf_2)
and loads vcp and vcn with the gates of two lvt W=8 L=1 devices, the ring's input pair. Its
runs, in order:

| run | what it does | file |
|---|---|---|
| irst | irst rises at 20 ns from V_diff = +0.4 V | dac_irst.txt |
| fine | fine range, 10 µs at code 0, then each code for 1 µs (0..31, −32..−1), irst for the first 60 ns of each | dac_fine.txt |
| full | the same in the full range, 2 µs lead-in, 0.25 µs a code | dac_full.txt |
| comp | full range, −31, +31, −31, then ien = 0 at +31 | dac_comp.txt |
| drift | fine range, code 0, 110 µs from +0.4 V, 0 and about −0.35 V; at ngspice's default gmin and at 1e-15 | dac_drift_*.txt |
| steps | fine range, the code changed every 20 ns from +0.4 V, 0 and −0.4 V, chgtol 1e-16 | dac_steps_0, _1, _2 |
| ring | vr_ring on the same vr_bias, each band at V_diff −0.4, 0 and +0.4 V through the RC's 16 kΩ, with vr_buf, the tile's clkbuf_16 and 100 fF, and vr_div's input stage as loads | dac_ring.txt |

The steps runs hold 0, +1, −1, +4 and −4 for six cycles each; then 0/+1, 0/−1 and +4/−4, each
code held two cycles, eight times over; then 40 codes in −4..4 (Python's random.seed(7),
randint(−4, 4)) one cycle each; then 0. Before the sequence, 50 nA is driven into vcp and out of
vcn for 80 ns, a known charge for the RC's share of the capacitance.

| figure | definition |
|---|---|
| lsb_fine_mv_per_us, lsb_full_mv_per_us | slope of V_diff per code, through the end points −31 and +31 (the slope of each code's window from 0.2 to 0.95 µs, fine; 0.1 to 0.24 µs, full) |
| monotonic, monotonic_full | 1 if the slope rises at every code from −31 to +31 |
| dnl_max_lsb, dnl_full_max_lsb | largest \|step/LSB − 1\| over −31..+31 |
| offset_fine_lsb | slope at code 0 in fine LSBs |
| fs_v_per_us, fs_neg_v_per_us | slope at +31 and −31, full range |
| compliance_v | largest \|V_diff\| up to which the full-range slope at ±31 stays within 10 % of its value at V_diff = 0 (compliance_swept_v: how far the run went) |
| hold_mv_per_us | slope with ien = 0 while the code is +31 |
| irst_mv | \|vcp − vcn\| 1 ns after irst crosses vdd/2 at the pin, from V_diff = 0.4 V |
| drift_mv_100us | largest \|change of V_diff\| from 10 to 110 µs at code 0 over the three starts (drift_p_mv, drift_z_mv, drift_m_mv), gmin 1e-15; drift_gmin_* the same at ngspice's default gmin |
| cm_v | (vcp + vcn)/2 after 110 µs at code 0, from V_diff = 0 |
| power_mw | mean supply power of the block over 10..110 µs at code 0, fine range (ib's current is vr_bias's) |
| steps_rc_share_S | α = C_rc/(C_int + C_rc), fitted so that v_int − α·(v_int − v_rc) ramps straight through the calibration current, v_int = v(ip) − v(in), v_rc = vcp − vcn |
| change_err_K_S | the charge error of a code change, in fine LSB-cycles (one fine LSB held 20 ns), on the whole charge v_int − α·(v_int − v_rc): what it gains from the change to the next change less the new code's rate over that time. The change acts from the moment the DAC's d0 pin crosses half its swing (steps_pin_delay_S_ps after the source's edge). K is the direction: z_p1 (0 → +1), p1_z, z_m1, m1_z, p4_m4 (+4 → −4), m4_p4, each the mean of its pairs' changes less the first two, and rand, the random part's change of largest \|error\| (signed). S is the start: p (+0.4 V), z (0), m (−0.4 V). Rates: each hold's from its cycles 1.5 to 5.5, the line through them for other codes |
| settle_ns_K_S | the longest time, over the changes of K, after which the error so far stays within 0.1 LSB-cycle of its final value |
| change_err_max_lsb, settle_max_ns | the largest \|change_err\| and settle_ns of them all |
| ring_gain_min_mhz_per_v | the least of each band's two half gains, (f(0) − f(−0.4 V))/0.4 V and (f(+0.4 V) − f(0))/0.4 V, from the ring run's frequencies over ckp's rises 2 to 5 |
| full_scale_mhz_us | the smaller of \|fs_v_per_us\| and \|fs_neg_v_per_us\| times ring_gain_min_mhz_per_v |

The RC's share is needed because v(ip) − v(in) alone is not the DAC's charge: after a change the
integrators ramp at the new rate over 2 pF until the RC's 1 pF catches up (about 11 ns), so the
integrators alone show an error of the change's own sign, about 0.27 LSB-cycle a code, that no
charge carries. An error per direction also holds a pure delay: a change acting t late reads
−(new − old)·t/20 ns.

## vr_prop

### Trim

Ip = I0·g^trim with g = 10^(1/31) = 1.0771: 7.7 % a step and 10:1 over trim 0..31. A chain of
five switched current mirrors, one per trim bit, makes it: bit k multiplies the chain's current
by g^(2^k) or by 1. Each stage is a diode of D units and an output of D units, plus N − D units
switched in by the bit.

| bit | N/D | NMOS or PMOS stage |
|---|---|---|
| trim0 | 14/13 | NMOS, mirrors ib |
| trim1 | 29/25 | PMOS |
| trim2 | 35/26 | NMOS |
| trim3 | 29/16 | PMOS |
| trim4 | 23/7 | NMOS, into the PMOS diode F |

Each ratio is within 0.12 % of its g^(2^k), so every step is the same ratio by device counts
alone and the code is monotonic by construction. A switched group has its switch at its drain:
off, the drain falls to the source and the group carries nothing, and both groups of a stage
drain into the same node at the same Vds. The chain's units are long (NMOS W=0.5 L=8, PMOS W=1
L=8) for matching and output resistance, since each stage's output moves with the next diode's
Vgs as the code changes. The chain runs at 1.0 to 10 µA (trim 0 to 31), and the diode F, of 200
output units, gives Ip = I_chain/200 = 5 to 50 nA a unit.

### Boost and output units

Source and sink each have three legs of 1, 3 and 15 units: ×1 is leg 1, ×4 (bst0) legs 1 and 3,
×16 (bst1) legs 1 and 15; bst0 and bst1 together give ×19. The output units are W=0.5 L=4,
which holds a leg's current within a few % over v(istv) 0.5 to 1.0 V while the diode F still
settles in about 0.15 µs at trim 0.

### Steering

Every leg runs all the time and is steered by a pair of switches either to istv or to a dump
node, which a follower holds at v(istv), so a leg's node never swings. The follower is a
PMOS-input five-transistor OTA in unity gain with a 10 µA tail; it holds v(dump) within a few mV
of v(istv) while taking up to about 1 µA from the dumped legs (1/gm ≈ 7 kΩ).

The pairs work as current-steering cells. The switch that is on runs in saturation with its
source on the leg's node, so its channel charge goes to and from the leg's node and not to istv
or dump, and istv sees only the overlap charge, the same in and out. Source legs use lvt PMOS
pairs, on with the gate at vswl and off at vdd; sink legs use lvt NMOS pairs, on at vsw and off
at vss. vsw, about v(istv) + 0.5 V, comes from a PMOS lvt follower of dump in its own n-well (no
body effect); vswl, about v(istv) − 0.46 V, from an NMOS lvt follower of dump. Both track
v(istv) and draw nothing from dump. A scan of the sink switches' on-level put the null of the
charge into istv at v(istv) + 0.45 to 0.55 V at tt, slow and fast.

Both the source and the sink switch's gates fall when up rises, and each couples its drain
overlap into istv. Overlap dummies give it back: half-width devices of regular Vt with drain
and source on istv, gated by the opposite signals. Regular Vt keeps them off over the whole
swing, so they add no channel charge.

Two simpler forms were rejected. Switching a leg off leaves charge on its node that bleeds into
istv for microseconds after each turn-off. Full-swing steering with the switches in triode
splits each switch's channel charge between istv and the leg's node and leaves about 0.2 fC in
istv at each toggle. Both are many times Ip·T_ref = 0.1 fC at trim 0.

### Bench

The prop bench drives every control pin through a kit buffer and loads istv with an ammeter (a
0 V source) and a stand-in for the ring's master diode, a diode-connected nfet W=20 L=0.5 fed
100 µA from its own supply (about 0.75 V). Its runs: the trim count 0..31 in windows of 4 µs at
×1, ×4 and ×16, up = 1 for the first half of each window; pen = 0 at ×16, trim 31, with up
toggling every 20 ns; ×1 with up toggling every 20 ns at trim 0 and then trim 31; and the
static currents at trim 31 ×16 and trim 0 ×1 with the stand-in fed 100 µA, 1 µA and 800 µA.
Currents are means over the simulator's own steps in the last 0.5 µs of each half window
(up = 1: source, up = 0: sink).

| figure | definition |
|---|---|
| ip_min_na, ip_max_na | source current at trim 0 and trim 31, ×1 |
| step_max_pct, step_min_pct | largest and smallest step between adjacent trim codes, ×1, source and sink; monotonic 1 if every step is above 0 |
| boost4, boost16 | mean over the 32 codes of I(×4)/I(×1) and I(×16)/I(×1), source and sink; boost4_worst, boost16_worst the ratio farthest from 4 or 16 |
| mismatch_pct | largest \|I_source − I_sink\| / mean over every code and boost |
| off_na | largest \|current\| into istv with pen = 0 |
| dyn_src_err_pct, dyn_snk_err_pct | charge per 20 ns half cycle with up toggling against the static current times 20 ns, the larger of trim 0 and trim 31 |
| pump_t0_na, kick_t0_fc | the net current that toggling adds, and the charge that an up edge adds and the next down edge takes back, trim 0 |
| comp_err_pct | largest change of Ip (trim 31 ×16 and trim 0 ×1, both signs) with the stand-in at 1 µA or 800 µA against 100 µA; istv_lo_v, istv_hi_v the voltages reached |
| power_mw | supply power of the block at trim 31, ×16, up |

## Measured figures

Schematic, nominal devices, `ib` from vr_bias (10.90 µA at tt, 11.65 µA at slow, 10.86 µA at
fast, from the bias bench in the datasheet), so every current and slope below is that much
above its 10 µA design value.

### vr_dac

The dac bench did not finish at tt: `signoff sim signoff/vanramp.toml dac --corner tt` was
stopped at signoff's 30-minute limit (tripled) during its second steps run, after 60 minutes
with the model bench beside it, and a first run of the same netlist and deck was stopped by
hand in its steps runs. The steps runs carry the stopped ring in their netlist and take 15
minutes or more each; the bench's limit is now 150 minutes. Its runs irst to drift, from the
run stopped by hand (the post script's functions on its files):

| figure | tt |
|---|---|
| lsb_fine_mv_per_us | 3.466 |
| lsb_full_mv_per_us | 27.59 |
| fs_v_per_us / fs_neg_v_per_us | 0.855 / −0.855 |
| monotonic, monotonic_full | 1, 1 |
| dnl_max_lsb / dnl_full_max_lsb | 0.026 / 0.078 |
| compliance_v | 1.29 |
| irst_mv | 0.065 |
| cm_v | 0.894 |
| drift_mv_100us (gmin 1e-15; default gmin) | 0.87; 0.99 |
| hold_mv_per_us | 0.003 |
| power_mw | 0.185 |

The power is mostly vswl's follower (77 µA); the netlist before drew 0.015 mW.

Error per code change in fine LSB-cycles and, in parentheses, the settling time to within 0.1
LSB-cycle (the post script's functions on the steps run from V_diff +0.4 V of the same
command, and on the scratch deck of the steps run at V_diff 0, attempt 2 in Design failures,
entry 20, before the pull-downs to vswl became lvt):

| change | +0.4 V | 0 |
|---|---|---|
| 0 → +1 | −0.024 (0) | −0.008 (0) |
| +1 → 0 | −0.019 (0) | +0.009 (0) |
| 0 → −1 | −0.713 (24.3 ns) | +0.100 (0.1 ns) |
| −1 → 0 | −0.827 (26.0 ns) | +0.032 (0) |
| +4 → −4 | −0.023 (22.7 ns) | +0.707 (6.7 ns) |
| −4 → +4 | −1.329 (23.6 ns) | −0.674 (6.3 ns) |
| random, worst | −1.277 (24.8 ns) | −0.733 (9.2 ns) |

The RC's share fits as 0.350 and the d0 pin crosses 142 ps after the source's edge. A scratch
run of the deck's ring part at tt, bands 0 and 7 only, gave band 0 330, 431 and 523 MHz at
V_diff −0.4, 0 and +0.4 V (half gains 254 and 229 MHz/V) and band 7 1064, 1358 and 1609 MHz, so
the full scale there is about 0.855 V/µs × 229 MHz/V = 196 MHz/µs. The runs at slow and fast
were not made.

The netlist before the saturated switches (rail-to-rail gates, switches in triode) gave, in the
same measurement at tt and V_diff 0, −2.71 (0 → +1), +3.41 (+1 → 0), +3.12 (0 → −1), −3.18
(−1 → 0), +9.57 (+4 → −4) and −10.13 (−4 → +4) fine LSB-cycles, none settled within 32 ns
(scratch deck of the steps run; Design failures, vr_dac and vr_prop, entry 16).

### vr_dac at slow and fast

`signoff sim signoff/vanramp.toml dac --corner C`, C = slow and fast, on commit 3412c1e's
netlists, each ran whole in about 2 hours beside other runs. Error per code change in fine
LSB-cycles, the worst of each direction over V_diff +0.4, 0 and −0.4 V (at slow −0.34 V, the
integrators' reach there), and the longest settling:

| figure | slow | fast |
|---|---|---|
| lsb_fine_mv_per_us, lsb_full_mv_per_us | 2.684, 21.30 | 3.465, 27.59 |
| fs_v_per_us | 0.660 | 0.855 |
| ring_gain_min_mhz_per_v (band 0) | 135.5 | 327.7 |
| full_scale_mhz_us | 89.5 | 280.2 |
| 0 ↔ ±1 at V_diff 0 | −0.086 to +0.206 | −0.022 to +0.102 |
| 0 ↔ −1 at ±0.4 V | −1.46 to +1.11 | −0.79 to +1.08 |
| +4 ↔ −4, worst | −2.18 (−4 → +4 at +0.4 V) | +1.28 (+4 → −4 at −0.4 V) |
| random sequence, worst | −1.95 | −1.15 |
| change_err_max_lsb, settle_max_ns | 2.18, 33.1 | 1.28, 27.9 |
| irst_mv | 0.845 | 0.0015 |
| drift_mv_100us | 0.64 | 1.09 |
| power_mw | 0.158 | 0.177 |

The change budget of 0.1 fine LSB-cycle and 2 ns is missed at both, as at tt, and by most at
slow, where the bus pole is slowest. The full scale misses R35's 150 MHz/µs at slow: there the
ring's band 0 gains only 135.5 MHz/V at its flattest point, against about 229 MHz/V at tt, while
the DAC's full scale falls with vr_bias's current to 0.66 V/µs. A ramp at 100 MHz/µs in band 0
at slow is therefore out of the DAC's reach.

### vr_dac in the loop

`signoff sim signoff/vanramp.toml loop --corner tt --out build/sim_loop_tt` with this netlist
(about 38 minutes, two ngspice processes): run A, 70 cycles from the preset (band 4, V_diff
+0.0910 V) and 300 ps, locks with phase_err_ps = 11.59 (the last 20 cycles, less the
detector's offset of 0.41 ps), fout_mhz = 799.98 and lock_time_us = 0.34. Run B, started in
LOCK at ×1: count_errors = 0, sign_ok = 1, b_held_lock = 1, spur_dbc = −71.0, and the loop's
power_mw = 3.05. The netlist before gave 12.26 ps with the same command, and −71.4 dBc in
CI's run of the loop bench.

`signoff sim signoff/vanramp.toml model --corner tt --out build/sim_model_tt` on this netlist
measured the blocks (the DAC's fine LSB 3.469 mV/µs, dac_code_step_lsb +0.24 against −2.56
on the netlist before, its code-history table within ±0.8 against ±6.7 before) and then
stopped in the model's bandwidth case: "coarse pass: the transfer never falls 3 dB within the
tones (x1 for 100 % of it, 0 gear changes)", so it printed no bw_mhz or jitter_ps. The same
command on the netlist before (a scratch configuration holding it) gave bw_mhz = 2.00 and
jitter_ps = 13.45. Its 125 °C point was stopped by hand here, to keep to two simulations at a
time.

### vr_prop

`signoff sim signoff/vanramp.toml prop --corner tt|slow|fast` (about 11 minutes a corner):

| figure | tt | slow | fast |
|---|---|---|---|
| ip_min_na (trim 0, source; sink) | 5.57; 5.85 | 5.99; 6.37 | 5.54; 5.81 |
| ip_max_na (trim 31, source; sink) | 55.1; 55.8 | 59.0; 59.9 | 54.8; 55.5 |
| step_max_pct / step_min_pct | 8.52 / 7.44 | 9.08 / 7.15 | 8.50 / 7.44 |
| monotonic | 1 | 1 | 1 |
| boost4 (mean; worst) | 3.994; 3.988 | 3.993; 3.974 | 3.993; 3.987 |
| boost16 (mean; worst) | 15.91; 15.83 | 15.91; 15.76 | 15.91; 15.82 |
| mismatch_pct | 4.78 | 6.16 | 4.70 |
| comp_err_pct (v(istv) 0.51..1.02 / 0.44..1.07 / 0.56..0.99 V) | 4.42 | 4.46 | 4.15 |
| off_na | 0.068 | 0.116 | 0.059 |
| pump_t0_na | 0.23 | 0.34 | 0.22 |
| kick_t0_fc | 0.039 | 0.008 | 0.056 |
| power_mw (trim 31, ×16) | 0.086 | 0.087 | 0.090 |

`signoff sim signoff/vanramp.toml prop --corner tt --samples 3`, run with a 10 µA bench
current before vr_bias fed the bench (mismatch, 3 samples): ip_min 4.73..5.32 nA, ip_max
47.6..51.8 nA, steps 6.9..9.8 %, monotonic 1 in all three, boost4 3.90..4.15 (worst
3.87..4.21), boost16 15.6..16.3 (worst 15.4..17.3), mismatch_pct 5.8..12.5 (one sample over
10 %), pump_t0_na 0.14..0.58, kick_t0_fc 0.03..0.05.

vr_prop loads istv with the gate of its OTA input (lvt PMOS W=20 L=1, about 0.17 pF) and the
steering switches, and draws no DC current from it.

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
    transistor loop locks on the new DAC (11.59 ps at tt). Cause: BWCAL's window at samples 5
    and 6 read a phase step that the loop had mostly corrected once the DAC's change landed
    at once, so the calibrated start ended at trim 31. Fix: BWCAL reads samples 3 and 4 with
    a fixed gain code (Design failures, vanramp_logic entries 24 and 25).

## Left undone, open
- vr_dac's error per code change meets 0.1 LSB-cycle for 0 ↔ ±1 at V_diff 0 only: +4 ↔ −4
  and the random sequence miss it at every V_diff, 0 ↔ −1 misses it at ±0.4 V, and the
  changes settle in 6 to 26 ns, not 2 ns (Design failures, entries 20 and 21). A standing
  current through the bus cascodes in the fine range, a null of the switch pairs' charge and
  more gain in the bus cascodes are the next steps; none was tried.
- vr_dac's full scale misses R35 at slow (89.5 MHz/µs in band 0); the cold corners and the
  crossings, where R35 expects the weakest full scale, were not run with this netlist.
- vr_prop's residual kick (+0.04 fC at tt, against Ip x T_ref = 0.1 fC at trim 0) and net
  toggling current (~0.2 nA) are measured but not nulled over corners; the loop model
  should carry them (kick_t0_fc, pump_t0_na).
- vr_prop's source/sink match under mismatch: 12.5 % in one of three samples (nominal 4.7 to
  6.5 %). The x1 legs are single W=0.5 L=4 devices; W=1 L=8 output units (and F, G with
  them) would halve it, at 4x the diode F's settling time (~0.6 us at trim 0), which the
  bench's 2 us half windows would then have to follow. Not done.
- Mismatch runs of vr_dac were not repeated with the saturated switches; those of vr_prop
  are 3 samples at tt with the 10 µA bench current.
- Neither block is drawn; no wire-load estimates were added (no C elements in either block).
- vr_dac's power excludes `ib` (spent in vr_bias); vr_prop's likewise.

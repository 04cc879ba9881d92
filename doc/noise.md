# Random noise of the ring, reference and detector (an estimate)

`bench/ring_noise.py` estimates the random noise parameters of the loop model at one corner:
the ring's white-FM constant and 1/f³ corner, the reference drivers' jitter and the detector's
input-referred noise. The model bench calls `measure_noise(folder, header, netlist, band, vdiff)`
with the corner's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and the band and V_diff that put the
ring near 800 MHz. Every figure here is an estimate from .noise and the ring's impulse
sensitivity function (ISF), not a transient noise simulation of the loop.

## Returned parameters

| name | unit | meaning |
|---|---|---|
| ring_white_c_s | s | c in var(t_k − kT) = c·kT, every white source of the ring |
| ring_flicker_corner_hz | Hz | offset where the ring's 1/f³ and 1/f² phase noise are equal |
| ref_jitter_s | s | rms edge jitter of the two kit clkinv_4 reference drivers (a bound) |
| bbpd_sigma_s | s | rms input-referred timing noise of vr_bbpd (a bound) |
| noise_source_ring_pn_1mhz_dbc_hz | dBc/Hz | the free-running ring's L(1 MHz) |
| noise_source_ring_above_bw_s | s | the ring's phase noise integrated from 2.1 MHz to 25 MHz, loop as an ideal high-pass |
| noise_source_ring_stages_above_bw_s | s | the same from the ring stages' own devices alone |
| noise_source_share_GROUP_KIND | 1 | each group's share of L(1 MHz) (groups below) |

Groups: `stage` is the devices of the six ring nodes (switches, starving sources and their
degeneration resistors, couplers, band switches); `bias` is the ring's V-to-I and mirrors
(master diode on istv and its resistor, PMOS bias, the pair and its source resistors, I0 and its
replica) and vr_bias; `control` is the two 16 kΩ resistors that feed vcp and vcn.
KIND is `white` or `flicker`.

## Method

### Circuit

The ring deck is `bench/ring.sp`'s: vr_ring with vr_buf, vr_div's input stage
(`bench/div_ckload.spice`) and the 3 fF wire estimates on ckp and ckn, vcp and vcn fed through
16 kΩ at V_diff about vdd/2. The bias comes from vr_bias, as in the loop deck, with its other
outputs ended in diode loads. Two parts are left out to keep the transients within the time
budget: vr_prop (pen = 0, no current into istv) and the tile's clkbuf_16 behind vr_buf, whose
7 fF input is a capacitor beside the 100 fF load.

### Impulse sensitivity function

1. A free run of about 100 ns at 200 steps a cycle (trap) gives the period, ckp's crossings and
   the rising crossing of each ring node.
2. Thirty kicks of 2 fC (a 10 ps triangle of current into the node), five into each of p1..p3
   and n1..n3, go into one transient. Node j is kicked at phases (j + 6i + 0.5)/30 of its own
   cycle, i = 0..4, so that the 30 kicks spread evenly over a cycle when each node is read
   against its own rising crossing. Kicks are at least 2.4 cycles apart.
3. Each kick's phase step is read from ckp's rising and falling crossings against the free run's,
   at the last crossing before the next kick (at least 1.8 cycles after the kick). A kick's step
   lands 93 % in the first period and 6 % in the second (a trial at tt), so 1.8 cycles leave about 1 % unread.
4. The same deck is run again over the first eight kicks at 1 fC. The halved steps must match
   within 5 % of the largest or the measurement fails.
5. h(x) = Δφ/Δq in rad/C. All 30 samples, each read against its node's own crossing, form one
   composite h(x) for the combination; Γ = h·q_max, with q_max = C_node·vdd and C_node from an
   .ac at the pinned bias points.

### Device noise at the cycle's bias points

Twelve points spread over one cycle of the free run. At each, the six ring nodes are pinned by
voltage sources at their voltages at that instant, and istv and the PMOS bias node are pinned at
their mean values. A .noise at 1 MHz on the current of each node's pin gives the noise that the
devices at that node push into it, split per device into white and 1/f parts. With the bias
nodes pinned, their own noise stays out of these currents.

The bias chain is handled apart. With the bias nodes pinned, a 1 mV step on each of them gives
each node's current change, and the ISF turns those into K_istv and K_vbp (rad/s per V). With
the bias nodes free, three .noise runs give each device's noise at istv, at the PMOS bias node
and at their sum, so each device's contribution K_istv·v_istv + K_vbp·v_vbp is found with the
correlation between the two nodes.

### Combination

This is the Hajimiri-Lee model with cyclostationary sources ("A General Theory of Phase Noise in
Electrical Oscillators", sections on the ISF and on cyclostationary noise). The current noise at
node n is taken as h_n(x) times the noise at bias point x, averaged over the cycle:

- white: S_ω = Σ_n mean_x[h_n(x)² S_n(x)], single-sided in rad²/s²/Hz, and c = S_ω/(2ω0²);
- flicker: each device's 1/f current is one slow process. Its amplitude is signed (PMOS into
  the node +, NMOS −), so A = Σ_devices (mean_x[h_n(x) β_d(x)])² with S_ω = A/f. In a
  stationary source this reduces to the familiar corner f_1/f · (Γ_dc/Γ_rms)²;
- the bias chain adds its white and 1/f parts through K_istv and K_vbp.

L(f) = (S_ω + A/f)/(2(2πf)²), and the 1/f³ corner is A/S_ω.

### Reference drivers and detector

Each inverting stage on the path of the reference's rising edge (the two kit clkinv_4 drivers;
in vr_bbpd, RI1 and RI2 to the latch clock, FI1 and FT with FI2 to fd, and FI3 and FI4 to fdb) is
held at its switching point: the output is pinned at vdd/2 and the input is pinned at the rail
that drives the edge. The pin gives the drive current I, .noise gives the white current noise S
and an .ac gives the node capacitance C. The edge's rms jitter is √(S/2 · t_w)/I, where
t_w = 0.8·vdd·C/I is the 10–90 % time. The noise is taken at its switching-point value for the
whole edge, so this is a bound. The detector's figure adds the clock path, the common FI1 and
half of each data path, where fd and fdb cross. To that it adds a 1 mV bound on the latch's
input-referred noise over the fd − fdb slope.

### Run time

One thread. Wall time of the function at tt, on a machine with a load of 8 to 12 on 8 cores:
free run 72 s, kicked and half-charge runs 80 s, bias points 31 s, edges 2 s, 186 s in all.
At slow the total was 145 s. Each part's time is printed.

## Results

Runs: `signoff sim signoff/vanramp.toml model --corner C` at tt, slow and fast, each of which
calls the function at the band and V_diff that its own ring measurement puts nearest 800 MHz.
The figures are from its noise/ring_noise.txt.

| figure | tt (27 °C, 1.80 V) | slow (125 °C, 1.71 V) | fast (−40 °C, 1.89 V) |
|---|---|---|---|
| band, V_diff | 6, −0.167 V | 6, −0.151 V | 5, +0.039 V |
| f0 (MHz) | 801.9 | 802.2 | 801.7 |
| ring_white_c_s | 1.35e-15 | 1.07e-15 | 9.1e-16 |
| ring_flicker_corner_hz | 224 k | 185 k | 367 k |
| L(1 MHz), free-running (dBc/Hz) | −89.8 | −90.9 | −91.0 |
| ring above the bandwidth (ps rms) | 5.61 | 4.97 | 4.68 |
| the same, ring stages alone (ps rms) | 2.10 | 2.04 | 1.74 |
| df/dI into istv from the ISF (MHz/µA) | 4.54 | 3.84 | 3.61 |
| ref_jitter_s | 26 fs | 49 fs | 16 fs |
| bbpd_sigma_s | 41 fs | 62 fs | 36 fs |
| linearity (halved kicks) | 2.4 % | 0.8 % | 1.5 % |

The rest of this section is at tt.

| Γ_rms, Γ_dc (composite) | 1.02, −0.048 |
| Γ_rms over the six nodes | 0.95 to 1.13 |
| q_max (fC) | 113 to 125 |

Share of L(1 MHz) at tt:

| group | share |
|---|---|
| bias, white | 56.2 % |
| control resistors, white | 15.4 % |
| bias, 1/f | 10.5 % |
| stages, white | 10.2 % |
| stages, 1/f | 7.7 % |

The largest single devices at tt, as rad²/s²/Hz at 1 MHz (the same estimate run again on the
same header and cells): the ring's master diode MN0 (8.2e3), its degeneration resistor (6.9e3
with its head), the PMOS diode MPB (6.8e3, two thirds 1/f), the control resistors (6.7e3 and
6.0e3), the pair's PMOS mirror MPO and MPD1 (5.0e3 and 4.8e3), I0's resistor RQ (3.9e3 with its
head) and the ib diode MIB (3.1e3). The stage devices total 8.5e3 white.

### Against the budget

The architecture budgets the ring above the loop bandwidth at 9 ps and everything at 12 ps rms
(10 kHz to 25 MHz). With the loop taken as an ideal high-pass at 2.1 MHz, the ring alone gives
5.6 ps at tt. The reference drivers and the detector, at tens of fs, are far inside their 4 ps
line.

The model computes model.jitter_ps from these parameters with the loop's real transfer, and
that figure decides the row. The same run gives:

| figure | tt | slow | fast |
|---|---|---|---|
| jitter_ps | 10.69 | 14.36 | 10.58 |
| jitter_ring_ps (white, 1/f) | 10.74 (9.74, 3.62) | 14.57 (12.96, 2.36) | 10.74 (9.79, 4.59) |
| jitter_ref_ps, jitter_det_ps | 3.39, 3.38 | 1.90, 1.89 | 3.68, 3.70 |
| jitter_quiet_ps | 3.36 | 1.88 | 3.65 |
| jitter_rss_ps | 12.23 | 14.94 | 12.49 |
| bw_mhz (four seeds) | 2.43 (2.33 to 2.61) | 1.27 (1.24 to 1.34) | 2.61 (2.51 to 2.72) |
| trim | 29 | 24 | 31 |

The jitter row is held at tt only. The bandwidth row (1.5 to 3 MHz) is missed at slow, where
BWCAL lands two trims lower than on the netlist before the quieter bias chain and the loop
leaves gear x1 during its measurements (Design failures met, section vr_ring and vr_buf,
entry 15). sf_cold and fs_cold were not run.

The reference and detector terms are almost all the loop's own limit cycle (jitter_quiet_ps,
with no noise at all), which grows with the proportional step. In the model BWCAL lands
between trims 26 and 30 over a wide range of ring noise, so the bandwidth follows the ring's
df/dI into istv and its gain over V_diff as well as its noise. The ring's design keeps both
(vr_ring and vr_buf, section Noise).

With BWCAL's seed re-fitted to this ring (TRIM_GOAL 5927, doc/rtl.md), the model bench in CI's
run of commit 3412c1e gives:

| figure | tt | slow | fast |
|---|---|---|---|
| jitter_ps | 10.43 | 9.53 | 8.34 |
| jitter_ring_ps (white, 1/f) | 10.43 (8.96, 2.61) | 9.49 (8.13, 2.12) | 8.36 (7.30, 2.38) |
| jitter_ref_ps | 2.27 | 1.87 | 1.98 |
| jitter_quiet_ps | 2.27 | 1.86 | 1.97 |
| jitter_rss_ps | 11.14 | 10.03 | 9.03 |
| bw_mhz (four seeds) | 2.13 (2.08 to 2.22) | 1.74 (1.48 to 1.93) | 2.83 (2.75 to 2.90) |
| trim | 24 | 25 | 25 |

sf_cold gives 13.29 ps at 1.54 MHz (trim 24) and fs_cold 8.21 ps at 2.49 MHz (trim 25). The
bandwidth row now holds at all five corners.

## Cross-checks (tt, run once, not part of the timed function)

`estimate(..., cross_check=True)` on the header and cells of the tt run of the section
Results, in band 6 at −0.167 V, took 330 s:

| check | from the ISF | transient | |
|---|---|---|---|
| df/dI into istv (MHz/µA) | 4.50 | 4.55 (±1 µA, 20 ns each) | 1 % apart |
| c with a known white current into p1 (s) | 7.2e-17 (composite h), 7.4e-17 (p1's own five kicks) | 7.1e-17 (161 periods) | 1 % apart |

The current-gain check tests the ISF's scale and sign and the bias-point transconductances
together. The ring bench gave 4.54 MHz/µA at its own point nearest 800 MHz. The white-noise
check used a seeded PWL current (10 ps samples, single-sided density chosen for about 0.3 ps of
period jitter) instead of trnoise, which cannot be seeded. c is read from the periods' variance
plus their covariances at lags 1 and 2, since a step lands over two periods. With 161 periods
this estimate has a standard error of about 20 %, so the 1 % agreement is partly luck. On an
earlier netlist (band 4 at +0.13 V, a 10 µA bench source in place of vr_bias) the same checks
gave 5.85 against 5.72 MHz/µA and 7.2e-17 against 5.0e-17 s.

Not cross-checked: the .noise levels at the pinned points against a transient with the devices'
own noise, the bias chain's noise against a transient, and the edge-jitter bounds against a
transient. slow was not cross-checked.

## Limits

- The device noise is quasi-static: each bias point is an operating point with the ring nodes
  pinned. The internal source nodes' dynamics while a switch is off are not modelled.
- The noise is taken at 1 MHz. The white part is assumed flat up to the harmonics that the ISF
  folds down, and the bias chain's noise is taken at baseband.
- Left out: vr_prop's noise (pen = 0 here; about 17 nA of Ip in lock); vr_dac's integrators,
  current sources and CM loop, whose noise reaches vcp and vcn (only the two 16 kΩ resistors are
  in); the divider's jitter on fdiv; the reference's own phase noise ahead of its drivers.
- The composite ISF assumes that the six nodes have one shape. The per-node Γ_rms from each
  node's own five kicks spans 0.69 to 0.86 at tt.
- Schematic with the wire estimates of the ring and buffer files; no layout.

## Plot

`doc/plots/phase_noise.png`: L(f) of the free-running ring at tt by source group, 10 kHz to
100 MHz, drawn by `python3 bench/plot_noise.py RUN_FOLDER` from the model bench's
noise/ring_noise.txt (`make plots` takes the folder of `signoff sim signoff/vanramp.toml model
--corner tt`).

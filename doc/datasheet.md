# vanramp datasheet (first cut)

Status: the closed loop locks on transistors and starts by itself in the model; ramps,
standby, the logic's flow and the drawn ring are not built. Every block is a schematic of kit
devices with estimated wire loads; nothing is drawn or extracted yet. Every figure names the run that made
it; the specification's rows and their status are in README.md, and what is not met or not
built is in signoff/pending.

## The IP

| item | value | source |
|---|---|---|
| reference | 50 MHz | specification |
| output | 400 to 800 MHz in 50 MHz points, N = 8..16 (5..20 while the MASH dithers) | specification |
| supply | 1.8 V ± 5 %, −40 to 125 °C | specification |
| loop | bang-bang, type III: proportional (1-bit current into the ring's starving node), integral (6-bit differential DAC into MIM integrators, RC to the ring), slope estimator with switchable polarity (logic) | architecture |

## Blocks at a glance (schematic)

| block | what it is | key figures (tt) | run |
|---|---|---|---|
| vr_ring | 3-stage pseudo-differential current-starved ring, 8 switched MIM bands, stop latch; I_ring = I0 + gm·V_diff + i(istv) | 301 to 1533 MHz over bands 0..7 and V_diff ±0.4 V; least band overlap 23.5 %; 513 MHz/V and 7.20 MHz/µA near 800 MHz; 1.63 mW; ring noise 7.0 ps above a 2.1 MHz bandwidth (estimate) | `signoff sim signoff/vanramp.toml ring --corner tt` (doc/ring.md) |
| vr_buf | differential to single-ended output buffer into clkbuf_16 + 100 fF | duty 50.10 % alone, 0.63 mW; narrowest pulse at stop and start 48.8 % of a period | `signoff sim signoff/vanramp.toml buf --corner tt` |
| vr_div23, vr_div | Vaucher chain of three TSPC 2/3(/4) cells with range extension counting half-cycles, SR-latched fdiv, 8-bit Johnson count | every N in 5..20 right with m changing every cycle at 800 MHz; divides right at 1800 and 2200 MHz (the bench's tries); duty 50.75 % at N = 16; 0.23 mW | `signoff sim signoff/vanramp.toml div --corner tt` (doc/div.md) |
| vr_dac | 6-bit two's-complement differential PMOS DAC (64 units steered to two bus cascodes; each cell's first-moving switch gate driven through a transmission gate so that both switches move together), 2 pF MIM integrators, CM loop, 16 kΩ/1 pF RC, irst at both ends of the RC | 3.16 mV/µs a fine LSB, 24.9 mV/µs a full LSB, ±0.77 V/µs full scale; monotonic, DNL 0.002 LSB; compliance 1.20 V; irst leaves 0.065 mV after 1 ns; drift 0.80 mV in 100 µs (worst start); error per code change up to 1.03 fine LSB-cycles (budget 0.1, not met) | `signoff sim signoff/vanramp.toml dac --corner tt`, dac bench run 7 (doc/dac.md) |
| vr_prop | switched current into istv: trim 5 bits, 5.1 to 50.4 nA in 7.4 to 8.5 % steps; boost ×4, ×16; current steering to a followed dump node | source/sink 4.8 %; boost 3.99 and 15.9; 0.079 mW | `signoff sim signoff/vanramp.toml prop --corner tt` (doc/dac.md) |
| vr_bbpd | StrongARM sense-amplifier flip-flop on ref↑ and a retiming flop on ref↓ | sign convention right (e = 1 for fdiv early), offset 0.14 ps, no sign error from ±1 ps to ±8 ns, ref↓ to e 338 ps, 0.024 mW | `signoff sim signoff/vanramp.toml bbpd --corner tt` (doc/bbpd.md) |
| vr_bias | beta multiplier with start-up, four 10 µA outputs | 10.90 µA each (slow 11.65, fast 10.86), starts on a 10 µs ramp at tt, slow and fast, 0.12 mW, 1.7 % over its output range | `signoff sim signoff/vanramp.toml bias --corner tt,slow,fast` |
| vanramp_logic | calibrated start (BIAS, SEARCH over every band, TRIM, FLL), ACQ gears ×16, ×4, ×1 by the review's rule, BWCAL, LOCK with hand-over from the count, loss of lock and divider faults; loop filter (integral Ki 1/16 with noise-shaped truncation and fine range, slope estimator with polarity and feed-forward, gain 1/4096, mirror); MASH 1-1-1; registers | Yosys: 16,314 cells, no latch; reset test 0 unknown outputs; smoke bench 52 passed, 1 failed (BWCAL); logic bench 7 of 455 checks failed | `make logic`; `signoff sim signoff/vanramp.toml logic --corner tt` (doc/rtl.md, doc/logic_bench.md) |

## Ring across corners

`signoff sim signoff/vanramp.toml ring --corner C`, the ring loaded by vr_buf into its load and
by a copy of vr_div's input stage (bench/div_ckload.spice); run again with that load at all five
corners (`signoff sim signoff/vanramp.toml ring --corner slow,fast,sf_cold,fs_cold`), which gave the
same figures as the notes' runs with a kit inv_2 standing in:

| corner | fmin MHz | fmax MHz | least overlap % | fmid MHz (band 3, V_diff 0) | band for 800 MHz |
|---|---|---|---|---|---|
| tt | 301 | 1533 | 23.5 | 539 | 5 |
| slow | 291 | 1423 | 9.8 | 501 | 5 |
| fast | 325 | 1709 | 37.5 | 606 | 4 |
| sf_cold | 232 | 1294 | 31.5 | 435 | 6 |
| fs_cold | 285 | 1445 | 25.8 | 514 | 5 |

Fast/slow speed ratio (fmid): 606/501 = 1.21 (R3). The div bench tries 1800 and 2200 MHz,
above 1.2 × the ring's top at every corner and crossing, and divides right at tt, slow, fast,
ss with low passives and ff with high passives; at ss, 1.71 V and −40 °C both tries fail and
the bench has none between 800 and 1800 MHz (a scratch run divides right at 1450 and 1650 MHz;
doc/corners.md).

Tuning curves: doc/plots/ring_tuning.png (generated by bench/plot_ring.py from the tt run).

## Duty under mismatch

The duty bench sets the ring to 800 MHz ± 0.5 % and fails when it cannot.
`signoff sim signoff/vanramp.toml duty --samples 2 --corner C` at the five corners: each sample
within 0.12 % of 800 MHz, duty 48.85 to 50.88 % (doc/corners.md). The row's 10 samples at five
corners run in CI.

## The loop

The loop bench (bench/loop.py, doc/loop_bench.md) runs in the specification's two-run form.
Run A: every block on transistors but the oscillator and divider, which are behavioural and
fitted at the corner, 70 cycles from a 300 ps step in ACQ. Run B: the whole of vr_core on
transistors, ten cycles started in LOCK at ×1. `signoff sim signoff/vanramp.toml loop --corner tt`:

| figure | tt |
|---|---|
| preset band, V_diff | 4, +0.091 V |
| run A: largest phase error over the last 20 cycles, less the detector's offset (0.41 ps) | 12.26 ps |
| run A: mean fout over the last 20 cycles | 799.977 MHz |
| run A: lock time into ±50 ps | 0.12 µs |
| run B: count errors, sign_ok, lock held at ×1 | 0, 1, 1 |
| run B: proportional step | 0.101 MHz |
| run B: power | 2.88 mW |
| run B: spur at ±50 MHz | −71.4 dBc |

The bench took 36.7 minutes at tt on a shared machine. The transient runs carry no device
noise. doc/plots/lock_tt.png shows run A at tt. In CI's `signoff run` of commit c7317bb (read
from its run folders) run A gave 12.71 / 19.62 / 19.15 ps and 800.002 / 799.982 / 799.973 MHz
at tt / slow / fast, and run B count errors 0, sign_ok 1, held lock 1, 2.88 / 2.57 / 3.04 mW
and −71.4 / −74.6 / −68.1 dBc.

## Noise and the loop model

The ring's noise is an estimate from .noise at points of its cycle and its impulse sensitivity
function (bench/ring_noise.py, called by the model bench; doc/noise.md). With the quiet bias at
tt, band 4 near 800 MHz: white-FM constant c = 2.0·10⁻¹⁵ s, 1/f³ corner 409 kHz, L(1 MHz)
−87.4 dBc/Hz free running, 7.0 ps rms above a 2.1 MHz bandwidth against the 9 ps budget
(doc/ring.md). doc/plots/phase_noise.png shows the estimate by source group, drawn by
bench/plot_noise.py from `signoff sim signoff/vanramp.toml model --corner tt` on the present
netlists (L(1 MHz) −88 dBc/Hz; the bias chain's 1/f noise leads below about 500 kHz and its white
noise above).

The C++ loop model (model/, doc/model.md) runs on the parameters that the model bench measures
at its corner. With BWCAL on samples 5 and 6 (past the DAC's code step) and Ki = 3/16 at x1 on
its trim, `signoff sim signoff/vanramp.toml model --corner tt` gives:

| corner | BWCAL trim | bandwidth (bw_mhz) | integrated jitter, 10 kHz to 25 MHz (estimate) |
|---|---|---|---|
| tt | 24 | 2.00 MHz (seeds 1.87 to 2.14) | 13.45 ps (ring 13.34, reference 3.27, detector 3.27) |
| tt, 125 °C | 21 (band 3, TRIM's seed: BWCAL did not finish in 250,000 cycles) | 1.26 MHz | 16.6 ps |

These figures are from the model with the DAC's charge by the last three codes and istv's gain
along V_diff (doc/model.md); before those, the same bench gave 2.31 MHz and 12.18 ps at tt.

The model bench at the other corners in CI's `signoff run` of commit 88d6f02: slow at trim 23,
1.84 MHz (15.4 ps); fast at trim 28, 4.06 MHz, over the 3 MHz limit; fs_cold at trim 27,
2.69 MHz; sf_cold at trim 25, 1.70 MHz. BWCAL's one goal reads the fast corner's loop gain low
(doc/failures.md, vanramp_logic 16). `build/model/vanramp_model tests/cases/model_tt.params
speed` runs the loop bench's settling case at 0.93 ms a simulated microsecond, 3.2·10⁶ times the
transistor run's minute per 20 ns.

## Not yet measured

Ramps, standby and relock, the logic's flow, and everything of a drawn layout: see
signoff/pending. The agree bench runs in CI at tt, slow and fast; `signoff sim
signoff/vanramp.toml agree --corner C` on the present model gives settle_err_pct 31.4 % at tt
(equal lock times, 12.19 against 17.76 ps), 49.0 % at slow and 34.5 % at fast, against the
project's 20 % (doc/model_bench.md; plot doc/plots/agree_tt.png).

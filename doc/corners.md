# vanramp corner crossings

The five named corners pair each process with one end of the supply, temperature and passives
ranges: ss with 1.71 V, 125 °C and high passives, ff with 1.89 V, −40 °C and low passives. The
crossings are the other ends that the specification's ranges allow. Each block's own bench
was run once at the crossings below, outside CI, on the schematics, and what was not run is
listed at the end. Where a figure misses its row or its block budget, the miss is recorded
with its figure and the likely cause. No circuit or bench was changed for these runs. Two
benches were mended afterwards, because of what the crossings showed: the duty bench now fails
when it cannot set the ring to 800 MHz, and the div bench tries the divider above 1.2 × the
ring's top at every corner and crossing. Their later runs are listed under "Runs after the bench
repairs". The runs that the first set left out were made later with the present benches, under
"Runs added later".

## Crossings

| crossing | process | supply | temperature | passives | how it is set |
|---|---|---|---|---|---|
| slow_cold | ss | 1.71 V | −40 °C | res, cap high | the slow corner, `--at temp=-40` |
| fast_hot_low | ff | 1.71 V | 125 °C | res, cap low | the fast corner, `--at vdd=1.71 --at temp=125` |
| ss_lowrc | ss | 1.71 V | 125 °C | res, cap low | a corner of its own |
| ff_highrc | ff | 1.89 V | −40 °C | res, cap high | a corner of its own |

`signoff sim --at` sets only the supply, the temperature and the parameters that a deck uses
as `{name}`. Repeated `--at` options combine, and commas inside one make a sweep. It refuses
process, res and cap (for example `--at res=low` on the bias bench stops with "the deck of bench
bias never uses {res}"). The two passives crossings are therefore corners of a small
configuration, build/crossings_work/crossings.toml, which includes signoff/vanramp.toml and adds
ss_lowrc and ff_highrc with the values in the table. bench/crossings.mk writes it.

## Runs

bench/crossings.mk holds every run below, one signoff run to a folder of build/crossings_work.
`make -j2 crossings` makes those whose log is missing and prints them all. Two runs at most
were active at a time, each with `-j 1`. The times are wall-clock on a shared machine.

| run | command | time |
|---|---|---|
| blocks_slow_cold | `signoff sim signoff/vanramp.toml bias bbpd prop ring buf --corner slow --at temp=-40 -j 1 --out build/crossings_work/blocks_slow_cold` | 23 min |
| duty_slow_cold | `signoff sim signoff/vanramp.toml duty --samples 2 --corner slow --at temp=-40 -j 1 --out build/crossings_work/duty_slow_cold` | 3 min |
| blocks_fast_hot_low | `signoff sim signoff/vanramp.toml bias bbpd prop ring buf --corner fast --at vdd=1.71 --at temp=125 -j 1 --out build/crossings_work/blocks_fast_hot_low` | 21 min |
| duty_fast_hot_low | `signoff sim signoff/vanramp.toml duty --samples 2 --corner fast --at vdd=1.71 --at temp=125 -j 1 --out build/crossings_work/duty_fast_hot_low` | 4 min |
| blocks_ss_lowrc | `signoff sim build/crossings_work/crossings.toml bias bbpd prop ring buf --corner ss_lowrc -j 1 --out build/crossings_work/blocks_ss_lowrc` | 20 min |
| duty_ss_lowrc | `signoff sim build/crossings_work/crossings.toml duty --samples 2 --corner ss_lowrc -j 1 --out build/crossings_work/duty_ss_lowrc` | 2 min |
| bias_ff_highrc | `signoff sim build/crossings_work/crossings.toml bias --corner ff_highrc -j 1 --out build/crossings_work/bias_ff_highrc` | 5 s |
| div_ss_lowrc | `signoff sim build/crossings_work/crossings.toml div --corner ss_lowrc -j 1 --out build/crossings_work/div_ss_lowrc` | 13 min |
| dac_fast_hot_low | `signoff sim signoff/vanramp.toml dac --corner fast --at vdd=1.71 --at temp=125 -j 1 --out build/crossings_work/dac_fast_hot_low` | 20 min |
| ring_slow_cold | `signoff sim signoff/vanramp.toml ring --corner slow --at temp=-40 -j 1 --out build/crossings_work/ring_slow_cold` | 5 min |
| buf_slow_cold | `signoff sim signoff/vanramp.toml buf --corner slow --at temp=-40 -j 1 --out build/crossings_work/buf_slow_cold` | 3 min |

The ring and buffer benches of blocks_slow_cold read a vr_ring netlist that was not the
committed one (the working tree held an edit of the ring's bias at the time). Both benches
were run again at slow_cold with the committed netlist, as ring_slow_cold and buf_slow_cold,
and only those figures are given below. Every other run read the committed netlists.

Only the duty row is run under mismatch. One sample is enough for a crossing, but signoff
accepts 0 samples or 2 and more, and with `--samples` it draws samples for every bench without
rows as well. Duty therefore runs on its own with two samples (seeds 1 and 2), and the other
blocks run without mismatch, as at the named corners in doc/datasheet.md.

The divider and the DAC were first run at one crossing each, chosen as follows:

- vr_div at ss_lowrc. The divider's transistors are ss at the low supply, its slowest process
  and supply, while the ring's band capacitors are at their smallest and vr_bias gives its
  largest current (19.3 µA, below). Of the corners and crossings with the slowest divider, it
  puts the ring's top highest, which is the case of the divider's speed budget (R6). The
  ring's top over every corner and crossing is highest at fast_hot_low, where the divider
  was run after the bench repair (vr_div below).
- vr_dac at fast_hot_low. The drift budget is held at 125 °C, and junction leakage on the
  integrators is largest at ff and 125 °C. The compliance is least at the low supply.

Both were later run at the other crossings as well.

## Runs after the bench repairs

These runs were made by hand, one signoff run to a folder of build/benchdev, at most two at a
time, each with `-j 1`. build/benchdev/crossings.toml has the same content as the configuration
that bench/crossings.mk writes. `--at ftarget=3e9` sets the duty bench's target frequency to
3 GHz, which no band reaches, to show that the bench then ends with an error.

| run | command | time |
|---|---|---|
| ring_ff_highrc | `signoff sim build/benchdev/crossings.toml ring --corner ff_highrc -j 1 --out build/benchdev/ring_ff_highrc` | 6 min |
| duty_fast_hot_low_1 | `signoff sim signoff/vanramp.toml duty --samples 2 --corner fast --at vdd=1.71 --at temp=125 -j 1 --out build/benchdev/duty_fast_hot_low_1` | 2 min |
| duty_fast_hot_low_unreachable | `signoff sim signoff/vanramp.toml duty --samples 2 --corner fast --at vdd=1.71 --at temp=125 --at ftarget=3e9 -j 1 --out build/benchdev/duty_fast_hot_low_unreachable` | 3 min |
| duty_tt_1 | `signoff sim signoff/vanramp.toml duty --samples 2 --corner tt -j 1 --out build/benchdev/duty_tt_1` | 2 min |
| duty_tt_unreachable | `signoff sim signoff/vanramp.toml duty --samples 2 --corner tt --at ftarget=3e9 -j 1 --out build/benchdev/duty_tt_unreachable` | 4 min |
| duty_sf_cold_1 | `signoff sim signoff/vanramp.toml duty --samples 2 --corner sf_cold -j 1 --out build/benchdev/duty_sf_cold_1` | 4 min |
| duty_slow_1, duty_fast_1, duty_fs_cold_1 | `signoff sim signoff/vanramp.toml duty --samples 2 --corner C -j 1 --out build/benchdev/duty_C_1`, C = slow, fast, fs_cold | 3 min each |
| bias_row_clean | `signoff sim build/benchdev/proposed.toml bias --corner tt,slow,fast,sf_cold,fs_cold -j 1 --out build/benchdev/bias_row_clean` | 30 s |
| bias_row_fault | in a copy of the project with tests/faults/bias_mn2_units_twice.patch applied (`patch -p1`): `signoff sim proposed.toml bias --corner tt,slow,fast,sf_cold,fs_cold -j 1 --out build/benchdev/bias_row_fault` | 30 s |
| div_ss_lowrc | `signoff sim build/benchdev/crossings.toml div --corner ss_lowrc -j 1 --out build/benchdev/div_ss_lowrc` | 18 min |
| div_tt, div_slow, div_fast | `signoff sim signoff/vanramp.toml div --corner C -j 1 --out build/benchdev/div_C`, C = tt, slow, fast (doc/div.md) | 16 to 25 min |
| div_fast_hot_low | `signoff sim signoff/vanramp.toml div --corner fast --at vdd=1.71 --at temp=125 -j 1 --out build/benchdev/div_fast_hot_low` | 22 min |
| div_scratch_390 | the deck that div_fast_hot_low ran (its run.sp, with its cells.spice and .spiceinit), its frequency list changed to 390e6 350e6, `ngspice -b run.sp` in build/benchdev/div_scratch_390 | 14 min |

## Runs added later

These runs are rules of bench/crossings.mk and read the committed netlists and benches. They
were made with `make build/crossings_work/RUN.log`, two at a time, each with `-j 1`. The rules
duty_slow_cold and duty_ss_lowrc are those of the first set, which were made with the duty
bench before its repair. They now run the mended bench, and the runs below replace the first
ones. The vr_bias and vr_ring benches at ff_highrc are bias_ff_highrc and ring_ff_highrc above.

| run | command | time |
|---|---|---|
| bbpd_ff_highrc | `signoff sim build/crossings_work/crossings.toml bbpd --corner ff_highrc -j 1 --out build/crossings_work/bbpd_ff_highrc` | 7 min |
| prop_ff_highrc | `signoff sim build/crossings_work/crossings.toml prop --corner ff_highrc -j 1 --out build/crossings_work/prop_ff_highrc` | 9 min |
| buf_ff_highrc | `signoff sim build/crossings_work/crossings.toml buf --corner ff_highrc -j 1 --out build/crossings_work/buf_ff_highrc` | 4 min |
| duty_ff_highrc | `signoff sim build/crossings_work/crossings.toml duty --samples 2 --corner ff_highrc -j 1 --out build/crossings_work/duty_ff_highrc` | 2 min |
| duty_slow_cold | `signoff sim signoff/vanramp.toml duty --samples 2 --corner slow --at temp=-40 -j 1 --out build/crossings_work/duty_slow_cold` | 3 min |
| duty_ss_lowrc | `signoff sim build/crossings_work/crossings.toml duty --samples 2 --corner ss_lowrc -j 1 --out build/crossings_work/duty_ss_lowrc` | 83 s |
| div_slow_cold | `signoff sim signoff/vanramp.toml div --corner slow --at temp=-40 -j 1 --out build/crossings_work/div_slow_cold` | 20 min |
| div_ff_highrc | `signoff sim build/crossings_work/crossings.toml div --corner ff_highrc -j 1 --out build/crossings_work/div_ff_highrc` | 23 min |
| dac_slow_cold | `signoff sim signoff/vanramp.toml dac --corner slow --at temp=-40 -j 1 --out build/crossings_work/dac_slow_cold` | 24 min |
| dac_ss_lowrc | `signoff sim build/crossings_work/crossings.toml dac --corner ss_lowrc -j 1 --out build/crossings_work/dac_ss_lowrc` | 23 min |
| dac_ff_highrc | `signoff sim build/crossings_work/crossings.toml dac --corner ff_highrc -j 1 --out build/crossings_work/dac_ff_highrc` | 22 min |
| div_scratch_slow_cold | the deck that div_slow_cold ran (its run.sp and cells.spice, with a .spiceinit of signoff's settings), its frequency list changed to 1450e6 1650e6, `ngspice -b run.sp` in build/crossings_work/div_scratch_slow_cold | 7 min |

The scratch run is not a rule of bench/crossings.mk. Its cycles were read with the functions of
bench/div_post.py, 16 cycles at each frequency, as the bench reads its speed tries.

## Runs on the present vr_bias

The runs above fed the blocks from the first-cut vr_bias (7.06 to 19.3 µA over the crossings).
On the present vr_bias (7.74 to 12.10 µA, section vr_bias), vr_bbpd and vr_prop were run again
at the two temperature crossings, each with its bench alone:

| run | command | figures |
|---|---|---|
| bbpd_slow_cold | `signoff sim signoff/vanramp.toml bbpd --corner slow --at temp=-40 -j 1` | offset −5.56 ps, 3 sign errors, clk_to_e 426 ps, 0.029 mW |
| bbpd_fast_hot_low | `signoff sim signoff/vanramp.toml bbpd --corner fast --at vdd=1.71 --at temp=125 -j 1` | offset +8.56 ps, 3 sign errors, clk_to_e 278 ps, 0.039 mW |
| prop_slow_cold | `signoff sim signoff/vanramp.toml prop --corner slow --at temp=-40 -j 1` | Ip 3.83 to 37.9 nA, steps 7.46 to 8.42 %, boost 3.99 and 15.9, 0.056 mW |
| prop_fast_hot_low | `signoff sim signoff/vanramp.toml prop --corner fast --at vdd=1.71 --at temp=125 -j 1` | Ip 6.73 to 60.8 nA, steps 2.94 to 18.9 %, boost 3.99 and 15.9, 0.091 mW |

vr_bbpd's offset does not follow the bias: it is the same to 0.01 ps as on the first-cut
vr_bias. vr_prop's widest step falls from 21.0 to 18.9 %, still over the 8 % asked.

## Misses

| block | crossing | figure | limit | likely cause |
|---|---|---|---|---|
| vr_bbpd | slow_cold | offset −5.56 ps, 3 sign errors | \|μ\| ≤ 5 ps, none from 1 ps | see vr_bbpd below |
| vr_bbpd | fast_hot_low | offset +8.56 ps, 3 sign errors | \|μ\| ≤ 5 ps, none from 1 ps | see vr_bbpd below |
| vr_bbpd | ss_lowrc | 2 sign errors (offset +3.47 ps) | none from 1 ps | see vr_bbpd below |
| vr_prop | fast_hot_low | steps 2.2 to 21.0 % | ≤ 8 % | see vr_prop below |
| vr_prop | slow_cold, ss_lowrc, ff_highrc | largest step 8.36 %, 9.20 %, 8.52 % | ≤ 8 % | as at tt (8.54 %) and slow (9.20 %) |
| vr_prop | fast_hot_low | 5.72 nA at trim 0 | 5 nA (Δf_p/f 0.5e-4) | likely leakage added to the trim-0 current (5.11 nA at tt) |
| vr_dac | fast_hot_low, slow_cold, ss_lowrc, ff_highrc | 1.58, 1.44, 1.12, 1.07 fine LSB-cycles a code change | ≤ 0.1 | the known miss of R11, also at tt, slow and fast |
| vr_dac | slow_cold | irst leaves 2.93 mV after 1 ns | ≤ 2 mV | see vr_dac below |
| vr_dac | slow_cold | full scale in band 0: 130 MHz/µs | ≥ 150 MHz/µs | the ring's band 0 gain there, 159 MHz/V; see vr_dac below |
| vr_dac | ff_highrc | full scale in band 0: 147 MHz/µs | ≥ 150 MHz/µs | likely the integrators' capacitance at its high end; see vr_dac below |
| vr_div | fast_hot_low | 5 of 16 cycles wrong at 300 MHz (fmin_ok 0) | fmin_ok 1 | see vr_div below; the ring's bottom there is 389.4 MHz, where the divider is right |
| vr_div | slow_cold | fmax_mhz 800, wrong at 1800 MHz | ≥ 1.2 × the ring's top, 1424 MHz | the bench tries nothing between 800 and 1800 MHz; the same deck divides right at 1450 and 1650 MHz (div_scratch_slow_cold) |

Two misses of the benches themselves are mended. The duty bench ended one sample at
fast_hot_low at 691.7 MHz and still printed a duty, and the div bench's fastest try was below
1.2 × the ring's top at ss_lowrc. Both are described with their new runs below. A third is
not mended: the div bench has no try between 800 and 1800 MHz, where 1.2 × the ring's top lies
at slow_cold (vr_div below).

## vr_bias

bench/bias.sp, vr_bias alone with its four outputs into diode loads. The figures are from the
present netlist, a beta multiplier in moderate inversion on an n+ diffusion resistor, and replace
those of the first cut, 7.06 to 19.34 µA over the crossings (Design failures met, section
vr_bias). Runs:
`signoff sim signoff/vanramp.toml bias --corner tt,slow,fast,sf_cold,fs_cold -j 1`,
`signoff sim signoff/vanramp.toml bias --corner slow --at temp=-40 -j 1`,
`signoff sim signoff/vanramp.toml bias --corner fast --at vdd=1.71 --at temp=125 -j 1` and
`signoff sim build/crossings_work/crossings.toml bias --corner ss_lowrc,ff_highrc -j 1`.

The supply ramps from 0 to vdd over 10 µs with pd low, and pd is high from 25 to 35 µs. Each
output is averaged from 18 to 20 µs (i_bbpd_ua, i_prop_ua, i_dac_ua, i_ring_ua), and
started and restarted are 1 when all four exceed 5 µA after the ramp and 10 µs after pd falls.
power_mw is the block's supply power with its outputs, pd_off_na the four outputs' sum with pd
high, and v_ib_v the voltage of ib_ring's diode load. compliance_pct is the spread of a second
copy's ib_ring over 0.5 to 1.2 V, in % of its current at 0.8 V.

| figure | limit | tt | slow | fast | sf_cold | fs_cold | slow_cold | fast_hot_low | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|---|---|---|---|---|
| i_ring_ua (= each output) | 7.5 to 12.5 | 9.590 | 9.647 | 9.888 | 8.497 | 8.710 | 7.739 | 11.95 | 12.10 | 7.864 |
| started, restarted | 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| power_mw | ≤ 0.3 | 0.105 | 0.100 | 0.114 | 0.088 | 0.090 | 0.080 | 0.123 | 0.125 | 0.091 |
| v_ib_v | | 0.780 | 0.776 | 0.784 | 0.760 | 0.825 | 0.804 | 0.762 | 0.807 | 0.765 |
| compliance_pct | | 1.71 | 1.89 | 1.74 | 2.29 | 1.98 | 2.28 | 2.01 | 1.92 | 1.88 |
| pd_off_na | | 0.17 | 2.81 | 0.10 | 0.12 | 0.10 | 0.11 | 64.9 | 2.81 | 0.10 |

Row bias_current holds at all nine, with 3.2 % to spare at each end (7.74 µA at slow_cold,
12.10 µA at ss_lowrc). In moderate inversion the current goes as about 1/R^1.15 of the
resistor, against 1/R² for the first cut, and the n+ diffusion's corner spread (±10 %) is the
kit's narrowest. Its TC (+1.4e-3/K) offsets most of the mobility's, and the current still rises
about 23 % from −40 to 125 °C. The two ends are therefore the crossings that put the resistor's
corner with the temperature that moves the current the same way (high resistance cold, low
resistance hot). The range is centred in the budget, so tt gives 9.59 µA, 12 % under the first
cut's 10.90 µA. Every block's current at tt moves by as much.

The fault tests/faults/bias_mn2_units_twice.patch (MN2 at w = 128 with m = 8, 64 units of MN1
in place of 8) is still caught by bias_current: in a copy of the project with the patch applied,
`signoff sim signoff/vanramp.toml bias --corner tt` gives 18.86 µA, and the row is missed.

## vr_bbpd

bench/bbpd.sp, the detector fed by vr_bias.

| figure | limit | slow_cold | fast_hot_low | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|
| run | | blocks_slow_cold | blocks_fast_hot_low | blocks_ss_lowrc | bbpd_ff_highrc |
| sign_convention | 1 | 1 | 1 | 1 | 1 |
| offset_ps | \|μ\| ≤ 5 | **−5.563** | **+8.557** | +3.474 | +0.591 |
| sign_errors (±1 ps to ±8 ns) | 0 | **3** | **3** | **2** | 0 |
| sign_errors_rel (offset ± 1, 2, 5 ps) | | 0 | 0 | 0 | 0 |
| hysteresis_ps | | 0 | 0 | 0 | 0 |
| chain_mismatch_ps | | 0.193 | 0.407 | 0.246 | 0.409 |
| clk_to_e_ps | | 426.2 | 278.5 | 406.5 | 235.7 |
| clk_to_eb_ps | | 535.9 | 338.0 | 505.1 | 295.0 |
| e_held | 1 | 1 | 1 | 1 | 1 |
| power_mw | ≤ 0.5 | 0.029 | 0.039 | 0.031 | 0.036 |

The offset follows temperature: −5.6 ps at ss and −40 °C, +3.5 and +8.6 ps at 125 °C (0.14 ps
at tt).
The fdiv path is lengthened by one gate stage to match the latch's decision time (about 30 ps
at tt), and at 1.71 V the two part with temperature and process together: cold moves the
offset negative, hot and fast devices move it positive. The named corners pair ss with hot and
ff with cold, where the two shifts partly cancel. ff_highrc is such a pairing, and there the
offset is +0.59 ps with every step of the right sign, on vr_bias's 7.06 µA.
The sign errors are the ±1, 2 and 5 ps steps that lie inside the offset, since the detector's
own resolution around its offset is clean (sign_errors_rel 0). The offset's spread under
mismatch (σ ≤ 5 ps) was not run at the crossings.

## vr_prop

bench/prop.sp, a 10 µA bench source into `ib` and a stand-in for the ring's master diode.

| figure | limit | slow_cold | fast_hot_low | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|
| run | | blocks_slow_cold | blocks_fast_hot_low | blocks_ss_lowrc | prop_ff_highrc |
| ip_min_na (trim 0, source) | 5 | 4.918 | **5.723** | 5.149 | 5.099 |
| ip_max_na (trim 31, source) | 50 | 48.73 | 50.89 | 50.68 | 50.38 |
| ip_min_sink_na, ip_max_sink_na | | 5.195, 49.63 | 6.063, 51.53 | 5.496, 51.50 | 5.345, 50.99 |
| step_max_pct | ≤ 8 | **8.364** | **21.02** | **9.201** | **8.519** |
| step_min_pct | | 7.478 | 2.233 | 7.088 | 7.438 |
| monotonic | 1 | 1 | 1 | 1 | 1 |
| boost4 (mean; worst) | 4 | 3.995; 3.990 | 3.991; 3.966 | 3.992; 3.970 | 3.993; 3.986 |
| boost16 (mean; worst) | 16 | 15.92; 15.85 | 15.89; 15.68 | 15.90; 15.72 | 15.90; 15.81 |
| mismatch_pct | | 5.49 | 5.76 | 6.52 | 4.71 |
| off_na | | 0.064 | 0.080 | 0.122 | 0.055 |
| pump_t0_na | | 0.866 | 0.168 | 0.223 | 0.197 |
| kick_t0_fc | | 0.059 | −0.034 | 0.013 | 0.057 |
| dyn_src_err_pct, dyn_snk_err_pct (trim 0) | | 77.5, 40.0 | −26.7, −30.7 | 17.2, 8.0 | 59.6, 49.5 |
| comp_err_pct | | 4.42 | 4.11 | 4.53 | 4.16 |
| istv_lo_v, istv_hi_v | | 0.589, 1.026 | 0.404, 1.022 | 0.436, 1.066 | 0.557, 0.986 |
| power_mw | ≤ 0.2 | 0.071 | 0.076 | 0.075 | 0.083 |

At fast_hot_low the trim steps follow the binary carries: 2.3 % at every carry into bit 1,
13.0 and 13.7 % into bit 2, 10.1 % into bit 3 and 21.0 % into bit 4 (trim 15 to 16), with
about 7 % elsewhere. The bits' own ratios are off, not a single unit. The trim chain carries a
few nA in its lower bits, and at ff, 125 °C and 1.71 V the off-state leakage of the fast
devices is of that order, which is the likely cause. It was not traced further.

At slow_cold, toggling the up input adds 0.87 nA net into istv at trim 0 (0.20 nA at tt), and
the charge per half cycle there is 77 % over the static current's. The block budget has no
figure for it, but the loop's integral path has to carry it as an offset. At ff_highrc the
charge per half cycle at trim 0 is 60 % over the static current's when sourcing and 50 % when
sinking, while the net pump current stays at 0.20 nA.

At ff_highrc the trim steps lie between 7.4 and 8.5 %, as at slow_cold (7.5 to 8.4 %), with no carry
standing out.

## vr_ring

bench/ring.sp, the ring with its buffer and divider loads, fed by vr_bias. The figures below are
from the present netlist (band capacitors 12, 28 and 66 fF, R1 about 17 kOhm) and replace the
first runs, which fed the ring from a 10 µA bench source. The two crossings that set the ends of
the range are rows of the project's own, range_low_hot_low (ring.fmin_mhz ≤ 400 MHz at
fast_hot_low) and range_high_cold (ring.fmax_mhz ≥ 800 MHz at slow_cold), and ran with the five
corners in `signoff sim signoff/vanramp.toml ring -j 2`.

| figure | limit | slow_cold | fast_hot_low | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|
| vr_bias's output (bias bench) | | 7.74 µA | 11.95 µA | 12.10 µA | 7.86 µA |
| fmin_mhz | ≤ 400 | 109.0 | 356.0 | 301.6 | 145.4 |
| fmax_mhz | ≥ 800 | 1049.5 | 1964.3 | 1574.4 | 1419.1 |
| overlap_pct | ≥ 5 | 53.5 | 19.6 | 19.5 | 47.2 |
| fmid_mhz (band 3, V_diff 0) | | 253.7 | 645.0 | 548.5 | 323.5 |
| band800 | | 7 | 4 | 5 | 6 |
| vd800_v | | +0.005 | −0.137 | −0.096 | +0.076 |
| gain_mhz_v | | 631 | 549 | 532 | 633 |
| kistv_mhz_ua | | 8.86 | 6.03 | 5.26 | 8.70 |
| vistv_v | | 0.727 | 0.653 | 0.714 | 0.679 |
| power_mw | ≤ 6 | 1.05 | 2.03 | 1.71 | 1.58 |

ss_lowrc and ff_highrc hold no row of their own. They were run on build/rt/rtx.toml, which
includes build/crossings_work/crossings.toml and adds bench/ring.sp as a bench ring1 without
rows, so that only those two corners ran:
`signoff sim build/rt/rtx.toml ring1 --corner ss_lowrc,ff_highrc -j 2` (8 minutes).

Fed from vr_bias with the first band capacitors (9, 20 and 47 fF), the bottom at fast_hot_low
was 492.6 MHz (`signoff sim signoff/vanramp.toml ring --corner fast --at vdd=1.71 --at temp=125`
on that netlist), over the row. The capacitors were raised and the pair's gain with them (vr_ring
and vr_buf, section The range's two ends), and the bottom is now 356.0 MHz.

At slow_cold the schematic's top is 1049.5 MHz. The drawn ring runs at 0.45 to 0.8 of its
schematic, so it holds 800 MHz there only if its top band keeps at least 0.76 of it. At 0.45
the schematic would need 1778 MHz.

The ring bench's highest top over the five corners and the four crossings is now 1964.3 MHz, at
fast_hot_low, and 1.2 × that is 2357 MHz.

## vr_buf

bench/buf.sp, vr_buf alone at 800 MHz into a clkbuf_16 input and 100 fF, then with the ring.

| figure | limit | slow_cold | fast_hot_low | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|
| run | | buf_slow_cold | blocks_fast_hot_low | blocks_ss_lowrc | buf_ff_highrc |
| duty_pct | 48 to 52 | 49.48 | 50.55 | 50.56 | 49.42 |
| runt_pct | ≥ 45 | 48.73 | 49.15 | 49.91 | 47.15 |
| stop_v | low | 0.0017 | 0.0003 | 0.00001 | 0 |
| power_mw | ≤ 4 | 0.552 | 0.607 | 0.583 | 0.694 |

vr_buf meets its budget at all four crossings.

## Duty under mismatch

bench/duty.sp, the ring and vr_buf tuned to 800 MHz by the bench's band search, two samples.
The first runs, in the table below, were made with the bench before its repair.

| figure | limit | slow_cold | fast_hot_low | ss_lowrc |
|---|---|---|---|---|
| run | | duty_slow_cold | duty_fast_hot_low | duty_ss_lowrc |
| duty_pct, sample 1 | 46 to 54 | 49.91 | **50.66 at 691.7 MHz** | 50.93 |
| duty_pct, sample 2 | 46 to 54 | 48.47 | 49.56 | 49.72 |
| fout_mhz, samples 1 and 2 | 800 | 799.97, 799.36 | **691.71**, 800.09 | 799.91, 799.39 |
| band, samples 1 and 2 | | 6, 6 | 4, 4 | 4, 4 |
| vdiff_v, samples 1 and 2 | | 0.040, 0.215 | 0, −0.099 | 0.071, 0.185 |

signoff reported the duty row met at all three crossings, but sample 1 at fast_hot_low never
reached 800 MHz, so its duty is not the row's figure. The bench searched bands at V_diff = 0
and turned to V_diff only when a band's centre was within 12 % of 800 MHz. At this crossing
band 3 runs at 691.7 MHz and band 4 at 910.7 MHz in that sample (a 32 % step), both just
outside that window, so the search alternated between them until its 12-step limit and printed
the last measurement, taken in band 3 (the band it printed was the next try's). Sample 2's
mismatch moved band 4 within the window, and it tuned to 800 MHz. The bench did not fail when
the frequency it ended on was not 800 MHz.

### The mended bench

The band search now stops as soon as two adjacent bands lie on either side of 800 MHz and
tunes V_diff in the nearer of them. A band that cannot reach 800 MHz at the V_diff clamp
(±0.45 V) hands over to the next band. The bench prints the figures of the step nearest to
800 MHz, with the band and V_diff of that step. If that step is more than 0.5 % off, it prints
no figure, names the nearest frequency it reached, and exits with an error, so the sample
gives the row no value and signoff reports the row as not measured.

The mended bench at the four crossings (fast_hot_low is the run duty_fast_hot_low_1 of
build/benchdev):

| figure | limit | slow_cold | fast_hot_low | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|
| run | | duty_slow_cold | duty_fast_hot_low_1 | duty_ss_lowrc | duty_ff_highrc |
| duty_pct, samples 1 and 2 | 46 to 54 | 49.98, 49.46 | 50.68, 50.17 | 50.90, 50.35 | 49.65, 49.14 |
| fout_mhz, samples 1 and 2 | 800 ± 0.5 % | 799.26, 799.96 | 799.48, 798.54 | 798.25, 797.94 | 800.54, 801.85 |
| band, samples 1 and 2 | | 6, 6 | 3, 4 | 4, 4 | 5, 5 |
| vdiff_v, samples 1 and 2 | | +0.096, +0.128 | +0.266, −0.180 | +0.057, +0.083 | +0.051, +0.101 |
| transients, samples 1 and 2 | | 4, 4 | 4, 3 | 2, 2 | 3, 3 |

signoff reported the duty row met at all four crossings. Every sample tuned to within 0.26 % of
800 MHz in 2 to 4 transients, and the duty stayed between 49.14 and 50.90 %. At slow_cold and
ss_lowrc the samples end at other V_diff than in the first runs (sample 2: +0.128 against
+0.215 V, and +0.083 against +0.185 V), so the bands ran at other frequencies than before, as
at fast_hot_low below. The cause was not traced.

The mended bench, run by hand at fast_hot_low and at the five named corners:

| run | sample | duty_pct | fout_mhz | band | vdiff_v | transients |
|---|---|---|---|---|---|---|
| duty_fast_hot_low_1 | 1 | 50.68 | 799.48 | 3 | +0.266 | 4 |
| duty_fast_hot_low_1 | 2 | 50.17 | 798.54 | 4 | −0.180 | 3 |
| duty_tt_1 | 1 | 50.39 | 799.68 | 5 | −0.029 | 3 |
| duty_tt_1 | 2 | 49.86 | 800.15 | 5 | +0.007 | 3 |
| duty_sf_cold_1 | 1 | 49.43 | 800.00 | 6 | −0.035 | 5 |
| duty_sf_cold_1 | 2 | 48.85 | 799.32 | 6 | −0.009 | 4 |
| duty_slow_1 | 1 | 50.88 | 799.88 | 5 | +0.085 | 4 |
| duty_slow_1 | 2 | 50.34 | 799.76 | 5 | +0.119 | 4 |
| duty_fast_1 | 1 | 49.67 | 800.01 | 4 | +0.021 | 3 |
| duty_fast_1 | 2 | 49.15 | 800.07 | 4 | +0.058 | 3 |
| duty_fs_cold_1 | 1 | 50.28 | 800.95 | 5 | +0.062 | 3 |
| duty_fs_cold_1 | 2 | 49.75 | 800.05 | 5 | +0.102 | 4 |

At fast_hot_low, sample 1 measured band 4 at 913.8 MHz and band 3 at 696.1 MHz, and tuned
band 3 to 799.5 MHz. The mismatch draws are not those of the first run: at V_diff = 0, band 4
of sample 1 ran at 913.8 MHz against 910.5 MHz before, and band 4 of sample 2 at 896.7 MHz
against 853.5 MHz. The cause was not traced. In sample 2, band 4 was 12.1 % fast and band 3
14.7 % slow, so the search went back to band 4 and tuned it in one step.

At the five named corners, two samples each, every sample tuned to within 0.12 % of 800 MHz in
3 to 5 transients, and the duty stayed between 48.85 and 50.88 %. At sf_cold, where 800 MHz
lies in band 6, both samples stepped up from band 4.

With the target set to 3 GHz, each of the four samples (duty_tt_unreachable and
duty_fast_hot_low_unreachable) climbed to band 7 and V_diff +0.45 V in 5 transients, stopped
there, and ended with ngspice's exit code 1. The nearest frequencies were 1539.4 and
1512.7 MHz at tt, and 1823.3 and 1795.4 MHz at fast_hot_low. signoff printed "row duty, not
measured: 2 of 2 runs gave no value" for both runs.

### Transient length

A search step used to run 45 ns, enough for 14 cycles at 320 MHz, though every step in CI's 50
samples reached its 14th rise between 16.5 and 26.4 ns. A step now ends 14 cycles after 3 ns at
the lowest frequency it expects: 60 % of the target for the first step, then 90 % of the lower
of the last frequency and the target. A step that finds fewer than 14 rises runs again to
45 ns. ngspice places the same time points up to the end of a shorter transient, so each step
measures what its 45 ns transient measured, and the search takes the same steps.

Each pair of runs below used the same ten mismatch samples (two for the 3 GHz target), with
`signoff sim signoff/vanramp.toml duty --corner C -j 2 --out build/citime/duty_C_before` on the
bench before the change and `--out build/citime/duty_C_after` after it (for the 3 GHz target,
`--samples 2 --at ftarget=3e9` into duty_tt_unreachable_before and _after). Every measure in
every log (tr4, tr14, each high time) and every printed figure (duty_pct, fout_mhz, band,
vdiff_v) is the same in both. The two 3 GHz samples ended with the same error, 1539.4 and
1512.7 MHz in band 7 at +0.45 V, and their first steps were the only ones that ran again.

| corner | samples | steps | transients before / after | wall time before | after |
|---|---|---|---|---|---|
| tt | 10 | 27 | 27 / 27 | 262.8 s | 161.6 s |
| slow | 10 | 38 | 38 / 38 | 361.4 s | 226.5 s |
| sf_cold | 10 | 44 | 44 / 44 | 569.6 s | 346.1 s |
| tt, `--at ftarget=3e9` | 2 | 10 | 10 / 12 | 147.9 s | 87.9 s |

The runs shared the machine with other work, so the times compare only within a row. The
figures at tt, slow and sf_cold are also those of CI's run of the previous bench.

## vr_div

bench/div.sp. The first run (div_ss_lowrc in build/crossings_work) was made with the bench that
tried 800, 300 and 1500 MHz. The later runs (div_ss_lowrc in build/benchdev, div_fast_hot_low,
div_slow_cold and div_ff_highrc) were made with the bench that tries 1800 and 2200 MHz in place
of 1500 MHz.

| figure | limit | ss_lowrc, first run | ss_lowrc, after the repair | fast_hot_low | slow_cold | ff_highrc |
|---|---|---|---|---|---|---|
| ratio_errors (N = 5..20 at 800 MHz) | 0 | 0 | 0 | 0 | 0 | 0 |
| dyn_errors (m changing every cycle) | 0 | 0 | 0 | 0 | 0 | 0 |
| johnson_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| fmin_ok (300 MHz) | 1 | 1 | 1 | **0** | 1 | 1 |
| fmax_mhz (last try before the first that divides wrong) | ≥ 1.2 × ring top | **1500** (1733 asked) | 1800 (1733 asked) | 2200 (2152 asked) | **800** (1424 asked) | 2200 (1958 asked) |
| duty16_pct | ≈ 50 | 50.95 | 50.95 | 50.68 | 51.06 | 50.59 |
| m_lag_min_ns | > 0 | 0.336 | 0.336 | 0.476 | 0.324 | 0.533 |
| power_mw | ≤ 2 | 0.216 | 0.216 | 0.238 | 0.199 | 0.252 |

The first bench could not show the speed budget here, since its one speed try was below
1.2 × the ring bench's top (1443.9 MHz). The repaired bench shows the divider right at
1800 MHz, 1.25 × that top. At 2200 MHz it gives one rising edge of fdiv and then none, as at
the slow corner, whose figures it repeats exactly (the divider holds no kit resistor or
capacitor). 2200 MHz is the try for the fast corners and crossings: 1.2 × the ring's top is
2152 MHz at fast_hot_low and 1958 MHz at ff_highrc, and the divider is right at 2200 MHz at
both. At ff_highrc it repeats the fast corner's figures exactly, since the two differ only in
their passives. The ring's top in the loop, with vr_bias's larger current at the crossings and
the control at the rail, is higher than the ring bench's and was not measured, so the divider
against it stays unshown.

At slow_cold the divider is right at 800 and 300 MHz, and at 1800 MHz, as at 2200 MHz, it gives
one rising edge of fdiv and then none. The bench's fmax_mhz is therefore 800 MHz, below the
1424 MHz asked (1.2 × the ring bench's top of 1186.3 MHz), and its tries cannot show the budget
at this crossing, since none lies between 800 and 1800 MHz. The same deck with its frequency
list changed to 1450 and 1650 MHz (div_scratch_slow_cold) gives every one of the 16 cycles the
right length at both, so the divider reaches 1650 MHz at slow_cold, 1.39 × the ring bench's top.
That figure comes from the scratch run, not from the bench. Against the slow corner, where
1800 MHz divides right, −40 °C alone takes the divider's top below 1800 MHz.

At fast_hot_low the divider miscounts at the bench's low try, 300 MHz. Five of the first 16
cycles are wrong: entries 16, 19, 8, 7 and 18 come out as 12, 5, 23, 8 and 22 input periods.
The same deck run at 390 MHz divides every cycle right, and at 350 MHz as well. The ring's
bottom at this crossing is 389.4 MHz with the bench's 10 µA source, and higher in the loop,
so the ring does not reach the failing frequencies here. The cause was not traced. The
likely one is leakage from the TSPC stages' dynamic nodes, which hold their state for half an
input period (1.7 ns at 300 MHz) and leak most at ff and 125 °C. Where the ring does reach
below 300 MHz (slow, sf_cold, fs_cold, slow_cold and ff_highrc), the transistors are slow or
cold. The bench gave fmin_ok = 1 at the five named corners (doc/div.md), at ss_lowrc, at
slow_cold and at ff_highrc.

## vr_dac

bench/dac.sp, with a 10 µA bench source into `ib`. The full scale in the weakest band is
fs_v_per_us times the gain of band 0, the ring's weakest at every crossing, taken from the
ring bench at the same crossing as (f_hi − f_lo) / 0.8 V over V_diff ±0.4 V.

| figure | limit | slow_cold | fast_hot_low | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|
| run | | dac_slow_cold | dac_fast_hot_low | dac_ss_lowrc | dac_ff_highrc |
| monotonic, monotonic_full | 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| dnl_max_lsb (fine), dnl_full_max_lsb | | 0.0010, 0.0148 | 0.0114, 0.0676 | 0.0105, 0.0850 | 0.0036, 0.0096 |
| lsb_fine_mv_per_us, lsb_full_mv_per_us | | 3.342, 26.41 | 3.119, 24.24 | 3.477, 26.72 | 2.769, 21.95 |
| fs_v_per_us, fs_neg_v_per_us | | 0.818, −0.819 | 0.750, −0.753 | 0.827, −0.830 | 0.680, −0.681 |
| band 0 gain, MHz/V (ring bench run) | | 159.4 (ring_slow_cold) | 315.7 (blocks_fast_hot_low) | 260.0 (blocks_ss_lowrc) | 216.4 (ring_ff_highrc) |
| full scale in the weakest band, MHz/µs | ≥ 150 at slow | **130.4** | 236.8 | 214.9 | **147.1** |
| compliance_v | ≥ 0.4 | 1.264 | 1.132 | 1.139 | 1.067 |
| irst_mv | ≤ 2 | **2.926** | 0.058 | 0.525 | 0.004 |
| drift_mv_100us (gmin 1e-15, worst start) | ≤ 1 at 125 °C | 1.036 | 0.986 | 0.901 | 0.743 |
| drift_gmin_mv_100us (ngspice's default gmin) | | 1.113 | 1.078 | 0.994 | 0.815 |
| hold_mv_per_us | | 0.003 | −0.011 | 0.055 | −0.002 |
| cm_v | vdd/2 (0.855, 0.945 at ff_highrc) | 0.849 | 0.846 | 0.845 | 0.937 |
| change_err_max_lsb | ≤ 0.1 | **1.44** | **1.58** | **1.12** | **1.07** |
| power_mw | ≤ 1 | 0.015 | 0.015 | 0.015 | 0.015 |

The budget states the full scale at slow and is held here at every crossing, as it was at
fast_hot_low. At slow_cold the DAC's own full scale is the second largest of the four, and the
miss comes with the ring: band 0 gives 159 MHz/V there, against 260 MHz/V at ss_lowrc with the
same process and supply. At ff_highrc the ring's band 0 gives 216 MHz/V and the DAC's full scale
is the least of the four. It is 20 % below the fast corner's 0.851 V/µs (doc/dac.md, from the
netlist before the switch drivers' transmission gates), and the fast corner differs from
ff_highrc only in its passives, so the likely cause is the integrators' MIM capacitance at its
high end.

At slow_cold irst leaves 2.93 mV of the 0.4 V after 1 ns. V_diff falls to 90 % in 0.25 ns
after irst crosses vdd/2 and then settles with a time constant of 0.14 ns, against 0.21 ns and
0.10 ns at ss_lowrc and 0.15 ns and 0.06 ns at fast_hot_low (read from the bench's irst
waveform, between 50 mV and 5 mV). The later start and the slower tail both point to the irst
switches (low-threshold transmission gates across the integrators and the RC outputs) and
their driving inverter, with ss devices cold at 1.71 V and the capacitors at their high end. It
was not traced further.

The drift meets its budget at the two crossings at 125 °C: by 1.4 % at fast_hot_low and by 10 %
at ss_lowrc. Under ngspice's default gmin it is over 1 mV at fast_hot_low. At slow_cold the
drift is 1.04 mV, over 1 mV, but at −40 °C, where the budget does not hold it; the cause of a
drift larger cold than hot was not traced. The error per code change is the open R11 miss that
tt (2.18), slow (1.95) and fast (2.46) share, not a new one. The common mode follows vdd/2 and
sits 6 to 10 mV under it.

## Not run

- Mismatch for every bench but duty, including the detector's offset spread.
- The divider against the ring's top in the loop (vr_bias's current, the control at the rail),
  and the div bench at slow_cold with a try between 1424 and 1800 MHz (only the scratch run
  shows the divider there).
- The duty bench with the row's 10 samples at any corner or crossing.

# vr_bbpd: design notes

The block is a schematic of kit devices, not yet drawn. Its bench is bench/bbpd.sp, and its
figures at tt are in doc/datasheet.md. The pins are in doc/blocks.md.

## Structure

The detector is a sense-amplifier flip-flop. A StrongARM latch, clocked by ref rising, samples
the level of fdiv, presented as the complementary pair fd and fdb; an SR latch holds its
decision q; and a static master-slave flop retimes q on ref falling, so that e and eb change
just after ref falls and hold for a whole reference cycle.

| signal | meaning |
|---|---|
| q | 1 when fdiv rose before ref: fdiv is high at the sample and the ring is fast |
| e | q, after ref falls |
| eb | not q, after ref falls; as vr_prop's up it speeds the ring up when the ring is slow |

The detector is clocked CMOS throughout and compares fd with fdb, so it needs neither a bias
current nor a reference level. ib is ended in a diode-connected NMOS all the same, so that
vr_bias's output sees the same load as at every other block.

## Input paths and the sampling offset

The latch decides about 30 ps (tt) after its clock ck crosses mid-rail, mostly on fdb's falling
edge. The fdiv path is made longer than the ref path by about that much: one more stage of the
same kind of gates, the always-on transmission gate FT on the fd side and the inverter FI3 on
the fdb side, so that the two paths track over corners. FT's width sets the offset near 0 at tt,
about 9 ps per µm.

fd and fdb are split from one node by a transmission gate and an inverter of about equal delay,
so they cross near mid-rail together. A first cut that compared fdiv with a DC level at vdd/2
sampled about 90 ps late.

## Matching

Under mismatch, the offset's spread is set by the first stages' NMOS (RI1N and FI1N), which
carry the timing edges. They are 4 µm wide: σ(Vt) ≈ 7 mV, about 1.8 ps of offset σ in all
(0.65 µm gave about 5 ps). The latch's own devices add less than 0.3 ps.

## Decision latch

The SR latch sits behind two equal minimum inverters on sa and sb. Both nodes are precharged
high at every decision, so the inverters load them alike whatever the last decision was. A NAND
latch straight on sa and sb loaded them according to its state and gave 3 ps of hysteresis.

## Bench

The bench drives the detector's pins as the loop does, through kit cells, and takes ib from
vr_bias, whose other outputs end in diode-connected NMOS loads as in the loop. ref is a 50 MHz
pulse of 50 % duty. fdiv is three 10 ns pulses, one a reference cycle, the k-th delayed by hk
from the k-th rising edge of ref. Both have 100 ps edges and reach the pins through a kit inv_1
and inv_2 each, for real edges and a real source impedance. The delay at the pins is
dt = hk + dm (dt > 0: fdiv late, the ring slow), where dm is the stimulus chains' own mismatch,
measured first. The first pulse sets the detector's previous decision where that matters. A kit
buf_2 input on e stands for the logic, and a kit inv_2 input on eb for vr_prop's up input, which
is of similar size. refp and fdivp carry 5 fF of estimated wire load, e and eb 10 fF. The
detector is supplied through a 0 V source that measures its current.

The deck runs four steps:

1. fdiv 1 ns early, then 1 ns late, which gives dm and the sign convention.
2. The flip, by bisection on h2 (with h3 = h2), once after a previous decision of 1
   (h1 = −1 ns) and once after a previous decision of 0 (h1 = +1 ns). The bracket starts at
   ±10 ps and is widened to ±100 ps and then ±1 ns until e is 1 at its low end and 0 at its high
   end. Twelve halvings bring the first two brackets within 0.1 ps, and ±1 ns to about 0.5 ps.
3. Each dt of the sign-error lists held for three cycles. The first cycle is a warm-up from the
   DC start, whose decision differs.
4. Decisions 1, 0 and 1 (fdiv 5 ns early, 5 ns late, 4 ns early), so that e falls after the
   second falling edge of ref and rises after the third.

Time steps are at most 4.7 ps wherever a decision lies within 10 ps of the flip, and 9.7 ps
elsewhere, with trapezoidal integration as signoff sets it. Steps of 10 ps moved the flip by up
to 1 ps at sf_cold. The steps and the bisection's bracket are kept off round values, because
ngspice stopped with "timestep too small" where a source's corner fell on a multiple of half the
step (for example 5 ps steps and a corner at 22.9925 ns). A run that still stops short is run
once more with a step of 4.3 ps or 8.9 ps.

| figure | meaning |
|---|---|
| sign_convention | 1 if e = 1 and eb = 0 for fdiv 1 ns early (ring fast), and e = 0 and eb = 1 for fdiv 1 ns late |
| chain_mismatch_ps | dm |
| offset_ps | the mean of the two flips (dt at the pins where e flips), after a previous decision of 1 and of 0 |
| hysteresis_ps | the flip after a previous 1 less the flip after a previous 0 |
| sign_errors | wrong decisions over dt = ±1, 2, 5, 20, 100 and 500 ps and ±8 ns, with e read after the second and third falling edges of ref and eb after the third |
| sign_errors_rel | the same for dt = offset ± 1, 2 and 5 ps, the detector's resolution |
| clk_to_e_ps | from ref falling at its pin to e, both at mid-rail, the slower of e's two edges |
| clk_to_eb_ps | the same for eb |
| e_held | 1 if e holds from one falling edge of ref to the next, read three times between them, once just after the rising edge of ref where the latch decides again |
| power_mw | the detector's mean supply power over two cycles with e toggling, the worst case |

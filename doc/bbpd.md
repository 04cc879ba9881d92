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

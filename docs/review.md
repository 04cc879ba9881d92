# vanramp review table

Each finding of the design review of the plan (R1..R10, "vanramp design review of the
first-cut architecture") and each case of the second review of the plan (S1..S3) with the run
that shows its fix, the figure, and its status. A part not built yet names the part that will
show it; its case also stands in signoff/pending. Figures name their run; "schematic" means
the blocks' SPICE with estimated wire loads, no layout.

| # | finding | run that shows the fix | figure | status |
|---|---|---|---|---|
| R1 | run-length loss of lock wipes the preset integrator; FLL cycles for ever | loop bench (`signoff sim signoff/vanramp.toml loop --corner tt`): lock from 300 ps through ACQ (boost 16, 4, 1 at reversals), no run-length loss of lock in the logic | see README, loop row | see README |
| R2 | hand-over: irst behind the RC leaves the ring on the old control | dac bench (`signoff sim signoff/vanramp.toml dac --corner tt|slow|fast`): irst_mv, vcp − vcn 1 ns after irst from 0.4 V; irst leaves one flop edge through matched kit buffers in vr_core | 0.068 / 0.85 / 0.002 mV (limit ±2 mV) | shown (schematic); the model's hand-over case is not built |
| R3 | eight ±15 % bands span only 3.6:1 | ring bench at five corners (`signoff sim signoff/vanramp.toml ring --corner C`, and CI's `signoff run`): fmin, fmax, overlap; fast/slow ratio of fmid | fmin ≤ 315.7 MHz, fmax ≥ 1283.6 MHz, overlap ≥ 7.94 % at all five; fast/slow 1.20; band steps 8 to 33 % (not an even 22 %) | rows met (schematic); overlap thinner than the plan's 37 % at slow |
| R4 | MASH residue kills the detector's gain in a ramp | model ramp rows; logic bench residue at a ramp's end | not built (model, ramp control) | pending |
| R5 | SEARCH's gain measure is ±100 % | logic bench: every G_b within 3 %, f_b within 0.1 % | not built (SEARCH, logic bench) | pending |
| R6 | stuck divider, too-slow divider, aliased count | div bench against the ring's maximum at every corner (docs/notes/div.md); logic bench stuck divider, ring at 3× target | divides right to 1.8 GHz at slow (ring top 1.40 GHz, ×1.2 = 1.68 GHz) and 3.1 GHz at fast (ring top 1.68 GHz); Johnson count built; logic part not built | divider shown; logic part pending |
| R7 | unchecked registers | logic bench: reversal mid-ramp, target 7 and 17, outside every band, rate too high, standby mid-ramp | target range check built in vr_regs; the bench is not built | pending |
| R8 | standby replays a wrong leakage term; restart offset; runt | model relock; dac bench drift at 125 °C (slow); buf bench runt_pct; ring stop latch | drift 0.36 mV in 100 µs at slow (worst start); narrowest pulse 48.8 % (tt), 46.7 % (fast), 47.3 % (sf_cold); model not built | partly pending (model, standby control) |
| R9 | bandwidth moves with σ; too few trim bits; DAC quantum | model bandwidth at five corners; logic bench BWCAL | 5 trim bits and the fine range built; BWCAL and the model not built | pending |
| R10 | proportional sign latency and polarity | bbpd bench (`signoff sim signoff/vanramp.toml bbpd --corner tt`) sign_convention; up = eb wired in vr_core (analog/vr_core.spice); loop bench run B sign_ok | sign_convention 1, offset 0.14 ps; loop: see README | shown at tt (schematic) |
| S1 | the V_diff mirror counts the leakage correction, so a locked loop changes band by itself after ≈30 ms | a hand-over from a measured V_diff (comparator on vcp − vcn) in LOCK and FLL; a long-lock case in the model | not built (LOCK hand-over, model); rule written in rtl/vr_lf.sv's header | pending |
| S2 | ramps hand over at band centres measured at start-up, which drift with temperature | LOCK tracks each band's present centre from measured V_diff; model ramp after a temperature change | not built (RAMP control, model) | pending |
| S3 | a ramp can end beyond LOCK's ±0.3 V hand-over, so the band changes just after settling | one hand-over point in RAMP and LOCK, (f_b[k±1] − f_b[k])/G_b, with a margin in LOCK; model ramp that ends near a band edge | not built (RAMP and LOCK hand-over) | pending |

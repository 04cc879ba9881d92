# vr_ring layout

vr_ring is the one drawn block of vanramp. layout/vr_ring.tcl draws it in Magic from the
kit's own device generators (MOS, high_po resistors, cap_mim_m3_1) and writes
build/layout/vr_ring.gds (`make layout`). The script holds its own placement and wiring. No
GDS, .mag or extraction output is committed. The drawing is matched against vr_ring's
schematic without its six wire-load estimates (build/layout/vr_ring.spice, made by the same
make target), since the extraction takes their place.

![vr_ring layout](plots/ring_layout.png)

The plot is made by `$PYTHON_EXE bench/plot_layout.py build/layout/vr_ring.gds
doc/plots/ring_layout.png` from the GDS of commit 49ec115.

## Placement

The ring core is the lower part of the cell. Each of the six stages is a slice 62.3 µm wide
with two rows. The outer row holds the stage's sources (MPS, MPCS, MNS, MNCS) and their
degeneration resistors. The inner row, next to the ring's own channel, holds every device on
the stage node: the switches MPW and MNW, the couplers MPC and MNC, and each band capacitor
beside its bypass device (MY0 to MY2) and band switch (MS0 to MS2). The p ring's slices lie above the ring's own channel and the n ring's below it,
mirrored about the channel. The n ring is 0.8 µm to the right of the p ring's mirror image, so
that the couplers' metal3 drops miss each other. The stop forcing devices and clock taps (MSP,
MDP, MKP, MKN and their n-side partners) stand at the left end of the inner rows, and the
output inverters at the right end, each pair mirrored as the schematic pairs them.

The bias chain, the V-to-I pair and its mirrors, the filter's resistors, the start-up timer, the
band-bit inverters and the stop latch form one row above the core, and the filter and timer
capacitors (XCF1a to XCF2f, XCT) a row above that. Wide devices are folded (MPS in 6 fingers,
MNS in 4, MPQ in 16). The 189 µm filter resistor is drawn as nine 21 µm pieces in series and
the 47 µm one as three.

## Wiring

Every device's gate is strapped on metal1 above its fingers, its even source/drain columns on
metal1 below and its odd columns on metal2 across the middle. Each pin is lifted to metal3 (a
capacitor's plates to metal4) and dropped onto a metal2 track of the channel next to its row.
The channels are:

| channel | place | nets |
|---|---|---|
| CHc | between the capacitor row and the bias row | vdd, tmr, vq1, vqf |
| CHa | below the bias row | the bias row's nets, the supplies, vbp and istv |
| CH1, CH2 | between each half's outer and inner rows | the stages' source nodes, degeneration, band bits, supplies, stop, clk, ckn (ckp on CH2) |
| CH0 | between the p and n inner rows | the six ring nodes and the band switch nodes |

Each ring node has a track in CH0 that reaches only its own pins, with a free slot between
neighbouring node tracks. Each band switch node has a short track in the slot next to its
row. The p3 and n3 tracks are the longest (192 µm), since they close the ring back to the
first slice and feed the output inverters at the right end. Nets in more than one channel (the
supplies, vbp, istv, the band bits and their inverses, stop, stopb, clk and the filter nodes)
join on metal4 spines at the cell's left edge.
The script checks its own metal3 and metal4 drops and tracks for nets of different names that
would touch, and the make target fails unless it reports none. Every port is labelled on its
metal2 track in the top cell.

## Figures

From `signoff run signoff/ring.toml` on commit 49ec115: DRC clean in Magic's full rules and the
kit's KLayout deck, LVS matched, the planted fault caught.

| figure | value |
|---|---|
| area (bounding box) | 63,782 µm² (334.2 × 190.9 µm) |
| wiring capacitance, whole cell (vr_ring.wiring_fF) | 3,423 fF |
| wiring on p2 and n2 | 37.0 fF |
| wiring on p1 and n1 (stop forcing devices) | 46.9 fF |
| wiring on p3 and n3 (ring closure, output inverters) | 48.7 fF |
| wiring on the band switch nodes | 5.9 to 9.3 fF |
| wiring on a stage node and its three band switch nodes together | 41.3 to 51.3 fF |

The node figures sum the extracted capacitors on each node of build/extracted/vr_ring.spice
(`signoff extract signoff/ring.toml vr_ring`). The last row counts only the capacitors that
leave the group of a node and its band switch nodes. It is the load that matters in band 7,
where every bypass device ties its capacitor's bottom plate to the node.

The ring configuration's bench (bench/ring_alone.sp) runs vr_ring alone at band 7 and V_diff =
+0.4 V, with vr_bias feeding ib and copies of vr_buf's first two levels and vr_div's input stage
on ckp and ckn. fmax is taken from ckp's rises 3 to 9 after run rises.

| corner | extracted fmax (MHz) | ring power (mW) |
|---|---|---|
| tt | 579.8 | 2.64 |
| slow | 537.8 | 2.27 |
| fast | 659.6 | 3.14 |
| sf_cold | 457.9 | 1.98 |
| slow_cold | 406.7 | 1.77 |

Runs: `signoff sim signoff/ring.toml ring --corner C` on commit 49ec115. The schematic in the
same bench gives 1767.9 MHz at tt (`--schematic`). Row drawn_top (800 MHz) is missed at every
corner, and doc/failures.md (vr_ring and vr_buf, entry 16) has the attempts.

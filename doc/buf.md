# vr_buf: design notes

The block is a schematic of kit devices, not yet drawn. Its bench is bench/buf.sp; its measured
figures, and the failure that set its output stage, are in doc/ring.md. The pins are in
doc/blocks.md.

## Structure

Two inverter chains, one from ckp and one from ckn, are tied by weak cross-coupled inverters at
each level, each about a third to a half of the driver it joins. ckp(t) and ckn(t + T/2) are
mirror images, so each pair of nodes a_k, b_k switches together at the differential crossing,
and each chain's half-periods are equal whatever the single-ended edges of ckp and ckn.

Only the last inverter is single-ended. Its P/N ratio of 14/5 makes its rise and fall delays
into the load match at tt, and a dummy stage of the same size on a2 gives a2 the load that b2
has.

The inner nodes carry 1 fF each (5 fF on the dummy's output) as wire load estimates, which go
once the block is drawn.

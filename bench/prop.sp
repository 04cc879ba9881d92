vanramp vr_prop bench: Ip per trim code, boost, source/sink match, compliance, power
* Every control input comes from a source through a kit buffer (sky130_fd_sc_hd__buf_2, on
* its own supply). ib is a 10 uA bench current source: a fixture standing for vr_bias until
* the loop wires it in.
* istv is loaded by a stand-in for the ring's master diode: a diode-connected kit nfet_01v8
* W=20 L=0.5 fed 100 uA by a bench current source on its own supply, sized to sit at ~0.75 V
* as the ring's node is assumed to (doc/blocks.md: 0.5 .. 1.0 V); the loop swaps in vr_ring
* later. The current vr_prop gives istv is read by a 0 V source (an
* ammeter of the bench, not part of the circuit) between the pin and the stand-in.
* Runs (ngspice alters the sources between them) and the files they write for
* bench/prop_post.py, which prints the figures:
*   1..3  x1, x4 (bst0), x16 (bst1): trim counts 0..31 in windows of 4 us; up = 1 for the
*         first 2 us of each window, 0 for the second                prop_b1/_b4/_b16.txt
*   4     pen = 0, x16, trim 31, up toggling every 20 ns               prop_off.txt
*   5     x1, trim 0 and then trim 31, up toggling every 20 ns (as in
*         lock): charge per half cycle against the static currents     prop_dyn.txt
*   6, 7  trim 31 x16 and trim 0 x1 with the stand-in fed 1 uA and
*         800 uA, to move v(istv) towards 0.5 and 1.0 V                 prop_lo.txt, prop_hi.txt

vdd vdd 0 {vdd}
vdb vdb 0 {vdd}
ib 0 ibn 10u

* sources (values of run 1; the control block alters them)
vt0 t0 0 pulse(0 {vdd} 4u 0.1n 0.1n 3.9999u 8u)
vt1 t1 0 pulse(0 {vdd} 8u 0.1n 0.1n 7.9999u 16u)
vt2 t2 0 pulse(0 {vdd} 16u 0.1n 0.1n 15.9999u 32u)
vt3 t3 0 pulse(0 {vdd} 32u 0.1n 0.1n 31.9999u 64u)
vt4 t4 0 pulse(0 {vdd} 64u 0.1n 0.1n 63.9999u 128u)
vup su 0 pulse({vdd} 0 2u 0.1n 0.1n 1.9999u 4u)
vpe sp 0 pwl(0 {vdd} 1 {vdd})
vb0 s0 0 pwl(0 0 1 0)
vb1 s1 0 pwl(0 0 1 0)

* kit buffers between the sources and the block
xbt0 t0 0 0 vdb vdb trim0 sky130_fd_sc_hd__buf_2
xbt1 t1 0 0 vdb vdb trim1 sky130_fd_sc_hd__buf_2
xbt2 t2 0 0 vdb vdb trim2 sky130_fd_sc_hd__buf_2
xbt3 t3 0 0 vdb vdb trim3 sky130_fd_sc_hd__buf_2
xbt4 t4 0 0 vdb vdb trim4 sky130_fd_sc_hd__buf_2
xbup su 0 0 vdb vdb up sky130_fd_sc_hd__buf_2
xbpe sp 0 0 vdb vdb pen sky130_fd_sc_hd__buf_2
xbb0 s0 0 0 vdb vdb bst0 sky130_fd_sc_hd__buf_2
xbb1 s1 0 0 vdb vdb bst1 sky130_fd_sc_hd__buf_2

xdut vdd 0 up pen trim0 trim1 trim2 trim3 trim4 bst0 bst1 ibn istv vr_prop

* istv: ammeter, then the stand-in for the ring's master diode
vm istv ring 0
vfx vfx 0 {vdd}
xmd ring ring 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
ir vfx ring 100u

.control
set wr_singlescale
set wr_vecnames
let vh = @vdd[dc]

* ---- 1..3: trim sweeps at x1, x4, x16
tran 5n 128u 0 10n
wrdata prop_b1.txt i(vm) v(istv) i(vdd) v(vdd)
alter @vb0[pwl] = [ 0 $&vh 1 $&vh ]
tran 5n 128u 0 10n
wrdata prop_b4.txt i(vm) v(istv) i(vdd) v(vdd)
alter @vb0[pwl] = [ 0 0 1 0 ]
alter @vb1[pwl] = [ 0 $&vh 1 $&vh ]
tran 5n 128u 0 10n
wrdata prop_b16.txt i(vm) v(istv) i(vdd) v(vdd)

* ---- 4: pen = 0, x16, trim 31, up toggling
alter @vt0[pwl] = [ 0 $&vh 1 $&vh ]
alter @vt1[pwl] = [ 0 $&vh 1 $&vh ]
alter @vt2[pwl] = [ 0 $&vh 1 $&vh ]
alter @vt3[pwl] = [ 0 $&vh 1 $&vh ]
alter @vt4[pwl] = [ 0 $&vh 1 $&vh ]
alter @vup[pulse] = [ 0 $&vh 20n 0.1n 0.1n 19.9n 40n ]
alter @vpe[pwl] = [ 0 0 1 0 ]
tran 0.1n 4u 0 0.1n
wrdata prop_off.txt i(vm) v(istv)

* ---- 5: x1, up toggling every 20 ns: trim 0 for 0..4 us, trim 31 for 4..8 us
alter @vpe[pwl] = [ 0 $&vh 1 $&vh ]
alter @vb1[pwl] = [ 0 0 1 0 ]
alter @vt0[pwl] = [ 0 0 4u 0 4.0001u $&vh ]
alter @vt1[pwl] = [ 0 0 4u 0 4.0001u $&vh ]
alter @vt2[pwl] = [ 0 0 4u 0 4.0001u $&vh ]
alter @vt3[pwl] = [ 0 0 4u 0 4.0001u $&vh ]
alter @vt4[pwl] = [ 0 0 4u 0 4.0001u $&vh ]
tran 0.1n 8u 0 0.1n
wrdata prop_dyn.txt i(vm) v(istv) v(up)

* ---- 6, 7: compliance, stand-in at 2 uA and 400 uA. Static: 0..2 us trim 31 x16 up,
* 2..4 us down, 4..6 us trim 0 x1 up, 6..8 us down
alter @vb1[pwl] = [ 0 $&vh 4u $&vh 4.0001u 0 ]
alter @vt0[pwl] = [ 0 $&vh 4u $&vh 4.0001u 0 ]
alter @vt1[pwl] = [ 0 $&vh 4u $&vh 4.0001u 0 ]
alter @vt2[pwl] = [ 0 $&vh 4u $&vh 4.0001u 0 ]
alter @vt3[pwl] = [ 0 $&vh 4u $&vh 4.0001u 0 ]
alter @vt4[pwl] = [ 0 $&vh 4u $&vh 4.0001u 0 ]
alter @vup[pulse] = [ $&vh 0 2u 0.1n 0.1n 1.9999u 4u ]
tran 5n 8u 0 10n
wrdata prop_mid.txt i(vm) v(istv)
alter ir dc = 1u
tran 5n 8u 0 10n
wrdata prop_lo.txt i(vm) v(istv)
alter ir dc = 800u
tran 5n 8u 0 10n
wrdata prop_hi.txt i(vm) v(istv)
.endc
.end

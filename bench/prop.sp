vanramp vr_prop bench

* supplies and bias
vdd vdd 0 {vdd}
vdb vdb 0 {vdd}
* vr_bias on the buffers' supply, so that vdd carries the block alone
xbias vdb 0 0 ib_bbpd ib_prop ib_dac ib_ring vr_bias
xdbb ib_bbpd ib_bbpd 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdbd ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdbr ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* control sources, altered between runs
vt0 t0 0 pulse(0 {vdd} 4u 0.1n 0.1n 3.9999u 8u)
vt1 t1 0 pulse(0 {vdd} 8u 0.1n 0.1n 7.9999u 16u)
vt2 t2 0 pulse(0 {vdd} 16u 0.1n 0.1n 15.9999u 32u)
vt3 t3 0 pulse(0 {vdd} 32u 0.1n 0.1n 31.9999u 64u)
vt4 t4 0 pulse(0 {vdd} 64u 0.1n 0.1n 63.9999u 128u)
vup su 0 pulse({vdd} 0 2u 0.1n 0.1n 1.9999u 4u)
vpe sp 0 pwl(0 {vdd} 1 {vdd})
vb0 s0 0 pwl(0 0 1 0)
vb1 s1 0 pwl(0 0 1 0)

* kit buffers
xbt0 t0 0 0 vdb vdb trim0 sky130_fd_sc_hd__buf_2
xbt1 t1 0 0 vdb vdb trim1 sky130_fd_sc_hd__buf_2
xbt2 t2 0 0 vdb vdb trim2 sky130_fd_sc_hd__buf_2
xbt3 t3 0 0 vdb vdb trim3 sky130_fd_sc_hd__buf_2
xbt4 t4 0 0 vdb vdb trim4 sky130_fd_sc_hd__buf_2
xbup su 0 0 vdb vdb up sky130_fd_sc_hd__buf_2
xbpe sp 0 0 vdb vdb pen sky130_fd_sc_hd__buf_2
xbb0 s0 0 0 vdb vdb bst0 sky130_fd_sc_hd__buf_2
xbb1 s1 0 0 vdb vdb bst1 sky130_fd_sc_hd__buf_2

xdut vdd 0 up pen trim0 trim1 trim2 trim3 trim4 bst0 bst1 ib_prop istv vr_prop

* istv load
* an ammeter, then a stand-in for the ring's master diode fed from its own supply
vm istv ring 0
vfx vfx 0 {vdd}
xmd ring ring 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
ir vfx ring 100u

.control
set wr_singlescale
set wr_vecnames
let vh = @vdd[dc]

* trim sweeps at x1, x4, x16
tran 5n 128u 0 10n
wrdata prop_b1.txt i(vm) v(istv) i(vdd) v(vdd)
alter @vb0[pwl] = [ 0 $&vh 1 $&vh ]
tran 5n 128u 0 10n
wrdata prop_b4.txt i(vm) v(istv) i(vdd) v(vdd)
alter @vb0[pwl] = [ 0 0 1 0 ]
alter @vb1[pwl] = [ 0 $&vh 1 $&vh ]
tran 5n 128u 0 10n
wrdata prop_b16.txt i(vm) v(istv) i(vdd) v(vdd)

* pen = 0, x16, trim 31, up toggling
alter @vt0[pwl] = [ 0 $&vh 1 $&vh ]
alter @vt1[pwl] = [ 0 $&vh 1 $&vh ]
alter @vt2[pwl] = [ 0 $&vh 1 $&vh ]
alter @vt3[pwl] = [ 0 $&vh 1 $&vh ]
alter @vt4[pwl] = [ 0 $&vh 1 $&vh ]
alter @vup[pulse] = [ 0 $&vh 20n 0.1n 0.1n 19.9n 40n ]
alter @vpe[pwl] = [ 0 0 1 0 ]
tran 0.1n 4u 0 0.1n
wrdata prop_off.txt i(vm) v(istv)

* x1, up toggling every 20 ns: trim 0, then trim 31 from 4 us
alter @vpe[pwl] = [ 0 $&vh 1 $&vh ]
alter @vb1[pwl] = [ 0 0 1 0 ]
alter @vt0[pwl] = [ 0 0 4u 0 4.0001u $&vh ]
alter @vt1[pwl] = [ 0 0 4u 0 4.0001u $&vh ]
alter @vt2[pwl] = [ 0 0 4u 0 4.0001u $&vh ]
alter @vt3[pwl] = [ 0 0 4u 0 4.0001u $&vh ]
alter @vt4[pwl] = [ 0 0 4u 0 4.0001u $&vh ]
tran 0.1n 8u 0 0.1n
wrdata prop_dyn.txt i(vm) v(istv) v(up)

* compliance: the stand-in at 100 uA, 1 uA and 800 uA
* trim 31 x16 up, down, then trim 0 x1 up, down, 2 us each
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

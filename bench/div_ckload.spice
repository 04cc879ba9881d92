* vr_div_ckload: what vr_div presents to the ring's ckp, for the ring, buf and duty benches and
* the loop bench's band scan: vr_div's own input stage copied at its sizes (first inverter
* 1.5/0.75 um, second 3.0/1.5 um) with the load that vr_div puts on the second inverter (five
* TSPC flops' clock gates, about 30 fF, and its 5 fF wire estimate). The ring sees the same
* input as in vr_core without simulating vr_div's 560 devices. Keep in step with analog/vr_div.spice.
.subckt vr_div_ckload vdd vss ck
XM1 ckn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XM2 ckn ck vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1
XM3 cki ckn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XM4 cki ckn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
* the clock gates of vr_div's front cell and output flops (about 30 fF) and the wire estimate (5 fF)
Cflops cki vss 30f
Cwcki cki vss 5f
.ends vr_div_ckload

* vr_div23: tspc 2/3/4 divider cell
* q, m and e are each high for single ck periods, never across an edge, since a tspc third
* stage held high droops.

.subckt vr_div23 vdd vss ck p px mib hb o mob

* h = not hb
XM1 h hb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum: slow net, hb changes only between division cycles
XM2 h hb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum; h gates the hold pull-downs and series cut-offs

* pps = p or px
XM3 ps_x p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; nor, 0.84 um: two in series; p may change one input period before it is read
XM4 psb px ps_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; nor
XM5 psb p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; nor
XM6 psb px vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; nor
XM7 pps psb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; inverter: one pmos and one nmos gate of the q stage
XM8 pps psb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; inverter

* nq = nand(p, px)
XM9 nq p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum: static, a gate of the e stage
XM10 nq px vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; nand2
XM11 nq p nq_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; nand2
XM12 nq_x px vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; nand2

* q flop, stage 1
XM13 q_a1 o vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 ; 1.2 um: four in series, xq rises in the low half of a 2.5 GHz clock
XM14 q_a2 e q_a1 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 ; 1.2 um, in series
XM15 q_a3 m q_a2 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 ; 1.2 um, in series, parallel to XM16
XM16 q_a3 pps q_a2 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 ; 1.2 um
XM17 xq ck q_a3 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 ; clock, 1.2 um, in series
XM18 xq o vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; 0.5 um: single pull-down
XM19 xq e vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; 0.5 um: single pull-down
XM20 xq m q_a4 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 nf=1 ; 0.7 um: m and pps in series
XM21 q_a4 pps vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 nf=1 ; 0.7 um, in series with XM20
* q flop, stage 2
XM22 yq ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 ; precharge, 0.6 um: has all of ck low
XM23 yq xq q_b1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; evaluate, 1.0 um: fast yq fall
XM24 q_b1 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; clock, 1.0 um, in series with XM23
* q flop, stage 3
XM25 q_c1 h vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; hold cut-off, 2.0 um as XM26
XM26 o yq q_c1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; 2.0 um: o clocks the next cell, about 20 fF
XM27 o yq q_c2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; 1.0 um
XM28 q_c2 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; clock, 1.0 um, in series with XM27
XM29 o h vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; hold pull-down, 0.5 um: o = 0 while hb = 0
* qb = not q
XM30 qb o vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; small: one nor input of the m stage
XM31 qb o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; inverter

* m flop, stage 1
XM32 m_a1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; 1.0 um: two in series with the clock pmos
XM33 m_a2 mib m_a1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; 1.0 um, in series
XM34 xm ck m_a2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; clock, 1.0 um, in series
XM35 xm qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; 0.5 um: single pull-down
XM36 xm mib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; 0.5 um: single pull-down
* m flop, stage 2
XM37 ym ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 ; precharge, 0.6 um, as in the q flop
XM38 ym xm m_b1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; evaluate, 1.0 um, as in the q flop
XM39 m_b1 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; clock, 1.0 um, in series with XM38
* m flop, stage 3
XM40 m ym vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 ; 1.5 um: m drives about 6 fF
XM41 m ym m_c1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; 1.0 um: three in series with the hold cut-off
XM42 m_c1 ck m_c2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; clock, 1.0 um, in series
XM43 m_c2 hb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; hold cut-off, 1.0 um, in series
XM44 m hb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; hold pull-up, 0.5 um: m = 1 while hb = 0
* mob = not m
XM45 mob m vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 ; 1.5 um: drives the previous cell (or the output stage) within a period
XM46 mob m vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 ; 0.75 um, half of XM45

* e flop, stage 1
XM47 e_a1 mob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; 0.84 um: three in series; e, the second swallow, is set only in the front cell (px = 1)
XM48 e_a2 nq e_a1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; 0.84 um, in series
XM49 xe ck e_a2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; clock, 0.84 um, in series
XM50 xe mob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum, single pull-down
XM51 xe nq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum, single pull-down
* e flop, stage 2
XM52 ye ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; precharge, minimum clock device
XM53 ye xe e_b1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 ; evaluate, 0.6 um
XM54 e_b1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 ; clock, 0.6 um, in series with XM53
* e flop, stage 3
XM55 e_c1 h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; hold cut-off, 0.84 um as XM56
XM56 e ye e_c1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; 0.84 um: e loads only the q stage, about 2 fF
XM57 e ye e_c2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; 0.5 um
XM58 e_c2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; clock, 0.5 um, in series with XM57
XM59 e h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; hold pull-down, minimum: e = 0 while hb = 0

* wire load estimate
Cwo o vss 2f ; o to the next cell, about 15 um of route
.ends vr_div23

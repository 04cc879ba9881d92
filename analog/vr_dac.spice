* vr_dac: integral-path dac and integrators
* the switches sit between the unit sources and one cascode per side, never on an integrator:
* a switched node at v(ip) and v(in) by turns carried 1.6 % of V_diff across at each code change.
* multi-unit devices carry mult= equal to m=, since the kit scales its mismatch by mult.

.subckt vr_dac vdd vss d0 d1 d2 d3 d4 d5 fine ien irst ib vcp vcn

* ib diode, 200 units
XMNB ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=200 mult=200 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; 10 uA at 50 nA a unit, V(ib) ~ 0.6 V; long L for matching
* reference for 32 units
* its cascode from vref puts rfc where the CM pairs' sources sit, so the reference legs and the
* CM tails see the same Vds: the common mode rests on their ratio.
XMRFC a vref rfc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; 2x XM1 at 2x its current: rfc = v(q1) at balance
XMRF1 rfc ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; 0.15 uA = 32 units of 4.7 nA (fine); W/L of MNB's unit, 4x its area: the 1:8 ratio under mismatch
XMRF7 rf7 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=21 mult=21 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; +1.05 uA: 32 units of 37.5 nA (full)
XMSRF rfc fineb rf7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; on in full range; 1 uA x ~5 kOhm is a few mV
* cascode bias and the switches' on level
* lvt diodes and bus cascodes leave room for the unit sources and the switches at 1.71 V, -40 C
XMBD y2 y2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; a bus cascode at its code-0 current (1.2 uA, full range)
XRB y2 pcas vss sky130_fd_pr__res_xhigh_po_0p35 l=56.5 ; ~417 kOhm x 1.2 uA = 0.5 V: room for unit sources and switches
XMNBB pcas ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=24 mult=24 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; 1.2 uA, fixed in both ranges
XMPBB ncas y2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; mirrors XMBD: 1.2 uA into the NMOS cascode bias
XRN ncas zn vss sky130_fd_pr__res_xhigh_po_0p35 l=28.2 ; ~208 kOhm x 1.2 uA = 0.25 V: the sinks' Vds
XMNCB zn zn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; same density as a full-range sink cascode
* on level vswl = v(y3) - 0.1 V, 0.4 V above pcas: a switch at cell 0's current then sits
* about 0.15 V above its bus
XMBS y3 y3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; copy of XMBD
XRS y3 rt vss sky130_fd_pr__res_xhigh_po_0p35 l=11.4 ; ~84 kOhm x 1.2 uA
XSY rt r r rt sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; level shift down, undone by XPF at the same density
XMNBS r ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=24 mult=24 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; 1.2 uA
XPU vswl y3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; 77 uA pull-up
XPF vss r vswl vswl sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1 ; follower, 64 x XSY at 64 x its current: vswl = v(rt); it sinks the gates' edge charge
XCW vswl vss sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5 ; 4 pF: a code change's ~15 fC of gate charge moves vswl ~4 mV

* PMOS reference leg, gate line a
XMPR xr a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; 32 units; W=2 L=8: sigma(I) ~ 4 % a unit
XSR xs vswl xr vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; two on-switches: the units' Vds
XMPRC a pcas xs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; as a bus cascode

* dac cells, s_k = nand(ien, d_k)
* the switches run saturated with their sources on the unit drains, so a unit drain never
* hangs on a bus; their gates swing from vdd down to vswl only, where an lvt switch at cell 0's
* current sits about 0.15 V above its bus. Swung to vss, the switches sat in triode and a code
* change moved about 0.2 fC from ip to in.
* s_k and sb_k are full swing; PMOS-only level drivers move gp_k (the ip switch) and gn_k
* between vswl and vdd, an lvt PMOS pulling down to vswl because vswl sits at 0.9 to 1.3 V.
* each bus carries a dummy of half width gated as the other side's switch, so every gate
* edge's overlap charge on a bus is returned by an opposite edge.
* ien = 0 steers every cell to code 0 and keeps it running: a cell switched off would swing its
* node to a rail and kick the integrators.
* cell 0: 1 unit
XMS0 x0 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; 1 x the unit source
XSP0 cpb gp0 x0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; saturated switch to the ip bus
XSN0 cnb gn0 x0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; saturated switch to the in bus
XYP0 cpb gn0 cpb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; overlap dummy on ip's bus, gated as XSN
XYN0 cnb gp0 cnb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; overlap dummy on in's bus, gated as XSP
XNA0 s0 ien vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; nand2, full swing
XNB0 s0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNC0 s0 ien t0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XND0 t0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNE0 sb0 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; inverter
XNF0 sb0 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XTN0 s0 vdd ds0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; always-on transmission gate: ds moves with sb
XTP0 s0 vss ds0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XGP0 gp0 sb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; level drivers: gp follows ds, gn follows sb
XHP0 vswl ds0 gp0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; lvt pull-down to vswl, on with its gate at vss: it reaches vswl down to 0.9 V (sf_cold)
XGN0 gn0 ds0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XHN0 vswl sb0 gn0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* cell 1: 2 units
XMS1 x1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; 2 x the unit source
XSP1 cpb gp1 x1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XSN1 cnb gn1 x1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XYP1 cpb gn1 cpb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XYN1 cnb gp1 cnb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XNA1 s1 ien vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNB1 s1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNC1 s1 ien t1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XND1 t1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNE1 sb1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNF1 sb1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XTN1 s1 vdd ds1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XTP1 s1 vss ds1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XGP1 gp1 sb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XHP1 vswl ds1 gp1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XGN1 gn1 ds1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XHN1 vswl sb1 gn1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* cell 2: 4 units
XMS2 x2 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; 4 x the unit source
XSP2 cpb gp2 x2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XSN2 cnb gn2 x2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XYP2 cpb gn2 cpb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XYN2 cnb gp2 cnb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XNA2 s2 ien vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNB2 s2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNC2 s2 ien t2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XND2 t2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNE2 sb2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNF2 sb2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XTN2 s2 vdd ds2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XTP2 s2 vss ds2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XGP2 gp2 sb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XHP2 vswl ds2 gp2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XGN2 gn2 ds2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XHN2 vswl sb2 gn2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* cell 3: 8 units
XMS3 x3 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; 8 x the unit source
XSP3 cpb gp3 x3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XSN3 cnb gn3 x3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XYP3 cpb gn3 cpb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XYN3 cnb gp3 cnb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XNA3 s3 ien vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNB3 s3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNC3 s3 ien t3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XND3 t3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNE3 sb3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNF3 sb3 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XTN3 s3 vdd ds3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XTP3 s3 vss ds3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XGP3 gp3 sb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XHP3 vswl ds3 gp3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XGN3 gn3 ds3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XHN3 vswl sb3 gn3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* cell 4: 16 units
XMS4 x4 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; 16 x the unit source
XSP4 cpb gp4 x4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XSN4 cnb gn4 x4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XYP4 cpb gn4 cpb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XYN4 cnb gp4 cnb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XNA4 s4 ien vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNB4 s4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNC4 s4 ien t4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XND4 t4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNE4 sb4 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNF4 sb4 s4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XTN4 s4 vdd ds4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XTP4 s4 vss ds4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XGP4 gp4 sb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XHP4 vswl ds4 gp4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XGN4 gn4 ds4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XHN4 vswl sb4 gn4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* sign cell, 32 units, steered by not d5
* a copy of cells 0-4 and the extra unit, so that at code 0 ip and in draw on the same
* junctions; its driver is six times cell 0's for its six switch pairs
XMS5a x5a a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; 1 unit of the sign cell
XSP5a cpb gn5 x5a vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XSN5a cnb gp5 x5a vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XYP5a cpb gp5 cpb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XYN5a cnb gn5 cnb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMS5b x5b a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XSP5b cpb gn5 x5b vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XSN5b cnb gp5 x5b vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XYP5b cpb gp5 cpb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XYN5b cnb gn5 cnb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMS5c x5c a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XSP5c cpb gn5 x5c vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XSN5c cnb gp5 x5c vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XYP5c cpb gp5 cpb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XYN5c cnb gn5 cnb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMS5d x5d a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XSP5d cpb gn5 x5d vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XSN5d cnb gp5 x5d vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XYP5d cpb gp5 cpb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XYN5d cnb gn5 cnb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMS5e x5e a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XSP5e cpb gn5 x5e vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XSN5e cnb gp5 x5e vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XYP5e cpb gp5 cpb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XYN5e cnb gn5 cnb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMS5f x5f a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XSP5f cpb gn5 x5f vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XSN5f cnb gp5 x5f vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XYP5f cpb gp5 cpb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XYN5f cnb gn5 cnb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XNA5 s5 ien vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=6 mult=6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNB5 s5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=6 mult=6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNC5 s5 ien t5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=6 mult=6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XND5 t5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=6 mult=6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNE5 sb5 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=6 mult=6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNF5 sb5 s5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=6 mult=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XTN5 s5 vdd ds5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=6 mult=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XTP5 s5 vss ds5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 m=6 mult=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XGP5 gp5 sb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=6 mult=6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XHP5 vswl ds5 gp5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=6 mult=6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XGN5 gn5 ds5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=6 mult=6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XHN5 vswl sb5 gn5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=6 mult=6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* extra unit, always to in: code 0 gives 32 units to each side
XMSX xX a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; 1 unit
XSPX cpb vdd xX vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; always off: both buses see the same devices
XSNX cnb vswl xX vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; always on
XYPX cpb vswl cpb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; dummies, held
XYNX cnb vdd cnb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* bus cascodes
* lvt for headroom; short L keeps the bus node small
XCPB ip pcas cpb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; ip bus: V_diff reaches the switches divided by its gain
XCNB in pcas cnb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; in bus, matched

* integrators, 2 pF a side
XCIP ip vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 ; 2 pF: +31 full range = 0.78 V/us
XCIN in vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 ; 2 pF, matched to XCIP

* common-mode loop
XRV1 vdd vref vss sky130_fd_pr__res_xhigh_po_0p35 l=67.8 ; ~500 kOhm: 1.8 uA, 3 uW
XRV2 vref vss vss sky130_fd_pr__res_xhigh_po_0p35 l=67.8 ; equal to XRV1: vref = vdd/2
XCV vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; ~0.2 pF: quiet vref
XM1 x ip q1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; lvt, weak inversion: input down to ~0.5 V; L=2 for low DIBL
XM2 xd vref q2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; pair's reference side, drain at xd ~ v(x)
XRD1 q1 q2 vss sky130_fd_pr__res_xhigh_po_0p35 l=67.8 ; ~500 kOhm: linear over +-0.3 V; CM error ~ ratio error x 0.3 V
XT1 q1 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; 0.6 uA tail; the reference legs' geometry
XT2 q2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; 0.6 uA tail; the reference legs' geometry
XM3 x in q3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; as XM1, for in
XM4 xd vref q4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; as XM2
XRD2 q3 q4 vss sky130_fd_pr__res_xhigh_po_0p35 l=67.8 ; as XRD1
XT3 q3 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; 0.6 uA tail; the reference legs' geometry
XT4 q4 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; 0.6 uA tail; the reference legs' geometry
XPX x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; lvt diode: x high enough for XM1 at ip = 1.2 V; L=8: low lambda
XPX2 g x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; 1:1 mirror of I(x) into mnd; ~1 % per 0.4 V of Vds difference
XPXD xd xd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; dummy of XPX: XM2, XM4 at XM1's Vds (DIBL)
XMNDC g ncas w vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; cascode: mnd's Vds equals the sinks'
XMND w g vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; diode (across its cascode), 1 sink's size
XMNDF wf g vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 m=7 mult=7 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; +7 in fine range: sinks get I(x)/8
XMSF w fine wf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; on in fine range
XMKP kp g vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; sink on ip, 32 units; 64 um2: its mismatch to XMKN is a code-0 offset
XMKPC ip ncas kp vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; cascode: sink rout x ~300
XMKN kn g vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; sink on in, matched to XMKP
XMKNC in ncas kn vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; cascode

* anti-aliasing RC, ~10 MHz
XRFP ip vcp vss sky130_fd_pr__res_high_po_0p35 l=15.1 ; ~16 kOhm
XCFP vcp vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; 1 pF
XRFN in vcn vss sky130_fd_pr__res_high_po_0p35 l=15.1 ; ~16 kOhm
XCFN vcn vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; 1 pF

* irst switches, both ends of the RC
* lvt devices: low on-resistance at mid-rail and 1.71 V
XIRA irstb irst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; inverter, drives the two PMOS gates (~0.15 pF) in ~50 ps
XIRB irstb irst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; inverter
XTIN ip irst in vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; integrators: tau ~ R x 1 pF < 0.2 ns
XTIP ip irstb in vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; PMOS half, for V up to 1.2 V
XTON vcp irst vcn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 ; RC outputs: tau ~ R x 0.53 pF < 0.15 ns at slow: 2 mV 1 ns after irst
XTOP vcp irstb vcn vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 ; PMOS half

* fine inverter
XFIA fineb fine vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; minimum inverter
XFIB fineb fine vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum inverter
.ends vr_dac

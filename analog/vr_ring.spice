* vr_ring: the vanramp oscillator. Three-stage pseudo-differential current-starved ring with
* eight switched MIM-capacitor bands and a stop latch.
*
* Ports (doc/blocks.md)
*   vdd vss        supply, ground
*   vcp vcn        control (gates only): I_ring rises with v(vcp) - v(vcn); common mode 0.9 V,
*                  usable V_diff +-0.4 V
*   istv           the master diode's node: I_ring = I0 + gm*(vcp - vcn) + i(istv), mirrored to
*                  every stage; vr_prop sources and sinks its proportional current here
*   band0..band2   band = {band2,band1,band0}: 0 slowest (every band cap on), 7 fastest
*   run            1 runs; 0 stops the ring through its own latch, ckp low, no runt
*   ib             10 uA in from vr_bias, ended in a diode-connected NMOS (V(ib) 0.60 V at tt)
*   ckp ckn        complementary outputs, buffered (loads: vr_buf; vr_div's ck on ckp)
*
* How it works
* - V-to-I: an lvt NMOS pair with split 10 uA tails and a 140 kOhm xhigh_po resistor between
*   its sources; the vcp side's drain current (10 uA + V_diff/R_eff) is mirrored x10 into istv,
*   so I0 = 94 uA and gm = 64 uS (tt): -28 % / +27 % of I_ring over +-0.4 V (68 to 119 uA).
* - The stage sources mirror I_ring x3 (NMOS from istv, PMOS from vbp), the cross-couplers
*   x1; f follows I_ring closely (df/f = 0.82 dI/I at 800 MHz, tt).
* - Ring: p1 = !p3, p2 = !p1, p3 = !p2 and the same for n; a weak starved inverter each way
*   between p_k and n_k keeps the two rings complementary. ckp = !n3, ckn = !p3.
* - Bands: three MIM caps on each of the six ring nodes (9, 20 and 47 fF), each grounded
*   through an NMOS switch that is on when its band bit is 0. When a switch is off, a minimum
*   NMOS (gate = the band bit) ties the floating plate to its node, so that the plate keeps no
*   charge through a stop: without it the plates of nodes held high leak to 0 V, the first fall
*   after the stop drives them below ground and the switch's junction clamps, and the first
*   pulse after a long stop was 44 % of a period. Three binary switches cannot make eight equal
*   steps; the weights 1 : 2.2 : 5.6 put 800 MHz near band 5's centre (tt) with steps of 8 % to
*   33 %; adjacent bands overlap by 21 % or more over +-0.4 V at tt, 8 % at slow.
* - Stop: a static-hold TSPC flop clocked on p1's fall (clk = !p1) samples runb; stop =
*   q & runb pulls p1 low and stopb pulls n1 high. p1 has just fallen when the flop takes,
*   so the forcing lands in p1's own low half-cycle: the ring freezes with p3 low (ckp low)
*   after a whole last pulse. run = 1 releases both forcing devices at once (runb, run), so the
*   ring restarts from the frozen state with a whole first pulse.
*
* Departures from doc/blocks.md
* - I_ring at V_diff = 0 is 94 uA (tt) for the "about 100 uA" start; V(istv) = 0.80 V.
* - Band steps are 8 % to 33 %, not an even 22 % (three binary switches, see above); the
*   span and overlaps are those that the blocks file asks for. 800 MHz sits in band 5 (tt).
* - Per band about -24 % / +21 % over +-0.4 V at tt (band 5), -19 % / +16 % at slow and
*   -30 % / +27 % at fast, for the +-25 % start: f follows I_ring less than 1:1 (0.82 at tt).
* Wire loads: 3 fF on each ring node (C elements marked as estimates); remove once drawn.
.subckt vr_ring vdd vss vcp vcn istv band0 band1 band2 run ib ckp ckn

* ---- bias: ib diode, the pair's tails and the replica's sink ----
XMIB ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ W/L 5, L 2 for matching to the tails
XMT1 s1 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ tail 20 uA; its gate's noise is common to both sides and cancels in i(M1) - i(M2)
XMT2 s2 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ tail 20 uA, as MT1
XMNQ dq ib vss vss sky130_fd_pr__nfet_01v8 w=23.5 l=2 ad=6.815 as=6.815 pd=47.58 ps=47.58 nf=1 $ 23.5 uA into the replica, a quarter of I0: enough to slew the filter in about 1 us
* ---- V-to-I: degenerated lvt pair, differential out: i(istv) = i(M1) - i(M2) ----
XM1 d1 vcp s1 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1 $ lvt near weak inversion: headroom for the tail at vcp 0.7 V
XM2 istv vcn s2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1 $ sinks straight from istv
XR1 s1 s2 vss sky130_fd_pr__res_high_po_0p35 l=20 $ about 21 kOhm: 69 uS, +-28 % of I_ring over +-0.4 V; high_po, whose noise the kit models
XMPD1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ lvt diode; L 1 for flicker
XMPO istv d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 1:1 into istv
* ---- I0: degenerated PMOS copy of a replica, its gate filtered ----
XRQD vdd sqd vss sky130_fd_pr__res_high_po_0p35 l=17.3 $ about 18 kOhm, 4x RQ
XMPQD dq dq sqd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ replica, 1:4 of MPQ
XRF1 dq vq1 vss sky130_fd_pr__res_high_po_0p35 l=189 $ about 190 kOhm
XCF1a vq1 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ caps to vdd: MPQ's gate moves with vdd
XCF1b vq1 vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRF2 vq1 vqf vss sky130_fd_pr__res_high_po_0p35 l=47 $ about 48 kOhm
XCF2a vqf vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2b vqf vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2c vqf vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2d vqf vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2e vqf vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2f vqf vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRQ vdd sq vss sky130_fd_pr__res_high_po_0p35 l=3.6 $ about 4.5 kOhm: 0.45 V of degeneration cuts MPQ's own noise
XMPQ istv vqf sq vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1 $ I0 94 uA at ib 10 uA
* ---- start-up: the filter's resistors shorted until the replica has settled ----
XMPU tmr ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak: holds tmr high while ib is off
XCT tmr vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF to vdd, so that tmr starts high as vdd ramps
XMNT tmr ib vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ below 1 uA: tmr crosses vdd/2 3 to 6 us after ib is up, after I_ring has settled
XMXP byn tmr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMXN byn tmr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMYP by byn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMYN by byn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMBY1 dq by vq1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ NMOS: the filter sits near 0.55 V, too low for a PMOS switch
XMBY2 vq1 by vqf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* ---- master diode on istv and the PMOS bias ----
XMN0 istv istv vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.3 ad=2.088 as=2.088 pd=14.98 ps=14.98 nf=1 $ lvt: a fifth of the 01v8's 1/f voltage in the kit model; W/L 24, 1/gm 960 Ohm at 94 uA
XMNB vbp istv vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.3 ad=2.088 as=2.088 pd=14.98 ps=14.98 nf=1 $ copies I_ring into the PMOS diode
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ lvt diode, W/L 34, L the lvt minimum
* ---- stage node p1 = !p3, coupled to n1 ----
XMPS_p1 vp_p1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 nf=1 $ x3 I_ring, lvt, Vov 0.2 V: saturated while the node slews
XMPW_p1 p1 p3 vp_p1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ switch 2x the NMOS's W: strong beside the source so f follows I
XMNW_p1 p1 p3 vn_p1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ switch: minimum L for speed
XMNS_p1 vn_p1 istv vss vss sky130_fd_pr__nfet_01v8_lvt w=21.6 l=0.3 ad=6.264 as=6.264 pd=43.78 ps=43.78 nf=1 $ x3 I_ring; L 2x min (flicker), lvt as MN0
XMPCS_p1 cp_p1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ coupler source x1 I_ring: a third of the stage's
XMPC_p1 p1 n1 cp_p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ weak coupler switch
XMNC_p1 p1 n1 cn_p1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ weak coupler switch
XMNCS_p1 cn_p1 istv vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.3 ad=2.088 as=2.088 pd=14.98 ps=14.98 nf=1 $ coupler source x1 I_ring, lvt as MN0
C_p1 p1 vss 3f $ wire load estimate
XC0_p1 p1 b0_p1 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98 $ band bit 0: 9 fF
XMS0_p1 b0_p1 bb0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.174 as=0.348 pd=0.58 ps=2.36 nf=2 $ grounds the cap when band0 = 0: R_on C <= 30 ps at slow; 2 fingers halve the drain
XMY0_p1 b0_p1 band0 p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ bypass when band0 = 1: ties the floating plate to the node (no DC memory)
XC1_p1 p1 b1_p1 sky130_fd_pr__cap_mim_m3_1 w=2.94 l=2.94 $ band bit 1: 20 fF
XMS1_p1 b1_p1 bb1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.232 as=0.464 pd=0.58 ps=2.76 nf=2 $ grounds the cap when band1 = 0: R_on C <= 30 ps at slow
XMY1_p1 b1_p1 band1 p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ bypass when band1 = 1
XC2_p1 p1 b2_p1 sky130_fd_pr__cap_mim_m3_1 w=4.68 l=4.68 $ band bit 2: 47 fF
XMS2_p1 b2_p1 bb2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=0.58 ps=4.16 nf=2 $ grounds the cap when band2 = 0: R_on C <= 30 ps at slow
XMY2_p1 b2_p1 band2 p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ bypass when band2 = 1
* ---- stage node p2 = !p1, coupled to n2 ----
XMPS_p2 vp_p2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 nf=1
XMPW_p2 p2 p1 vp_p2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMNW_p2 p2 p1 vn_p2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMNS_p2 vn_p2 istv vss vss sky130_fd_pr__nfet_01v8_lvt w=21.6 l=0.3 ad=6.264 as=6.264 pd=43.78 ps=43.78 nf=1
XMPCS_p2 cp_p2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XMPC_p2 p2 n2 cp_p2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMNC_p2 p2 n2 cn_p2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMNCS_p2 cn_p2 istv vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.3 ad=2.088 as=2.088 pd=14.98 ps=14.98 nf=1
C_p2 p2 vss 3f $ wire load estimate
XC0_p2 p2 b0_p2 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
XMS0_p2 b0_p2 bb0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.174 as=0.348 pd=0.58 ps=2.36 nf=2
XMY0_p2 b0_p2 band0 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XC1_p2 p2 b1_p2 sky130_fd_pr__cap_mim_m3_1 w=2.94 l=2.94
XMS1_p2 b1_p2 bb1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.232 as=0.464 pd=0.58 ps=2.76 nf=2
XMY1_p2 b1_p2 band1 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XC2_p2 p2 b2_p2 sky130_fd_pr__cap_mim_m3_1 w=4.68 l=4.68
XMS2_p2 b2_p2 bb2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=0.58 ps=4.16 nf=2
XMY2_p2 b2_p2 band2 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* ---- stage node p3 = !p2, coupled to n3 ----
XMPS_p3 vp_p3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 nf=1
XMPW_p3 p3 p2 vp_p3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMNW_p3 p3 p2 vn_p3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMNS_p3 vn_p3 istv vss vss sky130_fd_pr__nfet_01v8_lvt w=21.6 l=0.3 ad=6.264 as=6.264 pd=43.78 ps=43.78 nf=1
XMPCS_p3 cp_p3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XMPC_p3 p3 n3 cp_p3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMNC_p3 p3 n3 cn_p3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMNCS_p3 cn_p3 istv vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.3 ad=2.088 as=2.088 pd=14.98 ps=14.98 nf=1
C_p3 p3 vss 3f $ wire load estimate
XC0_p3 p3 b0_p3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
XMS0_p3 b0_p3 bb0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.174 as=0.348 pd=0.58 ps=2.36 nf=2
XMY0_p3 b0_p3 band0 p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XC1_p3 p3 b1_p3 sky130_fd_pr__cap_mim_m3_1 w=2.94 l=2.94
XMS1_p3 b1_p3 bb1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.232 as=0.464 pd=0.58 ps=2.76 nf=2
XMY1_p3 b1_p3 band1 p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XC2_p3 p3 b2_p3 sky130_fd_pr__cap_mim_m3_1 w=4.68 l=4.68
XMS2_p3 b2_p3 bb2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=0.58 ps=4.16 nf=2
XMY2_p3 b2_p3 band2 p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* ---- stage node n1 = !n3, coupled to p1 ----
XMPS_n1 vp_n1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 nf=1
XMPW_n1 n1 n3 vp_n1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMNW_n1 n1 n3 vn_n1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMNS_n1 vn_n1 istv vss vss sky130_fd_pr__nfet_01v8_lvt w=21.6 l=0.3 ad=6.264 as=6.264 pd=43.78 ps=43.78 nf=1
XMPCS_n1 cp_n1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XMPC_n1 n1 p1 cp_n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMNC_n1 n1 p1 cn_n1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMNCS_n1 cn_n1 istv vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.3 ad=2.088 as=2.088 pd=14.98 ps=14.98 nf=1
C_n1 n1 vss 3f $ wire load estimate
XC0_n1 n1 b0_n1 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
XMS0_n1 b0_n1 bb0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.174 as=0.348 pd=0.58 ps=2.36 nf=2
XMY0_n1 b0_n1 band0 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XC1_n1 n1 b1_n1 sky130_fd_pr__cap_mim_m3_1 w=2.94 l=2.94
XMS1_n1 b1_n1 bb1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.232 as=0.464 pd=0.58 ps=2.76 nf=2
XMY1_n1 b1_n1 band1 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XC2_n1 n1 b2_n1 sky130_fd_pr__cap_mim_m3_1 w=4.68 l=4.68
XMS2_n1 b2_n1 bb2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=0.58 ps=4.16 nf=2
XMY2_n1 b2_n1 band2 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* ---- stage node n2 = !n1, coupled to p2 ----
XMPS_n2 vp_n2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 nf=1
XMPW_n2 n2 n1 vp_n2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMNW_n2 n2 n1 vn_n2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMNS_n2 vn_n2 istv vss vss sky130_fd_pr__nfet_01v8_lvt w=21.6 l=0.3 ad=6.264 as=6.264 pd=43.78 ps=43.78 nf=1
XMPCS_n2 cp_n2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XMPC_n2 n2 p2 cp_n2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMNC_n2 n2 p2 cn_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMNCS_n2 cn_n2 istv vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.3 ad=2.088 as=2.088 pd=14.98 ps=14.98 nf=1
C_n2 n2 vss 3f $ wire load estimate
XC0_n2 n2 b0_n2 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
XMS0_n2 b0_n2 bb0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.174 as=0.348 pd=0.58 ps=2.36 nf=2
XMY0_n2 b0_n2 band0 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XC1_n2 n2 b1_n2 sky130_fd_pr__cap_mim_m3_1 w=2.94 l=2.94
XMS1_n2 b1_n2 bb1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.232 as=0.464 pd=0.58 ps=2.76 nf=2
XMY1_n2 b1_n2 band1 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XC2_n2 n2 b2_n2 sky130_fd_pr__cap_mim_m3_1 w=4.68 l=4.68
XMS2_n2 b2_n2 bb2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=0.58 ps=4.16 nf=2
XMY2_n2 b2_n2 band2 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* ---- stage node n3 = !n2, coupled to p3 ----
XMPS_n3 vp_n3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 nf=1
XMPW_n3 n3 n2 vp_n3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMNW_n3 n3 n2 vn_n3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMNS_n3 vn_n3 istv vss vss sky130_fd_pr__nfet_01v8_lvt w=21.6 l=0.3 ad=6.264 as=6.264 pd=43.78 ps=43.78 nf=1
XMPCS_n3 cp_n3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XMPC_n3 n3 p3 cp_n3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMNC_n3 n3 p3 cn_n3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMNCS_n3 cn_n3 istv vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.3 ad=2.088 as=2.088 pd=14.98 ps=14.98 nf=1
C_n3 n3 vss 3f $ wire load estimate
XC0_n3 n3 b0_n3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
XMS0_n3 b0_n3 bb0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.174 as=0.348 pd=0.58 ps=2.36 nf=2
XMY0_n3 b0_n3 band0 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XC1_n3 n3 b1_n3 sky130_fd_pr__cap_mim_m3_1 w=2.94 l=2.94
XMS1_n3 b1_n3 bb1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.232 as=0.464 pd=0.58 ps=2.76 nf=2
XMY1_n3 b1_n3 band1 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XC2_n3 n3 b2_n3 sky130_fd_pr__cap_mim_m3_1 w=4.68 l=4.68
XMS2_n3 b2_n3 bb2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=0.58 ps=4.16 nf=2
XMY2_n3 b2_n3 band2 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* ---- band bits inverted: a switch is on (cap in) when its bit is 0 ----
XMBP0 bb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ static: small
XMBN0 bb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMBP1 bb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMBN1 bb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMBP2 bb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMBN2 bb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
* ---- outputs: ckp = !n3, ckn = !p3; sharp edges for vr_buf and the TSPC divider ----
XMOP1 ckp n3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ drives vr_buf, vr_div's ck and wiring (about 15 fF) with sharp edges
XMON1 ckp n3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XMOP2 ckn p3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ same as ckp's, same load from vr_buf
XMON2 ckn p3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
* ---- stop latch ----
XMRP runb run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ runb = !run
XMRN runb run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMKP clk p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ clk = !p1: rises as p1 falls, opening p1's low half-cycle
XMKN clk p1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMKPD clkd n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ dummy: n1 carries the load that clk's inverter puts on p1
XMKND clkd n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
* TSPC flop, rising clk, D = runb: x = !D while clk is low, y = D, qr = !y = run as taken
XMT1P t1 runb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ minimum flop: the stop must land in p1's low half, >= 290 ps in band 7
XMT2P x clk t1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMT1N x runb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMT3P y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMT2N y x t2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMT3N t2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMT4P qr y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMT4N qr y t3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMT5N t3 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMTKP y qr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper: holds y high through a stop of any length (clk stays high)
XMQP qs qr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ qs = !qr = stop as taken
XMQN qs qr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
* stop = NOR(qr, run) = qs & runb; stopb = NAND(qs, runb): one gate from run either way
XMG1P g1 qr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ series PMOS 2x
XMG2P stop run g1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMG1N stop qr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMG2N stop run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMH1P stopb qs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMH2P stopb runb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMH1N stopb qs g2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ series NMOS 2x
XMH2N g2 runb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMSP p1 stop vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ holds p1 below 0.1 V against its 3 I_ring pull-up at slow
XMSN n1 stopb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ holds n1 within 0.15 V of vdd against its pull-down
XMDP p1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ off: p1 gets the drain that n1 has from MSN
XMDN n1 vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ off: n1 gets the drain that p1 has from MSP
.ends vr_ring

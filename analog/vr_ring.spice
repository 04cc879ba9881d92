.subckt vr_ring vdd vss vcp vcn istv band0 band1 band2 run ib ckp ckn

* bias: ib diode, the replica's sink
XMIB ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ W/L 5, L 2 for matching to MNQ
XMNQ dq ib vss vss sky130_fd_pr__nfet_01v8 w=23.5 l=2 ad=6.815 as=6.815 pd=47.58 ps=47.58 nf=1 $ 23.5 uA into the replica, an eighth of I0: enough to slew the filter in about 1 us

* V-to-I, i(M1) - i(M2) into istv
XM1 d1 vcp s1 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1 $ lvt near weak inversion: s1 stays near 0.25 V at vcp 0.7 V
XM2 istv vcn s2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1 $ sinks straight from istv
XRT1 s1 vss vss sky130_fd_pr__res_high_po_0p35 l=3.26 $ about 4.1 kOhm to ground in place of a current tail: at equal gain its noise is about a tenth of a saturated tail's, with no 1/f; 173 uS over the pair at tt
XRT2 s2 vss vss sky130_fd_pr__res_high_po_0p35 l=3.26
XMPD1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 nf=1 $ L 2 for a low gm; W 48 keeps d1 0.2 V above s1 at sf_cold and +0.4 V
XMPO istv d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 nf=1 $ 1:1 into istv

* I0 from a filtered replica
XRQD vdd sqd vss sky130_fd_pr__res_high_po_0p35 l=17.3 $ about 18 kOhm, 8x RQ
XMPQD dq dq sqd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ replica, 1:8 of MPQ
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
XRQ vdd sq vss sky130_fd_pr__res_high_po_0p35 l=1.34 $ about 2.25 kOhm: 0.42 V of degeneration cuts MPQ's own noise
XMPQ istv vqf sq vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.6 ps=320.6 nf=1 $ I0 182 uA at ib 9.6 uA

* start-up: the filter's resistors shorted until the replica has settled
XMPU tmr ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak: holds tmr high while ib is off
XCT tmr vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF to vdd, so that tmr starts high as vdd ramps
XMNT tmr ib vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ below 1 uA: tmr crosses vdd/2 3 to 6 us after ib is up, after I_ring has settled
XMXP byn tmr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMXN byn tmr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMYP by byn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMYN by byn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMBY1 dq by vq1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ NMOS: the filter sits near 0.55 V, too low for a PMOS switch
XMBY2 vq1 by vqf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* master diode and PMOS bias
XMN0 istv istv rn0 vss sky130_fd_pr__nfet_01v8_lvt w=14.4 l=0.3 ad=4.176 as=4.176 pd=29.38 ps=29.38 nf=1 $ the sources copy 1.5 and 0.5 of I_ring: with the whole bias chain at twice the stages' share, its relative noise power and df/dI into istv both halve
XRN0 rn0 vss vss sky130_fd_pr__res_high_po_1p41 l=1.72 $ 0.1 V at 156 uA, and the same drop under every NMOS source: the mirror then passes about two fifths of the diode's noise current
XMNB vbp istv rnb vss sky130_fd_pr__nfet_01v8_lvt w=14.4 l=0.3 ad=4.176 as=4.176 pd=29.38 ps=29.38 nf=1 $ copies I_ring into the PMOS diode
XRNB rnb vss vss sky130_fd_pr__res_high_po_1p41 l=1.72
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ lvt diode, W/L 69, L the lvt minimum

* stage node p1 = !p3, coupled to n1
XMPS_p1 vp_p1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 nf=1 $ 1.5 I_ring, lvt, Vov 0.2 V: saturated while the node slews
XMPW_p1 p1 p3 vp_p1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ switch 2x the NMOS's W: strong beside the source so f follows I
XMNW_p1 p1 p3 vn_p1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ switch: minimum L for speed
XMNS_p1 vn_p1 istv rns_p1 vss sky130_fd_pr__nfet_01v8_lvt w=21.6 l=0.3 ad=6.264 as=6.264 pd=43.78 ps=43.78 nf=1 $ 1.5 I_ring; L 2x min (flicker), lvt as MN0
XRNS_p1 rns_p1 vss vss sky130_fd_pr__res_high_po_1p41 l=0.72 $ 0.1 V, as under MN0
XMPCS_p1 cp_p1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ coupler source 0.5 I_ring: a third of the stage's
XMPC_p1 p1 n1 cp_p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ weak coupler switch
XMNC_p1 p1 n1 cn_p1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ weak coupler switch
XMNCS_p1 cn_p1 istv rncs_p1 vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.3 ad=2.088 as=2.088 pd=14.98 ps=14.98 nf=1 $ coupler source 0.5 I_ring, lvt as MN0
XRNCS_p1 rncs_p1 vss vss sky130_fd_pr__res_high_po_1p41 l=4.73
C_p1 p1 vss 3f $ wire load estimate
XC0_p1 p1 b0_p1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ band bit 0: 12 fF; weights 1 : 2.3 : 5.4 even out the three largest band steps
XMS0_p1 b0_p1 bb0 vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=0.15 ad=0.2378 as=0.4756 pd=0.58 ps=2.8 nf=2 $ grounds the cap when band0 = 0: R_on C <= 30 ps at slow; 2 fingers halve the drain
XMY0_p1 b0_p1 band0 p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ bypass when band0 = 1: ties the floating plate to the node, so that it holds no charge through a stop (without it the first pulse after a long stop was 44 % of a period)
XC1_p1 p1 b1_p1 sky130_fd_pr__cap_mim_m3_1 w=3.58 l=3.58 $ band bit 1: 28 fF
XMS1_p1 b1_p1 bb1 vss vss sky130_fd_pr__nfet_01v8 w=2.26 l=0.15 ad=0.3277 as=0.6554 pd=0.58 ps=3.42 nf=2 $ grounds the cap when band1 = 0: R_on C <= 30 ps at slow
XMY1_p1 b1_p1 band1 p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ bypass when band1 = 1
XC2_p1 p1 b2_p1 sky130_fd_pr__cap_mim_m3_1 w=5.58 l=5.58 $ band bit 2: 66 fF; band 0 at -0.4 V under 400 MHz at ff, 1.71 V, 125 C with vr_bias
XMS2_p1 b2_p1 bb2 vss vss sky130_fd_pr__nfet_01v8 w=4.24 l=0.15 ad=0.6148 as=1.23 pd=0.58 ps=5.4 nf=2 $ grounds the cap when band2 = 0: R_on C <= 30 ps at slow
XMY2_p1 b2_p1 band2 p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ bypass when band2 = 1

* stage node p2 = !p1, coupled to n2
XMPS_p2 vp_p2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 nf=1
XMPW_p2 p2 p1 vp_p2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMNW_p2 p2 p1 vn_p2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMNS_p2 vn_p2 istv rns_p2 vss sky130_fd_pr__nfet_01v8_lvt w=21.6 l=0.3 ad=6.264 as=6.264 pd=43.78 ps=43.78 nf=1
XRNS_p2 rns_p2 vss vss sky130_fd_pr__res_high_po_1p41 l=0.72
XMPCS_p2 cp_p2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XMPC_p2 p2 n2 cp_p2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMNC_p2 p2 n2 cn_p2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMNCS_p2 cn_p2 istv rncs_p2 vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.3 ad=2.088 as=2.088 pd=14.98 ps=14.98 nf=1
XRNCS_p2 rncs_p2 vss vss sky130_fd_pr__res_high_po_1p41 l=4.73
C_p2 p2 vss 3f $ wire load estimate
XC0_p2 p2 b0_p2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS0_p2 b0_p2 bb0 vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=0.15 ad=0.2378 as=0.4756 pd=0.58 ps=2.8 nf=2
XMY0_p2 b0_p2 band0 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XC1_p2 p2 b1_p2 sky130_fd_pr__cap_mim_m3_1 w=3.58 l=3.58
XMS1_p2 b1_p2 bb1 vss vss sky130_fd_pr__nfet_01v8 w=2.26 l=0.15 ad=0.3277 as=0.6554 pd=0.58 ps=3.42 nf=2
XMY1_p2 b1_p2 band1 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XC2_p2 p2 b2_p2 sky130_fd_pr__cap_mim_m3_1 w=5.58 l=5.58
XMS2_p2 b2_p2 bb2 vss vss sky130_fd_pr__nfet_01v8 w=4.24 l=0.15 ad=0.6148 as=1.23 pd=0.58 ps=5.4 nf=2
XMY2_p2 b2_p2 band2 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* stage node p3 = !p2, coupled to n3
XMPS_p3 vp_p3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 nf=1
XMPW_p3 p3 p2 vp_p3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMNW_p3 p3 p2 vn_p3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMNS_p3 vn_p3 istv rns_p3 vss sky130_fd_pr__nfet_01v8_lvt w=21.6 l=0.3 ad=6.264 as=6.264 pd=43.78 ps=43.78 nf=1
XRNS_p3 rns_p3 vss vss sky130_fd_pr__res_high_po_1p41 l=0.72
XMPCS_p3 cp_p3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XMPC_p3 p3 n3 cp_p3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMNC_p3 p3 n3 cn_p3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMNCS_p3 cn_p3 istv rncs_p3 vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.3 ad=2.088 as=2.088 pd=14.98 ps=14.98 nf=1
XRNCS_p3 rncs_p3 vss vss sky130_fd_pr__res_high_po_1p41 l=4.73
C_p3 p3 vss 3f $ wire load estimate
XC0_p3 p3 b0_p3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS0_p3 b0_p3 bb0 vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=0.15 ad=0.2378 as=0.4756 pd=0.58 ps=2.8 nf=2
XMY0_p3 b0_p3 band0 p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XC1_p3 p3 b1_p3 sky130_fd_pr__cap_mim_m3_1 w=3.58 l=3.58
XMS1_p3 b1_p3 bb1 vss vss sky130_fd_pr__nfet_01v8 w=2.26 l=0.15 ad=0.3277 as=0.6554 pd=0.58 ps=3.42 nf=2
XMY1_p3 b1_p3 band1 p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XC2_p3 p3 b2_p3 sky130_fd_pr__cap_mim_m3_1 w=5.58 l=5.58
XMS2_p3 b2_p3 bb2 vss vss sky130_fd_pr__nfet_01v8 w=4.24 l=0.15 ad=0.6148 as=1.23 pd=0.58 ps=5.4 nf=2
XMY2_p3 b2_p3 band2 p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* stage node n1 = !n3, coupled to p1
XMPS_n1 vp_n1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 nf=1
XMPW_n1 n1 n3 vp_n1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMNW_n1 n1 n3 vn_n1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMNS_n1 vn_n1 istv rns_n1 vss sky130_fd_pr__nfet_01v8_lvt w=21.6 l=0.3 ad=6.264 as=6.264 pd=43.78 ps=43.78 nf=1
XRNS_n1 rns_n1 vss vss sky130_fd_pr__res_high_po_1p41 l=0.72
XMPCS_n1 cp_n1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XMPC_n1 n1 p1 cp_n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMNC_n1 n1 p1 cn_n1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMNCS_n1 cn_n1 istv rncs_n1 vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.3 ad=2.088 as=2.088 pd=14.98 ps=14.98 nf=1
XRNCS_n1 rncs_n1 vss vss sky130_fd_pr__res_high_po_1p41 l=4.73
C_n1 n1 vss 3f $ wire load estimate
XC0_n1 n1 b0_n1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS0_n1 b0_n1 bb0 vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=0.15 ad=0.2378 as=0.4756 pd=0.58 ps=2.8 nf=2
XMY0_n1 b0_n1 band0 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XC1_n1 n1 b1_n1 sky130_fd_pr__cap_mim_m3_1 w=3.58 l=3.58
XMS1_n1 b1_n1 bb1 vss vss sky130_fd_pr__nfet_01v8 w=2.26 l=0.15 ad=0.3277 as=0.6554 pd=0.58 ps=3.42 nf=2
XMY1_n1 b1_n1 band1 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XC2_n1 n1 b2_n1 sky130_fd_pr__cap_mim_m3_1 w=5.58 l=5.58
XMS2_n1 b2_n1 bb2 vss vss sky130_fd_pr__nfet_01v8 w=4.24 l=0.15 ad=0.6148 as=1.23 pd=0.58 ps=5.4 nf=2
XMY2_n1 b2_n1 band2 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* stage node n2 = !n1, coupled to p2
XMPS_n2 vp_n2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 nf=1
XMPW_n2 n2 n1 vp_n2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMNW_n2 n2 n1 vn_n2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMNS_n2 vn_n2 istv rns_n2 vss sky130_fd_pr__nfet_01v8_lvt w=21.6 l=0.3 ad=6.264 as=6.264 pd=43.78 ps=43.78 nf=1
XRNS_n2 rns_n2 vss vss sky130_fd_pr__res_high_po_1p41 l=0.72
XMPCS_n2 cp_n2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XMPC_n2 n2 p2 cp_n2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMNC_n2 n2 p2 cn_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMNCS_n2 cn_n2 istv rncs_n2 vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.3 ad=2.088 as=2.088 pd=14.98 ps=14.98 nf=1
XRNCS_n2 rncs_n2 vss vss sky130_fd_pr__res_high_po_1p41 l=4.73
C_n2 n2 vss 3f $ wire load estimate
XC0_n2 n2 b0_n2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS0_n2 b0_n2 bb0 vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=0.15 ad=0.2378 as=0.4756 pd=0.58 ps=2.8 nf=2
XMY0_n2 b0_n2 band0 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XC1_n2 n2 b1_n2 sky130_fd_pr__cap_mim_m3_1 w=3.58 l=3.58
XMS1_n2 b1_n2 bb1 vss vss sky130_fd_pr__nfet_01v8 w=2.26 l=0.15 ad=0.3277 as=0.6554 pd=0.58 ps=3.42 nf=2
XMY1_n2 b1_n2 band1 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XC2_n2 n2 b2_n2 sky130_fd_pr__cap_mim_m3_1 w=5.58 l=5.58
XMS2_n2 b2_n2 bb2 vss vss sky130_fd_pr__nfet_01v8 w=4.24 l=0.15 ad=0.6148 as=1.23 pd=0.58 ps=5.4 nf=2
XMY2_n2 b2_n2 band2 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* stage node n3 = !n2, coupled to p3
XMPS_n3 vp_n3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 nf=1
XMPW_n3 n3 n2 vp_n3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMNW_n3 n3 n2 vn_n3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMNS_n3 vn_n3 istv rns_n3 vss sky130_fd_pr__nfet_01v8_lvt w=21.6 l=0.3 ad=6.264 as=6.264 pd=43.78 ps=43.78 nf=1
XRNS_n3 rns_n3 vss vss sky130_fd_pr__res_high_po_1p41 l=0.72
XMPCS_n3 cp_n3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XMPC_n3 n3 p3 cp_n3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMNC_n3 n3 p3 cn_n3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMNCS_n3 cn_n3 istv rncs_n3 vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.3 ad=2.088 as=2.088 pd=14.98 ps=14.98 nf=1
XRNCS_n3 rncs_n3 vss vss sky130_fd_pr__res_high_po_1p41 l=4.73
C_n3 n3 vss 3f $ wire load estimate
XC0_n3 n3 b0_n3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS0_n3 b0_n3 bb0 vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=0.15 ad=0.2378 as=0.4756 pd=0.58 ps=2.8 nf=2
XMY0_n3 b0_n3 band0 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XC1_n3 n3 b1_n3 sky130_fd_pr__cap_mim_m3_1 w=3.58 l=3.58
XMS1_n3 b1_n3 bb1 vss vss sky130_fd_pr__nfet_01v8 w=2.26 l=0.15 ad=0.3277 as=0.6554 pd=0.58 ps=3.42 nf=2
XMY1_n3 b1_n3 band1 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XC2_n3 n3 b2_n3 sky130_fd_pr__cap_mim_m3_1 w=5.58 l=5.58
XMS2_n3 b2_n3 bb2 vss vss sky130_fd_pr__nfet_01v8 w=4.24 l=0.15 ad=0.6148 as=1.23 pd=0.58 ps=5.4 nf=2
XMY2_n3 b2_n3 band2 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* band bits inverted: a cap is in when its bit is 0
XMBP0 bb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ static: small
XMBN0 bb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMBP1 bb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMBN1 bb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMBP2 bb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMBN2 bb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

* outputs, ckp = !n3 and ckn = !p3
XMOP1 ckp n3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ drives vr_buf, vr_div's ck and wiring (about 15 fF) with sharp edges
XMON1 ckp n3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XMOP2 ckn p3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ same as ckp's, same load from vr_buf
XMON2 ckn p3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1

* stop latch
* A TSPC flop clocked on p1's fall samples runb, so the forcing lands in p1's own low half-cycle
* and the ring freezes with ckp low after a whole last pulse. run = 1 releases both forcing
* devices at once, so the ring restarts with a whole first pulse.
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
XMSP p1 stop vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ holds p1 below 0.1 V against its 1.5 I_ring pull-up at slow
XMSN n1 stopb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ holds n1 within 0.15 V of vdd against its pull-down
XMDP p1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ off: p1 gets the drain that n1 has from MSN
XMDN n1 vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ off: n1 gets the drain that p1 has from MSP

.ends vr_ring

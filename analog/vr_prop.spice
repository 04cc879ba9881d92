* vr_prop: proportional path
* every leg runs all the time and is steered to istv or to a dump node held at v(istv): a leg
* switched off leaves charge on its node that bleeds into istv for microseconds.
* multi-unit devices carry mult= equal to m=, since the kit scales its mismatch by mult.

.subckt vr_prop vdd vss up pen trim0 trim1 trim2 trim3 trim4 bst0 bst1 ib istv

* ib diode, 130 units
XMNB ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=130 mult=130 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; 10 uA / 130: stage 0's unit; V(ib) ~ 0.6 V

* trim chain, one switched mirror a bit
* L=8 for matching and output resistance: each stage's output moves with the next diode's Vgs.
* a switch sits at its group's drain, so both groups of a stage see the same Vds.
* stage 0 (trim0, x14/13): NMOS, mirrors ib
XS0A n1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=13 mult=13 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; 13 units: 1.0 uA, the chain's base
XS0B n1s ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; +1 unit: x14/13
XW0 n1 trim0 n1s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; switch, on with trim0
* stage 1 (trim1, x29/25): PMOS
XP1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=25 mult=25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; diode, 25 units
XS1A n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=25 mult=25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; 25 units: x1
XS1B n2s n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; +4 units: x29/25
XW1 n2 t1b n2s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; switch, on with trim1 (t1b low)
* stage 2 (trim2, x35/26): NMOS
XN2 n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=26 mult=26 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; diode, 26 units
XS2A n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=26 mult=26 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; 26 units: x1
XS2B n3s n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=9 mult=9 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; +9 units: x35/26
XW2 n3 trim2 n3s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; switch, on with trim2
* stage 3 (trim3, x29/16): PMOS
XP3 n3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; diode, 16 units
XS3A n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; 16 units: x1
XS3B n4s n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=13 mult=13 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; +13 units: x29/16
XW3 n4 t3b n4s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; switch, on with trim3 (t3b low)
* stage 4 (trim4, x23/7): NMOS, into the PMOS diode F
XN4 n4 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=7 mult=7 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; diode, 7 units (0.45 uA a unit at trim 15)
XS4A f n4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=7 mult=7 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; 7 units: x1
XS4B fs n4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; +16 units: x23/7
XW4 f trim4 fs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; switch, on with trim4; 7 uA x ~1 kOhm
XT1A t1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; inverter, minimum
XT1B t1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; inverter
XT3A t3b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; inverter
XT3B t3b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; inverter

* output units, 5..50 nA each
* L=4 holds a leg within a few % over v(istv) 0.5..1.0 V; longer units would slow F beyond
* 0.15 us at trim 0.
XF f f vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=200 mult=200 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; diode, 200 units: Ip = I_chain / 200
XFG gn f vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=20 mult=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; 20 Ip into the sinks' diode
XG gn gn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=20 mult=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; diode, 20 units: Ip a unit
* source legs
XL1 c1 f vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; 1 Ip
XL3 c3 f vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=3 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; 3 Ip (x4 with leg 1)
XL15 c15 f vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=15 mult=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; 15 Ip (x16 with leg 1)
* sink legs
XK1 k1 gn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; 1 Ip
XK3 k3 gn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=3 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; 3 Ip
XK15 k15 gn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=15 mult=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; 15 Ip

* steering pairs
* the on-switch runs saturated with its source on the leg's node, so istv sees only overlap
* charge; gs*, gk* steer to istv, gs*b, gk*b to dump
XSI1 istv gs1 c1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; source leg 1 to istv
XSD1 dump gs1b c1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; source leg 1 to dump
XSI3 istv gs3 c3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; source leg 3 to istv
XSD3 dump gs3b c3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; source leg 3 to dump
XSI15 istv gs15 c15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; source leg 15 to istv
XSD15 dump gs15b c15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; source leg 15 to dump
XKI1 k1 gk1 istv vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; sink leg 1 from istv
XKD1 k1 gk1b dump vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; sink leg 1 from dump
XKI3 k3 gk3 istv vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; sink leg 3 from istv
XKD3 k3 gk3b dump vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; sink leg 3 from dump
XKI15 k15 gk15 istv vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; sink leg 15 from istv
XKD15 k15 gk15b dump vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; sink leg 15 from dump

* overlap dummies on istv
* gated by the opposite signals, they return the switches' gate-edge charge; regular Vt keeps
* them off over the whole swing.
XYS1 istv gs1b istv vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; dummy of XSI1
XYS3 istv gs3b istv vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; dummy of XSI3
XYS15 istv gs15b istv vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; dummy of XSI15
XYK1 istv gk1b istv vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; dummy of XKI1
XYK3 istv gk3b istv vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; dummy of XKI3
XYK15 istv gk15b istv vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; dummy of XKI15

* dump follower, unity-gain OTA
XBN pb ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=65 mult=65 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; 5 uA from ib
XBP pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; diode for the tail
XBT tl pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; tail, 10 uA
XOA oa istv tl vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; + input (istv): lvt, weak inversion, for v(istv) up to 1.0 V
XOB dump dump tl vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; - input tied to the output (follower)
XOM1 oa oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; mirror diode
XOM2 dump oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; mirror output: the follower's output
XCD dump vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; ~0.2 pF: holds dump through the legs' switching

* steering rails vsw and vswl
* the switch gates stop about 0.5 V from v(istv) instead of swinging rail to rail: a full swing
* put the on-switch in triode and left ~0.2 fC in istv at each toggle.
XPU vsw pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; 5 uA pull-up (a copy of XBP)
XPF vss dump vsw vsw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; follower: vsw = v(dump) + |Vgs|, 0.47 .. 0.50 V at 5 uA over tt, slow, fast
XCW vsw vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; ~1 pF: a gate edge's ~15 fC moves vsw ~15 mV
XNF vdd dump vswl vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; follower: vswl = v(dump) - Vgs, 0.44 .. 0.48 V at 5 uA over tt, slow, fast
XNK vswl ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=65 mult=65 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; 5 uA pull-down
XCWL vswl vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; ~1 pF

* steering logic
* leg j to istv when pen and en_j, source if up, sink if not; en_1 = 1, en_3 = bst0, en_15 = bst1
XUA upb up vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; inverter
XUB upb up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; inverter
* source side, on rails vswl .. vdd: gs1 = nand(pen, up) (low: leg 1 to istv), gs1b = not gs1
XA1P1 gs1 pen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; nand2
XA1P2 gs1 up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; nand2
XA1N1 gs1 pen a1m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; nand2
XA1N2 a1m up vswl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; nand2
XA1I1 gs1b gs1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; inverter
XA1I2 gs1b gs1 vswl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; inverter
* gs3 = nand(pen, up, bst0), gs3b = not gs3
XA3P1 gs3 pen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; nand3
XA3P2 gs3 up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; nand3
XA3P3 gs3 bst0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; nand3
XA3N1 gs3 pen a3m vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 ; nand3, series stack 3x
XA3N2 a3m up a3n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 ; nand3
XA3N3 a3n bst0 vswl vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 ; nand3
XA3I1 gs3b gs3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; inverter
XA3I2 gs3b gs3 vswl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; inverter
* gs15 = nand(pen, up, bst1), gs15b = not gs15
XA5P1 gs15 pen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; nand3
XA5P2 gs15 up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; nand3
XA5P3 gs15 bst1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; nand3
XA5N1 gs15 pen a5m vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 ; nand3
XA5N2 a5m up a5n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 ; nand3
XA5N3 a5n bst1 vswl vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 ; nand3
XA5I1 gs15b gs15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; inverter
XA5I2 gs15b gs15 vswl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; inverter
* sink side, on rails vss .. vsw: gk1b = nand(pen, upb), gk1 = not gk1b (high: leg 1 from istv)
XB1P1 gk1b pen vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; nand2
XB1P2 gk1b upb vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; nand2
XB1N1 gk1b pen b1m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; nand2
XB1N2 b1m upb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; nand2
XB1I1 gk1 gk1b vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; inverter
XB1I2 gk1 gk1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; inverter
* gk3b = nand(pen, upb, bst0), gk3 = not gk3b
XB3P1 gk3b pen vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; nand3
XB3P2 gk3b upb vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; nand3
XB3P3 gk3b bst0 vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; nand3
XB3N1 gk3b pen b3m vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 ; nand3
XB3N2 b3m upb b3n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 ; nand3
XB3N3 b3n bst0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 ; nand3
XB3I1 gk3 gk3b vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; inverter
XB3I2 gk3 gk3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; inverter
* gk15b = nand(pen, upb, bst1), gk15 = not gk15b
XB5P1 gk15b pen vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; nand3
XB5P2 gk15b upb vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; nand3
XB5P3 gk15b bst1 vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; nand3
XB5N1 gk15b pen b5m vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 ; nand3
XB5N2 b5m upb b5n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 ; nand3
XB5N3 b5n bst1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 ; nand3
XB5I1 gk15 gk15b vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; inverter
XB5I2 gk15 gk15b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; inverter
.ends vr_prop

.subckt vr_bias vdd vss pd ib_bbpd ib_prop ib_dac ib_ring

* pd inverter
XMPI pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMNI pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* beta-multiplier core
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; W/L 8, moderate inversion: the current goes as about 1/R^1.15 here, against 1/R^2 in strong inversion
XMN2 pb nb sr vss sky130_fd_pr__nfet_01v8 w=16 l=2 m=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; K = 8 units of MN1
XR1 sr vss vss sky130_fd_pr__res_generic_nd w=4 l=300 ; about 9 kOhm of n+ diffusion: the kit's narrowest corner spread (+-10 %) and +1.4e-3/K, which offsets most of the mobility's fall with temperature
XMP3 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; lvt and W/L 5 keep Vsg near 0.75 V for headroom
XMP4 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* outputs, 1:1 copies of MP4
XMO1 ib_bbpd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; L 4 holds the current within about 2 % for V(out) 0.5 to 1.2 V
XMO2 ib_prop pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMO3 ib_dac pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMO4 ib_ring pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* start-up
XMS1 st pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; about 0.1 uA: MS2 must hold st low at nb = 0.55 V, ff and -40 C
XMS2 st nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMS3 pb st nb vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; pulls pb into nb while the core is off
XMS4 st pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* power-down
XMD1 nb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMD2 pb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

.ends vr_bias

* vr_bbpd: bang-bang phase detector
* ib is only ended in its diode and nothing mirrors from it, so vr_bias sees the same load here
* as at every other block.

.subckt vr_bbpd vdd vss ref fdiv ib e eb

* ib termination
XMIB ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; diode: V(ib) ~ 0.8 V at 10 uA

* ref path: RI1 (pin) -> rb; RI2 -> ck, the latch clock; RI3, RI4 -> c, cb, the flop clock
XRI1P rb ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; as FI1; its edge (ref falling) does not time the sample
XRI1N rb ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; times ref rising: 4 um for matching (0.65 um gave ~5 ps sigma)
XRI2P ck rb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; ~12 fF of latch clock: a steep ck keeps the aperture short
XRI2N ck rb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; P/N 2:1 for equal edges
XRI3P c rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; flop clock, not timing-critical
XRI3N c rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; flop clock, not timing-critical
XRI4P cb c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; complement for the transmission gates
XRI4N cb c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; complement for the transmission gates

* fdiv path: FI1 (pin, as RI1) -> f1; split: FT (TG) + FI2 -> fd = fdiv, FI3 + FI4 -> fdb
XFI1P f1 fdiv vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; as RI1: equal pin loads
XFI1N f1 fdiv vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; times fdiv rising: 4 um for matching
XFI0P fx f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; dummy of RI3: f1 loaded like rb's flop-clock branch
XFI0N fx f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; dummy of RI3
XFTN f1 vdd f1t vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 nf=1 ; always-on TG, no inversion; width trims the offset (~9 ps per um)
XFTP f1 vss f1t vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 nf=1 ; always-on TG
XFI2P fd f1t vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; drives M1: a sharp fd edge
XFI2N fd f1t vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; drives M1
XFI3P f2 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; about FT's delay; 4 um for matching (times fdb)
XFI3N f2 f1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; P/N 2:1
XFI4P fdb f2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; as FI2, drives M2
XFI4N fdb f2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; fdb falling times the decision

* StrongARM latch: precharged high while ck = 0; on ck rising, sa falls if fd > fdb
XM0 tl ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; tail: strong, for a short aperture
XM1 xa fd tl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; input pair: < 0.1 ps per 10 mV of Vt mismatch
XM2 xb fdb tl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; input pair
XM3 sa sb xa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; cross-coupled NMOS, small: light x nodes
XM4 sb sa xb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; cross-coupled NMOS
XM5 sa sb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; cross-coupled PMOS
XM6 sb sa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; cross-coupled PMOS
XM7 sa ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; precharge sa in the 10 ns of ref low
XM8 sb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; precharge sb
XM9 xa ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; precharge xa: no memory of the last decision; minimum
XM10 xb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; precharge xb; minimum

* SR latch behind two equal inverters
* sa and sb are both precharged high at every decision, so the inverters load them alike; a
* NAND latch straight on sa, sb loaded them by its state and gave 3 ps of hysteresis.
XSIAP ss sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; minimum: light, equal load on sa
XSIAN ss sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum
XSIBP sr sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; as XSIA, on sb
XSIBN sr sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; as XSIA, on sb
* NOR latch: ss = 1 (sa fell: fd high) sets q = 1; sr = 1 resets; both 0 while precharged: hold
XNA1 na sr vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.94 ps=4.94 nf=1 ; q = NOR(sr, qb): series PMOS at twice the unit
XNA2 q qb na vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.94 ps=4.94 nf=1 ; series PMOS
XNA3 q sr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum
XNA4 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum
XNB1 nb ss vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.94 ps=4.94 nf=1 ; qb = NOR(ss, q), mirror of the above
XNB2 qb q nb vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.94 ps=4.94 nf=1 ; series PMOS
XNB3 qb ss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum
XNB4 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum

* retiming flop, falling edge: master transparent while c = 1 (ref high), slave while c = 0
* master: q -> m (TG on c = 1); mb = not m; feedback mb -> mf -> m (TG on c = 0)
XTM1N q c m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; input TG, minimum
XTM1P q cb m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; input TG, minimum
XIM1P mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; master inverter
XIM1N mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; master inverter
XIM2P mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; master keeper, weak
XIM2N mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; master keeper, weak
XTM2N mf cb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; keeper TG, minimum
XTM2P mf c m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; keeper TG, minimum
* slave: mb -> s (TG on c = 0); sb2 = not s; feedback sb2 -> sf -> s (TG on c = 1)
XTS1N mb cb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; slave TG, minimum
XTS1P mb c s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; slave TG, minimum
XIS1P sn s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; slave inverter
XIS1N sn s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; slave inverter
XIS2P sf sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; slave keeper, weak
XIS2N sf sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; slave keeper, weak
XTS2N sf c s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; keeper TG, minimum
XTS2P sf cb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; keeper TG, minimum

* outputs: s = not q, sn = q after ref falls; e = not s = q, eb = not sn = not q
XOE1P e s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; drives a kit buffer input and ~10 fF of wire
XOE1N e s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; drives a kit buffer input and ~10 fF of wire
XOB1P eb sn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; drives vr_prop's up input and wire
XOB1N eb sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; drives vr_prop's up input and wire

.ends vr_bbpd

* vr_buf: output buffer
* the C elements are wire load estimates, to go once the block is drawn
.subckt vr_buf vdd vss ckp ckn clk_out
* level 1: inputs (about 4 fF on each of ckp, ckn)
XMA1P a1 ckp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ small: light load on the ring's outputs
XMA1N a1 ckp vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ P/N 2.7: equal pull either way
XMB1P b1 ckn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as MA1P
XMB1N b1 ckn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ as MA1N
XML1AP a1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ coupler b1 -> a1, half the driver: aligns without slowing
XML1AN a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum NMOS
XML1BP b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ coupler a1 -> b1
XML1BN b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum NMOS
* level 2: gain of 3 toward the output stage
XMA2P a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ drives the dummy output stage
XMA2N a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ P/N 2.7
XMB2P b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ drives the output stage (about 25 fF)
XMB2N b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ P/N 2.7
XML2AP a2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.16 ps=3.16 nf=1 $ coupler b2 -> a2, a third of the driver
XML2AN a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ coupler
XML2BP b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.16 ps=3.16 nf=1 $ coupler a2 -> b2
XML2BN b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ coupler
* level 3: output stage and its dummy
XMFP clk_out b2 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1 $ 105 fF in about 45 ps; P/N 2.8 matches rise and fall at tt
XMFN clk_out b2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ see MFP
XMFDP dmy a2 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1 $ dummy: a2 sees b2's load
XMFDN dmy a2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ dummy
C_a1 a1 vss 1f $ wire load estimate
C_b1 b1 vss 1f $ wire load estimate
C_a2 a2 vss 1f $ wire load estimate
C_b2 b2 vss 1f $ wire load estimate
C_dmy dmy vss 5f $ wire load estimate
.ends vr_buf

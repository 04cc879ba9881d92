* vr_core: the analog blocks wired together
* not a listed cell: decks .include it, since a listed parent would hide its children's layouts
.subckt vr_core vdd vss ref clk_out ref_l e_l j0_l j1_l j2_l j3_l j4_l j5_l j6_l j7_l
+ l_band0 l_band1 l_band2 l_trim0 l_trim1 l_trim2 l_trim3 l_trim4 l_pen l_bst0 l_bst1
+ l_d0 l_d1 l_d2 l_d3 l_d4 l_d5 l_fine l_ien l_irst l_m0 l_m1 l_m2 l_m3 l_m4 l_run

* bias: always on (RESET keeps the bias running)
xbias vdd vss vss ib_bbpd ib_prop ib_dac ib_ring vr_bias

* detector: SAFF on ref rising, retimed on ref falling
xbbpd vdd vss ref fdiv ib_bbpd e eb vr_bbpd

* proportional path: up = eb straight from the retiming flop
xprop vdd vss eb pen trim0 trim1 trim2 trim3 trim4 bst0 bst1 ib_prop istv vr_prop

* integral path: irst at both ends of the RC
xdac vdd vss d0 d1 d2 d3 d4 d5 fine ien irst ib_dac vcp vcn vr_dac

* oscillator and its loads
xring vdd vss vcp vcn istv band0 band1 band2 run ib_ring ckp ckn vr_ring
xbuf vdd vss ckp ckn clk_out vr_buf
xdiv vdd vss ckp run m0 m1 m2 m3 m4 fdiv j0 j1 j2 j3 j4 j5 j6 j7 vr_div

* kit buffers after the logic's outputs (its output drivers)
xlb0 l_band0 vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
xlb1 l_band1 vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xlb2 l_band2 vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xlt0 l_trim0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xlt1 l_trim1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xlt2 l_trim2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xlt3 l_trim3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xlt4 l_trim4 vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xlpe l_pen vss vss vdd vdd pen sky130_fd_sc_hd__buf_2
xls0 l_bst0 vss vss vdd vdd bst0 sky130_fd_sc_hd__buf_2
xls1 l_bst1 vss vss vdd vdd bst1 sky130_fd_sc_hd__buf_2
* d, fine, ien and irst leave one flop edge through matched buffers
xld0 l_d0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xld1 l_d1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xld2 l_d2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xld3 l_d3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xld4 l_d4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xld5 l_d5 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
xlfi l_fine vss vss vdd vdd fine sky130_fd_sc_hd__buf_2
xlie l_ien vss vss vdd vdd ien sky130_fd_sc_hd__buf_2
xlir l_irst vss vss vdd vdd irst sky130_fd_sc_hd__buf_2
xlm0 l_m0 vss vss vdd vdd m0 sky130_fd_sc_hd__buf_2
xlm1 l_m1 vss vss vdd vdd m1 sky130_fd_sc_hd__buf_2
xlm2 l_m2 vss vss vdd vdd m2 sky130_fd_sc_hd__buf_2
xlm3 l_m3 vss vss vdd vdd m3 sky130_fd_sc_hd__buf_2
xlm4 l_m4 vss vss vdd vdd m4 sky130_fd_sc_hd__buf_2
xlrn l_run vss vss vdd vdd run sky130_fd_sc_hd__buf_2

* kit buffers standing for the logic's input pins
xir ref vss vss vdd vdd ref_l sky130_fd_sc_hd__buf_1
xie e vss vss vdd vdd e_l sky130_fd_sc_hd__buf_1
xij0 j0 vss vss vdd vdd j0_l sky130_fd_sc_hd__buf_1
xij1 j1 vss vss vdd vdd j1_l sky130_fd_sc_hd__buf_1
xij2 j2 vss vss vdd vdd j2_l sky130_fd_sc_hd__buf_1
xij3 j3 vss vss vdd vdd j3_l sky130_fd_sc_hd__buf_1
xij4 j4 vss vss vdd vdd j4_l sky130_fd_sc_hd__buf_1
xij5 j5 vss vss vdd vdd j5_l sky130_fd_sc_hd__buf_1
xij6 j6 vss vss vdd vdd j6_l sky130_fd_sc_hd__buf_1
xij7 j7 vss vss vdd vdd j7_l sky130_fd_sc_hd__buf_1
.ends vr_core

* vr_core_behav: a behavioural stand-in for vr_core, for the development deck only.
*
* Never in a signoff row: it closes the loop around the Verilated logic before the transistor
* blocks exist, to check the logic, the bridges' bit order and polarity, and the loop bench's
* figures. Same ports as vr_core. Numbers are doc/blocks.md's first-cut targets:
*   f = F_b(band)·(1 + 0.625·V_diff)·(1 + s_p), F_b = 800 MHz·1.22^(band − 4)
*   s_p = ±Ip(trim)/I_ring·boost when pen, sign up = eb; Ip/I_ring = (5 + 45·trim/31)·1e-9/100e-6
*   dV_diff/dt = d·I_lsb/C_int, I_lsb = 50 nA (/8 when fine), C_int = 2 pF; irst shorts it
.subckt vr_core_behav vdd vss ref clk_out ref_l e_l j0_l j1_l j2_l j3_l j4_l j5_l j6_l j7_l
+ l_band0 l_band1 l_band2 l_trim0 l_trim1 l_trim2 l_trim3 l_trim4 l_pen l_bst0 l_bst1
+ l_d0 l_d1 l_d2 l_d3 l_d4 l_d5 l_fine l_ien l_irst l_m0 l_m1 l_m2 l_m3 l_m4 l_run
.param hv=0.9
* integrator: V_diff on one node
bint 0 vd i = {((v(l_ien)>hv)*((v(l_d0)>hv) + 2*(v(l_d1)>hv) + 4*(v(l_d2)>hv) + 8*(v(l_d3)>hv) + 16*(v(l_d4)>hv) - 32*(v(l_d5)>hv))*50e-9*((v(l_fine)>hv) ? 0.125 : 1))
cint vd 0 2p
rirst vd 0 r = {(v(l_irst)>hv) ? 100 : 1e12}
* RC to the ring (10 MHz)
rrc vd vdf 16k
crc vdf 0 1p
* oscillator phase in cycles on node ph
.param f0=800e6
bband bandv 0 v = {(v(l_band0)>hv) + 2*(v(l_band1)>hv) + 4*(v(l_band2)>hv)}
btrim trimv 0 v = {(v(l_trim0)>hv) + 2*(v(l_trim1)>hv) + 4*(v(l_trim2)>hv) + 8*(v(l_trim3)>hv) + 16*(v(l_trim4)>hv)}
bboost boostv 0 v = {(v(l_bst1)>hv) ? 16 : ((v(l_bst0)>hv) ? 4 : 1)}
bsp sp 0 v = {(v(l_pen)>hv) * ((v(eb)>hv) ? 1 : -1) * (5 + 45*v(trimv)/31)*1e-9/100e-6 * v(boostv)}
bfreq 0 ph i = {(v(l_run)>hv) * f0 * pwr(1.22, v(bandv) - 4) * (1 + 0.625*v(vdf)) * (1 + v(sp))}
cph ph 0 1
.ic v(ph)=0 v(vd)=0
bck ckp 0 v = {0.9 + 0.9*tanh(8*sin(2*pi*v(ph)))}
bout clk_out 0 v = {0.9 + 0.9*tanh(8*sin(2*pi*v(ph)))}
bdiv fdiv 0 v = {0.9 + 0.9*tanh(300*sin(2*pi*v(ph)/16 - 0.01))}
* detector: SAFF on ref rising, retimed on ref falling
.model bb_adc adc_bridge (in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model bb_dff d_dff (clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model bb_inv d_inverter (rise_delay=1p fall_delay=1p)
.model bb_dac dac_bridge (out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
abb1 [ref fdiv] [dref dfdiv] bb_adc
ainv dref drefb bb_inv
aff1 dfdiv dref zero zero dq dqb bb_dff
aff2 dq drefb zero zero de deb bb_dff
vz zz 0 0
azero [zz] [zero] bb_adc
abb2 [de deb] [e eb] bb_dac
re e e_l 1
rr ref ref_l 1
rj0 j0_l 0 1k
rj1 j1_l 0 1k
rj2 j2_l 0 1k
rj3 j3_l 0 1k
rj4 j4_l 0 1k
rj5 j5_l 0 1k
rj6 j6_l 0 1k
rj7 j7_l 0 1k
.ends vr_core_behav

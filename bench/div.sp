div bench: vr_div ratios 5..20 with a new ratio every cycle, duty, speed range, Johnson count, power
*
* Figures (bench/div_post.py computes them from the waveforms this deck writes):
*   ratio_errors   N in 5..20 whose cycle is wrong at 800 MHz in
*   dyn_errors     wrong cycles at 800 MHz in, in a 17-cycle sequence that changes m every cycle
*                  and holds every N in 5..20: 16 15 17 20 5 19 8 7 12 6 18 9 14 10 13 11 16
*   duty16_pct     fdiv high time over period in the last cycle (N = 16), 800 MHz in
*   fmax_mhz       highest input frequency of 800 MHz and the speed tries, 1800 and 2200 MHz, up
*                  to which the first 16 cycles (every N once, m changing every cycle) divide right
*                  at every one. 2200 MHz is over 1.2 x the ring bench's top band at every corner
*                  and crossing (1793 MHz at ff, 1.71 V, 125 C), and the deck cannot tell its corner,
*                  so every corner runs both tries.
*   fmin_ok        1 when the first 16 cycles divide right at 300 MHz in
*   johnson_errors Johnson count steps (one per rising edge of fdiv) that are not the next state
*   power_mw       the divider's supply power over the last cycle (N = 16), 800 MHz in
*   m_lag_min_ns   least time from a rising edge of fdiv to the next change of m at the divider's
*                  pins (the timing contract wants m to change just after fdiv rises)
* The ratio is reprogrammed in full at the end of every cycle, so a cycle is the same whether its
* N is new or repeated; a scratch run with each N held for two cycles is in doc/div.md.
*
* Timing contract: the m sources stand for the logic in lock (ref rising = fdiv rising). Entry k
* of the sequence is written dl after the input edge that starts cycle k-1, so it reaches the
* divider's pins through the kit buffers just after fdiv rises there. The divider reads it at the
* next falling edge of fdiv, and it sets the length of cycle k. Entry 0 is present while run = 0
* and sets cycle 0, which starts at the first input edge after run rises (input edge 5).

* ---- supplies: the divider alone on vdv (its current is its power), the bench's kit cells on vdd
vdd vdd 0 {vdd}
vdv vdv 0 {vdd}

* ---- input clock: a sine source (no breakpoints) squared by two kit inverters that stand for
* the ring's output stage: real edges and a real source impedance into ck. Its rising crossings
* are at n/fin (input edge n).
.param fin=800e6
vck ckg 0 sin({vdd/2} {vdd/2} {fin} 0)
xi1 ckg 0 0 vdd vdd ck1 sky130_fd_sc_hd__clkinv_2
xi2 ck1 0 0 vdd vdd ck sky130_fd_sc_hd__clkinv_4

* ---- run: low (divider in reset) for the first four input periods, then released through a kit
* buffer in the low half of input period 4, as the ring's stop latch releases it
.param trel={4.75/fin-0.15n}
vrun rung 0 pwl(0 0 {trel} 0 {trel+50p} {vdd})
xbr rung 0 0 vdd vdd run sky130_fd_sc_hd__buf_2

* ---- m: one source a bit (the sequence above), each through a kit buffer like the logic's drivers.
* A change at {(5+S)/fin+dl} follows input edge 5+S, where S is the sum of the entries before the
* cycle that this edge starts; dl covers the divider's ck-to-fdiv delay at the slow corner.
.param dl=0.75n trm=60p
vmg0 mg0 0 pwl(0 0
+ {(5+0)/fin+dl} 0 {(5+0)/fin+dl+trm} {vdd}
+ {(5+31)/fin+dl} {vdd} {(5+31)/fin+dl+trm} 0
+ {(5+48)/fin+dl} 0 {(5+48)/fin+dl+trm} {vdd}
+ {(5+73)/fin+dl} {vdd} {(5+73)/fin+dl+trm} 0
+ {(5+92)/fin+dl} 0 {(5+92)/fin+dl+trm} {vdd}
+ {(5+100)/fin+dl} {vdd} {(5+100)/fin+dl+trm} 0
+ {(5+125)/fin+dl} 0 {(5+125)/fin+dl+trm} {vdd}
+ {(5+143)/fin+dl} {vdd} {(5+143)/fin+dl+trm} 0
+ {(5+166)/fin+dl} 0 {(5+166)/fin+dl+trm} {vdd}
+ {(5+189)/fin+dl} {vdd} {(5+189)/fin+dl+trm} 0)
vmg1 mg1 0 pwl(0 0
+ {(5+0)/fin+dl} 0 {(5+0)/fin+dl+trm} {vdd}
+ {(5+16)/fin+dl} {vdd} {(5+16)/fin+dl+trm} 0
+ {(5+68)/fin+dl} 0 {(5+68)/fin+dl+trm} {vdd}
+ {(5+73)/fin+dl} {vdd} {(5+73)/fin+dl+trm} 0
+ {(5+92)/fin+dl} 0 {(5+92)/fin+dl+trm} {vdd}
+ {(5+100)/fin+dl} {vdd} {(5+100)/fin+dl+trm} 0
+ {(5+107)/fin+dl} 0 {(5+107)/fin+dl+trm} {vdd}
+ {(5+125)/fin+dl} {vdd} {(5+125)/fin+dl+trm} 0
+ {(5+143)/fin+dl} 0 {(5+143)/fin+dl+trm} {vdd}
+ {(5+166)/fin+dl} {vdd} {(5+166)/fin+dl+trm} 0
+ {(5+176)/fin+dl} 0 {(5+176)/fin+dl+trm} {vdd}
+ {(5+189)/fin+dl} {vdd} {(5+189)/fin+dl+trm} 0)
vmg2 mg2 0 pwl(0 0
+ {(5+0)/fin+dl} 0 {(5+0)/fin+dl+trm} {vdd}
+ {(5+16)/fin+dl} {vdd} {(5+16)/fin+dl+trm} 0
+ {(5+31)/fin+dl} 0 {(5+31)/fin+dl+trm} {vdd}
+ {(5+68)/fin+dl} {vdd} {(5+68)/fin+dl+trm} 0
+ {(5+92)/fin+dl} 0 {(5+92)/fin+dl+trm} {vdd}
+ {(5+119)/fin+dl} {vdd} {(5+119)/fin+dl+trm} 0
+ {(5+143)/fin+dl} 0 {(5+143)/fin+dl+trm} {vdd}
+ {(5+152)/fin+dl} {vdd} {(5+152)/fin+dl+trm} 0
+ {(5+166)/fin+dl} 0 {(5+166)/fin+dl+trm} {vdd}
+ {(5+176)/fin+dl} {vdd} {(5+176)/fin+dl+trm} 0)
vmg3 mg3 0 pwl(0 0
+ {(5+0)/fin+dl} 0 {(5+0)/fin+dl+trm} {vdd}
+ {(5+16)/fin+dl} {vdd} {(5+16)/fin+dl+trm} 0
+ {(5+73)/fin+dl} 0 {(5+73)/fin+dl+trm} {vdd}
+ {(5+92)/fin+dl} {vdd} {(5+92)/fin+dl+trm} 0
+ {(5+100)/fin+dl} 0 {(5+100)/fin+dl+trm} {vdd}
+ {(5+107)/fin+dl} {vdd} {(5+107)/fin+dl+trm} 0
+ {(5+125)/fin+dl} 0 {(5+125)/fin+dl+trm} {vdd}
+ {(5+189)/fin+dl} {vdd} {(5+189)/fin+dl+trm} 0)
vmg4 mg4 0 pwl(0 {vdd}
+ {(5+0)/fin+dl} {vdd} {(5+0)/fin+dl+trm} 0
+ {(5+16)/fin+dl} 0 {(5+16)/fin+dl+trm} {vdd}
+ {(5+48)/fin+dl} {vdd} {(5+48)/fin+dl+trm} 0
+ {(5+68)/fin+dl} 0 {(5+68)/fin+dl+trm} {vdd}
+ {(5+73)/fin+dl} {vdd} {(5+73)/fin+dl+trm} 0
+ {(5+119)/fin+dl} 0 {(5+119)/fin+dl+trm} {vdd}
+ {(5+125)/fin+dl} {vdd} {(5+125)/fin+dl+trm} 0
+ {(5+189)/fin+dl} 0 {(5+189)/fin+dl+trm} {vdd})
xbm0 mg0 0 0 vdd vdd m0 sky130_fd_sc_hd__buf_2
xbm1 mg1 0 0 vdd vdd m1 sky130_fd_sc_hd__buf_2
xbm2 mg2 0 0 vdd vdd m2 sky130_fd_sc_hd__buf_2
xbm3 mg3 0 0 vdd vdd m3 sky130_fd_sc_hd__buf_2
xbm4 mg4 0 0 vdd vdd m4 sky130_fd_sc_hd__buf_2

* ---- the divider
xdut vdv 0 ck run m0 m1 m2 m3 m4 fdiv j0 j1 j2 j3 j4 j5 j6 j7 vr_div

* ---- loads: a kit buffer input stands for the detector on fdiv, kit buffer inputs for the
* logic's synchronisers on j0..j7
xlf fdiv 0 0 vdd vdd lf sky130_fd_sc_hd__buf_2
xlj0 j0 0 0 vdd vdd lj0 sky130_fd_sc_hd__buf_1
xlj1 j1 0 0 vdd vdd lj1 sky130_fd_sc_hd__buf_1
xlj2 j2 0 0 vdd vdd lj2 sky130_fd_sc_hd__buf_1
xlj3 j3 0 0 vdd vdd lj3 sky130_fd_sc_hd__buf_1
xlj4 j4 0 0 vdd vdd lj4 sky130_fd_sc_hd__buf_1
xlj5 j5 0 0 vdd vdd lj5 sky130_fd_sc_hd__buf_1
xlj6 j6 0 0 vdd vdd lj6 sky130_fd_sc_hd__buf_1
xlj7 j7 0 0 vdd vdd lj7 sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* One run an input frequency, at least 50 time steps an input period: at 800 MHz the whole
* sequence (17 cycles, 216 input periods), at the others its first 16 cycles (200). The run
* ends just after the rising edge of fdiv that closes the last cycle checked. Frequencies after
* 800e6 and 300e6 are speed tries, listed again in bench/div_post.py.
foreach f 800e6 300e6 1800e6 2200e6
  alterparam fin=$f
  reset
  if $f = 800e6
    let np = 223
  else
    let np = 208
  end
  let tstep = 1/($f*50)
  let tstop = np/$f
  tran $&tstep $&tstop 0 $&tstep
  wrdata div_$f v(fdiv) v(m0) v(m1) v(m2) v(m3) v(m4) v(j0) v(j1) v(j2) v(j3) v(j4) v(j5) v(j6) v(j7) i(vdv)
end
.endc
.end

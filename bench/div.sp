div bench: vr_div ratios 5..20 with a new ratio every cycle, duty, speed range, Johnson count, power

* supplies, divider alone on vdv
vdd vdd 0 {vdd}
vdv vdv 0 {vdd}

* input clock
.param fin=800e6
vck ckg 0 sin({vdd/2} {vdd/2} {fin} 0)
xi1 ckg 0 0 vdd vdd ck1 sky130_fd_sc_hd__clkinv_2
xi2 ck1 0 0 vdd vdd ck sky130_fd_sc_hd__clkinv_4

* run
.param trel={4.75/fin-0.15n}
vrun rung 0 pwl(0 0 {trel} 0 {trel+50p} {vdd})
xbr rung 0 0 vdd vdd run sky130_fd_sc_hd__buf_2

* m, one source a bit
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

* divider
xdut vdv 0 ck run m0 m1 m2 m3 m4 fdiv j0 j1 j2 j3 j4 j5 j6 j7 vr_div

* loads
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

* one run a frequency
foreach f 800e6 300e6 1400e6 1800e6 2200e6 2500e6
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

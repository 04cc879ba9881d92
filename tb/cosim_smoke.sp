vanramp: d_cosim smoke check of tb/vr_cosim.sv (PRESET = 1, band 5, trim 16, N 16)
* Run from the project root after `make cosim-smoke-so` (tb/Makefile.frag).
* A wrapper check with no analog block: the bit order, the preset, and the gear rule seen
* through d_cosim's vectors. e changes 1 ns after ref falling, as the retiming flop does:
* 1 for cycles 0..4, 0 for 5..8, 1 for 9..12, then alternating (a bang-bang limit cycle)
* until 4.496 us, then 1 to the end, a run that must raise LOCK's gear one step in place.
* fdiv rises 10 ns after each ref edge through an XSPICE Johnson counter, so the count
* window sees one edge a cycle, as at N = 16 in lock.

.model dut d_cosim simulation="build/rtl/cosim_smoke/vr_cosim.so" delay=100p
.model adcm adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model dacm dac_bridge out_low=0 out_high=1.8 t_rise=50p t_fall=50p
.model dff d_dff clk_delay=50p set_delay=50p reset_delay=50p rise_delay=50p fall_delay=50p
.model inv d_inverter rise_delay=10p fall_delay=10p

vref ref_a 0 PULSE(0 1.8 5n 0.1n 0.1n 9.9n 20n)
vrst rst_a 0 1.8
* e: the first three runs, then the alternating limit cycle repeated from 256 ns
ve1 e1_a 0 PWL(0 1.8 96n 1.8 96.1n 0 176n 0 176.1n 1.8 256n 1.8 256.1n 0 276n 0
+ 276.1n 1.8 296n 1.8) r=256n
* from 4.4961 us e stays 1
be e_a 0 V = time < 4.4961u ? v(e1_a) : 1.8
rl1 e1_a 0 100k
rl2 e_a 0 100k

vfdiv fdiv_a 0 PULSE(0 1.8 15n 0.1n 0.1n 9.9n 20n)
aadc [ref_a rst_a e_a fdiv_a 0 0 0 0 0 0 0 0 0 0 0]
+ [ref rst_n e fdiv wr a1 a0 w7 w6 w5 w4 w3 w2 w1 w0] adcm

* johnson count of fdiv
ainv j7 j7b inv
aj0 j7b fdiv ~rst_n null j0 null dff
aj1 j0 fdiv ~rst_n null j1 null dff
aj2 j1 fdiv ~rst_n null j2 null dff
aj3 j2 fdiv ~rst_n null j3 null dff
aj4 j3 fdiv ~rst_n null j4 null dff
aj5 j4 fdiv ~rst_n null j5 null dff
aj6 j5 fdiv ~rst_n null j6 null dff
aj7 j6 fdiv ~rst_n null j7 null dff
adut [ref rst_n e j7 j6 j5 j4 j3 j2 j1 j0 wr a1 a0 w7 w6 w5 w4 w3 w2 w1 w0]
+ [band2 band1 band0 trim4 trim3 trim2 trim1 trim0 pen bst1 bst0
+  d5 d4 d3 d2 d1 d0 fine ien irst m4 m3 m2 m1 m0 run lock] dut
adac [band2 band1 band0 trim4 trim3 trim2 trim1 trim0 pen bst1 bst0
+  d5 d4 d3 d2 d1 d0 fine ien irst m4 m3 m2 m1 m0 run lock]
+ [band2_a band1_a band0_a trim4_a trim3_a trim2_a trim1_a trim0_a pen_a bst1_a bst0_a
+  d5_a d4_a d3_a d2_a d1_a d0_a fine_a ien_a irst_a m4_a m3_a m2_a m1_a m0_a run_a lock_a]
+ dacm

.control
set num_threads=1
tran 0.1n 10.0u
linearize
* sample each output 5 ns after ref rising (the logic's outputs leave just after it)
let ncyc = 499
let k = 0
let bad_on = 0
let bad_set = 0
let nchg = 0
let dprev = 0
let dmin = 99
let dmax = -99
let to4 = -1
let to1 = -1
let bad16 = 0
let lockc = -1
let relock16 = -1
let late16 = 0
let lockoff = -1
while k lt ncyc
  let i = floor((10n + k*20n)/0.1n + 0.5)
  let ron = v(run_a)[i] gt 0.9
  let ion = v(ien_a)[i] gt 0.9
  let pon = v(pen_a)[i] gt 0.9
  let fon = v(fine_a)[i] gt 0.9
  let xon = v(irst_a)[i] gt 0.9
  let b1 = v(bst1_a)[i] gt 0.9
  let b0 = v(bst0_a)[i] gt 0.9
  let lk = v(lock_a)[i] gt 0.9
  let dd = -32*(v(d5_a)[i] gt 0.9) + 16*(v(d4_a)[i] gt 0.9) + 8*(v(d3_a)[i] gt 0.9)
  let dd = dd + 4*(v(d2_a)[i] gt 0.9) + 2*(v(d1_a)[i] gt 0.9) + (v(d0_a)[i] gt 0.9)
  let bnd = 4*(v(band2_a)[i] gt 0.9) + 2*(v(band1_a)[i] gt 0.9) + (v(band0_a)[i] gt 0.9)
  let trm = 16*(v(trim4_a)[i] gt 0.9) + 8*(v(trim3_a)[i] gt 0.9) + 4*(v(trim2_a)[i] gt 0.9)
  let trm = trm + 2*(v(trim1_a)[i] gt 0.9) + (v(trim0_a)[i] gt 0.9)
  let mm = 16*(v(m4_a)[i] gt 0.9) + 8*(v(m3_a)[i] gt 0.9) + 4*(v(m2_a)[i] gt 0.9)
  let mm = mm + 2*(v(m1_a)[i] gt 0.9) + (v(m0_a)[i] gt 0.9)
  let boost = 1 + 3*b0 + 15*b1
  if ron = 0 | ion = 0 | pon = 0 | fon = 0 | xon = 1
    let bad_on = bad_on + 1
  end
  if bnd ne 5 | trm ne 16 | mm ne 16
    let bad_set = bad_set + 1
  end
  if k gt 0
    if dd ne dprev
      let nchg = nchg + 1
    end
  end
  let dprev = dd
  if dd lt dmin
    let dmin = dd
  end
  if dd gt dmax
    let dmax = dd
  end
  if k lt 31 & boost ne 16
    let bad16 = bad16 + 1
  end
  if lockc ge 0 & boost = 16
    let late16 = late16 + 1
  end
  if to4 lt 0 & boost = 4
    let to4 = k
  end
  if to1 lt 0 & boost = 1
    let to1 = k
  end
  if lockc lt 0 & lk = 1
    let lockc = k
  end
  if lockc ge 0 & lockoff lt 0 & lk = 0
    let lockoff = k
  end
  if lockc ge 0 & relock16 lt 0 & boost = 4
    let relock16 = k
  end
  echo "cyc $&k run $&ron ien $&ion pen $&pon irst $&xon fine $&fon boost $&boost d $&dd band $&bnd trim $&trm m $&mm lock $&lk"
  let k = k + 1
end
echo "on_errors = $&bad_on"
echo "setting_errors = $&bad_set"
echo "d_changes = $&nchg"
echo "d_min = $&dmin"
echo "d_max = $&dmax"
echo "boost16_errors = $&bad16"
echo "cycle_boost4 = $&to4"
echo "cycle_boost1 = $&to1"
echo "cycle_lock = $&lockc"
echo "cycle_unlock = $&lockoff"
echo "cycle_reacq4 = $&relock16"
echo "boost16_after_lock = $&late16"
* expected: x16 for the first 32 edges (sample k follows edge k + 1), x4 for 32 at least;
* e is 1 from the fall before sample 225; LOCK's 128-cycle windows run from x1's entry at
* sample 63, so the one ending at 319 holds 95 of the run (under 112) and the one ending at 447
* all 128: x4 at sample 447, with the lock flag high through it
let npass = 0
let nfail = 0
if bad_on = 0
  let npass = npass + 1
else
  let nfail = nfail + 1
end
if bad_set = 0
  let npass = npass + 1
else
  let nfail = nfail + 1
end
if nchg ge 10
  let npass = npass + 1
else
  let nfail = nfail + 1
end
if bad16 = 0 & to4 ge 31 & to1 ge to4 + 32
  let npass = npass + 1
else
  let nfail = nfail + 1
end
if lockc gt to1 & lockc lt 225
  let npass = npass + 1
else
  let nfail = nfail + 1
end
if relock16 ge 447 & relock16 le 448 & lockoff lt 0 & late16 = 0
  let npass = npass + 1
else
  let nfail = nfail + 1
end
echo "$&npass passed, $&nfail failed"
.endc
.end

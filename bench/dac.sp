vanramp vr_dac bench: slope per code (fine and full), compliance, irst, drift, power
* Every control input comes from a source through a kit buffer (sky130_fd_sc_hd__buf_2, on
* its own supply so that the DAC's supply current is the DAC's alone). ib is a 10 uA bench
* current source: a fixture standing for vr_bias until the loop wires it in.
* vcp, vcn are loaded by the ring's control inputs, stood for here by the gates of two kit
* nfet_01v8_lvt W=8 L=1 devices (the size of the ring's input pair), channel to vss.
* The integrators start at V_diff = +0.4 V around vdd/2 (.ic); runs that need another start
* reset them with irst or drive them with the DAC itself.
* Runs (ngspice alters the sources between them) and the files they write for
* bench/dac_post.py, which prints the figures:
*   1 irst   irst rises at 20 ns from V_diff = 0.4 V                  dac_irst.txt
*   2 fine   fine = 1; 10 us at code 0, then 64 windows of 1 us, code =
*            window index as a 6-bit count (0..31, then -32..-1); irst
*            high for the first 60 ns of each window                   dac_fine.txt
*   3 full   fine = 0; 2 us at code 0, the same count in 0.25 us       dac_full.txt
*   4 comp   fine = 0; -31 for 1.6 us (0 -> ~-1.1 V or the DAC's end),
*            +31 for 3.2 us (-> ~+1.1 V), -31 for 1.6 us, then ien = 0 with
*            code +31 for 1 us (the integrators must hold)             dac_comp.txt
*   5 drift  fine = 1, code 0, 110 us, from V_diff = +0.4 V (.ic),
*            0 (irst) and -0.4 V (code -31 for 4.1 us first), at the
*            default gmin (0) and at gmin = 1e-15 (1)                  dac_drift_p0.txt, _z0, _m0, _p1 ...
*   6 steps  fine = 1; the code changed every 20 ns, at V_diff +0.4 V,
*            0 and -0.4 V (gmin = 1e-15)                               dac_steps_0, _1, _2

vdd vdd 0 {vdd}
vdb vdb 0 {vdd}
ib 0 ibn 10u

* sources (values of run 1; the control block alters them)
vs0 s0 0 pwl(0 0 1 0)
vs1 s1 0 pwl(0 0 1 0)
vs2 s2 0 pwl(0 0 1 0)
vs3 s3 0 pwl(0 0 1 0)
vs4 s4 0 pwl(0 0 1 0)
vs5 s5 0 pwl(0 0 1 0)
vsf sf 0 0
vse se 0 pwl(0 {vdd} 1 {vdd})
vsr sr 0 pwl(0 0 20n 0 20.1n {vdd})

* kit buffers between the sources and the DAC
xb0 s0 0 0 vdb vdb d0 sky130_fd_sc_hd__buf_2
xb1 s1 0 0 vdb vdb d1 sky130_fd_sc_hd__buf_2
xb2 s2 0 0 vdb vdb d2 sky130_fd_sc_hd__buf_2
xb3 s3 0 0 vdb vdb d3 sky130_fd_sc_hd__buf_2
xb4 s4 0 0 vdb vdb d4 sky130_fd_sc_hd__buf_2
xb5 s5 0 0 vdb vdb d5 sky130_fd_sc_hd__buf_2
xbf sf 0 0 vdb vdb fine sky130_fd_sc_hd__buf_2
xbe se 0 0 vdb vdb ien sky130_fd_sc_hd__buf_2
xbr sr 0 0 vdb vdb irst sky130_fd_sc_hd__buf_2

xdut vdd 0 d0 d1 d2 d3 d4 d5 fine ien irst ibn vcp vcn vr_dac

* loads: the ring's control gates (stand-in, see above)
xlp 0 vcp 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xln 0 vcn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

.ic v(xdut.ip)={vdd/2+0.2} v(xdut.in)={vdd/2-0.2}

.control
set wr_singlescale
set wr_vecnames
let vh = @vdd[dc]

* ---- 1: irst from V_diff = 0.4 V
tran 10p 30n 0 10p
wrdata dac_irst.txt v(vcp) v(vcn) v(irst)

* ---- 2: fine range, 64 codes, 1 us each, after 10 us at code 0 (the CM loop settles from
* the .ic state; its unity gain is ~10 kHz in fine range)
alter vsf dc = $&vh
alter @vsr[pulse] = [ 0 $&vh 0 0.1n 0.1n 60n 1u ]
alter @vs0[pulse] = [ 0 $&vh 11u 0.1n 0.1n 0.9999u 2u ]
alter @vs1[pulse] = [ 0 $&vh 12u 0.1n 0.1n 1.9999u 4u ]
alter @vs2[pulse] = [ 0 $&vh 14u 0.1n 0.1n 3.9999u 8u ]
alter @vs3[pulse] = [ 0 $&vh 18u 0.1n 0.1n 7.9999u 16u ]
alter @vs4[pulse] = [ 0 $&vh 26u 0.1n 0.1n 15.9999u 32u ]
alter @vs5[pulse] = [ 0 $&vh 42u 0.1n 0.1n 31.9999u 64u ]
tran 5n 74u 0 10n
wrdata dac_fine.txt v(vcp) v(vcn)

* ---- 3: full range, 64 codes, 0.25 us each, after 2 us at code 0
alter vsf dc = 0
alter @vsr[pulse] = [ 0 $&vh 0 0.1n 0.1n 40n 0.25u ]
alter @vs0[pulse] = [ 0 $&vh 2.25u 0.1n 0.1n 0.2499u 0.5u ]
alter @vs1[pulse] = [ 0 $&vh 2.5u 0.1n 0.1n 0.4999u 1u ]
alter @vs2[pulse] = [ 0 $&vh 3u 0.1n 0.1n 0.9999u 2u ]
alter @vs3[pulse] = [ 0 $&vh 4u 0.1n 0.1n 1.9999u 4u ]
alter @vs4[pulse] = [ 0 $&vh 6u 0.1n 0.1n 3.9999u 8u ]
alter @vs5[pulse] = [ 0 $&vh 10u 0.1n 0.1n 7.9999u 16u ]
tran 2n 18u 0 5n
wrdata dac_full.txt v(vcp) v(vcn)

* ---- 4: compliance sweep at +-31 full, then ien = 0 at +31
* t0 = 50n, t1 = 1.65u, t2 = 4.85u, t3 = 6.45u, t4 = 7.45u
alter @vsr[pwl] = [ 0 $&vh 40n $&vh 40.1n 0 ]
alter @vs0[pwl] = [ 0 0 50n 0 50.1n $&vh 7.45u $&vh 7.4501u 0 ]
alter @vs1[pwl] = [ 0 0 1.65u 0 1.6501u $&vh 4.85u $&vh 4.8501u 0 6.45u 0 6.4501u $&vh ]
alter @vs2[pwl] = [ 0 0 1.65u 0 1.6501u $&vh 4.85u $&vh 4.8501u 0 6.45u 0 6.4501u $&vh ]
alter @vs3[pwl] = [ 0 0 1.65u 0 1.6501u $&vh 4.85u $&vh 4.8501u 0 6.45u 0 6.4501u $&vh ]
alter @vs4[pwl] = [ 0 0 1.65u 0 1.6501u $&vh 4.85u $&vh 4.8501u 0 6.45u 0 6.4501u $&vh ]
alter @vs5[pwl] = [ 0 0 50n 0 50.1n $&vh 1.65u $&vh 1.6501u 0 4.85u 0 4.8501u $&vh 6.45u $&vh 6.4501u 0 ]
alter @vse[pwl] = [ 0 $&vh 6.45u $&vh 6.4501u 0 ]
tran 2n 7.45u 0 2n
wrdata dac_comp.txt v(vcp) v(vcn)

* ---- 5: drift at code 0, fine, DAC on, 110 us; first with ngspice's default gmin (1 pS
* across every junction, a numerical aid that is no device's leakage: at V_diff = 0.4 V it
* alone leaks ~20 pA between the integrators), then with gmin = 1e-15, which leaves the
* kit's own junction and channel leakage
alter vsf dc = $&vh
alter @vse[pwl] = [ 0 $&vh 1 $&vh ]
alter @vs1[pwl] = [ 0 0 1 0 ]
alter @vs2[pwl] = [ 0 0 1 0 ]
alter @vs3[pwl] = [ 0 0 1 0 ]
alter @vs4[pwl] = [ 0 0 1 0 ]
alter @vs0[pwl] = [ 0 0 1 0 ]
alter @vs5[pwl] = [ 0 0 1 0 ]
alter @vsr[pwl] = [ 0 0 1 0 ]
tran 50n 110u 0 50n
wrdata dac_drift_p0.txt v(vcp) v(vcn) i(vdd) v(vdd)
alter @vsr[pwl] = [ 0 $&vh 100n $&vh 100.1n 0 ]
tran 50n 110u 0 50n
wrdata dac_drift_z0.txt v(vcp) v(vcn) i(vdd) v(vdd)
alter @vs0[pwl] = [ 0 0 100n 0 100.1n $&vh 4.2u $&vh 4.2001u 0 ]
alter @vs5[pwl] = [ 0 0 100n 0 100.1n $&vh 4.2u $&vh 4.2001u 0 ]
tran 50n 110u 0 50n
wrdata dac_drift_m0.txt v(vcp) v(vcn) i(vdd) v(vdd)
option gmin=1e-15
alter @vs0[pwl] = [ 0 0 1 0 ]
alter @vs5[pwl] = [ 0 0 1 0 ]
alter @vsr[pwl] = [ 0 0 1 0 ]
tran 50n 110u 0 50n
wrdata dac_drift_p1.txt v(vcp) v(vcn) i(vdd) v(vdd)
alter @vsr[pwl] = [ 0 $&vh 100n $&vh 100.1n 0 ]
tran 50n 110u 0 50n
wrdata dac_drift_z1.txt v(vcp) v(vcn) i(vdd) v(vdd)
alter @vs0[pwl] = [ 0 0 100n 0 100.1n $&vh 4.2u $&vh 4.2001u 0 ]
alter @vs5[pwl] = [ 0 0 100n 0 100.1n $&vh 4.2u $&vh 4.2001u 0 ]
tran 50n 110u 0 50n
wrdata dac_drift_m1.txt v(vcp) v(vcn) i(vdd) v(vdd)

* ---- 6: the code changed every 20 ns through the kit buffers (fine range),
* at V_diff = +0.4 V (.ic) and 0 (irst) from 1.4 us on, and at -0.4 V (irst, then -31 for
* 4.1 us) from 4.5 us on. The range stays fine: a change of range upsets the CM loop for tens
* of microseconds.
* Sequence, 20 ns a code: holds of 0 and +1, 0/+1 twelve times, a hold of -1, 0/-1 and
* -1/+1 twelve times each, holds of +4 and -4, +4/-4 twelve times, 30 codes in -4..4 (drawn
* once with Python's random.seed(7), randint(-4, 4)), then 0. The list holds code + 4: compose
* reads "1 -1" as one difference.
setplot const
compose seqp4 values 4 4 4 4 4 4 5 5 5 5 5 5 4 5 4 5 4 5 4 5 4 5 4 5 4 5 4 5 4 5 4 5 4 5 4 5 3 3 3 3 3 3 4 3 4 3 4 3 4 3 4 3 4 3 4 3 4 3 4 3 4 3 4 3 4 3 3 5 3 5 3 5 3 5 3 5 3 5 3 5 3 5 3 5 3 5 3 5 3 5 8 8 8 8 8 8 0 0 0 0 0 0 8 0 8 0 8 0 8 0 8 0 8 0 8 0 8 0 8 0 8 0 8 0 8 0 5 2 6 0 1 8 1 5 0 8 3 0 1 6 6 1 3 1 8 6 0 1 3 0 6 0 3 0 8 2 4 4
let seq = seqp4 - 4
let nseq = length(seq)
echo steps_codes = $&nseq
* 6 points of lead-in and 4 a code: 638 for the 158 codes
let tc = 20e-9
foreach start 0 1 2
  let pc = -31 * ($start eq 2)
  let u0 = pc + 64 * (pc lt 0)
  let tp = 1.4e-6 + 3.1e-6 * ($start eq 2)
  foreach b 0 1 2 3 4 5
    let w = 2^$b
    let pts = vector(638)
    let bit = floor(u0 / w) - 2 * floor(u0 / w / 2)
    let pts[0] = 0
    let pts[1] = bit * vh
    let pts[2] = tp - 0.3e-6
    let pts[3] = bit * vh
    let pts[4] = tp - 0.2999e-6
    let pts[5] = 0
    let last = 0
    let i = 0
    while i lt nseq
      let c = seq[i]
      let u = c + 64 * (c lt 0)
      let bit = floor(u / w) - 2 * floor(u / w / 2)
      let pts[6 + 4 * i] = tp + i * tc
      let pts[7 + 4 * i] = last * vh
      let pts[8 + 4 * i] = tp + i * tc + 0.1e-9
      let pts[9 + 4 * i] = bit * vh
      let last = bit
      let i = i + 1
    end
    let bits$b = pts
  end
  alter @vs0[pwl] = bits0
  alter @vs1[pwl] = bits1
  alter @vs2[pwl] = bits2
  alter @vs3[pwl] = bits3
  alter @vs4[pwl] = bits4
  alter @vs5[pwl] = bits5
  alter @vse[pwl] = [ 0 $&vh 1 $&vh ]
  alter @vsf[pwl] = [ 0 $&vh 1 $&vh ]
  alter @vsr[pwl] = [ 0 0 1 0 ]
  if $start gt 0
    alter @vsr[pwl] = [ 0 $&vh 100n $&vh 100.1n 0 ]
  end
  let tstop = tp + 3.2e-6
  tran 20p $&tstop 0 50p
  wrdata dac_steps_$start v(xdut.ip) v(xdut.in)
end
.endc
.end

vanramp vr_dac bench

* supplies and bias
vdd vdd 0 {vdd}
vdb vdb 0 {vdd}
* vr_bias on the buffers' supply, so that vdd carries the block alone
xbias vdb 0 0 ib_bbpd ib_prop ib_dac ib_ring vr_bias
xdbb ib_bbpd ib_bbpd 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdbp ib_prop ib_prop 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* control sources, altered between runs
vs0 s0 0 pwl(0 0 1 0)
vs1 s1 0 pwl(0 0 1 0)
vs2 s2 0 pwl(0 0 1 0)
vs3 s3 0 pwl(0 0 1 0)
vs4 s4 0 pwl(0 0 1 0)
vs5 s5 0 pwl(0 0 1 0)
vsf sf 0 0
vse se 0 pwl(0 {vdd} 1 {vdd})
vsr sr 0 pwl(0 0 20n 0 20.1n {vdd})

* kit buffers
xb0 s0 0 0 vdb vdb d0 sky130_fd_sc_hd__buf_2
xb1 s1 0 0 vdb vdb d1 sky130_fd_sc_hd__buf_2
xb2 s2 0 0 vdb vdb d2 sky130_fd_sc_hd__buf_2
xb3 s3 0 0 vdb vdb d3 sky130_fd_sc_hd__buf_2
xb4 s4 0 0 vdb vdb d4 sky130_fd_sc_hd__buf_2
xb5 s5 0 0 vdb vdb d5 sky130_fd_sc_hd__buf_2
xbf sf 0 0 vdb vdb fine sky130_fd_sc_hd__buf_2
xbe se 0 0 vdb vdb ien sky130_fd_sc_hd__buf_2
xbr sr 0 0 vdb vdb irst sky130_fd_sc_hd__buf_2

xdut vdd 0 d0 d1 d2 d3 d4 d5 fine ien irst ib_dac vcp vcn vr_dac

* ring input stand-in
* the gates of two lvt W=8 L=1 devices, the ring's input pair
xlp 0 vcp 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xln 0 vcn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* ring for the band gains
* on the buffers' supply, stopped (run = 0) until the last run; its control comes from sources
* through the RC's 16 kOhm, as the ring bench drives it
vrp rpd 0 0.9
vrn rnd 0 0.9
xrrp rpd rcp 0 sky130_fd_pr__res_high_po_0p35 l=15.1
xrrn rnd rcn 0 sky130_fd_pr__res_high_po_0p35 l=15.1
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
xg0 g0 0 0 vdb vdb band0 sky130_fd_sc_hd__buf_2
xg1 g1 0 0 vdb vdb band1 sky130_fd_sc_hd__buf_2
xg2 g2 0 0 vdb vdb band2 sky130_fd_sc_hd__buf_2
vrun gr 0 pwl(0 0 1 0)
xgr gr 0 0 vdb vdb run sky130_fd_sc_hd__buf_2
iinj vdb istv 0
xring vdb 0 rcp rcn istv band0 band1 band2 run ib_ring ckp ckn vr_ring
xbuf vdb 0 ckp ckn clk_out vr_buf
xtile clk_out 0 0 vdb vdb tile sky130_fd_sc_hd__clkbuf_16
ctile clk_out 0 100f
xdivin vdb 0 ckp vr_div_ckload
.include div_ckload.spice
cwp ckp 0 3f
cwn ckn 0 3f

* calibration current into the RC's outputs, off except in the steps runs
iqp 0 vcp pwl(0 0 1 0)
iqn vcn 0 pwl(0 0 1 0)

.ic v(xdut.ip)={vdd/2+0.2} v(xdut.in)={vdd/2-0.2}

.control
set wr_singlescale
set wr_vecnames
let vh = @vdd[dc]

* irst from V_diff = 0.4 V
tran 10p 30n 0 10p
wrdata dac_irst.txt v(vcp) v(vcn) v(irst)

* fine range, 64 codes of 1 us after 10 us at code 0
* the lead-in lets the CM loop settle from the .ic state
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

* full range, 64 codes of 0.25 us after 2 us at code 0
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

* compliance: -31, +31, -31 (full), then ien = 0 at +31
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

* drift at code 0, fine, 110 us from +0.4 V, 0 and about -0.35 V
* first at ngspice's default gmin, then at 1e-15: the default puts 1 pS across every
* junction, ~20 pA between the integrators at 0.4 V, which no device leaks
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

* code changes every 20 ns, fine range, from +0.4 V, 0 and -0.4 V
* the post script's sequence, held as code + 4 because compose reads "1 -1" as one difference
* chgtol 1e-16: at ngspice's 10 fC the step control never sees a change's charge
option chgtol=1e-16
setplot const
compose seqp4 values 4 4 4 4 4 4 5 5 5 5 5 5 3 3 3 3 3 3 8 8 8 8 8 8 0 0 0 0 0 0 4 4 5 5 4 4 5 5 4 4 5 5 4 4 5 5 4 4 5 5 4 4 5 5 4 4 5 5 4 4 5 5 4 4 3 3 4 4 3 3 4 4 3 3 4 4 3 3 4 4 3 3 4 4 3 3 4 4 3 3 4 4 3 3 8 8 0 0 8 8 0 0 8 8 0 0 8 8 0 0 8 8 0 0 8 8 0 0 8 8 0 0 8 8 0 0 5 2 6 0 1 8 1 5 0 8 3 0 1 6 6 1 3 1 8 6 0 1 3 0 6 0 3 0 8 2 4 6 2 8 1 4 8 2 1 3 4 4
let seq = seqp4 - 4
let nseq = length(seq)
echo steps_codes = $&nseq
* 6 points of lead-in and 4 a code
let npts = 6 + 4 * nseq
let tc = 20e-9
foreach start 0 1 2
  let pc = -31 * ($start eq 2)
  let u0 = pc + 64 * (pc lt 0)
  let tp = 1.4e-6 + 3.1e-6 * ($start eq 2)
  foreach b 0 1 2 3 4 5
    let w = 2^$b
    let pts = vector(npts)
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
  * 50 nA into the RC from 220 to 140 ns before the sequence: the RC's share of the capacitance
  let qa = tp - 0.22e-6
  let qb = tp - 0.14e-6
  let qpts = vector(10)
  let qpts[2] = qa
  let qpts[4] = qa + 0.1e-9
  let qpts[5] = 50e-9
  let qpts[6] = qb
  let qpts[7] = 50e-9
  let qpts[8] = qb + 0.1e-9
  let qpts[9] = 0
  let qpts[1] = 0
  let qpts[3] = 0
  alter @iqp[pwl] = qpts
  alter @iqn[pwl] = qpts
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
  let tstop = tp + (nseq + 1) * tc
  tran 20p $&tstop 0 50p
  wrdata dac_steps_$start v(xdut.ip) v(xdut.in) v(vcp) v(vcn) v(d0)
end

* ring: each band at V_diff -0.4, 0 and +0.4 V, run released at 1 ns
* frequency over ckp's rises 2 to 5; the run's length and step follow the band, from 150 MHz
* at band 0 upwards by 1.2 a band
alter @vrun[pwl] = [ 0 0 1n 0 1.05n $&vh ]
setplot const
let vmid = vh / 2
foreach band 0 1 2 3 4 5 6 7
  let g0v = vh * ($band - 2 * floor($band / 2))
  let g1v = vh * (floor($band / 2) - 2 * floor($band / 4))
  let g2v = vh * floor($band / 4)
  alter vg0 dc = $&g0v
  alter vg1 dc = $&g1v
  alter vg2 dc = $&g2v
  let rstop = 1e-9 + 5.5 / (150e6 * 1.2^$band)
  let rstep = 12e-12 * 1.25^(7 - $band)
  foreach k 0 1 2
    let vd = 0.4 * ($k - 1)
    let vp = vmid + vd / 2
    let vn = vmid - vd / 2
    alter vrp dc = $&vp
    alter vrn dc = $&vn
    tran $&rstep $&rstop 0 $&rstep
    meas tran ring_ta when v(ckp)=$&vmid rise=2
    meas tran ring_tb when v(ckp)=$&vmid rise=5
    let f = 3 / (ring_tb - ring_ta) / 1e6
    echo $band $k $&f >> dac_ring.txt
  end
end
.endc
.end

vanramp bias bench: vr_bias start-up, outputs, power-down and output compliance

* supply, slow ramp
vsup vdd 0 pwl(0 0 10u {vdd})
vmeas vdd vddb 0

* pd, high from 25 to 35 us
vpdin pdi 0 pwl(0 0 25u 0 25.1u {vdd} 35u {vdd} 35.1u 0)
xpdbuf pdi 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

xb vddb 0 pd nbbpd nprop ndac nring vr_bias

* diode loads
va1 nbbpd lb1 0
va2 nprop lb2 0
va3 ndac lb3 0
va4 nring lb4 0
XL1 lb1 lb1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XL2 lb2 lb2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XL3 lb3 lb3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XL4 lb4 lb4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* compliance copy
* ib_ring is ramped from 0.5 to 1.2 V in the transient (10 to 24 us) rather than swept in DC,
* because a DC sweep after the transient can converge off the working state.
vsupc vddc 0 {vdd}
xc vddc 0 0 c1 c2 c3 cx vr_bias
XC1 c1 c1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XC2 c2 c2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XC3 c3 c3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
vx cx 0 pwl(0 0.5 10u 0.5 24u 1.2)

.control
set num_threads=1
tran 10n 45u
meas tran ib1 avg i(va1) from=18u to=20u > /dev/null
meas tran ib2 avg i(va2) from=18u to=20u > /dev/null
meas tran ib3 avg i(va3) from=18u to=20u > /dev/null
meas tran ib4 avg i(va4) from=18u to=20u > /dev/null
meas tran vib avg v(lb4) from=18u to=20u > /dev/null
meas tran isup avg i(vmeas) from=18u to=20u > /dev/null
meas tran vs avg v(vdd) from=18u to=20u > /dev/null
meas tran io1 avg i(va1) from=32u to=34u > /dev/null
meas tran io2 avg i(va2) from=32u to=34u > /dev/null
meas tran io3 avg i(va3) from=32u to=34u > /dev/null
meas tran io4 avg i(va4) from=32u to=34u > /dev/null
meas tran ir1 avg i(va1) from=44u to=45u > /dev/null
meas tran ir2 avg i(va2) from=44u to=45u > /dev/null
meas tran ir3 avg i(va3) from=44u to=45u > /dev/null
meas tran ir4 avg i(va4) from=44u to=45u > /dev/null
let i1 = ib1*1e6
let i2 = ib2*1e6
let i3 = ib3*1e6
let i4 = ib4*1e6
let st = (i1 gt 5) and (i2 gt 5) and (i3 gt 5) and (i4 gt 5)
let rs = (ir1 gt 5e-6) and (ir2 gt 5e-6) and (ir3 gt 5e-6) and (ir4 gt 5e-6)
let pw = isup*vs*1e3
let poff = (io1+io2+io3+io4)*1e9
echo "i_bbpd_ua = $&i1"
echo "i_prop_ua = $&i2"
echo "i_dac_ua = $&i3"
echo "i_ring_ua = $&i4"
echo "v_ib_v = $&vib"
echo "started = $&st"
echo "power_mw = $&pw"
echo "pd_off_na = $&poff"
echo "restarted = $&rs"
let imax = 0
let imin = 1
let k = 0
while k < 15
  let tk = 10e-6 + k*1e-6
  meas tran ik find i(vx) at=$&tk > /dev/null
  if ik > imax
    let imax = ik
  end
  if ik < imin
    let imin = ik
  end
  let k = k + 1
end
meas tran i08 find i(vx) at=16u > /dev/null
let comp = 100*(imax - imin)/i08
echo "compliance_pct = $&comp"
.endc
.end

vr_bias bench: slow supply ramp, start-up, output currents, power-down and output compliance
* The supply rises from 0 to {vdd} over 10 us with pd low; each output feeds a diode-connected
* kit NMOS like the one that ends every block's ib pin. pd is driven by a kit buffer (standing
* for the logic's driver) from a pulse with 100 ns edges: high from 25 us to 35 us.
* Figures:
*   i_bbpd_ua i_prop_ua i_dac_ua i_ring_ua  each output after start-up (mean 18..20 us)
*   v_ib_v        the diode load's voltage (ib_ring) after start-up
*   started       1 if all four outputs exceed 5 uA after start-up
*   power_mw      the block's mean supply power after start-up (outputs included)
*   pd_off_na     total output current with pd = 1 (mean 32..34 us)
*   restarted     1 if all four outputs exceed 5 uA again 10 us after pd falls
*   compliance_pct  a second copy, its ib_ring output forced from 0.5 to 1.2 V:
*                 100 x (largest - smallest current) / current at 0.8 V

* ---- supply: slow ramp; the DUT is fed through a 0 V ammeter
vsup vdd 0 pwl(0 0 10u {vdd})
vmeas vdd vddb 0

* ---- pd: pulse through a kit buffer (real edges, real source impedance)
vpdin pdi 0 pwl(0 0 25u 0 25.1u {vdd} 35u {vdd} 35.1u 0)
xpdbuf pdi 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* ---- DUT
xb vddb 0 pd nbbpd nprop ndac nring vr_bias

* ---- loads: 0 V ammeters into diode-connected kit NMOS (as each block's ib termination)
va1 nbbpd lb1 0
va2 nprop lb2 0
va3 ndac lb3 0
va4 nring lb4 0
XL1 lb1 lb1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XL2 lb2 lb2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XL3 lb3 lb3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XL4 lb4 lb4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* ---- compliance copy: own supply, pd tied low, ib_ring into a swept source
vsupc vddc 0 {vdd}
xc vddc 0 0 c1 c2 c3 cx vr_bias
XC1 c1 c1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XC2 c2 c2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XC3 c3 c3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
vx cx 0 0.8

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
dc vx 0.5 1.2 0.05
let ic = i(vx)
let imax = vecmax(ic)
let imin = vecmin(ic)
let i08 = ic[6]
let comp = 100*(imax - imin)/i08
echo "compliance_pct = $&comp"
.endc
.end

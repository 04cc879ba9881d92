vanramp drawn ring bench: vr_ring alone at its top band and the top of the control range
.include ../analog/vr_bias.spice
.include div_ckload.spice

* vr_buf's first two levels, as the ring's ckp and ckn see them
.subckt vr_buf_ckload vdd vss ckp ckn
XMA1P a1 ckp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMA1N a1 ckp vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1
XMB1P b1 ckn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMB1N b1 ckn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1
XML1AP a1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XML1AN a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XML1BP b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XML1BN b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMA2P a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMA2N a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XMB2P b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMB2N b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
* the output stage's gates, about 25 fF each, and the wire estimates
C_a2 a2 vss 26f
C_b2 b2 vss 26f
C_a1 a1 vss 1f
C_b1 b1 vss 1f
.ends vr_buf_ckload

vdd vdd 0 {vdd}
vddr vddr 0 {vdd}

* V_diff = +0.4 V through the RC filter's 16 kOhm
vcp vcpd 0 1.1
vcn vcnd 0 0.7
xrcp vcpd vcp 0 sky130_fd_pr__res_high_po_0p35 l=15.1
xrcn vcnd vcn 0 sky130_fd_pr__res_high_po_0p35 l=15.1

* bias, the other outputs into diode loads
xbias vdd 0 0 ib_bbpd ib_prop ib_dac ib vr_bias
xdbbpd ib_bbpd ib_bbpd 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdprop ib_prop ib_prop 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xddac ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* band 7, run rising at 1 ns
vband band 0 {vdd}
vrun run 0 pulse(0 {vdd} 1n 50p 50p 1 2)

xring vddr 0 vcp vcn istv band band band run ib ckp ckn vr_ring

xbuf vdd 0 ckp ckn vr_buf_ckload
xdivin vdd 0 ckp vr_div_ckload
cwp ckp 0 3f
cwn ckn 0 3f

.control
set num_threads=1
op
let vhalf = v(vdd)/2
set vh = "$&vhalf"

* a first guess above the top band, lowered until nine rises fit: 50 steps a cycle at 1.6 x it
* (the guess lives in a shell variable: each tran opens a new plot)
set fg = 1.6e9
set again = 1
while $again = 1
  let tst = 1.5e-9 + 10/$fg
  let tmx = 1/(80*$fg)
  set tstop = "$&tst"
  set tmax = "$&tmx"
  tran $tmax $tstop 0 $tmax
  let above = v(ckp) gt $vh
  let last = length(above) - 1
  let rises = mean(above[1,$&last] gt above[0,$&last - 1])*last
  set again = 0
  if rises < 9
    let fl = 0.6*$fg
    set fg = "$&fl"
    if fl > 50e6
      set again = 1
    end
  end
end
let t3 = 0
let t9 = 0
meas tran t3 when v(ckp)=$vh rise=3
meas tran t9 when v(ckp)=$vh rise=9
let f = 0
if t9 > t3
  let f = 6/(t9 - t3)
end
let fmhz = f/1e6
echo "fmax_mhz = $&fmhz"
let pw = -i(vddr)*v(vddr)
let pav = 0
meas tran pav avg pw from=t3 to=t9
let pmw = pav*1e3
echo "power_mw = $&pmw"
.endc
.end

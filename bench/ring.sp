vanramp ring bench: vr_ring tuning over its eight bands and the control range, with its real loads
.include div_ckload.spice

* supplies, the ring alone on vddr
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}

* control through 16 kOhm, the RC filter's resistor
vcp vcpd 0 0.9
vcn vcnd 0 0.9
xrcp vcpd vcp 0 sky130_fd_pr__res_high_po_0p35 l=15.1
xrcn vcnd vcn 0 sky130_fd_pr__res_high_po_0p35 l=15.1

* bias
xbias vdd 0 0 ib_bbpd ib_prop ib_dac ib vr_bias
xdbbpd ib_bbpd ib_bbpd 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdprop ib_prop ib_prop 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xddac ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* band and run bits through kit buffers
vb0 b0i 0 0
vb1 b1i 0 0
vb2 b2i 0 0
xb0 b0i 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xb1 b1i 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xb2 b2i 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
vrun runi 0 pulse(0 {vdd} 1n 50p 50p 1 2)
xbr runi 0 0 vdd vdd run sky130_fd_sc_hd__buf_2

* ring; iinj stays at 0 A but for the two runs of the current gain at the end
iinj vdd istv 0
xring vddr 0 vcp vcn istv band0 band1 band2 run ib ckp ckn vr_ring

* loads: vr_buf into a clkbuf_16 input and 100 fF, vr_div's input stage, wiring
xbuf vdd 0 ckp ckn clk_out vr_buf
xtile clk_out 0 0 vdd vdd tile sky130_fd_sc_hd__clkbuf_16
ctile clk_out 0 100f
xdivin vdd 0 ckp vr_div_ckload
cwp ckp 0 3f
cwn ckn 0 3f

.control
set num_threads=1
op
let vhalf = v(vdd)/2
set vh = "$&vhalf"
let vsup = v(vdd)
set vs = "$&vsup"

* result vectors: index 3*band + k, k = 0, 1, 2 for V_diff = -0.4, 0, +0.4
setplot new
set res = $curplot
let fr = vector(24)*0
let pr = vector(24)*0
let vi = vector(24)*0
* first guess for band 0 at -0.4 V, below it at most corners
let flot = 185e6

let bnd = 0
while bnd < 8
  let b0v = (bnd - 2*floor(bnd/2))*$vs
  let b1v = (floor(bnd/2) - 2*floor(bnd/4))*$vs
  let b2v = floor(bnd/4)*$vs
  alter vb0 dc = $&b0v
  alter vb1 dc = $&b1v
  alter vb2 dc = $&b2v
  set bb = "$&bnd"
  setplot $res
  let k = 0
  while k < 3
    * time span from a frequency that this one cannot be below: the first guess, then the one
    * just measured (a band's -0.4 V point lies above the band below's, and each 0.4 V step
    * raises f by more than 5 %); time step for >= 50 steps a cycle up to 1.6 x it
    let flo = flot
    if bnd > 0
      let flo = 0.97*fr[3*bnd - 3]
    end
    if k > 0
      let flo = 1.05*fr[3*bnd + k - 1]
    end
    if flo < 100e6
      let flo = flot
    end
    let tst = 1.5e-9 + 9.5/flo
    let tmx = 1/(80*flo)
    set tstop = "$&tst"
    set tmax = "$&tmx"
    let vd = -0.4 + 0.4*k
    let vpv = 0.9 + vd/2
    let vnv = 0.9 - vd/2
    alter vcp dc = $&vpv
    alter vcn dc = $&vnv
    set kk = "$&k"
    set flos = "$&flo"
    set again = 1
    while $again = 1
      tran $tmax $tstop 0 $tmax
      * fewer than 9 rises: the ring is below flo, so run again for a frequency 0.6 x lower
      let above = v(ckp) gt $vh
      let last = length(above) - 1
      let rises = mean(above[1,$&last] gt above[0,$&last - 1])*last
      set again = 0
      if rises < 9
        let flo2 = 0.6*$flos
        if flo2 > 50e6
          set again = 1
          set flos = "$&flo2"
          let tst = 1.5e-9 + 9.5/flo2
          let tmx = 1/(80*flo2)
          set tstop = "$&tst"
          set tmax = "$&tmx"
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
    let pw = -i(vddr)*v(vddr)
    let pav = 0
    meas tran pav avg pw from=t3 to=t9
    let vav = 0
    meas tran vav avg v(istv) from=t3 to=t9
    set fv = "$&f"
    set pv = "$&pav"
    set vv = "$&vav"
    setplot $res
    let idx = 3*$bb + $kk
    let fr[idx] = $fv
    let pr[idx] = $pv
    let vi[idx] = $vv
    let k = k + 1
  end
  let bnd = bnd + 1
end

setplot $res
* figures
let fminv = fr[0]/1e6
let fmaxv = fr[23]/1e6
let fmidv = fr[10]/1e6
echo "fmin_mhz = $&fminv"
echo "fmax_mhz = $&fmaxv"
echo "fmid_mhz = $&fmidv"
let ovl = 1e9
let j = 0
while j < 7
  let o = 100*(fr[3*j+2] - fr[3*j+3])/fr[3*j+3]
  if o < ovl
    let ovl = o
  end
  let j = j + 1
end
echo "overlap_pct = $&ovl"
let j = 0
while j < 8
  let lo = fr[3*j]/1e6
  let mi = fr[3*j+1]/1e6
  let hi = fr[3*j+2]/1e6
  set jj = "$&j"
  echo f_b{$jj}_lo_mhz = $&lo
  echo f_b{$jj}_mid_mhz = $&mi
  echo f_b{$jj}_hi_mhz = $&hi
  let j = j + 1
end
* band800: the band holding 800 MHz whose centre (V_diff = 0) is nearest it, by log distance
let b8 = -1
let best = 1e9
let j = 0
while j < 8
  if fr[3*j] <= 800e6
    if fr[3*j+2] >= 800e6
      let dd = abs(ln(fr[3*j+1]/800e6))
      if dd < best
        let best = dd
        let b8 = j
      end
    end
  end
  let j = j + 1
end
echo "band800 = $&b8"
if b8 >= 0
  * linear pieces of f(V_diff) in band800 on the side holding 800 MHz
  let i0 = 3*b8
  let i1 = 3*b8 + 1
  let i2 = 3*b8 + 2
  let ia = i1
  let ib = i2
  if fr[i1] > 800e6
    let ia = i0
    let ib = i1
  end
  let gain = (fr[ib] - fr[ia])/0.4/1e6
  let vd800 = (800e6 - fr[ia])/(fr[ib] - fr[ia])*0.4 - 0.4 + 0.4*(ia - i0)
  echo "gain_mhz_v = $&gain"
  echo "vd800_v = $&vd800"
  let vis = vi[ia] + (vi[ib] - vi[ia])*(800e6 - fr[ia])/(fr[ib] - fr[ia])
  echo "vistv_v = $&vis"
  * nearest measured point to 800 MHz in that band, for power
  let pn = pr[i0]
  let dn = abs(fr[i0] - 800e6)
  if abs(fr[i1] - 800e6) < dn
    let pn = pr[i1]
    let dn = abs(fr[i1] - 800e6)
  end
  if abs(fr[i2] - 800e6) < dn
    let pn = pr[i2]
  end
  let pmw = pn*1e3
  echo "power_mw = $&pmw"
  * current gain at istv: band800, V_diff at 800 MHz, +-2 uA into istv
  set bb = "$&b8"
  let b0v = ($bb - 2*floor($bb/2))*$vs
  let b1v = (floor($bb/2) - 2*floor($bb/4))*$vs
  let b2v = floor($bb/4)*$vs
  alter vb0 dc = $&b0v
  alter vb1 dc = $&b1v
  alter vb2 dc = $&b2v
  let vpv = 0.9 + vd800/2
  let vnv = 0.9 - vd800/2
  alter vcp dc = $&vpv
  alter vcn dc = $&vnv
  let tmx = 1/(60*1.2e9)
  set tmax = "$&tmx"
  let fi = vector(2)
  foreach ii 2e-6 -2e-6
    alter iinj dc = $ii
    tran $tmax 14n 0 $tmax
    let t3 = 0
    let t9 = 0
    meas tran t3 when v(ckp)=$vh rise=3
    meas tran t9 when v(ckp)=$vh rise=9
    let f = 0
    if t9 > t3
      let f = 6/(t9 - t3)
    end
    set fv = "$&f"
    setplot $res
    if $ii > 0
      let fi[0] = $fv
    else
      let fi[1] = $fv
    end
  end
  let kist = (fi[0] - fi[1])/4/1e6
  echo "kistv_mhz_ua = $&kist"
  alter iinj dc = 0
end
.endc
.end

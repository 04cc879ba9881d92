vanramp duty bench: the ring and vr_buf at 800 MHz, duty cycle at clk_out into its load
.include div_ckload.spice
.param b0v=0 b1v=0 b2v=1.8 vdf=0 ftarget=800e6

vdd vdd 0 {vdd}

* search target; one out of reach (--at ftarget=3e9) ends in an error
vset fset 0 {ftarget}

* control through 16 kOhm, the RC filter's resistor
vcp vcpd 0 {0.9+vdf/2}
vcn vcnd 0 {0.9-vdf/2}
xrcp vcpd vcp 0 sky130_fd_pr__res_high_po_0p35 l=15.1
xrcn vcnd vcn 0 sky130_fd_pr__res_high_po_0p35 l=15.1

* bias
xbias vdd 0 0 ib_bbpd ib_prop ib_dac ib vr_bias
xdbbpd ib_bbpd ib_bbpd 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdprop ib_prop ib_prop 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xddac ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* band and run bits through kit buffers
vb0 b0i 0 {b0v}
vb1 b1i 0 {b1v}
vb2 b2i 0 {b2v}
xb0 b0i 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xb1 b1i 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xb2 b2i 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
vrun runi 0 pulse(0 {vdd} 1n 50p 50p 1 2)
xbr runi 0 0 vdd vdd run sky130_fd_sc_hd__buf_2

xring vdd 0 vcp vcn istv band0 band1 band2 run ib ckp ckn vr_ring

* loads: vr_div's input stage, wiring, vr_buf into a clkbuf_16 input and 100 fF
xdiv vdd 0 ckp vr_div_ckload
cwp ckp 0 3f
cwn ckn 0 3f
xbuf vdd 0 ckp ckn clk_out vr_buf
xtile clk_out 0 0 vdd vdd tile sky130_fd_sc_hd__clkbuf_16
ctile clk_out 0 100f

.control
set num_threads=1
op
let vhalf = v(vdd)/2
set vh = "$&vhalf"
let vsup = v(vdd)
set vs = "$&vsup"
let ftgt = v(fset)
set fts = "$&ftgt"
setplot new
set res = $curplot
let ft = $fts
let vmax = 0.45
* the search starts in band 6, which holds 800 MHz at tt
let bnd = 6
let vd = 0
let phase = 0
let nstep = 0
let done = 0
let fnow = 0
let dnow = 0

* lower bound of the next step's frequency, for its transient's length
let flow = 0.6*ft

* last band of the band search, for bracketing
let lastband = -1
let lasterr = 0
let lastf = 0

* secant state; fresh = 1 while the band has no measured point yet
let fprev = 0
let vprev = 0
let gain = 0
let fresh = 1

* the step nearest the target
let berr = 1e9
let bduty = 0
let bf = 0
let bband = -1
let bvd = 0

while done = 0
  setplot $res
  let b0x = (bnd - 2*floor(bnd/2))*$vs
  let b1x = (floor(bnd/2) - 2*floor(bnd/4))*$vs
  let b2x = floor(bnd/4)*$vs
  set b0s = "$&b0x"
  set b1s = "$&b1x"
  set b2s = "$&b2x"
  set vds = "$&vd"
  alterparam b0v = $b0s
  alterparam b1v = $b1s
  alterparam b2v = $b2s
  alterparam vdf = $vds
  let tstop = 3e-9 + 14/flow
  if tstop > 45e-9
    let tstop = 45e-9
  end
  set tss = "$&tstop"
  reset
  * 60 steps a cycle at 1 GHz
  tran 16p $tss 0 16p

  * too few rises: the full length, 1 ns stopped and then 14 cycles down to 320 MHz
  let above = v(clk_out) gt $vh
  let last = length(above) - 1
  let rises = mean(above[1,$&last] gt above[0,$&last - 1])*last
  if rises < 14
    reset
    tran 16p 45n 0 16p
  end

  meas tran tr4 when v(clk_out)=$vh rise=4
  meas tran tr14 when v(clk_out)=$vh rise=14
  let hsum = 0
  let k = 4
  while k < 14
    meas tran tra when v(clk_out)=$vh rise=$&k
    meas tran tfa when v(clk_out)=$vh fall=1 td=tra
    let hsum = hsum + tfa - tra
    let k = k + 1
  end
  let f = 10/(tr14 - tr4)
  let dc = 100*hsum/(tr14 - tr4)
  set fs = "$&f"
  set dcs = "$&dc"
  setplot $res
  let fnow = $fs
  let dnow = $dcs
  let flow = 0.9*ft
  if fnow < ft
    let flow = 0.9*fnow
  end
  let nstep = nstep + 1
  let err = fnow/ft - 1

  if abs(err) < berr
    let berr = abs(err)
    let bduty = dnow
    let bf = fnow
    let bband = bnd
    let bvd = vd
  end
  if abs(err) < 0.003
    let done = 1
  end

  * band search at V_diff = 0
  if done = 0 & phase = 0
    let bstep = 0
    if err > 0.12 & bnd > 0
      let bstep = -1
    end
    if err < -0.12 & bnd < 7
      let bstep = 1
    end
    if bstep = 0
      let phase = 1
      let fresh = 1
    else
      if lasterr*err < 0
        * the target lies between this band and the last one: tune the nearer
        let phase = 1
        let fresh = 1
        if abs(lasterr) < abs(err)
          let bnd = lastband
          let err = lasterr
          let fnow = lastf
        end
      else
        let lastband = bnd
        let lasterr = err
        let lastf = fnow
        let bnd = bnd + bstep
      end
    end
    if phase = 1
      let gain = 0.6*fnow
    end
  end

  * secant steps on V_diff
  if done = 0 & phase = 1
    if fresh = 0 & abs(vd - vprev) > 1e-3
      let g = (fnow - fprev)/(vd - vprev)
      if g > 0.1*ft
        let gain = g
      end
    end
    let fresh = 0
    let fprev = fnow
    let vprev = vd
    let vd = vd - err*ft/gain
    if vd > vmax
      let vd = vmax
    end
    if vd < -vmax
      let vd = -vmax
    end

    * this band cannot reach the target at the clamp: hand over to the next
    if abs(vprev) = vmax & vd = vprev
      let bstep = 0
      if err < 0 & bnd < 7
        let bstep = 1
      end
      if err > 0 & bnd > 0
        let bstep = -1
      end
      if bstep = 0
        let done = 1
      else
        let bnd = bnd + bstep
        let vd = 0
        let fresh = 1
      end
    end
  end

  * at most 12 transients
  if nstep >= 12
    let done = 1
  end
end

setplot $res
if berr > 0.005
  let fbm = bf/1e6
  let ftm = ft/1e6
  echo "duty bench error: the ring came no nearer than $&fbm MHz to $&ftm MHz (band $&bband, V_diff $&bvd V) in $&nstep steps, so no duty is measured"
  quit 1
end
let fmhz = bf/1e6
echo "duty_pct = $&bduty"
echo "fout_mhz = $&fmhz"
echo "band = $&bband"
echo "vdiff_v = $&bvd"
.endc
.end

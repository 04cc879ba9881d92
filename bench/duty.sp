vanramp duty bench: the ring and vr_buf at 800 MHz, duty cycle at clk_out into its load
.include div_ckload.spice
* What it prints (duty.*):
*   duty_pct    high time over period at clk_out (vr_buf into a clkbuf_16 input and 100 fF),
*               averaged over 10 cycles after 4 cycles of settling, with the ring set to
*               800 MHz +-0.5 % by the search below
*   fout_mhz    the frequency that the search reached (same 10 cycles, from clk_out)
*   band, vdiff_v  where it reached it
* The search (inside one run, so one mismatch sample throughout): start in band 4 at V_diff 0;
* step the band while the frequency at V_diff 0 is more than 12 % off 800 MHz; then secant
* steps on V_diff (clamped to +-0.45 V) until within 0.3 %. Each step is a new transient from
* the stopped ring (run rises at 1 ns).
.param b0v=0 b1v=0 b2v=1.8 vdf=0

vdd vdd 0 {vdd}
vcp vcpd 0 {0.9+vdf/2}
vcn vcnd 0 {0.9-vdf/2}
* control through 16 kOhm kit resistors (the RC filter's resistor as source impedance)
xrcp vcpd vcp 0 sky130_fd_pr__res_high_po_0p35 l=15.1
xrcn vcnd vcn 0 sky130_fd_pr__res_high_po_0p35 l=15.1
* bias fixture: a bench current source into ib until vr_bias is wired in
iib vdd ib 10u
vb0 b0i 0 {b0v}
vb1 b1i 0 {b1v}
vb2 b2i 0 {b2v}
xb0 b0i 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xb1 b1i 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xb2 b2i 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
vrun runi 0 pulse(0 {vdd} 1n 50p 50p 1 2)
xbr runi 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
xring vdd 0 vcp vcn istv band0 band1 band2 run ib ckp ckn vr_ring
* vr_div's ck input on ckp: its input stage, copied (bench/div_ckload.spice)
xdiv vdd 0 ckp vr_div_ckload
* wire load estimate: ckp and ckn to the buffer and the divider
cwp ckp 0 3f
cwn ckn 0 3f
xbuf vdd 0 ckp ckn clk_out vr_buf
* the specified load: a clkbuf_16 input and 100 fF
xtile clk_out 0 0 vdd vdd tile sky130_fd_sc_hd__clkbuf_16
ctile clk_out 0 100f

.control
set num_threads=1
op
let vhalf = v(vdd)/2
set vh = "$&vhalf"
let vsup = v(vdd)
set vs = "$&vsup"
setplot new
set res = $curplot
let bnd = 4
let vd = 0
let fprev = 0
let vprev = 0
let gain = 500e6
let phase = 0
let nstep = 0
let fnow = 0
let dnow = 0
let done = 0
* at most 12 transients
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
  reset
  * 1 ns stopped, then 14 cycles or more down to 320 MHz (below band 4 at V_diff -0.45 V at the
  * slowest corner, where a search step may land); 60 steps a cycle at 1 GHz
  tran 16p 45n 0 16p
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
  let nstep = nstep + 1
  let err = fnow/800e6 - 1
  if phase = 0
    * band search at V_diff = 0
    if err > 0.12
      if bnd > 0
        let bnd = bnd - 1
      else
        let phase = 1
      end
    else
      if err < -0.12
        if bnd < 7
          let bnd = bnd + 1
        else
          let phase = 1
        end
      else
        let phase = 1
      end
    end
    if phase = 1
      let fprev = fnow
      let vprev = vd
      let vd = vd - err*800e6/gain
    end
  else
    if abs(err) < 0.003
      let done = 1
    else
      if abs(vd - vprev) > 1e-3
        let g = (fnow - fprev)/(vd - vprev)
        if g > 100e6
          let gain = g
        end
      end
      let fprev = fnow
      let vprev = vd
      let vd = vd - err*800e6/gain
    end
  end
  if vd > 0.45
    let vd = 0.45
  end
  if vd < -0.45
    let vd = -0.45
  end
  if nstep >= 12
    let done = 1
  end
end
setplot $res
let fmhz = fnow/1e6
let vdl = vprev
if abs(fnow/800e6 - 1) < 0.003
  let vdl = vd
end
echo "duty_pct = $&dnow"
echo "fout_mhz = $&fmhz"
echo "band = $&bnd"
echo "vdiff_v = $&vdl"
.endc
.end

vr_bbpd bench: sign, offset, hysteresis, sign errors, clock-to-output delay and power

.param tr0=10n h1=0 h2=0 h3=0

* stimuli
vrs rs 0 pulse(0 {vdd} {tr0} 100p 100p 9.9n 20n)
vfs fs 0 pwl(0 0 {tr0+h1} 0 {tr0+h1+100p} {vdd} {tr0+h1+10n} {vdd} {tr0+h1+10.1n} 0
+ {tr0+20n+h2} 0 {tr0+20n+h2+100p} {vdd} {tr0+20n+h2+10n} {vdd} {tr0+20n+h2+10.1n} 0
+ {tr0+40n+h3} 0 {tr0+40n+h3+100p} {vdd} {tr0+40n+h3+10n} {vdd} {tr0+40n+h3+10.1n} 0)
xr1 rs 0 0 vdd vdd r1 sky130_fd_sc_hd__inv_1
xr2 r1 0 0 vdd vdd refp sky130_fd_sc_hd__inv_2
xf1 fs 0 0 vdd vdd f1 sky130_fd_sc_hd__inv_1
xf2 f1 0 0 vdd vdd fdivp sky130_fd_sc_hd__inv_2
cwr refp 0 5f ; wire load estimate
cwf fdivp 0 5f ; wire load estimate

* supply and ammeter
vsup vdd 0 {vdd}
vmd vdd vddd 0

* bias from vr_bias
xbias vdd 0 0 ibb ib2 ib3 ib4 vr_bias
XL2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XL3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XL4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* detector
xd vddd 0 refp fdivp ibb e eb vr_bbpd

* loads
xle e 0 0 vdd vdd le sky130_fd_sc_hd__buf_2
xlb eb 0 0 vdd vdd lb sky130_fd_sc_hd__inv_2
cwe e 0 10f ; wire load estimate
cwb eb 0 10f ; wire load estimate

.control
set num_threads=1

* chain mismatch and sign convention
alterparam tr0 = 3n
alterparam h1 = -1e-9
alterparam h2 = 1e-9
alterparam h3 = 1e-9
reset
tran 9.7p 35n 0 9.7p
let tend = vecmax(time)
if tend lt 34.99e-9
  destroy all
  tran 8.9p 35n 0 8.9p
end
let vhv = vecmax(v(vdd))/2
set vh = "$&vhv"
meas tran trr when v(refp)=$vh rise=1 > /dev/null
meas tran tf0 when v(fdivp)=$vh rise=1 > /dev/null
meas tran ea find v(e) at=14.5n > /dev/null
meas tran eba find v(eb) at=14.5n > /dev/null
meas tran eb2 find v(e) at=34.5n > /dev/null
meas tran ebb find v(eb) at=34.5n > /dev/null
let dmv = tf0 - trr + 1e-9
set dm = "$&dmv"
let sconv = (ea gt $vh) and (eba lt $vh) and (eb2 lt $vh) and (ebb gt $vh)
set sconv = "$&sconv"
destroy all

* offset and hysteresis by bisection
foreach hist -1e-9 1e-9
  alterparam h1 = $hist
  set bok = 0
  foreach w 10e-12 100e-12 1e-9
    if $bok eq 0
      let lov = -($w) - 0.0137e-12
      let hiv = ($w) - 0.0137e-12
      set lo = "$&lov"
      set hi = "$&hiv"
      alterparam h2 = $lo
      alterparam h3 = $lo
      reset
      tran 4.7p 35n 0 4.7p
      let tend = vecmax(time)
      if tend lt 34.99e-9
        destroy all
        tran 4.3p 35n 0 4.3p
      end
      meas tran el find v(e) at=34.5n > /dev/null
      let okl = el gt $vh
      set okl = "$&okl"
      destroy all
      alterparam h2 = $hi
      alterparam h3 = $hi
      reset
      tran 4.7p 35n 0 4.7p
      let tend = vecmax(time)
      if tend lt 34.99e-9
        destroy all
        tran 4.3p 35n 0 4.3p
      end
      meas tran eh find v(e) at=34.5n > /dev/null
      let okh = eh lt $vh
      set bok = "$&okh"
      if $okl eq 0
        set bok = 0
      end
      destroy all
    end
  end
  repeat 12
    let wv = ($hi) - ($lo)
    if wv gt 0.1e-12
      let mv = (($lo) + ($hi))/2
      set mid = "$&mv"
      destroy all
      alterparam h2 = $mid
      alterparam h3 = $mid
      reset
      tran 4.7p 35n 0 4.7p
      let tend = vecmax(time)
      if tend lt 34.99e-9
        destroy all
        tran 4.3p 35n 0 4.3p
      end
      meas tran em find v(e) at=34.5n > /dev/null
      if em gt $vh
        set lo = "$mid"
      else
        set hi = "$mid"
      end
    end
  end
  let fl = (($lo) + ($hi))/2 + ($dm)
  if $hist lt 0
    set flip1 = "$&fl"
  else
    set flip0 = "$&fl"
  end
  destroy all
end
let offv = (($flip1) + ($flip0))/2
set off = "$&offv"

* sign errors
alterparam tr0 = 10n
set nerr = 0
set nrel = 0
foreach base 0 1
  if $base eq 0
    set dlist = ( -8e-9 -500e-12 -100e-12 -20e-12 -5e-12 -2e-12 -1e-12 1e-12 2e-12 5e-12 20e-12 100e-12 500e-12 8e-9 )
  else
    set dlist = ( -5e-12 -2e-12 -1e-12 1e-12 2e-12 5e-12 )
  end
  foreach d $dlist
    if $base eq 0
      let ds = ($d) - ($dm)
    else
      let ds = ($d) - ($dm) + ($off)
    end
    set ds = "$&ds"
    destroy all
    alterparam h1 = $ds
    alterparam h2 = $ds
    alterparam h3 = $ds
    reset
    let dabs = abs($d)
    if dabs lt 10e-12
      tran 4.7p 62n 0 4.7p
      let tend = vecmax(time)
      if tend lt 61.99e-9
        destroy all
        tran 4.3p 62n 0 4.3p
      end
    else
      tran 9.7p 62n 0 9.7p
      let tend = vecmax(time)
      if tend lt 61.99e-9
        destroy all
        tran 8.9p 62n 0 8.9p
      end
    end
    meas tran e2 find v(e) at=41.5n > /dev/null
    meas tran e3 find v(e) at=61.5n > /dev/null
    meas tran b3 find v(eb) at=61.5n > /dev/null
    if $d lt 0
      let bad = (e2 lt $vh) or (e3 lt $vh) or (b3 gt $vh)
    else
      let bad = (e2 gt $vh) or (e3 gt $vh) or (b3 lt $vh)
    end
    if $base eq 0
      let ne = $nerr + bad
      set nerr = "$&ne"
    else
      let ne = $nrel + bad
      set nrel = "$&ne"
    end
  end
end
destroy all

* clock to output, hold and power
alterparam h1 = -5e-9
alterparam h2 = 5e-9
alterparam h3 = -4e-9
reset
tran 9.7p 63n 0 9.7p
let tend = vecmax(time)
if tend lt 62.99e-9
  destroy all
  tran 8.9p 63n 0 8.9p
end
meas tran rf2 when v(refp)=$vh fall=2 > /dev/null
meas tran rf3 when v(refp)=$vh fall=3 > /dev/null
meas tran tef when v(e)=$vh fall=1 td=35n > /dev/null
meas tran ter when v(e)=$vh rise=1 td=55n > /dev/null
meas tran tbr when v(eb)=$vh rise=1 td=35n > /dev/null
meas tran tbf when v(eb)=$vh fall=1 td=55n > /dev/null
meas tran eh1 find v(e) at=41.5n > /dev/null
meas tran eh2 find v(e) at=51n > /dev/null
meas tran eh3 find v(e) at=59.5n > /dev/null
meas tran isup avg i(vmd) from=20n to=60n > /dev/null
let a1 = tef - rf2
let a2 = ter - rf3
let c2e = 1e12*(a1 + a2 + abs(a1 - a2))/2
let a3 = tbr - rf2
let a4 = tbf - rf3
let c2b = 1e12*(a3 + a4 + abs(a3 - a4))/2
let held = (eh1 lt $vh) and (eh2 lt $vh) and (eh3 lt $vh)
let pw = isup*2*$vh*1e3
let dmps = $dm*1e12
let offps = $off*1e12
let hyps = (($flip1) - ($flip0))*1e12

* figures
echo "sign_convention = $sconv"
echo "chain_mismatch_ps = $&dmps"
echo "offset_ps = $&offps"
echo "hysteresis_ps = $&hyps"
echo "sign_errors = $nerr"
echo "sign_errors_rel = $nrel"
echo "clk_to_e_ps = $&c2e"
echo "clk_to_eb_ps = $&c2b"
echo "e_held = $&held"
echo "power_mw = $&pw"
.endc
.end

vr_bbpd bench: sign, offset, hysteresis, sign errors, clock-to-output delay and power
* ref: a 50 MHz, 50 % duty pulse; fdiv: three 10 ns pulses, one a reference cycle, the k-th
* delayed by hk from ref's k-th rising edge; both with 100 ps edges, each through a kit inv_1 and
* inv_2 (real edges, a real source impedance) to the detector's pins. dt = hk + dm is the delay
* at the pins (dt > 0: fdiv late, the ring slow), dm being the stimulus chains' own mismatch,
* measured first. The first pulse sets the detector's previous decision where that matters.
* ib comes from vr_bias, as in the loop. Loads: e -> a kit buf_2 input (the logic); eb -> a kit
* inv_2 input (standing for vr_prop's up input, of similar size); wire load estimates on pins
* and outputs.
* Time steps: at most 4.7 ps wherever a decision is within 10 ps of the flip (10 ps steps moved
* the flip by up to 1 ps at sf_cold), 9.7 ps elsewhere; trap, as signoff sets. Steps and the
* bisection's bracket are kept off round multiples: ngspice stopped with "timestep too small"
* where a source's corner fell on a multiple of half the step (e.g. 5 ps steps, a corner at
* 22.9925 ns). A run that still stops short is run once more with another step.
* Figures:
*   sign_convention  1 if e = 1, eb = 0 for fdiv 1 ns early (ring fast) and e = 0, eb = 1 for
*                  fdiv 1 ns late
*   chain_mismatch_ps  dm
*   offset_ps      dt at the pins where e flips, by bisection to 0.1 ps: the mean of the two
*                  flips found after a previous decision of 1 and of 0
*   hysteresis_ps  the flip after a previous 1 less the flip after a previous 0
*   sign_errors    wrong e or eb over dt = +-1, 2, 5, 20, 100, 500 ps and +-8 ns (about zero),
*                  each held three cycles, the first a warm-up from the DC start (whose
*                  decision differs), e read after the second and
*                  third ref falling edges
*   sign_errors_rel  the same for dt = offset +- 1, 2, 5 ps (the detector's resolution)
*   clk_to_e_ps    ref falling (pin, mid-rail) to e at mid-rail, the slower of e's two edges;
*                  clk_to_eb_ps likewise for eb
*   e_held         1 if e holds from one ref falling edge to the next (read just after the
*                  ref rising edge between them, when the latch decides again)
*   power_mw       the detector's mean supply power over two cycles, e toggling (worst case)

.param tr0=10n h1=0 h2=0 h3=0

* ---- stimuli: pulse sources through kit inverter chains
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

* ---- supply; the detector is fed through a 0 V ammeter
vsup vdd 0 {vdd}
vmd vdd vddd 0

* ---- bias from vr_bias (its other outputs into diode NMOS loads, as in the loop)
xbias vdd 0 0 ibb ib2 ib3 ib4 vr_bias
XL2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XL3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XL4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* ---- device under test
xd vddd 0 refp fdivp ibb e eb vr_bbpd

* ---- loads: e -> the logic (a kit buf_2 stands for it); eb -> vr_prop's up (a kit inv_2)
xle e 0 0 vdd vdd le sky130_fd_sc_hd__buf_2
xlb eb 0 0 vdd vdd lb sky130_fd_sc_hd__inv_2
cwe e 0 10f ; wire load estimate
cwb eb 0 10f ; wire load estimate

.control
set num_threads=1

* ---- 1. the stimulus chains' mismatch dm, and the sign convention (fdiv 1 ns early, then late)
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

* ---- 2. offset and hysteresis: bisection on h2 between -10 ps (e = 1) and +10 ps (e = 0),
*         widened if need be, once after a previous decision of 1 (h1 = -1 ns), once after 0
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

* ---- 3. sign errors: dt held for three cycles, e read after the second and third ref falls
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

* ---- 4. clock to output, hold and power: decisions 1, 0, 1 (fdiv 5 ns early, 5 ns late,
*         4 ns early), so e falls after the second ref falling edge and rises after the third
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

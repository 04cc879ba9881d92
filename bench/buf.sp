vanramp buf bench: vr_buf alone at 800 MHz, and the ring with vr_buf stopped and started by run
.include div_ckload.spice
.param per=1.25n
.param tsp=10n trs=14n
.param b0v=1.8 b1v=1.8 b2v=1.8 vdf=0.4

vdd vdd 0 {vdd}

* vr_buf alone
vddb vddb 0 {vdd}
* 800 MHz, complementary, through kit inverters
vsp sp 0 pulse(0 {vdd} 0 40p 40p {per/2-40p} {per})
vsn sn 0 pulse(0 {vdd} {per/2} 40p 40p {per/2-40p} {per})
xsp1 sp 0 0 vdd vdd spi sky130_fd_sc_hd__inv_1
xsp2 spi 0 0 vdd vdd ckna sky130_fd_sc_hd__inv_2
xsn1 sn 0 0 vdd vdd sni sky130_fd_sc_hd__inv_1
xsn2 sni 0 0 vdd vdd ckpa sky130_fd_sc_hd__inv_2
xbufa vddb 0 ckpa ckna clka vr_buf
xtla clka 0 0 vdd vdd tla sky130_fd_sc_hd__clkbuf_16
ctla clka 0 100f

* ring and vr_buf, stopped and started
vcp vcpd 0 {0.9+vdf/2}
vcn vcnd 0 {0.9-vdf/2}
xrcp vcpd vcp 0 sky130_fd_pr__res_high_po_0p35 l=15.1
xrcn vcnd vcn 0 sky130_fd_pr__res_high_po_0p35 l=15.1

xbias vdd 0 0 ib_bbpd ib_prop ib_dac ib vr_bias
xdbbpd ib_bbpd ib_bbpd 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdprop ib_prop ib_prop 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xddac ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

vb0 b0i 0 {b0v}
vb1 b1i 0 {b1v}
vb2 b2i 0 {b2v}
xb0 b0i 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xb1 b1i 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xb2 b2i 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
* run low to 3 ns, low again from tsp to trs
vrun runi 0 pwl(0 0 3n 0 3.05n {vdd} {tsp} {vdd} {tsp+50p} 0 {trs} 0 {trs+50p} {vdd})
xbr runi 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
xring vdd 0 vcp vcn istv band0 band1 band2 run ib ckp ckn vr_ring

xdivr vdd 0 ckp vr_div_ckload
cwp ckp 0 3f
cwn ckn 0 3f
xbufr vdd 0 ckp ckn clkr vr_buf
xtlr clkr 0 0 vdd vdd tlr sky130_fd_sc_hd__clkbuf_16
ctlr clkr 0 100f

.control
set num_threads=1
op
let vhalf = v(vdd)/2
set vh = "$&vhalf"
let vsup = v(vdd)
set vs = "$&vsup"
setplot new
set res = $curplot
let runt = 100
let stopv = 0
let dutyv = 0
let pbuf = 0

* two ring settings: band 7 at +0.4 V (period near 0.67 ns at tt) and band 6 at 0 V (1.10 ns),
* the band that holds 800 MHz at tt
let ncase = 0
while ncase < 2
  setplot $res
  if ncase = 0
    set bv = "$vs"
    set b1 = "$vs"
    set b2 = "$vs"
    set dv = 0.4
    let tnom = 0.67e-9
  else
    set bv = 0
    set b1 = "$vs"
    set b2 = "$vs"
    set dv = 0
    let tnom = 1.10e-9
  end
  let ph = 0
  while ph < 4
    setplot $res
    * stop after 12 nominal cycles (8 or more at the slowest corner) plus a quarter-cycle step
    * per run (and an odd 7 ps), restart 5 ns later, then run 8 more nominal cycles
    let tsv = 3.05e-9 + 12*tnom + ph*tnom/4 + 7e-12
    let trv = tsv + 5e-9
    let tend = trv + 8*tnom + 1e-9
    * the first run also carries vr_buf alone's 15 cycles at 800 MHz
    if tend < 20e-9
      let tend = 20e-9
    end
    let tmx = tnom/60
    set tsps = "$&tsv"
    set trss = "$&trv"
    set tends = "$&tend"
    set tmax = "$&tmx"
    set tnoms = "$&tnom"
    set nc = "$&ncase"
    set phs = "$&ph"
    alterparam b0v = $bv
    alterparam b1v = $b1
    alterparam b2v = $b2
    alterparam vdf = $dv
    alterparam tsp = $tsps
    alterparam trs = $trss
    reset
    tran $tmax $tends 0 $tmax
    * vr_buf alone, cycles 5 to 14, first run only
    let dsum = 0
    let psum = 0
    let vdone = 0
    if $nc = 0
      if $phs = 0
        let vdone = 1
      end
    end
    if vdone = 1
      let k = 5
      while k < 15
        meas tran tra when v(clka)=$vh rise=$&k
        meas tran tfa when v(clka)=$vh fall=1 td=tra
        let dsum = dsum + tfa - tra
        let k = k + 1
      end
      meas tran tr5 when v(clka)=$vh rise=5
      meas tran tr15 when v(clka)=$vh rise=15
      let dcy = 100*dsum/(tr15 - tr5)
      let pw = -i(vddb)*v(vddb)
      meas tran pba avg pw from=tr5 to=tr15
      set dcs = "$&dcy"
      set pbs = "$&pba"
    end
    * ring's steady period, rises 3 to 7 after the first start
    meas tran tq3 when v(clkr)=$vh rise=3
    meas tran tq7 when v(clkr)=$vh rise=7
    let tq = (tq7 - tq3)/4
    * every high pulse from the first start to the end
    meas tran rlast when v(clkr)=$vh rise=LAST
    meas tran flast when v(clkr)=$vh fall=LAST
    let wmin = 1
    let tp = 2.9e-9
    let go = 1
    while go > 0
      if tp >= rlast
        let go = 0
      else
        meas tran tr when v(clkr)=$vh rise=1 td=tp
        if tr >= flast
          let go = 0
        else
          meas tran tf when v(clkr)=$vh fall=1 td=tr
          let w = (tf - tr)/tq
          if w < wmin
            let wmin = w
          end
          let tp = tf
        end
      end
    end
    * highest clk_out from 2 nominal cycles and 0.5 ns after the stop to the restart (the latch
    * may let one more whole cycle through, and the buffer's delay)
    let t1 = $tsps + 2*$tnoms + 0.5e-9
    let t2 = $trss
    * (offset by 1 V: a clk_out sitting exactly at ground must not read as an empty window)
    let clk1 = v(clkr) + 1
    meas tran vst1 max clk1 from=t1 to=t2
    let vst = vst1 - 1
    set wms = "$&wmin"
    set vss = "$&vst"
    set vdn = "$&vdone"
    setplot $res
    if $wms*100 < runt
      let runt = $wms*100
    end
    if $vss > stopv
      let stopv = $vss
    end
    if $vdn = 1
      let dutyv = $dcs
      let pbuf = $pbs*1e3
    end
    let ph = ph + 1
  end
  let ncase = ncase + 1
end
setplot $res
echo "duty_pct = $&dutyv"
echo "power_mw = $&pbuf"
echo "runt_pct = $&runt"
echo "stop_v = $&stopv"
.endc
.end

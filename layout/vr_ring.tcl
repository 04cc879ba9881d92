# magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/vr_ring.tcl (make layout)

drc off
snap internal
set out [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cellname rename (UNNAMED) vr_ring
load vr_ring

proc q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
proc cbox {x y w h} {
    box values [q [expr {$x - $w / 2.0}]]um [q [expr {$y - $h / 2.0}]]um \
        [q [expr {$x + $w / 2.0}]]um [q [expr {$y + $h / 2.0}]]um
}

# via stacks between metal1 and metal4
proc stack {x y from to} {
    set levels {m1 m2 m3 m4}
    for {set i [lsearch $levels $from]} {$i < [lsearch $levels $to]} {incr i} {
        switch $i {
            0 { cbox $x $y 0.26 0.26; sky130::via1_draw; cbox $x $y 0.36 0.36; paint m1; paint m2 }
            1 { cbox $x $y 0.28 0.28; sky130::via2_draw; cbox $x $y 0.40 0.40; paint m2; paint m3 }
            2 { cbox $x $y 0.32 0.32; sky130::via3_draw; cbox $x $y 0.5 0.5; paint m3; paint m4 }
        }
    }
}

# device cells, one a size
array set made {}
proc cell {gen params} {
    global made
    set key "$gen $params"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$gen {*}$params]
    }
    return $made($key)
}
proc put {gen params x y fy} {
    set g [cell $gen $params]
    load vr_ring
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    if {$fy > 0} { getcell $g child 0 0 } else { getcell $g v child 0 0 }
}

# pins: name -> {x y layer}, extents: name -> {x1 x2 ylo yhi} in the device's own frame
array set pin {}
array set ext {}
array set kind {}

proc mos {name type w l nf} {
    global pin ext kind
    switch $type {
        n  { set gen sky130_fd_pr__nfet_01v8;     set s 0.155; set gp 0.275 }
        nl { set gen sky130_fd_pr__nfet_01v8_lvt; set s 0.155; set gp 0.275 }
        p  { set gen sky130_fd_pr__pfet_01v8;     set s 0.18;  set gp 0.32 }
        pl { set gen sky130_fd_pr__pfet_01v8_lvt; set s 0.18;  set gp 0.32 }
    }
    set wf [expr {double($w) / $nf}]
    set kind($name) [list $gen [list w $wf l $l nf $nf guard 0 botc 0] $type]
    set dx [expr {$l + 0.29}]
    set x0 [expr {-$nf * $dx / 2.0}]
    set xn [expr {$nf * $dx / 2.0}]
    set ylo [expr {-$wf / 2.0 - $s}]
    set yhi [expr {$wf / 2.0 - $s}]
    set yg [expr {$yhi + $gp}]
    set ye [expr {$ylo - 0.4}]
    set yo [expr {-$s}]
    set pin($name,G) [list [expr {$x0 - 0.815}] $yg m1]
    set pin($name,E) [list $x0 $ye m1]
    set pin($name,O) [list [expr {$xn + 0.815}] $yo m2]
    set ext($name) [list [expr {$x0 - 1.05}] [expr {$xn + 1.05}] [expr {$ye - 0.2}] [expr {$yg + 0.2}]]
    set kind($name,geo) [list $nf $dx $x0 $ylo $yhi $yg $ye $yo $l]
}

proc res {name type l {segs 1}} {
    global pin ext kind
    set w [expr {$type eq "0p35" ? 0.35 : 1.41}]
    set ls [expr {double($l) / $segs}]
    set kind($name) [list sky130_fd_pr__res_high_po_$type [list l [format %.3f $ls] guard 0] r]
    set kind($name,geo) [list $segs $ls $w]
    set pitch 2.0
    set yt [expr {$ls / 2.0 + 1.0}]
    set xl -0.5
    set xr [expr {($segs - 1) * $pitch + 0.5}]
    set pin($name,T) [list $xl $yt m1]
    set yz [expr {$segs % 2 ? -$yt : $yt}]
    set pin($name,B) [list $xr $yz m1]
    set ext($name) [list -1.0 [expr {$xr + 0.5}] [expr {-$ls / 2.0 - 2.2}] [expr {$ls / 2.0 + 2.2}]]
}

proc mim {name w} {
    global pin ext kind
    set kind($name) [list sky130_fd_pr__cap_mim_m3_1 [list w $w l $w] c]
    set pin($name,T) [list -0.73 0 m4]
    set pin($name,B) [list [expr {$w / 2.0 + 0.67}] 0 m4]
    set ext($name) [list [expr {-$w / 2.0 - 1.8}] [expr {$w / 2.0 + 1.8}] [expr {-$w / 2.0 - 1.7}] [expr {$w / 2.0 + 1.7}]]
}

proc tap {name type} {
    global pin ext kind
    set kind($name) [list tap {} $type]
    set pin($name,T) [list 0 0 m1]
    set ext($name) [list -0.9 0.9 -0.9 0.9]
}

# drawing a placed device and its own straps
proc draw {name x y fy} {
    global kind
    lassign $kind($name) gen params type
    if {$gen eq "tap"} {
        cbox $x $y 0.17 0.5
        if {$type eq "n"} {
            paint nsc; box grow n 0.08um; box grow s 0.08um; paint li
            box grow n 0.04um; box grow s 0.04um; paint nsd
        } else {
            sky130::subconn_draw
        }
        cbox $x $y 0.17 0.17; sky130::mcon_draw
        return
    }
    if {$type eq "r"} {
        lassign $kind($name,geo) segs ls w
        set hw [expr {$w / 2.0 - 0.05}]
        for {set k 0} {$k < $segs} {incr k} {
            put $gen $params [expr {$x + 2.0 * $k}] $y $fy
        }
        set yt [expr {$ls / 2.0 + 1.0}]
        for {set k 0} {$k < $segs - 1} {incr k} {
            set yj [expr {$k % 2 ? $yt : -$yt}]
            rect m1 [expr {$x + 2.0 * $k}] [expr {$y + $fy * ($yj - 0.15)}] [expr {$x + 2.0 * ($k + 1)}] [expr {$y + $fy * ($yj + 0.15)}]
        }
        rect m1 [expr {$x - 0.68}] [expr {$y + $fy * ($yt - 0.18)}] [expr {$x + $hw}] [expr {$y + $fy * ($yt + 0.18)}]
        set xr [expr {$x + 2.0 * ($segs - 1)}]
        set yz [expr {$segs % 2 ? -$yt : $yt}]
        rect m1 [expr {$xr - $hw}] [expr {$y + $fy * ($yz - 0.18)}] [expr {$xr + 0.68}] [expr {$y + $fy * ($yz + 0.18)}]
        return
    }
    put $gen $params $x $y $fy
    if {$type eq "c"} { return }

    # gate bar, even columns joined below, odd columns on metal2
    lassign $kind($name,geo) nf dx x0 ylo yhi yg ye yo l
    set hp [expr {$l < 0.3 ? 0.145 : $l / 2.0 - 0.02}]
    set gl [expr {$x + $x0 - 1.0}]
    set gr [expr {$x + $x0 + $dx / 2.0 + ($nf - 1) * $dx + $hp}]
    rect m1 $gl [expr {$y + $fy * ($yg - 0.115)}] $gr [expr {$y + $fy * ($yg + 0.115)}]
    for {set k 0} {$k <= $nf} {incr k 2} {
        set xc [expr {$x + $x0 + $k * $dx}]
        rect m1 [expr {$xc - 0.115}] [expr {$y + $fy * ($ye - 0.13)}] [expr {$xc + 0.115}] [expr {$y + $fy * $ylo}]
    }
    set xe [expr {$x + $x0 + 2 * ($nf / 2) * $dx}]
    rect m1 [expr {$x + $x0 - 0.115}] [expr {$y + $fy * ($ye - 0.13)}] [expr {$xe + 0.115}] [expr {$y + $fy * ($ye + 0.13)}]
    for {set k 1} {$k <= $nf} {incr k 2} {
        set xc [expr {$x + $x0 + $k * $dx}]
        stack $xc [expr {$y + $fy * $yo}] m1 m2
    }
    set xn [expr {$x + $x0 + $nf * $dx}]
    rect m2 [expr {$x + $x0 + $dx - 0.18}] [expr {$y + $fy * $yo - 0.15}] [expr {$xn + 1.0}] [expr {$y + $fy * $yo + 0.15}]
}

# rows, channels and the wiring requests
array set placed {}
set requests {}
proc row {fy y up dn items} {
    # items: name x {pin net dir ...}, dir u or d
    global placed requests pin kind ext
    foreach {name x pins} $items {
        regsub {_[pn][123]$|_n$} $name {} base
        foreach k {kind(%s) kind(%s,geo) ext(%s)} {
            set from [format $k $base]; set to [format $k $name]
            if {[info exists $from] && ![info exists $to]} { set $to [set $from] }
        }
        foreach p {G E O T B} {
            if {[info exists pin($base,$p)] && ![info exists pin($name,$p)]} { set pin($name,$p) $pin($base,$p) }
        }
        set placed($name) [list $x $y $fy]
        draw $name $x $y $fy
        foreach {p net dir} $pins {
            lassign $pin($name,$p) px py layer
            set ch [switch $dir { u {set up} d {set dn} default {set dir} }]
            lappend requests [list $net [expr {$x + $px}] [expr {$y + $fy * $py}] $layer $ch $name]
        }
    }
}
proc base {name} { regsub {_[pn][123]$|_n$} $name {} b; return $b }
proc rowext {items fy} {
    # vertical extent of a row of items about its centre line
    global ext
    set lo 0; set hi 0
    foreach {name x pins} $items {
        lassign $ext([base $name]) a b ylo yhi
        if {$fy < 0} { lassign [list [expr {-$yhi}] [expr {-$ylo}]] ylo yhi }
        if {$ylo < $lo} { set lo $ylo }
        if {$yhi > $hi} { set hi $yhi }
    }
    return [list $lo $hi]
}
proc rowwidth {items} {
    global ext
    set r 0
    foreach {name x pins} $items {
        lassign $ext([base $name]) a b
        if {$x + $b > $r} { set r [expr {$x + $b}] }
    }
    return $r
}

# channels: name -> {ytop slots}; slot k lies 0.8 um below the one before it
array set chan {}
proc channel {name ytop slots} {
    global chan
    set chan($name) [list $ytop $slots]
    return [expr {$ytop - 0.4 - 0.8 * [llength $slots]}]
}
proc track {ch net} {
    global chan
    lassign $chan($ch) ytop slots
    set k [lsearch -exact $slots $net]
    if {$k < 0} {
        regsub {_([pn])[123]$} $net {_\1*} role
        set k [lsearch -exact $slots $role]
    }
    if {$k < 0} { error "no slot for $net in $ch ([info level -1])" }
    return [expr {$ytop - 0.6 - 0.8 * $k}]
}

# wells: one nwell over each group of pfets and its tap
proc well {names} {
    global placed ext
    set x1 1e9; set x2 -1e9; set y1 1e9; set y2 -1e9
    foreach n $names {
        lassign $placed($n) x y fy
        lassign $ext($n) a b lo hi
        if {$fy < 0} { lassign [list [expr {-$hi}] [expr {-$lo}]] lo hi }
        set x1 [expr {min($x1, $x + $a + 0.5)}]
        set x2 [expr {max($x2, $x + $b - 0.5)}]
        set y1 [expr {min($y1, $y + $lo + 0.3)}]
        set y2 [expr {max($y2, $y + $hi - 0.3)}]
    }
    rect nwell $x1 $y1 $x2 $y2
}

# the wiring: metal3 (metal4 from capacitors) from each pin to its track, tracks on metal2.
# Nets in more than one channel join on metal4 spines at the left edge.
array set seg {}
set verticals {}
proc wire {chans spines} {
    global requests seg verticals
    foreach r $requests {
        lassign $r net x y layer ch name
        set ty [track $ch $net]
        if {$layer eq "m4"} {
            rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
            stack $x $ty m2 m4
            lappend verticals [list m4 $x [expr {min($y, $ty)}] [expr {max($y, $ty)}] $net $name]
            lappend verticals [list m3 $x [expr {$ty - 0.05}] [expr {$ty + 0.05}] $net $name]
        } else {
            stack $x $y $layer m3
            rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
            stack $x $ty m2 m3
            lappend verticals [list m3 $x [expr {min($y, $ty)}] [expr {max($y, $ty)}] $net $name]
        }
        lappend seg($ch,$net) $x
    }
    foreach {net x} $spines {
        set ys {}
        foreach ch $chans {
            foreach n [list $net $net@o] {
                if {[info exists seg($ch,$n)]} {
                    set ty [track $ch $n]
                    lappend seg($ch,$n) $x
                    stack $x $ty m2 m4
                    lappend ys $ty
                }
            }
        }
        if {[llength $ys] > 1} {
            rect m4 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
            lappend verticals [list m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $net spine]
        }
    }
    set spans {}
    foreach key [array names seg] {
        lassign [split $key ,] ch net
        set xs $seg($key)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        set ty [track $ch $net]
        rect m2 $x1 [expr {$ty - 0.15}] $x2 [expr {$ty + 0.15}]
        lappend spans [list $ty $x1 $x2 $net]
    }

    # drops and tracks of different nets that would touch
    set bad 0
    foreach a $verticals {
        foreach b $verticals {
            lassign $a la xa ya1 ya2 na da
            lassign $b lb xb yb1 yb2 nb db
            regsub {@o$} $na {} na; regsub {@o$} $nb {} nb
            if {$la ne $lb || $na eq $nb || [string compare $na $nb] > 0} continue
            if {abs($xa - $xb) < 0.7 && $ya1 < $yb2 + 0.5 && $yb1 < $ya2 + 0.5} {
                puts "CLASH $la $na ($da) $nb ($db) at x $xa $xb"; incr bad
            }
        }
    }
    foreach a $spans {
        foreach b $spans {
            lassign $a ya a1 a2 na
            lassign $b yb b1 b2 nb
            if {$ya != $yb || [string compare $na $nb] >= 0} continue
            if {$a1 < $b2 + 0.3 && $b1 < $a2 + 0.3} { puts "CLASH track $na $nb at y $ya"; incr bad }
        }
    }
    return $bad
}

proc pack {x0 gap items} {
    # items: name pins; returns name x pins with footprints side by side
    global ext
    set out {}
    set cur $x0
    foreach {name pins} $items {
        lassign $ext([base $name]) a b
        set x [expr {$cur - $a}]
        lappend out $name $x $pins
        set cur [expr {$x + $b + $gap}]
    }
    return $out
}
proc dirs {items map} {
    set out {}
    foreach {name x pins} $items {
        set p {}
        foreach {pn net d} $pins { lappend p $pn $net [dict get $map $d] }
        lappend out $name $x $p
    }
    return $out
}
proc rename {items suffix} {
    set out {}
    foreach {name x pins} $items { lappend out ${name}$suffix $x $pins }
    return $out
}

# stage: sources, switches, couplers and band switches (sizes as the schematic's)
mos MPS pl 36 0.35 6
mos MPCS pl 12 0.35 2
mos MNS nl 21.6 0.3 4
mos MNCS nl 7.2 0.3 2
res RNS 1p41 0.72
res RNCS 1p41 4.73
mos MPW p 8 0.15 1
mos MPC p 1 0.15 1
mos MNC n 0.5 0.15 1
mos MNW n 4 0.15 1
foreach k {0 1 2} w {1.64 2.26 4.24} c {2.3 3.58 5.58} {
    mos MY$k n 0.42 0.15 1
    mos MS$k n $w 0.15 1
    mim C$k $c
}
tap TN n
tap TP p
foreach t {TPA TPB TPC TPL} { tap $t p }
foreach t {TN1 TN2 TN3 TN4 TN5 TN6} { tap $t n }
foreach t {TP1 TP2 TP3 TP4 TP5} { tap $t p }

# stop forcing, clock taps and outputs
mos MSP n 4 0.15 1
mos MDP p 10 0.15 1
mos MKP p 1 0.15 1
mos MKN n 0.5 0.15 1
mos MOP p 3 0.15 1
mos MON n 1.5 0.15 1

# bias, V-to-I, filter and start-up
mos MIB n 10 2 1
mos MNQ n 23.5 2 2
mos M1 nl 32 0.5 4
mos M2 nl 32 0.5 4
res RT1 0p35 3.26
res RT2 0p35 3.26
mos MPD1 pl 48 2 4
mos MPO pl 48 2 4
res RQD 0p35 17.3
mos MPQD pl 20 1 2
res RF1 0p35 189 9
res RF2 0p35 47 3
res RQ 0p35 1.34
mos MPQ pl 160 1 16
mos MPU p 0.42 8 1
mos MNT n 0.75 2 1
mos MXP p 1 0.15 1
mos MXN n 0.5 0.15 1
mos MYP p 1 0.15 1
mos MYN n 0.5 0.15 1
mos MBY1 nl 1 0.15 1
mos MBY2 nl 1 0.15 1
mos MN0 nl 14.4 0.3 2
res RN0 1p41 1.72
mos MNB nl 14.4 0.3 2
res RNB 1p41 1.72
mos MPB pl 24 0.35 4
foreach k {0 1 2} { mos MBP$k p 1 0.15 1; mos MBN$k n 0.5 0.15 1 }
mos MRP p 1 0.15 1
mos MRN n 0.5 0.15 1
foreach d {MT1P MT2P MT3P MT4P MQP MH1P MH2P} { mos $d p 1 0.15 1 }
mos MTKP p 0.42 0.5 1
foreach d {MT2N MT3N MT4N MT5N MG1N MG2N} { mos $d n 1 0.15 1 }
foreach d {MT1N MQN} { mos $d n 0.5 0.15 1 }
foreach d {MG1P MG2P} { mos $d p 2 0.15 1 }
foreach d {MH1N MH2N} { mos $d n 2 0.15 1 }
foreach {d w} {CF1a 30 CF1b 20 CF2a 30 CF2b 30 CF2c 30 CF2d 30 CF2e 30 CF2f 30 CT 32} { mim $d $w }

set gap 0.4

# one stage: X its node, IN the node before it, C the node it is coupled to
set outer {
    MPS  {G vbp@o o E vdd@o o O vp_X i}
    MPCS {G vbp@o o E vdd@o o O cp_X i}
    TN   {T vdd@o o}
    TPA  {T vss@o o}
    MNS  {G istv@o o E rns_X i O vn_X i}
    RNS  {T rns_X i B vss@o o}
    MNCS {G istv@o o E rncs_X i O cn_X i}
    RNCS {T rncs_X i B vss@o o}
    TP   {T vss@o o}
}
set inner {
    MPW {G IN i O X i E vp_X o}
    MPC {G C i O X i E cp_X o}
    TN1 {T vdd o}
    TPB {T vss o}
    MNC {G C i O X i E cn_X o}
    MNW {G IN i O X i E vn_X o}
    C0  {T X r B b0_X r}
    MY0 {G band0 o O X i E b0_X i}
    MS0 {G bb0 o O b0_X i E vss o}
    TPC {T vss o}
    C1  {T X r B b1_X r}
    MY1 {G band1 o O X i E b1_X i}
    MS1 {G bb1 o O b1_X i E vss o}
    C2  {T X r B b2_X r}
    MY2 {G band2 o O X i E b2_X i}
    MS2 {G bb2 o O b2_X i E vss o}
    TP1 {T vss o}
}
proc stage {items x0 X IN C io} {
    set out {}
    foreach {name x pins} $items {
        set p {}
        foreach {pn net d} $pins {
            switch -glob $net { X {set net $X} IN {set net $IN} C {set net $C} *_X {set net [string range $net 0 end-1]$X} }
            lappend p $pn $net [dict get $io $d]
        }
        lappend out ${name}_$X [expr {$x0 + $x}] $p
    }
    return $out
}
set outerp [pack 0 $gap $outer]
set innerp [pack 0 $gap $inner]
set pitch [expr {max([rowwidth $outerp], [rowwidth $innerp]) + 1.0}]

set left {
    TPL {T vss o}
    MSP {G stop o O p1 i E vss o}
    MDP {G vdd o O p1 i E vdd o}
    TN2 {T vdd o}
    MKP {G p1 i E clk o O vdd o}
    MKN {G p1 i E clk o O vss o}
    TP2 {T vss o}
}
set leftn {
    TPL {T vss o}
    MSP {G vss o O n1 i E vss o}
    MDP {G stopb o O n1 i E vdd o}
    TN2 {T vdd o}
    MKP {G n1 i E clkd o O vdd o}
    MKN {G n1 i E clkd o O vss o}
    TP2 {T vss o}
}
set right {
    MOP {G p3 i E ckn o O vdd o}
    TN3 {T vdd o}
    MON {G p3 i E ckn o O vss o}
    TP3 {T vss o}
}
set rightn {
    MOP {G n3 i E ckp o O vdd o}
    TN3 {T vdd o}
    MON {G n3 i E ckp o O vss o}
    TP3 {T vss o}
}
set x0 2.0
set leftp [pack $x0 $gap $left]
set core0 [expr {[rowwidth $leftp] + 1.0}]
set core1 [expr {$core0 + 3 * $pitch}]
set rightp [pack $core1 $gap $right]
set core2 [rowwidth $rightp]
set leftnp [pack $x0 $gap $leftn]
set rightnp [pack $core1 $gap $rightn]

proc half {rowo rowi fyo fyi yo yi upo dno upi dni io side shift} {
    global outerp innerp pitch core0 leftp rightp leftnp rightnp
    set ring [expr {$side eq "p" ? {p1 p3 n1 p2 p1 n2 p3 p2 n3} : {n1 n3 p1 n2 n1 p2 n3 n2 p3}}]
    set o {}; set i {}
    set k 0
    foreach {X IN C} $ring {
        set xs [expr {$core0 + $k * $pitch + $shift}]
        lappend o {*}[stage $outerp $xs $X $IN $C $io]
        lappend i {*}[stage $innerp $xs $X $IN $C $io]
        incr k
    }
    if {$side eq "p"} { set l $leftp; set r $rightp; set sfx "" } else { set l $leftnp; set r $rightnp; set sfx _n }
    foreach {name x pins} [concat $l $r] {
        set p {}
        foreach {pn net d} $pins { lappend p $pn $net [dict get $io $d] }
        lappend i ${name}$sfx [expr {$x + $shift}] $p
    }
    row $fyo $yo $upo $dno $o
    row $fyi $yi $upi $dni $i
    foreach {X IN C} $ring {
        well [list MPS_$X MPCS_$X TN_$X]
        well [list MPW_$X MPC_$X TN1_$X]
    }
    well [list MDP$sfx TN2$sfx MKP$sfx]
    well [list MOP$sfx TN3$sfx]
    return [list $o $i]
}

set misc {
    MPD1 {G d1 d E vdd d O d1 d}
    MPO  {G d1 d E vdd d O istv d}
    MPQD {G dq d E sqd d O dq d}
    TN5  {T vdd d}
    MPQ  {G vqf u E sq d O istv d}
    TN6  {T vdd d}
    MPU  {G ib d E tmr u O vdd d}
    MXP  {G tmr u E byn d O vdd d}
    MYP  {G byn d E by d O vdd d}
    MPB  {G vbp d E vdd d O vbp d}
    MBP0 {G band0 d E bb0 d O vdd d}
    MBP1 {G band1 d E bb1 d O vdd d}
    MBP2 {G band2 d E bb2 d O vdd d}
    MRP  {G run d E runb d O vdd d}
    MT1P {G runb d E t1 d O vdd d}
    MT2P {G clk d E x d O t1 d}
    MT3P {G clk d E y d O vdd d}
    MT4P {G y d E qr d O vdd d}
    MTKP {G qr d E y d O vdd d}
    MQP  {G qr d E qs d O vdd d}
    MG1P {G qr d E g1 d O vdd d}
    MG2P {G run d E stop d O g1 d}
    MH1P {G qs d E stopb d O vdd d}
    MH2P {G runb d E stopb d O vdd d}
    TN4  {T vdd d}
    TP4  {T vss d}
    MIB  {G ib d E ib d O vss d}
    MNQ  {G ib d E vss d O dq d}
    M1   {G vcp d E s1 d O d1 d}
    M2   {G vcn d E s2 d O istv d}
    MNT  {G ib d E tmr u O vss d}
    MXN  {G tmr u E byn d O vss d}
    MYN  {G byn d E by d O vss d}
    MBY1 {G by d E dq d O vq1 u}
    MBY2 {G by d E vq1 u O vqf u}
    MN0  {G istv d E rn0 d O istv d}
    MNB  {G istv d E rnb d O vbp d}
    MBN0 {G band0 d E bb0 d O vss d}
    MBN1 {G band1 d E bb1 d O vss d}
    MBN2 {G band2 d E bb2 d O vss d}
    MRN  {G run d E runb d O vss d}
    MT1N {G runb d E x d O vss d}
    MT2N {G x d E y d O t2 d}
    MT3N {G clk d E t2 d O vss d}
    MT4N {G y d E qr d O t3 d}
    MT5N {G clk d E t3 d O vss d}
    MQN  {G qr d E qs d O vss d}
    MG1N {G qr d E stop d O vss d}
    MG2N {G run d E stop d O vss d}
    MH1N {G qs d E stopb d O g2 d}
    MH2N {G runb d E g2 d O vss d}
    RT1  {T s1 d B vss d}
    RT2  {T s2 d B vss d}
    RQD  {T vdd d B sqd d}
    RQ   {T vdd d B sq d}
    RN0  {T rn0 d B vss d}
    RNB  {T rnb d B vss d}
    RF1  {T dq d B vq1 u}
    RF2  {T vq1 u B vqf u}
    TP5  {T vss d}
}
set caps {
    CF1a {T vq1@o d B vdd d}
    CF1b {T vq1@o d B vdd d}
    CF2a {T vqf@o d B vdd d}
    CF2b {T vqf@o d B vdd d}
    CF2c {T vqf@o d B vdd d}
    CF2d {T vqf@o d B vdd d}
    CF2e {T vqf@o d B vdd d}
    CF2f {T vqf@o d B vdd d}
    CT   {T tmr@o d B vdd d}
}
# a tap between every few devices, for latch-up
proc sprinkle {items every} {
    global kind
    set out {}
    set k 0
    set t 0
    foreach {name pins} $items {
        if {$k % $every == 0 && ![string match T* $name]} {
            set type [expr {[lindex $kind($name) 2] in {p pl} ? "n" : "p"}]
            set net [expr {$type eq "n" ? "vdd" : "vss"}]
            tap TS$t $type
            lappend out TS$t [list T $net d]
            incr t
        }
        lappend out $name $pins
        incr k
    }
    return $out
}
set misc [sprinkle $misc 2]
set miscp [pack $x0 $gap $misc]
set capsp [pack $x0 1.5 $caps]

# rows and channels, from the ring's own channel outwards
# a free slot between node tracks, so that neighbouring nodes couple less
set ch0 {b2_p* b1_p* b0_p* p3 - p2 - p1 - n1 - n2 - n3 b0_n* b1_n* b2_n*}
set ch1 {rns_p* rncs_p* vp_p* cp_p* vn_p* cn_p* vdd vss band0 band1 band2 bb0 bb1 bb2 stop clk ckn}
set ch2 {}
foreach s [lreverse $ch1] {
    set s [string map {_p* _n* stop stopb clk clkd ckn ckp} $s]
    lappend ch2 $s
}
set cha {ib vcp vcn d1 s1 s2 dq sqd sq rn0 rnb run runb t1 x y qr qs g1 g2 t2 t3 byn by band0 band1 band2 bb0 bb1 bb2 stop stopb clk vss vdd istv vbp vss@o vdd@o istv@o vbp@o}
set chb {vbp@o istv@o vdd@o vss@o}
set chc {vdd tmr@o vq1@o vqf@o tmr vq1 vqf}

set top0 [expr {0.2 + 0.4 * [llength $ch0]}]
channel CH0 $top0 $ch0
set io_p {i d o u r CH0}
set io_n {i u o d r CH0}

set innerx [concat $innerp $leftp $rightp]
lassign [rowext $innerx -1] lo hi
set y3 [expr {$top0 + 0.6 - $lo}]
set b1 [expr {$y3 + $hi + 0.6}]
set t1 [expr {$b1 + 0.4 + 0.8 * [llength $ch1]}]
channel CH1 $t1 $ch1
channel CH2 [expr {-$b1}] $ch2
lassign [rowext $outerp 1] lo hi
set y2 [expr {$t1 + 0.6 - $lo}]
set ba [expr {$y2 + $hi + 0.6}]
set ta [expr {$ba + 0.4 + 0.8 * [llength $cha]}]
channel CHa $ta $cha
channel CHb [expr {-$ba + 0.4 + 0.8 * [llength $chb] - 0.4 - 0.8 * [llength $chb]}] $chb
lassign [rowext $miscp 1] lo hi
set y1 [expr {$ta + 0.6 - $lo}]
set bc [expr {$y1 + $hi + 0.6}]
set tc [expr {$bc + 0.4 + 0.8 * [llength $chc]}]
channel CHc $tc $chc
lassign [rowext $capsp 1] lo hi
set y0 [expr {$tc + 0.6 - $lo}]

# the n ring sits 0.8 um right of the p ring's mirror image, so that the couplers' verticals miss each other
set shift 0.8
half R2 R3 1 -1 $y2 $y3 CHa CH1 CH1 CH0 $io_p p 0.0
half R5 R4 -1 1 [expr {-$y2}] [expr {-$y3}] CH2 CHb CH0 CH2 $io_n n $shift
row 1 $y1 CHc CHa $miscp
row 1 $y0 CHc CHc $capsp
set pgroup {}
foreach {name x pins} $miscp {
    lassign $kind($name) gen params type
    if {($gen ne "tap" && $type in {p pl}) || ($gen eq "tap" && $type eq "n")} { lappend pgroup $name }
}
well $pgroup

set spines {}
set sx -1.0
foreach n {vdd vss vbp istv band0 band1 band2 bb0 bb1 bb2 stop stopb clk tmr vq1 vqf} {
    lappend spines $n $sx
    set sx [expr {$sx - 1.0}]
}
set clashes [wire {CHc CHa CH1 CH0 CH2 CHb} $spines]

# ports, labelled on their tracks
foreach {net ch} {vdd CHa vss CHa vcp CHa vcn CHa istv CHa band0 CHa band1 CHa band2 CHa run CHa ib CHa ckp CH2 ckn CH1} {
    set ty [track $ch $net]
    set xl [expr {[tcl::mathfunc::max {*}$seg($ch,$net)] - 0.1}]
    box values [q [expr {$xl - 0.1}]]um [q [expr {$ty - 0.1}]]um [q $xl]um [q [expr {$ty + 0.1}]]um
    label $net c met2
    port make
}

puts "clashes $clashes"
if {[info exists ::env(LAYOUT_DEBUG)]} { foreach n [lsort [array names placed]] { puts "PLACED $n $placed($n)" } }
select top cell
puts "size [box size]"
gds write $out/vr_ring.gds
quit -noprompt

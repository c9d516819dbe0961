drc off
snap internal
load ota1
box values 0 0 0 0

# helpers

proc um {v} { return [expr {round($v * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.4}} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2
}

# Via1 pads stretch along the wire they land on: "v" on a source or drain column, "h" on a gate bar.
proc via1 {x y {dir v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$dir eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.3}] [expr {$x + 0.21}] [expr {$y + 0.3}]
}

# via stack from metal "from" up to metal "to"
proc stack {x y from to {dir v}} {
    if {$from <= 1 && $to >= 2} { via1 $x $y $dir }
    if {$from <= 2 && $to >= 3} { via2 $x $y }
    if {$from <= 3 && $to >= 4} { via3 $x $y }
}

# place a kit generator cell with its origin at x y
proc place {name gen x y {orient 0} args} {
    box values 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def $orient child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# Stubs moved off their default places, clear of other nets' stubs on the same metal.
array set nudge {
    xcm1a -1.6  xcm1b 1.6  xcm1sa -1.6  xcm2sa -0.8
    xcm2sb -1.6  xm10b.d -0.2  xm5b.d 1.5  xm5b.g 0.9
    xm9b.d -0.2  xm9b.g 0.6  xmc2.g 0.6  xmcpa.g 0.3
    xmcpa.s -0.3  xmcpb.g -0.6  xmcpb.s -1.2  xmrpa.d 0.3
    xmrpa.g 0.3  xmrpb.g 0.3  xmrpb.s -0.3
}

# floor plan (um)
set ytap_n 11.5
set yrow_n 22.5
set ytrack0 24.0
set track_pitch 0.8
set yrow_p 42.2
set ytap_p 49.4
set ycap 51.5

set tracks {tail ctail cm st ibias m6 vbt fastp fastn rm x cd cb r out v2 v1 vcm fast dc2 cmfb pb}
foreach {a b} {m6a m6 m6b m6 xa x xb x cda cd cdb cd cba cb cbb cb ra r rb r rma rm rmb rm
               outp out outn out v2a v2 v2b v2 v1a v1 v1b v1} {
    set trackof($a) $b
}
proc track_y {net} {
    global tracks trackof ytrack0 track_pitch
    set t [expr {[info exists trackof($net)] ? $trackof($net) : $net}]
    set i [lsearch $tracks $t]
    if {$i < 0} { error "no track for $net" }
    return [expr {$ytrack0 + $i * $track_pitch}]
}

# A stub runs on metal3 (pmos side and rails) or metal4 (nmos side and capacitors) from a device
# point to its net's track or rail, and the track later spans all stubs of its net.
set stubs {}
proc stub {net layer x y} {
    global stubs spans ytap_n ytap_p here
    if {$net eq "vss"} {
        set yt $ytap_n
    } elseif {$net eq "vdd"} {
        set yt $ytap_p
    } else {
        set yt [track_y $net]
        lappend spans($net) $x
    }
    vwire $layer $x $y $yt
    if {$layer eq "m4"} {
        stack $x $yt 2 4
        lappend stubs [list m3 $x [expr {$yt - 0.3}] [expr {$yt + 0.3}] $net $here]
        lappend stubs [list m3 $x [expr {$y - 0.3}] [expr {$y + 0.3}] $net $here]
    } else {
        stack $x $yt 2 3
    }
    lappend stubs [list $layer $x [expr {min($y, $yt)}] [expr {max($y, $yt)}] $net $here]
}

# transistor with its gate bar, drain and source straps and stubs
proc mos {name gen w l nf x side d g s} {
    global yrow_n yrow_p here nudge
    set here $name
    foreach t {d g s} { set n$t [expr {[info exists nudge($name.$t)] ? $nudge($name.$t) : 0.0}] }
    set xg [expr {$x + $ng}]
    if {$side eq "n"} {
        set yc [expr {$yrow_n - $w/2.0 - 0.275}]
        set near 1
    } else {
        set yc [expr {$yrow_p + $w/2.0 + 0.32}]
        set near -1
    }
    set gtp [expr {$side eq "n" ? 0.275 : 0.32}]
    place $name sky130_fd_pr__$gen $x $yc 0 w $w l $l nf $nf guard 0

    if {$nf == 1} {
        set half [expr {$l / 2.0}]
    } else {
        set half [expr {ceil(max($l, 0.185) * 100.0) / 200.0}]
    }
    set pitch [expr {2 * ($half + 0.145)}]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} { lappend cols [expr {$x + ($k - $nf / 2.0) * $pitch}] }
    set interleaved [expr {$nf > 1 && $l < 0.26}]

    # Gate bars run on both rows of contacts, since a lone contact pad is below the metal1 area rule.
    # The far row is tied to the stub only where fingers alternate their contacts.
    foreach row {1 -1} {
        set yg [expr {$yc + $row * ($w / 2.0 + $gtp)}]
        set tied [expr {$row == $near || $interleaved}]
        set xl [expr {$tied ? $xg - 0.2 : $x}]
        set xr [expr {$tied ? $xg + 0.2 : $x}]
        for {set f 0} {$f < $nf} {incr f} {
            if {$interleaved && (($f % 2 == 1) != ($row == 1))} { continue }
            set xf [expr {$x + ($f - ($nf - 1) / 2.0) * $pitch}]
            set xl [expr {min($xl, $xf - 0.2)}]
            set xr [expr {max($xr, $xf + 0.2)}]
        }
        rect m1 $xl [expr {$yg - 0.115}] $xr [expr {$yg + 0.115}]
        if {$tied} { stack $xg $yg 1 [expr {$side eq "n" ? 4 : 3}] h }
        set ygate($row) $yg
    }

    # drain and source straps
    if {$nf == 1} {
        set yd $yc
        set ys $yc
    } else {
        set yd [expr {$yc + $near * $w / 4.0}]
        set ys [expr {$yc - $near * $w / 4.0}]
    }
    set xd [expr {[lindex $cols 0] - 0.75 + $nd}]
    set xs [expr {[lindex $cols end] + 0.75 + $ns}]
    set dmin $xd
    set dmax $xd
    set smin $xs
    set smax $xs
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [lindex $cols $k]
        if {$k % 2 == 0} {
            via1 $xk $yd
            set dmin [expr {min($dmin, $xk)}]
            set dmax [expr {max($dmax, $xk)}]
        } else {
            via1 $xk $ys
            set smin [expr {min($smin, $xk)}]
            set smax [expr {max($smax, $xk)}]
        }
    }
    hwire m2 $yd [expr {$dmin - 0.14}] [expr {$dmax + 0.14}] 0.32
    hwire m2 $ys [expr {$smin - 0.14}] [expr {$smax + 0.14}] 0.32

    # stubs
    if {$side eq "n"} {
        set ystart [expr {$interleaved ? $ygate(-1) : $ygate(1)}]
        set here $name.g
        stub $g m4 $xg $ystart
        set here $name.d
        stack $xd $yd 2 4
        stub $d m4 $xd $yd
        set here $name.s
        if {$s eq "vss"} {
            stack $xs $ys 2 3
            stub $s m3 $xs $ys
        } else {
            stack $xs $ys 2 4
            stub $s m4 $xs $ys
        }
    } else {
        set here $name.g
        stub $g m3 $xg $ygate(-1)
        set here $name.d
        stack $xd $yd 2 3
        stub $d m3 $xd $yd
        set here $name.s
        stack $xs $ys 2 3
        stub $s m3 $xs $ys
    }
    return [expr {[lindex $cols end] - [lindex $cols 0]}]
}

# res_high_po unit standing in the nmos row, its top head level with the gate bars
proc resistor {name l x top bottom} {
    global yrow_n here
    set here $name
    set yc [expr {$yrow_n + 0.1 - $l / 2.0 - 2.08}]
    place $name sky130_fd_pr__res_high_po_1p41 $x $yc 0 l $l guard 0
    set head [expr {$l / 2.0 + 1.0}]
    stack [expr {$x - 0.35}] [expr {$yc + $head}] 1 4
    stub $top m4 [expr {$x - 0.35}] [expr {$yc + $head}]
    stack [expr {$x + 0.35}] [expr {$yc - $head}] 1 4
    stub $bottom m4 [expr {$x + 0.35}] [expr {$yc - $head}]
}

# MIM capacitor in the top row, reached from below by its top plate and its bottom-plate strip
proc mim {name side x top bottom} {
    global ycap here nudge
    set here $name
    if {[info exists nudge($name)]} { set x [expr {$x + $nudge($name)}] }
    set half [expr {$side / 2.0 + 0.93}]
    set yc [expr {$ycap + $side / 2.0 + 0.2}]
    place $name sky130_fd_pr__cap_mim_m3_1 [expr {$x + $half}] $yc 0 w $side l $side
    stub $top m4 [expr {$x + 1.0}] [expr {$yc - $side / 2.0 + 0.4}]
    stub $bottom m4 [expr {$x + 2 * $half - 0.26}] [expr {$yc - $side / 2.0}]
    return [expr {2 * $half}]
}

# nmos row
mos xmsa_outer nfet_01v8 5 1 2 1.41 n xa ibias vss
set x 4.0
resistor xrs2a 1 [expr {$x + 1.0}] ra rma
resistor xrs1a 0.51 [expr {$x + 4.0}] outp rma
set x [expr {$x + 6.4}]
foreach {name gen w l nf d g s} {
    xmrna nfet_01v8 5 0.15 4 rma fastp ra
    xmcna nfet_01v8 4 0.15 2 ra fastn cba
    xmdna nfet_01v8 4 0.15 1 xa fastn cda
    xm9a nfet_01v8 5 0.15 4 outp v2a vss
    xmsa nfet_01v8 5 1 2 xa ibias vss
    xmta nfet_01v8 4 0.15 1 v2a vbt xa
    xm7a nfet_01v8 4 0.15 1 v2a m6a vss
    xm6a nfet_01v8 4 0.15 1 m6a m6a vss
    xsu_pa nfet_01v8 4 0.15 1 v1a st vss
    xmbt2 nfet_01v8 1 1 1 vbt vbt vss
    xmbn nfet_01v8 4 1 2 ibias ibias vss
    xmbp1 nfet_01v8 4 1 2 pb ibias vss
    xsu_sink nfet_01v8 7 1 1 st ibias vss
    xmct nfet_01v8 5 1 2 ctail ibias vss
    xmc1 nfet_01v8_lvt 4 0.5 2 cmfb cm ctail
    xmc2 nfet_01v8_lvt 4 0.5 2 dc2 vcm ctail
} {
    set span [expr {$nf * (($nf == 1 ? $l : max($l, 0.19)) + 0.29)}]
    set x [expr {$x + $span / 2.0 + 1.3}]
    mos $name $gen $w $l $nf $x n $d $g $s
    set x [expr {$x + $span / 2.0 + 1.3}]
}

# input pair: one row of 18 fingers, dummies at both ends, drains in pairs in the order ABBAABBA
set xp [expr {$x + 6.21 + 1.2}]
set yc [expr {$yrow_n - 4.025}]
set ybottom [expr {$yc - 4.025}]
set here xm1
place xm1 sky130_fd_pr__nfet_01v8_lvt $xp $yc 0 w 7.5 l 0.4 nf 18 guard 0
proc column {k} { global xp; return [expr {$xp + ($k - 9) * 0.69}] }
proc finger {f} { global xp; return [expr {$xp + ($f - 8.5) * 0.69}] }
foreach {net y cols} [list v1a [expr {$yc + 2.0}] {2 8 10 16} v1b $yc {4 6 12 14} \
                          tail [expr {$yc - 2.0}] {0 1 3 5 7 9 11 13 15 17 18}] {
    foreach k $cols { via1 [column $k] $y }
    hwire m2 $y [expr {[column [lindex $cols 0]] - 0.13}] [expr {[column [lindex $cols end]] + 0.13}] 0.32
}
foreach {y runs} [list $yrow_n {{0 0} {3 6} {11 14} {17 17}} $ybottom {{1 2} {7 10} {15 16}}] {
    foreach run $runs {
        lassign $run f1 f2
        rect m1 [expr {[finger $f1] - 0.2}] [expr {$y - 0.115}] [expr {[finger $f2] + 0.2}] [expr {$y + 0.115}]
    }
}
foreach {y runs} [list $yrow_n {{1 2} {7 10} {15 16}} $ybottom {{3 6} {11 14}}] {
    foreach run $runs {
        lassign $run f1 f2
        rect m1 [expr {[finger $f1] - 0.18}] [expr {$y - 0.115}] [expr {[finger $f2] + 0.18}] [expr {$y + 0.115}]
        via1 [finger $f1] $y h
    }
    hwire m2 $y [expr {[finger [lindex $runs 0 0]] - 0.16}] [expr {[finger [lindex $runs end 1]] + 0.16}] 0.26
}
# Each dummy's gate, drain and source all sit on the tail, so it is off and drops out of the match.
foreach {f k side} {0 0 -1 17 18 1} {
    set xt [expr {[column $k] + $side * 0.5}]
    rect m1 [expr {min($xt, [finger $f]) - 0.2}] [expr {$ybottom - 0.115}] [expr {max($xt, [finger $f]) + 0.2}] [expr {$ybottom + 0.115}]
    via1 $xt $ybottom h
    vwire m2 $xt $ybottom [expr {$yc - 2.0}] 0.26
    hwire m2 [expr {$yc - 2.0}] $xt [column $k] 0.32
}
stack [expr {$xp - 1.38}] [expr {$yc + 2.0}] 2 4
stub v1a m4 [expr {$xp - 1.38}] [expr {$yc + 2.0}]
stack [expr {$xp + 1.38}] $yc 2 4
stub v1b m4 [expr {$xp + 1.38}] $yc
stack [expr {$xp + 2.76}] [expr {$yc - 2.0}] 2 4
stub tail m4 [expr {$xp + 2.76}] [expr {$yc - 2.0}]
set xinp [list [finger 1] $yrow_n]
set xinn [list [finger 3] $ybottom]
set x [expr {$xp + 6.21 + 1.2}]

foreach {name gen w l nf d g s} {
    xmt1 nfet_01v8 7.5 1 8 tail ibias vss
    xmfn1 nfet_01v8 0.5 0.15 1 fastn fast vss
    xmfn2 nfet_01v8 0.5 0.15 1 fastp fastn vss
    xsu_pb nfet_01v8 4 0.15 1 v1b st vss
    xm6b nfet_01v8 4 0.15 1 m6b m6b vss
    xm7b nfet_01v8 4 0.15 1 v2b m6b vss
    xmtb nfet_01v8 4 0.15 1 v2b vbt xb
    xmsb nfet_01v8 5 1 2 xb ibias vss
    xm9b nfet_01v8 5 0.15 4 outn v2b vss
    xmdnb nfet_01v8 4 0.15 1 xb fastn cdb
    xmcnb nfet_01v8 4 0.15 2 rb fastn cbb
    xmrnb nfet_01v8 5 0.15 4 rmb fastp rb
} {
    set span [expr {$nf * (($nf == 1 ? $l : max($l, 0.19)) + 0.29)}]
    set x [expr {$x + $span / 2.0 + 1.3}]
    mos $name $gen $w $l $nf $x n $d $g $s
    set x [expr {$x + $span / 2.0 + 1.3}]
}
resistor xrs1b 0.51 [expr {$x + 1.0}] outn rmb
resistor xrs2b 1 [expr {$x + 4.0}] rb rmb
set x [expr {$x + 6.4}]

# The second halves of the tail and sink mirrors stand past the row's ends, so that the row keeps its places.
# The a-side sink goes to the left end, since xa and xb share a track split at the middle.
foreach {name gen w l nf d g s} {
    xmct_outer nfet_01v8 5 1 2 ctail ibias vss
    xmt1_outer nfet_01v8 7.5 1 8 tail ibias vss
    xmsb_outer nfet_01v8 5 1 2 xb ibias vss
} {
    set span [expr {$nf * (($nf == 1 ? $l : max($l, 0.19)) + 0.29)}]
    set x [expr {$x + $span / 2.0 + 1.3}]
    mos $name $gen $w $l $nf $x n $d $g $s
    set x [expr {$x + $span / 2.0 + 1.3}]
}
set xend $x
set xmid [expr {$xp}]

# pmos row, centred on the pair
set pmos {
    xmrpa pfet_01v8_lvt 5 0.35 2 rma fastn ra
    xmcpa pfet_01v8_lvt 4 0.35 2 ra fastp cba
    xm10a pfet_01v8_lvt 5 0.35 7 outp v1a vdd
    xm8a pfet_01v8_lvt 5 0.5 6 v2a pb vdd
    xm5a pfet_01v8_lvt 5 0.35 2 m6a v1a vdd
    xm4a pfet_01v8_lvt 2 0.5 2 v1a cmfb vdd
    xm3a pfet_01v8_lvt 5.75 0.5 2 v1a pb vdd
    xmbp2 pfet_01v8_lvt 2 0.5 2 pb pb vdd
    xmbt1 pfet_01v8_lvt 2 0.5 2 vbt pb vdd
    xmd1 pfet_01v8_lvt 2 0.5 1 cmfb cmfb vdd
    xmd2 pfet_01v8_lvt 2 0.5 1 dc2 dc2 vdd
    xsu_copy pfet_01v8_lvt 1 0.5 1 st dc2 vdd
    xmfp1 pfet_01v8 1 0.15 1 fastn fast vdd
    xmfp2 pfet_01v8 1 0.15 1 fastp fastn vdd
    xm3b pfet_01v8_lvt 5.75 0.5 2 v1b pb vdd
    xm4b pfet_01v8_lvt 2 0.5 2 v1b cmfb vdd
    xm5b pfet_01v8_lvt 5 0.35 2 m6b v1b vdd
    xm8b pfet_01v8_lvt 5 0.5 6 v2b pb vdd
    xm10b pfet_01v8_lvt 5 0.35 7 outn v1b vdd
    xmcpb pfet_01v8_lvt 4 0.35 2 rb fastp cbb
    xmrpb pfet_01v8_lvt 5 0.35 2 rmb fastn rb
}
set width 0
foreach {name gen w l nf d g s} $pmos {
    set width [expr {$width + $nf * (($nf == 1 ? $l : max($l, 0.19)) + 0.29) + 2.6}]
}
set x [expr {$xmid - $width / 2.0}]
set xpmos $x
foreach {name gen w l nf d g s} $pmos {
    set span [expr {$nf * (($nf == 1 ? $l : max($l, 0.19)) + 0.29)}]
    set x [expr {$x + $span / 2.0 + 1.3}]
    mos $name $gen $w $l $nf $x p $d $g $s
    set x [expr {$x + $span / 2.0 + 1.3}]
}
set xpmos_end $x

# The fixed load's second half stands at the row ends, so that the row inside keeps its places.
set span [expr {2 * (0.5 + 0.29)}]
set x [expr {$xpmos - $span / 2.0 - 1.3}]
mos xm3a_outer pfet_01v8_lvt 5.75 0.5 2 $x p v1a pb vdd
set xpmos [expr {$x - $span / 2.0 - 1.3}]
set x [expr {$xpmos_end + $span / 2.0 + 1.3}]
mos xm3b_outer pfet_01v8_lvt 5.75 0.5 2 $x p v1b pb vdd
set xpmos_end [expr {$x + $span / 2.0 + 1.3}]

# capacitor row, centred on the pair
set caps {xcm1a 18 ra v1a xcm1sa 10 cba v1a xcm2a 14 outp xa xcm2sa 7 outp cda
          xcm2sb 7 outn cdb xcm2b 14 outn xb xcm1sb 10 cbb v1b xcm1b 18 rb v1b}
set width -2.4
foreach {name side top bottom} $caps { set width [expr {$width + $side + 1.86 + 2.4}] }
set x [expr {$xmid - $width / 2.0}]
foreach {name side top bottom} $caps {
    set x [expr {$x + [mim $name $side $x $top $bottom] + 2.4}]
}

# common-mode sense below the vss rail: capacitors on the left, resistors lying down
set ysenp -1.0
set ysenn -2.0
set ycm -3.0
set xsense 5.0
set wbypass 16
foreach {name top y} {xccp senp -1.0 xccn senn -2.0} {
    set yc 5.5
    place $name sky130_fd_pr__cap_mim_m3_1 [expr {$xsense + 0.93 + $wbypass / 2.0}] $yc 0 w $wbypass l 8
    vwire m4 [expr {$xsense + 1.0}] [expr {$yc - 3.6}] $y
    via3 [expr {$xsense + 1.0}] $y
    vwire m4 [expr {$xsense + $wbypass + 1.6}] [expr {$yc - 4.0}] $ycm
    via3 [expr {$xsense + $wbypass + 1.6}] $ycm
    set xcap($name) [expr {$xsense + 1.0}]
    set xsense [expr {$xsense + $wbypass + 3.86}]
}
foreach {name top y yc xc} [list xrcp senp $ysenp 7.0 [expr {$xsense + 45.5}] xrcn senn $ysenn 3.5 [expr {$xsense + 48.0}]] {
    place $name sky130_fd_pr__res_high_po_1p41 $xc $yc 90 l 85 guard 0
    set left [expr {$xc - 43.5}]
    set right [expr {$xc + 43.5}]
    stack $left $yc 1 4
    vwire m4 $left $yc $y
    via3 $left $y
    stack $right $yc 1 4
    vwire m4 $right $yc $ycm
    via3 $right $ycm
    set xhead($name) [list $left $right]
}
hwire m3 $ysenp $xcap(xccp) [lindex $xhead(xrcp) 0]
hwire m3 $ysenn $xcap(xccn) [lindex $xhead(xrcn) 0]
hwire m3 $ycm 2.6 [lindex $xhead(xrcn) 1]
set here xrcp
via3 2.6 $ycm
stub cm m4 2.6 $ycm
set xright [expr {max($xend, [lindex $xhead(xrcn) 1] + 3.0)}]

# rails: vss on a substrate tap, vdd on a well tap
foreach {y diff cont x1 x2} [list $ytap_n psd psc 0.5 [expr {$xright - 0.5}] $ytap_p nsd nsc $xpmos $xpmos_end] {
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $cont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect via1 [expr {$x1 + 0.2}] [expr {$y - 0.13}] [expr {$x2 - 0.2}] [expr {$y + 0.13}]
    rect m2 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}
rect nwell [expr {$xpmos - 0.5}] [expr {$yrow_p - 0.2}] [expr {$xpmos_end + 0.5}] [expr {$ytap_p + 0.8}]

# tracks
foreach net [array names spans] {
    set xs [lsort -real $spans($net)]
    hwire m2 [track_y $net] [expr {[lindex $xs 0] - 0.5}] [expr {[lindex $xs end] + 0.3}]
}

# A stub passing within a pitch of another net's stub on the same metal is reported, to be moved by hand.
for {set i 0} {$i < [llength $stubs]} {incr i} {
    lassign [lindex $stubs $i] la xa ya1 ya2 na da
    for {set j [expr {$i + 1}]} {$j < [llength $stubs]} {incr j} {
        lassign [lindex $stubs $j] lb xb yb1 yb2 nb db
        if {$la ne $lb || ($na eq $nb && abs($xa - $xb) < 0.01)} { continue }
        if {abs($xa - $xb) < 0.69 && $ya1 < $yb2 + 0.5 && $yb1 < $ya2 + 0.5} {
            puts [format "stub clash on %s: %s %s at %.2f, %s %s at %.2f" $la $da $na $xa $db $nb $xb]
        }
    }
}

# ports
proc pin {name layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make
}
foreach net {inp inn outp outn senp senn vcm ibias fast vdd vss} {
    switch $net {
        inp { pin inp metal2 {*}$xinp }
        inn { pin inn metal2 {*}$xinn }
        senp { pin senp metal3 [expr {$xcap(xccp) + 2.0}] $ysenp }
        senn { pin senn metal3 [expr {$xcap(xccn) + 2.0}] $ysenn }
        vdd { pin vdd metal2 [expr {$xpmos + 0.5}] $ytap_p }
        vss { pin vss metal2 1.0 $ytap_n }
        default { pin $net metal2 [expr {[lindex [lsort -real $spans($net)] 0] - 0.35}] [track_y $net] }
    }
}

# The loop bench shorts Rs from these nodes.
foreach net {ra rb} {
    set x [expr {[lindex [lsort -real $spans($net)] 0] - 0.35}]
    box values [um $x] [um [track_y $net]] [um $x] [um [track_y $net]]
    label $net c metal2
}

select top cell
gds write ota1.gds
quit -noprompt

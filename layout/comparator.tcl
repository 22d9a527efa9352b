# comparator layout
load comparator

set columns {}

proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# via1 is long along y, to meet the 0.085 end enclosure on narrow strips
proc via1 {x y} { rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}] }
proc via2 {x y} { rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
proc via3 {x y} { rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }

# record a terminal that a metal3 column takes to its net's track
proc column {net x y} {
    global columns
    lappend columns [list $net $x $y]
    via2 $x $y
}

# record a terminal: a net with a bar links to it, any other net takes a column
set links {}
proc terminal {net x y} {
    global bar links
    if {$net eq ""} return
    if {[info exists bar($net)]} {
        lappend links [list $net $x $y]
    } else {
        column $net $x $y
    }
}

# place one device with its lower left at x, y and bring its terminals to columns
# nets: even strips, odd strips, gate. Returns the right edge.
proc mos {type name w l nf x y nets args} {
    set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set p w [expr {$w / double($nf)}]
    dict set p l $l
    dict set p nf $nf
    foreach {key value} $args { dict set p $key $value }
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$p
    lassign [box values] x1 y1 x2 y2
    set left [expr {$x1 / 200.0}]
    set right [expr {$x2 / 200.0}]
    set bottom [expr {$y1 / 200.0}]
    set top [expr {$y2 / 200.0}]
    set cx [expr {($left + $right) / 2.0}]
    set cy [expr {($bottom + $top) / 2.0}]
    set half [expr {$w / double($nf) / 2.0}]
    set pitch [expr {$l + 0.29}]
    lassign $nets neta netb netg
    set ca [expr {$left + 0.35}]
    set cb [expr {$right - 0.35}]

    # gate via on the side that gateside names
    # Bars join the pads on both sides, because a lone short-gate pad is under the m1 area rule.
    global gateside
    set offset [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set pad [expr {$cy - $half - $offset}]
    set far [expr {$cy + $half + $offset}]
    if {$gateside eq "bottom"} {
        set vy [expr {$pad - 0.045}]
    } else {
        lassign [list $far $pad] pad far
        set vy [expr {$pad + 0.045}]
    }
    set g0 [expr {min($cx - ($nf - 1) * $pitch / 2.0 - 0.1, $cx - 0.2)}]
    set g1 [expr {max($cx + ($nf - 1) * $pitch / 2.0 + 0.1, $cx + 0.2)}]
    rect metal1 $g0 [expr {$pad - 0.115}] $g1 [expr {$pad + 0.115}]
    rect metal1 $g0 [expr {$far - 0.115}] $g1 [expr {$far + 0.115}]
    via1 $cx $vy
    terminal $netg $cx $vy

    # join the bottom gate bar on metal3, because short fingers get their contacts on alternate sides
    if {$nf > 1 && $l < 0.3 && $gateside eq "top"} {
        set vb [expr {$far - 0.045}]
        via1 $cx $vb
        rect metal2 [expr {$cx - 0.24}] [expr {$vb - 0.24}] [expr {$cx + 0.24}] [expr {$vb + 0.24}]
        via2 $cx $vb
        via2 $cx $vy
        rect metal3 [expr {$cx - 0.2}] [expr {$vb - 0.2}] [expr {$cx + 0.2}] [expr {$vy + 0.2}]
    }

    # source and drain strips
    if {$nf == 1} {
        set xa [expr {$cx - $pitch / 2.0}]
        set xb [expr {$cx + $pitch / 2.0}]
        via1 $xa $cy
        via1 $xb $cy
        rect metal2 $ca [expr {$cy - 0.16}] $xa [expr {$cy + 0.16}]
        rect metal2 $xb [expr {$cy - 0.16}] $cb [expr {$cy + 0.16}]
        terminal $neta $ca $cy
        terminal $netb $cb $cy
    } else {
        set ya [expr {$cy - $half + 0.3}]
        set yb [expr {$cy + $half - 0.3}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            if {$k % 2 == 0} { via1 $xs $ya } else { via1 $xs $yb }
        }
        set xfirst [expr {$cx - $nf / 2.0 * $pitch}]
        set xlast [expr {$cx + $nf / 2.0 * $pitch}]
        rect metal2 $ca [expr {$ya - 0.16}] $xlast [expr {$ya + 0.16}]
        rect metal2 [expr {$xfirst + $pitch}] [expr {$yb - 0.16}] $cb [expr {$yb + 0.16}]
        terminal $neta $ca $ya
        terminal $netb $cb $yb
    }
    return [list $left $right $bottom $top $cx $cy]
}

# tie a guard ring side, drawn with its vias, to the column above or below it
proc ringtie {net x y} {
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    column $net $x $y
}

# place one unit of the bias family: pfet 8/0.5 as the middle gate of a three-gate strip
# Strips 0 and 1 are the source and strips 2 and 3 the drain, so the left dummy is shorted on the
# source and the right one on the drain. Each dummy gate joins its outer strip on metal1.
# Returns the box, the source and drain via heights and the gate via.
proc unit {name x y side args} {
    set p [sky130::sky130_fd_pr__pfet_01v8_defaults]
    foreach {key value} $args { dict set p $key $value }
    dict set p w 8
    dict set p l 0.5
    dict set p nf 3
    dict set p topc [expr {$side eq "top"}]
    dict set p botc [expr {$side eq "bottom"}]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name {*}$p
    lassign [box values] x1 y1 x2 y2
    set left [expr {$x1 / 200.0}]
    set right [expr {$x2 / 200.0}]
    set bottom [expr {$y1 / 200.0}]
    set top [expr {$y2 / 200.0}]
    set cx [expr {($left + $right) / 2.0}]
    set cy [expr {($bottom + $top) / 2.0}]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set shift [expr {-0.18 * $sign}]
    set lo [expr {$cy - 4 + $shift}]
    set hi [expr {$cy + 4 + $shift}]
    set pad [expr {$cy + $sign * 4.14}]
    set ya [expr {$lo + 0.3}]
    set yb [expr {$hi - 0.3}]
    set strips {}
    foreach k {0 1 2 3} { lappend strips [expr {$cx + ($k - 1.5) * 0.79}] }
    lassign $strips s0 s1 s2 s3

    # dummy gates to their outer strips
    set edge [expr {$sign > 0 ? $hi - 0.2 : $lo + 0.2}]
    set far [expr {$pad + $sign * 0.115}]
    rect metal1 [expr {$s0 - 0.115}] $edge [expr {$s0 + 0.115}] $far
    rect metal1 [expr {$s0 - 0.115}] [expr {$pad - 0.115}] [expr {$cx - 0.56}] [expr {$pad + 0.115}]
    rect metal1 [expr {$s3 - 0.115}] $edge [expr {$s3 + 0.115}] $far
    rect metal1 [expr {$cx + 0.56}] [expr {$pad - 0.115}] [expr {$s3 + 0.115}] [expr {$pad + 0.115}]

    # gate pad grown away from the strip for its via
    set vy [expr {$pad + $sign * 0.12}]
    rect metal1 [expr {$cx - 0.23}] [expr {$pad - 0.115}] [expr {$cx + 0.23}] [expr {$pad + 0.115}]
    rect metal1 [expr {$cx - 0.23}] $pad [expr {$cx + 0.23}] [expr {$vy + $sign * 0.24}]
    via1 $cx $vy

    # source strips joined low, drain strips high
    via1 $s0 $ya
    via1 $s1 $ya
    via1 $s2 $yb
    via1 $s3 $yb
    rect metal2 [expr {$s0 - 0.13}] [expr {$ya - 0.16}] [expr {$s1 + 0.13}] [expr {$ya + 0.16}]
    rect metal2 [expr {$s2 - 0.13}] [expr {$yb - 0.16}] [expr {$s3 + 0.13}] [expr {$yb + 0.16}]
    return [list $left $right $bottom $top $cx $cy $ya $yb $vy]
}

# place a row from x at y and return the devices
proc place {x y gap list} {
    global gateside
    set row {}
    foreach {type name w l nf side pins} $list {
        set gateside $side
        set extra {}
        if {$name in {xmin xmop}} { set extra {viagt 100} }
        if {$name in {xdl xdr}} { set extra {viagb 100} }
        if {$type eq "punit"} {
            set d [unit $name $x $y $side]
            lassign $d - - - - cx - ya yb vy
            lassign $pins neta netb netg
            terminal $neta [expr {$cx - 0.79}] $ya
            terminal $netb [expr {$cx + 0.79}] $yb
            terminal $netg $cx $vy
        } else {
            set d [mos $type $name $w $l $nf $x $y $pins {*}$extra]
        }
        set x [expr {[lindex $d 1] + $gap}]
        dict set row $name $d
    }
    return $row
}

proc top_of {row} {
    set t -1e9
    dict for {name d} $row { set t [expr {max($t, [lindex $d 3])}] }
    return $t
}

# Nets with a bar stay out of the channel. The preamp nodes, stage and OUT run on metal3 bars
# between the pfet row and the load row above it, the tail on one bar through the pfet row.
foreach net {dp dm stage OUT tail VSS_top enb_top} { set bar($net) 0 }
set gap 0.3

# power-down nfet, then the bias family under the channel
set nrow [place -10 0 $gap {
    nfet xmin 0.42 0.5 1 top {VSS enb EN}
}]
lassign [dict get $nrow xmin] left right bottom top
ringtie VSS [expr {$left + 0.35}] [expr {$top - 0.265}]

# The reference unit comes first, so that the ts bar stops short of it.
set tail_units 9
set family xmref
for {set k 1} {$k <= $tail_units} {incr k} { lappend family xmtail$k }
set frow {}
set fx [expr {$right + 2.0}]
foreach name $family {
    set extra [expr {$name eq "xmref" ? {viagb 100} : {}}]
    set d [unit $name $fx 0 top {*}$extra]
    dict set frow $name $d
    set fx [expr {[lindex $d 1] + $gap}]
}
lassign [dict get $frow xmref] fleft - fbottom - rcx - fya fyb fvy
lassign [dict get $frow xmtail1] - - - - t1cx
lassign [dict get $frow xmtail$tail_units] - fright - - tlcx
set ftop [top_of $frow]
rect nwell $fleft $fbottom $fright $ftop

# family bars: sources low, drains high, gates above the strips
rect metal2 [expr {$rcx - 1.315}] [expr {$fya - 0.16}] [expr {$tlcx + 1.315}] [expr {$fya + 0.16}]
rect metal2 [expr {$t1cx + 0.265}] [expr {$fyb - 0.16}] [expr {$tlcx + 1.315}] [expr {$fyb + 0.16}]
rect metal2 [expr {$rcx - 0.13}] [expr {$fvy - 0.16}] [expr {$tlcx + 0.13}] [expr {$fvy + 0.16}]
rect metal2 [expr {$rcx + 0.66}] $fyb [expr {$rcx + 0.92}] $fvy

# family guard rings through the well, tied once at the reference
rect via1 [expr {$rcx - 0.16}] [expr {$fbottom + 0.135}] [expr {$rcx + 0.16}] [expr {$fbottom + 0.395}]
rect metal2 [expr {$rcx - 0.13}] [expr {$fbottom + 0.135}] [expr {$rcx + 0.13}] $fya

set nrow [dict merge $nrow $frow]
set nrow_top [top_of $nrow]

# one column a family net, on the first three tail units
lassign [dict get $frow xmtail1] - - - - x1
lassign [dict get $frow xmtail2] - - - - x2
lassign [dict get $frow xmtail3] - - - - x3
column VDD [expr {$x1 - 0.79}] $fya
column IB $x2 $fvy
column ts [expr {$x3 + 0.79}] $fyb

# channel tracks, top to bottom
set nets {VDD IB ts INP INM EN enb VSS}
set pitch 0.8
set ybase [expr {$nrow_top + 0.8}]
set k [llength $nets]
foreach net $nets {
    incr k -1
    set track($net) [expr {$ybase + $k * $pitch}]
}
set prow_bottom [expr {$ybase + [llength $nets] * $pitch + 0.4}]

# pfet row: stage devices, input quad with dummies, tail switch next to the quad, then bias
# The dummies keep no strip terminals, so that the tail bar can cross them.
set prow [place -10 $prow_bottom $gap {
    pfet xmss 0.42 0.15 1 bottom {VDD stage EN}
    pfet xmop 0.84 0.5 1 top {VDD OUT stage}
    punit xmgp 8 0.5 3 bottom {VDD stage IB}
    pfet xdl 10 0.5 2 bottom {{} {} VDD}
    pfet xmp1 30 0.5 6 bottom {tail dp INP}
    pfet xmm1 30 0.5 6 bottom {tail dm INM}
    pfet xmm2 30 0.5 6 bottom {tail dm INM}
    pfet xmp2 30 0.5 6 bottom {tail dp INP}
    pfet xdr 10 0.5 2 bottom {{} {} VDD}
    pfet xmten 24 0.3 6 bottom {tail ts enb}
    pfet xmsb 0.42 0.15 1 bottom {VDD IB EN}
    pfet xmip 0.42 0.5 1 bottom {VDD enb EN}
}]

# tie the dummies to their guard rings
foreach name {xdl xdr} {
    lassign [dict get $prow $name] left right bottom top cx cy
    ringtie VDD $cx [expr {$bottom + 0.265}]
    rect metal2 [expr {$cx - 0.2}] [expr {$bottom + 0.1}] [expr {$cx + 0.2}] [expr {$cy + 2.36}]
}

# one well over the whole row
set l0 1e9
set r0 -1e9
set b0 1e9
dict for {name d} $prow {
    set l0 [expr {min($l0, [lindex $d 0])}]
    set r0 [expr {max($r0, [lindex $d 1])}]
    set b0 [expr {min($b0, [lindex $d 2])}]
}
set t0 [top_of $prow]
rect nwell $l0 $b0 $r0 $t0

# bars over the pfet row, then the load row centred over the quad
lassign [dict get $prow xmp1] qleft
lassign [dict get $prow xmp2] - qright
lassign [dict get $prow xmp1] - - - - - qcy
# The tail bar sits 0.05 above the source strips to clear the gate vias below it.
set bar(tail) [expr {$qcy - 2.5 + 0.35}]
set bar(dp) [expr {$t0 + 0.7}]
set bar(stage) $bar(dp)
# OUT runs between the preamp nodes, because dp swings against dm and their coupling slows dm.
set bar(OUT) [expr {$bar(dp) + 0.8}]
set bar(dm) [expr {$bar(OUT) + 0.8}]
set urow_bottom [expr {$bar(dm) + 0.7}]

# output device above the stage pfets, gain device and loads centred over the quad
# The gain device sits with the loads to keep dm short.
set urow [place [expr {$l0 - 0.05}] $urow_bottom $gap {
    nfet xmon 0.42 0.15 1 bottom {VSS_top OUT stage}
}]
set loads {
    nfet xmgn 4 0.15 1 bottom {VSS_top stage dm}
    nfet xmcm 0.42 0.15 1 top {VSS_top dm enb_top}
    nfet xmxm 0.97 3 1 bottom {VSS_top dm dp}
    nfet xmdm 0.42 1.4 1 bottom {VSS_top dm dm}
    nfet xmdp 0.9 3 1 bottom {VSS_top dp dp}
    nfet xmxp 0.42 1.75 1 bottom {VSS_top dp dm}
    nfet xmcp 0.42 0.15 1 top {VSS_top dp enb_top}
}
set width 0
foreach {type name w l nf side pins} $loads {
    set width [expr {$width + ($l < 1 ? 2.0 : $l + 1.85) + $gap}]
}
set urow [dict merge $urow [place [expr {($qleft + $qright - $width + $gap) / 2.0}] $urow_bottom $gap $loads]]
set t1 [top_of $urow]
set bar(VSS_top) [expr {$t1 + 0.5}]
set bar(enb_top) [expr {$bar(VSS_top) + 0.8}]

# links to bars on metal2 risers
# A riser next to a via of its own net joins that via on metal2, because overlapping via2 boxes leave
# cuts without enclosure.
foreach link $links {
    lassign $link net x y
    set by $bar($net)
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $by
    set near ""
    if {[info exists vias($net)]} {
        foreach v $vias($net) { if {abs($v - $x) < 0.6} { set near $v } }
    }
    if {$near ne ""} {
        rect metal2 $x [expr {$by - 0.2}] $near [expr {$by + 0.2}]
    } else {
        via2 $x $by
        lappend vias($net) $x
    }
    lappend reach($net) $x
}

# far-left columns take the load row's ground and clamp gate down to the channel
set xv [expr {$l0 - 0.8}]
set xe [expr {$l0 - 1.6}]
lappend reach(VSS_top) $xv
lappend reach(enb_top) $xe
foreach {net x} [list VSS $xv enb $xe] {
    rect metal3 [expr {$x - 0.2}] $track($net) [expr {$x + 0.2}] $bar(${net}_top)
    via3 $x $track($net)
    lappend span($net) $x
}

# bars
foreach net [array names reach] {
    set xs [lsort -real $reach($net)]
    set y $bar($net)
    rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
}

# check that stage and dp, which share a height, stay apart
set stage_end [lindex [lsort -real $reach(stage)] end]
set dp_start [lindex [lsort -real $reach(dp)] 0]
if {$stage_end + 0.7 > $dp_start} { puts "bar clash: stage to $stage_end, dp from $dp_start" }

# check for risers of different nets that come too close
set n [llength $links]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $links $i] na xa ya
    set lo_a [expr {min($ya, $bar($na))}]
    set hi_a [expr {max($ya, $bar($na))}]
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        lassign [lindex $links $j] nb xb yb
        if {$na eq $nb || abs($xa - $xb) >= 0.5} continue
        set lo_b [expr {min($yb, $bar($nb))}]
        set hi_b [expr {max($yb, $bar($nb))}]
        if {$lo_a < $hi_b + 0.3 && $lo_b < $hi_a + 0.3} { puts "riser clash: $na at $xa, $nb at $xb" }
    }
}

# columns to tracks
foreach c $columns {
    lassign $c net cx cy
    set ty $track($net)
    rect metal3 [expr {$cx - 0.2}] $cy [expr {$cx + 0.2}] $ty
    via3 $cx $ty
    lappend span($net) $cx
}
foreach net $nets {
    set xs [lsort -real $span($net)]
    rect metal4 [expr {[lindex $xs 0] - 0.2}] [expr {$track($net) - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$track($net) + 0.2}]
}

# check for crossing columns
set n [llength $columns]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $columns $i] na xa ya
    set lo_a [expr {min($ya, $track($na))}]
    set hi_a [expr {max($ya, $track($na))}]
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        lassign [lindex $columns $j] nb xb yb
        if {abs($xa - $xb) >= ($na eq $nb ? 0.75 : 0.7)} continue
        set lo_b [expr {min($yb, $track($nb))}]
        set hi_b [expr {max($yb, $track($nb))}]
        if {$na eq $nb} {
            # fill between close columns of one net, which would leave a notch
            set lo [expr {max($lo_a, $lo_b)}]
            set hi [expr {min($hi_a, $hi_b)}]
            if {$lo < $hi} { rect metal3 [expr {min($xa, $xb) - 0.2}] $lo [expr {max($xa, $xb) + 0.2}] $hi }
        } elseif {$lo_a < $hi_b + 0.3 && $lo_b < $hi_a + 0.3} {
            puts "column clash: $na at $xa, $nb at $xb"
        }
    }
}

# ports on the tracks, OUT on its bar
set index 0
foreach net {VDD VSS EN INP INM IB OUT} {
    if {$net eq "OUT"} {
        set xl [lindex [lsort -real $reach(OUT)] 0]
        set y $bar(OUT)
        rect metal3 [expr {$xl - 0.2}] [expr {$y - 0.2}] [expr {$xl + 0.2}] [expr {$y + 0.2}]
        label $net c metal3
    } else {
        set xl [lindex [lsort -real $span($net)] 0]
        rect metal4 [expr {$xl - 0.2}] [expr {$track($net) - 0.2}] [expr {$xl + 0.2}] [expr {$track($net) + 0.2}]
        label $net c metal4
    }
    port make [incr index]
}

puts "comparator: [expr {$r0 - $l0 + 1.8}] um wide, [expr {$bar(enb_top) + 0.2}] um tall"
select clear
save comparator
writeall force
quit -noprompt

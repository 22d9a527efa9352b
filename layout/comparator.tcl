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

    # gate pads face the channel: bottom for pfet, top for nfet
    # Bars join the pads on both sides, because a lone short-gate pad is under the m1 area rule.
    set offset [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set pad [expr {$cy - $half - $offset}]
    set far [expr {$cy + $half + $offset}]
    if {$type eq "pfet"} {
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
    column $netg $cx $vy

    # source and drain strips
    if {$nf == 1} {
        set xa [expr {$cx - $pitch / 2.0}]
        set xb [expr {$cx + $pitch / 2.0}]
        via1 $xa $cy
        via1 $xb $cy
        rect metal2 $ca [expr {$cy - 0.16}] $xa [expr {$cy + 0.16}]
        rect metal2 $xb [expr {$cy - 0.16}] $cb [expr {$cy + 0.16}]
        column $neta $ca $cy
        column $netb $cb $cy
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
        column $neta $ca $ya
        column $netb $cb $yb
    }
    return [list $left $right $bottom $top $cx $cy]
}

# tie a guard ring side, drawn with its vias, to the column above or below it
proc ringtie {net x y} {
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    column $net $x $y
}

# load row
set gap 0.3
set x 2.5
set row {}
foreach {type name w l nf pins} {
    nfet xmcm 0.42 0.15 1 {VSS dm enb}
    nfet xmxm 0.96 3 1 {VSS dm dp}
    nfet xmdm 0.42 1.4 1 {VSS dm dm}
    nfet xmdp 0.9 3 1 {VSS dp dp}
    nfet xmxp 0.46 1.4 1 {VSS dp dm}
    nfet xmcp 0.42 0.15 1 {VSS dp enb}
    nfet xmgn 4 0.15 1 {VSS stage dm}
    nfet xmon 0.42 0.15 1 {VSS OUT stage}
    nfet xmin 0.42 0.5 1 {VSS enb EN}
} {
    set extra {}
    if {$name eq "xmin"} { set extra {viagt 100} }
    set d [mos $type $name $w $l $nf $x 0 $pins {*}$extra]
    set x [expr {[lindex $d 1] + $gap}]
    lappend row $d
}
set nrow_top 0
foreach d $row { set nrow_top [expr {max($nrow_top, [lindex $d 3])}] }
lassign [lindex $row end] left right bottom top
ringtie VSS [expr {$left + 0.35}] [expr {$top - 0.265}]

# channel tracks, top to bottom
set nets {VDD IB ts INP INM tail dp dm stage OUT EN enb VSS}
set pitch 0.8
set ybase [expr {$nrow_top + 0.8}]
set k [llength $nets]
foreach net $nets {
    incr k -1
    set track($net) [expr {$ybase + $k * $pitch}]
}
set prow_bottom [expr {$ybase + [llength $nets] * $pitch + 0.4}]

# input quad with dummies, then tail, switch, mirror and output
set x -2
set prow {}
foreach {type name w l nf pins} {
    pfet xdl 10 0.5 2 {VDD VDD VDD}
    pfet xmp1 30 0.5 6 {tail dp INP}
    pfet xmm1 30 0.5 6 {tail dm INM}
    pfet xmm2 30 0.5 6 {tail dm INM}
    pfet xmp2 30 0.5 6 {tail dp INP}
    pfet xdr 10 0.5 2 {VDD VDD VDD}
    pfet xmtail 63 0.5 12 {VDD ts IB}
    pfet xmten 24 0.3 6 {ts tail enb}
    pfet xmref 8 0.5 2 {VDD IB IB}
    pfet xmgp 3.2 0.5 1 {VDD stage IB}
    pfet xmop 0.84 0.5 1 {VDD OUT stage}
    pfet xmsb 0.42 0.15 1 {VDD IB EN}
    pfet xmss 0.42 0.15 1 {VDD stage EN}
    pfet xmip 0.42 0.5 1 {VDD enb EN}
} {
    set extra {}
    if {$name in {xdl xdr}} { set extra {viagb 100} }
    set d [mos $type $name $w $l $nf $x $prow_bottom $pins {*}$extra]
    set x [expr {[lindex $d 1] + $gap}]
    lappend prow $d
    if {$name in {xdl xdr}} {
        lassign $d left right bottom top cx cy
        ringtie VDD $cx [expr {$bottom + 0.265}]
        rect metal2 [expr {$cx - 0.2}] [expr {$bottom + 0.1}] [expr {$cx + 0.2}] [expr {$cy - 2.865}]
    }
}

# one well over the whole row
set l0 [lindex [lindex $prow 0] 0]
set r0 [lindex [lindex $prow end] 1]
set b0 1e9
set t0 -1e9
foreach d $prow {
    set b0 [expr {min($b0, [lindex $d 2])}]
    set t0 [expr {max($t0, [lindex $d 3])}]
}
rect nwell $l0 $b0 $r0 $t0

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

# ports on the tracks
set index 0
foreach net {VDD VSS EN INP INM IB OUT} {
    set xs [lsort -real $span($net)]
    set xl [lindex $xs 0]
    rect metal4 [expr {$xl - 0.2}] [expr {$track($net) - 0.2}] [expr {$xl + 0.2}] [expr {$track($net) + 0.2}]
    label $net c metal4
    port make [incr index]
}

puts "comparator: [expr {$r0 - $l0}] um wide, [expr {$t0}] um tall"
select clear
save comparator
writeall force
quit -noprompt

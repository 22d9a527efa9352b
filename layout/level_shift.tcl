# level shifter layout
load level_shift
snap internal
puts "level_shift: placing devices"

# paint helpers in microns
proc i {v} { return [expr {int(round($v * 200))}] }
proc rect {layer x1 y1 x2 y2} {
    box [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}
proc via1 {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
# li tab off a guard ring, up to metal1
proc tab {x1 y1 x2 y2 cx cy} {
    rect locali $x1 $y1 $x2 $y2
    rect metal1 [expr {$cx - 0.2}] [expr {$cy - 0.2}] [expr {$cx + 0.2}] [expr {$cy + 0.2}]
    rect viali [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
}
proc hwire {layer x1 x2 y w} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $w / 2.0}]
}
proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}

# place a generated device centred at cx cy
proc place {device name params cx cy} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    set b [box values]
    set w [expr {[lindex $b 2] - [lindex $b 0]}]
    set h [expr {[lindex $b 3] - [lindex $b 1]}]
    move to [expr {[i $cx] - $w / 2}] [expr {[i $cy] - $h / 2}]
    select clear
}

# divider array
# Fourteen 30k units, dummies at both ends. Units 1-4 are the upper units of dividers A-D,
# 5-8 their lower units and 9-12 their middle units, so each lower unit sits on its own
# divider's centroid and each comparator's two dividers (B C push, A D pull) share the array centre.
set pitch 1.89
set res [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set res l 130
dict set res nx 14
place sky130_fd_pr__res_high_po_1p41 rdiv $res 0 0
proc ux {u} { return [expr {($u - 6.5) * 1.89}] }
set padtop 66.0
set ytop {CMDU 69.5 SNSU 70.7 CMDD 71.9 SNSD 73.1 VCMD 74.3 VSNS 75.5}
set ybot {cd1 -69.5 cu1 -70.7 su1 -71.9 sd1 -73.1 fcd -74.3 fcu -75.5 fsu -76.7 fsd -77.9}
set top {1 VCMD 2 VCMD 3 VSNS 4 VSNS 5 CMDD 6 CMDU 7 SNSU 8 SNSD 9 CMDD 10 CMDU 11 SNSU 12 SNSD}
set bot {1 cd1 2 cu1 3 su1 4 sd1 5 fcd 6 fcu 7 fsu 8 fsd 9 cd1 10 cu1 11 su1 12 sd1}

# stub each unit end to its track
puts "level_shift: wiring the divider array"
foreach {u net} $top {
    set y [dict get $ytop $net]
    via1 [ux $u] $padtop
    vwire metal2 [ux $u] $padtop $y 0.4
    via2 [ux $u] $y
}
foreach {u net} $bot {
    set y [dict get $ybot $net]
    via1 [ux $u] -$padtop
    vwire metal2 [ux $u] -$padtop $y 0.4
    via2 [ux $u] $y
}

# run the tracks
set span {}
foreach {u net} [concat $top $bot] { dict lappend span $net [ux $u] }
dict lappend span SNSU 18.0
dict lappend span CMDD 16.0
dict lappend span fcd 6.35
dict lappend span fcu 7.45
dict lappend span fsu 8.55
dict lappend span fsd 9.65
dict lappend span VCMD -16.0
dict lappend span VSNS -16.0
foreach {net y} [concat $ytop $ybot] {
    set xs [dict get $span $net]
    hwire metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] $y 0.5
}

# tie the dummies and the ring to VSS
foreach y [list $padtop -$padtop] {
    tab -14.4 [expr {$y - 0.2}] -13.5 [expr {$y + 0.2}] -14.115 $y
    hwire metal1 -14.35 [ux 0] $y 0.5
    tab 13.5 [expr {$y - 0.2}] 14.4 [expr {$y + 0.2}] 14.115 $y
    hwire metal1 14.35 [ux 13] $y 0.5
}
tab -14.4 -60.2 -13.5 -59.8 -14.115 -60.0
via1 -14.115 -60.0

# foot switches
# Two 5 um fingers a foot, sources shared. L 0.26 keeps every gate contact on top.
set nft [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set nft w 5
dict set nft l 0.26
dict set nft nf 8
dict set nft botc 0
set ncx 8.0
set ncy -84.0
place sky130_fd_pr__nfet_01v8 nfoot $nft $ncx $ncy
foreach n {0 2 4 6 8} {
    set x [expr {$ncx + ($n - 4) * 0.55}]
    rect locali [expr {$x - 0.085}] [expr {$ncy - 3.1}] [expr {$x + 0.085}] [expr {$ncy - 2.5}]
}
foreach {n net} {1 fcd 3 fcu 5 fsu 7 fsd} {
    set x [expr {$ncx + ($n - 4) * 0.55}]
    via1 $x [expr {$ncy + 1.0}]
    vwire metal2 $x [expr {$ncy + 1.0}] [dict get $ybot $net] 0.4
    via2 $x [dict get $ybot $net]
}
tab [expr {$ncx - 3.5}] [expr {$ncy - 0.2}] [expr {$ncx - 2.7}] [expr {$ncy + 0.2}] [expr {$ncx - 3.3}] $ncy
via1 [expr {$ncx - 3.3}] $ncy
hwire metal2 -14.115 [expr {$ncx - 3.3}] $ncy 0.4
vwire metal2 -14.115 $ncy -60.0 0.4

# enable line from the foot gates to the park device
set yen [expr {$ncy + 2.62}]
hwire metal1 [expr {$ncx - 2.07}] 22.2 $yen 0.23
via1 22.0 $yen
via2 22.0 $yen
vwire metal3 22.0 $yen 96.6 0.4

# shift sources
# One strip of fifteen gates a row, with a dummy at each end. Nodes 1, 4, 7, 10, 13 and 16
# end the five stacks of three; push and pull swap between the rows about the strip centre.
puts "level_shift: placing the shift sources"
set pft [sky130::sky130_fd_pr__pfet_01v8_defaults]
dict set pft w 4
dict set pft l 1
dict set pft nf 17
dict set pft m 2
dict set pft poverlap 1
set pcy 86.0
place sky130_fd_pr__pfet_01v8 pshift $pft 0 $pcy
proc nx {n} { return [expr {($n - 8.5) * 1.29}] }
set rowa {0 P 1 P 4 V 7 L 10 V 13 P 16 V 17 V}
set rowb {0 L 1 L 4 V 7 P 10 V 13 L 16 V 17 V}
set busa [dict create V [expr {$pcy - 1.0}] P [expr {$pcy - 2.3}] L [expr {$pcy - 3.6}]]
set busb [dict create V [expr {$pcy + 1.0}] P [expr {$pcy + 2.3}] L [expr {$pcy + 3.6}]]
foreach {n net} $rowa {
    rect metal1 [expr {[nx $n] - 0.16}] [expr {[dict get $busa $net] - 0.25}] [expr {[nx $n] + 0.16}] [expr {[dict get $busa $net] + 0.25}]
    rect via1 [expr {[nx $n] - 0.13}] [expr {[dict get $busa $net] - 0.13}] [expr {[nx $n] + 0.13}] [expr {[dict get $busa $net] + 0.13}]
}
foreach {n net} $rowb {
    rect metal1 [expr {[nx $n] - 0.16}] [expr {[dict get $busb $net] - 0.25}] [expr {[nx $n] + 0.16}] [expr {[dict get $busb $net] + 0.25}]
    rect via1 [expr {[nx $n] - 0.13}] [expr {[dict get $busb $net] - 0.13}] [expr {[nx $n] + 0.13}] [expr {[dict get $busb $net] + 0.13}]
}
foreach {net x} {L 16.0 P 18.0 V 20.0} {
    foreach bus [list $busa $busb] {
        hwire metal2 [expr {[nx 0] - 0.3}] [expr {$x + 0.2}] [dict get $bus $net] 0.5
        via2 $x [dict get $bus $net]
    }
}
vwire metal3 16.0 [dict get $busb L] [dict get $ytop CMDD] 0.4
via2 16.0 [dict get $ytop CMDD]
vwire metal3 18.0 [dict get $busb P] [dict get $ytop SNSU] 0.4
via2 18.0 [dict get $ytop SNSU]

# tie the n-well ring to the supply buses
foreach net {V} {
    foreach bus [list $busa $busb] {
        set y [dict get $bus $net]
        tab 11.45 [expr {$y - 0.2}] 12.3 [expr {$y + 0.2}] 12.1 $y
        via1 12.1 $y
    }
}

# gate bar, dummies to VDD
rect metal1 -9.51 [expr {$pcy + 4.525}] 9.51 [expr {$pcy + 4.755}]
foreach c {0 16} {
    set x [expr {($c - 8) * 1.29}]
    rect metal1 [expr {$x - 0.23}] [expr {$pcy + 4.525}] [expr {$x + 0.23}] [expr {$pcy + 5.9}]
    tab [expr {$x - 0.2}] [expr {$pcy + 5.1}] [expr {$x + 0.2}] [expr {$pcy + 5.9}] $x [expr {$pcy + 5.65}]
}
rect metal1 -0.2 [expr {$pcy + 4.525}] 0.2 [expr {$pcy + 5.05}]
rect via1 -0.13 [expr {$pcy + 4.6}] 0.13 [expr {$pcy + 4.86}]
vwire metal2 0 [expr {$pcy + 4.55}] 94.79 0.4

# power-down park
set pk [sky130::sky130_fd_pr__pfet_01v8_defaults]
dict set pk botc 0
place sky130_fd_pr__pfet_01v8 ppark $pk 13.0 95.0
rect locali 12.2 94.7 12.8 94.94
rect metal1 13.06 94.56 13.41 95.03
rect via1 13.105 94.66 13.365 94.92
hwire metal2 -8.0 13.41 94.79 0.5
tab 13.7 94.9 14.5 95.2 14.3 95.05
via1 14.3 95.05
hwire metal2 14.1 20.2 95.05 0.4
via2 20.0 95.05
vwire metal3 20.0 [dict get $busa V] 95.05 0.4
rect metal1 12.84 95.235 13.16 95.9
rect via1 12.87 95.5 13.13 95.76
vwire metal2 13.0 95.5 96.75 0.32
hwire metal2 12.84 22.2 96.6 0.3
via2 22.0 96.6

# ports
puts "level_shift: labelling ports"
set ports [list \
    VDD metal3 20.0 92.0 \
    VSS metal2 -14.115 -80.0 \
    EN metal3 22.0 0.0 \
    VCMD metal3 -15.5 [dict get $ytop VCMD] \
    VSNS metal3 -15.5 [dict get $ytop VSNS] \
    IBLS metal2 -7.5 94.79 \
    CMDU metal3 [ux 6] [dict get $ytop CMDU] \
    SNSU metal3 [ux 7] [dict get $ytop SNSU] \
    CMDD metal3 [ux 5] [dict get $ytop CMDD] \
    SNSD metal3 [ux 8] [dict get $ytop SNSD]]
set index 1
foreach {name layer x y} $ports {
    box [i [expr {$x - 0.1}]] [i [expr {$y - 0.1}]] [i [expr {$x + 0.1}]] [i [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
    incr index
}

select top cell
drc check
drc catchup
puts "level_shift: [drc listall count total] Magic DRC errors"
save level_shift
catch {cellname delete (UNNAMED)}
writeall force
puts "level_shift: saved"
quit -noprompt

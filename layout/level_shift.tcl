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
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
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
dict lappend span SNSU 59.9
dict lappend span CMDD 57.5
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

# shift segments
# Twenty-six rows of six master units, push and pull rows in the order LPPL repeated, with the
# steered segments in the middle rows. A half segment is two rows in series, its upper row's
# drain jogging up to its lower row's source. Each unit is its own three-gate strip with a dummy
# gate each side, which puts 0.29 + 1 + 0.29 = 1.58 um of diffusion on both sides of the unit gate
# (its sa and sb). The rings of neighbouring units overlap.
puts "level_shift: placing the shift segments"
set ux0 24.0
set uy0 -49.0
set upx 5.01
set upy 5.31
set xjog 51.5
proc urow {r} { return [expr {$::uy0 + $r * $::upy}] }
set unit [sky130::sky130_fd_pr__pfet_01v8_defaults]
dict set unit w 4
dict set unit l 1
dict set unit nf 3
dict set unit botc 0
# row, side, segment, with a and b the upper and lower rows of a half segment
# Row 23 runs beside the tap tracks, so it is an upper half row with no switch pair whose pads
# could meet a track where it crosses the buses.
set rows {
    0 L 4  1 P h2a  2 P h2b  3 L 5  4 L 6  5 P 4  6 P 5  7 L 7  8 L 3  9 P 1  10 P 2  11 L h1a  12 L h1b
    13 P h1a  14 P h1b  15 L 2  16 L 1  17 P 3  18 P 6  19 L 8  20 L 9  21 P 7  22 P 8  23 L h2a  24 L h2b  25 P 9
}
foreach {r side seg} $rows {
    set y [urow $r]
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {$ux0 + $k * $upx}]
        place sky130_fd_pr__pfet_01v8 [string tolower $side]s${seg}u$k $unit $x $y

        # tie each dummy's gate and outer diffusion to the unit node beside it, so it is off and LVS drops it
        rect metal1 [expr {$x - 2.05}] [expr {$y - 2.18}] [expr {$x - 0.53}] [expr {$y - 1.88}]
        rect metal1 [expr {$x + 0.53}] [expr {$y - 2.18}] [expr {$x + 2.05}] [expr {$y - 1.88}]
        rect metal1 [expr {$x - 2.05}] [expr {$y + 1.6}] [expr {$x - 1.5}] [expr {$y + 2.255}]
        rect metal1 [expr {$x + 1.5}] [expr {$y + 1.6}] [expr {$x + 2.05}] [expr {$y + 2.255}]

        # gate up to the row's gate line
        via1 $x [expr {$y + 2.15}]

        # chain to the next unit
        if {$k < 5} {
            rect metal1 [expr {$x + 1.82}] [expr {$y - 0.9}] [expr {$x + $upx - 1.82}] [expr {$y - 0.6}]
        }
    }

    # first source to the ring, or to the upper row's drain in a half segment's lower row
    set x0 [expr {$ux0 - 2.505}]
    rect metal1 [expr {$x0 - 0.15}] [expr {$y - 0.9}] [expr {$ux0 - 1.82}] [expr {$y - 0.6}]
    if {[string match h*b $seg]} {
        via1 [expr {$ux0 - 2.4}] [expr {$y - 0.75}]
        hwire metal2 [expr {$ux0 - 2.6}] [expr {$xjog + 0.2}] [expr {$y - 0.75}] 0.4
        vwire metal2 $xjog [expr {$y - 0.75}] [expr {$y - $upy - 1.5}] 0.4
    } else {
        rect viali [expr {$x0 - 0.085}] [expr {$y - 0.835}] [expr {$x0 + 0.085}] [expr {$y - 0.665}]
    }
    hwire metal2 20.4 [expr {$ux0 + 5 * $upx + 0.2}] [expr {$y + 2.15}] 0.4
}

# steering pairs
# One two-finger switch a segment, on its lower row: tap finger on the left, dump finger on the
# right, the segment node between them. A push segment taps SNSU and dumps into CMDD, a pull
# segment the reverse. The stubs run right on metal2 to the metal4 buses. CMDD, the pull
# comparator's moving tap, takes the first bus with 2 um of space beside it, because its
# capacitance adds to the pull delay.
puts "level_shift: placing the steering pairs"
set xs 54.5
set bus {CMDD 57.5 SNSU 59.9 VSS 62.3 VDD 63.2 ku0 64.1 gu0 65.0 ku1 65.9 gu1 66.8 kd0 67.7 gd0 68.6 kd1 69.5 gd1 70.4
    kuh 71.3 guh 72.2 kdh 73.1 gdh 74.0}
proc tobus {x y net} {
    set bx [dict get $::bus $net]
    hwire metal2 $x [expr {$bx + 0.2}] $y 0.4
    via2 $bx $y
    via3 $bx $y
    dict lappend ::busreach $net $y
}
set pair [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set pair w 0.42
dict set pair l 0.5
dict set pair nf 2
dict set pair botc 0
set steer {P 1 ku0 gu0 P 2 ku1 gu1 P 3 ku1 gu1 P h1b kuh guh L 1 kd0 gd0 L 2 kd1 gd1 L 3 kd1 gd1 L h1b kdh gdh}
foreach {r side seg} $rows {
    set y [urow $r]

    # upper row of a half segment: drain up to the lower row
    if {[string match h*a $seg]} {
        rect metal1 [expr {$ux0 + 5 * $upx + 1.82}] [expr {$y - 1.65}] [expr {$xjog + 0.19}] [expr {$y - 1.35}]
        via1 $xjog [expr {$y - 1.5}]
        continue
    }

    place sky130_fd_pr__nfet_01v8 [string tolower $side]w$seg $pair $xs $y
    set gates {VDD VSS}
    foreach {s n k g} $steer { if {$s eq $side && $n eq $seg} { set gates [list $k $g] } }
    set taps [expr {$side eq "P" ? {SNSU CMDD} : {CMDD SNSU}}]

    # segment node from the last unit
    rect metal1 [expr {$ux0 + 5 * $upx + 1.82}] [expr {$y - 1.65}] [expr {$xs + 0.115}] [expr {$y - 1.35}]
    rect metal1 [expr {$xs - 0.115}] [expr {$y - 1.65}] [expr {$xs + 0.115}] [expr {$y - 0.2}]

    # tap and dump drains
    rect metal1 [expr {$xs - 0.905}] [expr {$y - 1.0}] [expr {$xs - 0.675}] [expr {$y - 0.2}]
    via1 [expr {$xs - 0.79}] [expr {$y - 1.0}]
    tobus [expr {$xs - 0.79}] [expr {$y - 1.0}] [lindex $taps 0]
    rect metal1 [expr {$xs + 0.675}] [expr {$y - 2.2}] [expr {$xs + 0.905}] [expr {$y - 0.2}]
    via1 [expr {$xs + 0.79}] [expr {$y - 2.2}]
    tobus [expr {$xs + 0.79}] [expr {$y - 2.2}] [lindex $taps 1]

    # tap and dump gates
    rect metal1 [expr {$xs - 0.545}] [expr {$y + 0.3}] [expr {$xs - 0.245}] [expr {$y + 1.3}]
    via1 [expr {$xs - 0.395}] [expr {$y + 1.3}]
    tobus [expr {$xs - 0.395}] [expr {$y + 1.3}] [lindex $gates 0]
    rect metal1 [expr {$xs + 0.245}] [expr {$y + 0.3}] [expr {$xs + 0.545}] [expr {$y + 2.1}]
    via1 [expr {$xs + 0.395}] [expr {$y + 2.1}]
    tobus [expr {$xs + 0.395}] [expr {$y + 2.1}] [lindex $gates 1]

    # ring to VSS
    rect viali [expr {$xs + 1.275}] [expr {$y - 0.085}] [expr {$xs + 1.445}] [expr {$y + 0.085}]
    via1 [expr {$xs + 1.36}] $y
    tobus [expr {$xs + 1.36}] $y VSS
}

# unit rings to the VDD bus below the array
set yring [expr {[urow 0] - 2.655}]
rect viali [expr {$ux0 + 5 * $upx - 0.085}] [expr {$yring - 0.085}] [expr {$ux0 + 5 * $upx + 0.085}] [expr {$yring + 0.085}]
rect metal1 [expr {$ux0 + 5 * $upx - 0.19}] [expr {$yring - 1.14}] [expr {$ux0 + 5 * $upx + 0.19}] [expr {$yring + 0.145}]
via1 [expr {$ux0 + 5 * $upx}] [expr {$yring - 0.95}]
tobus [expr {$ux0 + 5 * $upx}] [expr {$yring - 0.95}] VDD

# steering logic and park
# The gates hang in one row below the segments, each NAND and inverter as a three-finger strip
# a type. Gates reach a channel above the row and diffusions and rings a channel below, each
# net on its own metal3 track, and the metal4 buses join the tracks of the nets they carry.
puts "level_shift: placing the steering logic"
# The park device comes first, beside the gate trunk, so that the master gate's track stays short
# and runs beside no steering line.
# name, generator, parameters, diffusion nets left to right, gate nets left to right, body
set logic {
  xpark pfet {w 0.42 l 0.26}     {VDD IBLS} {EN} VDD
  xnu0 nfet {w 0.42 l 0.26 nf 3} {ku0 nu0 VSS gu0} {RQU HYS0 ku0} VSS
  xpu0 pfet {w 0.42 l 0.26 nf 3} {VDD ku0 VDD gu0} {RQU HYS0 ku0} VDD
  xnu1 nfet {w 0.42 l 0.26 nf 3} {ku1 nu1 VSS gu1} {RQU HYS1 ku1} VSS
  xpu1 pfet {w 0.42 l 0.26 nf 3} {VDD ku1 VDD gu1} {RQU HYS1 ku1} VDD
  xnuh nfet {w 0.42 l 0.26 nf 3} {guh nuh VSS kuh} {ku0 ku1 guh} VSS
  xpuh pfet {w 0.42 l 0.26 nf 3} {VDD guh VDD kuh} {ku0 ku1 guh} VDD
  xnd0 nfet {w 0.42 l 0.26 nf 3} {kd0 nd0 VSS gd0} {RQD HYS0 kd0} VSS
  xpd0 pfet {w 0.42 l 0.26 nf 3} {VDD kd0 VDD gd0} {RQD HYS0 kd0} VDD
  xnd1 nfet {w 0.42 l 0.26 nf 3} {kd1 nd1 VSS gd1} {RQD HYS1 kd1} VSS
  xpd1 pfet {w 0.42 l 0.26 nf 3} {VDD kd1 VDD gd1} {RQD HYS1 kd1} VDD
  xndh nfet {w 0.42 l 0.26 nf 3} {gdh ndh VSS kdh} {kd0 kd1 gdh} VSS
  xpdh pfet {w 0.42 l 0.26 nf 3} {VDD gdh VDD kdh} {kd0 kd1 gdh} VDD
}
set rowx [i 22.5]
set rowy [i -62.0]
set gap [i 1.2]
set x $rowx
set floor $rowy
foreach {name kind params diffs gates body} $logic {
  set generator sky130_fd_pr__${kind}_01v8
  set p [sky130::${generator}_defaults]
  foreach {key value} [concat {topc 1 botc 0 viagb 100} $params] { dict set p $key $value }
  box $x $rowy $x $rowy
  magic::gencell sky130::$generator $name {*}$p
  select cell $name
  lassign [box values] llx lly urx ury
  move s [expr {$ury - $rowy}]
  set floor [expr {min($floor, $lly - ($ury - $rowy))}]
  set x [expr {$urx + $gap}]
}
select clear
save level_shift
writeall force

# read each instance's terminals back from the written cells
proc rects {file} {
  set found {}
  set layer ""
  set handle [open $file]
  foreach line [split [read $handle] \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} { lappend found $layer [list $a $b $c $d] }
  }
  close $handle
  return $found
}
set handle [open level_shift.mag]
foreach line [split [read $handle] \n] {
  if {[regexp {^use (\S+)\s+(\S+)} $line -> master inst]} { set masters($inst) $master }
  if {[regexp {^transform 1 0 (-?\d+) 0 1 (-?\d+)} $line -> dx dy]} { set offset($inst) [list $dx $dy] }
}
close $handle

set terminals {}
foreach {name kind params diffs gates body} $logic {
  lassign $offset($name) dx dy
  set diffc {}; set polyc {}; set guard {}
  foreach {layer r} [rects $masters($name).mag] {
    lassign $r a b c d
    set center [list [expr {($a + $c) / 2 + $dx}] [expr {($b + $d) / 2 + $dy}]]
    switch -glob $layer {
      ndiffc - pdiffc { lappend diffc $center }
      polycont { lappend polyc $center }
      metal1 { if {$guard eq "" || $b < [lindex $guard 2]} { set guard [list [expr {$a + $dx - 60}] [expr {$b + 23 + $dy}] $b] } }
    }
  }
  foreach point [lsort -integer -index 0 $diffc] net $diffs {
    lappend terminals $net {*}$point m1 bottom
  }
  foreach point [lsort -integer -index 0 $polyc] net $gates {
    lappend terminals $net [lindex $point 0] [expr {[lindex $point 1] + 70}] gate top
  }
  lappend terminals $body [lindex $guard 0] [lindex $guard 1] guard bottom
}

# add the bus drops and the feeds from the left
foreach net {ku0 ku1 kd0 kd1 guh gdh} { lappend reach(top,$net) [i [dict get $bus $net]] }
foreach net {ku0 ku1 kd0 kd1 gu0 gu1 gd0 gd1 guh kuh gdh kdh VDD VSS} { lappend reach(bottom,$net) [i [dict get $bus $net]] }
set xen 19.5
set xibls 20.6
lappend reach(top,EN) [i $xen]
lappend reach(bottom,IBLS) [i $xibls]

# give each net a track in each channel it needs
set top_base [expr {$rowy + 400}]
set bottom_base [expr {$floor - 400}]
set step 200
foreach {net x y layer side} $terminals { lappend reach($side,$net) $x }
foreach key [array names reach] {
  set xs [lsort -integer $reach($key)]
  set rspan($key) [list [expr {[lindex $xs 0] - 240}] [expr {max([lindex $xs end], [lindex $xs 0] + 160) + 240}]]
  lappend by_length [list $key [expr {[lindex $rspan($key) 1] - [lindex $rspan($key) 0]}]]
}
foreach item [lsort -integer -index 1 $by_length] {
  set key [lindex $item 0]
  set side [lindex [split $key ,] 0]
  lassign $rspan($key) left right
  for {set index 0} {1} {incr index} {
    set free 1
    foreach {a b} [lindex [array get busy $side,$index] 1] { if {$left < $b && $right > $a} { set free 0 } }
    if {$free} break
  }
  lappend busy($side,$index) $left $right
  set track($key) [expr {$side eq "top" ? $top_base + $index * $step : $bottom_base - $index * $step}]
}

proc paint_box {layer x1 y1 x2 y2} {
  box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
  paint $layer
}

# draw the stubs
foreach {net x y layer side} $terminals {
  set x [expr {$x / 200.0}]
  set y [expr {$y / 200.0}]
  set ty [expr {$track($side,$net) / 200.0}]
  if {$layer eq "guard"} { rect metal1 [expr {$x - 0.13}] [expr {$y - 0.115}] [expr {$x + 0.35}] [expr {$y + 0.115}] }
  if {$layer eq "gate"} { rect metal1 [expr {$x - 0.16}] [expr {$y - 0.35}] [expr {$x + 0.16}] $y }
  via1 $x $y
  vwire metal2 $x $y $ty 0.3
  via2 $x $ty
}

# draw the tracks, and label the row's own ports on them
set rowports {RQU RQD HYS0 HYS1 EN}
foreach key [array names track] {
  set xs [lsort -integer $reach($key)]
  set ty $track($key)
  set right [expr {max([lindex $xs end] + 40, [lindex $xs 0] + 200)}]
  paint_box metal3 [expr {[lindex $xs 0] - 50}] [expr {$ty - 50}] [expr {$right + 10}] [expr {$ty + 50}]
  set net [lindex [split $key ,] 1]
  if {$net in $rowports && ![info exists labelled($net)]} {
    set labelled($net) 1
    box [expr {[lindex $xs 0] - 40}] [expr {$ty - 40}] [expr {[lindex $xs 0] + 40}] [expr {$ty + 40}]
    label $net FreeSans 0 0 0 0 c metal3
    port make
  }
}

# drop the buses onto their tracks
foreach key [array names track] {
  set net [lindex [split $key ,] 1]
  if {[dict exists $bus $net]} {
    set y [expr {$track($key) / 200.0}]
    via3 [dict get $bus $net] $y
    dict lappend busreach $net $y
  }
}

# enable from the foot gates up to its track
set yen [expr {$ncy + 2.62}]
hwire metal1 [expr {$ncx - 2.07}] [expr {$xen + 0.2}] $yen 0.23
via1 $xen $yen
via2 $xen $yen
via3 $xen $yen
set yent [expr {$track(top,EN) / 200.0}]
vwire metal4 $xen $yen $yent 0.4
via3 $xen $yent

# master gate trunk from the park drain up through the rows
set yibls [expr {$track(bottom,IBLS) / 200.0}]
via2 $xibls $yibls
vwire metal2 $xibls $yibls [expr {[urow 25] + 2.35}] 0.4

# VSS from the feet, and the taps up to their tracks
hwire metal2 [expr {$ncx - 3.3}] [expr {[dict get $bus VSS] + 0.2}] $ncy 0.4
via2 [dict get $bus VSS] $ncy
via3 [dict get $bus VSS] $ncy
dict lappend busreach VSS $ncy
foreach net {SNSU CMDD} {
    set y [dict get $ytop $net]
    via3 [dict get $bus $net] $y
    dict lappend busreach $net $y
}

# draw the buses
foreach {net x} $bus {
    set ys [lsort -real [dict get $busreach $net]]
    vwire metal4 $x [expr {[lindex $ys 0] - 0.25}] [expr {[lindex $ys end] + 0.25}] 0.4
}

# ports
puts "level_shift: labelling ports"
set ports [list \
    VDD metal4 [dict get $bus VDD] [expr {[urow 12]}] \
    VSS metal2 -14.115 -80.0 \
    VCMD metal3 -15.5 [dict get $ytop VCMD] \
    VSNS metal3 -15.5 [dict get $ytop VSNS] \
    IBLS metal2 $xibls [urow 12] \
    CMDU metal3 [ux 6] [dict get $ytop CMDU] \
    SNSU metal3 [ux 7] [dict get $ytop SNSU] \
    CMDD metal3 [ux 5] [dict get $ytop CMDD] \
    SNSD metal3 [ux 8] [dict get $ytop SNSD]]
foreach {name layer x y} $ports {
    box [i [expr {$x - 0.1}]] [i [expr {$y - 0.1}]] [i [expr {$x + 0.1}]] [i [expr {$y + 0.1}]]
    label $name FreeSans 0 0 0 0 c $layer
    port make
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

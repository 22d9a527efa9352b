# bias layout
# Devices hang in one row from y = 0. Gates and the upper resistor and capacitor terminals
# reach a channel above the row, drains, sources, bodies and the lower terminals a channel
# below the transistors, each net on its own metal3 track. The resistors reach down
# through that channel. A net with terminals on both sides joins its two tracks through a
# metal4 strap across the row. Each park device sits beside the node it parks.

set cell bias
set gap 1.9
set pitch 1.0

# The input pair is four fingers a side as separate devices, ABAB BABA, because the
# generator alternates the gate contacts of short multi-finger devices top and bottom.
# name, generator, parameters, terminals (MOS: drain gate source body; R and C: top bottom)
set devices {
  xr1  res_high_po_1p41 {l 130}          {vr r1}
  xr2  res_high_po_1p41 {l 130}          {r2 r1}
  xr3  res_high_po_1p41 {l 130}          {r2 r3}
  xr4  res_high_po_1p41 {l 130}          {r4 r3}
  xr5  res_high_po_1p41 {l 130}          {r4 VSS}
  xrr1 res_high_po_0p69 {l 103}          {vp rr1}
  xrr2 res_high_po_0p69 {l 103}          {rr2 rr1}
  xrr3 res_high_po_0p69 {l 103}          {rr2 rr3}
  xrr4 res_high_po_0p69 {l 103}          {rr4 rr3}
  xrr5 res_high_po_0p69 {l 103}          {rr4 rr5}
  xrr6 res_high_po_0p69 {l 103}          {rr6 rr5}
  xrr7 res_high_po_0p69 {l 103}          {rr6 rr7}
  xrr8 res_high_po_0p69 {l 103}          {VSS rr7}
  xrl  res_high_po_0p35 {l 3.5}          {IBLS pg}
  xen1 nfet {w 0.42 l 0.15}              {enb EN VSS VSS}
  xen2 pfet {w 0.84 l 0.15}              {enb EN VDD VDD}
  xcc  cap_mim_m3_1  {w 8 l 8}           {pg vr}
  xmp1 pfet {w 4 l 1}                    {vr pg VDD VDD}
  xmp2 pfet {w 4 l 1}                    {vr pg VDD VDD}
  xtail pfet {w 4 l 1}                   {tail pg VDD VDD}
  xmp3 pfet {w 4 l 1}                    {vr pg VDD VDD}
  xmp4 pfet {w 4 l 1}                    {vr pg VDD VDD}
  xpd1 pfet {w 0.84 l 0.15}              {pg EN VDD VDD}
  xina1 pfet {w 5 l 0.18}             {da VREF tail tail}
  xinb1 pfet {w 5 l 0.18}             {db vr tail tail}
  xina2 pfet {w 5 l 0.18}             {da VREF tail tail}
  xinb2 pfet {w 5 l 0.18}             {db vr tail tail}
  xinb3 pfet {w 5 l 0.18}             {db vr tail tail}
  xina3 pfet {w 5 l 0.18}             {da VREF tail tail}
  xinb4 pfet {w 5 l 0.18}             {db vr tail tail}
  xina4 pfet {w 5 l 0.18}             {da VREF tail tail}
  xla  nfet {w 1 l 3}                    {da da VSS VSS}
  xpd3 nfet {w 0.42 l 0.15}              {da enb VSS VSS}
  xma  nfet {w 1 l 3}                    {pc da VSS VSS}
  xmb  nfet {w 1 l 3}                    {pg db VSS VSS}
  xlb  nfet {w 1 l 3}                    {db db VSS VSS}
  xpd4 nfet {w 0.42 l 0.15}              {db enb VSS VSS}
  xlc  pfet {w 2 l 1}                    {pc pc VDD VDD}
  xmc  pfet {w 2 l 1}                    {pg pc VDD VDD}
  xpd2 pfet {w 0.84 l 0.15}              {pc EN VDD VDD}
  xcn11 pfet {w 4 l 1}                   {cn1a pg VDD VDD}
  xcn12 pfet {w 4 l 1}                   {cn1b pg cn1a VDD}
  xcn13 pfet {w 4 l 1}                   {ng pg cn1b VDD}
  xcn21 pfet {w 4 l 1}                   {cn2a pg VDD VDD}
  xcn22 pfet {w 4 l 1}                   {cn2b pg cn2a VDD}
  xcn23 pfet {w 4 l 1}                   {ng pg cn2b VDD}
  xcn31 pfet {w 4 l 1}                   {cn3a pg VDD VDD}
  xcn32 pfet {w 4 l 1}                   {cn3b pg cn3a VDD}
  xcn33 pfet {w 4 l 1}                   {ng pg cn3b VDD}
  xcn41 pfet {w 4 l 1}                   {cn4a pg VDD VDD}
  xcn42 pfet {w 4 l 1}                   {cn4b pg cn4a VDD}
  xcn43 pfet {w 4 l 1}                   {ng pg cn4b VDD}
  xcn51 pfet {w 4 l 1}                   {cn5a pg VDD VDD}
  xcn52 pfet {w 4 l 1}                   {cn5b pg cn5a VDD}
  xcn53 pfet {w 4 l 1}                   {ng pg cn5b VDD}
  xcn61 pfet {w 4 l 1}                   {cn6a pg VDD VDD}
  xcn62 pfet {w 4 l 1}                   {cn6b pg cn6a VDD}
  xcn63 pfet {w 4 l 1}                   {ng pg cn6b VDD}
  xdn1 nfet {w 1 l 8}                    {ng ng VSS VSS}
  xdn2 nfet {w 1 l 8}                    {ng ng VSS VSS}
  xpd5 nfet {w 0.42 l 0.15}              {ng enb VSS VSS}
  xocu nfet {w 1 l 8}                    {IBCU ng VSS VSS}
  xocd nfet {w 1 l 8}                    {IBCD ng VSS VSS}
  xosp res_high_po_0p35 {l 3.5}          {IBSP pg}
  xosn res_high_po_0p35 {l 3.5}          {IBSN ng}
  xsu1 pfet {w 0.42 l 8}                 {su1 enb VDD VDD}
  xsu2 pfet {w 0.42 l 8}                 {su sx su1 VDD}
  xsu3 nfet {w 0.84 l 1}                 {su sx VSS VSS}
  xpd6 nfet {w 0.42 l 0.15}              {su enb VSS VSS}
  xsu4 nfet {w 0.42 l 4}                 {pg su VSS VSS}
  xsu5 pfet {w 0.42 l 2}                 {sx pg VDD VDD}
  xsu6 nfet {w 0.42 l 4}                 {sx sx VSS VSS}
  xpd7 nfet {w 0.42 l 0.15}              {sx enb VSS VSS}
  xrp1 pfet {w 4 l 1}                    {vp pg VDD VDD}
  xrp2 pfet {w 4 l 1}                    {vp pg VDD VDD}
  xkt  pfet {w 1 l 1}                    {kt pg VDD VDD}
  xka  pfet {w 5 l 0.5 nf 2}             {ka vp kt kt}
  xkb  pfet {w 5 l 0.5 nf 2}             {kb VREF kt kt}
  xkla nfet {w 1 l 2}                    {ka ka VSS VSS}
  xpd8 nfet {w 0.42 l 0.15}              {ka enb VSS VSS}
  xklb nfet {w 1 l 2}                    {kb ka VSS VSS}
  xpd9 nfet {w 0.42 l 0.15}              {kb enb VSS VSS}
  xki1 nfet {w 0.42 l 1}                 {kn kb VSS VSS}
  xki2 pfet {w 0.42 l 4}                 {kn pg VDD VDD}
  xpd10 pfet {w 0.84 l 0.15}             {kn EN VDD VDD}
  xki3 nfet {w 0.42 l 0.15}              {ok kn VSS VSS}
  xki4 pfet {w 0.84 l 0.15}              {ok kn VDD VDD}
  xg1  nfet {w 0.84 l 0.15}              {gb ok g1 VSS}
  xg2  nfet {w 0.84 l 0.15}              {g1 SOK g2 VSS}
  xg3  nfet {w 0.84 l 0.15}              {g2 EN VSS VSS}
  xg4  pfet {w 0.84 l 0.15}              {gb ok VDD VDD}
  xg5  pfet {w 0.84 l 0.15}              {gb SOK VDD VDD}
  xg6  pfet {w 0.84 l 0.15}              {gb EN VDD VDD}
  xcd  cap_mim_m3_1  {w 11 l 11}         {dl VSS}
  xd1  pfet {w 0.84 l 0.15}              {d1 gb VDD VDD}
  xd2  pfet {w 4 l 1}                    {dl pg d1 VDD}
  xd3  nfet {w 0.84 l 0.15}              {dl gb VSS VSS}
  xd4  nfet {w 0.42 l 0.15}              {dn dl VSS VSS}
  xd5  pfet {w 0.84 l 0.15}              {dn dl VDD VDD}
  xy1  nfet {w 0.42 l 0.15}              {RDY dn VSS VSS}
  xy2  nfet {w 0.42 l 0.15}              {RDY enb VSS VSS}
  xy3  pfet {w 1.68 l 0.15}              {y1 enb VDD VDD}
  xy4  pfet {w 1.68 l 0.15}              {RDY dn y1 VDD}
}
set ports {VDD VSS EN VREF SOK RDY IBCU IBCD IBLS IBSP IBSN}

# place the row
load $cell -silent
snap internal
set x 0
set floor 0
foreach {name kind params nets} $devices {
  set generator sky130_fd_pr__[string map {pfet pfet_01v8 nfet nfet_01v8} $kind]
  set p [sky130::${generator}_defaults]
  if {[string match *fet $kind]} { set params [concat {topc 1 botc 0 viagb 100} $params] }
  foreach {key value} $params { dict set p $key $value }
  box $x 0 $x 0
  magic::gencell sky130::$generator $name {*}$p
  select cell $name
  lassign [box values] llx lly urx ury
  move s $ury
  if {![string match res* $kind]} { set floor [expr {min($floor, $lly - $ury)}] }
  set x [expr {$urx + round($gap * 200)}]
}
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
set handle [open $cell.mag]
foreach line [split [read $handle] \n] {
  if {[regexp {^use (\S+)\s+(\S+)} $line -> master inst]} { set masters($inst) $master }
  if {[regexp {^transform 1 0 (-?\d+) 0 1 (-?\d+)} $line -> dx dy]} { set offset($inst) [list $dx $dy] }
}
close $handle

set terminals {}
foreach {name kind params nets} $devices {
  lassign $offset($name) dx dy
  set diffc {}; set polyc {}; set guard {}; set viali {}; set mim {}; set via3 {}
  foreach {layer r} [rects $masters($name).mag] {
    lassign $r a b c d
    set center [list [expr {($a + $c) / 2 + $dx}] [expr {($b + $d) / 2 + $dy}]]
    switch -glob $layer {
      ndiffc - pdiffc { lappend diffc $center }
      polycont { lappend polyc $center }
      metal1 { if {$guard eq "" || $b < [lindex $guard 2]} { set guard [list [expr {$a + $dx - 60}] [expr {$b + 23 + $dy}] $b] } }
      viali { lappend viali $center }
      mimcapcontact { lappend mim $center }
      via3 { lappend via3 $center }
    }
  }
  switch -glob $kind {
    *fet {
      lassign $nets drain gate source body
      set index 0
      foreach point [lsort -integer -index 0 $diffc] {
        lappend terminals [expr {$index % 2 ? $drain : $source}] {*}$point m1 bottom
        incr index
      }
      foreach point $polyc { lappend terminals $gate [lindex $point 0] [expr {[lindex $point 1] + 70}] gate top }
      lappend terminals $body [lindex $guard 0] [lindex $guard 1] guard bottom
    }
    res* {
      set ends [lsort -integer -index 1 [lrange $viali end-1 end]]
      lappend terminals [lindex $nets 0] {*}[lindex $ends 1] m1 top [lindex $nets 1] {*}[lindex $ends 0] m1 bottom
    }
    cap* {
      lappend terminals [lindex $nets 0] {*}[lindex $mim 0] m4 top [lindex $nets 1] {*}[lindex $via3 0] m4 bottom
    }
  }
}

# give each net a track in each channel it needs
# Short nets take the tracks nearest the row, and nets whose spans do not overlap share a
# track, which keeps the stubs and tracks of the slow ready nodes short. A net on both sides
# reserves the span of all its terminals on each, since its strap may drop at any of them.
set top_base 400
set bottom_base [expr {$floor - 400}]
set step [expr {round($pitch * 200)}]
foreach {net x y layer side} $terminals { lappend reach($side,$net) $x }
foreach key [array names reach] {
  set net [lindex [split $key ,] 1]
  set xs [lsort -integer [concat [lindex [array get reach top,$net] 1] [lindex [array get reach bottom,$net] 1]]]
  set span($key) [list [expr {[lindex $xs 0] - 240}] [expr {max([lindex $xs end], [lindex $xs 0] + 160) + 240}]]
  lappend by_length [list $key [expr {[lindex $span($key) 1] - [lindex $span($key) 0]}]]
}
foreach item [lsort -integer -index 1 $by_length] {
  set key [lindex $item 0]
  set side [lindex [split $key ,] 0]
  lassign $span($key) left right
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
  set ty $track($side,$net)
  switch $layer {
    m1 {
      paint_box via1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
      paint_box metal2 [expr {$x - 20}] $y [expr {$x + 20}] $ty
      paint_box via2 [expr {$x - 40}] [expr {$ty - 40}] [expr {$x + 40}] [expr {$ty + 40}]
    }
    guard {
      paint_box metal1 [expr {$x - 26}] [expr {$y - 23}] [expr {$x + 70}] [expr {$y + 23}]
      paint_box via1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
      paint_box metal2 [expr {$x - 20}] $y [expr {$x + 20}] $ty
      paint_box via2 [expr {$x - 40}] [expr {$ty - 40}] [expr {$x + 40}] [expr {$ty + 40}]
    }
    gate {
      paint_box metal1 [expr {$x - 32}] [expr {$y - 70}] [expr {$x + 32}] $y
      paint_box via1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
      paint_box metal2 [expr {$x - 20}] $y [expr {$x + 20}] $ty
      paint_box via2 [expr {$x - 40}] [expr {$ty - 40}] [expr {$x + 40}] [expr {$ty + 40}]
    }
    m4 {
      paint_box metal4 [expr {$x - 40}] $y [expr {$x + 40}] $ty
      paint_box via3 [expr {$x - 40}] [expr {$ty - 40}] [expr {$x + 40}] [expr {$ty + 40}]
    }
  }
}

# strap nets that use both channels
# Each strap drops through the row at one of its own net's terminals, at least 0.8 um from
# every other strap and clear of the capacitors, so that no track runs further than its net.
set taken {}
foreach {name kind params nets} $devices {
  if {[string match cap* $kind]} {
    select cell $name
    lappend taken [lindex [box values] 0] [lindex [box values] 2]
  }
}
proc clear_of {x taken} {
  foreach {left right} $taken { if {$x > $left - 160 && $x < $right + 160} { return 0 } }
  return 1
}
foreach key [lsort [array names track top,*]] {
  set net [string range $key 4 end]
  if {![info exists track(bottom,$net)]} continue
  set strap ""
  foreach x [lsort -integer [concat $reach(top,$net) $reach(bottom,$net)]] {
    if {[clear_of $x $taken]} { set strap $x; break }
  }
  if {$strap eq ""} { error "no place for the strap of $net" }
  lappend taken [expr {$strap - 80}] [expr {$strap + 80}]
  paint_box metal4 [expr {$strap - 40}] $track(bottom,$net) [expr {$strap + 40}] $track(top,$net)
  foreach side {top bottom} {
    paint_box via3 [expr {$strap - 40}] [expr {$track($side,$net) - 40}] [expr {$strap + 40}] [expr {$track($side,$net) + 40}]
    lappend reach($side,$net) $strap
  }
}

# draw the tracks and label the ports on them
foreach key [array names track] {
  set xs [lsort -integer $reach($key)]
  set ty $track($key)
  set right [expr {max([lindex $xs end] + 40, [lindex $xs 0] + 200)}]
  paint_box metal3 [expr {[lindex $xs 0] - 40}] [expr {$ty - 40}] $right [expr {$ty + 40}]
  set net [lindex [split $key ,] 1]
  if {$net in $ports && ![info exists labelled($net)]} {
    set labelled($net) 1
    box [expr {[lindex $xs 0] - 40}] [expr {$ty - 40}] [expr {[lindex $xs 0] + 40}] [expr {$ty + 40}]
    label $net FreeSans 0 0 0 0 c metal3
    port make
  }
}

save $cell
writeall force
quit -noprompt

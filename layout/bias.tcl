# bias layout
# Devices stand in rows, each row hung from its own top line. Gates and the upper capacitor
# terminals reach the channel above their row, drains, sources, bodies and the lower
# capacitor terminals the channel below, each net on its own metal3 track there. A net in
# more than one channel joins its tracks through one metal4 trunk that runs down across the
# rows. The replica resistors stand on the west side and the bias resistors on the east side,
# which faces the level shifter's divider array, both reaching the top row's upper channel.

set cell bias
set gap 1.9
set pitch 1.0

# Every unit of the master-gate family (pfet W 4 L 1) and of the ng family (nfet W 1 L 8) is
# one three-gate strip (kinds punit and nunit), so every unit has the same diffusion length
# on both sides. Each dummy's gate and outer diffusion are on the neighbouring unit node,
# which turns it off and lets LVS drop it.
# The input pair is four fingers a side as separate devices, ABAB BABA, because the
# generator alternates the gate contacts of short multi-finger devices top and bottom.
# The two ready comparators' pairs are two fingers a side, ABBA, for the same reason.
# The rows hold, from the top, the op-amp with its pass units and Miller capacitor, its
# mirrors with the poly links and the start-up, the ng stacks with the ng boost, the ready
# comparator with the replica, the upper-bound comparator, the gating and the ready delay,
# the ng diodes with the EN inverter and the delay's ng unit, and the comparators' copies of
# ng and their wake-up sinks with the RDY driver.
# name, generator, parameters, terminals (MOS: drain gate source body; R and C: top bottom)
set rows {
  {
    xmp1 punit {w 4 l 1}                  {vr pg VDD VDD}
    xmp2 punit {w 4 l 1}                  {vr pg VDD VDD}
    xtail punit {w 4 l 1}                 {tail pg VDD VDD}
    xmp3 punit {w 4 l 1}                  {vr pg VDD VDD}
    xmp4 punit {w 4 l 1}                  {vr pg VDD VDD}
    xpd1 pfet {w 0.84 l 0.15}             {pg EN VDD VDD}
    xcc  cap_mim_m3_1 {w 8 l 8}           {pg vr}
    xina1 pfet {w 5 l 0.18}               {da VREF tail tail}
    xinb1 pfet {w 5 l 0.18}               {db vr tail tail}
    xina2 pfet {w 5 l 0.18}               {da VREF tail tail}
    xinb2 pfet {w 5 l 0.18}               {db vr tail tail}
    xinb3 pfet {w 5 l 0.18}               {db vr tail tail}
    xina3 pfet {w 5 l 0.18}               {da VREF tail tail}
    xinb4 pfet {w 5 l 0.18}               {db vr tail tail}
    xina4 pfet {w 5 l 0.18}               {da VREF tail tail}
    xlc  pfet {w 2 l 1}                   {pc pc VDD VDD}
    xmc  pfet {w 2 l 1}                   {pg pc VDD VDD}
    xpd2 pfet {w 0.84 l 0.15}             {pc EN VDD VDD}
  }
  {
    xla  nfet {w 1 l 3}                   {da da VSS VSS}
    xpd3 nfet {w 0.42 l 0.15}             {da enb VSS VSS}
    xma  nfet {w 1 l 3}                   {pc da VSS VSS}
    xmb  nfet {w 1 l 3}                   {pg db VSS VSS}
    xlb  nfet {w 1 l 3}                   {db db VSS VSS}
    xpd4 nfet {w 0.42 l 0.15}             {db enb VSS VSS}
    xosp res_high_po_0p35 {l 3.5}         {IBSP pg}
    xsu7 pfet {w 0.84 l 0.15}             {su0 RDY VDD VDD}
    xsu1 pfet {w 0.42 l 8}                {su1 enb su0 VDD}
    xsu2 pfet {w 0.42 l 8}                {su sx su1 VDD}
    xsu3 nfet {w 0.84 l 1}                {su sx VSS VSS}
    xsu9 nfet {w 0.42 l 0.15}             {su RDY VSS VSS}
    xpd6 nfet {w 0.42 l 0.15}             {su enb VSS VSS}
    xsu4 nfet {w 0.42 l 4}                {pg su VSS VSS}
    xsu5 punit {w 4 l 1}                  {sxs pg VDD VDD}
    xsu8 pfet {w 0.84 l 0.15}             {sx RDY sxs VDD}
    xsu6 nfet {w 1.5 l 1}                 {sx sx VSS VSS}
    xpd7 nfet {w 0.42 l 0.15}             {sx enb VSS VSS}
    xrl  res_high_po_0p35 {l 3.5}         {IBLS pg}
  }
  {
    xcn11 punit {w 4 l 1}                 {cn1a pg VDD VDD}
    xcn12 punit {w 4 l 1}                 {cn1b pg cn1a VDD}
    xcn13 punit {w 4 l 1}                 {ng pg cn1b VDD}
    xcn21 punit {w 4 l 1}                 {cn2a pg VDD VDD}
    xcn22 punit {w 4 l 1}                 {cn2b pg cn2a VDD}
    xcn23 punit {w 4 l 1}                 {ng pg cn2b VDD}
    xcn31 punit {w 4 l 1}                 {cn3a pg VDD VDD}
    xcn32 punit {w 4 l 1}                 {cn3b pg cn3a VDD}
    xcn33 punit {w 4 l 1}                 {ng pg cn3b VDD}
    xcn41 punit {w 4 l 1}                 {cn4a pg VDD VDD}
    xcn42 punit {w 4 l 1}                 {cn4b pg cn4a VDD}
    xcn43 punit {w 4 l 1}                 {ng pg cn4b VDD}
    xcn51 punit {w 4 l 1}                 {cn5a pg VDD VDD}
    xcn52 punit {w 4 l 1}                 {cn5b pg cn5a VDD}
    xcn53 punit {w 4 l 1}                 {ng pg cn5b VDD}
    xnb1 punit {w 4 l 1}                  {nbs pg VDD VDD}
    xnb2 punit {w 4 l 1}                  {nbs pg VDD VDD}
    xnb3 punit {w 4 l 1}                  {nbs pg VDD VDD}
    xnbr pfet {w 0.84 l 0.15}             {nbx RDY nbs VDD}
    xnbs pfet {w 0.84 l 0.15}             {ng ok nbx VDD}
  }
  {
    xkla nfet {w 1 l 2}                   {ka ka VSS VSS}
    xpd8 nfet {w 0.42 l 0.15}             {ka enb VSS VSS}
    xklb nfet {w 1 l 2}                   {kb ka VSS VSS}
    xpd9 nfet {w 0.42 l 0.15}             {kb enb VSS VSS}
    xka1 pfet {w 10 l 0.18}               {ka vp kt kt}
    xkb1 pfet {w 10 l 0.18}               {kb VREF kt kt}
    xkb2 pfet {w 10 l 0.18}               {kb VREF kt kt}
    xka2 pfet {w 10 l 0.18}               {ka vp kt kt}
    xki1 nfet {w 0.42 l 1}                {kn kb VSS VSS}
    xki2 pfet {w 0.42 l 4}                {kn pg VDD VDD}
    xpd10 pfet {w 0.84 l 0.15}            {kn EN VDD VDD}
    xkt  punit {w 4 l 1}                  {ks pg VDD VDD}
    xks  pfet {w 0.84 l 0.15}             {kt RDY ks VDD}
    xcn61 punit {w 4 l 1}                 {cn6a pg VDD VDD}
    xcn62 punit {w 4 l 1}                 {cn6b pg cn6a VDD}
    xcn63 punit {w 4 l 1}                 {ng pg cn6b VDD}
    xrp1 punit {w 4 l 1}                  {rp pg VDD VDD}
    xrp2 punit {w 4 l 1}                  {rp pg VDD VDD}
    xrs  pfet {w 0.84 l 0.15}             {vp RDY rp VDD}
  }
  {
    xh1  nfet {w 0.42 l 1}                {hn hb VSS VSS}
    xh2  pfet {w 0.42 l 4}                {hn pg VDD VDD}
    xpd13 pfet {w 0.84 l 0.15}            {hn EN VDD VDD}
    xh3  nfet {w 0.42 l 0.15}             {hok hn VSS VSS}
    xh4  pfet {w 0.84 l 0.15}             {hok hn VDD VDD}
    xhla nfet {w 1 l 2}                   {ha ha VSS VSS}
    xpd11 nfet {w 0.42 l 0.15}            {ha enb VSS VSS}
    xhlb nfet {w 1 l 2}                   {hb ha VSS VSS}
    xpd12 nfet {w 0.42 l 0.15}            {hb enb VSS VSS}
    xha1 pfet {w 10 l 0.18}               {ha VREF ht ht}
    xhb1 pfet {w 10 l 0.18}               {hb rr3 ht ht}
    xhb2 pfet {w 10 l 0.18}               {hb rr3 ht ht}
    xha2 pfet {w 10 l 0.18}               {ha VREF ht ht}
    xhs  pfet {w 0.84 l 0.15}             {ht RDY hs VDD}
    xht  punit {w 4 l 1}                  {hs pg VDD VDD}
  }
  {
    xki3 nfet {w 0.42 l 0.15}             {ok kn VSS VSS}
    xki4 pfet {w 0.84 l 0.15}             {ok kn VDD VDD}
    xg1  nfet {w 0.84 l 0.15}             {gb ok gh VSS}
    xg9  nfet {w 0.84 l 0.15}             {gh hok g1 VSS}
    xg7  nfet {w 0.84 l 0.15}             {gb RDY g1 VSS}
    xg2  nfet {w 0.84 l 0.15}             {g1 SOK g2 VSS}
    xg3  nfet {w 0.84 l 0.15}             {g2 EN VSS VSS}
    xg8  pfet {w 0.84 l 0.15}             {g4 RDY VDD VDD}
    xg4  pfet {w 0.84 l 0.15}             {gb ok g4 VDD}
    xg10 pfet {w 0.84 l 0.15}             {gb hok g4 VDD}
    xg5  pfet {w 0.84 l 0.15}             {gb SOK VDD VDD}
    xg6  pfet {w 0.84 l 0.15}             {gb EN VDD VDD}
    xgi1 nfet {w 0.42 l 0.15}             {gbb gb VSS VSS}
    xgi2 pfet {w 0.84 l 0.15}             {gbb gb VDD VDD}
    xd3  pfet {w 0.84 l 0.15}             {dl gbb VDD VDD}
    xd1  nfet {w 0.84 l 0.15}             {dl gbb d1 VSS}
    xcd  cap_mim_m3_1 {w 9 l 9}           {dl VDD}
    xd6  nfet {w 0.42 l 0.15}             {dlb dl VSS VSS}
    xd7  pfet {w 0.84 l 0.15}             {dlb dl VDD VDD}
    xd4  nfet {w 0.42 l 0.15}             {dn dlb VSS VSS}
    xd5  pfet {w 0.84 l 0.15}             {dn dlb VDD VDD}
  }
  {
    xdn1 nunit {w 1 l 8}                  {ng ng VSS VSS}
    xpd5 nfet {w 0.42 l 0.15}             {ng enb VSS VSS}
    xdn2 nunit {w 1 l 8}                  {ng ng VSS VSS}
    xd2  nunit {w 1 l 8}                  {d1 ng VSS VSS}
    xosn res_high_po_0p35 {l 3.5}         {IBSN ng}
    xen1 nfet {w 0.42 l 0.15}             {enb EN VSS VSS}
    xen2 pfet {w 0.84 l 0.15}             {enb EN VDD VDD}
  }
  {
    xocu nunit {w 1 l 8}                  {IBCU ng VSS VSS}
    xocd nunit {w 1 l 8}                  {IBCD ng VSS VSS}
    xib1 nfet {w 0.42 l 8}                {IBCU gb ibu VSS}
    xib2 nfet {w 0.42 l 0.15}             {ibu EN VSS VSS}
    xib3 nfet {w 0.42 l 8}                {IBCD gb ibd VSS}
    xib4 nfet {w 0.42 l 0.15}             {ibd EN VSS VSS}
    xy1  nfet {w 0.42 l 0.15}             {RDY dn VSS VSS}
    xy2  nfet {w 0.42 l 0.15}             {RDY enb VSS VSS}
    xy3  pfet {w 1.68 l 0.15}             {y1 enb VDD VDD}
    xy4  pfet {w 1.68 l 0.15}             {RDY dn y1 VDD}
  }
}

# Resistor arrays: name, generator, parameters, side, top and bottom net of each unit.
# The bias units keep the divider unit's geometry, orientation and dummy ends.
set arrays {
  rbias res_high_po_1p41 {l 130 nx 7} east
    {VSS vr r2 r2 r4 r4 VSS} {VSS r1 r1 r3 r3 VSS VSS}
  rrep res_high_po_0p69 {l 103 nx 8} west
    {vp rr2 rr2 rr4 rr4 rr6 rr6 VSS} {rr1 rr1 rr3 rr3 rr5 rr5 rr7 rr7}
}
set ports {VDD VSS EN VREF SOK RDY IBCU IBCD IBLS IBSP IBSN}

# place the arrays and the rows, each row apart from the others for now
load $cell -silent
snap internal
proc generate {name kind params x {top 0}} {
  set generator sky130_fd_pr__[string map {punit pfet_01v8 nunit nfet_01v8 pfet pfet_01v8 nfet nfet_01v8} $kind]
  set p [sky130::${generator}_defaults]
  if {[string match *fet $kind] || [string match *unit $kind]} {
    set params [concat {topc 1 botc 0 viagb 100} $params]
  }
  if {[string match *unit $kind]} { lappend params nf 3 }
  foreach {key value} $params { dict set p $key $value }
  box $x 0 $x 0
  magic::gencell sky130::$generator $name {*}$p
  select cell $name
  lassign [box values] llx lly urx ury
  move s [expr {$ury - $top}]
  if {$x != $llx} { move e [expr {$x - $llx}] }
  select cell $name
  return [box values]
}
set spacing [expr {round($gap * 200)}]
set x 0
foreach {name kind params side tops bottoms} $arrays {
  if {$side ne "west"} continue
  lassign [generate $name $kind $params $x] llx lly urx ury
  set x [expr {$urx + $spacing}]
}
set row_left $x
set row_right $x

# Neighbours with the same well and body stand closer: n-wells abut, which merges
# them, and nfets 0.9 um apart.
proc well {kind nets} {
  switch -glob $kind {
    punit - pfet { return n[lindex $nets 3] }
    nunit - nfet { return p }
    default { return "" }
  }
}
set close(p) 180
foreach body {VDD tail kt ht} { set close(n$body) 0 }
set index 0
foreach row $rows {
  set x $row_left
  set last_urx ""
  set last_well ""
  set floor($index) -800
  foreach {name kind params nets} $row {
    set this_well [well $kind $nets]
    if {$last_urx ne ""} {
      set x [expr {$last_urx + ($this_well ne "" && $this_well eq $last_well ? $close($this_well) : $spacing)}]
    }
    set provisional($index) [expr {-$index * 12000}]
    lassign [generate $name $kind $params $x $provisional($index)] llx lly urx ury
    set floor($index) [expr {min($floor($index), $lly - $provisional($index))}]
    set last_urx $urx
    set last_well $this_well
  }
  set row_right [expr {max($row_right, $last_urx + $spacing)}]
  puts "bias: row $index is [expr {($last_urx - $row_left) / 200.0}] um long"
  incr index
}
set row_count $index
foreach {name kind params side tops bottoms} $arrays {
  if {$side ne "east"} continue
  generate $name $kind $params $row_right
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

# Terminals are net x y kind channel, the channel being row,top or row,bottom. A row's
# terminals hold y relative to its top line until the rows are stacked.
set terminals {}
set patches {}
set index 0
foreach row $rows {
  foreach {name kind params nets} $row {
    lassign $offset($name) dx dy
    set dy [expr {$dy - $provisional($index)}]
    set diffc {}; set polyc {}; set guard {}; set viali {}; set mim {}; set via3 {}; set gates {}; set diffs {}
    foreach {layer r} [rects $masters($name).mag] {
      lassign $r a b c d
      set center [list [expr {($a + $c) / 2 + $dx}] [expr {($b + $d) / 2 + $dy}]]
      switch -glob $layer {
        ndiffc - pdiffc { lappend diffc $center }
        ndiff - pdiff { lappend diffs $a $c }
        nmos - pmos { lappend gates [list $a $c]; lappend diffs $a $c }
        polycont { lappend polyc $center }
        metal1 { if {$guard eq "" || $b < [lindex $guard 2]} { set guard [list [expr {$a + $dx - 60}] [expr {$b + 23 + $dy}] $b] } }
        viali { lappend viali $center }
        mimcapcontact { lappend mim $center }
        via3 { lappend via3 $center }
      }
    }
    switch -glob $kind {
      *unit {
        lassign $nets drain gate source body
        set points [lsort -integer -index 0 $diffc]
        foreach point $points net [list $source $source $drain $drain] {
          lappend terminals $net {*}$point m1 $index,bottom
        }
        set point [lindex [lsort -integer -index 0 $polyc] 1]
        lappend terminals $gate [lindex $point 0] [expr {[lindex $point 1] + 70}] gate $index,top
        set top [expr {[lindex $point 1] + 23}]
        foreach end [list [lindex $points 0] [lindex $points end]] sign {-1 1} {
          lassign $end x y
          lappend patches $index [expr {$x - $sign * 187}] [expr {$y - 32}] [expr {$x + $sign * 23}] $top
        }
        lappend terminals $body [lindex $guard 0] [lindex $guard 1] guard $index,bottom
      }
      *fet {
        lassign $nets drain gate source body
        set count 0
        foreach point [lsort -integer -index 0 $diffc] {
          lappend terminals [expr {$count % 2 ? $drain : $source}] {*}$point m1 $index,bottom
          incr count
        }
        foreach point $polyc { lappend terminals $gate [lindex $point 0] [expr {[lindex $point 1] + 70}] gate $index,top }
        lappend terminals $body [lindex $guard 0] [lindex $guard 1] guard $index,bottom
      }
      res* {
        set ends [lsort -integer -index 1 [lrange $viali end-1 end]]
        lappend terminals [lindex $nets 0] {*}[lindex $ends 1] m1 $index,top [lindex $nets 1] {*}[lindex $ends 0] m1 $index,bottom
      }
      cap* {
        lappend terminals [lindex $nets 0] {*}[lindex $mim 0] m4 $index,top [lindex $nets 1] {*}[lindex $via3 0] m4 $index,bottom
      }
    }

    # report the drawn diffusion lengths of each gate, in um
    if {[llength $gates]} {
      set left [tcl::mathfunc::min {*}$diffs]
      set right [tcl::mathfunc::max {*}$diffs]
      set lengths {}
      foreach gate [lsort -integer -index 0 $gates] {
        lappend lengths [format "%.3f/%.3f" [expr {([lindex $gate 0] - $left) / 200.0}] [expr {($right - [lindex $gate 1]) / 200.0}]]
      }
      puts "bias: sa/sb $name $lengths"
    }
  }
  incr index
}

proc count {name key} {
  upvar $name values
  if {[info exists values($key)]} { return $values($key) }
  return 0
}

# count the tracks each channel needs
# Short nets take the tracks nearest the row, and nets whose spans do not overlap share a
# track. A net in more than one channel reaches its trunk in each of them.
proc allocate {terminals trunks} {
  upvar reach reach span span track_index track_index depth depth
  array unset reach; array unset span; array unset track_index; array unset depth
  foreach {net x y layer channel} $terminals { lappend reach($channel|$net) $x }
  foreach key [array names reach] {
    set net [lindex [split $key |] 1]
    if {[dict exists $trunks $net]} { lappend reach($key) [dict get $trunks $net] }
  }
  set by_length {}
  foreach key [array names reach] {
    set xs [lsort -integer $reach($key)]
    set span($key) [list [expr {[lindex $xs 0] - 240}] [expr {max([lindex $xs end], [lindex $xs 0] + 160) + 240}]]
    lappend by_length [list $key [expr {[lindex $span($key) 1] - [lindex $span($key) 0]}]]
  }
  foreach item [lsort -integer -index 1 $by_length] {
    set key [lindex $item 0]
    set channel [lindex [split $key |] 0]
    lassign $span($key) left right
    for {set index 0} {1} {incr index} {
      set free 1
      foreach {a b} [lindex [array get busy $channel,$index] 1] { if {$left < $b && $right > $a} { set free 0 } }
      if {$free} break
    }
    lappend busy($channel,$index) $left $right
    set track_index($key) $index
    set depth($channel) [expr {max([count depth $channel], $index + 1)}]
  }
}

# stack the rows from the top, then hang the arrays from the top line
proc stack {} {
  upvar depth depth floor floor row_count row_count top_line top_line base base pitch pitch
  set step [expr {round($pitch * 200)}]
  set y 0
  for {set index 0} {$index < $row_count} {incr index} {
    set above [count depth $index,top]
    if {$index == 0} {
      set top_line(0) 0
    } else {
      set top_line($index) [expr {$y - 200 - 400 - max($above - 1, 0) * $step}]
    }
    set base($index,top) [expr {$top_line($index) + 400}]
    set base($index,bottom) [expr {$top_line($index) + $floor($index) - 400}]
    set below [count depth $index,bottom]
    set y [expr {$base($index,bottom) - max($below - 1, 0) * $step}]
  }
}

# Arrays hang from y = 0. Each unit's upper end reaches the top row's upper channel, and its
# lower end the lower channel nearest below it.
proc array_terminals {} {
  upvar arrays arrays masters masters offset offset row_count row_count base base
  set found {}
  foreach {name kind params side tops bottoms} $arrays {
    lassign $offset($name) dx dy
    set viali {}
    foreach {layer r} [rects $masters($name).mag] {
      lassign $r a b c d
      if {$layer eq "viali"} { lappend viali [list [expr {($a + $c) / 2 + $dx}] [expr {($b + $d) / 2 + $dy}]] }
    }
    set upper {}; set lower {}
    foreach point [lsort -integer -index 0 $viali] {
      if {[lindex $point 1] > $dy} { lappend upper $point } else { lappend lower $point }
    }
    set low_channel [expr {$row_count - 1}]
    for {set index 0} {$index < $row_count} {incr index} {
      if {$base($index,bottom) < [lindex $lower 0 1]} { set low_channel $index; break }
    }
    foreach point $upper net $tops { lappend found $net {*}$point m1 0,top }
    foreach point $lower net $bottoms { lappend found $net {*}$point m1 $low_channel,bottom }
  }
  return $found
}

# Jumpers join neighbouring units on the same net at each end, and only a net's first unit
# at that end takes a stub.
proc array_stubs {found} {
  set kept {}
  set last_net ""; set last_x ""; set last_y ""
  foreach {net x y layer channel} $found {
    if {$net eq $last_net && $y == $last_y} {
      box $last_x [expr {$y - 60}] $x [expr {$y + 60}]
      paint metal1
    } else {
      lappend kept $net $x $y $layer $channel
    }
    set last_net $net; set last_x $x; set last_y $y
  }
  return $kept
}

# settle tracks, trunks and row positions together
set trunks {}
allocate $terminals $trunks
stack
set array_found [array_stubs [array_terminals]]
proc absolute {terminals} {
  upvar top_line top_line
  set moved {}
  foreach {net x y layer channel} $terminals {
    set index [lindex [split $channel ,] 0]
    lappend moved $net $x [expr {$y + $top_line($index)}] $layer $channel
  }
  return $moved
}

# Each trunk stands at or near one of its own net's terminals, at least 0.8 um from every
# other trunk and clear of the capacitors, where it lengthens the net's tracks least.
set taken {}
foreach row $rows {
  foreach {name kind params nets} $row {
    if {[string match cap* $kind]} {
      select cell $name
      lappend taken [expr {[lindex [box values] 0] - 160}] [expr {[lindex [box values] 2] + 160}]
    }
  }
}
proc clear_of {x taken} {
  foreach {left right} $taken { if {$x > $left && $x < $right} { return 0 } }
  return 1
}
for {set pass 0} {$pass < 3} {incr pass} {
  set all [concat $terminals $array_found]
  set trunks {}
  allocate $all $trunks
  array unset channels
  foreach key [array names reach] {
    lassign [split $key |] channel net
    lappend channels($net) $channel
  }
  set trunk_taken $taken
  foreach net [lsort [array names channels]] {
    if {[llength $channels($net)] < 2} continue
    set best ""
    set candidates {}
    foreach {n x y layer channel} $all {
      if {$n ne $net} continue
      for {set shift -8} {$shift <= 8} {incr shift} { lappend candidates [expr {$x + $shift * 160}] }
    }
    foreach x [lsort -integer -unique $candidates] {
      if {![clear_of $x $trunk_taken]} continue
      set cost 0
      foreach channel $channels($net) {
        lassign $span($channel|$net) left right
        set cost [expr {$cost + max(0, $left + 240 - $x) + max(0, $x - $right + 240)}]
      }
      if {$best eq "" || $cost < [lindex $best 1]} { set best [list $x $cost] }
    }
    if {$best eq ""} { error "no place for the trunk of $net" }
    dict set trunks $net [lindex $best 0]
    lappend trunk_taken [expr {[lindex $best 0] - 160}] [expr {[lindex $best 0] + 160}]
  }
  allocate $all $trunks
  stack
  set array_found [array_stubs [array_terminals]]
}

# move each row down to its place
set index 0
foreach row $rows {
  foreach {name kind params nets} $row {
    if {$top_line($index) != $provisional($index)} {
      select cell $name
      move s [expr {$provisional($index) - $top_line($index)}]
    }
  }
  incr index
}
select clear
set terminals [concat [absolute $terminals] $array_found]
proc track_y {key} {
  upvar base base track_index track_index pitch pitch
  set channel [lindex [split $key |] 0]
  set side [lindex [split $channel ,] 1]
  set sign [expr {$side eq "top" ? 1 : -1}]
  return [expr {$base($channel) + $sign * $track_index($key) * round($pitch * 200)}]
}

proc paint_box {layer x1 y1 x2 y2} {
  box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
  paint $layer
}

# join each dummy's gate to its outer diffusion
foreach {index x1 y1 x2 y2} $patches {
  paint_box metal1 $x1 [expr {$y1 + $top_line($index)}] $x2 [expr {$y2 + $top_line($index)}]
}

# draw the stubs
foreach {net x y layer channel} $terminals {
  set ty [track_y $channel|$net]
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

# draw the trunks
dict for {net x} $trunks {
  set ys {}
  foreach channel $channels($net) {
    set ty [track_y $channel|$net]
    lappend ys $ty
    paint_box via3 [expr {$x - 40}] [expr {$ty - 40}] [expr {$x + 40}] [expr {$ty + 40}]
  }
  paint_box metal4 [expr {$x - 40}] [tcl::mathfunc::min {*}$ys] [expr {$x + 40}] [tcl::mathfunc::max {*}$ys]
}

# draw the tracks and label the ports on them
foreach key [lsort [array names reach]] {
  set xs [lsort -integer $reach($key)]
  set ty [track_y $key]
  set right [expr {max([lindex $xs end] + 40, [lindex $xs 0] + 200)}]
  paint_box metal3 [expr {[lindex $xs 0] - 40}] [expr {$ty - 40}] $right [expr {$ty + 40}]
  set net [lindex [split $key |] 1]
  if {$net in $ports && ![info exists labelled($net)]} {
    set labelled($net) 1
    box [expr {[lindex $xs 0] - 40}] [expr {$ty - 40}] [expr {[lindex $xs 0] + 40}] [expr {$ty + 40}]
    label $net FreeSans 0 0 0 0 c metal3
    port make
  }
}

select top cell
lassign [box values] llx lly urx ury
puts "bias: cell [expr {($urx - $llx) / 200.0}] by [expr {($ury - $lly) / 200.0}] um"
save $cell
writeall force
quit -noprompt

* V-to-I bias
.subckt bias VDD VSS EN VREF SOK RDY IBCU IBCD IBLS IBSP IBSN

* sa and sb are the drawn diffusion lengths, 0.29 um on a lone finger, because extraction
* writes neither and the kit's stress model acts only through them.

* invert EN
xen1 enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xen2 enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29

* set 4 uA with VREF across 150k
* Five 30k units, the same unit as the level-shifter dividers, so the window tracks VREF.
xr1 vr r1 VSS sky130_fd_pr__res_high_po_1p41 l=130
xr2 r1 r2 VSS sky130_fd_pr__res_high_po_1p41 l=130
xr3 r2 r3 VSS sky130_fd_pr__res_high_po_1p41 l=130
xr4 r3 r4 VSS sky130_fd_pr__res_high_po_1p41 l=130
xr5 r4 VSS VSS sky130_fd_pr__res_high_po_1p41 l=130

* drive the resistor, second stage
* Its gate pg is the master mirror gate. Every PMOS copy is the same W = 4, L = 1 unit,
* because narrow-width effects make a single wide device carry 22% less per micron. Each
* unit is the middle gate of a three-gate strip, as are the level shifter's segments, because
* the kit's stress model gives a lone finger more than twice the current of a strip finger.
xmp1 vr pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xmp2 vr pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xmp3 vr pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xmp4 vr pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58

* amplify the error, symmetrical OTA
* The pair is short and wide because pfet_01v8 |Vth| grows with L. Its sources stay below
* 1.45 V at ss and -40 C, which leaves the tail in saturation at 1.62 V.
xtail tail pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xina da VREF tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58 sa=0.29 sb=0.29
xinb db vr tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58 sa=0.29 sb=0.29
xla da da VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.29 sb=0.29
xlb db db VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.29 sb=0.29
xma pc da VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.29 sb=0.29
xmb pg db VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.29 sb=0.29
xlc pc pc VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0.29 sb=0.29
xmc pg pc VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0.29 sb=0.29

* compensate, 128 fF for 70 degrees or more
xcc pg vr sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* build the NMOS gate line
* Six parallel stacks of three master units give 2 uA. The stacks carry 18 units of area,
* because every copy of ng inherits this copy's error against the master.
xcn11 cn1a pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xcn12 cn1b pg cn1a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xcn13 ng pg cn1b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xcn21 cn2a pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xcn22 cn2b pg cn2a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xcn23 ng pg cn2b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xcn31 cn3a pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xcn32 cn3b pg cn3a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xcn33 ng pg cn3b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xcn41 cn4a pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xcn42 cn4b pg cn4a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xcn43 ng pg cn4b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xcn51 cn5a pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xcn52 cn5b pg cn5a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xcn53 ng pg cn5b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xcn61 cn6a pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xcn62 cn6b pg cn6a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xcn63 ng pg cn6b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
* Two 1 uA diodes of W = 1, L = 8, strong inversion at 1 uA, the unit of every ng copy,
* each the middle gate of a three-gate strip
xdn1 ng ng VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=8.58 sb=8.58
xdn2 ng ng VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=8.58 sb=8.58

* copy 1 uA to each comparator
xocu IBCU ng VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=8.58 sb=8.58
xocd IBCD ng VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=8.58 sb=8.58
* Until the replica is inside its bounds (gb high, EN high), a 0.42/8 sink on each line pulls
* the comparator's bias node down to a few uA, so the comparators are awake before the window
* forms. Left to the 1 uA copy, the node slewed for up to 0.35 us at ss_cold, and a comparator
* whose preamp had floated high stayed high into RDY (wake bench, ss_cold, 1.3 V, +-60 mV).
* The node returns from below on its own diode within tens of nanoseconds.
xib1 IBCU gb ibu VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xib2 ibu EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xib3 IBCD gb ibd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xib4 ibd EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29

* hand pg and ng to the sources
* The sources copy both gates with their own units, so each reference is one stage from the
* master or the ng line. The poly links carry no current.
xosp IBSP pg VSS sky130_fd_pr__res_high_po_0p35 l=3.5
xosn IBSN ng VSS sky130_fd_pr__res_high_po_0p35 l=3.5

* hand pg to the shift sources
* The level shifter copies pg directly, because each mirror stage in between added its own
* mismatch to the window. The poly link carries no current and keeps pg internal to the
* bias, where its loop is broken for the stability run.
xrl IBLS pg VSS sky130_fd_pr__res_high_po_0p35 l=3.5

* start the loop
* The injector xsu4 pulls pg down until a master-unit copy of pg (xsu5) lifts sx through its
* diode. A full unit charges sx within nanoseconds; the former 0.42/2 copy lagged pg by tens of
* nanoseconds and let the shift current reach 2.6 to 5 times its final value, against 1.4 to
* 2.4 times now. RDY opens the copy and the pull-up stack and holds su low, so the start-up
* draws nothing at rest. RDY cannot rise before the bias runs, because the ready delay is
* discharged by an ng unit.
xsu7 su0 RDY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29
xsu1 su1 enb su0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xsu2 su sx su1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xsu3 su sx VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29
xsu9 su RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xsu4 pg su VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xsu5 sxs pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xsu8 sx RDY sxs VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29
* The W = 1.5 diode puts the static release at 4 to 56% of the final current over the corners.
xsu6 sx sx VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 sa=0.29 sb=0.29

* replicate the shift current
* Two units in parallel, 2 uA, since half a unit from a stack sat in weak inversion and its
* mismatch alone could hold the flag low. The resistor puts VREF on vp at about 78% of that,
* which leaves room for the corners and 3 sigma both ways. The switch opens while RDY is
* high. It is placed between the units and vp, so their sources stay on VDD like the master's.
xrp1 rp pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xrp2 rp pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xrs vp RDY rp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29
* eight 103 um units in series, drawn side by side
xrr1 vp rr1 VSS sky130_fd_pr__res_high_po_0p69 l=103
xrr2 rr1 rr2 VSS sky130_fd_pr__res_high_po_0p69 l=103
xrr3 rr2 rr3 VSS sky130_fd_pr__res_high_po_0p69 l=103
xrr4 rr3 rr4 VSS sky130_fd_pr__res_high_po_0p69 l=103
xrr5 rr4 rr5 VSS sky130_fd_pr__res_high_po_0p69 l=103
xrr6 rr5 rr6 VSS sky130_fd_pr__res_high_po_0p69 l=103
xrr7 rr6 rr7 VSS sky130_fd_pr__res_high_po_0p69 l=103
xrr8 rr7 VSS VSS sky130_fd_pr__res_high_po_0p69 l=103

* compare the replica with VREF
* The tail is a master unit, 1 uA, so ok follows the replica within tens of nanoseconds.
* It opens while RDY is high. The pair is short like the op-amp's, because at L = 0.5 and
* 1 uA its sources sat at VDD at ss_cold and the tail had no headroom.
xkt ks pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xks kt RDY ks VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29
xka ka vp kt kt sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58 sa=0.29 sb=0.29
xkb kb VREF kt kt sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58 sa=0.29 sb=0.29
xkla ka ka VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.29 sb=0.29
xklb kb ka VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.29 sb=0.29
* The first stage cannot rise above its tail, so a common-source stage restores the rails.
xki1 kn kb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xki2 kn pg VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xki3 ok kn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xki4 ok kn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29

* bound the replica from above
* A copy of the ready comparator reads the tap five units above VSS against VREF, so hok
* rises once the replica falls below 8/5 of the ok point, 1.25 times its final value in a
* static test; on a replica coming down from an overshoot it rises near the final value. The
* tap drives the mirror side, so hok rises on the gain stage's strong pull-down; with the tap
* on the diode side the weak pull-up of hn lagged further. Without the bound the flag rose
* while the shift current still overshot, and the first detection saw a window up to twice as
* wide (ff, 1.98 V, -40 C).
xht hs pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xhs ht RDY hs VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29
xha ha VREF ht ht sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58 sa=0.29 sb=0.29
xhb hb rr3 ht ht sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58 sa=0.29 sb=0.29
xhla ha ha VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.29 sb=0.29
xhlb hb ha VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.29 sb=0.29
xh1 hn hb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xh2 hn pg VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xh3 hok hn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xh4 hok hn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29

* combine ok and hok, or RDY, with SOK and EN
* RDY holds the gate once the flag has risen, because the replica and the comparators are
* then off. Only SOK or EN falling releases it.
xg1 gb ok gh VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29
xg9 gh hok g1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29
xg7 gb RDY g1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29
xg2 g1 SOK g2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29
xg3 g2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29
xg8 g4 RDY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29
xg4 gb ok g4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29
xg10 gb hok g4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29
xg5 gb SOK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29
xg6 gb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29
xgi1 gbb gb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xgi2 gbb gb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29

* hurry the ng line until the replica first reaches 78%
* With less overshoot of pg the ng line slewed on its 2 uA, and the ready delay, which it
* drives, brought RDY to about 1 us after EN at ss_cold. Three master units add about 3 uA into
* ng until ok first rises, and stay off once RDY is high. Held on until gb fell, ng stood above
* its final value while the sources' gate boosts ran, and the push current's first 100 ns at
* ff_hot rose by 4 to 10% instead of falling.
xnb1 nbs pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xnb2 nbs pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xnb3 nbs pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xnbr nbx RDY nbs VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29
xnbs ng ok nbx VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29

* wait for the comparators to settle
* One ng unit discharges about 185 fF with its wiring, so the delay after the bounds are met
* follows the ng line: about 0.3 us at ss_cold, and 0.1 us at ff_hot, where ng still stands
* above its final value. The capacitor goes to VDD, so dl follows a supply ramp with EN tied
* high; to VSS it held RDY high and the start-up off.
xd3 dl gbb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29
xd1 dl gbb d1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29
xd2 d1 ng VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=8.58 sb=8.58
xcd dl VDD sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xd6 dlb dl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xd7 dlb dl VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29
xd4 dn dlb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xd5 dn dlb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29

* drive RDY, low at once when EN falls
xy1 RDY dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xy2 RDY enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xy3 y1 enb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 sa=0.29 sb=0.29
xy4 RDY dn y1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 sa=0.29 sb=0.29

* park every gate in power-down
xpd1 pg EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29
xpd2 pc EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29
xpd3 da enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xpd4 db enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xpd5 ng enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xpd6 su enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xpd7 sx enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xpd8 ka enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xpd9 kb enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xpd10 kn EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29
xpd11 ha enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xpd12 hb enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xpd13 hn EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 sa=0.29 sb=0.29

.ends bias

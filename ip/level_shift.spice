* level shifter

* six master units stacked in one well
* Each unit (W 4, L 1) is the middle gate of its own three-gate strip, as the bias master is, so
* sa and sb are the same everywhere in the family. Stacked in one well, the six make a 6 um long
* copy: 0.97 to 1.05 of a sixth of the master unit over the corners (separate wells: 1.14 to 1.24).
.subckt shift_stack TOP OUT IBLS VDD
xm1 n1 IBLS TOP VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xm2 n2 IBLS n1 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xm3 n3 IBLS n2 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xm4 n4 IBLS n3 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xm5 n5 IBLS n4 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xm6 OUT IBLS n5 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
.ends shift_stack

* switch pair
* One two-finger strip, tap finger and dump finger sharing the segment node.
.subckt shift_switch NODE TAP DUMP KEEP STEER VSS
xtap TAP KEEP NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.08
xdump DUMP STEER NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.08 sb=0.29
.ends shift_switch

* full segment, a sixth of the master unit, 10 mV at the input
.subckt shift_segment VDD VSS IBLS TAP DUMP KEEP STEER
xstack VDD node IBLS VDD shift_stack
xswitch node TAP DUMP KEEP STEER VSS shift_switch
.ends shift_segment

* half segment, two stacks in series, 5 mV at the input
.subckt shift_half VDD VSS IBLS TAP DUMP KEEP STEER
xupper VDD middle IBLS VDD shift_stack
xlower middle node IBLS VDD shift_stack
xswitch node TAP DUMP KEEP STEER VSS shift_switch
.ends shift_half

* steering gate: NAND of A and B on K, its inverse on G
* Each type is one three-finger strip (L 0.26, the shortest with every gate contact on top),
* so the fingers carry their strip's sa and sb.
.subckt steer_gate A B K G VDD VSS
xpa K A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 ad=0.061 as=0.122 pd=0.29 ps=1.0 sa=0.29 sb=1.39
xpb K B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 ad=0.061 as=0.061 pd=0.29 ps=0.29 sa=0.84 sb=0.84
xpi G K VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.39 sb=0.29
xna K A n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.39
xnb n B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.061 as=0.061 pd=0.29 ps=0.29 sa=0.84 sb=0.84
xni G K VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.39 sb=0.29
.ends steer_gate

.subckt level_shift VDD VSS EN VCMD VSNS IBLS HYS1 HYS0 RQU RQD CMDU SNSU CMDD SNSD

* push command divider
xr1 VCMD cu1 VSS sky130_fd_pr__res_high_po_1p41 l=130 $ 30k unit as in the bias, 183 um2 for 0.8% ratio sigma
xr2 cu1 CMDU VSS sky130_fd_pr__res_high_po_1p41 l=130
xr3 CMDU fcu VSS sky130_fd_pr__res_high_po_1p41 l=130

* push sense divider
xr4 VSNS su1 VSS sky130_fd_pr__res_high_po_1p41 l=130
xr5 su1 SNSU VSS sky130_fd_pr__res_high_po_1p41 l=130
xr6 SNSU fsu VSS sky130_fd_pr__res_high_po_1p41 l=130

* pull command divider
xr7 VCMD cd1 VSS sky130_fd_pr__res_high_po_1p41 l=130
xr8 cd1 CMDD VSS sky130_fd_pr__res_high_po_1p41 l=130
xr9 CMDD fcd VSS sky130_fd_pr__res_high_po_1p41 l=130

* pull sense divider
xr10 VSNS sd1 VSS sky130_fd_pr__res_high_po_1p41 l=130
xr11 sd1 SNSD VSS sky130_fd_pr__res_high_po_1p41 l=130
xr12 SNSD fsd VSS sky130_fd_pr__res_high_po_1p41 l=130

* foot switches
* One eight-finger strip, so each finger has its own sa and sb.
* Each divider has its own foot, so the command and sense currents never share an on-resistance.
* Two 5 um fingers a foot at L 0.26, about 40 ohm, 0.13% of the bottom unit and common to all four.
xmf1a fcu EN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.26 ad=0.73 as=0.73 pd=5.29 ps=5.29 sa=1.39 sb=3.04
xmf1b fcu EN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.26 ad=0.73 as=0.73 pd=5.29 ps=5.29 sa=1.94 sb=2.49
xmf2a fsu EN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.26 ad=0.73 as=0.73 pd=5.29 ps=5.29 sa=2.49 sb=1.94
xmf2b fsu EN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.26 ad=0.73 as=0.73 pd=5.29 ps=5.29 sa=3.04 sb=1.39
xmf3a fcd EN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.26 ad=0.73 as=0.73 pd=5.29 ps=5.29 sa=0.29 sb=4.14
xmf3b fcd EN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.26 ad=0.73 as=0.73 pd=5.29 ps=5.29 sa=0.84 sb=3.59
xmf4a fsd EN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.26 ad=0.73 as=0.73 pd=5.29 ps=5.29 sa=3.59 sb=0.84
xmf4b fsd EN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.26 ad=0.73 as=0.73 pd=5.29 ps=5.29 sa=4.14 sb=0.29

* push shift segments
* Nine full and two half segments, ten sixths of the master unit in all. While RQU is high, one
* half segment leaves the tap at any setting above 0, segment 1 with HYS0 and segments 2 and 3
* with HYS1, so the release falls by 15, 25 or 35 mV and the trip stays where it is.
* The fixed segments keep the same switch pair, tap switch on and dump switch off, so every
* segment sees the same drop and leakage.
* A steered segment is dumped into the pull command tap rather than to VSS. Its node then moves
* by about a third of the error instead of the whole tap voltage. Dumped to VSS, the node's charge
* pulled the push threshold down by up to 137 mV for a few ns as the segment returned. The dump
* only widens the pull threshold, and only while push is on.
xsu1 VDD VSS IBLS SNSU CMDD ku0 gu0 shift_segment
xsu2 VDD VSS IBLS SNSU CMDD ku1 gu1 shift_segment
xsu3 VDD VSS IBLS SNSU CMDD ku1 gu1 shift_segment
xsu4 VDD VSS IBLS SNSU CMDD VDD VSS shift_segment
xsu5 VDD VSS IBLS SNSU CMDD VDD VSS shift_segment
xsu6 VDD VSS IBLS SNSU CMDD VDD VSS shift_segment
xsu7 VDD VSS IBLS SNSU CMDD VDD VSS shift_segment
xsu8 VDD VSS IBLS SNSU CMDD VDD VSS shift_segment
xsu9 VDD VSS IBLS SNSU CMDD VDD VSS shift_segment
xhu1 VDD VSS IBLS SNSU CMDD kuh guh shift_half
xhu2 VDD VSS IBLS SNSU CMDD VDD VSS shift_half

* pull shift segments
* Steered segments are dumped into the push sense tap, which widens the push threshold while pull is on.
xsd1 VDD VSS IBLS CMDD SNSU kd0 gd0 shift_segment
xsd2 VDD VSS IBLS CMDD SNSU kd1 gd1 shift_segment
xsd3 VDD VSS IBLS CMDD SNSU kd1 gd1 shift_segment
xsd4 VDD VSS IBLS CMDD SNSU VDD VSS shift_segment
xsd5 VDD VSS IBLS CMDD SNSU VDD VSS shift_segment
xsd6 VDD VSS IBLS CMDD SNSU VDD VSS shift_segment
xsd7 VDD VSS IBLS CMDD SNSU VDD VSS shift_segment
xsd8 VDD VSS IBLS CMDD SNSU VDD VSS shift_segment
xsd9 VDD VSS IBLS CMDD SNSU VDD VSS shift_segment
xhd1 VDD VSS IBLS CMDD SNSU kdh gdh shift_half
xhd2 VDD VSS IBLS CMDD SNSU VDD VSS shift_half

* steering logic
* Each steering gate follows its side's request from the driver, which is already gated by
* EN and ready, so a wake-up glitch of a comparator cannot latch the wider hysteresis.
* The half segment's gate takes either HYS gate's steer, so it leaves the tap at any setting.
xgu0 RQU HYS0 ku0 gu0 VDD VSS steer_gate
xgu1 RQU HYS1 ku1 gu1 VDD VSS steer_gate
xguh ku0 ku1 guh kuh VDD VSS steer_gate
xgd0 RQD HYS0 kd0 gd0 VDD VSS steer_gate
xgd1 RQD HYS1 kd1 gd1 VDD VSS steer_gate
xgdh kd0 kd1 gdh kdh VDD VSS steer_gate

* power-down park
xmp IBLS EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 ad=0.122 as=0.122 pd=1.0 ps=1.0 sa=0.29 sb=0.29 $ shift gates at VDD while EN is low

* divider dummies
xrd1 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=130
xrd2 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=130
.ends level_shift

* level shifter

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
* Ten stacks of six master units (W = 4, L = 1), each a sixth of the 1 uA unit, 10 mV at the input.
* Each unit is the middle gate of its own three-gate strip, as the bias master is, so sa and sb
* are the same everywhere in the family. The stack shares one well, which makes it a 6 um long
* copy: 0.97 to 1.05 of a sixth of the master unit over the corners (separate wells: 1.14 to 1.24).
* Segment 1 is steered by HYS0 and segments 2 and 3 by HYS1 while the request is high.
* The other seven keep the same switch pair, tap switch on and dump switch off, so every
* segment sees the same drop and leakage.
* A steered segment is dumped into the pull command tap rather than to VSS. Its node then moves
* by about a third of the error instead of the whole tap voltage. Dumped to VSS, the node's charge
* pulled the push threshold down by up to 137 mV for a few ns as the segment returned. The dump
* only widens the pull threshold, and only while push is on.
xmu11 u1a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu12 u1b IBLS u1a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu13 u1c IBLS u1b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu14 u1d IBLS u1c VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu15 u1e IBLS u1d VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu16 u1o IBLS u1e VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xsu1t SNSU ku0 u1o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.08
xsu1d CMDD gu0 u1o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.08 sb=0.29
xmu21 u2a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu22 u2b IBLS u2a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu23 u2c IBLS u2b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu24 u2d IBLS u2c VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu25 u2e IBLS u2d VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu26 u2o IBLS u2e VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xsu2t SNSU ku1 u2o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.08
xsu2d CMDD gu1 u2o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.08 sb=0.29
xmu31 u3a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu32 u3b IBLS u3a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu33 u3c IBLS u3b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu34 u3d IBLS u3c VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu35 u3e IBLS u3d VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu36 u3o IBLS u3e VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xsu3t SNSU ku1 u3o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.08
xsu3d CMDD gu1 u3o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.08 sb=0.29
xmu41 u4a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu42 u4b IBLS u4a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu43 u4c IBLS u4b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu44 u4d IBLS u4c VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu45 u4e IBLS u4d VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu46 u4o IBLS u4e VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xsu4t SNSU VDD u4o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.08
xsu4d CMDD VSS u4o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.08 sb=0.29
xmu51 u5a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu52 u5b IBLS u5a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu53 u5c IBLS u5b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu54 u5d IBLS u5c VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu55 u5e IBLS u5d VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu56 u5o IBLS u5e VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xsu5t SNSU VDD u5o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.08
xsu5d CMDD VSS u5o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.08 sb=0.29
xmu61 u6a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu62 u6b IBLS u6a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu63 u6c IBLS u6b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu64 u6d IBLS u6c VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu65 u6e IBLS u6d VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu66 u6o IBLS u6e VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xsu6t SNSU VDD u6o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.08
xsu6d CMDD VSS u6o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.08 sb=0.29
xmu71 u7a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu72 u7b IBLS u7a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu73 u7c IBLS u7b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu74 u7d IBLS u7c VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu75 u7e IBLS u7d VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu76 u7o IBLS u7e VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xsu7t SNSU VDD u7o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.08
xsu7d CMDD VSS u7o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.08 sb=0.29
xmu81 u8a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu82 u8b IBLS u8a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu83 u8c IBLS u8b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu84 u8d IBLS u8c VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu85 u8e IBLS u8d VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu86 u8o IBLS u8e VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xsu8t SNSU VDD u8o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.08
xsu8d CMDD VSS u8o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.08 sb=0.29
xmu91 u9a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu92 u9b IBLS u9a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu93 u9c IBLS u9b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu94 u9d IBLS u9c VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu95 u9e IBLS u9d VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu96 u9o IBLS u9e VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xsu9t SNSU VDD u9o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.08
xsu9d CMDD VSS u9o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.08 sb=0.29
xmu101 u10a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu102 u10b IBLS u10a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu103 u10c IBLS u10b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu104 u10d IBLS u10c VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu105 u10e IBLS u10d VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmu106 u10o IBLS u10e VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xsu10t SNSU VDD u10o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.08
xsu10d CMDD VSS u10o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.08 sb=0.29

* pull shift segments
* Steered segments are dumped into the push sense tap, which widens the push threshold while pull is on.
xmd11 d1a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd12 d1b IBLS d1a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd13 d1c IBLS d1b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd14 d1d IBLS d1c VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd15 d1e IBLS d1d VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd16 d1o IBLS d1e VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xsd1t CMDD kd0 d1o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.08
xsd1d SNSU gd0 d1o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.08 sb=0.29
xmd21 d2a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd22 d2b IBLS d2a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd23 d2c IBLS d2b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd24 d2d IBLS d2c VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd25 d2e IBLS d2d VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd26 d2o IBLS d2e VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xsd2t CMDD kd1 d2o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.08
xsd2d SNSU gd1 d2o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.08 sb=0.29
xmd31 d3a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd32 d3b IBLS d3a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd33 d3c IBLS d3b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd34 d3d IBLS d3c VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd35 d3e IBLS d3d VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd36 d3o IBLS d3e VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xsd3t CMDD kd1 d3o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.08
xsd3d SNSU gd1 d3o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.08 sb=0.29
xmd41 d4a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd42 d4b IBLS d4a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd43 d4c IBLS d4b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd44 d4d IBLS d4c VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd45 d4e IBLS d4d VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd46 d4o IBLS d4e VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xsd4t CMDD VDD d4o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.08
xsd4d SNSU VSS d4o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.08 sb=0.29
xmd51 d5a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd52 d5b IBLS d5a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd53 d5c IBLS d5b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd54 d5d IBLS d5c VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd55 d5e IBLS d5d VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd56 d5o IBLS d5e VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xsd5t CMDD VDD d5o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.08
xsd5d SNSU VSS d5o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.08 sb=0.29
xmd61 d6a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd62 d6b IBLS d6a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd63 d6c IBLS d6b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd64 d6d IBLS d6c VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd65 d6e IBLS d6d VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd66 d6o IBLS d6e VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xsd6t CMDD VDD d6o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.08
xsd6d SNSU VSS d6o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.08 sb=0.29
xmd71 d7a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd72 d7b IBLS d7a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd73 d7c IBLS d7b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd74 d7d IBLS d7c VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd75 d7e IBLS d7d VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd76 d7o IBLS d7e VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xsd7t CMDD VDD d7o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.08
xsd7d SNSU VSS d7o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.08 sb=0.29
xmd81 d8a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd82 d8b IBLS d8a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd83 d8c IBLS d8b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd84 d8d IBLS d8c VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd85 d8e IBLS d8d VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd86 d8o IBLS d8e VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xsd8t CMDD VDD d8o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.08
xsd8d SNSU VSS d8o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.08 sb=0.29
xmd91 d9a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd92 d9b IBLS d9a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd93 d9c IBLS d9b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd94 d9d IBLS d9c VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd95 d9e IBLS d9d VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd96 d9o IBLS d9e VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xsd9t CMDD VDD d9o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.08
xsd9d SNSU VSS d9o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.08 sb=0.29
xmd101 d10a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd102 d10b IBLS d10a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd103 d10c IBLS d10b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd104 d10d IBLS d10c VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd105 d10e IBLS d10d VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xmd106 d10o IBLS d10e VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58
xsd10t CMDD VDD d10o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.08
xsd10d SNSU VSS d10o VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.08 sb=0.29

* steering logic
* Each steered segment follows its side's request from the driver, which is already gated by
* EN and ready, so a wake-up glitch of a comparator cannot latch the wider hysteresis.
* Each NAND and its inverter are drawn as a three-finger strip a type (L 0.26, the shortest with
* every gate contact on top), so the fingers carry their strip's sa and sb.
xnu0a ku0 RQU VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 ad=0.061 as=0.122 pd=0.29 ps=1.0 sa=0.29 sb=1.39
xnu0b ku0 HYS0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 ad=0.061 as=0.061 pd=0.29 ps=0.29 sa=0.84 sb=0.84
xnu0c ku0 RQU nu0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.39
xnu0d nu0 HYS0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.061 as=0.061 pd=0.29 ps=0.29 sa=0.84 sb=0.84
xiu0a gu0 ku0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.39 sb=0.29
xiu0b gu0 ku0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.39 sb=0.29
xnu1a ku1 RQU VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 ad=0.061 as=0.122 pd=0.29 ps=1.0 sa=0.29 sb=1.39
xnu1b ku1 HYS1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 ad=0.061 as=0.061 pd=0.29 ps=0.29 sa=0.84 sb=0.84
xnu1c ku1 RQU nu1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.39
xnu1d nu1 HYS1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.061 as=0.061 pd=0.29 ps=0.29 sa=0.84 sb=0.84
xiu1a gu1 ku1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.39 sb=0.29
xiu1b gu1 ku1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.39 sb=0.29
xnd0a kd0 RQD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 ad=0.061 as=0.122 pd=0.29 ps=1.0 sa=0.29 sb=1.39
xnd0b kd0 HYS0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 ad=0.061 as=0.061 pd=0.29 ps=0.29 sa=0.84 sb=0.84
xnd0c kd0 RQD nd0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.39
xnd0d nd0 HYS0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.061 as=0.061 pd=0.29 ps=0.29 sa=0.84 sb=0.84
xid0a gd0 kd0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.39 sb=0.29
xid0b gd0 kd0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.39 sb=0.29
xnd1a kd1 RQD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 ad=0.061 as=0.122 pd=0.29 ps=1.0 sa=0.29 sb=1.39
xnd1b kd1 HYS1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 ad=0.061 as=0.061 pd=0.29 ps=0.29 sa=0.84 sb=0.84
xnd1c kd1 RQD nd1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=0.29 sb=1.39
xnd1d nd1 HYS1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.061 as=0.061 pd=0.29 ps=0.29 sa=0.84 sb=0.84
xid1a gd1 kd1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.39 sb=0.29
xid1b gd1 kd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.122 as=0.061 pd=1.0 ps=0.29 sa=1.39 sb=0.29

* power-down park
xmp IBLS EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 ad=0.122 as=0.122 pd=1.0 ps=1.0 sa=0.29 sb=0.29 $ shift gates at VDD while EN is low

* divider dummies
xrd1 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=130
xrd2 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=130
.ends level_shift

* level shifter

.subckt level_shift VDD VSS EN VCMD VSNS IBLS CMDU SNSU CMDD SNSD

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
* Each divider has its own foot, so the command and sense currents never share an on-resistance.
* Two 5 um fingers a foot at L 0.26, about 40 ohm, 0.13% of the bottom unit and common to all four.
xmf1a fcu EN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.26 ad=0.73 as=0.73 pd=5.29 ps=5.29
xmf1b fcu EN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.26 ad=0.73 as=0.73 pd=5.29 ps=5.29
xmf2a fsu EN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.26 ad=0.73 as=0.73 pd=5.29 ps=5.29
xmf2b fsu EN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.26 ad=0.73 as=0.73 pd=5.29 ps=5.29
xmf3a fcd EN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.26 ad=0.73 as=0.73 pd=5.29 ps=5.29
xmf3b fcd EN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.26 ad=0.73 as=0.73 pd=5.29 ps=5.29
xmf4a fsd EN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.26 ad=0.73 as=0.73 pd=5.29 ps=5.29
xmf4b fsd EN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.26 ad=0.73 as=0.73 pd=5.29 ps=5.29

* push shift source
* IBLS is the bias master gate itself. Each source is five parallel stacks of three master
* units (W = 4, L = 1), which gives 5/3 of the 1 uA unit, 1.67 uA and 33 mV across the 20k tap.
* A stack of the master unit keeps the ratio at every corner, where a longer device would not,
* because |Vth| of pfet_01v8 grows with L. The fifteen separate units per source average
* their mismatch to about 0.8 mV of Vth. The stacks are drawn as shared-diffusion strips,
* so each junction is half a contacted one.
xpu11 pu1a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpu12 pu1b IBLS pu1a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpu13 SNSU IBLS pu1b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpu21 pu2a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpu22 pu2b IBLS pu2a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpu23 SNSU IBLS pu2b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpu31 pu3a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpu32 pu3b IBLS pu3a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpu33 SNSU IBLS pu3b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpu41 pu4a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpu42 pu4b IBLS pu4a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpu43 SNSU IBLS pu4b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpu51 pu5a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpu52 pu5b IBLS pu5a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpu53 SNSU IBLS pu5b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29

* pull shift source
xpl11 pl1a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpl12 pl1b IBLS pl1a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpl13 CMDD IBLS pl1b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpl21 pl2a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpl22 pl2b IBLS pl2a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpl23 CMDD IBLS pl2b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpl31 pl3a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpl32 pl3b IBLS pl3a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpl33 CMDD IBLS pl3b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpl41 pl4a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpl42 pl4b IBLS pl4a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpl43 CMDD IBLS pl4b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpl51 pl5a IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpl52 pl5b IBLS pl5a VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpl53 CMDD IBLS pl5b VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29

* power-down park
xmp IBLS EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ shift gates at VDD while EN is low

* dummies
xrd1 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=130
xrd2 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=130
xpd1 SNSU VDD SNSU VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xpd2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpd3 CMDD VDD CMDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xpd4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=0.58 pd=8.58 ps=4.29
.ends level_shift

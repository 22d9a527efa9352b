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
xmf1 fcu EN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 25 ohm, 0.1% of the bottom unit
xmf2 fsu EN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmf3 fcd EN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmf4 fsd EN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* shift sources
xmd IBLS IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA diode, low overdrive keeps the bias sink above 0.7 V
xms1 SNSU IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5:3 of the diode, 1.67 uA, 33 mV across 20k
xms2 CMDD IBLS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5:3 of the diode, 1.67 uA, 33 mV across 20k

* power-down park
xmp IBLS EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ shift gates at VDD while EN is low

* wire loads
cw1 IBLS VSS 10f
cw2 cu1 VSS 3f
cw3 su1 VSS 3f
cw4 cd1 VSS 3f
cw5 sd1 VSS 3f
.ends level_shift

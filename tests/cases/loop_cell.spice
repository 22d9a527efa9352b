* cell for loop surgery
.subckt amp VDD VSS INP OUT
xtail tail gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
xm1 out gate VDD VDD sky130_fd_pr__pfet_01v8
+ w=4 l=1
xm2 out INP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
xdiode gate gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
rload out VSS 10k
.ends amp

.subckt other VDD VSS
xm1 a gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
.ends other

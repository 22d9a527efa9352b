arnbb level shifter threshold bench
.param level=0.9

vdd vdd 0 {vdd}
ven en 0 {vdd}
vref vref 0 {vref}

* command and sense sources as in the macro benches
vcmd cmd_src 0 {level}
vsns sns_src 0 {level}
rcmd cmd_src vcmd 50
rsns sns_src vsns 10
csns vsns 0 10p

* bias master: VREF over 150k held by a bench op-amp into a diode of four units
vrs vref rtop 0
xr1 rtop r1 0 sky130_fd_pr__res_high_po_1p41 l=130
xr2 r1 r2 0 sky130_fd_pr__res_high_po_1p41 l=130
xr3 r2 r3 0 sky130_fd_pr__res_high_po_1p41 l=130
xr4 r3 r4 0 sky130_fd_pr__res_high_po_1p41 l=130
xr5 r4 0 0 sky130_fd_pr__res_high_po_1p41 l=130
fbias ibls 0 vrs 1
xmb1 ibls ibls vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 ibls ibls vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3 ibls ibls vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb4 ibls ibls vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cibls ibls 0 10f

* no request: every segment on its tap, whatever the setting
xdut vdd 0 en vcmd vsns ibls vdd vdd 0 0 cmdu snsu cmdd snsd level_shift

* comparator inputs: pair gates over a tail near its working point, and 30 fF of wire
.subckt tapload tap tail vdd
xm1 tail tap tail vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=4.35 as=8.7 pd=30.58 ps=61.16
xm2 tail tap tail vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=4.35 as=8.7 pd=30.58 ps=61.16
cw tap 0 30f
.ends tapload
vtail tail 0 {level/3+0.5}
xlcu cmdu tail vdd tapload
xlsu snsu tail vdd tapload
xlcd cmdd tail vdd tapload
xlsd snsd tail vdd tapload

.control
op

* The pin error from the source drops is added back, so both figures hold at zero error on the pins.
let error = v(vcmd)-v(vsns)
let threshold_push_mv = 1000*(3*(v(snsu)-v(cmdu))+error)
let threshold_pull_mv = 1000*(3*(v(cmdd)-v(snsd))-error)
print threshold_push_mv threshold_pull_mv
.endc
.end

arnbb level shifter threshold bench
.param level=0.9 hys=1 droop=0 master_sa=0

vdd vdd 0 {vdd}

* level shifter supply, below the bias master's by droop
vdroop vdd vddls {droop}
ven en 0 {vdd}
vref vref 0 {vref}

* command and sense sources as in the macro benches
vcmd cmd_src 0 {level}
vsns sns_src 0 {level}
rcmd cmd_src vcmd 50
rsns sns_src vsns 10
csns vsns 0 10p

* bias master: VREF over 150k held by a bench op-amp into a diode of four units
* Each unit is drawn as a three-gate strip (sa and sb 1.58 um). Extraction writes no sa or sb,
* so the units take master_sa, 0 by default to match an extracted level shifter. Pass
* master_sa=1.58 with a schematic run, whose segments carry their drawn diffusion lengths.
vrs vref rtop 0
xr1 rtop r1 0 sky130_fd_pr__res_high_po_1p41 l=130
xr2 r1 r2 0 sky130_fd_pr__res_high_po_1p41 l=130
xr3 r2 r3 0 sky130_fd_pr__res_high_po_1p41 l=130
xr4 r3 r4 0 sky130_fd_pr__res_high_po_1p41 l=130
xr5 r4 0 0 sky130_fd_pr__res_high_po_1p41 l=130
fbias ibls 0 vrs 1
xmb1 ibls ibls vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa={master_sa} sb={master_sa}
xmb2 ibls ibls vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa={master_sa} sb={master_sa}
xmb3 ibls ibls vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa={master_sa} sb={master_sa}
xmb4 ibls ibls vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa={master_sa} sb={master_sa}
cibls ibls 0 10f

* hysteresis setting 0 to 3 on HYS1 and HYS0, and both requests, low for the first point
vhys1 hys1 0 {vdd*floor(hys/2)}
vhys0 hys0 0 {vdd*(hys-2*floor(hys/2))}
vrqu rqu 0 0
vrqd rqd 0 0
xdut vddls 0 en vcmd vsns ibls hys1 hys0 rqu rqd cmdu snsu cmdd snsd level_shift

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

* raise one request at a time, because each side dumps its steered segments into a tap of the other
let high = v(vdd)
set high = $&high
alter vrqu dc = $high
op
let error = v(vcmd)-v(vsns)
let release_push_mv = 1000*(3*(v(snsu)-v(cmdu))+error)
print release_push_mv
alter vrqu dc = 0
alter vrqd dc = $high
op
let error = v(vcmd)-v(vsns)
let release_pull_mv = 1000*(3*(v(cmdd)-v(snsd))-error)
print release_pull_mv
.endc
.end

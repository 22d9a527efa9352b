arnbb level shifter threshold bench
.param level=0.9 droop=0 master_sa=0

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

* hysteresis pins and both requests, low for the first point
vhys1 hys1 0 0
vhys0 hys0 0 0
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
* both requests low: every segment on its tap
op

* The pin error from the source drops is added back, so both figures hold at zero error on the pins.
let error = v(vcmd)-v(vsns)
let threshold_push_mv = 1000*(3*(v(snsu)-v(cmdu))+error)
let threshold_pull_mv = 1000*(3*(v(cmdd)-v(snsd))-error)
print threshold_push_mv threshold_pull_mv
set push_trip = "$&threshold_push_mv"
set pull_trip = "$&threshold_pull_mv"
let high = v(vdd)
set high = "$&high"

* Raise one request at a time, because each side dumps its steered segments into a tap of the other.

* setting 1, HYS0 alone
alter vhys0 dc = $high
alter vhys1 dc = 0
alter vrqu dc = $high
op
let release_push_setting1_mv = 1000*(3*(v(snsu)-v(cmdu))+v(vcmd)-v(vsns))
let hysteresis_push_setting1_mv = $push_trip - release_push_setting1_mv
print release_push_setting1_mv hysteresis_push_setting1_mv
set push1 = "$&hysteresis_push_setting1_mv"
alter vrqu dc = 0
alter vrqd dc = $high
op
let release_pull_setting1_mv = 1000*(3*(v(cmdd)-v(snsd))-v(vcmd)+v(vsns))
let hysteresis_pull_setting1_mv = $pull_trip - release_pull_setting1_mv
print release_pull_setting1_mv hysteresis_pull_setting1_mv
set pull1 = "$&hysteresis_pull_setting1_mv"
alter vrqd dc = 0

* setting 2, HYS1 alone
alter vhys0 dc = 0
alter vhys1 dc = $high
alter vrqu dc = $high
op
let release_push_setting2_mv = 1000*(3*(v(snsu)-v(cmdu))+v(vcmd)-v(vsns))
let hysteresis_push_setting2_mv = $push_trip - release_push_setting2_mv
print release_push_setting2_mv hysteresis_push_setting2_mv
set push2 = "$&hysteresis_push_setting2_mv"
alter vrqu dc = 0
alter vrqd dc = $high
op
let release_pull_setting2_mv = 1000*(3*(v(cmdd)-v(snsd))-v(vcmd)+v(vsns))
let hysteresis_pull_setting2_mv = $pull_trip - release_pull_setting2_mv
print release_pull_setting2_mv hysteresis_pull_setting2_mv
set pull2 = "$&hysteresis_pull_setting2_mv"
alter vrqd dc = 0

* setting 3, both
alter vhys0 dc = $high
alter vhys1 dc = $high
alter vrqu dc = $high
op
let release_push_setting3_mv = 1000*(3*(v(snsu)-v(cmdu))+v(vcmd)-v(vsns))
let hysteresis_push_setting3_mv = $push_trip - release_push_setting3_mv
print release_push_setting3_mv hysteresis_push_setting3_mv
set push3 = "$&hysteresis_push_setting3_mv"
alter vrqu dc = 0
alter vrqd dc = $high
op
let release_pull_setting3_mv = 1000*(3*(v(cmdd)-v(snsd))-v(vcmd)+v(vsns))
let hysteresis_pull_setting3_mv = $pull_trip - release_pull_setting3_mv
print release_pull_setting3_mv hysteresis_pull_setting3_mv
set pull3 = "$&hysteresis_pull_setting3_mv"
alter vrqd dc = 0

* fit the steered hysteresis to step x (HYS0 + 2 HYS1) + half step at settings 1 to 3
let step_push_mv = ($push3 - $push1)/2
let half_step_push_mv = ($push1 + $push2 + $push3)/3 - 2*step_push_mv
let step_pull_mv = ($pull3 - $pull1)/2
let half_step_pull_mv = ($pull1 + $pull2 + $pull3)/3 - 2*step_pull_mv
print step_push_mv half_step_push_mv step_pull_mv half_step_pull_mv
.endc
.end

arnbb level shifter tap step for the model
.param level=0.9 hys=1 droop=0 master_sa=0

vdd vdd 0 {vdd}

* level shifter supply, below the bias master's by droop
vdroop vdd vddls {droop}
ven en 0 {vdd}
vref vref 0 {vref}

* VCMD steps 150 mV down, then up, through 50 ohm with 2 ns edges
vcmd cmd_src 0 pwl(0 {level} 1u {level} 1.002u {level-0.15} 2u {level-0.15} 2.002u {level}
+ 3u {level} 3.002u {level+0.15})
vsns sns_src 0 {level}
rcmd cmd_src vcmd 50
rsns sns_src vsns 10
csns vsns 0 10p

* the comparator benches' plain tap, 20 kOhm and the same load, stepped by a third as much
vplain plain_src 0 pwl(0 {level/3} 1u {level/3} 1.002u {level/3-0.05} 2u {level/3-0.05} 2.002u {level/3}
+ 3u {level/3} 3.002u {level/3+0.05})
xrplain plain_src plain 0 sky130_fd_pr__res_high_po_1p41 l=87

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

* hysteresis setting on HYS1 and HYS0, both requests low throughout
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
xlplain plain tail vdd tapload

.save v(cmdd) v(cmdu) v(plain)
.control
* time for each moving tap to cover 63% of its step
tran 0.1n 3.3u 0 0.5n
meas tran d0 find v(cmdd) at=0.99u
meas tran d1 find v(cmdd) at=1.99u
meas tran p0 find v(plain) at=0.99u
meas tran p1 find v(plain) at=1.99u
meas tran u0 find v(cmdu) at=2.99u
meas tran u1 find v(cmdu) at=3.29u
let dmark = d0+0.632*(d1-d0)
let pmark = p0+0.632*(p1-p0)
let umark = u0+0.632*(u1-u0)
meas tran td when v(cmdd)=$&dmark fall=1 td=1u
meas tran tp when v(plain)=$&pmark fall=1 td=1u
meas tran tu when v(cmdu)=$&umark rise=1 td=3u
let tap_pull_ns = 1e9*(td-1.001u)
let tap_plain_ns = 1e9*(tp-1.001u)
let tap_push_ns = 1e9*(tu-3.001u)
print tap_push_ns tap_pull_ns tap_plain_ns
.endc
.end

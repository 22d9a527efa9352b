* Push-pull current sources
.subckt sources VDD VSS EN PUSH PULL IBSP IBSN IOUT SOK

* enable inverter
xmei1 enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmei2 enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1

* bias gates
* IBSP is the master gate pg and IBSN the NMOS gate line ng, both linked from the bias and parked
* there in power-down. Every copy is the bias unit (pg: W = 4, L = 1, 1 uA; ng: W = 1, L = 8, 1 uA),
* as separate instances, in series stacks where a fraction of the unit is wanted.

* push mirror, 3136 fingers of 1.8/1.5
* 3136 rather than 3180 centres the push current between ss_cold at 0.5 V and ff_hot at 1.3 V,
* whose 30-sample mean plus 3 sigma reached 12.59 mA with 3180.
* 1.5 um fingers sit in strong inversion, where one finger mismatches by about 3.7% against 10.6% at 0.5 um (ss_cold),
* and the single reference finger is the largest term of the push sigma.
* A single wide device carries 40% less current per um, so the fingers keep the reference width.
xmpo1 dp gp VDD VDD sky130_fd_pr__pfet_01v8 w=1411.2 l=1.5 nf=784 ad=204.624 as=204.624 pd=1638.56 ps=1638.56
xmpo2 dp gp VDD VDD sky130_fd_pr__pfet_01v8 w=1411.2 l=1.5 nf=784 ad=204.624 as=204.624 pd=1638.56 ps=1638.56
xmpo3 dp gp VDD VDD sky130_fd_pr__pfet_01v8 w=1411.2 l=1.5 nf=784 ad=204.624 as=204.624 pd=1638.56 ps=1638.56
xmpo4 dp gp VDD VDD sky130_fd_pr__pfet_01v8 w=1411.2 l=1.5 nf=784 ad=204.624 as=204.624 pd=1638.56 ps=1638.56

* push switch, about 0.1 V at 10 mA and 1.3 V out
xmps1 IOUT swp dp VDD sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=43.5 pd=317.4 ps=317.4
xmps2 IOUT swp dp VDD sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=43.5 pd=317.4 ps=317.4

* push reference, one finger of the mirror
xmpr dr gp VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=1.5 ad=0.522 as=0.522 pd=4.18 ps=4.18

* replica switch, 3 of 0.55/0.15 in series, the push switch scaled by the mirror ratio
xmpr1 dr1 enb dr VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmpr2 dr2 enb dr1 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmpr3 sp enb dr2 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68

* reference sink, three ng units for 3 uA
xmprs1 sp IBSN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprs2 sp IBSN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprs3 sp IBSN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer input
xmpc dpc vcp sp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ common gate, 1/12 uA

* IOUT level copy
* mpv sits at the current density of mpc, so sp follows IOUT down to about 0.6 V and stays above it below that, where the mirror has headroom to spare.
xmpv vcp vcp IOUT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice mpc
xmpvs1 pvs1 IBSN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpvs2 pvs2 IBSN pvs1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpvs3 pvs3 IBSN pvs2 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpvs4 pvs4 IBSN pvs3 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpvs5 pvs5 IBSN pvs4 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpvs6 vcp IBSN pvs5 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* push buffer, excess reference current times six onto gp
xmpa dpc dpc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb pcp dpc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpm pcp pcp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpu gp pcp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ pull-up
* pull-down of half an ng unit, so mpc carries 1/12 uA
xmpd1 pd1 IBSN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd2 gp IBSN pd1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpk gp EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ park

* push gate monitor and wake-up boost
* Four mirror fingers in series carry a quarter of the reference, against half an ng unit, so the
* monitor trips at two thirds of its final current. The boost only pulls gp toward its operating
* point, so it is gated by EN to keep it off the park device.
xmpt1 kp1 gp VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=1.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmpt2 kp2 gp kp1 VDD sky130_fd_pr__pfet_01v8 w=1.8 l=1.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmpt3 kp3 gp kp2 VDD sky130_fd_pr__pfet_01v8 w=1.8 l=1.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmpt4 kp gp kp3 VDD sky130_fd_pr__pfet_01v8 w=1.8 l=1.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmpts1 kps1 IBSN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpts2 kp IBSN kps1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpti1 kpb kp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpti2 kpb kp kpx VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmpti3 kpx enb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmpti4 kpb enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpw gp kpb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ scaled with the gate area
xmptk kp enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park

* push switch driver
* Logic PMOS use L=0.25, because an off 0.15 um PMOS leaks 57 nA per um at ff and 85 C.
xmpg1 swpa PUSH VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmpg2 swpa EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmpg3 swpa PUSH swpx VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmpg4 swpx EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmpg5 swpb swpa VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpg6 swpb swpa VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpg7 swp swpb VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmpg8 swp swpb VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.25 ad=8.7 as=8.7 pd=60.6 ps=60.6

* cancel the closure kick on gp
* When the switch closes, dp falls by up to a volt and the mirror's drain charge pulls gp down, which
* lifted the first 100 ns to 18 mA. qp rises with the switch and returns most of that charge. The cap
* is sized short of the full kick at ss_cold, because the buffer pulls gp down slowly after an overshoot.
xmpq1 qp swpa VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpq2 qp swpa VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcqp gp qp sky130_fd_pr__cap_mim_m3_1 w=34.6 l=34.6

* pull mirror, 3280 fingers of 0.53/2
* 2 um fingers for strong inversion as on the push side, about 3.7% a finger against 8.4% at 1 um (ss_cold).
xmno1 dn gn VSS VSS sky130_fd_pr__nfet_01v8 w=434.6 l=2 nf=820 ad=63.017 as=63.017 pd=672.4 ps=672.4
xmno2 dn gn VSS VSS sky130_fd_pr__nfet_01v8 w=434.6 l=2 nf=820 ad=63.017 as=63.017 pd=672.4 ps=672.4
xmno3 dn gn VSS VSS sky130_fd_pr__nfet_01v8 w=434.6 l=2 nf=820 ad=63.017 as=63.017 pd=672.4 ps=672.4
xmno4 dn gn VSS VSS sky130_fd_pr__nfet_01v8 w=434.6 l=2 nf=820 ad=63.017 as=63.017 pd=672.4 ps=672.4

* pull switch
xmns1 IOUT swn dn VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=21.75 pd=158.7 ps=158.7
xmns2 IOUT swn dn VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=21.75 pd=158.7 ps=158.7

* pull reference, one finger of the mirror
xmnr dnr gn VSS VSS sky130_fd_pr__nfet_01v8 w=0.53 l=2 ad=0.154 as=0.154 pd=1.64 ps=1.64

* replica switch, 6 of 0.55/0.15 in series, the pull switch scaled by the mirror ratio
xmnr1 dnr EN dnr1 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmnr2 dnr1 EN dnr2 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmnr3 dnr2 EN dnr3 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmnr4 dnr3 EN dnr4 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmnr5 dnr4 EN dnr5 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmnr6 dnr5 EN sn VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68

* reference source, nine stacks of three master units for 3 uA
* 27 units of area hold the copy to about 1.4% against the master.
xmnrs11 nrs11 IBSP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs12 nrs12 IBSP nrs11 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs13 sn IBSP nrs12 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs21 nrs21 IBSP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs22 nrs22 IBSP nrs21 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs23 sn IBSP nrs22 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs31 nrs31 IBSP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs32 nrs32 IBSP nrs31 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs33 sn IBSP nrs32 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs41 nrs41 IBSP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs42 nrs42 IBSP nrs41 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs43 sn IBSP nrs42 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs51 nrs51 IBSP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs52 nrs52 IBSP nrs51 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs53 sn IBSP nrs52 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs61 nrs61 IBSP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs62 nrs62 IBSP nrs61 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs63 sn IBSP nrs62 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs71 nrs71 IBSP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs72 nrs72 IBSP nrs71 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs73 sn IBSP nrs72 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs81 nrs81 IBSP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs82 nrs82 IBSP nrs81 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs83 sn IBSP nrs82 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs91 nrs91 IBSP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs92 nrs92 IBSP nrs91 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrs93 sn IBSP nrs92 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* buffer input
xmnc dnc vcn sn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ common gate, 1/12 uA

* IOUT level copy
* mnv clips near VDD, so sn follows IOUT only up to about 1 V. Above that the pull mirror has headroom to spare.
xmnv vcn vcn IOUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice mnc
xmnvs1 nvs1 IBSP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnvs2 nvs2 IBSP nvs1 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnvs3 nvs3 IBSP nvs2 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnvs4 nvs4 IBSP nvs3 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnvs5 nvs5 IBSP nvs4 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnvs6 vcn IBSP nvs5 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull buffer, excess reference current times six off gn
xmna dnc dnc VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb pcn dnc VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnm pcn pcn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd gn pcn VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ pull-down
* pull-up of half a master unit, so mnc carries 1/12 uA
xmnu1 nu1 IBSP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnu2 gn IBSP nu1 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnk gn enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ park

* pull gate monitor and wake-up boost
* Four mirror fingers in series against half a master unit, so it trips at two thirds, as on the push side.
xmnt1 kn1 gn VSS VSS sky130_fd_pr__nfet_01v8 w=0.53 l=2 ad=0.154 as=0.154 pd=1.64 ps=1.64
xmnt2 kn2 gn kn1 VSS sky130_fd_pr__nfet_01v8 w=0.53 l=2 ad=0.154 as=0.154 pd=1.64 ps=1.64
xmnt3 kn3 gn kn2 VSS sky130_fd_pr__nfet_01v8 w=0.53 l=2 ad=0.154 as=0.154 pd=1.64 ps=1.64
xmnt4 kn gn kn3 VSS sky130_fd_pr__nfet_01v8 w=0.53 l=2 ad=0.154 as=0.154 pd=1.64 ps=1.64
xmnts1 kns1 IBSP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnts2 kn IBSP kns1 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnti1 knb kn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnti2 knb kn VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmnwg1 bng kn VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmnwg2 bng EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmnwg3 bng kn bngx VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnwg4 bngx EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnw gn bng VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.5 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ scaled with the gate area
xmntk kn EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.25 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ park

* pull switch driver
xmng1 swna PULL VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmng2 swna EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmng3 swna PULL swnx VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmng4 swnx EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmng5 swn swna VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmng6 swn swna VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.25 ad=5.22 as=5.22 pd=36.6 ps=36.6

* ready latch, set by both monitors, cleared by EN
xmql1 qa kp VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmql2 qa knb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmql3 qa kp qax VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmql4 qax knb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmql5 qs qa VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmql6 qs qa VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmql7 qb EN qbx VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmql8 qbx qs VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmql9 qbx SOK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmql10 qb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmql11 qb qs qby VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62
xmql12 qby SOK VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62
xmql13 SOK qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmql14 SOK qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1

* cancel the closure kick on gn, as on the push side
xmnq1 qn swn VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnq2 qn swn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcqn gn qn sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3

* wire loads
cw1 gp VSS 300f
cw2 gn VSS 300f
cw3 dp VSS 300f
cw4 dn VSS 300f
cw5 swp VSS 50f
cw6 swn VSS 50f
cw7 sp VSS 5f
cw8 sn VSS 5f
cw9 vcn VSS 5f
cw10 vcp VSS 5f
.ends sources

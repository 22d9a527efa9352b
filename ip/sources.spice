* Push-pull current sources
.subckt sources VDD VSS EN PUSH PULL IBSP IBSN IOUT SOK

* enable inverter
xmei1 enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmei2 enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1

* bias inputs, 0.2 uA per 2 um finger
* Copies are m units of the same 2/2 finger, because narrow-width effects make a W ratio differ from its current ratio.
xmbp IBSP IBSP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA diode
xmbpk IBSP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ park
xmbn IBSN IBSN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA diode
xmbnk IBSN enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ park

* push mirror, 3800 fingers of 0.9/0.5
* Fingers match the reference width, because a single wide device carries 40% less current per um.
xmpo1 dp gp VDD VDD sky130_fd_pr__pfet_01v8 w=855 l=0.5 nf=950 ad=124 as=124 pd=1.13e+03 ps=1.13e+03
xmpo2 dp gp VDD VDD sky130_fd_pr__pfet_01v8 w=855 l=0.5 nf=950 ad=124 as=124 pd=1.13e+03 ps=1.13e+03
xmpo3 dp gp VDD VDD sky130_fd_pr__pfet_01v8 w=855 l=0.5 nf=950 ad=124 as=124 pd=1.13e+03 ps=1.13e+03
xmpo4 dp gp VDD VDD sky130_fd_pr__pfet_01v8 w=855 l=0.5 nf=950 ad=124 as=124 pd=1.13e+03 ps=1.13e+03

* push switch, about 0.1 V at 10 mA and 1.3 V out
xmps1 IOUT swp dp VDD sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=60 ad=44.2 as=44.2 pd=323 ps=323
xmps2 IOUT swp dp VDD sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=60 ad=44.2 as=44.2 pd=323 ps=323

* push reference, one finger of the mirror
xmpr dr gp VDD VDD sky130_fd_pr__pfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 2.3 uA, 8.7 mV Vt sigma

* replica switch, close to 1/3800 of the push switch
xmpr1 dr1 enb dr VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpr2 sp enb dr1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference sink and buffer input
xmprs sp IBSN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=11 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.2 uA
xmpc dpc vcp sp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ common gate, 0.1 uA

* IOUT level copy
* mpv sits at the current density of mpc, so sp follows IOUT down to about 0.6 V and stays above it below that, where the mirror has headroom to spare.
xmpv vcp vcp IOUT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice mpc
xmpvs vcp IBSN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 uA

* push buffer, excess reference current times six onto gp
xmpa dpc dpc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb pcp dpc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpm pcp pcp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpu gp pcp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ pull-up
xmpd gp IBSN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down 0.6 uA, so mpc carries 0.1 uA
xmpk gp EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ park

* push gate monitor and wake-up boost
* The boost only pulls gp toward its operating point, so it is gated by EN to keep it off the park device.
xmpt1 kp1 gp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpt2 kp2 gp kp1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpt3 kp3 gp kp2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpt4 kp gp kp3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpts kp IBSN VSS VSS sky130_fd_pr__nfet_01v8 w=2.9 l=2 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ trips near 85% of the monitor current
xmpti1 kpb kp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpti2 kpb kp kpx VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmpti3 kpx enb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmpti4 kpb enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpw gp kpb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 20 uA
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

* pull mirror, 3800 fingers of 0.53/1
xmno1 dn gn VSS VSS sky130_fd_pr__nfet_01v8 w=503.5 l=1 nf=950 ad=73.1 as=73.1 pd=780 ps=780
xmno2 dn gn VSS VSS sky130_fd_pr__nfet_01v8 w=503.5 l=1 nf=950 ad=73.1 as=73.1 pd=780 ps=780
xmno3 dn gn VSS VSS sky130_fd_pr__nfet_01v8 w=503.5 l=1 nf=950 ad=73.1 as=73.1 pd=780 ps=780
xmno4 dn gn VSS VSS sky130_fd_pr__nfet_01v8 w=503.5 l=1 nf=950 ad=73.1 as=73.1 pd=780 ps=780

* pull switch
xmns1 IOUT swn dn VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=22.5 as=22.5 pd=164 ps=164
xmns2 IOUT swn dn VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=22.5 as=22.5 pd=164 ps=164

* pull reference, one finger of the mirror
xmnr dnr gn VSS VSS sky130_fd_pr__nfet_01v8 w=0.53 l=1 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ 2.5 uA, 4.6 mV Vt sigma

* replica switch
xmnr1 dnr EN dnr1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnr2 dnr1 EN dnr2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnr3 dnr2 EN sn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference source and buffer input
xmnrs sn IBSP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.4 uA
xmnc dnc vcn sn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ common gate, 0.1 uA

* IOUT level copy
* mnv clips near VDD, so sn follows IOUT only up to about 1 V. Above that the pull mirror has headroom to spare.
xmnv vcn vcn IOUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice mnc
xmnvs vcn IBSP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 uA

* pull buffer, excess reference current times six off gn
xmna dnc dnc VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb pcn dnc VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnm pcn pcn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd gn pcn VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ pull-down
xmnu gn IBSP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up 0.6 uA, so mnc carries 0.1 uA
xmnk gn enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ park

* pull gate monitor and wake-up boost
xmnt1 kn1 gn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnt2 kn2 gn kn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnt3 kn3 gn kn2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnt4 kn gn kn3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnts kn IBSP VDD VDD sky130_fd_pr__pfet_01v8 w=6.1 l=2 ad=1.77 as=1.77 pd=12.8 ps=12.8 $ trips near 85% of the monitor current
xmnti1 knb kn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnti2 knb kn VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmnwg1 bng kn VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmnwg2 bng EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmnwg3 bng kn bngx VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnwg4 bngx EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnw gn bng VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 40 uA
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

* wire loads
cw1 gp VSS 200f
cw2 gn VSS 200f
cw3 dp VSS 300f
cw4 dn VSS 300f
cw5 swp VSS 50f
cw6 swn VSS 50f
cw7 sp VSS 5f
cw8 sn VSS 5f
cw9 vcn VSS 5f
cw10 vcp VSS 5f
.ends sources

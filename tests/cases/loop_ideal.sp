* two-pole loop with Tian probes
.param loop_vac=1 loop_iac=0
.subckt amp inp out loop_vac=0 loop_iac=0
e1 n1 0 0 inpb 100
r1 n1 n2 1k
c1 n2 0 159.155n
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 1.59155n
e3 n5 0 n4 0 1
rout n5 out 1k
rin inpb 0 10k
vloopprobe inpb inp dc 0 ac {loop_vac}
iloopprobe 0 inp dc 0 ac {loop_iac}
.ends
x1 a a amp loop_vac={loop_vac} loop_iac={loop_iac}
.control
set filetype=ascii
ac dec 20 10 10meg
write ac_v.raw
alterparam loop_vac=0
alterparam loop_iac=1
reset
ac dec 20 10 10meg
write ac_i.raw
.endc
.end

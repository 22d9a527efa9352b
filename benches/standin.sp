arnbb buck bench with an ideal enhancer
.include buck.inc
.param ienh=9.5m

* command through 50 ohm, step and back
vcmd cmd_src 0 pwl(0 0.4 3u 0.4 3.002u 1.4 28u 1.4 28.002u 0.4)
rcmd cmd_src vcmd 50
rsns vout vsns 10
csns vsns 0 10p
vdd vdd 0 1.8

* window of 100 mV with 15 mV of hysteresis
bpush pushnow 0 v = v(vcmd)-v(vsns) > 0.1 ? 1.8 : (v(vcmd)-v(vsns) < 0.085 ? 0 : (v(pushheld) > 0.9 ? 1.8 : 0))
rpush pushnow pushheld 1
cpush pushheld 0 1p
bpull pullnow 0 v = v(vsns)-v(vcmd) > 0.1 ? 1.8 : (v(vsns)-v(vcmd) < 0.085 ? 0 : (v(pullheld) > 0.9 ? 1.8 : 0))
rpull pullnow pullheld 1
cpull pullheld 0 1p

* 50 ns delay lines, terminated at both ends
rpushs pushheld pushline 50
tpush pushline 0 pushlate 0 z0=50 td=50n
rpushl pushlate 0 50
rpulls pullheld pullline 50
tpull pullline 0 pulllate 0 z0=50 td=50n
rpulll pulllate 0 50
bup up 0 v = 2*v(pushlate)
bdn dn 0 v = 2*v(pulllate)

* ideal sources into the output node
bsource 0 vout i = v(up) > 0.9 ? ienh : 0
bsink vout 0 i = v(dn) > 0.9 ? ienh : 0

.control
set wr_singlescale
set wr_vecnames
alterparam ienh = 9.0m
reset
tran 2n 53u
wrdata standin_9p0ma.dat v(up) v(dn) v(vcmd) v(vsns) v(vdd)
alterparam ienh = 11.4m
reset
tran 2n 53u
wrdata standin_11p4ma.dat v(up) v(dn) v(vcmd) v(vsns) v(vdd)
.endc
.end

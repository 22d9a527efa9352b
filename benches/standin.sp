arnbb buck bench with an ideal enhancer
.include buck.inc
.param ienh=9.5m

* step and back, every time scaled from the 4.7 nF timing as in the system bench
.param stretch={cbuck/4.7n}
.param t_step={3u*stretch} t_back={28u*stretch}
vcmd cmd_src 0 pwl(0 0.4 {t_step} 0.4 {t_step+2n} 1.4 {t_back} 1.4 {t_back+2n} 0.4)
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

* both current extremes at the bench's first capacitor and at the stated minimum of setting 1
foreach capacitance 4.7 8.6
  let stop = 53e-6*$capacitance/4.7
  foreach current 9.0 11.4
    alterparam cbuck = {$capacitance*1e-9}
    alterparam ienh = {$current*1e-3}
    reset
    tran 2n $&stop
    wrdata standin_{$capacitance}nf_{$current}ma.dat v(up) v(dn) v(vcmd) v(vsns) v(vdd)
  end
end
.endc
.end

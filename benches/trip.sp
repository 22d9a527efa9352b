arnbb trip bench
.include macro.inc
.param level=0.9
.param rate=2k coarse=1
.param on_push=0.1 off_push=0.09 on_pull=0.1 off_pull=0.09
.param ton={0.010/rate} toff={0.016/rate}
.param a1=1.5u a2={a1+0.3u+ton} a3={a2+0.3u+toff} a4={a3+0.3u+2*ton} a5={a4+0.3u+2*toff}
.param b1={a5} b2={b1+0.3u+ton} b3={b2+0.3u+toff} b4={b3+0.3u+2*ton} b5={b4+0.3u+2*toff}
* lag on a ramp as a power of its rate, 1 below the latch point and 2/3 at a fold
.param lag=1
.csparam lag_power={lag}
.csparam vhalf={vdd/2}
.csparam a1={a1} b1={b1} a2={a2} a3={a3} a4={a4} a5={a5} b2={b2} b3={b3} b4={b4} b5={b5}

* enable, then every edge of one sample in two passes
ven en 0 pwl(0 0 0.2u 0 0.202u {vdd})
vsns sns_src 0 {level}
viout iout 0 {level}
vlevel lv 0 {level}

* The first pass ramps at 12.5 mV/us through every trip and release point within 3 sigma
* and more, and reads each a few mV late. At 25 mV/us a comparator with little gain near its
* trip read it up to 9 mV late, so the slow ramps below began past the trip.
vfirst fs lv pwl(0 0 1.5u 0 1.502u {0.05*coarse} 9.5u {0.15*coarse} 19.9u {0.02*coarse}
+ 19.902u 0 20.2u 0 20.202u {-0.05*coarse} 28.2u {-0.15*coarse} 38.6u {-0.02*coarse})

* The second pass ramps through each edge at the slow rate and at half of it, from 8 mV
* short of each trip and 14 mV above each release that the first pass found, to 2 mV past each.
vsecond cmd_src fs pwl(0 0 {a1} 0 {a1+2n} 0 {a1+0.3u} 0 {a1+0.302u} {(1-coarse)*(on_push-0.008)}
+ {a1+0.3u+ton} {(1-coarse)*(on_push+0.002)} {a2+2n} {(1-coarse)*0.15} {a2+0.3u} {(1-coarse)*0.15}
+ {a2+0.302u} {(1-coarse)*(off_push+0.014)} {a2+0.3u+toff} {(1-coarse)*(off_push-0.002)} {a3+2n} 0 {a3+0.3u} 0
+ {a3+0.302u} {(1-coarse)*(on_push-0.008)} {a3+0.3u+2*ton} {(1-coarse)*(on_push+0.002)}
+ {a4+2n} {(1-coarse)*0.15} {a4+0.3u} {(1-coarse)*0.15} {a4+0.302u} {(1-coarse)*(off_push+0.014)}
+ {a4+0.3u+2*toff} {(1-coarse)*(off_push-0.002)} {b1+2n} 0 {b1+0.3u} 0 {b1+0.302u} {-(1-coarse)*(on_pull-0.008)}
+ {b1+0.3u+ton} {-(1-coarse)*(on_pull+0.002)} {b2+2n} {-(1-coarse)*0.15} {b2+0.3u} {-(1-coarse)*0.15}
+ {b2+0.302u} {-(1-coarse)*(off_pull+0.014)} {b2+0.3u+toff} {-(1-coarse)*(off_pull-0.002)} {b3+2n} 0 {b3+0.3u} 0
+ {b3+0.302u} {-(1-coarse)*(on_pull-0.008)} {b3+0.3u+2*ton} {-(1-coarse)*(on_pull+0.002)}
+ {b4+2n} {-(1-coarse)*0.15} {b4+0.3u} {-(1-coarse)*0.15} {b4+0.302u} {-(1-coarse)*(off_pull+0.014)}
+ {b4+0.3u+2*toff} {-(1-coarse)*(off_pull-0.002)})

.save v(up) v(dn) v(vcmd) v(vsns)

.control
* find every edge roughly
* A 100 ns step limit holds, because each edge is read at the flag's own switching, which
* the truncation error control resolves, and the error is linear in time between steps.
tran 10n 38.6u 0 100n
let error = v(vcmd)-v(vsns)
meas tran c1 when v(up)=vhalf rise=1 td=1.5u
meas tran c2 when v(up)=vhalf fall=1 td=9.5u
meas tran c3 when v(dn)=vhalf rise=1 td=20.2u
meas tran c4 when v(dn)=vhalf fall=1 td=28.2u
meas tran e1 find error at=c1
meas tran e2 find error at=c2
meas tran e3 find error at=c3
meas tran e4 find error at=c4
let pull_on = -e3
let pull_off = -e4
alterparam coarse = 0
alterparam on_push = $&e1
alterparam off_push = $&e2
alterparam on_pull = $&pull_on
alterparam off_pull = $&pull_off
reset

* read every edge at both slow rates
tran 10n $&b5 0 100n
let error = v(vcmd)-v(vsns)
let reverse = -error
let from = a1
meas tran s1 when v(up)=vhalf rise=1 td=$&from
let from = a2
meas tran s2 when v(up)=vhalf fall=1 td=$&from
let from = a3
meas tran s3 when v(up)=vhalf rise=1 td=$&from
let from = a4
meas tran s4 when v(up)=vhalf fall=1 td=$&from
let from = b1
meas tran s5 when v(dn)=vhalf rise=1 td=$&from
let from = b2
meas tran s6 when v(dn)=vhalf fall=1 td=$&from
let from = b3
meas tran s7 when v(dn)=vhalf rise=1 td=$&from
let from = b4
meas tran s8 when v(dn)=vhalf fall=1 td=$&from
meas tran x1 find error at=s1
meas tran x2 find error at=s2
meas tran x3 find error at=s3
meas tran x4 find error at=s4
meas tran x5 find reverse at=s5
meas tran x6 find reverse at=s6
meas tran x7 find reverse at=s7
meas tran x8 find reverse at=s8

* Below its latch point the comparator lags a ramp by a delay, so the lag read on a ramp
* grows as the rate. The static point is extrapolated from both rates.
let k = 2^(-lag_power)/(1-2^(-lag_power))
let trip_push_mv = 1000*(x3-k*(x1-x3))
let release_push_mv = 1000*(x4-k*(x2-x4))
let trip_pull_mv = 1000*(x7-k*(x5-x7))
let release_pull_mv = 1000*(x8-k*(x6-x8))
let hysteresis_push_mv = trip_push_mv-release_push_mv
let hysteresis_pull_mv = trip_pull_mv-release_pull_mv
let ramp_trip_push_mv = 1000*x1
let ramp_release_push_mv = 1000*x2

* keep only edges that fell inside their own ramps
let inside = (s1 lt a2) & (s2 lt a3) & (s3 lt a4) & (s4 lt a5)
let inside = inside & (s5 lt b2) & (s6 lt b3) & (s7 lt b4) & (s8 lt b5)
if inside
  print trip_push_mv trip_pull_mv release_push_mv release_pull_mv hysteresis_push_mv hysteresis_pull_mv
  print ramp_trip_push_mv ramp_release_push_mv
else
  echo "trip bench: an edge fell outside its slow ramp, no figures"
end
.endc
.end

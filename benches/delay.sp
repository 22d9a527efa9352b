arnbb delay bench
.include macro.inc
.param level=0.9 overdrive=0.05
.param rate=2k f1=1 f2=0 f3=0
.param on_push=0.1 on_pull=0.1 edge_push=1.9u edge_pull=2.5u
.param ton={0.010/rate}
.param a1=1.5u a2={a1+0.3u+ton} a3={a2+0.3u+2*ton} a4={a3+0.3u+ton} a5={a4+0.3u+2*ton}
* lag on a ramp as a power of its rate, 1 below the latch point and 2/3 at a fold
.param lag=1
.csparam lag_power={lag}
.csparam vhalf={vdd/2} beyond={overdrive}
.csparam a1={a1} a2={a2} a3={a3} a4={a4} a5={a5}

* enable, then this sample's trips in two passes and the steps in a third
ven en 0 pwl(0 0 0.2u 0 0.202u {vdd})
vsns sns_src 0 {level}
viout iout 0 {level}
vlevel lv 0 {level}

* first pass, ramps at 12.5 mV/us through every trip within 3 sigma and more
vfirst first lv pwl(0 0 1.5u 0 1.502u {0.05*f1} 9.5u {0.15*f1} 9.502u 0 10u 0 10.002u {-0.05*f1} 18u {-0.15*f1})

* second pass, from 8 mV short of each trip at the slow rate and at half of it
vsecond second first pwl(0 0 {a1} 0 {a1+2n} 0 {a1+0.3u} 0 {a1+0.302u} {f2*(on_push-0.008)}
+ {a1+0.3u+ton} {f2*(on_push+0.002)} {a2+2n} 0 {a2+0.3u} 0 {a2+0.302u} {f2*(on_push-0.008)}
+ {a2+0.3u+2*ton} {f2*(on_push+0.002)} {a3+2n} 0 {a3+0.3u} 0 {a3+0.302u} {-f2*(on_pull-0.008)}
+ {a3+0.3u+ton} {-f2*(on_pull+0.002)} {a4+2n} 0 {a4+0.3u} 0 {a4+0.302u} {-f2*(on_pull-0.008)}
+ {a4+0.3u+2*ton} {-f2*(on_pull+0.002)})

* third pass, from zero error to the overdrive beyond each trip with 2 ns edges
vthird cmd_src second pwl(0 0 1.8u 0 1.802u {f3*(on_push+overdrive)} 2.1u {f3*(on_push+overdrive)} 2.102u 0
+ 2.4u 0 2.402u {-f3*(on_pull+overdrive)} 2.7u {-f3*(on_pull+overdrive)} 2.702u 0)

* breakpoints every 0.1 ns for 3 ns either side of each flag edge that the step pass found
vcomb comb 0 pwl(0 0
+ {edge_push+-3n} 0 {edge_push+-2.9n} 1 {edge_push+-2.8n} 0 {edge_push+-2.7n} 1 {edge_push+-2.6n} 0 {edge_push+-2.5n} 1 {edge_push+-2.4n} 0 {edge_push+-2.3n} 1 {edge_push+-2.2n} 0 {edge_push+-2.1n} 1
+ {edge_push+-2n} 0 {edge_push+-1.9n} 1 {edge_push+-1.8n} 0 {edge_push+-1.7n} 1 {edge_push+-1.6n} 0 {edge_push+-1.5n} 1 {edge_push+-1.4n} 0 {edge_push+-1.3n} 1 {edge_push+-1.2n} 0 {edge_push+-1.1n} 1
+ {edge_push+-1n} 0 {edge_push+-0.9n} 1 {edge_push+-0.8n} 0 {edge_push+-0.7n} 1 {edge_push+-0.6n} 0 {edge_push+-0.5n} 1 {edge_push+-0.4n} 0 {edge_push+-0.3n} 1 {edge_push+-0.2n} 0 {edge_push+-0.1n} 1
+ {edge_push+0n} 0 {edge_push+0.1n} 1 {edge_push+0.2n} 0 {edge_push+0.3n} 1 {edge_push+0.4n} 0 {edge_push+0.5n} 1 {edge_push+0.6n} 0 {edge_push+0.7n} 1 {edge_push+0.8n} 0 {edge_push+0.9n} 1
+ {edge_push+1n} 0 {edge_push+1.1n} 1 {edge_push+1.2n} 0 {edge_push+1.3n} 1 {edge_push+1.4n} 0 {edge_push+1.5n} 1 {edge_push+1.6n} 0 {edge_push+1.7n} 1 {edge_push+1.8n} 0 {edge_push+1.9n} 1
+ {edge_push+2n} 0 {edge_push+2.1n} 1 {edge_push+2.2n} 0 {edge_push+2.3n} 1 {edge_push+2.4n} 0 {edge_push+2.5n} 1 {edge_push+2.6n} 0 {edge_push+2.7n} 1 {edge_push+2.8n} 0 {edge_push+2.9n} 1
+ {edge_push+3n} 0
+ {edge_pull+-3n} 0 {edge_pull+-2.9n} 1 {edge_pull+-2.8n} 0 {edge_pull+-2.7n} 1 {edge_pull+-2.6n} 0 {edge_pull+-2.5n} 1 {edge_pull+-2.4n} 0 {edge_pull+-2.3n} 1 {edge_pull+-2.2n} 0 {edge_pull+-2.1n} 1
+ {edge_pull+-2n} 0 {edge_pull+-1.9n} 1 {edge_pull+-1.8n} 0 {edge_pull+-1.7n} 1 {edge_pull+-1.6n} 0 {edge_pull+-1.5n} 1 {edge_pull+-1.4n} 0 {edge_pull+-1.3n} 1 {edge_pull+-1.2n} 0 {edge_pull+-1.1n} 1
+ {edge_pull+-1n} 0 {edge_pull+-0.9n} 1 {edge_pull+-0.8n} 0 {edge_pull+-0.7n} 1 {edge_pull+-0.6n} 0 {edge_pull+-0.5n} 1 {edge_pull+-0.4n} 0 {edge_pull+-0.3n} 1 {edge_pull+-0.2n} 0 {edge_pull+-0.1n} 1
+ {edge_pull+0n} 0 {edge_pull+0.1n} 1 {edge_pull+0.2n} 0 {edge_pull+0.3n} 1 {edge_pull+0.4n} 0 {edge_pull+0.5n} 1 {edge_pull+0.6n} 0 {edge_pull+0.7n} 1 {edge_pull+0.8n} 0 {edge_pull+0.9n} 1
+ {edge_pull+1n} 0 {edge_pull+1.1n} 1 {edge_pull+1.2n} 0 {edge_pull+1.3n} 1 {edge_pull+1.4n} 0 {edge_pull+1.5n} 1 {edge_pull+1.6n} 0 {edge_pull+1.7n} 1 {edge_pull+1.8n} 0 {edge_pull+1.9n} 1
+ {edge_pull+2n} 0 {edge_pull+2.1n} 1 {edge_pull+2.2n} 0 {edge_pull+2.3n} 1 {edge_pull+2.4n} 0 {edge_pull+2.5n} 1 {edge_pull+2.6n} 0 {edge_pull+2.7n} 1 {edge_pull+2.8n} 0 {edge_pull+2.9n} 1
+ {edge_pull+3n} 0)
rcomb comb 0 1k

.save v(up) v(dn) v(vcmd) v(vsns) v(xdut.push) v(xdut.pull)

.control
* find both trips roughly
tran 10n 18u 0 100n
let error = v(vcmd)-v(vsns)
meas tran c1 when v(up)=vhalf rise=1 td=1.5u
meas tran c2 when v(dn)=vhalf rise=1 td=10u
meas tran e1 find error at=c1
meas tran e2 find error at=c2
let pull_on = -e2
alterparam f1 = 0
alterparam f2 = 1
alterparam on_push = $&e1
alterparam on_pull = $&pull_on
reset

* read both trips at both slow rates
* Below its latch point the comparator lags a ramp by a delay, so the lag read on a ramp
* grows as the rate. The static trip is extrapolated from both rates.
tran 10n $&a5 0 100n
let error = v(vcmd)-v(vsns)
let reverse = -error
let from = a1
meas tran s1 when v(up)=vhalf rise=1 td=$&from
let from = a2
meas tran s2 when v(up)=vhalf rise=1 td=$&from
let from = a3
meas tran s3 when v(dn)=vhalf rise=1 td=$&from
let from = a4
meas tran s4 when v(dn)=vhalf rise=1 td=$&from
meas tran x1 find error at=s1
meas tran x2 find error at=s2
meas tran x3 find reverse at=s3
meas tran x4 find reverse at=s4
let inside = (s1 lt a2) & (s2 lt a3) & (s3 lt a4) & (s4 lt a5)
set inside = "$&inside"
let k = 2^(-lag_power)/(1-2^(-lag_power))
let trip_push = x2-k*(x1-x2)
let trip_pull = x4-k*(x3-x4)
let sample_trip_push_mv = 1000*trip_push
let sample_trip_pull_mv = 1000*trip_pull
print sample_trip_push_mv sample_trip_pull_mv
let half_push = (trip_push+beyond)/2
let half_pull = (trip_pull+beyond)/2
set half_push = "$&half_push"
set half_pull = "$&half_pull"
alterparam f2 = 0
alterparam f3 = 1
alterparam on_push = $&trip_push
alterparam on_pull = $&trip_pull
reset

* step to the overdrive beyond each trip, once to find the flag edges
tran 0.1n 2.9u 0 2n
meas tran to_push when v(up)=vhalf rise=1 td=1.79u
meas tran to_pull when v(dn)=vhalf rise=1 td=2.39u
alterparam edge_push = $&to_push
alterparam edge_pull = $&to_pull
reset

* and again with a 0.1 ns grid about each edge
tran 0.1n 2.9u 0 2n
let error = v(vcmd)-v(vsns)
let reverse = -error
meas tran from_push when error=$half_push rise=1 td=1.79u
meas tran to_push when v(up)=vhalf rise=1 td=1.79u
meas tran gate_push when v(xdut.push)=vhalf rise=1 td=1.79u
meas tran from_pull when reverse=$half_pull rise=1 td=2.39u
meas tran to_pull when v(dn)=vhalf rise=1 td=2.39u
meas tran gate_pull when v(xdut.pull)=vhalf rise=1 td=2.39u
let delay_push_ns = 1e9*(to_push-from_push)
let delay_pull_ns = 1e9*(to_pull-from_pull)
let gate_push_ns = 1e9*(gate_push-from_push)
let gate_pull_ns = 1e9*(gate_pull-from_pull)

* take the simulator's own step at each flag edge
let steps = time[1,length(time)-1]-time[0,length(time)-2]
let after = time[1,length(time)-1]
let near_push = (after ge to_push) & (after le to_push+1n)
let near_pull = (after ge to_pull) & (after le to_pull+1n)
let edge_step_ns = 1e9*max(vecmax(steps*near_push), vecmax(steps*near_pull))
let fine = edge_step_ns le 0.1001
set fine = "$&fine"

* release when each step returns to zero error
meas tran back_push when error=$half_push fall=1 td=2.09u
meas tran off_push when v(up)=vhalf fall=1 td=2.09u
meas tran back_pull when reverse=$half_pull fall=1 td=2.69u
meas tran off_pull when v(dn)=vhalf fall=1 td=2.69u
let release_push_ns = 1e9*(off_push-back_push)
let release_pull_ns = 1e9*(off_pull-back_pull)

if $inside & $fine
  print delay_push_ns delay_pull_ns gate_push_ns gate_pull_ns edge_step_ns
  print release_push_ns release_pull_ns
else
  echo "delay bench: a trip fell outside its slow ramp or an edge was read on a step over 0.1 ns, no figures"
end
.endc
.end

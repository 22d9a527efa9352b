arnbb delay bench
.include macro.inc
.param level=0.9
.param sweep=1 trip_push=0.1 trip_pull=0.1 overdrive=0.05
.param step_push='(1-sweep)*(trip_push+overdrive)' step_pull='(1-sweep)*(trip_pull+overdrive)'
.csparam vhalf={vdd/2}
.csparam beyond={overdrive}

* first pass ramps at 20 mV/us to find this sample's trip points
ven en 0 pwl(0 0 0.2u 0 0.202u {vdd})
vsns sns_src 0 {level}
viout iout 0 {level}
vramp ramp 0 pwl(0 0 2u 0 2.5u {0.06*sweep} 6.5u {0.14*sweep} 7u 0
+ 8u 0 8.5u {-0.06*sweep} 12.5u {-0.14*sweep} 13u 0)

* second pass steps from zero error to 50 mV beyond each trip, with 2 ns edges
vstep cmd_src ramp pwl(0 {level} 3u {level} 3.002u {level+step_push} 4u {level+step_push}
+ 4.002u {level} 6u {level} 6.002u {level-step_pull} 7u {level-step_pull} 7.002u {level})

.save v(up) v(dn) v(vcmd) v(vsns)

.control
tran 5n 13u
let error = v(vcmd)-v(vsns)
meas tran t_push when v(up)=vhalf rise=1 td=2u
meas tran t_pull when v(dn)=vhalf rise=1 td=8u
meas tran found_push find error at=t_push
meas tran found_pull find error at=t_pull
let half_push = (found_push+beyond)/2
let half_pull = (-found_pull+beyond)/2
let sample_trip_push_mv = 1000*found_push
let sample_trip_pull_mv = -1000*found_pull
print sample_trip_push_mv sample_trip_pull_mv
let trip_pull = -found_pull
alterparam sweep = 0
alterparam trip_push = $&found_push
alterparam trip_pull = $&trip_pull
set half_push = "$&half_push"
set half_pull = "$&half_pull"
reset

* A 1 ns step limit reads the delay within 0.2 ns of a 0.1 ns limit, at a tenth of the time.
tran 1n 8u 0 1n
let error = v(vcmd)-v(vsns)
let reverse = -error
meas tran from_push when error=$half_push rise=1 td=2.9u
meas tran to_push when v(up)=vhalf rise=1 td=2.9u
meas tran from_pull when reverse=$half_pull rise=1 td=5.9u
meas tran to_pull when v(dn)=vhalf rise=1 td=5.9u
let delay_push_ns = 1e9*(to_push-from_push)
let delay_pull_ns = 1e9*(to_pull-from_pull)
print delay_push_ns delay_pull_ns

* release when each step returns to zero error
meas tran back_push when error=$half_push fall=1 td=3.9u
meas tran off_push when v(up)=vhalf fall=1 td=3.9u
meas tran back_pull when reverse=$half_pull fall=1 td=6.9u
meas tran off_pull when v(dn)=vhalf fall=1 td=6.9u
let release_push_ns = 1e9*(off_push-back_push)
let release_pull_ns = 1e9*(off_pull-back_pull)
print release_push_ns release_pull_ns
.endc
.end

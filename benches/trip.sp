arnbb trip bench
.include macro.inc
.param level=0.9

* enable, then ramps of 10 mV/us over 70 to 135 mV and back to 55 mV, each side in turn
* The ramps span every trip and release point within 3 sigma and more, and the steps to
* and from 70 mV are fast because no part can trip there.
ven en 0 pwl(0 0 0.2u 0 0.202u {vdd})
vsns sns_src 0 {level}
viout iout 0 {level}
vcmd cmd_src 0 pwl(0 {level} 2u {level} 2.3u {level+0.07} 8.8u {level+0.135} 16.8u {level+0.055}
+ 17.1u {level} 17.4u {level-0.07} 23.9u {level-0.135} 31.9u {level-0.055})

.save v(up) v(dn) v(vcmd) v(vsns)
.csparam vhalf={vdd/2}

.control
* Take 10 ns at most, 0.1 mV of ramp a step. At 20 ns the push release was lost at tt.
tran 10n 31.9u
let error = v(vcmd)-v(vsns)

* trip and release of each side
meas tran t_push_on when v(up)=vhalf rise=1 td=2u
meas tran t_push_off when v(up)=vhalf fall=1 td=2u
meas tran t_pull_on when v(dn)=vhalf rise=1 td=17.1u
meas tran t_pull_off when v(dn)=vhalf fall=1 td=17.1u
meas tran push_on find error at=t_push_on
meas tran push_off find error at=t_push_off
meas tran pull_on find error at=t_pull_on
meas tran pull_off find error at=t_pull_off
let trip_push_mv = 1000*push_on
let trip_pull_mv = -1000*pull_on
let hysteresis_push_mv = 1000*(push_on-push_off)
let hysteresis_pull_mv = 1000*(pull_off-pull_on)
print trip_push_mv trip_pull_mv hysteresis_push_mv hysteresis_pull_mv
.endc
.end

arnbb trip bench
.include macro.inc
.param level=0.9

* enable, then ramps of 10 mV/us away from and back toward the sense level
ven en 0 pwl(0 0 0.2u 0 0.202u {vdd})
vsns sns_src 0 {level}
viout iout 0 {level}
vcmd cmd_src 0 pwl(0 {level} 3u {level} 3.5u {level+0.06} 11.5u {level+0.14} 19.5u {level+0.06}
+ 20u {level} 20.5u {level-0.06} 28.5u {level-0.14} 36.5u {level-0.06} 37u {level})

.save v(up) v(dn) v(vcmd) v(vsns)
.csparam vhalf={vdd/2}

.control
tran 5n 37u
let error = v(vcmd)-v(vsns)

* trip and release of each side
meas tran t_push_on when v(up)=vhalf rise=1 td=3u
meas tran t_push_off when v(up)=vhalf fall=1 td=3u
meas tran t_pull_on when v(dn)=vhalf rise=1 td=20u
meas tran t_pull_off when v(dn)=vhalf fall=1 td=20u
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

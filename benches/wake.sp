arnbb wake bench
.include macro.inc
.param level=0.9 error=0.15 ripple=0 period=200n
.csparam vhalf={vdd/2}

* enable rises 1 us into the run with the error already applied
ven en 0 pwl(0 0 1u 0 1.002u {vdd})

* sense line at the level, with the buck's switching ripple in series if given
vsense sense 0 {level}
vripple sns_src sense pwl(0 0 {period/4} {ripple/2} {3*period/4} {-ripple/2} {period} 0) r=0
viout iout 0 {level}
vcmd cmd_src 0 {level+error}

.save v(up) v(dn) v(en)

.control
* Each run ends 1.4 us after EN rises, beyond the 1 us wake-up limit, with steps of up to 4 ns.

* valid detection on either side
alterparam error = 0.15
reset
tran 1n 2.4u 0 4n
meas tran t_up when v(up)=vhalf rise=1
let wake_push_us = 1e6*(t_up-1.001e-6)
print wake_push_us
set wake_push = "$&wake_push_us"
alterparam error = -0.15
reset
tran 1n 2.4u 0 4n
meas tran t_dn when v(dn)=vhalf rise=1
let wake_pull_us = 1e6*(t_dn-1.001e-6)
print wake_pull_us
let wake_us = $wake_push
if wake_pull_us gt wake_us
  let wake_us = wake_pull_us
end
print wake_us

* no source may fire inside the window
set misfires = 0
foreach quiet 0 0.06 -0.06
  alterparam error = $quiet
  reset
  tran 1n 2.4u 0 4n
  meas tran up_peak max v(up) from=0.5u to=2.4u
  meas tran dn_peak max v(dn) from=0.5u to=2.4u
  let count = $misfires + (up_peak gt vhalf) + (dn_peak gt vhalf)
  set misfires = "$&count"
end
let misfires = $misfires
print misfires
.endc
.end

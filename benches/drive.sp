arnbb drive bench
.include macro.inc
.param vload=0.9
.csparam vhalf={vdd/2}

* error steps of +250 mV and -250 mV after wake-up
ven en 0 pwl(0 0 0.2u 0 0.202u {vdd})
vsns sns_src 0 {vload}
* 1 ohm damps the trapezoidal ringing of an ideal source on the switch capacitance
viout iout_src 0 {vload}
riout iout_src iout 1
vcmd cmd_src 0 pwl(0 {vload} 1.5u {vload} 1.502u {vload+0.25} 3.6u {vload+0.25} 3.602u {vload}
+ 4.1u {vload} 4.102u {vload-0.25} 6.2u {vload-0.25})

.save v(up) v(dn) i(viout)

.control
* Steps of up to 10 ns where nothing moves. The closures and the step edges are resolved by the
* truncation error control, and each measure window holds at least two points.
tran 1n 6.16u 0 10n

* closure times from the flags, after each step so that a wake-up event is not taken
meas tran t_push when v(up)=vhalf rise=1 td=1.5u
meas tran t_pull when v(dn)=vhalf rise=1 td=4.1u
let push_100n = t_push+100n
let push_490n = t_push+490n
let push_510n = t_push+510n
let push_1u98 = t_push+1.98u
let push_2u02 = t_push+2.02u
let pull_100n = t_pull+100n
let pull_490n = t_pull+490n
let pull_510n = t_pull+510n
let pull_1u98 = t_pull+1.98u
let pull_2u02 = t_pull+2.02u

* currents as magnitudes in mA, each point a 40 ns or 20 ns mean
let iout_ma = 1000*abs(i(viout))
meas tran source_ma avg iout_ma from=$&push_1u98 to=$&push_2u02
meas tran source_mean100_ma avg iout_ma from=$&t_push to=$&push_100n
meas tran source_500ns_ma avg iout_ma from=$&push_490n to=$&push_510n
meas tran sink_ma avg iout_ma from=$&pull_1u98 to=$&pull_2u02
meas tran sink_mean100_ma avg iout_ma from=$&t_pull to=$&pull_100n
meas tran sink_500ns_ma avg iout_ma from=$&pull_490n to=$&pull_510n
.endc
.end

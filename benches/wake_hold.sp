arnbb wake-up hold bench
.include macro.inc
.param level=0.9 cout=8.4n

* Enable rises 1 us into the run, in 1 ns through 100 ohm, with the error already applied.
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_src en 100

* IOUT and VSNS join at the output node, which the buck holds at the level through 1 ohm,
* with setting 1's stated minimum output capacitance on it, so the node moves under the source.
vhold hold 0 {level}
rhold hold out 1
cout out 0 {cout}
vsense sns_src out 0
viout iout out 0

* the command through the 50 ohm of macro.inc, 150 mV from the level
.param error=0.15
vcmd cmd_src 0 {level+error}

.save v(up) v(dn) v(en) v(vdd) v(out) v(vcmd)

.control
set wr_singlescale
set wr_vecnames
* Each run ends 1.4 us after EN rises, beyond the 1 us wake-up limit, with steps of up to 4 ns.
alterparam error = 0.15
reset
tran 1n 2.4u 0 4n
wrdata wake_hold_push.dat v(up) v(dn) v(en) v(vdd) v(out) v(vcmd)
alterparam error = -0.15
reset
tran 1n 2.4u 0 4n
wrdata wake_hold_pull.dat v(up) v(dn) v(en) v(vdd) v(out) v(vcmd)
.endc
.end

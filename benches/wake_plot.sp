arnbb wake-up waveform
.include macro.inc
.param level=0.9 error=0.15

* enable rises 1 us into the run with the error already at +150 mV
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
vsns sns_src 0 {level}
viout iout 0 {level}
vcmd cmd_src 0 {level+error}

.save v(en) v(up) v(dn) v(vcmd) v(vsns)

.control
* The same run as the wake bench's push case, 1.4 us after EN rises, with steps of up to 4 ns.
set wr_singlescale
set wr_vecnames
tran 1n 2.4u 0 4n
wrdata wake.dat v(en) v(up) v(dn) v(vcmd) v(vsns)
.endc
.end

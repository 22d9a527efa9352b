arnbb system bench
.include macro.inc
.include buck.inc

* enable, then an envelope step and back with 2 ns edges
.param cmd_from=0.4 cmd_to=1.4
ven en 0 pwl(0 0 0.2u 0 0.202u {vdd})
vcmd cmd_src 0 pwl(0 {cmd_from} 3u {cmd_from} 3.002u {cmd_to} 28u {cmd_to} 28.002u {cmd_from})

* output node: source current joins at the capacitor, sense line taps it
* The buck's switching ripple, a 5 MHz triangle of the given peak-to-peak, is added in series
* with the sense line. A behavioural source keeps the runs without ripple free of breakpoints.
.param ripple=0
rtrace iout vout 0.1
bsense vout sns_src v = {ripple/pi}*asin(sin(2*pi*5e6*time))

.save v(up) v(dn) v(vcmd) v(vsns) v(vdd)

.control
set wr_singlescale
set wr_vecnames
tran 2n 53u
wrdata system.dat v(up) v(dn) v(vcmd) v(vsns) v(vdd)
.endc
.end

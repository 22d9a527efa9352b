arnbb system bench
.include macro.inc
.include buck.inc

* enable, then a 0.4 to 1.4 V envelope step and back with 2 ns edges
ven en 0 pwl(0 0 0.2u 0 0.202u {vdd})
vcmd cmd_src 0 pwl(0 0.4 3u 0.4 3.002u 1.4 28u 1.4 28.002u 0.4)

* output node: source current joins at the capacitor, sense line taps it
rtrace iout vout 0.1
vsense vout sns_src 0

.save v(up) v(dn) v(vcmd) v(vsns) v(vdd)

.control
set wr_singlescale
set wr_vecnames
tran 2n 53u
wrdata system.dat v(up) v(dn) v(vcmd) v(vsns) v(vdd)
.endc
.end

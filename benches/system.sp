arnbb system bench
.include macro.inc
.include buck.inc

* enable, then an envelope step and back with 2 ns edges
.param cmd_from=0.4 cmd_to=1.4
ven en 0 pwl(0 0 0.2u 0 0.202u {vdd})
vcmd cmd_src 0 pwl(0 {cmd_from} 3u {cmd_from} 3.002u {cmd_to} 28u {cmd_to} 28.002u {cmd_from})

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

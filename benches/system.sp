arnbb system bench
.include macro.inc
.include buck.inc

* enable, then an envelope step and back with 2 ns edges
* back=1 takes the step back from the output as it stands just before it, rather than from
* cmd_to. After a short firing the output still rings inside the window when the step back
* comes (Q of 10), so a step back from cmd_to can stop short of the trip.
.param cmd_from=0.4 cmd_to=1.4 back=0

* scale every LC time from the 4.7 nF timing
* L scales with C at a fixed load, so sqrt(LC) grows as C and each time in the deck with it.
.param stretch={cbuck/4.7n}
.param t_step={3u*stretch} t_back={28u*stretch}
.csparam stop={53u*stretch}

ven en 0 pwl(0 0 0.2u 0 0.202u {vdd})
vfirst first 0 pwl(0 {cmd_from} {t_step} {cmd_from} {t_step+2n} {cmd_to})
vedge edge 0 pwl(0 0 {t_back} 0 {t_back+2n} 1)
* the sense line tracked with 1 ns until the step back starts, then held
bhold 0 held i = 1m*(v(vsns)-v(held))*(1-v(edge))
chold held 0 1p
bcmd cmd_src 0 v = v(first) + v(edge)*({back}*v(held) + {(1-back)*cmd_to} + {cmd_from-cmd_to} - v(first))

* output node: source current joins at the capacitor, sense line taps it
* The buck's switching ripple, a 5 MHz triangle of the given peak-to-peak, is added in series
* with the sense line. A behavioural source keeps the runs without ripple free of breakpoints.
.param ripple=0
rtrace iout vout 0.1
bsense vout sns_src v = {ripple/pi}*asin(sin(2*pi*5e6*time))

.save v(up) v(dn) v(vcmd) v(vsns) v(vdd) v(iout) v(vout)

.control
set wr_singlescale
set wr_vecnames
tran 2n $&stop
wrdata system.dat v(up) v(dn) v(vcmd) v(vsns) v(vdd) v(iout) v(vout)
.endc
.end

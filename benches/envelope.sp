arnbb envelope record on the model
.include macro.inc
.include buck.inc
.param enhancer=1

* 5 MHz envelope edges: each transition is a 120 ns raised cosine
.func edge(start) {time < start ? 0 : time > start+120n ? 1 : 0.5-0.5*cos(pi*(time-start)/120n)}

* enable, then a full-range rise, a full-range fall and a rise to mid range
ven en 0 pwl(0 0 0.2u 0 0.202u {vdd*enhancer})
bcmd cmd_src 0 v = 0.5 + 0.8*edge(2u) - 0.8*edge(17u) + 0.4*edge(32u)

* output node: source current joins at the capacitor, sense line taps it
rtrace iout vout 0.1
vsense vout sns_src 0

.save v(up) v(dn) v(vcmd) v(vsns) v(vdd)

.control
set wr_singlescale
set wr_vecnames
tran 2n 47u 0 10n
wrdata envelope.dat v(up) v(dn) v(vcmd) v(vsns) v(vdd)
.endc
.end

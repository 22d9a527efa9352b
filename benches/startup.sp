arnbb bias start-up from a supply ramp
.include ../ip/arnbb.spice

* ramp the supply from zero, EN tied to it
vsup vdd 0 pwl(0 0 3u {vdd})
ven en vdd 0
vref vref 0 {vref}

* drive the command and sense inputs
vcmds cmds 0 0.9
rcmd cmds vcmd 50
vsnss snss 0 0.9
rsns snss vsns 2
csns vsns 0 4.7n
viout iout 0 0.9

* hysteresis setting 1, HYS0 tied to the ramping supply

xdut vdd 0 en vref vcmd vsns iout up dn 0 en arnbb

* load UP and DN with next-stage inputs
xupn upb up 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xupp upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdnn dnb dn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdnp dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* start from the zero-current state
.option method=gear
.save v(xdut.xbias.vr)
.tran 10n 8u uic

* measure the resistor voltage after settling
.meas tran vres avg v(xdut.xbias.vr) from=7u to=8u
.meas tran vres_ratio param='vres/vref'
.end

* whole macro with bench loads
.include ../ip/arnbb.spice

* next-stage input on each flag
.subckt nextstage in vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cl out vss 2f
.ends nextstage

vdd vdd 0 {vdd}
vref vref 0 {vref}

* hysteresis setting 0 to 3 on HYS1 and HYS0, setting 1 unless a bench or row gives another
.param hys=1
vhys1 hys1 0 {vdd*floor(hys/2)}
vhys0 hys0 0 {vdd*(hys-2*floor(hys/2))}

* command through 50 ohm, sense line from the output node
rcmd cmd_src vcmd 50
rsns sns_src vsns 10
csns vsns 0 10p

xdut vdd 0 en vref vcmd vsns iout up dn hys1 hys0 arnbb
xup up vdd 0 nextstage
xdn dn vdd 0 nextstage

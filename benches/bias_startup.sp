bias start-up from a supply ramp, bias alone
.include ../ip/bias.spice

* ramp the supply from zero, EN and SOK tied to it
vsup vdd 0 pwl(0 0 3u {vdd})
ven en vdd 0
vsok sok vdd 0
vref vref 0 {vref}

xdut vdd 0 en vref sok rdy ibcu ibcd ibls ibsp ibsn bias

* comparator bias diodes on IBCU and IBCD
xcu ibcu ibcu vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0.29 sb=0.29
xcd ibcd ibcd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0.29 sb=0.29

* both shift sources on IBLS, ten stacks of three master units, into one tap
* Every copy of pg or ng has the unit's strip geometry, as the cells draw it.
xls1 stack1 ibls vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xls2 stack2 ibls stack1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xls3 shift ibls stack2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
rls shift 0 10k

* the sources' copies of pg on IBSP (39 units) and of ng on IBSN (15 units), as stacks of three
xsp1 sp1 ibsp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=13 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xsp2 sp2 ibsp sp1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=13 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
xsp3 sp3 ibsp sp2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=13 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=1.58 sb=1.58
rsp sp3 0 100k
xsn1 sn1 ibsn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=8.58 sb=8.58
xsn2 sn2 ibsn sn1 0 sky130_fd_pr__nfet_01v8 w=1 l=8 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=8.58 sb=8.58
xsn3 sn3 ibsn sn2 0 sky130_fd_pr__nfet_01v8 w=1 l=8 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=8.58 sb=8.58
rsn vdd sn3 100k

* driver inputs on RDY
xrp rdyb rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42 sa=0.29 sb=0.29
xrn rdyb rdy 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42 sa=0.29 sb=0.29

* start from the zero-current state
.option method=gear
.save v(xdut.vr) v(rdy)
.tran 10n 8u uic

* measure the resistor voltage after settling
.meas tran vres avg v(xdut.vr) from=7u to=8u
.meas tran vres_ratio param='vres/vref'
.end

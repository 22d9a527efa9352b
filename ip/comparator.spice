* comparator
.subckt comparator VDD VSS EN INP INM IB OUT

* bias mirror
* Wide in weak inversion, so that the 8 uA tail keeps most of its current near 0.06 V at a 0.5 V tap in ss_cold.
* L is 0.5 to keep IB light. At L 1 the 1 uA reference needed 0.3 us to pull IB down from VDD at wake-up.
xmref IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Ratio 69.6/8 rather than 63/8. The extra 0.8 uA buys back delay lost to the drawn wiring on dm and dp.
xmtail ts IB VDD VDD sky130_fd_pr__pfet_01v8 w=69.6 l=0.5 ad=20.18 as=20.18 pd=139.78 ps=139.78
* Series switch stacks a second off device under the wide tail in power down. Wide, so that it drops
* about 2 mV of the tail headroom. L is 0.3, the shortest that keeps a gate contact on every finger.
xmten tail enb ts VDD sky130_fd_pr__pfet_01v8 w=24 l=0.3 ad=4.64 as=3.48 pd=36.64 ps=27.48

* input pair, two units a side for the common-centroid quad
* Wells go to VDD: the body effect raises Vsg at a low tap, where the pair needs drain headroom, and costs little at a high tap.
* W/L 120 keeps the pair in weak inversion. 30 um2 a side gives 1.5 mV of sigma.
xmp1 dp INP tail VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=4.35 as=8.7 pd=30.58 ps=61.16
xmp2 dp INP tail VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=4.35 as=8.7 pd=30.58 ps=61.16
xmm1 dm INM tail VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=4.35 as=8.7 pd=30.58 ps=61.16
xmm2 dm INM tail VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=4.35 as=8.7 pd=30.58 ps=61.16

* loads
* Narrow and long, so that their offset is divided by gm,n/gm,p. Vgs at the full tail current must stay below the pair's Vsg at a 0.1 V tap hot.
* The mirror from dp to dm (xmdp, xmxm) sets the growing trip, so it gets the area. The devices on dm stay small, because dm is the node that must rise.
* Each cross device is 7 to 10% wider than its diode, which sets the hysteresis.
xmdp dp dp VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmxm dm dp VSS VSS sky130_fd_pr__nfet_01v8 w=0.96 l=3 ad=0.278 as=0.278 pd=2.5 ps=2.5
xmdm dm dm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmxp dp dm VSS VSS sky130_fd_pr__nfet_01v8 w=0.46 l=1.4 ad=0.133 as=0.133 pd=1.5 ps=1.5

* gain stage
* 0.8 uA, drawn only while OUT is high. The stage must rise to the output inverter's threshold
* on this current when the comparator releases, so it sets the release delay (about 70 ns at
* ss_cold with 0.4 uA, which let the source carry the output past the opposite trip).
xmgp stage IB VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38
* Short and wide for the lowest threshold, so that dm has less to climb before the stage trips.
xmgn stage dm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output inverter
xmon OUT stage VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Long PMOS, since it is the off device in power down, and a low threshold keeps the release short.
xmop OUT stage VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* power down
* Parking IB at VDD turns off the tail and the stage source. Pulling stage high holds OUT low.
xmsb IB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmss stage EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmin enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Clamp both preamp nodes, because a floating dm leaves the gain device partly on.
xmcp dp enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcm dm enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends comparator

* node currents at tt and drawn wiring capacitance (signoff extract)
* node   wiring   current at rest        current fired
* IB     27 fF    1.0 uA                 1.0 uA
* ts     20 fF    8.7 uA                 8.7 uA
* tail   33 fF    8.7 uA                 8.7 uA
* dp     19 fF    most of the tail       0
* dm     19 fF    the rest               the tail
* stage  8 fF     0                      0.8 uA
* OUT    3 fF     0                      0
